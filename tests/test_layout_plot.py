"""Tests of scripts/layout_plot.py, run as `python3 scripts/layout_plot.py` in a small repository of
its own: a layout/odtap_vcdl.tcl, a circuits/ file and a small GDS with odtap_vcdl on top (two
odtap_dcell instances and a bias device); the script draws it, or refuses with the reason."""
import os
import subprocess
import sys
import time
from pathlib import Path

import matplotlib.pyplot as plt
import pytest

import gitrepo  # tests/, on pytest's path

HERE = Path(__file__).resolve().parents[1]
GDS_MAKER = """
import sys
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell(sys.argv[2]); cell = ly.create_cell("odtap_dcell"); dev = ly.create_cell("dev")
m1, poly = ly.layer(68, 20), ly.layer(66, 20)
cell.shapes(m1).insert(db.Box(0, 0, 20000, 30000)); cell.shapes(poly).insert(db.Box(5000, 0, 6000, 30000))
dev.shapes(poly).insert(db.Box(0, 0, 10000, 10000))
for k in range(2):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(k * 20000, 0))))
top.insert(db.CellInstArray(dev.cell_index(), db.Trans(db.Point(45000, 0))))
ly.write(sys.argv[1])
"""


def klayout_python() -> str:
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        exe = os.environ.get("PYTHON_EXE")
        assert exe, "no Python with klayout: neither this one nor PYTHON_EXE"
        return exe


def git(repo: Path, *args: str) -> str:
    return gitrepo.git(repo, *args)


def write_gds(repo: Path, top: str = "odtap_vcdl") -> Path:
    gds = repo / "build" / "layout" / "odtap_vcdl.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([klayout_python(), "-c", GDS_MAKER, str(gds), top], check=True)
    later = time.time() + 5  # newer than the Tcl script
    os.utime(gds, (later, later))
    return gds


@pytest.fixture
def repo(tmp_path: Path) -> Path:
    files = {f"scripts/{f}": (HERE / "scripts" / f).read_text() for f in ("layout_plot.py", "runinfo.py")}
    files.update({"layout/odtap_vcdl.tcl": "# drawn\n", "circuits/odtap_dcell.spice": "* cell\n",
                  "benches/b.sp": "* bench\n"})
    return gitrepo.make_repo(tmp_path, files)


def run(repo: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(repo / "scripts" / "layout_plot.py"), *args],
                          capture_output=True, text=True, cwd=repo)


def test_clean_tree_draws_the_picture(repo):
    write_gds(repo)
    done = run(repo)
    assert done.returncode == 0, done.stderr
    head = git(repo, "rev-parse", "--short", "HEAD")
    assert f"at {head}" in done.stdout and "DIRTY" not in done.stdout
    png = repo / "docs" / "layout_vcdl.png"
    assert png.stat().st_size < 400_000
    img = plt.imread(str(png))
    assert img.shape[1] == 1600
    ink = (img[..., :3].min(axis=2) < 0.9).mean()  # the share of pixels that are not white
    assert 0.02 < ink < 0.9


def test_missing_gds_fails(repo):
    done = run(repo)
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (repo / "docs").exists()


def test_gds_older_than_tcl_refused(repo):
    gds = write_gds(repo)
    early = (repo / "layout" / "odtap_vcdl.tcl").stat().st_mtime - 60
    os.utime(gds, (early, early))
    done = run(repo)
    assert done.returncode != 0 and "older than layout/odtap_vcdl.tcl" in done.stderr


@pytest.mark.parametrize("changed", ["layout/odtap_vcdl.tcl", "circuits/odtap_dcell.spice"])
def test_dirty_sources_refused(repo, changed):
    (repo / changed).write_text("# changed\n")
    write_gds(repo)
    done = run(repo)
    assert done.returncode != 0 and f"uncommitted changes ({changed})" in done.stderr
    assert not (repo / "docs").exists()


def test_other_changes_do_not_count(repo):
    (repo / "benches" / "b.sp").write_text("* bench, changed\n")
    write_gds(repo)
    assert run(repo).returncode == 0


def test_allow_dirty_only_elsewhere_and_says_so(repo, tmp_path):
    (repo / "circuits" / "odtap_dcell.spice").write_text("* changed\n")
    write_gds(repo)
    done = run(repo, "--allow-dirty")
    assert done.returncode != 0 and "--out" in done.stderr
    out = tmp_path / "look.png"
    done = run(repo, "--allow-dirty", "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert "FROM A DIRTY TREE" in done.stdout and out.stat().st_size > 0


def test_other_top_cell_refused(repo):
    write_gds(repo, top="something_else")
    done = run(repo)
    assert done.returncode != 0 and "not the one cell odtap_vcdl" in done.stderr
    assert not (repo / "docs").exists()
