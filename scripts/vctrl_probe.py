#!/usr/bin/env python3
"""Probe of what flows into VCTRL, device by device, in a closed-loop run.

Usage: python3 scripts/vctrl_probe.py RUN_DIR OUT_DIR [NCYC]

RUN_DIR is a folder that `signoff sim signoff/odtap.toml loop --corner C ...` wrote (its run.sp and
cells.spice: the deck and the blocks' netlists as signoff set them up at that corner). The script
writes OUT_DIR/run.sp and OUT_DIR/cells.spice, the same deck and netlists with one 0 V source in
series with every terminal that sits on VCTRL:
  - in odtap_cp, each device or wire load with a terminal on VCTRL (its switches' drains, the
    amplifier's and the VDUM follower's VCTRL-side gates, the VRST pull-up, CW_VCTRL);
  - in odtap_core, each block's VCTRL pin (the line, the loop capacitor, the window detector; the
    pump's own pin is the sum of the above).
Each source is named VP_<device>, and its current i(v...) is the current from VCTRL into that
device. The deck saves those currents and the pump's inner nodes (VREP, X, NB, NF, VDUM, ECP, ECN,
EPD, END) beside what the loop bench saves, and writes them to probe.txt; NCYC (optional) sets the
run's reference cycles. Run it with `ngspice -b run.sp` in OUT_DIR. A 0 V source changes no node
voltage; this is a measurement copy of the deck, never a product netlist.
"""
import re
import sys
from pathlib import Path

CP_NODES = ["vrep", "x", "nb", "nf", "vdum", "ecp", "ecn", "epd", "end"]
CORE_PINS = {"xline": 2, "xcl": 0, "xvwin": 2}  # instance -> position of its VCTRL pin


def instrument_cp(lines):
    """Return the odtap_cp subcircuit lines with a 0 V source in each VCTRL terminal, and the names."""
    out, names = [], []
    for line in lines:
        toks = line.split()
        if toks and toks[0][0] in "XxCc" and not line.startswith(".") and "VCTRL" in toks[1:5]:
            dev = toks[0]
            new = [toks[0]] + [f"VCTRL_{dev}" if t == "VCTRL" else t for t in toks[1:5]] + toks[5:]
            out.append(" ".join(new))
            out.append(f"VP_{dev} VCTRL VCTRL_{dev} 0")
            names.append(f"v.xcore.xcp.vp_{dev.lower()}")
        else:
            out.append(line)
    return out, names


def instrument(text, start, end, fn):
    lines = text.splitlines()
    i0 = next(i for i, l in enumerate(lines) if l.lower().startswith(start))
    i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(end))
    body, names = fn(lines[i0 + 1:i1])
    return "\n".join(lines[:i0 + 1] + body + lines[i1:]) + "\n", names


def instrument_core(lines):
    out, names = [], []
    for line in lines:
        toks = line.split()
        inst = toks[0].lower() if toks else ""
        if inst in CORE_PINS:
            pos = 1 + CORE_PINS[inst]
            if toks[pos] != "VCTRL":
                raise SystemExit(f"vctrl_probe: {toks[0]}'s pin {CORE_PINS[inst]} is {toks[pos]}, not VCTRL")
            toks[pos] = f"VCTRL_{toks[0]}"
            out.append(" ".join(toks))
            out.append(f"VP_{toks[0]} VCTRL VCTRL_{toks[0]} 0")
            names.append(f"v.xcore.vp_{inst}")
        else:
            out.append(line)
    return out, names


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    run, out = Path(argv[1]), Path(argv[2])
    ncyc = argv[3] if len(argv) > 3 else None
    cells = (run / "cells.spice").read_text()
    deck = (run / "run.sp").read_text()
    cells, cp_names = instrument(cells, ".subckt odtap_cp ", ".ends odtap_cp", instrument_cp)
    deck, core_names = instrument(deck, ".subckt odtap_core ", ".ends odtap_core", instrument_core)
    if not cp_names or len(core_names) != len(CORE_PINS):
        raise SystemExit("vctrl_probe: found no VCTRL terminal to instrument")
    if ncyc is not None:
        deck, n = re.subn(r"^\.param ncyc=.*$", f".param ncyc={ncyc}", deck, flags=re.M)
        if n < 1:
            raise SystemExit("vctrl_probe: no '.param ncyc=' line in the run's deck")
    currents = [f"i({n})" for n in cp_names + core_names]
    nodes = [f"v(xcore.xcp.{n})" for n in CP_NODES]
    save = ".save " + " ".join(currents + nodes)
    write = ("\n.control\nset wr_singlescale\nset wr_vecnames\nwrdata probe.txt "
             + " ".join(currents + nodes) + "\n.endc\n")
    if "\n.end" not in deck:
        raise SystemExit("vctrl_probe: the deck has no .end")
    head, tail = deck.rsplit("\n.end", 1)
    deck = head + "\n" + save + write + ".end" + tail
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck)
    print(f"vctrl_probe: wrote {out}/run.sp with {len(currents)} probes: " + " ".join(currents))


if __name__ == "__main__":
    main(sys.argv)
