"""benches/jitter_bench.py's readers on synthetic waveforms: a known delay, a truncated record."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter_bench.py")
jb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jb)

VDD = 1.8


def write_record(path: Path, d_line: float, t_end: float, late: dict | None = None) -> None:
    """Taps P0..P8 as 100 ps ramps: launch n's P0 rises at T0 + nT + 0.3 ns, tap k k * d/8 later;
    `late` adds a shift to launch n's taps from P4 on (a kick on cell 4)."""
    late = late or {}
    t = np.arange(0, t_end, 5e-12)
    cols = {}
    for k, name in enumerate(jb.TAPS):
        v = np.zeros_like(t)
        for n in range(int(t_end / jb.T) + 2):
            t0 = jb.T0 + n * jb.T + 0.3e-9 + k * d_line / 8 + (late.get(n, 0.0) if k >= 4 else 0.0)
            up = np.clip((t - t0) / 100e-12 + 0.5, 0, 1)
            down = np.clip((t - t0 - jb.T / 2) / 100e-12 + 0.5, 0, 1)
            v = np.maximum(v, VDD * (up - down))
        cols[f"v({name})"] = v
    lines = ["time " + " ".join(cols)]
    for i in range(t.size):
        lines.append(f"{t[i]:.6e} " + " ".join(f"{cols[c][i]:.5f}" for c in cols))
    path.write_text("\n".join(lines) + "\n")


def test_search_delay_reads_a_known_delay(tmp_path):
    f = tmp_path / "search.txt"
    write_record(f, 4.99e-9, jb.T0 + jb.SEARCH_CYCLES * jb.T)
    d = jb.search_delay(jb.Record(f, VDD))
    assert d == pytest.approx(4.99e-9, abs=0.05e-12)


def test_a_kicked_launch_reads_its_shift(tmp_path):
    f = tmp_path / "kick.txt"
    write_record(f, 5.0e-9, jb.T0 + 12 * jb.T, late={6: 3e-12})
    L = jb.Record(f, VDD).launches()
    d = {n: p[-1] - p[0] for n, p in L.items()}
    assert d[6] - d[5] == pytest.approx(3e-12, abs=0.05e-12)
    assert d[7] - d[5] == pytest.approx(0.0, abs=0.05e-12)


def test_a_truncated_record_fails(tmp_path):
    f = tmp_path / "search.txt"
    # the run ends before launch SEARCH_LAUNCH's edge reaches P8
    write_record(f, 5.0e-9, jb.T0 + (jb.SEARCH_LAUNCH + 0.8) * jb.T)
    with pytest.raises(jb.BenchError):
        jb.search_delay(jb.Record(f, VDD))
    g = tmp_path / "garbled.txt"
    g.write_text("time v(p0)\n0 0\n1e-12 x\n")
    with pytest.raises(jb.ms.MeasureError):
        jb.Record(g, VDD)


def test_presets_follow_the_supply():
    text = (ROOT / "benches" / "loop.sp").read_text()
    assert jb.preset(text, "band", 1.8) == 1 and jb.preset(text, "trimcode", 1.8) == 3
    assert jb.preset(text, "band", 1.71) == 0 and jb.preset(text, "trimcode", 1.71) == 7
    assert jb.preset(text, "band", 1.89) == 3 and jb.preset(text, "trimcode", 1.89) == 0


def test_t_rst_from_the_pump_header():
    assert jb.t_rst_from_header("tt") == pytest.approx(213.8e-12)
    assert jb.t_rst_from_header("ss_hot") == pytest.approx(284.6e-12)
    with pytest.raises(jb.BenchError):
        jb.t_rst_from_header("sf")
