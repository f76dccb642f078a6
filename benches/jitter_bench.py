#!/usr/bin/env python3
"""The jitter bench: random jitter at CLKOUT, an estimate from kicks and .noise (odtap/jitter.py).

    python3 benches/jitter_bench.py          (signoff bench "jitter", one corner a run)

It is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in a transient, so the transients give only sensitivities,
.noise at the cycle's bias points gives the sources, and odtap/jitter.py (whose docstring has the
equations) sums them. The jitter of a noiseless transient is never read as random jitter. Every
deck reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn line's extracted netlist, the other
blocks' schematics) and runs in its own folder under $SIGNOFF_DIR through odtap.blocks.run_decks
(one thread each, at most MODEL_BENCH_JOBS = 2 at once). Every transient is trap with at most
MAXSTEP = 25 ps a step (200 a cycle at 200 MHz).

The reference is 200 MHz (the row, 800 MHz out) unless SIGNOFF_FREF_MHZ is set (`signoff sim
signoff/odtap.toml jitter --corner tt --at fref_mhz=150`): then the same bench runs at that
reference in the corner's preset band and trim (odtap/presets.py), prints rj_<F>mhz_ps in place
of rj_ps, and no row reads it.

1. Lock point. benches/loop.sp's circuit (odtap_core with every block, REF through a
   sky130_fd_sc_hd__buf_2, the corner's preset band and trim from odtap/presets.py by the
   corner's conditions, never its name, the tap samples' D-pin loads, CLKOUT into 200 fF and a
   clkbuf_16) with PFDEN held low (the detector and the pump idle) and
   VCTRL held by a source: transients of SEARCH_CYCLES cycles, the delay D = t(P8) - t(P0) of the
   edge launched in cycle SEARCH_LAUNCH, a secant search on D - T until |D - T| < SEARCH_TOL =
   5 ps (at most SEARCH_MAX transients, at least two, the first two at least SEARCH_DV apart so
   that the two points farthest apart give Kd = dD/dVCTRL). 5 ps is about 1 mV of VCTRL, which
   moves no sensitivity measurably; a tighter tolerance would sit under the 1 to 2.5 ps that the
   time step control scatters D by from one transient to the next, so no parabola or finer
   search is tried. The lock point must lie in the pump's window, 0.5 to 1.2 V.
2. Kicks: one transient of the circuit twice (two_copies: its whole top level, the supply and
   REF's sources included, as two instances KICKED and TWIN of one subcircuit), VCTRL of each
   left on its loop capacitor (odtap_cloop inside odtap_core, charged by .ic to the lock point;
   the pump present, its switches off). The kicks go into KICKED only; TWIN is their
   zero-amplitude twin. One run has one time grid, so the twin takes exactly the kicked copy's
   time points and its solution is the kicked copy's but for the kicks (the two copies are
   identical, to the last digit written, up to the first kick). From launch FIRST_KICK on every
   launch is kicked: a charge pulse (KICK_EDGE rise and fall, KICK_TOP flat) on cell 4's starved
   node XA (falling, N-starved) or XB (rising, P-starved) at RAMP_PHASES over its ramp, or on tap
   P4 at FAST_PHASES over its edge,
   and in the same launch, a nanosecond or more before the line's kick, one on the combiner's
   output OUTC, the output buffer's N1, N2 or CLKOUT over the edge that the CLKOUT rise after P1
   takes. Each phase is kicked twice, +q and -q in successive launches; XA and XB once more with
   +2q at LIN_PHASE. A kick's shift is read on the kicked node's own crossing, or, for a kick that
   ends after that crossing, on the next stage's, timed against the edge that drives the kicked
   stage in the same launch (P3 for XA, cell 4's M for XB, YB for P4, P1 for OUTC, and so on),
   the kicked copy's interval less the twin's. Gamma = (s(+q) - s(-q)) / (2q); the bench fails
   when s(+q) + s(-q) exceeds CANCEL_TOL = 5 % of a node's largest s(+q) - s(-q) (an error that
   does not follow the kick's sign, such as the time step's answer to the kick) or when
   s(+2q) / (s(+q) - s(-q)) is off 1 by more than 5 %. Until 4a80775 the twin was a run of its
   own on the same breakpoints, with pairs of breakpoints around each kick and then a comb of
   them to realign the grids: at ff_cold the time step control still gave the two runs their own
   grids, each edge moved with the grid by a fraction of a ps, and these errors added up along
   the line, so a kicked run's launch came 1 to 5 ps early or late against the twin's before its
   own kicks; a kick, fixed in time, then met its edge at another phase in the two runs, which on
   a fast node's narrow Gamma does not cancel between +q and -q (the note "Jitter bench: at
   ff_cold the time step control made every cycle differ"). The one run costs about what the two
   did (twice the circuit on one grid, the union of the steps the two copies need).
3. Bias steps: two transients again, VCTRL held at the lock point by a source: current steps of
   STEP_I = 10 uA into VBN (+, then -, then off) and then 5 uA into VBP (+, then -), each level held
   STEP_HOLD cycles, and their zero-step twin on the same breakpoints. The line delay's change
   is read on the hops P0 -> P1 -> ... -> P8 of the launches 3 and 4 after each change (their
   sum, D, against the twin's), with VBN's and VBP's means over the launch's passage from P0 to
   P8 against the twin's; a and b
   (D per volt on VBN and on VBP) from the + and - levels' differences. The floor checks, like
   the kicks': each level's two read launches against each other (each less what its own bias
   moves explain), within SPREAD_TOL = 10 % of the level's change. The part of a step's + and -
   changes of D that does not follow its sign (less what the unequal moves of VBN and VBP
   explain) is printed against their difference (step_odd_worst_pct): it is mostly the
   curvature of D in the bias (7.6 % at ss_hot with 5 uA on both lines), which the difference
   removes from a and b. Breakpoint pairs before each read launch align the two grids. VBN takes
   twice VBP's current: with 5 uA on both, a VBN level moved D by only 37 to 39 ps at ff_cold
   (VBP's by 64 to 69), against a floor of about +-2 ps a launch, so its two read launches
   differed by 12.8 % of its change in the CI run at 3e78275 and by 9.1 % in a rerun at the same
   corner (`signoff sim signoff/odtap.toml jitter --corner ff_cold` on main after de26183); the
   larger step doubles the level and halves that share.
4. The detector's reset pulse t_rst (the pump's conduction time in lock): the model bench's
   PFD-driven copy of benches/pump.sp (odtap.blocks.pump_dyn_deck), run here, UP's and DN's mean
   width at VDD/2 over its cycles 1 and 2.
5. .noise (no KLU) at the bias points, one deck: the extracted line with REF held high, VCTRL at
   the lock point, VBN and VBP held at their lock levels by sources (the bias's own noise kept
   out), its taps P2, P4, P6 held high, and the short-circuit noise current (a 0 V source read
   through a noiseless CCVS) of cell 3's XA, cell 5's XB and tap P7, each held at VDD/2 with the
   stage that drives it conducting (the node after each held too); a second extracted line, REF
   low, VCTRL at the lock point: the noise voltage of VBN, VBP and VBN - VBP; odtap_cp at the
   lock VCTRL, the preset trim, COMP = 1, its reference from that second line's IREF and an
   odtap_bias: Icp (UP on alone) and the output current noise with both switches on; odtap_comb
   with its taps at the pattern of P1's rise, OUTC held at VDD/2; three odtap_obuf with N1, N2
   and OUT held at VDD/2 in turn, the stage driving each conducting. 1 kHz .. 1 GHz, 10 points a
   decade.
6. odtap/jitter.py sums them: g = Icp |Kd| / C with C odtap_cloop's capacitance from the netlist
   and the kit's MIM density, the pump's charge noise over t_rst, CLKOUT's phase in a cycle the
   mean of its four rising edges (after P1, P3, P5, P7). A line cell's timing noise is the sum
   of three of its six stages (estimate(): the stages whose outputs are XA, XB and the tap, each
   with its kicks of 2. and its .noise of 5.). Not estimated: the detector's own timing noise (the
   jitter of its UP and DN edges; its kicks are not run); in each line cell the other three
   stages, the plain inverters I1 and I2 of half A (outputs YA and M) and I1 of half B (output
   YB), which are neither kicked nor run in .noise; and the rest of the list in the README's
   section "Random jitter (estimate)".

Prints rj_ps (the row) and the shares rj_line_ps, rj_bias_ps, rj_pump_ps, rj_comb_ps,
flicker_share_pct, and reader figures. rj_ps and rj_line_ps hold each cell's XA, XB and tap
stages only, and neither holds the detector's own timing noise (6.). Writes jitter.json (every
sensitivity, every kick's reading, the sums' inputs) and psd.csv (the CLKOUT timing PSD by source)
to $SIGNOFF_DIR for scripts/phase_noise_plot.py. Exits non-zero on a failed simulation, a search
that does not reach 5 ps or a lock point outside the pump's window, an edge that is not found, a
twin that is not identical before its first kick or step, a kick pair that does not cancel
(CANCEL_TOL, 5 %), a 2q ratio off 1 by more than 5 % (RATIO_TOL), a bias step's two read
launches apart by more than 10 % of its change (SPREAD_TOL), bias steps whose VBN and VBP moves
do not tell a from b apart, a reset pulse outside 20 ps to 2 ns, a pump current that is not
positive, or a noise table that is garbled or holds nan. The bias steps' odd part (step_odd_worst_pct) is printed and gates
nothing.
"""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import jitter as jt  # noqa: E402
from odtap import loopdeck as ld  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap import presets as ps  # noqa: E402
from odtap.blocks import (T_RST_CYCLES, T_DEFAULT, BenchError, _netlist_of, core_subckt, deck,  # noqa: E402
                          env, git_commit, netlist_cap_size, pump_dyn_deck, run_decks)

