#!/usr/bin/env python3
"""The pump AC bench: odtap_cp's compensation loop and VDUM follower loop, broken, at one corner.

    signoff sim scripts/pump_ac.toml pump_ac --corner C      (or: make pump-ac, every corner)

signoff runs this from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature,
options), SIGNOFF_NETLIST (the cells), SIGNOFF_VDD and SIGNOFF_CORNER set. benches/pump_ac.sp is
the circuit and the analyses (its header); this script puts ahead of it the line's bias chain
(odtap.blocks.vcdl_dc_cut) and odtap_cp_loops (odtap.pumpac.loops_subckt: odtap_cp with both
loops brought out at their break points), both from $SIGNOFF_NETLIST, runs the one deck in
$SIGNOFF_DIR/ac (odtap.blocks.run_decks), and prints odtap.pumpac.figures(), one
"name = number" line each. The corner, the commit, the deck's wall and CPU seconds and the
figures go to $SIGNOFF_DIR/pump_ac_bench.json (scripts/pump_ac_table.py reads it). A failed
simulation, a missing or garbled table, a point where VREP does not follow VCTRL, or a margin
that the sweep does not hold makes it exit non-zero.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import loopgain as lg  # noqa: E402
from odtap import pumpac  # noqa: E402
from odtap.blocks import BenchError, env, git_commit, run_decks, vcdl_dc_cut  # noqa: E402

DECK = ROOT / "benches" / "pump_ac.sp"


def deck_text(e: dict) -> str:
    net = Path(e["SIGNOFF_NETLIST"]).read_text()
    cut, _ = vcdl_dc_cut(net)
    loops = pumpac.loops_subckt(net)
    lines = DECK.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    return (f"{title}\n.include {e['SIGNOFF_HEADER']}\n.include {e['SIGNOFF_NETLIST']}\n"
            f"{cut}\n{loops}\n{body.strip()}\n.end\n")


def outputs() -> list[str]:
    out = []
    for k in pumpac.CODES:
        for mv in pumpac.VCTRL_MV:
            p = pumpac.point_name(k, mv)
            out.append(f"op_{p}.txt")
            out += [f"ac_{p}_{loop}_{r}.txt" for loop in pumpac.LOOPS for r in ("v", "i")]
    return out


def main() -> int:
    e = env()
    e["jobs"] = 1
    folders = run_decks(e, {"ac": deck_text(e)}, {"ac": outputs()})
    figs = pumpac.figures(folders["ac"])
    wall, cpu = e["deck_seconds"]["ac"]
    rec = dict(corner=e["SIGNOFF_CORNER"], commit=git_commit(), vdd=e["vdd"], wall_s=round(wall, 1),
               cpu_s=round(cpu, 1), figures=figs)
    (e["dir"] / "pump_ac_bench.json").write_text(json.dumps(rec, indent=1) + "\n")
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lg.LoopGainError, pumpac.PumpAcError) as exc:
        print(f"pump_ac_bench: {exc}", file=sys.stderr)
        sys.exit(1)
