"""Tests of scripts/fallback_table.py: the fallback loop's table from the runs of make loop-fallback.

The inputs in tests/cases/fallback_loop/ are the records and printed lines of the fallback loop's
runs (tests/cases/make_fallback_cases.py copies them: each corner's
fallback_run.json, the post.log and run.log lines that benches/loop_post.py and the deck printed, and the
run.sp lines that set vdd and comp); the waveforms are not kept, so the tests give the phase
errors themselves.
"""
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fallback_table as ft  # noqa: E402
import gitrepo  # noqa: E402  (tests/, on pytest's path)
import runinfo  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fallback_loop"


def errors_stub(d):
    """Phase errors that settle at edge 40 of a 79-cycle run (78 tracked edges)."""
    k = np.arange(78)
    return 1e-12 + np.where(k < 40, 5e-12, 0.0), 79


def no_check(root, commit, paths):
    return commit[:7]


def kind_stub(folder):
    return "schematic"


def no_config(root, commit):
    """The configuration check of a run's commit (same_loop_config): the cases' commits are not in
    this repository, so the tests of build() pass it over; test_loop_config tests it."""


@pytest.fixture
def cases(tmp_path):
    dst = tmp_path / "runs"
    shutil.copytree(CASES, dst)
    return dst


def log_of(root, corner):
    """The post script's output (loop_post's figures)."""
    return ft.run_dir(root / corner, corner) / "post.log"


RUN = ("tt", "ss_hot", "ff_cold")          # the corners that the cases hold


def test_known_answer(cases):
    assert ft.CORNERS == ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
    figs = {c: ft.parse_figures(log_of(cases, c).read_text() + log_of(cases, c).with_name("run.log").read_text())
            for c in RUN}
    # the runs' printed figures (docs/fallback_loop.md)
    want = json.loads((CASES / "known_answer.json").read_text())
    for c in RUN:
        # every figure that signoff's summary gave for the case (the spur is in the summary of
        # runs made since the table printed it)
        assert {"spe_ps", "locked", "period_dev_ps", "duty_pct"} <= set(want[c])
        for name in want[c]:
            assert figs[c][name] == pytest.approx(want[c][name], abs=1e-9), (c, name)
    text, runs = ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    assert text.splitlines()[0] == ft.HEADER
    assert [r["corner"] for r in runs] == list(ft.CORNERS)
    for r in runs:
        if r["corner"] not in RUN:
            assert r["not_run"]
            continue
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| {r['corner']} | "))
        cells = [x.strip() for x in row.split("|")[1:-1]]
        assert cells[1] == "0"   # the fallback's row (COMP = 0)
        assert float(cells[2]) == pytest.approx(want[r["corner"]]["spe_ps"], rel=1e-3)
        assert float(cells[5]) == pytest.approx(want[r["corner"]]["duty_pct"], rel=1e-3)
        assert "--at comp=0" in cells[7] and r["record"]["commit"][:7] == cells[8]
        assert r["settle"] == 40 and r["judged_from"] == 58