T = 5e-9                  # s, the reference period (loop.sp's tref; set_fref changes it)
T0 = 1e-9                 # s, REF's first rise (loop.sp's pulse delay): cycle n rises at T0 + nT
MAXSTEP = 25e-12          # s, 200 time steps a cycle at 200 MHz (trap)
SEARCH_CYCLES = 5.6       # cycles a search transient lasts
SEARCH_LAUNCH = 4         # the launch timed (the bias settled by then: benches/mismatch.sp)
SEARCH_TOL = 5e-12        # s
SEARCH_MAX = 6
SEARCH_DV = 8e-3          # V, the least spacing of the first two points
VCTRL_WINDOW = (0.5, 1.2)  # V, the pump's window: a lock point outside it fails
FIRST_KICK = 5            # the first kicked launch; every launch after it is kicked
ALIGN_GAP = 1e-12         # s, the two breakpoints of a pair (the bias steps' read launches)
KICK_EDGE, KICK_TOP = 5e-12, 10e-12     # s, a kick's rise (and fall) and flat top
CANCEL_TOL = 0.05         # |s(+q) + s(-q)| against the node's largest s(+q) - s(-q)
RATIO_TOL = 0.05          # s(+2q) / (s(+q) - s(-q)) within 1 +- this
TWIN_TOL = 1e-15          # s, kicked run and twin before the first kick or step
STEP_I = {"vbn": 10e-6, "vbp": 5e-6}   # A, the bias lines' current steps (3., above: VBN's
                          # level at 5 uA sat too close to the floor at ff_cold)
STEP_HOLD = 5             # cycles each level is held (launches 3 and 4 after its change read)
STEP_FIRST = 4            # the cycle of the first change (the line from rest is settled by then)
STEP_RAMP = 200e-12       # s, each change's ramp
STEP_AFTER = 1.5e-9       # s, a change comes this long after REF's rise: after the launch
                          # before has left P8 (P0 comes 0.75 ns after REF's rise at tt, and
                          # the launch before reaches P8 at about the same time)
SPREAD_TOL = 0.10         # a level's two read launches (each less what its own bias moves
                          # explain) against its change of D: the line delay's floor under the
                          # time step control (1 to 2.5 ps) against the 40 to 75 ps a level moves
                          # it; the level's mean of two launches halves it
NOISE_PTS = 10            # .noise points a decade

# The edges a launch takes, in order, from its P0 rise on: the line's through cell 4 and the
# CLKOUT rise after P1's. (node, edge); a kicked node's drive is the entry before it, its next
# stage the one after it.
CHAINS = (
    (("xcore.p3", "rise"), ("xcore.xline.x4_xa", "fall"), ("xcore.xline.x4_ya", "rise"),
     ("xcore.xline.x4_m", "fall"), ("xcore.xline.x4_xb", "rise"), ("xcore.xline.x4_yb", "fall"),
     ("xcore.p4", "rise"), ("xcore.xline.x5_xa", "fall")),
    (("xcore.p1", "rise"), ("xcore.outc", "fall"), ("xcore.xobuf.n1", "rise"),
     ("xcore.xobuf.n2", "fall"), ("clkout", "rise"), ("fabclk", "rise")),
)
# the nodes kicked: kind "ramp" (a starved node: phases over its ramp) or "fast" (over its
# edge); group "line" (kicked late in the launch) or "out" (early, the CLKOUT rise after P1);
# charge q (C), each a compromise between the numerical floor of a reading (0.1 to 0.3 ps at tt)
# and a part that grows as the square of the charge; at tt OUTC's 1 fC left 6.5 % that did not
# cancel at its crossing (0.5 fC: 2.1 %); CLKOUT's 10 fC 6.0 % (-1.95 / +1.73 ps at its
# crossing) and 20 fC 11.6 % (-3.90 / +3.09 ps), a part that grows as the square of the charge
# (the clkbuf_16 behind it switching under the kick), so 5 fC (the note "Jitter bench: the kick's
# shift was read on the whole line delay against other launches"). P4's 2 fC left 9.8 to 10.7 % at
# its crossing at ff_cold with a comb over the read windows (+0.64 to +0.67 ps, the same sign with
# teeth 25 and 12.5 ps apart) and 1 fC 5.3 % (+0.12 ps, teeth 12.5 ps apart and reltol 1e-4, the
# kick landing at the same phase of both runs' edges), a part that grows as the square of the
# charge, so 0.5 fC (scratch runs of a shortened kick plan; the note "Jitter bench: at ff_cold the
# time step control made every cycle differ").
NODES = {
    "xa": dict(node="xcore.xline.x4_xa", kind="ramp", group="line", q=0.5e-15),
    "xb": dict(node="xcore.xline.x4_xb", kind="ramp", group="line", q=0.5e-15),
    "tap": dict(node="xcore.p4", kind="fast", group="line", q=0.5e-15),
    "outc": dict(node="xcore.outc", kind="fast", group="out", q=0.5e-15),
    "n1": dict(node="xcore.xobuf.n1", kind="fast", group="out", q=1e-15),
    "n2": dict(node="xcore.xobuf.n2", kind="fast", group="out", q=2e-15),
    "clkout": dict(node="clkout", kind="fast", group="out", q=5e-15),
}
# phases: ramp nodes in units of the ramp R (from the rail's 90 % to the crossing; the crossing at
# 0), fast nodes in units of the 10-90 % edge time s, Gamma taken as 0 at +-FAST_PAD
RAMP_PHASES = (-3.0, -2.0, -1.3, -0.8, -0.3, 0.2, 0.7, 1.4)
FAST_PHASES = (-1.0, 0.0, 1.0)
FAST_PAD = 2.0
LIN_PHASE = -0.8          # the 2q kicks: XA and XB at this phase
LIN_NODES = ("xa", "xb")
TAPS = ["p0"] + [f"xcore.p{k}" for k in range(1, 8)] + ["p8"]
KICK_SAVE = ["p0", "p8", "vctrl"] + sorted({n for ch in CHAINS for n, _ in ch})
STEP_SAVE = TAPS + ["xcore.xline.vbn", "xcore.xline.vbp"]


