"""Tests of scripts/runinfo.py: a plot or table names HEAD's clean commit, or the script refuses."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runinfo  # noqa: E402
import gitrepo  # noqa: E402  (tests/, on pytest's path)

T0 = 1_800_000_000  # the commit's time; run files are dated around it


def git(repo: Path, *args: str, when: int = T0) -> str:
    return gitrepo.git(repo, *args, when=when)


@pytest.fixture
def repo(tmp_path: Path) -> Path:
    return gitrepo.make_repo(tmp_path, {"benches/b.sp": "b bench\n.end\n"}, when=T0)


def run_file(repo: Path, when: int, name: str = "report.json") -> Path:
    f = repo / "build" / name
    f.parent.mkdir(exist_ok=True)
    f.write_text("{}\n")
    os.utime(f, (when, when))
    return f


def test_clean_tree_and_newer_run_name_head(repo):
    f = run_file(repo, T0 + 10)
    assert runinfo.clean_head(repo, [f]) == git(repo, "rev-parse", "--short", "HEAD")


def test_untracked_files_do_not_count(repo):
    f = run_file(repo, T0 + 10)
    (repo / "scratch.sp").write_text("* not tracked\n")
    assert runinfo.clean_head(repo, [f]) == git(repo, "rev-parse", "--short", "HEAD")


def test_uncommitted_change_refused(repo):
    f = run_file(repo, T0 + 10)
    (repo / "benches" / "b.sp").write_text("b bench, changed\n.end\n")
    with pytest.raises(runinfo.RunError, match=r"uncommitted changes \(benches/b.sp\)"):
        runinfo.clean_head(repo, [f])


def test_staged_change_refused(repo):
    f = run_file(repo, T0 + 10)
    (repo / "benches" / "b.sp").write_text("b bench, staged\n.end\n")
    git(repo, "add", "benches/b.sp")
    with pytest.raises(runinfo.RunError, match="uncommitted"):
        runinfo.clean_head(repo, [f])


def test_run_older_than_head_refused(repo):
    # a run made before the commit (from a tree that was then committed) is not HEAD's run
    f = run_file(repo, T0 - 60)
    with pytest.raises(runinfo.RunError, match="older than HEAD"):
        runinfo.clean_head(repo, [f])


def test_missing_run_file_refused(repo):
    with pytest.raises(runinfo.RunError, match="missing"):
        runinfo.clean_head(repo, [repo / "build" / "nothing.csv"])


def test_not_a_repository_refused(tmp_path):
    with pytest.raises(runinfo.RunError, match="failed"):
        runinfo.clean_head(tmp_path, [])


def test_netlist_kind(tmp_path):
    net = tmp_path / "netlists"
    net.mkdir()
    with pytest.raises(runinfo.RunError, match="no odtap_"):
        runinfo.netlist_kind(tmp_path)
    (net / "odtap_pfd.schematic.spice").write_text("")
    (net / "sky130_fd_sc_hd__buf_2.schematic.spice").write_text("")
    assert runinfo.netlist_kind(tmp_path) == "schematic"
    (net / "odtap_obuf.extracted.spice").write_text("")
    assert runinfo.netlist_kind(tmp_path) == "extracted and schematic"
    (net / "odtap_obuf.extracted.spice").unlink()
    (net / "odtap_vcdl.spice").write_text("* odtap_vcdl, extracted by Magic\n.subckt odtap_vcdl A\n")
    assert runinfo.netlist_kind(tmp_path) == "extracted and schematic"
    (net / "odtap_vcdl.spice").write_text("* something else\n")
    with pytest.raises(runinfo.RunError, match="no kind"):
        runinfo.netlist_kind(tmp_path)


def test_design_head_passes_over_later_doc_commits(repo):
    design = git(repo, "rev-parse", "--short", "HEAD")
    f = run_file(repo, T0 + 10)
    (repo / "docs").mkdir()
    (repo / "docs" / "datasheet.md").write_text("generated\n")
    git(repo, "add", ".")
    git(repo, "commit", "-q", "-m", "docs after the run", when=T0 + 20)
    assert runinfo.design_head(repo, [f]) == design          # the run still stands for the design
    with pytest.raises(runinfo.RunError):
        runinfo.clean_head(repo, [f])                          # but not for HEAD


def test_design_head_refuses_a_later_design_commit(repo):
    f = run_file(repo, T0 + 10)
    (repo / "benches" / "b.sp").write_text("b bench, changed\n.end\n")
    git(repo, "commit", "-q", "-am", "bench after the run", when=T0 + 20)
    with pytest.raises(runinfo.RunError):
        runinfo.design_head(repo, [f])
    (repo / "benches" / "b.sp").write_text("dirty\n")
    g = run_file(repo, T0 + 30)
    with pytest.raises(runinfo.RunError):
        runinfo.design_head(repo, [g])
