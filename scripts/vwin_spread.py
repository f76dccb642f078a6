#!/usr/bin/env python3
"""The mismatch spread of the window detector bench's figures over a run's samples.

Usage: python3 scripts/vwin_spread.py build/run-vwin-mc20 [more run folders ...]

Reads every <run>/spec/vwin/<corner>_sample_<k>/ folder's run.log (the deck's figures) and post.log
(the post script's), and prints for each figure the number of samples, mean, sigma (n - 1),
least, greatest, and mean - 3 sigma and mean + 3 sigma. Samples from several run folders add
up (as from runs made with fewer samples at a time). A sample folder without every figure, or a
line that is not a number, stops the script with an error.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def sample_figures(folder: Path) -> dict[str, float]:
    out: dict[str, float] = {}
    for name in ("run.log", "post.log"):
        p = folder / name
        if not p.is_file():
            raise SystemExit(f"{p}: missing")
        for ln in p.read_text(errors="replace").splitlines():
            m = LINE.match(ln.strip())
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise SystemExit(f"{p}: '{ln.strip()}' is not a number") from None
    return out


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    samples = []
    for run in argv:
        folders = sorted(Path(run).glob("spec/vwin/*_sample_*"))
        if not folders:
            raise SystemExit(f"{run}: no sample folders under spec/vwin")
        samples += [sample_figures(f) for f in folders]
    names = sorted(set().union(*samples))
    for s in samples:
        missing = [n for n in names if n not in s]
        if missing:
            raise SystemExit(f"a sample lacks {', '.join(missing)}")
    print(f"{'figure':16s} {'n':>3s} {'mean':>10s} {'sigma':>9s} {'least':>10s} {'greatest':>10s}"
          f" {'mean-3s':>10s} {'mean+3s':>10s}")
    for n in names:
        a = np.array([s[n] for s in samples])
        sd = a.std(ddof=1) if a.size > 1 else 0.0
        print(f"{n:16s} {a.size:3d} {a.mean():10.5g} {sd:9.3g} {a.min():10.5g} {a.max():10.5g}"
              f" {a.mean() - 3 * sd:10.5g} {a.mean() + 3 * sd:10.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
