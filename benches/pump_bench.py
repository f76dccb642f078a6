#!/usr/bin/env python3
"""The pump bench as a command bench: benches/pump.sp run as two decks, then its figures.

    python3 benches/pump_bench.py          (signoff bench "pump")

signoff runs this once for each corner and mismatch sample from the project's root with
SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, options, seed, the sample's MC_MM_SWITCH, the
kit's standard cells), SIGNOFF_NETLIST (the cells), SIGNOFF_VDD, SIGNOFF_CORNER and SIGNOFF_SEED
set. benches/pump.sp defines the circuit and every figure (its header); odtap/pump.py makes its
three decks from its sections (the static instance, its line cut to the bias chain; the PFD-driven
copy with COMP = 1 and with COMP = 0) and runs them in $SIGNOFF_DIR/static, $SIGNOFF_DIR/dynamic
and $SIGNOFF_DIR/dynamic0, at most MODEL_BENCH_JOBS
(default 2) ngspice processes at once, one thread each, and in a nominal run the cut's two
check decks beside them (odtap.blocks.pump_cut_check_decks). benches/pump_post.py's figures()
then reads the three folders' tables and the same "name = number" lines are printed as the one deck
and its post script print; pump_table.csv goes to $SIGNOFF_DIR. Each deck's wall and CPU seconds
and the cut check's currents go to $SIGNOFF_DIR/pump_bench.json and to stderr. A failed
simulation, a cut check outside its tolerance, a table that is missing, short or garbled, or a
PFD-driven run that is not steady makes the script exit non-zero.
"""
from __future__ import annotations

import importlib.util
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as ms  # noqa: E402
from odtap import pump  # noqa: E402
from odtap.blocks import BenchError, env, git_commit  # noqa: E402


def pump_post():
    """benches/pump_post.py as a module (it is also the one deck's post script)."""
    spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main() -> int:
    e = env()
    e["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    commit = git_commit()
    folders, check, sample = pump.run(e)
    pp = pump_post()
    out, post_sample = pp.figures(folders["static"], folders["dynamic"], e["vdd"], table=e["dir"],
                                  dynamic0=folders["dynamic0"])
    if post_sample != sample:
        raise BenchError(f"the header says MC_MM_SWITCH = {int(sample)} but the dynamic deck wrote "
                         f"{int(post_sample)} to dyn_mode.txt")
    rec = dict(corner=e["SIGNOFF_CORNER"], seed=e["SIGNOFF_SEED"], sample=sample, commit=commit,
               decks={k: dict(wall_s=round(v[0], 1), cpu_s=round(v[1], 1))
                      for k, v in e.get("deck_seconds", {}).items()},
               cut_check=check)
    (e["dir"] / "pump_bench.json").write_text(json.dumps(rec, indent=1) + "\n")
    if check:
        print(f"pump_bench: the cut against the whole line: i(VCS) {check['cut_check_cut_a']:.10e} "
              f"against {check['cut_check_full_a']:.10e} A (relative {check['cut_check_rel']:.2e})",
              file=sys.stderr)
    if sample:
        print(pp.SAMPLE_NOTE)
    pp.print_figures(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError) as exc:
        print(f"pump_bench: {exc}", file=sys.stderr)
        sys.exit(1)