def set_fref(mhz: float) -> None:
    """The reference frequency of this run (MHz): T and everything timed from it."""
    global T
    if not 140 <= mhz <= 210:
        raise BenchError(f"reference {mhz} MHz: outside 150-200 MHz")
    T = 1e-6 / mhz


# ------------------------------------------------------------------------------- decks
def loop_circuit(preset: ps.Preset) -> tuple[str, dict]:
    """benches/loop.sp's netlist with the preset's band and trim on its .param lines (the corner's,
    odtap/presets.py: the loop bench's own), PFDEN held low, REF's period T, without its .ic and
    .save lines, odtap_core's include replaced by its own subcircuit; and that band and trim."""
    path = ROOT / "benches" / "loop.sp"
    pre = dict(band=preset.band, trim=preset.trim)
    try:
        net = ld.set_params(_netlist_of(path, ".control"), dict(band=pre["band"], trimcode=pre["trim"]))
    except ld.LoopDeckError as exc:
        raise BenchError(str(exc)) from None
    subs = [(r"^\.include circuits/odtap_core\.spice$", core_subckt().replace("\\", "\\\\")),
            (r"^\.param tref = 5n$", f".param tref = {T:.6e}"),
            (r"^Ven ens 0 pwl\(.*\)$", "Ven ens 0 0"),
            (r"^\.ic v\(vctrl\) = \{vinit\}$", ""),
            (r"^\.save .*$", "")]
    for pat, new in subs:
        net, n = re.subn(pat, new, net, flags=re.M)
        if n == 0:
            raise BenchError(f"benches/loop.sp: no line matching {pat}")
    return net, pre


def tran_control(tstop: float, out: str, save: list[str]) -> str:
    """The transient (trap, MAXSTEP; the default truncation-error control: the note "Jitter bench:
    at ff_cold the time step control made every cycle differ") and the vectors it writes."""
    vec = " ".join(f"v({n})" for n in save)
    return (f".save {vec}\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 5p {tstop:.6g} 0 {MAXSTEP * 1e12:.4g}p\nwrdata {out} {vec}\n.endc\n")


def search_deck(e: dict, v: float) -> str:
    net, _ = loop_circuit(e["preset"])
    body = net + f"\nVCS vctrl 0 dc {v:.7f}\n" + tran_control(T0 + SEARCH_CYCLES * T, "search.txt", KICK_SAVE)
    return deck(e, f"odtap jitter bench: VCTRL held at {v:.7f} V, PFDEN low", body)


def kick_pulse(times: list[float], q: float, amp: float = 1.0) -> str:
    """PWL points of trapezoidal pulses of charge q centred at `times`, scaled by amp (0: the
    twin's source, the same points at zero)."""
    i = amp * q / (KICK_EDGE + KICK_TOP)
    pts = ["0 0"]
    for tc in sorted(times):
        a = tc - KICK_TOP / 2 - KICK_EDGE
        pts += [f"{a:.5e} 0", f"{a + KICK_EDGE:.5e} {i:.5e}", f"{a + KICK_EDGE + KICK_TOP:.5e} {i:.5e}",
                f"{a + 2 * KICK_EDGE + KICK_TOP:.5e} 0"]
    return " ".join(pts)


KICKED, TWIN = "x1", "x2"    # the two copies of the circuit in the kick deck


def two_copies(net: str) -> str:
    """The circuit twice in one netlist: its top-level elements (every line outside a .subckt that
    is not a dot card) put into a subcircuit without ports, instantiated as KICKED and TWIN.
    Subcircuits, .param, .csparam and .option lines stay as they are; ground is node 0 in both."""
    head, body, depth = [], [], 0
    for ln in net.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            depth += 1
        if depth or not low or low.startswith(("*", ".")):
            head.append(ln)
        else:
            body.append(ln)
        if low.startswith(".ends"):
            depth -= 1
    if depth != 0 or not body:
        raise BenchError("the loop circuit's netlist: unbalanced .subckt/.ends or no top-level element")
    return "\n".join(head + [".subckt odtap_jitter_copy"] + body + [".ends odtap_jitter_copy",
                      f"{KICKED} odtap_jitter_copy", f"{TWIN} odtap_jitter_copy"])


def kick_deck(e: dict, vlock: float, plan: dict) -> str:
    """The kick transient: the circuit twice in one run (two_copies), the kicks into KICKED only,
    one PWL current source a node and signed charge with every kick of that charge in it; TWIN is
    the zero-amplitude twin. One run has one time grid, so the twin takes exactly the kicked
    copy's time points."""
    net, _ = loop_circuit(e["preset"])
    src = []
    for j, name in enumerate(sorted(plan["kicks"])):
        by_q: dict[float, list[float]] = {}
        for k in plan["kicks"][name]:
            by_q.setdefault(k["q"], []).append(k["t"])
        for m, (q, ts) in enumerate(sorted(by_q.items())):
            src.append(f"IK{j}_{m} 0 {KICKED}.{NODES[name]['node']} pwl({kick_pulse(ts, q)})")
    save = [f"{c}.{n}" for c in (KICKED, TWIN) for n in KICK_SAVE]
    body = (two_copies(net) + "\n" + "\n".join(src)
            + f"\n.ic v({KICKED}.vctrl) = {vlock:.7f} v({TWIN}.vctrl) = {vlock:.7f}\n"
            + tran_control(T0 + plan["cycles"] * T, "kick.txt", save))
    return deck(e, "odtap jitter bench: charge kicks on one copy of the line held on its loop capacitor, "
                   "the other copy their twin", body)


