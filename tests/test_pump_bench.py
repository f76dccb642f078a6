"""Tests of the pump bench's two decks (odtap/pump.py) and its command (benches/pump_bench.py):
the cut of benches/pump.sp's .control section, the header's mode and seed, the seed order that
ngspice follows, and the figures from two folders (a missing or garbled table fails)."""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odtap import pump
from odtap.blocks import BenchError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


pp = load("pump_post", ROOT / "benches" / "pump_post.py")
pb = load("pump_bench", ROOT / "benches" / "pump_bench.py")
tpp = load("test_pump_post_helpers", ROOT / "tests" / "test_pump_post.py")
MeasureError = pp.ms.MeasureError


# ---- the .control section's parts
def test_controls_of_pump_sp_split_the_copies():
    ctl = pump.controls(pump.PUMP_SP.read_text())
    print({k: len(v.splitlines()) for k, v in ctl.items()})
    assert "set wr_vecnames" in ctl["common"]
    assert "dc VCS" in ctl["static"] and "tran " not in ctl["static"]
    assert "tran " in ctl["dynamic"] and "dc VCS" not in ctl["dynamic"]
    assert "tran " in ctl["dynamic0"] and "dc VCS" not in ctl["dynamic0"]
    # each run from its own mode's operating point, each writing its own table
    assert "dyn1.txt" in ctl["dynamic"] and "dyn0.txt" not in ctl["dynamic"]
    assert "dyn0.txt" in ctl["dynamic0"] and "dyn1.txt" not in ctl["dynamic0"]
    assert re.search(r"alter @VCOMPD\[pwl\] = \[ 0 \$&vddc 1 \$&vddc \]", ctl["dynamic"])
    assert re.search(r"alter @VCOMPD\[pwl\] = \[ 0 0 1 0 \]", ctl["dynamic0"])
    # the one deck's "destroy all" between the two runs serves it alone
    assert "destroy" not in ctl["dynamic0"]
    # the lines that switch between the two copies serve the one deck alone
    assert "VSUPD" not in ctl["static"] and "VCD1" not in ctl["static"]
    assert "VAUP" not in ctl["dynamic"] and "VSUPD" not in ctl["dynamic"]
    assert "noopiter=0" not in ctl["dynamic"]


CTL = """.control
set wr_vecnames
* ---- static sweeps
* -- one deck only: both
alter VX dc = 0
* -- end
dc VCS 0 1 0.1
* ---- dynamic run, COMP = 1
tran 1p 1n
* ---- dynamic run, COMP = 0
tran 1p 1n
.endc
"""


@pytest.mark.parametrize("bad", [
    CTL.replace("* ---- static sweeps\n", ""),                        # a marker missing
    CTL.replace("* ---- dynamic run, COMP = 1\n", "* ---- dynamic run, COMP = 1\n" * 2),   # doubled
    CTL.replace("* ---- dynamic run, COMP = 0\n", ""),                # the COMP = 0 run's missing
    CTL.replace("* -- end\n", ""),                                    # a block not closed
    CTL.replace("* -- end\n", "* -- end\n* -- end\n"),                # an end that closes nothing
    CTL.replace("dc VCS 0 1 0.1\n", "* no sweep\n"),                  # an empty part
    CTL.replace(".endc\n", ""),                                       # no end of the section
])
def test_controls_refuses_a_garbled_section(bad):
    assert pump.controls(CTL)["static"].count("alter") == 0
    with pytest.raises(BenchError):
        pump.controls(bad)


def test_check_alters():
    pump.check_alters("alter VCS dc = 1\n", "VCS vcs 0 1\n", "static")
    pump.check_alters("alter @VCOMPD[pwl] = [ 0 0 1 0 ]\n", "VCOMPD compd 0 pwl(0 1 1 1)\n", "dynamic0")
    with pytest.raises(BenchError):
        pump.check_alters("alter VCS dc = 1\nalter VSUPD dc = 0\n", "VCS vcs 0 1\n", "static")
    with pytest.raises(BenchError):
        pump.check_alters("alter @VCOMPD[pwl] = [ 0 0 1 0 ]\n", "VCS vcs 0 1\n", "dynamic0")


