"""scripts/pfd_start_margin.py: the blank's margin against a band's start, known answers on both
sides (a start under one period, counted; a start over one period, blanked), and garbled input,
which must raise."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pfd_start_margin", ROOT / "scripts" / "pfd_start_margin.py")
sm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sm)


def test_under_one_period_is_counted_after_the_arming():
    lag, side, m = sm.start_margin(3.8e-9, 5e-9, 1.2e-9, 1.3e-9)
    assert side == "counted"
    assert lag == pytest.approx(3.8e-9)
    assert m == pytest.approx(2.5e-9)             # 3.8 - 1.3, not 3.8 - 1.2
    # a shorter line leaves less
    assert sm.start_margin(2.0e-9, 5e-9, 1.2e-9, 1.3e-9)[2] == pytest.approx(0.7e-9)


def test_over_one_period_is_blanked_before_enb_falls():
    lag, side, m = sm.start_margin(5.4e-9, 5e-9, 1.2e-9, 1.3e-9)
    assert side == "blanked"
    assert lag == pytest.approx(0.4e-9)
    assert m == pytest.approx(0.8e-9)             # 1.2 - 0.4, not 1.3 - 0.4
    # past the blank: negative
    assert sm.start_margin(6.5e-9, 5e-9, 1.2e-9, 1.3e-9)[2] == pytest.approx(-0.3e-9)


def test_garbled_blank_arguments_raise():
    assert sm.parse_blank("tt:1202.1:1333.5") == ("tt", pytest.approx(1202.1e-12), pytest.approx(1333.5e-12))
    for bad in ("tt:1202.1", "tt:x:1333", "tt:1400:1300", "tt:-1:5", "tt:nan:nan"):
        with pytest.raises(sm.MarginError):
            sm.parse_blank(bad)
    with pytest.raises(sm.MarginError):
        sm.start_margin(0.0, 5e-9, 1e-9, 1.1e-9)


def test_missing_case_file_raises():
    with pytest.raises(sm.MarginError, match="no "):
        sm.main(["nosuchcorner:1000:1100"])