def noise_deck(e: dict, vlock: float, band: int, trim: int) -> tuple[str, list[str]]:
    vdd = e["vdd"]
    h = vdd / 2
    b0, b1 = band & 1, band >> 1
    t = [(trim >> i) & 1 for i in range(3)]
    # (name, sensed source, what): each .noise output is the current through a 0 V source
    sensed = ["xa", "xb", "tap", "pump", "outc", "n1", "n2", "clkout"]
    volts = [("vbn", "v(xnb.vbn)"), ("vbp", "v(xnb.vbp)"), ("vbnp", "v(xnb.vbn,xnb.vbp)")]
    body = f"""
VDD vdd 0 {vdd}
VVC vc 0 dc {vlock:.7f}
VB0 b0 0 {b0 * vdd}
VB1 b1 0 {b1 * vdd}
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
* the line's bias at the lock point (REF low, cells idle): VBN and VBP, and the pump's reference
VRL refl 0 0
XNB vdd 0 vc b0 b1 refl nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 iref odtap_vcdl
* the cells at their switching points: REF high, taps P2 P4 P6 held high, VBN and VBP held
VRH refh 0 {vdd}
XNC vdd 0 vc b0 b1 refh nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 irefc odtap_vcdl
VIRC irefc 0 0
VHN hn 0 dc 0.6
VHNI hn xnc.vbn 0
VHP hp 0 dc 0.9
VHPI hp xnc.vbp 0
VP2 nc2 0 {vdd}
VP4 nc4 0 {vdd}
VP6 nc6 0 {vdd}
* cell 3's XA (IN high: the N-starved stage pulls it down), its YA held
VXA sxa 0 {h}
VSXA sxa xnc.x3_xa 0
HXA oxa 0 VSXA 1
VYA xnc.x3_ya 0 {h}
* cell 5's XB (M low: the P-starved stage pulls it up), its YB held
VXB sxb 0 {h}
VSXB sxb xnc.x5_xb 0
HXB oxb 0 VSXB 1
VYB xnc.x5_yb 0 {h}
* tap P7 (cell 7's YB low: its last inverter's PMOS pulls it up), cell 8's XA held
VT7 stap 0 {h}
VSTAP stap nc7 0
HTAP otap 0 VSTAP 1
VX8 xnc.x8_xa 0 {h}
* the pump at the lock VCTRL: its reference from XNB's IREF, its amplifier's from odtap_bias
XBI vdd 0 0 0 ibamp odtap_bias
VUP up 0 {vdd}
VUPB upb 0 0
VDN dn 0 0
VDNB dnb 0 {vdd}
VCOMP comp 0 {vdd}
VT0 t0 0 {t[0] * vdd}
VT1 t1 0 {t[1] * vdd}
VT2 t2 0 {t[2] * vdd}
VRST vrst 0 0
XCP vdd 0 up upb dn dnb comp t0 t1 t2 vrst iref ibamp vcp odtap_cp
VCP scp 0 dc {vlock:.7f}
VSCP scp vcp 0
HCP opump 0 VSCP 1
* the combiner at P1's rise (P0 P1 P6 P7 high, P2..P5 low: its reset path r1 on), OUTC held
XCB vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 outc odtap_comb
VC0 c0 0 {vdd}
VC1 c1 0 {vdd}
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
VC6 c6 0 {vdd}
VC7 c7 0 {vdd}
VOC soc 0 {h}
VSOC soc outc 0
HOC ooutc 0 VSOC 1
* the output buffer, one copy a stage: N1 rising (IN low), N2 falling (N1 high), OUT rising (N2 low)
XOA vdd 0 ina oa odtap_obuf
VINA ina 0 0
VN1 sn1 0 {h}
VSN1 sn1 xoa.n1 0
HN1 on1 0 VSN1 1
VN2A xoa.n2 0 {h}
XOB vdd 0 inb ob odtap_obuf
VINB inb 0 0
VN1B xob.n1 0 {vdd}
VN2 sn2 0 {h}
VSN2 sn2 xob.n2 0
HN2 on2 0 VSN2 1
VOB ob 0 {h}
XOC vdd 0 inc oc odtap_obuf
VINC inc 0 0
VN2C xoc.n2 0 0
VOU sou 0 {h}
VSOU sou oc 0
HOU oclkout 0 VSOU 1
.control
set wr_singlescale
set wr_vecnames
* vectors made before the first analysis live in the constants plot and keep their values
let vn = 0
let vp = 0
let icp = 0
let ixa = 0
let ixb = 0
let itap = 0
let icpnet = 0
op
let vn = v(xnb.vbn)
let vp = v(xnb.vbp)
alter VHN dc = $&vn
alter VHP dc = $&vp
* Icp: UP on, DN off
op
let icp = -i(VSCP)
let ixa = i(VSXA)
let ixb = i(VSXB)
let itap = i(VSTAP)
echo "vbn = $&vn" > op.param
echo "vbp = $&vp" >> op.param
echo "icp = $&icp" >> op.param
echo "i_xa = $&ixa" >> op.param
echo "i_xb = $&ixb" >> op.param
echo "i_tap = $&itap" >> op.param
* both switches on (the detector's reset pulse)
alter VDN dc = {vdd}
alter VDNB dc = 0
op
let icpnet = -i(VSCP)
echo "icp_both = $&icpnet" >> op.param
"""
    outs = ["op.param"]
    # each .noise run makes two plots, its densities in the one before the current (integrated) one
    runs = [(name, f"v(o{name})") for name in sensed] + volts
    for name, expr in runs:
        body += (f"noise {expr} VNIN dec {NOISE_PTS} {jt.NOISE_F0:.0e} {jt.NOISE_F1:.0e}\n"
                 f"setplot previous\nwrdata n_{name}.txt onoise_spectrum\n")
        outs.append(f"n_{name}.txt")
    body += ".endc\n"
    return deck(e, "odtap jitter bench: .noise at the cycle's bias points (no KLU)", body), outs



# ------------------------------------------------------------------------------- reading
def refine_crossings(t: np.ndarray, v: np.ndarray, level: float, xs: np.ndarray) -> np.ndarray:
    """Each crossing of xs (linear between the two time points around it) moved to the root of
    the cubic through the four time points around it that lies between those two points. At 25
    ps a step an edge of 60 to 100 ps holds three or four points, and a straight line between two
    of them places the crossing a fraction of a ps off, by an amount that depends on where the
    points fall; the kicked run and its twin place their points differently after a kick. Kept
    linear where fewer than four points are around it or no root lies between the two."""
    out = np.array(xs, dtype=float)
    for j, x in enumerate(out):
        i = int(np.searchsorted(t, x))          # t[i - 1] < x <= t[i]
        if i < 2 or i + 1 >= t.size:
            continue
        tt = (t[i - 2:i + 2] - x) / 1e-11
        c = np.polyfit(tt, v[i - 2:i + 2] - level, 3)
        r = np.roots(c)
        r = r[np.abs(r.imag) < 1e-9].real
        lo, hi = (t[i - 1] - x) / 1e-11, (t[i] - x) / 1e-11
        r = r[(r >= lo - 1e-9) & (r <= hi + 1e-9)]
        if r.size:
            out[j] = x + float(r[np.argmin(np.abs(r))]) * 1e-11
    return out


class Record:
    """One transient's waveforms and its edges."""

    def __init__(self, path: Path, vdd: float, copy: str | None = None):
        w = ms.read_wrdata(path)
        if copy is not None:
            w = copy_view(w, copy, path)
        self.w = w
        self.t = ms.column(self.w, "time")
        self.vdd = vdd
        self._x: dict = {}

    def v(self, node: str) -> np.ndarray:
        return ms.column(self.w, f"v({node})")

    def cross(self, node: str, edge: str, frac: float = 0.5) -> np.ndarray:
        """The node's crossings of frac * VDD, each refined by the cubic through the four time
        points around it (refine_crossings)."""
        key = (node, edge, frac)
        if key not in self._x:
            v = self.v(node)
            x = ms.crossings(self.t, v, frac * self.vdd, edge, hysteresis=0.05 * self.vdd)
            self._x[key] = refine_crossings(self.t, v, frac * self.vdd, x)
        return self._x[key]

    def near(self, node: str, edge: str, at: float, frac: float = 0.5, within: float | None = None) -> float:
        """The node's crossing nearest to `at` (within T/4 unless told), or nan."""
        within = T / 4 if within is None else within
        x = self.cross(node, edge, frac)
        if x.size == 0:
            return float("nan")
        i = int(np.argmin(np.abs(x - at)))
        return float(x[i]) if abs(x[i] - at) <= within else float("nan")

    def p0(self, n: int) -> float:
        """P0's rise of launch n: the first after REF's rise of cycle n (T0 + nT), or nan."""
        return _first_after(self.cross("p0", "rise"), T0 + n * T)

    def delay(self, n: int) -> float:
        """D of launch n: its P0 rise to the first P8 rise half a period or more after it (the
        line's delay lies between T/2 and 3T/2), or nan where the run ends first."""
        a = self.p0(n)
        if not np.isfinite(a) or a > T0 + (n + 0.5) * T:
            return float("nan")
        return _first_after(self.cross("p8", "rise"), a + T / 2) - a

    def cycle_mean(self, node: str, n: int) -> float:
        return self.window_mean(node, T0 + n * T, T0 + (n + 1) * T)

    def window_mean(self, node: str, a: float, b: float) -> float:
        n = f"{a:.4e}..{b:.4e}"
        m = (self.t >= a) & (self.t <= b)
        if m.sum() < 10:
            raise BenchError(f"{n}: too few points of v({node})")
        return float(np.trapezoid(self.v(node)[m], self.t[m]) / (self.t[m][-1] - self.t[m][0]))


