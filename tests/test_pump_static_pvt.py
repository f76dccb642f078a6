"""scripts/pump_static_pvt.py: its two edits to the pump bench's static control, on the real deck."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import pump_static_pvt as ps  # noqa: E402
from odtap import pump  # noqa: E402
from odtap.blocks import BenchError  # noqa: E402


def test_edits_apply_once_to_the_pump_bench():
    st = pump.controls(pump.PUMP_SP.read_text())["static"]
    out = ps.static_control(st)
    assert "let vstep = 0.35" not in out and out.count("let vstep = 0.07") == 2   # code 4's and the new
    assert "foreach comp 1\n" in out and "foreach comp 1 0" not in out
    assert "set codes = ( 0 4 7 )" in out                    # every code still swept


def test_edits_refuse_a_control_they_do_not_fit():
    st = pump.controls(pump.PUMP_SP.read_text())["static"]
    with pytest.raises(BenchError):
        ps.static_control(st.replace("let vstep = 0.35", "let vstep = 0.3"))
    with pytest.raises(BenchError):
        ps.static_control(st + "\nforeach comp 1 0\nend\n")