# ---- the header
HEAD = "* tt\n.param MC_MM_SWITCH={m}\n.param MC_PR_SWITCH=0\n.option seed={s} \n.temp 27\n"


def test_header_mode():
    assert pump.header_mode(HEAD.format(m=0, s=1)) == (False, 1)
    assert pump.header_mode(HEAD.format(m=1, s=17)) == (True, 17)
    with pytest.raises(BenchError):
        pump.header_mode(HEAD.format(m=1, s=3).replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(BenchError):
        pump.header_mode(HEAD.format(m=1, s=3) + ".param MC_MM_SWITCH=0\n")
    with pytest.raises(BenchError):
        pump.header_mode(HEAD.format(m=2, s=3))


def test_dynamic_seed():
    assert pump.dynamic_seed(1) == 1 + pump.SEED_OFFSET
    assert pump.dynamic_seed(20) != 20
    for bad in (0, -1, pump.SEED_MAX):
        with pytest.raises(BenchError):
            pump.dynamic_seed(bad)


SEED_DECK = """seed order
{pre}.include header.spice
.subckt rr a b
.param rv = {{1k*(1+0.1*agauss(0,1,1))}}
R1 a b {{rv}}
.ends
X1 n1 0 rr
V1 n1 0 1
.control
op
print i(V1)
.endc
.end
"""


def ngspice_current(tmp_path, name, pre, header):
    # the seed comes in an included header, as the sign-off header does
    (tmp_path / "header.spice").write_text(f"* header\n.param MC_MM_SWITCH=1\n.option seed={header} \n")
    (tmp_path / f"{name}.sp").write_text(SEED_DECK.format(pre=pre))
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    line = [ln for ln in r.stdout.splitlines() if ln.strip().lower().startswith("i(v1)")]
    assert r.returncode == 0 and len(line) == 1, r.stdout + r.stderr
    return float(line[0].split("=")[1])


def test_ngspice_takes_the_first_seed(tmp_path):
    """The dynamic deck's `.option seed` line stands before the header's: ngspice must take it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the seed order can't be checked")
    a = ngspice_current(tmp_path, "a", "", 1)
    b = ngspice_current(tmp_path, "b", "", 7)
    c = ngspice_current(tmp_path, "c", ".option seed=7\n", 1)
    print(a, b, c)
    assert a != b            # the two seeds draw different values
    assert c == b            # the first seed line wins


# ---- the figures from two folders
def split_sample(tmp_path):
    tpp.write_sample(tmp_path, 20e-6, 20.4e-6, 20e-6, 19e-6, 200e-12)
    st, dy, d0 = tmp_path / "static", tmp_path / "dynamic", tmp_path / "dynamic0"
    for f in (st, dy, d0):
        f.mkdir()
    for f in tmp_path.glob("st_*.txt"):
        f.rename(st / f.name)
    (tmp_path / "dyn1.txt").rename(dy / "dyn1.txt")
    (tmp_path / "dyn0.txt").rename(d0 / "dyn0.txt")
    (d0 / "dyn_mode.txt").write_text((tmp_path / "dyn_mode.txt").read_text())
    (tmp_path / "dyn_mode.txt").rename(dy / "dyn_mode.txt")
    return st, dy, d0


def test_figures_from_two_folders(tmp_path):
    st, dy, d0 = split_sample(tmp_path)
    out, sample = pp.figures(st, dy, 1.8, dynamic0=d0)
    assert sample
    assert out["spe_comp_ps"] == pytest.approx(200 * 0.02, rel=0.01)
    assert out["spe_fallback_ps"] == pytest.approx(-200 * 0.05, rel=0.01)
    with pytest.raises(MeasureError):
        pp.figures(dy, st, 1.8, dynamic0=d0)                 # the folders swapped: no dyn_mode.txt there


def test_figures_missing_table_fails(tmp_path):
    st, dy, d0 = split_sample(tmp_path)
    (st / "st_c0_k4_dn.txt").unlink()
    with pytest.raises(MeasureError):
        pp.figures(st, dy, 1.8, dynamic0=d0)


def test_figures_garbled_tables_fail(tmp_path):
    st, dy, d0 = split_sample(tmp_path)
    good = (st / "st_c1_k4_up.txt").read_text()
    (st / "st_c1_k4_up.txt").write_text(good.replace("e-05", "e-0x", 1))
    with pytest.raises(MeasureError):
        pp.figures(st, dy, 1.8, dynamic0=d0)
    (st / "st_c1_k4_up.txt").write_text(good)
    (dy / "dyn_mode.txt").write_text("one\n")
    with pytest.raises(MeasureError):
        pp.figures(st, dy, 1.8, dynamic0=d0)
    (dy / "dyn_mode.txt").write_text("1\n")
    (d0 / "dyn_mode.txt").write_text("0\n")                    # the two runs' modes disagree
    with pytest.raises(MeasureError, match="disagree"):
        pp.figures(st, dy, 1.8, dynamic0=d0)
    (d0 / "dyn_mode.txt").write_text("1\n")
    for f, n in ((dy, "dyn1.txt"), (d0, "dyn0.txt")):
        good = (f / n).read_text()
        lines = good.splitlines()
        (f / n).write_text("\n".join(lines[:len(lines) // 3]) + "\n")   # cut short
        with pytest.raises(MeasureError):
            pp.figures(st, dy, 1.8, dynamic0=d0)
        (f / n).write_text(good)
    (d0 / "dyn0.txt").unlink()                                 # the COMP = 0 run's table missing
    with pytest.raises(MeasureError):
        pp.figures(st, dy, 1.8, dynamic0=d0)


def bench_env(tmp_path, monkeypatch, mode):
    head = tmp_path / "header.spice"
    head.write_text(HEAD.format(m=mode, s=3))
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n")
    for k, v in dict(SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=head, SIGNOFF_NETLIST=net,
                     SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt", SIGNOFF_SEED="3").items():
        monkeypatch.setenv(k, str(v))


def test_bench_prints_the_post_scripts_figures(tmp_path, monkeypatch, capsys):
    st, dy, d0 = split_sample(tmp_path)
    bench_env(tmp_path, monkeypatch, 1)
    monkeypatch.setattr(pb.pump, "run", lambda e: ({"static": st, "dynamic": dy, "dynamic0": d0}, {}, True))
    assert pb.main() == 0
    got = capsys.readouterr().out
    print(got)
    out = dict(ln.split(" = ") for ln in got.splitlines() if re.match(r"^\w+ = ", ln))
    want, _ = pp.figures(st, dy, 1.8, dynamic0=d0)
    assert list(out) == list(want)
    assert float(out["spe_comp_ps"]) == pytest.approx(want["spe_comp_ps"], rel=1e-5)
    assert (tmp_path / "pump_bench.json").is_file()


def test_bench_fails_when_the_modes_disagree(tmp_path, monkeypatch):
    st, dy, d0 = split_sample(tmp_path)      # dyn_mode.txt says a sample
    bench_env(tmp_path, monkeypatch, 0)
    monkeypatch.setattr(pb.pump, "run", lambda e: ({"static": st, "dynamic": dy, "dynamic0": d0}, {}, False))
    with pytest.raises(BenchError):
        pb.main()


def test_same_seed_same_draws_and_no_redraw_between_analyses(tmp_path):
    """The two dynamic decks (COMP = 1 and COMP = 0) hold one netlist and one seed: ngspice must
    draw the same values for both, and the one deck's second run (after an alter) must not draw
    again."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the draws can't be checked")
    a = ngspice_current(tmp_path, "a", ".option seed=7\n", 1)
    b = ngspice_current(tmp_path, "b", ".option seed=7\n", 1)
    assert a == b
    (tmp_path / "c.sp").write_text(SEED_DECK.format(pre=".option seed=7\n").replace(
        "op\nprint i(V1)\n", "op\nprint i(V1)\nalter V1 dc = 2\nop\nprint i(V1)\n"))
    r = subprocess.run(["ngspice", "-b", "c.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = [float(ln.split("=")[1]) for ln in r.stdout.splitlines()
           if ln.strip().lower().startswith("i(v1)")]
    assert r.returncode == 0 and len(got) == 2, r.stdout + r.stderr
    assert got[0] == pytest.approx(a, rel=1e-12)
    assert got[1] == pytest.approx(2 * a, rel=1e-5)      # the same resistor at twice the voltage
    # (a redraw at 10 % sigma would move it by percent: printed to six digits)