def copy_view(w: dict, copy: str, path) -> dict:
    """The columns of one copy of a two-copy record (kick_deck): time, and each v(COPY.node) as
    v(node). A record without that copy's columns, or whose two copies do not save the same
    nodes, is refused."""
    out, names = {}, {}
    for key, val in w.items():
        if key.lower() == "time":
            out[key] = val
            continue
        m = re.fullmatch(r"v\((x1|x2)\.(.+)\)", key, re.I)
        if not m:
            raise BenchError(f"{path}: column {key} belongs to neither copy")
        names.setdefault(m.group(1).lower(), set()).add(m.group(2).lower())
        if m.group(1).lower() == copy:
            out[f"v({m.group(2)})"] = val
    if "time" not in {k.lower() for k in out} or len(out) < 2:
        raise BenchError(f"{path}: no columns of copy {copy}")
    if names.get("x1") != names.get("x2"):
        raise BenchError(f"{path}: the two copies do not save the same nodes")
    return out


def _last_before(x: np.ndarray, t: float) -> float:
    y = x[x <= t]
    return float(y[-1]) if y.size else float("nan")


def _first_after(x: np.ndarray, t: float) -> float:
    y = x[x > t]
    return float(y[0]) if y.size else float("nan")


def search_delay(rec: Record) -> float:
    d = rec.delay(SEARCH_LAUNCH)
    if not np.isfinite(d):
        raise BenchError(f"search transient: launch {SEARCH_LAUNCH} did not cross the line")
    return float(d)


def search(e: dict, v0: float, g0: float) -> tuple[float, float, Path, list]:
    """(lock VCTRL, Kd, the folder of the transient at the lock point, the points): secants on
    D - T until |D - T| < SEARCH_TOL."""
    pts: list[tuple[float, float]] = []
    v = v0
    folder = None
    for it in range(SEARCH_MAX):
        name = f"search{it}"
        f = run_decks(e, {name: search_deck(e, v)}, {name: ["search.txt"]})[name]
        d = search_delay(Record(f / "search.txt", e["vdd"]))
        pts.append((v, d))
        print(f"jitter_bench: search {it}: VCTRL {v:.6f} V, D - T = {(d - T) * 1e12:+.3f} ps",
              file=sys.stderr)
        if len(pts) >= 2 and abs(d - T) < SEARCH_TOL:
            folder = f
            break
        if len(pts) == 1:
            dv = -(d - T) / g0
            if abs(dv) < SEARCH_DV:
                dv = SEARCH_DV * (1 if dv >= 0 else -1)
        else:
            (va, da), (vb, db) = pts[-2], pts[-1]
            slope = (db - da) / (vb - va)
            if slope >= 0:
                raise BenchError(f"search: D rises with VCTRL ({slope * 1e-3:.1f} ps/mV)")
            dv = -(db - T) / slope
        v = float(np.clip(v + np.clip(dv, -0.1, 0.1), 0.35, 1.45))
    if folder is None:
        raise BenchError(f"search: |D - T| under {SEARCH_TOL * 1e12:.1f} ps not reached in "
                         f"{SEARCH_MAX} transients ({[(round(a, 5), round((b - T) * 1e12, 3)) for a, b in pts]})")
    if not VCTRL_WINDOW[0] <= pts[-1][0] <= VCTRL_WINDOW[1]:
        raise BenchError(f"search: the lock point {pts[-1][0]:.4f} V lies outside the pump's window "
                         f"{VCTRL_WINDOW[0]}..{VCTRL_WINDOW[1]} V")
    # Kd: the secant of the two points farthest apart (the first two are SEARCH_DV apart or more)
    vs = np.array([p[0] for p in pts])
    ds = np.array([p[1] for p in pts])
    i, j = int(np.argmin(vs)), int(np.argmax(vs))
    kd = float((ds[j] - ds[i]) / (vs[j] - vs[i]))
    return pts[-1][0], kd, folder, pts


def kick_plan(rec: Record, names=tuple(NODES)) -> dict:
    """Each kicked node's timing in launch SEARCH_LAUNCH of the lock transient: the phases
    (after REF's rise of the launch) of its own crossing, of the edge that drives its stage and
    of the next stage's crossing, each found as the first crossing after the one before it in
    CHAINS, from the launch's P0 rise on; and its ramp (to the crossing from the rail's 90 %) or
    its 10-90 % edge time."""
    n = SEARCH_LAUNCH
    tr = T0 + n * T
    t = rec.p0(n)
    at: dict[str, float] = {}
    for chain in CHAINS:
        nodes = [nd for nd, _ in chain]
        idx = [nodes.index(NODES[name]["node"]) for name in names if NODES[name]["node"] in nodes]
        if not idx:
            continue
        prev = t
        for node, edge in chain[:max(idx) + 2]:
            prev = _first_after(rec.cross(node, edge), prev)
            at[node] = prev
    info = {}
    for name in names:
        d = NODES[name]
        chain = next(ch for ch in CHAINS if any(nd == d["node"] for nd, _ in ch))
        i = [nd for nd, _ in chain].index(d["node"])
        node, edge = chain[i]
        tc = at[node]
        lo, hi = (0.9, 0.1) if edge == "fall" else (0.1, 0.9)
        if d["kind"] == "ramp":
            scale = tc - _last_before(rec.cross(node, edge, lo), tc)
        else:
            scale = _first_after(rec.cross(node, edge, hi), tc) - _last_before(rec.cross(node, edge, lo), tc)
        times = [at[chain[i - 1][0]], tc, at[chain[i + 1][0]]]
        if not (np.all(np.isfinite(times)) and np.isfinite(scale) and 0 < scale < 1.5e-9
                and 0 < tc - tr < 2 * T):
            raise BenchError(f"lock transient: node {node}'s {edge} edge or its neighbours not found "
                             f"(at {times}, scale {scale})")
        info[name] = dict(phase=tc - tr, scale=scale, drive=list(chain[i - 1]), drive_phase=times[0] - tr,
                          next=list(chain[i + 1]), next_phase=times[2] - tr, edge=edge)
    return info


def schedule(info: dict, first: int = FIRST_KICK) -> dict:
    """Which launch each kick goes to, its time and signed charge; the VCTRL kick. The line's
    kicks take one launch each from `first` on, and so do the output's (OUTC, N1, N2, CLKOUT) in
    the same launches: each phase +q then -q in the next launch, XA and XB also +2q."""
    seqs: dict[str, list] = {"line": [], "out": []}
    for name in info:
        d = NODES[name]
        for x in (RAMP_PHASES if d["kind"] == "ramp" else FAST_PHASES):
            seqs[d["group"]] += [(name, x, d["q"]), (name, x, -d["q"])]
        if name in LIN_NODES:
            seqs[d["group"]].append((name, LIN_PHASE, 2 * d["q"]))
    kicks = {k: [] for k in info}
    table = []
    for seq in seqs.values():
        for j, (name, x, q) in enumerate(seq):
            n = first + j
            i = info[name]
            t = T0 + n * T + i["phase"] + x * i["scale"]
            kicks[name].append(dict(t=t, q=q, launch=n, x=x))
            table.append(dict(node=name, launch=n, x=x, q=q, t=t))
    last = first + max(len(s) for s in seqs.values()) - 1
    return dict(kicks=kicks, table=table, cycles=last + 1, last_kick=last)


def align_source(times: list[float]) -> str:
    """A current source of 0 A throughout (the same in a run and its twin) whose PWL points are
    pairs of breakpoints ALIGN_GAP apart at `times` (the bias steps' read launches). At a
    breakpoint ngspice starts again from a tenth of the smaller of its last step and the distance
    to the next breakpoint: two breakpoints 1 ps apart give both runs the same steps from there
    on, until their solutions part."""
    if not np.all(np.isfinite(list(times))):
        raise BenchError("a grid-alignment breakpoint is not a finite time")
    pts = ["0 0"]
    for t in sorted(times):
        pts += [f"{t:.6e} 0", f"{t + ALIGN_GAP:.6e} 0"]
    return f"IAL 0 vctrl pwl({' '.join(pts)})"


