"""Tests of the loop bench's post script (benches/loop_post.py) on synthetic waveforms with known
answers: a line locked at one period, a line settled at two periods (a harmonic lock, which must
read locked = 0), a line pinned at its shortest delay, and missing or cut files, which must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_post", ROOT / "benches" / "loop_post.py")
lp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lp)

T = 5e-9
VDD = 1.8
DT = 5e-12
CYCLES = 48
T0 = 1.6e-9          # first P0 rising edge


def clock(t, rise, high, tr=40e-12):
    """Straight-ramp clock whose VDD/2 crossings are `rise` and `rise + high`."""
    v = np.zeros_like(t)
    for r in np.sort(rise):
        for x, lo, hi in ((r, 0.0, VDD), (r + high, VDD, 0.0)):
            after = t >= x - tr / 2
            v[after] = lo + (hi - lo) * np.clip((t[after] - (x - tr / 2)) / tr, 0.0, 1.0)
    return v


def write_run(folder: Path, delay: float, pfd=100e-12, ff=200e-12, comb=200e-12, buf=200e-12,
              whi_from=None):
    """A run of CYCLES reference cycles: P0 edges one period apart, a line of `delay` (taps at
    delay/8 steps), detector clocks `pfd` after their taps, UP/DN `ff` after those, the combiner
    and the inverting buffer `comb` and `buf` after the taps."""
    t = np.arange(0.0, CYCLES * T + DT / 2, DT)
    p0 = T0 + np.arange(CYCLES) * T
    taps = [p0 + j * delay / 8 for j in range(9)]
    taps = [x[x < t[-1] - T / 2] for x in taps]
    p8 = taps[8]
    up = p0 + pfd + ff
    dn = p8 + pfd + ff
    clk = np.sort(np.concatenate([x + comb + buf for x in taps[1:8:2]]))
    clk = clk[clk < t[-1] - T / 8]
    cols = {
        "v(p0)": clock(t, p0, T / 2), "v(p8)": clock(t, p8, T / 2),
        "v(vctrl)": np.full_like(t, 0.7), "v(clkout)": clock(t, clk, np.median(np.diff(clk)) / 2),
        "i_core": np.full_like(t, 1e-3),
        "v(wlo)": np.zeros_like(t),
        "v(whi)": np.where(t >= whi_from, VDD, 0.0) if whi_from is not None else np.zeros_like(t),
    }
    diag = {
        "v(xcore.xpfd.ck_u)": clock(t, p0 + pfd, T / 2), "v(xcore.xpfd.ck_d)": clock(t, p8 + pfd, T / 2),
        "v(xcore.up)": clock(t, up, 150e-12), "v(xcore.dn)": clock(t, dn, 150e-12),
    }
    for j in range(1, 8):
        diag[f"v(xcore.p{j})"] = clock(t, taps[j], T / 2)
    diag["v(xcore.outc)"] = VDD - cols["v(clkout)"]
    diag["v(ref)"] = clock(t, p0 - 0.6e-9, T / 2)
    for name, data in (("loop.txt", cols), ("loopdiag.txt", diag)):
        lines = ["time " + " ".join(data)]
        arr = np.column_stack([t] + list(data.values()))
        lines += [" ".join(f"{x:.9e}" for x in row) for row in arr]
        (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "loop.param").write_text(f"tref = {T}\ncycles = {CYCLES}\n")


def figures(folder: Path, monkeypatch, capsys) -> dict:
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert lp.main() == 0
    out = {}
    for line in capsys.readouterr().out.splitlines():
        key, _, val = line.partition("=")
        out[key.strip()] = float(val)
    return out


def test_one_period_line_is_locked(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, T + 6e-12)
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["locked"] == 1
    assert f["line_delay_periods"] == pytest.approx(1 + 6e-12 / T, abs=2e-4)
    assert f["spe_ps"] == pytest.approx(6.0, abs=0.3)
    # CLKOUT's wrap period P7 -> P1' is T/4 - 0.75 * 6 ps; the other three are T/4 + 1.5 ps
    assert f["period_dev_ps"] == pytest.approx(-4.5, abs=0.3)
    assert f["det_in_skew_ps"] == pytest.approx(0.0, abs=0.3)
    assert f["updn_skew_ps"] == pytest.approx(6.0, abs=0.3)
    assert f["duty_pct"] == pytest.approx(50.0, abs=0.5)


def test_two_period_line_is_not_locked(tmp_path, monkeypatch, capsys):
    # settled at 10.008 ns on a 5 ns reference: the nearest-edge pairing read this as locked, +8 ps
    write_run(tmp_path, 2 * T + 8e-12)
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["locked"] == 0
    assert f["line_delay_periods"] == pytest.approx(2.0016, abs=2e-4)
    assert f["f_out_mhz"] == pytest.approx(400.0, rel=0.01)


def test_line_pinned_at_its_shortest_delay_is_not_locked(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.8 * T)
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["locked"] == 0
    assert f["line_delay_periods"] == pytest.approx(0.8, abs=2e-4)


def test_missing_or_cut_files_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, T + 6e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "loopdiag.txt").unlink()
    with pytest.raises(lp.m.MeasureError):
        lp.main()
    write_run(tmp_path, T + 6e-12)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    (tmp_path / "loop.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(lp.m.MeasureError):
        lp.main()


def test_window_bits_counted_over_the_judged_cycles(tmp_path, monkeypatch, capsys):
    """WHI high from 42.5 periods on reads as 6 judged cycles high (P0 edges 42 to 47, sampled half a
    period after P0), WLO never high reads 0."""
    write_run(tmp_path, T, whi_from=(CYCLES - 5.5) * T)
    out = figures(tmp_path, monkeypatch, capsys)
    assert out["wlo_high_cycles"] == 0
    assert out["whi_high_cycles"] == 6


def test_window_bits_missing_fails(tmp_path, monkeypatch, capsys):
    """A loop.txt without the window detector's columns can't be read: the bench fails."""
    write_run(tmp_path, T)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    (tmp_path / "loop.txt").write_text("\n".join(" ".join(ln.split()[:-2]) for ln in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(Exception):
        lp.main()


def test_a_run_with_a_step_is_judged_before_it(tmp_path, monkeypatch, capsys):
    """A run that records a reference step at cycle 40 (loop.param's step_cycle and step_ps) is
    judged on the cycles before it: the figures of the same waveforms cut at 40 periods, recorded
    as a 40-cycle run; WHI, high from 42.5 periods on, is not in the judged cycles (6 of them read
    high when the whole run is judged)."""
    cut, full = tmp_path / "cut", tmp_path / "full"
    for d in (cut, full):
        d.mkdir()
        write_run(d, T + 6e-12, whi_from=(CYCLES - 5.5) * T)
    (full / "loop.param").write_text(f"tref = {T}\ncycles = {CYCLES}\nstep_cycle = 40\nstep_ps = 300\n")
    for name in ("loop.txt", "loopdiag.txt"):
        lines = (cut / name).read_text().splitlines()
        keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) <= 40 * T]
        (cut / name).write_text("\n".join(keep) + "\n")
    (cut / "loop.param").write_text(f"tref = {T}\ncycles = 40\n")
    f_full = figures(full, monkeypatch, capsys)
    f_cut = figures(cut, monkeypatch, capsys)
    assert f_full == f_cut
    assert f_full["whi_high_cycles"] == 0 and f_full["locked"] == 1


@pytest.mark.parametrize("text,end", [
    ("cycles = 48\nstep_cycle = 40\nstep_ps = 300\n", 40 * T),
    ("cycles = 48\nstep_cycle = 1000\nstep_ps = 0\n", None),      # the deck's own defaults: no step
    ("cycles = 48\n", None),                                      # a record from before the step
])
def test_judged_end_from_the_record(tmp_path, text, end):
    p = tmp_path / "loop.param"
    p.write_text(f"tref = {T}\n{text}")
    assert lp.judged_end(p) == (pytest.approx(end) if end else None)


@pytest.mark.parametrize("text", [
    "cycles = 48\nstep_cycle = 40\n",                 # one without the other
    "cycles = 48\nstep_ps = 300\n",
    "cycles = 48\nstep_cycle = 48\nstep_ps = 300\n",  # no cycle after the step
    "cycles = 48\nstep_cycle = 10\nstep_ps = 300\n",  # fewer cycles before it than the judged ones
    "cycles = 48\nstep_cycle = x\nstep_ps = 300\n",
])
def test_a_garbled_step_record_fails(tmp_path, text):
    p = tmp_path / "loop.param"
    p.write_text(f"tref = {T}\n{text}")
    with pytest.raises(lp.m.MeasureError):
        lp.judged_end(p)
