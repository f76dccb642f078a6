#!/usr/bin/env python3
"""The line bench as a command bench: benches/line.sp run as two decks, then its figures.

    python3 benches/line_bench.py          (signoff bench "line")

signoff runs this once for each corner from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER
(models, temperature, options, the kit's standard cells), SIGNOFF_NETLIST (the cells),
SIGNOFF_VDD and SIGNOFF_CORNER set. benches/line.sp defines the circuit and every figure (its
header); odtap/line.py makes its two decks from its sections (the line with its harness; the
window detector's bench circuit with the capacitor probe) and runs them in $SIGNOFF_DIR/line and
$SIGNOFF_DIR/vwin, at most MODEL_BENCH_JOBS (default 2) ngspice processes at once, one thread
each. The "name = number" lines that the decks themselves print (line_runs_done) are printed
first, then benches/line_post.py's figures from the two folders: the same lines as the one deck
and its post script print; line_table.csv goes to $SIGNOFF_DIR. Each deck's wall and CPU seconds
go to $SIGNOFF_DIR/line_bench.json and to stderr. A failed simulation, a figure that the decks'
files can't give, or a deck's figure line that does not parse makes the script exit non-zero.
"""
from __future__ import annotations

import importlib.util
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import line  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap.blocks import BenchError, env, git_commit  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def line_post():
    """benches/line_post.py as a module (it is also the one deck's post script)."""
    spec = importlib.util.spec_from_file_location("line_post", ROOT / "benches" / "line_post.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def deck_figures(log: Path) -> list[str]:
    """The "name = number" lines that a deck printed (its run.log), as signoff reads a deck's
    output; a line of that form whose value is not a number raises BenchError."""
    if not log.is_file():
        raise BenchError(f"{log}: no log")
    out = []
    for ln in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(ln)
        if m is None:
            continue
        if not NUMBER.match(m.group(2)):
            raise BenchError(f"{log}: the figure line {ln.strip()!r} has no number")
        out.append(f"{m.group(1)} = {m.group(2)}")
    return out


def main() -> int:
    e = env()
    commit = git_commit()
    folders = line.run(e)
    rec = dict(corner=e["SIGNOFF_CORNER"], commit=commit,
               decks={k: dict(wall_s=round(v[0], 1), cpu_s=round(v[1], 1))
                      for k, v in e.get("deck_seconds", {}).items()})
    (e["dir"] / "line_bench.json").write_text(json.dumps(rec, indent=1) + "\n")
    figs = deck_figures(folders["line"] / "run.log") + deck_figures(folders["vwin"] / "run.log")
    if "line_runs_done = 4" not in figs:
        raise BenchError("the line deck did not print line_runs_done = 4")
    for ln in figs:
        print(ln)
    sys.stdout.flush()
    return line_post().figures(folders["line"], folders["vwin"], e["dir"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError) as exc:
        print(f"line_bench: {exc}", file=sys.stderr)
        sys.exit(1)
