"""benches/loop_bench.py: the --at settings mapped onto loop.sp's .param lines, the preset by the
corner's conditions, the reference step after the judged cycles (or none with --at step_ps=0), the
printed lines, and a failed simulation, block measurement or post script that fails the bench
(ngspice, the post script and the step's block measurement and comparison stood in by small
scripts and functions). Also loop.sp's .save lines against what its control blocks read."""
import importlib.util
import json
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import loopdeck as ld  # noqa: E402
from odtap import presets as ps  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop_bench.py")
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)

SETTABLE = ld.defaults(ld.LOOP_SP.read_text())
OWN = dict(SIGNOFF_CORNER="ff_hot", SIGNOFF_PROCESS="ff", SIGNOFF_TEMP="125", SIGNOFF_VDD="1.89",
           SIGNOFF_RES="low", SIGNOFF_CAP="low", SIGNOFF_HBT="typ", SIGNOFF_SEED="", SIGNOFF_DIR="/x",
           SIGNOFF_HEADER="/x/header.spice", SIGNOFF_NETLIST="/x/cells.spice")


def test_at_settings_map_onto_params():
    assert lb.at_settings(OWN, SETTABLE) == {}
    env = dict(OWN, SIGNOFF_COMP="0.0", SIGNOFF_NCYC="16.0", SIGNOFF_COMPSW1="60.0", SIGNOFF_COMPSW2="130.0",
               PATH="/bin", OTHER_NCYC="3")
    assert lb.at_settings(env, SETTABLE) == dict(comp="0.0", ncyc="16.0", compsw1="60.0", compsw2="130.0")


@pytest.mark.parametrize("name", ["SIGNOFF_TSTOP", "SIGNOFF_FREF_MHZ", "SIGNOFF_BANDS"])
def test_an_unknown_setting_fails(name):
    with pytest.raises(lb.BenchError, match=name):
        lb.at_settings(dict(OWN, **{name: "1"}), SETTABLE)


def test_settings_take_the_preset_then_the_at_settings():
    pre = ps.from_env(OWN)                       # ff, 125 C, 1.89 V
    # the preset's cycles, the step at the cycle after them, the post cycles after it
    assert lb.settings(pre, {}) == dict(band=pre.band, trimcode=pre.trim, vinit=pre.vinit,
                                        ncyc=pre.ncyc + pre.post, step_ps=300.0, step_cycle=pre.ncyc)
    got = lb.settings(pre, dict(comp="0.0", ncyc="16.0", step_ps="0.0"))
    assert got["comp"] == "0.0" and got["ncyc"] == "16.0" and got["band"] == pre.band
    assert "step_cycle" not in got                # no step: the run is the judged cycles alone
    got = lb.settings(pre, dict(ncyc="40.0"))     # --at ncyc: the cycles before the step
    assert got["ncyc"] == 40 + pre.post and got["step_cycle"] == 40
    with pytest.raises(lb.BenchError, match="step_cycle"):
        lb.settings(pre, dict(step_cycle="30"))
    # the fallback target's command line (--at comp=0 --at step_ps=0 --at ncyc=200) gives the
    # deck's lines
    deck = ld.set_params(ld.LOOP_SP.read_text(), lb.settings(pre, lb.at_settings(
        dict(OWN, SIGNOFF_COMP="0.0", SIGNOFF_NCYC="200.0", SIGNOFF_STEP_PS="0.0"), SETTABLE)))
    assert re.search(r"^\.param comp=0$", deck, re.M) and re.search(r"^\.param ncyc=200$", deck, re.M)
    assert re.search(rf"^\.param band={pre.band}$", deck, re.M)
    assert re.search(r"^\.param step_ps=0$", deck, re.M)
    assert re.search(r"^\.param step_cycle = 1000$", deck, re.M)


def test_figures_are_the_name_number_lines():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ntap_code = 12\n"
           "No. of Data Rows : 3\nspe_ps = -1.25e+00\nnote = text\n  locked = 1\n")
    assert lb.figures(log) == ["tap_code = 12", "spe_ps = -1.25e+00", "locked = 1"]


# ---- a run with stand-ins for ngspice and the post script ----------------------------------------
def fake_ngspice(folder: Path, body: str) -> None:
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)


POST_TT = ps.preset("tt", 27, 1.8).post       # the typical preset's cycles after the step
GOOD = ('echo "tap_code = 12"\necho "x" > loop.txt\necho "x" > loopdiag.txt\n'
        f'printf "tref = 5e-09\\ncycles = {16 + POST_TT}\\nvdd = 1.8\\nstep_cycle = 16\\nstep_ps = 300\\n" '
        '> loop.param\nexit 0\n')
