"""The line bench's two decks (benches/line_bench.py), made from benches/line.sp's own sections.

benches/line.sp is one plain deck: the line with its harness (odtap_vcdl loaded as in the loop)
for a DC sweep, four VCTRL ramps and a static run, and beside it, apart from the line, the window
detector's bench circuit (benches/vwin_harness.sp) and a capacitor probe (odtap_cloop on VCM),
for one last run that measures the window that the logic holds and the loop capacitor. Run as
one deck, the detector and the probe sit in the matrix of every analysis of the line (the DC
sweep about 2.3 times as long, each transient about a quarter longer: line.sp's header, Cost),
and the line in that of the detector's run. The command bench runs the two parts as two decks
instead, each in its own folder under $SIGNOFF_DIR (odtap.blocks.run_decks):
  line  line.sp's netlist up to its window detector's banner (odtap.blocks.line_netlist: the line
        and its harness, as the model bench's line decks take it) and the deck's own option lines
        after the banner, with the .control section's common part and its line part: the same
        DC sweep, band transients and static run, written to the same files
  vwin  the deck's option lines (the .option lines above the banner and those after it) and its
        detector part (the window detector's bench circuit and the probe), with the .control
        section's common part and its detector part: the same run, written to vwin_ramp.txt
The netlist is cut at two banners (LINE_NET_END, DETECTOR_MARK), the .control section at its
markers (LINE_MARK, VWIN_MARK; odtap.blocks.control_parts); the lines between "* -- one deck
only" and "* -- end" serve the one deck alone (they hold REF low and so the line still during the
detector's run) and are left out of both decks. The two parts share no node but ground (checked:
split_nets), so each deck solves what the one deck solved of its part; every element or parameter
that a part alters must be in its deck (odtap.blocks.alters_held).
"""
from __future__ import annotations

import re
from pathlib import Path

from odtap.blocks import (LINE_NET_END, ROOT, BenchError, _netlist_of, alters_held, control_parts,
                          deck, line_netlist, run_decks)

LINE_SP = ROOT / "benches" / "line.sp"
DETECTOR_MARK = "* ---- the detector's circuit and the probe"   # the netlist's banner after the options
LINE_MARK = "* ---- the line's runs"                           # the .control section's markers
VWIN_MARK = "* ---- the window detector's run"
LINE_FILES = ["line_dc.txt"] + [f"line_b{b}.txt" for b in range(4)] + ["line_static.txt"]
VWIN_FILES = ["vwin_ramp.txt"]
# CPU seconds of each deck at tt, for run_decks' order only (the longest first)
DECK_COST = dict(line=600, vwin=25)


def element_nodes(netlist: str) -> set[str]:
    """The nodes that the top-level elements of a netlist text connect (lower case): two for a
    two-terminal element (R, C, L, V, I, D), every node before the subcircuit's name for an
    instance (X). Comment and dot lines, continuation lines and .subckt ... .ends bodies are
    passed over; any other element letter raises BenchError."""
    nodes: set[str] = set()
    inside = False
    for ln in netlist.splitlines():
        t = ln.strip()
        low = t.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside or not t or t[0] in "*.+":
            continue
        tok = t.split(";")[0].split()
        kind = tok[0][0].upper()
        if kind in "RCLVID":
            nodes.update(x.lower() for x in tok[1:3])
        elif kind == "X":
            pins = [x for x in tok[1:] if "=" not in x]
            nodes.update(x.lower() for x in pins[:-1])
        else:
            raise BenchError(f"benches/line.sp: element {tok[0]} of a kind that the split does not read")
    return nodes


def split_nets(text: str | None = None) -> dict[str, str]:
    """line.sp's netlist (its harness files inlined) in the two decks' parts: {'line': the line
    and the deck's options after the banner, 'vwin': the deck's .option lines, those options and
    the detector's circuit with the probe}. Raises BenchError when a banner is missing or doubled,
    the line's part holds the detector or the probe, or the two parts share a node other than
    ground."""
    net = _netlist_of(LINE_SP, ".control") if text is None else text
    lines = net.splitlines()
    at = {}
    for name, mark in (("line", LINE_NET_END), ("detector", DETECTOR_MARK)):
        found = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(mark)]
        if len(found) != 1:
            raise BenchError(f"benches/line.sp: {len(found)} lines starting '{mark}', one expected")
        at[name] = found[0]
    if at["detector"] < at["line"]:
        raise BenchError("benches/line.sp: the detector's circuit stands before the window detector's banner")
    line_part = lines[:at["line"]]
    options = lines[at["line"]:at["detector"]]
    detector = lines[at["detector"]:]
    if text is None and "\n".join(line_part) != line_netlist():
        raise BenchError("benches/line.sp: its line part is not the model bench's line netlist")
    elements = [ln for ln in line_part if ln.strip() and ln.strip()[0] not in "*"]
    if re.search(r"odtap_vwin|odtap_cloop", "\n".join(elements), re.I):
        raise BenchError("benches/line.sp: the line's part holds odtap_vwin or odtap_cloop")
    if element_nodes("\n".join(options)):
        raise BenchError("benches/line.sp: the options after the window detector's banner hold an element")
    shared = (element_nodes("\n".join(line_part)) & element_nodes("\n".join(detector))) - {"0"}
    if shared:
        raise BenchError(f"benches/line.sp: the line and the detector's circuit share nodes {sorted(shared)}")
    top_options = [ln for ln in line_part if re.match(r"^\s*\.option", ln, re.I)]
    return dict(line="\n".join(line_part + options),
                vwin="\n".join(top_options + options + detector))


def decks(e: dict) -> tuple[dict[str, str], dict[str, list[str]]]:
    """The bench's two decks ({name: text}) and the files each must write."""
    ctl = control_parts(LINE_SP.read_text(), [("line", LINE_MARK), ("vwin", VWIN_MARK)], "benches/line.sp")
    net = split_nets()
    for name in ("line", "vwin"):
        alters_held(ctl[name], net[name], name)
    titles = dict(line="odtap line bench: the line's runs (benches/line.sp, without the window detector)",
                  vwin="odtap line bench: the window detector's run and the capacitor probe (benches/line.sp)")
    texts = {name: deck(e, titles[name], net[name] + "\n.control\n" + ctl["common"] + "\n" + ctl[name]
                        + "\n.endc\n") for name in ("line", "vwin")}
    for name, files in (("line", LINE_FILES), ("vwin", VWIN_FILES)):
        written = re.findall(r"^\s*wrdata\s+(\S+)", ctl[name], re.M | re.I)
        if sorted(written) != sorted(files):
            raise BenchError(f"benches/line.sp: its {name} part writes {written}, not {files}")
    return texts, dict(line=list(LINE_FILES), vwin=list(VWIN_FILES))


def run(e: dict) -> dict[str, Path]:
    """Run the two decks for e's corner: {'line': its folder, 'vwin': its folder}."""
    texts, outs = decks(e)
    return run_decks(e, texts, outs, cost=DECK_COST)
