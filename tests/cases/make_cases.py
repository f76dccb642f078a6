"""Writes the waveform files that tests/test_measure.py reads (generated: rerun to remake them).

Each case is made here, by the project, from a known answer:
- good_clock.txt: a 800 MHz clock of 40% duty, 12 cycles, wrdata layout (time and one column);
- truncated_clock.txt: the same file cut in the middle of a row, as a run killed while writing;
- garbled_clock.txt: the same file with a row of text where numbers should be.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def clock_rows(period=1.25e-9, duty=0.40, cycles=12, points=100, edge=50e-12):
    t = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = np.mod(t, period)
    high = duty * period
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + edge, 1.0 - (phase - high) / edge, 0.0)))
    return t, 1.8 * v


def main():
    t, v = clock_rows()
    lines = ["time v(out)"] + [f"{a:.12e} {b:.6e}" for a, b in zip(t, v)]
    (HERE / "good_clock.txt").write_text("\n".join(lines) + "\n")
    cut = "\n".join(lines[: len(lines) // 2]) + "\n" + lines[len(lines) // 2][:9]
    (HERE / "truncated_clock.txt").write_text(cut)
    bad = lines[:]
    bad[len(bad) // 3] = "Error: simulation interrupted"
    (HERE / "garbled_clock.txt").write_text("\n".join(bad) + "\n")


if __name__ == "__main__":
    main()