NOSTEP = GOOD.replace(f"cycles = {16 + POST_TT}", "cycles = 16").replace("step_cycle = 16", "step_cycle = 1000") \
    .replace("step_ps = 300", "step_ps = 0")


CALLS = []      # the stand-ins' calls in the present test (the run fixture empties it)


@pytest.fixture
def run(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    d = tmp_path / "run"
    d.mkdir()
    for f in ("header.spice", "cells.spice"):
        (d / f).write_text("* stand-in\n")
    env = dict(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
               SIGNOFF_DIR=str(d), SIGNOFF_HEADER=str(d / "header.spice"),
               SIGNOFF_NETLIST=str(d / "cells.spice"), SIGNOFF_NCYC="16.0", SIGNOFF_SEED="")
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setattr(lb, "run_post", lambda folder: "spe_ps = 1.5\nlocked = 1\n")
    calls = CALLS
    calls.clear()

    def measured(e, band, trim, T):
        calls.append(("blocks", band, trim, T))
        return "BLOCKS", {"kern_final_ps": 24.5, "search_band_200": 2}

    def compared(e, blocks, band, trim, T, step_cycle, ncyc, loop_txt):
        calls.append(("compare", blocks, step_cycle, ncyc, Path(loop_txt).name))
        return {"step_error_pct": 7.25, "tau_tr_ns": 40.0}, {"r_tr": [0.0]}
    monkeypatch.setattr(lb.ag, "measure_step_blocks", measured)
    monkeypatch.setattr(lb.ag, "compare", compared)
    return bin_dir, d


def test_main_writes_the_deck_and_prints_the_figures(run, capsys):
    bin_dir, d = run
    fake_ngspice(bin_dir, GOOD)
    assert lb.main() == 0
    out = capsys.readouterr().out.splitlines()
    # the loop's figures, then the step's: the blocks' and the comparison's
    assert out == ["tap_code = 12", "spe_ps = 1.5", "locked = 1", "kern_final_ps = 24.5",
                   "search_band_200 = 2", "step_error_pct = 7.25", "tau_tr_ns = 40"]
    assert CALLS == [("blocks", 2, 1, 5e-9), ("compare", "BLOCKS", 16, 16 + POST_TT, "loop.txt")]
    deck = (d / "run.sp").read_text()
    assert deck.splitlines()[1:3] == [f".include {d / 'header.spice'}", f".include {d / 'cells.spice'}"]
    for line in (".param band=2", ".param trimcode=1", ".param vinit=0.94", f".param ncyc={16 + POST_TT}",
                 ".param step_cycle=16", ".param step_ps=300"):
        assert f"\n{line}\n" in deck
    rec = json.loads((d / "loop_bench.json").read_text())
    assert rec["process"] == "tt" and rec["at"] == {"ncyc": "16.0"}
    assert rec["params"]["ncyc"] == str(16 + POST_TT) and rec["params"]["step_cycle"] == "16"
    assert json.loads((d / "step.json").read_text()) == {"r_tr": [0.0]}
    assert (d / "run.log").read_text().startswith("tap_code = 12")


def test_without_the_step_nothing_is_measured_or_compared(run, capsys, monkeypatch):
    bin_dir, d = run
    fake_ngspice(bin_dir, NOSTEP)
    monkeypatch.setenv("SIGNOFF_STEP_PS", "0.0")
    assert lb.main() == 0
    assert capsys.readouterr().out.splitlines() == ["tap_code = 12", "spe_ps = 1.5", "locked = 1"]
    assert CALLS == [] and not (d / "step.json").exists()
    assert "\n.param ncyc=16\n" in (d / "run.sp").read_text()
    # a run that records a step the bench did not set fails
    fake_ngspice(bin_dir, NOSTEP.replace("step_cycle = 1000", "step_cycle = 12").replace("step_ps = 0", "step_ps = 300"))
    with pytest.raises(lb.BenchError, match="step at cycle 12 in a run without one"):
        lb.main()


def test_the_fallback_with_the_step_fails_before_it_runs(run, monkeypatch):
    bin_dir, d = run
    fake_ngspice(bin_dir, GOOD)
    monkeypatch.setenv("SIGNOFF_COMP", "0")
    with pytest.raises(lb.BenchError, match="step_ps=0"):
        lb.main()
    assert not (d / "run.log").exists()


def test_a_failed_block_measurement_stops_the_loop_deck(run, monkeypatch):
    bin_dir, d = run
    fake_ngspice(bin_dir, "sleep 30\n" + GOOD)

    def failed(e, band, trim, T):
        raise lb.BenchError("simulation failed: line_b0 (exit 1)")
    monkeypatch.setattr(lb.ag, "measure_step_blocks", failed)
    import time
    t0 = time.time()
    with pytest.raises(lb.BenchError, match="line_b0"):
        lb.main()
    assert time.time() - t0 < 20                 # the loop deck was stopped, not waited for


@pytest.mark.parametrize("body", [
    GOOD.replace("exit 0", "exit 1"),                                   # ngspice fails
    GOOD.replace('echo "x" > loop.txt\n', ""),                          # an output missing
    GOOD.replace("exit 0", 'echo "Error: no such vector v(p9)"\nexit 0'),   # an error in its log
])
def test_a_failed_simulation_fails_the_bench(run, body):
    bin_dir, d = run
    fake_ngspice(bin_dir, body)
    with pytest.raises(lb.BenchError, match="loop deck failed"):
        lb.main()


@pytest.mark.parametrize("old,new", [("vdd = 1.8", "vdd = 1.89"), (f"cycles = {16 + POST_TT}", "cycles = 79"),
                                     ("\\nvdd = 1.8", ""), (f"cycles = {16 + POST_TT}", "cycles = x"),
                                     ("step_cycle = 16", "step_cycle = 17"), ("step_ps = 300", "step_ps = 250"),
                                     ("\\nstep_ps = 300", "")])
def test_a_run_of_other_conditions_fails_the_bench(run, old, new):
    bin_dir, d = run
    body = GOOD.replace(old, new)
    assert body != GOOD
    fake_ngspice(bin_dir, body)
    with pytest.raises(lb.BenchError, match="loop.param"):
        lb.main()


def test_a_corner_without_a_preset_or_a_bad_setting_fails(run, monkeypatch):
    bin_dir, d = run
    fake_ngspice(bin_dir, GOOD)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(lb.BenchError, match="no preset for tt, 85 C"):
        lb.main()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_NCYC", "16.5")
    with pytest.raises(lb.BenchError, match="ncyc"):
        lb.main()
    monkeypatch.setenv("SIGNOFF_NCYC", "16")
    monkeypatch.setenv("SIGNOFF_SPEED", "2")
    with pytest.raises(lb.BenchError, match="SIGNOFF_SPEED"):
        lb.main()
    assert not (d / "run.log").exists()          # nothing was simulated


def test_a_failed_post_script_fails_the_bench(tmp_path, monkeypatch):
    post = tmp_path / "post.py"
    post.write_text("import sys\nprint('spe_ps = 1')\nprint('loop_post: only 15 tracked P8 edges', "
                    "file=sys.stderr)\nsys.exit(1)\n")
    monkeypatch.setattr(lb, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    post.rename(tmp_path / "benches" / "loop_post.py")
    with pytest.raises(lb.BenchError, match="only 15 tracked"):
        lb.run_post(tmp_path)
    assert "spe_ps = 1" in (tmp_path / "post.log").read_text()


# ---- loop.sp's saved vectors --------------------------------------------------------------------
VECTOR = re.compile(r"\b([vi])\(([^()\s]+)\)", re.I)


def unsaved(deck_text: str) -> set:
    """Vectors that the deck's .control blocks read (wrdata, let, echo) but its .save lines leave
    out; with no .save line ngspice keeps every vector, so nothing is missing then."""
    saves = [ln for ln in deck_text.splitlines() if ln.lower().startswith(".save")]
    if not saves:
        return set()
    saved = {(k.lower(), n.lower()) for ln in saves for k, n in VECTOR.findall(ln)}
    read, inside = set(), False
    for ln in deck_text.splitlines():
        low = ln.strip().lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside and not low.startswith("*"):
            read |= {(k.lower(), n.lower()) for k, n in VECTOR.findall(ln)}
    return read - saved


def test_loop_deck_saves_every_vector_its_control_blocks_read():
    text = (ROOT / "benches" / "loop.sp").read_text()
    assert re.search(r"^\.save ", text, re.M), "benches/loop.sp keeps every vector (no .save)"
    read = {("v", "p0"), ("v", "p8"), ("v", "vctrl"), ("v", "clkout"), ("i", "vcore"),
            ("v", "q3"), ("v", "xcore.xpfd.ck_u"), ("v", "xcore.p7"), ("v", "ref"), ("v", "vdd")}
    missing = unsaved(text)
    print("unsaved:", sorted(missing))
    assert not missing
    # the check sees a vector that is read and not saved
    for k, n in read:
        cut = re.sub(rf"(^\.save\b.*?)\s{k}\({re.escape(n)}\)", r"\1", text, count=1, flags=re.M | re.I)
        assert cut != text, f"{k}({n}) is not on a .save line"
        assert unsaved(cut) == {(k, n)}