def twin_check(kick: Record, twin: Record, until: float, what: str) -> None:
    """The run and its twin are identical up to `until`: every saved vector before it."""
    k = int(np.sum(kick.t < until))
    if k < 10 or int(np.sum(twin.t < until)) != k:
        raise BenchError(f"{what}: the twin has another count of time points before the first change")
    m = slice(0, k)
    if np.any(np.abs(kick.t[m] - twin.t[m]) > TWIN_TOL):
        raise BenchError(f"{what}: the twin's time points differ before the first change")
    for key in kick.w:
        if key.lower() == "time":
            continue
        a, b = kick.w[key][m], ms.column(twin.w, key)[m]
        if np.any(np.abs(a - b) > 1e-6 * kick.vdd):
            raise BenchError(f"{what}: {key} differs from the twin's before the first change")


def read_kick(kick: Record, twin: Record, info: dict, name: str, k: dict) -> dict:
    """One kick's reading: tau (its centre against the twin's crossing of the node), the node
    read (its own crossing, or the next stage's when the kick ends after the own crossing), and
    the shift: the kicked run's interval from the drive edge to that crossing less the twin's."""
    n, i = k["launch"], info[name]
    tr = T0 + n * T
    node, edge = NODES[name]["node"], i["edge"]
    own = twin.near(node, edge, tr + i["phase"])
    if not np.isfinite(own):
        raise BenchError(f"kick on {name} in launch {n}: the twin's crossing of {node} is missing")
    use_next = k["t"] + KICK_TOP / 2 + KICK_EDGE > own
    rn, re_, rph = (i["next"][0], i["next"][1], i["next_phase"]) if use_next else (node, edge, i["phase"])
    dn, de = i["drive"]
    t = [r.near(dn, de, tr + i["drive_phase"]) for r in (kick, twin)] + \
        [r.near(rn, re_, tr + rph) for r in (kick, twin)]
    if not np.all(np.isfinite(t)):
        raise BenchError(f"kick on {name} in launch {n}: an edge of {dn} or {rn} is missing")
    shift = (t[2] - t[0]) - (t[3] - t[1])
    return dict(node=name, launch=n, x=k["x"], q=k["q"], tau=k["t"] - own, read=rn, shift=shift)


def node_isf(name: str, reads: list[dict]) -> dict:
    """Gamma of one node from its readings (odtap.jitter.isf_pairs: the +q and -q readings
    must cancel) and, where it has one, the 2q reading's ratio to s(+q) - s(-q)."""
    q = min(abs(r["q"]) for r in reads)
    by_x: dict[float, dict] = {}
    for r in reads:
        by_x.setdefault(r["x"], {})[round(r["q"] / q)] = r
    xs = sorted(x for x, d in by_x.items() if 1 in d and -1 in d)
    if len(xs) != len(by_x):
        raise BenchError(f"kicks on {name}: a phase lacks its +q or -q kick")
    tau = np.array([0.5 * (by_x[x][1]["tau"] + by_x[x][-1]["tau"]) for x in xs])
    sp = np.array([by_x[x][1]["shift"] for x in xs])
    sm = np.array([by_x[x][-1]["shift"] for x in xs])
    try:
        tau_s, gam, cancel = jt.isf_pairs(tau, sp, sm, q, CANCEL_TOL)
    except jt.JitterError as exc:
        raise BenchError(f"kicks on {name}: {exc}") from None
    out = dict(tau=tau_s, gamma=gam, q=q, cancel=cancel, shift_plus_ps=(sp * 1e12).tolist(),
               shift_minus_ps=(sm * 1e12).tolist(), phases=xs, ratio_2q=float("nan"))
    two = [x for x in xs if 2 in by_x[x]]
    for x in two:
        j = xs.index(x)
        ratio = by_x[x][2]["shift"] / (sp[j] - sm[j])
        out["ratio_2q"] = float(ratio)
        if abs(ratio - 1) > RATIO_TOL:
            raise BenchError(f"kicks on {name}: twice the charge at phase {x} gave {ratio:.3f} of "
                             f"s(+q) - s(-q), off 1 by more than {RATIO_TOL:.0%}")
    return out


def kick_figures(kick: Record, twin: Record, plan: dict, info: dict) -> dict:
    """Every node's Gamma (G1, G2) from the kicks against the twin; the VCTRL kick's figures."""
    first = min(k["t"] for ks in plan["kicks"].values() for k in ks) - KICK_TOP - KICK_EDGE
    twin_check(kick, twin, first, "kick transient")
    nodes, reads, out = {}, [], {}
    for name, ks in plan["kicks"].items():
        rd = [read_kick(kick, twin, info, name, k) for k in ks]
        reads += rd
        r = node_isf(name, rd)
        tau, gam = np.asarray(r["tau"]), np.asarray(r["gamma"])
        if NODES[name]["kind"] == "fast":
            pad = FAST_PAD * info[name]["scale"]
            tau = np.concatenate(([tau[0] - pad], tau, [tau[-1] + pad]))
            gam = np.concatenate(([0.0], gam, [0.0]))
        g1, g2 = jt.isf_integrals(tau, gam)
        ends = max(abs(gam[0]), abs(gam[-1])) / max(np.max(np.abs(gam)), 1e-300)
        nodes[name] = dict(tau=tau.tolist(), gamma=gam.tolist(), g1=g1, g2=g2, q=r["q"],
                           cancel=r["cancel"], ratio_2q=r["ratio_2q"], end_ratio=float(ends),
                           shift_plus_ps=r["shift_plus_ps"], shift_minus_ps=r["shift_minus_ps"])
        if ends > 0.25:
            print(f"jitter_bench: kick on {name}: Gamma at the outermost phase is {ends:.2f} of its "
                  f"peak (the phases may not cover the whole transition)", file=sys.stderr)
    out["kick_cancel_worst_pct"] = 100 * max(d["cancel"] for d in nodes.values())
    for name in LIN_NODES:
        if name in nodes:
            out[f"kick_ratio_2q_{name}"] = nodes[name]["ratio_2q"]
    return dict(out=out, nodes=nodes, reads=reads)


def step_plan() -> dict:
    """The bias steps' levels: (source, level in units of STEP_I, the cycle of the change), a
    change STEP_AFTER after REF's rise of that cycle; VBN +, -, 0 with VBP +, then VBP -."""
    c = [STEP_FIRST + j * STEP_HOLD for j in range(5)]
    levels = [("vbn", 1, c[0]), ("vbn", -1, c[1]), ("vbp", 1, c[2]), ("vbp", -1, c[3])]
    pwl = {"vbn": [(c[0], 1), (c[1], -1), (c[2], 0)], "vbp": [(c[2], 1), (c[3], -1)]}
    return dict(levels=levels, pwl=pwl, tstop=T0 + c[4] * T + STEP_AFTER, first=T0 + c[0] * T + STEP_AFTER)


def step_deck(e: dict, vlock: float, sp: dict, amp: float) -> str:
    """The bias steps (amp 1) or their zero-step twin (amp 0)."""
    net, _ = loop_circuit(e["preset"])
    src = [f"VCS vctrl 0 dc {vlock:.7f}"]
    for name, node, key in (("SN", "xcore.xline.vbn", "vbn"), ("SP", "xcore.xline.vbp", "vbp")):
        pts, lev = ["0 0"], 0.0
        for cyc, new in sp["pwl"][key]:
            t = T0 + cyc * T + STEP_AFTER
            pts += [f"{t:.5e} {lev * amp * STEP_I[key]:.4e}",
                    f"{t + STEP_RAMP:.5e} {new * amp * STEP_I[key]:.4e}"]
            lev = new
        src.append(f"I{name} 0 {node} pwl({' '.join(pts)})")
    src.append(align_source([T0 + (cyc + j) * T + 0.15e-9 for _, _, cyc in sp["levels"] for j in (3, 4)]))
    body = net + "\n" + "\n".join(src) + "\n" + tran_control(sp["tstop"], "steps.txt", STEP_SAVE)
    what = "current steps" if amp else "the current steps' zero-step twin"
    return deck(e, f"odtap jitter bench: {what} into VBN and VBP, VCTRL held at the lock point", body)