def test_a_corner_without_a_run_shows_as_not_run(cases):
    shutil.rmtree(cases / "ss_hot")
    text, runs = ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    lines = text.splitlines()
    for c in ("ss_hot", "ss_cold", "ff_hot"):
        main = [x.strip() for x in next(ln for ln in lines if ln.startswith(f"| {c} | 0 | ")).split("|")[1:-1]]
        assert main[2:7] == ["not run"] * 5 and f"make loop-fallback-{c}" in main[7]
        assert f"| {c} | not run | - | - | - |" in lines
    head = next(ln for ln in lines if ln.startswith("| Figure | "))
    assert head == "| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |"
    tap = next(ln for ln in lines if ln.startswith("| tap_code | "))
    cells = [x.strip() for x in tap.split("|")[1:-1]]
    assert cells[2] == "not run" and cells[4:] == ["not run", "not run"] and cells[1] != "not run"
    # a folder without its run folder is not "not run": it is refused
    (cases / "ss_hot").mkdir()
    with pytest.raises(ft.TableError, match="ss_hot"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    # no corner run at all is refused
    for c in RUN:
        shutil.rmtree(cases / c)
    with pytest.raises(ft.TableError, match="no corner"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_loop_tracks_takes_the_supply_from_loop_param(tmp_path):
    (tmp_path / "loop.param").write_text("tref = 5e-09\ncycles = 24\n")
    with pytest.raises(ft.ms.MeasureError, match="vdd"):
        ft.loop_tracks(tmp_path)


@pytest.mark.parametrize("bad", ["spe_ps = 1.2.3", "spe_ps = nan", "spe_ps = ", "locked = 0.5"])
def test_garbled_figure_refused(cases, bad):
    log = log_of(cases, "tt")
    name = bad.split(" =")[0]
    lines = [bad if ln.startswith(f"{name} = ") else ln for ln in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(ft.TableError, match=name):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_truncated_log_refused(cases):
    log = log_of(cases, "ff_cold")
    text = log.read_text()
    log.write_text(text[: text.index("duty_pct")])
    with pytest.raises(ft.TableError, match="no printed duty_pct"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_twice_printed_figure_must_agree(cases):
    log = log_of(cases, "tt")
    log.write_text(log.read_text() + "spe_ps = 99.0\n")
    with pytest.raises(ft.TableError, match="twice"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_missed_rows_are_a_figure_other_exits_a_failure(cases):
    path = cases / "ss_hot" / "fallback_run.json"
    rec = json.loads(path.read_text())
    rec["exit_status"] = 1
    path.write_text(json.dumps(rec))
    log = cases / "ss_hot.log"
    log.write_text("loop ss_hot comp=0.0: locked=0, spe_ps=9.5\n"
                   "row lock_all, missed on the schematic: 0 (at least 1) at ss_hot comp=0.0\n"
                   "row static_phase_error, met on the schematic: 9.5 ps (at least -30, at most 30) at ss_hot comp=0.0\n"
                   "row duty_cycle, met on the schematic: 50.1 % (at least 46, at most 54) at ss_hot comp=0.0\n")
    text, _ = ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    assert "exit 1: missed lock_all" in text
    log.write_text(log.read_text() + "ngspice: error on line 12\n")
    with pytest.raises(ft.TableError, match="failed"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    log.unlink()
    with pytest.raises(ft.TableError, match="failed"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)
    rec["exit_status"] = 2
    path.write_text(json.dumps(rec))
    with pytest.raises(ft.TableError, match="failed"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


@pytest.mark.parametrize("key,value,match", [("exit_status", 1, "failed"),
                                             ("dirty_files", 2, "uncommitted"),
                                             ("corner", "tt", "not ss_hot")])
def test_bad_record_refused(cases, key, value, match):
    path = cases / "ss_hot" / "fallback_run.json"
    rec = json.loads(path.read_text())
    rec[key] = value
    path.write_text(json.dumps(rec))
    with pytest.raises(ft.TableError, match=match):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_deck_without_comp0_refused(cases):
    sp = log_of(cases, "tt").with_name("run.sp")
    sp.write_text(sp.read_text().replace(".param comp=0.0", ".param comp=1"))
    with pytest.raises(ft.TableError, match="comp=0"):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub, config_check=no_config)


def test_stale_commit_refused(cases):
    def stale(root, commit, paths):
        raise runinfo.RunError("the run's commit differs from HEAD in benches/loop.sp")
    with pytest.raises(runinfo.RunError, match="benches/loop.sp"):
        ft.build(cases, errors=errors_stub, check=stale, netlist_kind=kind_stub, config_check=no_config)


def test_main_writes_nothing_when_refused(cases, tmp_path):
    shutil.rmtree(cases / "tt")
    out = tmp_path / "fallback_loop.md"
    assert ft.main([str(cases), "--out", str(out)]) == 1
    assert not out.exists()


def test_settle_edge_known_answer():
    # 20 ps decaying with a 7-cycle time constant onto 1 ps: within 0.2 ps from k > 7 ln(100)
    k = np.arange(80)
    errs = (1.0 + 20.0 * np.exp(-k / 7.0)) * 1e-12
    tail = errs[-20:].mean()
    want = int(np.nonzero(np.abs(errs - tail) > 0.2e-12)[0][-1] + 1)
    assert ft.settle_edge(errs) == want
    assert 30 <= want <= 34          # 7 ln(100) = 32.2
    # the sign of the error does not matter, a step does
    assert ft.settle_edge(-errs) == want
    assert ft.settle_edge(np.full(30, 3e-12)) == 0
    with pytest.raises(ft.TableError):
        ft.settle_edge(errs[:15])


def test_same_sources(tmp_path):
    repo = gitrepo.make_repo(tmp_path, {"benches/loop.sp": "loop\n.end\n", "docs/a.md": "a\n"})
    first = gitrepo.git(repo, "rev-parse", "HEAD")
    (repo / "docs" / "a.md").write_text("b\n")
    gitrepo.git(repo, "commit", "-q", "-am", "docs only")
    assert runinfo.same_sources(repo, first[:7], ("benches/loop.sp",)) == \
        gitrepo.git(repo, "rev-parse", "--short", "HEAD")
    with pytest.raises(runinfo.RunError, match="clean commit"):
        runinfo.same_sources(repo, first[:7] + "+changes", ("benches/loop.sp",))
    (repo / "benches" / "loop.sp").write_text("loop, changed\n.end\n")
    with pytest.raises(runinfo.RunError, match="uncommitted"):
        runinfo.same_sources(repo, first[:7], ("benches/loop.sp",))
    gitrepo.git(repo, "commit", "-q", "-am", "deck changed")
    with pytest.raises(runinfo.RunError, match="benches/loop.sp"):
        runinfo.same_sources(repo, first[:7], ("benches/loop.sp",))
    with pytest.raises(runinfo.RunError, match="not in this repository"):
        runinfo.same_sources(repo, "0123456", ("benches/loop.sp",))


def write_compensated(root, corners=ft.CORNERS, spe="3.881"):
    for c in corners:
        d = root / "spec" / "loop" / c
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"locked = 1\nspe_ps = {spe}\nperiod_dev_ps = -6.30\nduty_pct = 50.010\n"
                                    "ref_spur_dbc = -45.10\n")
    return root


def test_compensated_beside(cases, tmp_path):
    comp = write_compensated(tmp_path / "signoff")
    text, _ = ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub,
                       compensated=comp, design_head=lambda root, logs: "abc1234", config_check=no_config)
    rows = [ln for ln in text.splitlines() if ln.startswith("| tt | ")]
    assert rows[0].startswith("| tt | 1 | 3.881 | 1 | -6.3 | 50.01 | -45.1 |")
    assert rows[1].startswith("| tt | 0 | ")
    assert "abc1234" in text


def test_compensated_missing_or_garbled(cases, tmp_path):
    comp = write_compensated(tmp_path / "a", corners=("tt", "ss_hot"))
    with pytest.raises(ft.TableError):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub,
                 compensated=comp, design_head=lambda root, logs: "abc1234", config_check=no_config)
    comp = write_compensated(tmp_path / "b", spe="nan")
    with pytest.raises(ft.TableError):
        ft.build(cases, errors=errors_stub, check=no_check, netlist_kind=kind_stub,
                 compensated=comp, design_head=lambda root, logs: "abc1234", config_check=no_config)


CONFIG = """
include = "signoff/odtap.limits.toml"
[library]
cells = ["odtap_cp", "odtap_vcdl"]
[[cell]]
name = "odtap_vcdl"
layout = "build/layout/odtap_vcdl.gds"
[[bench]]
name = "loop"
deck = "benches/loop.sp"
minutes = 90
[[bench]]
name = "jitter"
command = "python3 benches/jitter_bench.py"
minutes = 60
[[fault]]
name = "a"
patch = "tests/faults/a.patch"
[spice]
include = ["x.spice"]
"""


def test_loop_config():
    same = ft.loop_config(CONFIG)
    # another bench's entry, a fault and a comment are not what a loop run reads
    for other in (CONFIG.replace("minutes = 60", "minutes = 70"),
                  CONFIG.replace('name = "a"', 'name = "b"'),
                  CONFIG.replace("[spice]", "# a comment\n[spice]")):
        assert ft.loop_config(other) == same
    # the loop's own entry, a layout, a cell list or the simulator set-up are
    for changed in (CONFIG.replace("minutes = 90", "minutes = 180"),
                    CONFIG.replace("odtap_vcdl.gds", "odtap_vcdl2.gds"),
                    CONFIG.replace('"odtap_cp", ', ""),
                    CONFIG.replace('"x.spice"', '"y.spice"')):
        assert ft.loop_config(changed) != same
    with pytest.raises(ft.TableError):
        ft.loop_config(CONFIG.replace('name = "loop"', 'name = "loop2"'))   # no loop entry
    with pytest.raises(ft.TableError):
        ft.loop_config(CONFIG + "[[bench\n")                                 # garbled


def test_same_loop_config(tmp_path, monkeypatch):
    repo = gitrepo.make_repo(tmp_path, {"signoff/odtap.toml": CONFIG})
    first = gitrepo.git(repo, "rev-parse", "HEAD")
    monkeypatch.setattr(ft, "ROOT", repo)
    (repo / "signoff/odtap.toml").write_text(CONFIG.replace("minutes = 60", "minutes = 70"))
    gitrepo.git(repo, "commit", "-q", "-am", "the jitter bench's time-out")
    ft.same_loop_config(repo, first)
    (repo / "signoff/odtap.toml").write_text(CONFIG.replace("minutes = 90", "minutes = 91"))
    gitrepo.git(repo, "commit", "-q", "-am", "the loop bench's time-out")
    with pytest.raises(ft.TableError):
        ft.same_loop_config(repo, first)
