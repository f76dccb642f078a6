#!/usr/bin/env python3
"""Each bench's run-minutes in a sign-off run, from its run folders' file times.

    python3 scripts/bench_times.py [ROOT]          (ROOT: build/signoff, the default)

A run folder is a folder under ROOT in which signoff ran a tool: it holds signoff's record of that
tool's command line, a file NAME.log.cmd (command.log.cmd for a command bench, run.log.cmd for a
deck; a bench's own decks in folders below it write no such file and count with it): one run of a
bench at a corner, a sample or a fault's rerun, or a check of a drawn block. Its time is from the
earliest to the latest modification time of the files in it and below it, less the run folders
below it (a fault's folder holds its reruns' run folders, which count for themselves; what the
fault's own folder holds besides, its copy's reports, is written as its reruns end, so its line
spans them, and the whole's sum counts that time twice). The runs are grouped by the folder that
holds them (for example odtap/spec/loop, one run a corner; odtap/faults/NAME/... for a fault's
reruns), and each group prints one line: its runs, its run-minutes (the sum of its runs' times) and when its first run
started and its last ended, in minutes from the earliest start of any run under ROOT; the groups
longest first, then the whole. A missing ROOT, or one that holds no run folder, is an error (exit
1): no table is a zero.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

MARK = ".log.cmd"          # signoff's record of a tool's command line, NAME.log.cmd


def is_run(files) -> bool:
    return any(f.endswith(MARK) for f in files)


def runs(root: Path) -> dict[str, list[tuple[float, float]]]:
    """{group: [(start, end) of each run folder]}, the group the run folder's parent relative to
    root; a run folder's time from its files and its subfolders' that are not run folders
    themselves (nor below one). Raises FileNotFoundError for a missing root, ValueError when it
    holds no run folder."""
    if not root.is_dir():
        raise FileNotFoundError(f"{root}: no such folder (no sign-off run here)")
    owner: dict[Path, Path] = {}          # folder -> the run folder whose time its files count in
    times: dict[Path, list[float]] = {}
    for dirpath, _, files in os.walk(root):       # top-down: a folder's parent comes first
        d = Path(dirpath)
        if is_run(files):
            owner[d] = d
            times[d] = []
        elif d.parent in owner:
            owner[d] = owner[d.parent]
        run = owner.get(d)
        if run is None:
            continue
        for f in files:
            p = d / f
            if p.is_file() and not p.is_symlink():
                times[run].append(p.stat().st_mtime)
    out: dict[str, list[tuple[float, float]]] = {}
    for run, ts in sorted(times.items()):
        out.setdefault(str(run.parent.relative_to(root)), []).append((min(ts), max(ts)))
    if not out:
        raise ValueError(f"{root}: no run folder (no *{MARK} file below it)")
    return out


def table(groups: dict[str, list[tuple[float, float]]]) -> list[str]:
    t0 = min(s for r in groups.values() for s, _ in r)
    rows = []
    for name, r in groups.items():
        minutes = sum(e - s for s, e in r) / 60
        rows.append((minutes, name, len(r), (min(s for s, _ in r) - t0) / 60, (max(e for _, e in r) - t0) / 60))
    rows.sort(key=lambda x: (-x[0], x[1]))
    out = [f"{'bench (run folders under)':<48} {'runs':>5} {'run-min':>8} {'start':>7} {'end':>7}"]
    for minutes, name, n, start, end in rows:
        out.append(f"{name:<48} {n:>5} {minutes:>8.1f} {start:>7.1f} {end:>7.1f}")
    total = sum(x[0] for x in rows)
    out.append(f"{'all':<48} {sum(x[2] for x in rows):>5} {total:>8.1f} {0.0:>7.1f} {max(x[4] for x in rows):>7.1f}")
    return out


def main(argv: list[str]) -> int:
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    try:
        groups = runs(root)
    except (FileNotFoundError, ValueError) as exc:
        print(f"bench_times: {exc}", file=sys.stderr)
        return 1
    print(f"bench_times: run folders under {root} (minutes from the first run's start)")
    for ln in table(groups):
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