def step_figures(rec: Record, twin: Record, sp: dict) -> dict:
    """a = dD/dVBN and b = dD/dVBP (s/V). Each level's change of D (read on the eight hops of
    launches 3 and 4 after the change) and of VBN's and VBP's means over each launch's passage
    from P0 to P8, against the twin; a
    and b from the differences of the + and - levels. The floor check: each level's two read
    launches against each other, each less what its own bias moves explain, within SPREAD_TOL.
    The part of a step's + and - changes of D that does not follow its sign (less what the
    unequal bias moves explain) against their difference is printed, not gated (the curvature
    of D in the bias)."""
    twin_check(rec, twin, sp["first"], "bias steps")
    lv = []
    for src, sign, cyc in sp["levels"]:
        hops, dn, dp = [], [], []
        for n in (cyc + 3, cyc + 4):
            tk, tt = [], []
            for r, acc in ((rec, tk), (twin, tt)):
                a = r.p0(n)
                for node in TAPS[1:]:
                    a = _first_after(r.cross(node, "rise"), a)
                    acc.append(a)
                acc.insert(0, r.p0(n))
            if not (np.all(np.isfinite(tk)) and np.all(np.isfinite(tt))):
                raise BenchError(f"bias step {src} {sign:+d}: launch {n} did not cross the line")
            hops.append(np.diff(tk) - np.diff(tt))
            # VBN and VBP over the launch's own passage, P0 to P8
            dn.append(rec.window_mean("xcore.xline.vbn", tk[0], tk[-1])
                      - twin.window_mean("xcore.xline.vbn", tt[0], tt[-1]))
            dp.append(rec.window_mean("xcore.xline.vbp", tk[0], tk[-1])
                      - twin.window_mean("xcore.xline.vbp", tt[0], tt[-1]))
        h = np.mean(hops, axis=0)
        lv.append(dict(src=src, sign=sign, dD=float(h.sum()), hops_ps=(h * 1e12).tolist(),
                       dn=float(np.mean(dn)), dp=float(np.mean(dp)),
                       each=[(float(np.sum(x)), m, q) for x, m, q in zip(hops, dn, dp)]))
    dif = [dict(dD=x["dD"] - y["dD"], dn=x["dn"] - y["dn"], dp=x["dp"] - y["dp"])
           for x, y in ((lv[0], lv[1]), (lv[2], lv[3]))]
    a, b = _solve_ab(dif)
    worst = 0.0
    for (x, y), d in zip(((lv[0], lv[1]), (lv[2], lv[3])), dif):
        # the part of the + and - levels' changes that does not follow the sign, less what the
        # unequal moves of VBN and VBP explain, against their difference
        odd = (x["dD"] + y["dD"]) - (a * (x["dn"] + y["dn"]) + b * (x["dp"] + y["dp"]))
        share = abs(odd) / abs(d["dD"])
        worst = max(worst, share)
        # printed, not a gate: with 5 uA on both lines it is mostly the curvature of D in the bias (4.0 % at tt,
        # 7.6 % at ss_hot at 84c723e, the same in both read launches), which the + and -
        # difference removes from a and b to the second order; the floor is the spread below
    # the floor: each read launch's change of D less what its own VBN and VBP moves explain,
    # the two launches of a level against each other (VBN's pole still settling after a change
    # moves both D and the bias, and the curvature is common to both)
    for L in lv:
        res = [x - a * m - b * q for x, m, q in L["each"]]
        L["spread"] = abs(res[0] - res[1]) / abs(L["dD"])
        del L["each"]
    spread = max(L["spread"] for L in lv)
    if spread > SPREAD_TOL:
        raise BenchError(f"bias steps: a level's two read launches differ by {spread:.1%} of its change of "
                         f"D (at most {SPREAD_TOL:.0%})")
    pred = [worst]
    return dict(a=a, b=b, levels=lv, out=dict(
        dd_dvbn_ps_per_mv=a * 1e9, dd_dvbp_ps_per_mv=b * 1e9, step_vbn_mv=lv[0]["dn"] * 1e3,
        step_vbp_mv=lv[2]["dp"] * 1e3, step_vbn_dd_ps=lv[0]["dD"] * 1e12, step_vbp_dd_ps=lv[2]["dD"] * 1e12,
        step_odd_worst_pct=100 * max(pred),
        step_spread_worst_pct=100 * max(L["spread"] for L in lv)))


def _solve_ab(two: list[dict]) -> tuple[float, float]:
    A = np.array([[x["dn"], x["dp"]] for x in two])
    y = np.array([x["dD"] for x in two])
    if abs(np.linalg.det(A)) < 1e-6 * np.abs(A).max() ** 2:
        raise BenchError(f"bias steps: VBN and VBP did not move apart ({A.tolist()})")
    a, b = np.linalg.solve(A, y)
    return float(a), float(b)


def t_rst_figure(folder: Path, vdd: float) -> float:
    """The detector's reset pulse (s): the mean of UP's and DN's widths at VDD/2 over the
    PFD-driven pump run's cycles T_RST_CYCLES (as odtap.blocks.pump_tables reads them)."""
    d = ms.read_wrdata(folder / "dyn.txt")
    t = ms.column(d, next(iter(d)))
    w0, w1 = T_RST_CYCLES[0] * T_DEFAULT, T_RST_CYCLES[1] * T_DEFAULT
    tup = ms.pulse_widths(t, ms.column(d, "v(up1)"), vdd / 2, w0, w1)
    tdn = ms.pulse_widths(t, ms.column(d, "v(dn1)"), vdd / 2, w0, w1)
    t_rst = 0.5 * (tup + tdn)
    if not (np.isfinite(t_rst) and 20e-12 < t_rst < 2e-9):
        raise BenchError(f"the detector's reset pulse reads {t_rst!r} s")
    return float(t_rst)


def mim_density(header: Path) -> tuple[float, float]:
    """(area F/um^2, perimeter F/um) of cap_mim_m3_1 at the header's corner: camimc and cpmimc of
    the kit's rescap file that the header includes."""
    text = header.read_text()
    m = re.search(r"^\.include\s+(\S*rescap/\S*__lin\.spice)\s*$", text, re.M)
    if not m:
        raise BenchError("the sign-off header includes no rescap *__lin.spice file")
    rc = Path(m.group(1).strip('"')).read_text()
    a = re.search(r"camimc\s*=\s*([0-9.eE+-]+)", rc)
    p = re.search(r"cpmimc\s*=\s*([0-9.eE+-]+)", rc)
    if not a or not p:
        raise BenchError(f"{m.group(1)}: no camimc or cpmimc")
    return float(a.group(1)), float(p.group(1))




NOISE_NAMES = ("xa", "xb", "tap", "pump", "outc", "n1", "n2", "clkout", "vbn", "vbp", "vbnp")


def noise_tables(fn: Path) -> tuple[dict, dict]:
    op = ms.read_keyvals(fn / "op.param", ("vbn", "vbp", "icp", "i_xa", "i_xb", "i_tap", "icp_both"))
    tab = {n: jt.Noise(*jt.read_noise_table(fn / f"n_{n}.txt")) for n in NOISE_NAMES}
    return op, tab


