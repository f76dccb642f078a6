"""Tests of scripts/layout_ctrl_plot.py: its check of the GDS against a small repository of its own
(flow/ and rtl/ files, committed), and a drawing of a small GDS with odtap_ctrl on top."""
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import gitrepo  # tests/, on pytest's path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_ctrl_plot", ROOT / "scripts" / "layout_ctrl_plot.py")
lp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lp)

GDS_MAKER = """
import sys
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell(sys.argv[2])
top.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 20000, 1000))
top.shapes(ly.layer(69, 20)).insert(db.Box(0, 0, 1000, 20000))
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


def write_gds(path: Path, top: str = "odtap_ctrl") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([klayout_python(), "-c", GDS_MAKER, str(path), top], check=True)
    later = time.time() + 5  # newer than the sources
    os.utime(path, (later, later))
    return path


def repo(tmp_path: Path) -> Path:
    return gitrepo.make_repo(tmp_path, {"flow/run.sh": "echo\n", "rtl/odtap_ctrl.sv": "module odtap_ctrl; endmodule\n"})


def test_check_names_head_for_a_clean_tree(tmp_path):
    r = repo(tmp_path)
    gds = write_gds(r / "build" / "6_final.gds")
    assert lp.check(r, gds) == gitrepo.git(r, "log", "-1", "--format=%h")


def test_check_refuses_a_missing_gds(tmp_path):
    with pytest.raises(lp.runinfo.RunError, match="missing"):
        lp.check(repo(tmp_path), tmp_path / "none.gds")


def test_check_refuses_changed_sources(tmp_path):
    r = repo(tmp_path)
    (r / "flow" / "run.sh").write_text("echo changed\n")
    gds = write_gds(r / "build" / "6_final.gds")
    with pytest.raises(lp.runinfo.RunError, match="uncommitted"):
        lp.check(r, gds)


def test_check_refuses_a_gds_older_than_its_sources(tmp_path):
    r = repo(tmp_path)
    gds = write_gds(r / "build" / "6_final.gds")
    earlier = time.time() - 100
    os.utime(gds, (earlier, earlier))
    with pytest.raises(lp.runinfo.RunError, match="older"):
        lp.check(r, gds)


def test_render_and_compose_a_small_layout(tmp_path):
    gds = write_gds(tmp_path / "t.gds")
    raw, out = tmp_path / "raw.png", tmp_path / "out.png"
    done = subprocess.run([klayout_python(), str(ROOT / "scripts" / "layout_ctrl_plot.py"), "--render",
                           str(gds), str(raw)], capture_output=True, text=True, check=True)
    info = lp.json.loads(done.stdout.strip().splitlines()[-1])
    assert info["width"] == lp.WIDTH and info["height"] == lp.WIDTH  # a square box
    lp.compose(raw, info, "caption at abc1234", out)
    assert out.stat().st_size < lp.MAX_BYTES


def test_render_refuses_another_top_cell(tmp_path):
    gds = write_gds(tmp_path / "t.gds", top="other")
    done = subprocess.run([klayout_python(), str(ROOT / "scripts" / "layout_ctrl_plot.py"), "--render",
                           str(gds), str(tmp_path / "raw.png")], capture_output=True, text=True)
    assert done.returncode != 0 and "not the one cell odtap_ctrl" in done.stderr