def estimate(kf: dict, sf: dict, op: dict, tab: dict, kd: float, c_loop: float, t_on: float,
             f_ref: float):
    """odtap/jitter.py's sums on the bench's measurements: (figures, Result, f, nodes)."""
    icp = op["icp"]
    if not icp > 0:
        raise BenchError(f"the pump's current at the lock point is {icp:.3e} A")
    g = icp * abs(kd) / c_loop
    f_hi = jt.band_top(f_ref)
    f = jt.grid(f_hi=f_hi)
    nodes = kf["nodes"]

    def st(noise_name, node_name):
        return jt.stage_psd(f, tab[noise_name], nodes[node_name]["g1"], nodes[node_name]["g2"], f_ref, parts=True)
    parts = [st("xa", "xa"), st("xb", "xb"), st("tap", "tap")]
    cell = (sum(p[0] for p in parts), sum(p[1] for p in parts))
    bias = jt.bias_delay_noise(tab["vbn"], tab["vbp"], tab["vbnp"], sf["a"], sf["b"], f)
    pn = jt.stage_psd(f, tab["pump"], t_on, t_on, f_ref, parts=True)
    pump = (pn[0] / icp ** 2, pn[1] / icp ** 2)
    eparts = [st("outc", "outc"), st("n1", "n1"), st("n2", "n2"), st("clkout", "clkout")]
    edge = (sum(p[0] for p in eparts), sum(p[1] for p in eparts))
    res = jt.combine(jt.Sources(f=f, cell=cell, bias=bias, pump=pump, edge=edge), g, f_ref, f_hi=f_hi)
    out = dict(rj_ps=res.rj * 1e12, rj_line_ps=res.rj_group["line"] * 1e12,
               rj_bias_ps=res.rj_group["bias"] * 1e12, rj_pump_ps=res.rj_group["pump"] * 1e12,
               rj_comb_ps=res.rj_group["comb"] * 1e12, flicker_share_pct=100 * res.flicker_share,
               loop_g=g, kd_ps_per_v=kd * 1e12, icp_ua=icp * 1e6, c_loop_pf=c_loop * 1e12,
               t_rst_ps=t_on * 1e12, vbn_lock_v=op["vbn"], vbp_lock_v=op["vbp"],
               i_starved_n_ua=op["i_xa"] * 1e6, i_starved_p_ua=-op["i_xb"] * 1e6,
               flicker_share_line_pct=100 * res.extra["flicker_share_group"]["line"],
               flicker_corner_n_mhz=tab["xa"].corner() / 1e6, flicker_corner_p_mhz=tab["xb"].corner() / 1e6,
               band_top_mhz=f_hi / 1e6, **kf["out"], **sf["out"])
    return out, res, f, nodes


# ------------------------------------------------------------------------------- main
def fref_mhz() -> float:
    s = os.environ.get("SIGNOFF_FREF_MHZ", "200")
    try:
        return float(s)
    except ValueError:
        raise BenchError(f"SIGNOFF_FREF_MHZ = {s!r} is not a number") from None


def main() -> int:
    e = env()
    commit = git_commit()
    corner = e["SIGNOFF_CORNER"]
    vdd = e["vdd"]
    mhz = fref_mhz()
    set_fref(mhz)
    f_ref = 1 / T
    row = abs(mhz - 200) < 1e-9
    # the corner's preset by its conditions (odtap/presets.py): band and trim, and the search's
    # start, the loop bench's lock point at 200 MHz with the line bench's gain there as its first
    # slope, or the start typed in for this reference
    try:
        e["preset"] = ps.from_env()
    except ps.PresetError as exc:
        raise BenchError(str(exc)) from None
    _, pre = loop_circuit(e["preset"])
    v0, g0 = ps.search_start(e["preset"], mhz)
    if e["preset"].provisional:
        print(f"jitter_bench: the preset at {e['preset'].conditions()} is provisional: "
              f"{e['preset'].chosen}", file=sys.stderr)
    vlock, kd, f_lock, pts = search(e, v0, g0)
    rec0 = Record(f_lock / "search.txt", vdd)
    info = kick_plan(rec0)
    plan = schedule(info)
    sp = step_plan()
    nd, nouts = noise_deck(e, vlock, pre["band"], pre["trim"])
    pd, pouts = pump_dyn_deck(e)
    decks = {"kick": kick_deck(e, vlock, plan),
             "steps": step_deck(e, vlock, sp, 1.0), "steps_twin": step_deck(e, vlock, sp, 0.0),
             "noise": nd, "pfd": pd}
    folders = run_decks(e, decks, {"kick": ["kick.txt"], "steps": ["steps.txt"],
                                   "steps_twin": ["steps.txt"], "noise": nouts, "pfd": pouts},
                        cost=dict(kick=900, steps=200, steps_twin=200, noise=40, pfd=20))
    recs = {k: Record(folders[k] / "steps.txt", vdd) for k in ("steps", "steps_twin")}
    recs["kick"] = Record(folders["kick"] / "kick.txt", vdd, copy=KICKED)
    recs["twin"] = Record(folders["kick"] / "kick.txt", vdd, copy=TWIN)
    for k in ("kick", "twin"):
        if recs[k].t[-1] < T0 + (plan["cycles"] - 0.01) * T:
            raise BenchError(f"the {k} transient stopped at {recs[k].t[-1]:.4e} s")
    sf = step_figures(recs["steps"], recs["steps_twin"], sp)
    kf = kick_figures(recs["kick"], recs["twin"], plan, info)
    op, tab = noise_tables(folders["noise"])
    t_on = t_rst_figure(folders["pfd"], vdd)
    w, l, m = netlist_cap_size(Path(e["SIGNOFF_NETLIST"]))
    ca, cp = mim_density(Path(e["SIGNOFF_HEADER"]))
    c_loop = m * (ca * w * l + cp * 2 * (w + l))
    out, res, f, nodes = estimate(kf, sf, op, tab, kd, c_loop, t_on, f_ref)
    out.update(vctrl_lock_v=vlock, lock_residual_ps=(pts[-1][1] - T) * 1e12, search_transients=len(pts),
               fref_mhz=mhz)
    # G1 in s/A printed as ps per uA (1 ps/uA = 1e-6 s/A)
    for name, d in nodes.items():
        out[f"g1_{name}_ps_per_ua"] = d["g1"] / 1e-6
    if not row:
        out[f"rj_{mhz:.0f}mhz_ps"] = out.pop("rj_ps")
    lnf = jt.phase_noise_dbc(res.total, 4 * f_ref)
    cols = ["f_hz", "total"] + list(jt.GROUPS)
    rows = [cols] + [[f"{f[i]:.6e}", f"{res.total[i]:.6e}"] + [f"{res.psd[k][i]:.6e}" for k in jt.GROUPS]
                     for i in range(f.size)]
    (e["dir"] / "psd.csv").write_text("\n".join(",".join(r) for r in rows) + "\n")
    rec_json = dict(corner=corner, run=str(e["dir"]), commit=commit, band=pre["band"], trim=pre["trim"],
                    f_ref_hz=f_ref, figures=out,
                    search=[dict(vctrl=v, d_minus_t_ps=(d - T) * 1e12) for v, d in pts],
                    kick_info=info, kicks=plan["table"], kick_reads=kf["reads"], nodes=nodes,
                    step_levels=sf["levels"], op=op, bias_sens=[sf["a"], sf["b"]],
                    noise_white={k: v.white for k, v in tab.items()},
                    l_dbc_at={f"{x:.0e}": float(np.interp(np.log(x), np.log(f), lnf)) for x in (1e5, 1e6, 1e7)},
                    decks={k: dict(wall_s=round(v[0], 1), cpu_s=round(v[1], 1))
                           for k, v in e.get("deck_seconds", {}).items()},
                    source="odtap_vcdl from its extracted layout; odtap_comb, odtap_obuf, odtap_cp, "
                           "odtap_pfd, odtap_bias, odtap_cloop and the rest of odtap_core from their "
                           "schematics; an estimate from simulated sensitivities and device noise")
    (e["dir"] / "jitter.json").write_text(json.dumps(rec_json, indent=1) + "\n")
    cpu = sum(v[1] for v in e.get("deck_seconds", {}).values())
    print(f"jitter_bench: {len(e.get('deck_seconds', {}))} decks, {cpu:.0f} s of ngspice CPU", file=sys.stderr)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError, jt.JitterError) as exc:
        print(f"jitter_bench: {exc}", file=sys.stderr)
        sys.exit(1)
