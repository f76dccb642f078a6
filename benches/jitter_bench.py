#!/usr/bin/env python3
"""The jitter bench: random jitter at CLKOUT, an estimate from kicks and .noise (odtap/jitter.py).

    python3 benches/jitter_bench.py          (signoff bench "jitter", one corner a run)

ngspice's devices are silent in a transient, so the transient gives only sensitivities; .noise at
the cycle's bias points gives the sources; odtap/jitter.py's docstring has the equations of the
sum. Every deck reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn line's extracted netlist,
the other blocks' schematics) and runs in its own folder under $SIGNOFF_DIR through
odtap.blocks.run_decks (one thread each, at most MODEL_BENCH_JOBS = 2 at once).

1. Lock point. benches/loop.sp's circuit (odtap_core with every block, REF 200 MHz through a
   sky130_fd_sc_hd__buf_2, the corner's preset band and trim, the tap samples' D-pin loads,
   CLKOUT into 200 fF and a clkbuf_16) with PFDEN held low (the detector and the pump idle) and
   VCTRL held by a source: transients of SEARCH_CYCLES cycles, the delay D = t(P8) - t(P0) of the
   edge launched by REF's rise of cycle SEARCH_LAUNCH, a secant search on D - T until |D - T| <
   SEARCH_TOL (at most SEARCH_MAX transients, at least two, the first two at least SEARCH_DV
   apart so that their secant gives Kd = dD/dVCTRL).
2. Kicks. The same circuit, VCTRL left on the loop capacitor (odtap_cloop inside odtap_core,
   charged by .ic to the lock point; the pump present, its switches off): one small charge kick
   (a trapezoidal current pulse from a kit-free PWL current source, KICK_EDGE rise and fall,
   KICK_TOP flat) in every KICK_SPACING-th launch from FIRST_KICK on, at phases across each
   node's transition placed from the last search transient's waveforms: cell 4's starved nodes
   XA (falling, the N-starved stage) and XB (rising, P-starved) over their whole ramp, tap P4's
   rising edge, the combiner's output OUTC (falling: CLKOUT rises on it), the output buffer's N1,
   N2 and CLKOUT; XA once more at twice the charge (linearity); then a charge kick into VCTRL
   (the capacitance it sees and Kd on the capacitor). A line kick's shift is that of the kicked
   launch's D against a straight line through the clean quiet launches around it (no kick in
   them or the launch before: the launch after a kick carries an echo, read apart); a combiner or
   buffer kick's, that of the CLKOUT rise after P1 against REF.
   Steps (a deck of their own, VCTRL held at the lock point by a source): a 1 uA current step
   into VBN and one into VBP, each held STEP_CYCLES cycles: the bias lines' static
   sensitivities a = dD/dVBN and b = dD/dVBP.
3. .noise (no KLU) at the bias points, one deck: the extracted line with REF held high, VCTRL at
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
4. odtap/jitter.py sums them (Icp * |Kd| / C with C odtap_cloop's capacitance from the netlist
   and the kit's MIM density; the pump's conduction time the detector's reset pulse t_rst_ps
   read from odtap_cp's header, its pump bench figures).

Prints rj_ps (the row) and the shares rj_line_ps, rj_bias_ps, rj_pump_ps, rj_comb_ps,
flicker_share_pct, and reader figures. Writes jitter.json (every sensitivity, the sums' inputs)
and psd.csv (the CLKOUT timing PSD and L(f) by source) to $SIGNOFF_DIR for
scripts/phase_noise_plot.py. Exits non-zero on a failed simulation, a missing kick response, a
kick whose shift is not found, a non-linear kick, or a noise table that is garbled or holds nan.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import jitter as jt  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap.blocks import (BenchError, _netlist_of, core_subckt, deck, env, follow,  # noqa: E402
                          git_commit, netlist_cap_size, run_decks)

T = 5e-9                  # s, the reference period (loop.sp's tref)
T0 = 1e-9                 # s, REF's first rise (loop.sp's pulse delay): cycle n rises at T0 + nT
MAXSTEP = 25e-12          # s, 200 time steps a cycle (trap)
SEARCH_CYCLES = 5.6       # cycles a search transient lasts
SEARCH_LAUNCH = 4         # the launch timed (the bias settled by then: benches/mismatch.sp)
SEARCH_TOL = 1e-12        # s
SEARCH_MAX = 5
SEARCH_DV = 8e-3          # V, the least spacing of the first two points
FIRST_KICK = 7            # the first kicked launch; every KICK_SPACING-th launch after it is kicked
STEP_I = 1e-6             # A, the bias lines' current steps
STEP_CYCLES = 6           # cycles each step is held (launches 3 and 4 after its start read)
STEP_GAP = 8              # quiet cycles after a step
STEP_SETTLE = 9           # quiet cycles before the first step (the line from rest settles
                          # within 0.1 ps by launch 4, the reference launches are 5..7)
KV_AFTER = 6              # cycles after the VCTRL kick
STEP_RAMP = 200e-12       # s
KICK_EDGE, KICK_TOP = 5e-12, 10e-12     # s, a kick's rise (and fall) and flat top
Q_VCTRL = 5e-15           # C, the VCTRL kick
LIN_TOL = 0.15            # the linearity kick's ratio must lie within 1 +- this
MIN_PEAK = 5.0            # a node's largest shift must exceed this many quiet-cycle rms
NOISE_PTS = 10            # .noise points a decade
MIM_F_PER_UM2, MIM_F_PER_UM = None, None   # from the header's rescap include (mim_density)

# the nodes kicked (ngspice names in the decks) and how: kind "ramp" (a starved node: phases over
# its ramp), "fast" (phases over its edge); edge "fall"/"rise" at its crossing; read "D" (the line
# delay of the launch) or "CLK" (the CLKOUT rise after P1); charge (C)
NODES = {
    "xa": dict(node="xcore.xline.x4_xa", kind="ramp", edge="fall", read="D", q=0.5e-15),
    "xb": dict(node="xcore.xline.x4_xb", kind="ramp", edge="rise", read="D", q=0.5e-15),
    "tap": dict(node="xcore.p4", kind="fast", edge="rise", read="D", q=1e-15),
    "outc": dict(node="xcore.outc", kind="fast", edge="fall", read="CLK", q=1e-15),
    "n1": dict(node="xcore.xobuf.n1", kind="fast", edge="rise", read="CLK", q=1e-15),
    "n2": dict(node="xcore.xobuf.n2", kind="fast", edge="fall", read="CLK", q=2e-15),
    "clkout": dict(node="clkout", kind="fast", edge="rise", read="CLK", q=10e-15),
}
# (XA and XB take 0.5 fC: 1 fC gave 6.7 ps on XA at -0.8 R, and twice that 9 % over twice the
# shift, so 1 fC read Gamma about 10 % high)
# phases: ramp nodes in units of the ramp R (start of the ramp at -1, the crossing at 0);
# fast nodes in units of the 10-90 % edge time s, Gamma taken as 0 at +-FAST_PAD
# (a kick while XA is still high, before the input's edge, is not gone by the ramp's start: the
# first runs read 5.5 ps/fC at -1.25 R, and 3.9 ps/fC at +0.6 R after it, half the peak: the ramp
# phases reach from -3 R to +1.4 R)
RAMP_PHASES = (-3.0, -2.0, -1.3, -0.8, -0.3, 0.2, 0.7, 1.4)
FAST_PHASES = (-1.0, 0.0, 1.0)
FAST_PAD = 2.0
LIN_PHASE = -0.8          # the linearity kick: XA at this phase, twice the charge
KICK_SPACING = 3          # a kick every third launch: the launch after a kick carries its echo
                          # (the next edge meets the bias lines' answer to the kicked edge's
                          # shifted switching; 5 to 8 % of the shift at tt), the one after that is
                          # clean
TAPS = ["p0"] + [f"xcore.p{k}" for k in range(1, 8)] + ["p8"]
SAVE = (TAPS + ["ref", "clkout", "vctrl"] + [d["node"] for k, d in NODES.items() if k not in ("tap", "clkout")]
        + ["xcore.xline.vbn", "xcore.xline.vbp"])


# ------------------------------------------------------------------------------- decks
def preset(text: str, name: str, vdd: float) -> float:
    """A loop.sp preset (.param NAME = {vdd < A ? X : (vdd > B ? Y : Z)}) at this supply."""
    m = re.search(rf"^\.param {name} = \{{vdd < ([\d.]+) \? ([\d.]+) : \(vdd > ([\d.]+) \? ([\d.]+) : "
                  rf"([\d.]+)\)\}}$", text, re.M)
    if not m:
        raise BenchError(f"benches/loop.sp: the preset .param {name} is not of the form expected")
    a, x, b, y, z = map(float, m.groups())
    return x if vdd < a else (y if vdd > b else z)


def loop_circuit(vdd: float) -> tuple[str, dict]:
    """benches/loop.sp's netlist with PFDEN held low, without its .ic and .save lines, odtap_core's
    include replaced by its own subcircuit; and the presets (band, trim) at this supply."""
    path = ROOT / "benches" / "loop.sp"
    text = path.read_text()
    net = _netlist_of(path, ".control")
    pre = dict(band=int(preset(text, "band", vdd)), trim=int(preset(text, "trimcode", vdd)))
    subs = [(r"^\.include circuits/odtap_core\.spice$", core_subckt().replace("\\", "\\\\")),
            (r"^Ven ens 0 pwl\(.*\)$", "Ven ens 0 0"),
            (r"^\.ic v\(vctrl\) = \{vinit\}$", ""),
            (r"^\.save .*$", "")]
    for pat, new in subs:
        net, n = re.subn(pat, new, net, flags=re.M)
        if n == 0:
            raise BenchError(f"benches/loop.sp: no line matching {pat}")
    return net, pre


def tran_control(tstop: float, out: str) -> str:
    """The transient (trap, MAXSTEP; the default truncation-error control: the note "Jitter bench:
    at ff_cold the time step control made every cycle differ") and the vectors it writes."""
    vec = " ".join(f"v({n})" for n in SAVE)
    return (f".save {vec}\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 5p {tstop:.6g} 0 {MAXSTEP * 1e12:.4g}p\nwrdata {out} {vec}\n.endc\n")


def search_deck(e: dict, v: float) -> str:
    net, _ = loop_circuit(e["vdd"])
    body = net + f"\nVCS vctrl 0 dc {v:.7f}\n" + tran_control(T0 + SEARCH_CYCLES * T, "search.txt")
    return deck(e, f"odtap jitter bench: VCTRL held at {v:.7f} V, PFDEN low", body)


def kick_pulse(times: list[float], q: float) -> str:
    """PWL points of trapezoidal pulses of charge q centred at `times`."""
    i = q / (KICK_EDGE + KICK_TOP)
    pts = ["0 0"]
    for tc in sorted(times):
        a = tc - KICK_TOP / 2 - KICK_EDGE
        pts += [f"{a:.5e} 0", f"{a + KICK_EDGE:.5e} {i:.5e}", f"{a + KICK_EDGE + KICK_TOP:.5e} {i:.5e}",
                f"{a + 2 * KICK_EDGE + KICK_TOP:.5e} 0"]
    return " ".join(pts)


def kick_deck(e: dict, vlock: float, plan: dict) -> str:
    net, _ = loop_circuit(e["vdd"])
    src = []
    for j, (name, kicks) in enumerate(sorted(plan["kicks"].items())):
        node = NODES[name]["node"] if name in NODES else name
        by_q: dict[float, list[float]] = {}
        for k in kicks:
            by_q.setdefault(k["q"], []).append(k["t"])
        for m, (q, ts) in enumerate(sorted(by_q.items())):
            src.append(f"IK{j}_{m} 0 {node} pwl({kick_pulse(ts, q)})")
    src.append(f"IKV 0 vctrl pwl({kick_pulse([plan['vctrl_kick']], Q_VCTRL)})")
    body = (net + "\n" + "\n".join(src) + f"\n.ic v(vctrl) = {vlock:.7f}\n"
            + tran_control(T0 + plan["cycles"] * T, "kick.txt"))
    return deck(e, "odtap jitter bench: charge kicks on the line held on its loop capacitor", body)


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
class Record:
    """One transient's waveforms and its edges."""

    def __init__(self, path: Path, vdd: float):
        self.w = ms.read_wrdata(path)
        self.t = ms.column(self.w, "time")
        self.vdd = vdd
        self._x: dict = {}

    def v(self, node: str) -> np.ndarray:
        return ms.column(self.w, f"v({node})")

    def cross(self, node: str, edge: str, frac: float = 0.5) -> np.ndarray:
        key = (node, edge, frac)
        if key not in self._x:
            self._x[key] = ms.crossings(self.t, self.v(node), frac * self.vdd, edge, hysteresis=0.05 * self.vdd)
        return self._x[key]

    def launches(self) -> dict[int, np.ndarray]:
        """{launch n: the edge's times at P0..P8} for the edges that crossed the whole line;
        n from P0's time (REF's rise of cycle n, T0 + nT, comes about 0.3 ns before P0's)."""
        paths = follow([self.cross(n, "rise") for n in TAPS], skip_first=0)
        out = {}
        for p in paths:
            if p.size == len(TAPS):
                out[int(np.floor((p[0] - T0) / T + 0.5 - 0.15))] = p
        return out

    def near(self, node: str, edge: str, at: float, frac: float = 0.5, within: float = T / 4) -> float:
        """The node's crossing nearest to `at` (within `within`), or nan."""
        x = self.cross(node, edge, frac)
        if x.size == 0:
            return float("nan")
        i = int(np.argmin(np.abs(x - at)))
        return float(x[i]) if abs(x[i] - at) <= within else float("nan")

    def cycle_mean(self, node: str, n: int) -> float:
        a, b = T0 + n * T, T0 + (n + 1) * T
        m = (self.t >= a) & (self.t <= b)
        if m.sum() < 10:
            raise BenchError(f"cycle {n}: too few points of v({node})")
        return float(np.trapezoid(self.v(node)[m], self.t[m]) / (self.t[m][-1] - self.t[m][0]))


def search_delay(rec: Record) -> float:
    L = rec.launches()
    if SEARCH_LAUNCH not in L:
        raise BenchError(f"search transient: launch {SEARCH_LAUNCH} did not cross the line "
                         f"(launches {sorted(L)})")
    p = L[SEARCH_LAUNCH]
    return float(p[-1] - p[0])


def search(e: dict, v0: float, g0: float) -> tuple[float, float, Path, list]:
    """(lock VCTRL, Kd, the folder of the transient at the lock point, the points)."""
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
            if len(pts) >= 3:
                # D(V) bends (at ff_cold the secants of 4 transients left 1.01 ps): the root of
                # the parabola through the last three points, if one lies near
                x = np.array([p[0] for p in pts[-3:]]) - v
                y = np.array([p[1] - T for p in pts[-3:]])
                r = np.roots(np.polyfit(x, y, 2))
                r = r[np.isreal(r)].real
                r = r[np.abs(r) < 0.02]
                if r.size:
                    dv = float(r[np.argmin(np.abs(r))])
        v = float(np.clip(v + np.clip(dv, -0.1, 0.1), 0.35, 1.45))
    if folder is None:
        raise BenchError(f"search: |D - T| under {SEARCH_TOL * 1e12:.1f} ps not reached in "
                         f"{SEARCH_MAX} transients ({[(round(a, 5), round((b - T) * 1e12, 3)) for a, b in pts]})")
    # Kd: the secant of the two points farthest apart (the first two are SEARCH_DV apart or more)
    vs = np.array([p[0] for p in pts])
    ds = np.array([p[1] for p in pts])
    i, j = int(np.argmin(vs)), int(np.argmax(vs))
    kd = float((ds[j] - ds[i]) / (vs[j] - vs[i]))
    return pts[-1][0], kd, folder, pts


def kick_plan(rec: Record) -> dict:
    """Kick times from the lock transient's waveforms: every node's crossing (its phase after
    REF's rise of the launch timed) and its ramp or edge time. The nodes' edges are found in
    the order an edge takes: XA's fall after P3's rise, XB's rise after it, P4's rise; CLKOUT's
    first rise after P1's, and before it N2's fall, N1's rise and OUTC's fall."""
    L = rec.launches()
    n = SEARCH_LAUNCH
    p = L[n]
    tr = T0 + n * T
    clk = _first_after(rec.cross("clkout", "rise"), p[1])
    t50 = {}
    t50["xa"] = _first_after(rec.cross(NODES["xa"]["node"], "fall"), p[3])
    t50["xb"] = _first_after(rec.cross(NODES["xb"]["node"], "rise"), t50["xa"])
    t50["tap"] = p[4]
    t50["clkout"] = clk
    t50["n2"] = _last_before(rec.cross(NODES["n2"]["node"], "fall"), clk)
    t50["n1"] = _last_before(rec.cross(NODES["n1"]["node"], "rise"), t50["n2"])
    t50["outc"] = _last_before(rec.cross(NODES["outc"]["node"], "fall"), t50["n1"])
    info = {}
    for name, d in NODES.items():
        node, edge, t = d["node"], d["edge"], t50[name]
        lo, hi = (0.9, 0.1) if edge == "fall" else (0.1, 0.9)
        if d["kind"] == "ramp":
            scale = t - _last_before(rec.cross(node, edge, lo), t)      # the ramp, from its rail
        else:
            scale = _first_after(rec.cross(node, edge, hi), t) - _last_before(rec.cross(node, edge, lo), t)
        if not (np.isfinite(t) and np.isfinite(scale) and 0 < scale < 1.5e-9 and 0 < t - tr < 2 * T):
            raise BenchError(f"lock transient: node {node}'s {edge} edge not found (at {t}, scale {scale})")
        info[name] = dict(phase=t - tr, scale=scale)
    return info


def _last_before(x: np.ndarray, t: float) -> float:
    y = x[x <= t]
    return float(y[-1]) if y.size else float("nan")


def _first_after(x: np.ndarray, t: float) -> float:
    y = x[x > t]
    return float(y[0]) if y.size else float("nan")


def schedule(info: dict) -> dict:
    """Which launch each kick goes to, its time and charge; the steps and the VCTRL kick."""
    kicks = {k: [] for k in NODES}
    order = []
    for name, d in NODES.items():
        ph = RAMP_PHASES if d["kind"] == "ramp" else FAST_PHASES
        for x in ph:
            order.append((name, x, d["q"]))
        if name == "xa":
            order.append((name, LIN_PHASE, 2 * d["q"]))
    launch = FIRST_KICK
    table = []
    for name, x, q in order:
        i = info[name]
        t = T0 + launch * T + i["phase"] + x * i["scale"]
        kicks[name].append(dict(t=t, q=q, launch=launch, x=x))
        table.append(dict(node=name, launch=launch, x=x, q=q, t=t))
        launch += KICK_SPACING
    # then the VCTRL kick, KV_AFTER cycles before the run ends
    n_kv = launch + 3
    cycles = n_kv + KV_AFTER
    return dict(kicks=kicks, table=table, n_kv=n_kv, vctrl_kick=T0 + n_kv * T + 0.1e-9, cycles=cycles,
                last_kick=launch - KICK_SPACING)


def step_plan() -> dict:
    """The bias steps' deck (VCTRL held at the lock point): STEP_SETTLE quiet cycles, a current
    step into VBN held STEP_CYCLES cycles (switched off half a nanosecond into the next, after the
    last read launch has left cell 8), STEP_GAP quiet cycles (VBN's pole, about 4 ns, settles
    within 1 % before the next step's reference launches), the same into VBP."""
    n_on = STEP_SETTLE
    n_on2 = n_on + STEP_CYCLES + STEP_GAP
    return dict(n_vbn=n_on, n_vbp=n_on2, cycles=n_on2 + STEP_CYCLES + 1,
                step_vbn=(T0 + n_on * T, T0 + (n_on + STEP_CYCLES) * T + 0.5e-9),
                step_vbp=(T0 + n_on2 * T, T0 + (n_on2 + STEP_CYCLES) * T + 0.5e-9))


def step_deck(e: dict, vlock: float, sp: dict) -> str:
    net, _ = loop_circuit(e["vdd"])
    src = [f"VCS vctrl 0 dc {vlock:.7f}"]
    for name, node, (t_on, t_off) in (("SN", "xcore.xline.vbn", sp["step_vbn"]),
                                      ("SP", "xcore.xline.vbp", sp["step_vbp"])):
        src.append(f"I{name} 0 {node} pwl(0 0 {t_on:.5e} 0 {t_on + STEP_RAMP:.5e} {STEP_I:.3e} "
                   f"{t_off:.5e} {STEP_I:.3e} {t_off + STEP_RAMP:.5e} 0)")
    body = net + "\n" + "\n".join(src) + "\n" + tran_control(T0 + sp["cycles"] * T, "steps.txt")
    return deck(e, "odtap jitter bench: current steps into VBN and VBP, VCTRL held at the lock point", body)


def step_figures(rec: "Record", sp: dict) -> dict:
    """a = dD/dVBN and b = dD/dVBP (s/V): each step's change of D and of the cycle means of VBN
    and VBP (launches 3 and 4 after the step's start, settled within 0.2 ps at tt, against the
    three before it but one, which is still in the line when the step starts), two equations in
    a and b. The last held launch is not read: its P8 edge comes 0.2 ns before the step's end,
    and at tt read 1.4 ps off the others."""
    L = rec.launches()
    sens = []
    for n_on in (sp["n_vbn"], sp["n_vbp"]):
        read = [n_on + 3, n_on + 4]
        ref = [n_on - 4, n_on - 3, n_on - 2]
        if any(n not in L for n in read + ref):
            raise BenchError(f"bias step from launch {n_on}: a launch did not cross the line")

        def delta(fn):
            return float(np.mean([fn(n) for n in read]) - np.mean([fn(n) for n in ref]))
        dD = delta(lambda n: L[n][-1] - L[n][0])
        dn = delta(lambda n: rec.cycle_mean("xcore.xline.vbn", n))
        dp = delta(lambda n: rec.cycle_mean("xcore.xline.vbp", n))
        sens.append((dD, dn, dp))
    A = np.array([[x[1], x[2]] for x in sens])
    y = np.array([x[0] for x in sens])
    if abs(np.linalg.det(A)) < 1e-6 * np.abs(A).max() ** 2:
        raise BenchError(f"bias steps: VBN and VBP did not move apart ({A.tolist()})")
    a, b = np.linalg.solve(A, y)
    return dict(a=float(a), b=float(b), out=dict(
        dd_dvbn_ps_per_mv=a * 1e9, dd_dvbp_ps_per_mv=b * 1e9, step_vbn_mv=sens[0][1] * 1e3,
        step_vbp_mv=sens[1][2] * 1e3, step_vbn_dd_ps=sens[0][0] * 1e12, step_vbp_dd_ps=sens[1][0] * 1e12))


def quiet_fit(n_of: np.ndarray, y: np.ndarray, quiet: np.ndarray, n: int, half: int = 7) -> float:
    """y at launch n from a straight line through the quiet launches within +-half of n."""
    m = quiet & (np.abs(n_of - n) <= half) & (n_of != n)
    if m.sum() < 3:
        raise BenchError(f"launch {n}: fewer than 3 quiet launches around it")
    c = np.polyfit(n_of[m] - n, y[m], 1)
    return float(c[-1])


def kick_figures(rec: Record, plan: dict, info: dict) -> dict:
    L = rec.launches()
    ns = np.array(sorted(L))
    D = np.array([L[n][-1] - L[n][0] for n in ns])
    clk = np.array([_first_after(rec.cross("clkout", "rise"), L[n][1]) - (T0 + n * T) for n in ns])
    kicked = {k["launch"] for ks in plan["kicks"].values() for k in ks}
    busy = set(range(plan["n_kv"] - 1, plan["cycles"] + 1))     # the VCTRL kick's launches
    # clean: neither this launch nor the one before kicked (the one after a kick carries its echo)
    quiet = np.array([(n >= FIRST_KICK - 3) and n not in kicked and n - 1 not in kicked and n not in busy
                      for n in ns])
    if quiet.sum() < 10:
        raise BenchError("the kick transient has fewer than 10 clean quiet launches")
    # the measurement's floor: each clean launch against its clean neighbours
    sel = [i for i, n in enumerate(ns) if quiet[i] and FIRST_KICK <= n <= plan["last_kick"]]
    res = [D[i] - quiet_fit(ns, D, quiet, ns[i]) for i in sel]
    resc = [clk[i] - quiet_fit(ns, clk, quiet, ns[i]) for i in sel]
    floor_d, floor_c = float(np.sqrt(np.mean(np.square(res)))), float(np.sqrt(np.mean(np.square(resc))))
    out = dict(quiet_rms_d_ps=floor_d * 1e12, quiet_rms_clk_ps=floor_c * 1e12)
    nodes = {}
    lin = {}
    echo: dict[str, list[float]] = {}
    for name, ks in plan["kicks"].items():
        d = NODES[name]
        y = D if d["read"] == "D" else clk
        floor = floor_d if d["read"] == "D" else floor_c
        taus, shifts, qs = [], [], []
        for k in ks:
            n = k["launch"]
            if n not in L or not np.isfinite(y[ns == n][0]):
                raise BenchError(f"kick on {name} in launch {n}: the edge that follows it was not found")
            s = float(y[ns == n][0]) - quiet_fit(ns, y, quiet, n)
            # the node's own crossing in the neighbouring quiet launches: the kick's phase
            t50 = []
            for m in (n - 1, n + 1):
                t = rec.near(d["node"], d["edge"], T0 + m * T + info[name]["phase"], within=0.3e-9)
                t50.append(t - (T0 + m * T))
            if not np.all(np.isfinite(t50)):
                raise BenchError(f"kick on {name} in launch {n}: the node's edge is missing around it")
            tau = k["t"] - (T0 + n * T) - float(np.mean(t50))
            if n + 1 in L and np.isfinite(y[ns == n + 1][0]):
                echo.setdefault(name, [0.0, 0.0])
                echo[name][0] += float(y[ns == n + 1][0]) - quiet_fit(ns, y, quiet, n + 1)
                echo[name][1] += s
            if k["q"] == 2 * d["q"]:
                lin["q2"] = (tau, s)
                continue
            taus.append(tau)
            shifts.append(s)
            qs.append(k["q"])
            if name == "xa" and k["x"] == LIN_PHASE:
                lin["q1"] = (tau, s)
        tau, gam = jt.isf(np.array(taus), np.array(shifts), qs[0])
        if d["kind"] == "fast":
            pad = FAST_PAD * info[name]["scale"]
            tau = np.concatenate(([-pad], tau, [pad]))
            gam = np.concatenate(([0.0], gam, [0.0]))
        peak = float(np.max(np.abs(gam))) * qs[0]
        if peak < MIN_PEAK * floor:
            raise BenchError(f"kick on {name}: largest shift {peak * 1e12:.3f} ps is within "
                             f"{MIN_PEAK:.0f} times the quiet launches' rms ({floor * 1e12:.3f} ps): no response")
        g1, g2 = jt.isf_integrals(tau, gam)
        ends = max(abs(gam[0]), abs(gam[-1])) / max(np.max(np.abs(gam)), 1e-300)
        nodes[name] = dict(tau=tau.tolist(), gamma=gam.tolist(), g1=g1, g2=g2, q=qs[0],
                           shift_ps=(np.array(shifts) * 1e12).tolist(), end_ratio=float(ends),
                           echo_ratio=echo[name][0] / echo[name][1] if name in echo and echo[name][1] else float("nan"))
        if ends > 0.25:
            print(f"jitter_bench: kick on {name}: Gamma at the outermost phase is {ends:.2f} of its "
                  f"peak (the phases may not cover the whole transition)", file=sys.stderr)
    if "q1" not in lin or "q2" not in lin:
        raise BenchError("the linearity kicks were not both measured")
    ratio = lin["q2"][1] / (2 * lin["q1"][1])
    out["kick_linearity"] = ratio
    if abs(ratio - 1) > LIN_TOL:
        raise BenchError(f"kick linearity: twice the charge gave {ratio:.3f} of twice the shift")
    # the VCTRL kick: the loop capacitance it sees and Kd on the capacitor
    nk = plan["n_kv"]
    bef = [nk - 4, nk - 3, nk - 2]
    aft = [nk + 2, nk + 3, nk + 4]
    if any(n not in L for n in bef + aft):
        raise BenchError("VCTRL kick: a launch around it did not cross the line")
    cb = np.polyfit(bef, [L[n][-1] - L[n][0] for n in bef], 1)
    dD = float(np.mean([L[n][-1] - L[n][0] - np.polyval(cb, n) for n in aft]))
    vb = np.polyfit(bef, [rec.cycle_mean("vctrl", n) for n in bef], 1)
    dV = float(np.mean([rec.cycle_mean("vctrl", n) - np.polyval(vb, n) for n in aft]))
    if not dV > 0:
        raise BenchError(f"VCTRL kick: VCTRL moved by {dV * 1e3:.3f} mV")
    out.update(vctrl_kick_mv=dV * 1e3, c_vctrl_kick_pf=Q_VCTRL / dV * 1e12, kd_kick_ps_per_v=dD / dV * 1e12)
    v_all = [rec.cycle_mean("vctrl", n) for n in (FIRST_KICK, plan["last_kick"])]
    out["vctrl_drift_uv_per_cycle"] = (v_all[1] - v_all[0]) / (plan["last_kick"] - FIRST_KICK) * 1e6
    return dict(out=out, nodes=nodes)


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


def t_rst_from_header(corner: str) -> float:
    """The detector's reset pulse (s): odtap_cp's header's t_rst_ps row (the pump bench's)."""
    text = (ROOT / "circuits" / "odtap_cp.spice").read_text()
    head = re.search(r"^\*\s+tt\s+ss_hot\s+ff_cold\s*$", text, re.M)
    row = re.search(r"^\*\s+t_rst_ps \(odtap_pfd\)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$", text, re.M)
    if not head or not row:
        raise BenchError("circuits/odtap_cp.spice: no t_rst_ps (odtap_pfd) row under a tt ss_hot ff_cold head")
    cols = {"tt": 1, "ss_hot": 2, "ff_cold": 3}
    if corner not in cols:
        raise BenchError(f"no t_rst_ps for corner {corner}")
    return float(row.group(cols[corner])) * 1e-12


NOISE_NAMES = ("xa", "xb", "tap", "pump", "outc", "n1", "n2", "clkout", "vbn", "vbp", "vbnp")


def noise_tables(fn: Path) -> tuple[dict, dict]:
    op = ms.read_keyvals(fn / "op.param", ("vbn", "vbp", "icp", "i_xa", "i_xb", "i_tap", "icp_both"))
    tab = {n: jt.Noise(*jt.read_noise_table(fn / f"n_{n}.txt")) for n in NOISE_NAMES}
    return op, tab


def estimate(kf: dict, sf: dict, op: dict, tab: dict, kd: float, c_loop: float, t_on: float):
    """odtap/jitter.py's sums on the bench's measurements: (figures, Result, f, nodes)."""
    icp = op["icp"]
    if not icp > 0:
        raise BenchError(f"the pump's current at the lock point is {icp:.3e} A")
    g = icp * abs(kd) / c_loop
    f = jt.grid()
    f_ref = 1 / T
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
    res = jt.combine(jt.Sources(f=f, cell=cell, bias=bias, pump=pump, edge=edge), g, f_ref)
    out = dict(rj_ps=res.rj * 1e12, rj_line_ps=res.rj_group["line"] * 1e12,
               rj_bias_ps=res.rj_group["bias"] * 1e12, rj_pump_ps=res.rj_group["pump"] * 1e12,
               rj_comb_ps=res.rj_group["comb"] * 1e12, flicker_share_pct=100 * res.flicker_share,
               loop_g=g, kd_ps_per_v=kd * 1e12, icp_ua=icp * 1e6, c_loop_pf=c_loop * 1e12,
               t_on_ps=t_on * 1e12, vbn_lock_v=op["vbn"], vbp_lock_v=op["vbp"],
               i_starved_n_ua=op["i_xa"] * 1e6, i_starved_p_ua=-op["i_xb"] * 1e6,
               flicker_share_line_pct=100 * res.extra["flicker_share_group"]["line"],
               flicker_corner_n_mhz=tab["xa"].corner() / 1e6, flicker_corner_p_mhz=tab["xb"].corner() / 1e6,
               **kf["out"], **sf["out"])
    return out, res, f, nodes


# ------------------------------------------------------------------------------- main
START = {"tt": (0.8158, -5.9e-9), "ss_hot": (0.7772, -4.0e-9), "ff_cold": (0.8584, -6.7e-9)}


def main() -> int:
    e = env()
    commit = git_commit()
    corner = e["SIGNOFF_CORNER"]
    vdd = e["vdd"]
    _, pre = loop_circuit(vdd)
    # the search's start: the loop bench's lock points (loop.sp's header), its first slope the line
    # bench's gain there (odtap_vcdl's header)
    v0, g0 = START.get(corner, START["tt"])
    vlock, kd, f_lock, pts = search(e, v0, g0)
    rec0 = Record(f_lock / "search.txt", vdd)
    info = kick_plan(rec0)
    plan = schedule(info)
    nd, nouts = noise_deck(e, vlock, pre["band"], pre["trim"])
    kd_text = kick_deck(e, vlock, plan)
    sp = step_plan()
    folders = run_decks(e, {"kick": kd_text, "steps": step_deck(e, vlock, sp), "noise": nd},
                        {"kick": ["kick.txt"], "steps": ["steps.txt"], "noise": nouts},
                        cost=dict(kick=600, steps=200, noise=30))
    sf = step_figures(Record(folders["steps"] / "steps.txt", vdd), sp)
    rec = Record(folders["kick"] / "kick.txt", vdd)
    if rec.t[-1] < T0 + (plan["cycles"] - 0.01) * T:
        raise BenchError(f"the kick transient stopped at {rec.t[-1]:.4e} s")
    kf = kick_figures(rec, plan, info)
    op, tab = noise_tables(folders["noise"])
    w, l, m = netlist_cap_size(Path(e["SIGNOFF_NETLIST"]))
    ca, cp = mim_density(Path(e["SIGNOFF_HEADER"]))
    c_loop = m * (ca * w * l + cp * 2 * (w + l))
    t_on = t_rst_from_header(corner)
    out, res, f, nodes = estimate(kf, sf, op, tab, kd, c_loop, t_on)
    out.update(vctrl_lock_v=vlock, lock_residual_ps=(pts[-1][1] - T) * 1e12, search_transients=len(pts))
    a, b = sf["a"], sf["b"]
    f_ref = 1 / T
    # G1 in s/A printed as ps per uA (1 ps/uA = 1e-6 s/A); the echo on the next launch, a share
    for name, d in nodes.items():
        out[f"g1_{name}_ps_per_ua"] = d["g1"] / 1e-6
    for name in ("xa", "xb"):
        out[f"echo_{name}_pct"] = 100 * nodes[name]["echo_ratio"]
    lnf = jt.phase_noise_dbc(res.total, 4 * f_ref)
    cols = ["f_hz", "total"] + list(jt.GROUPS)
    rows = [cols] + [[f"{f[i]:.6e}", f"{res.total[i]:.6e}"] + [f"{res.psd[k][i]:.6e}" for k in jt.GROUPS]
                     for i in range(f.size)]
    (e["dir"] / "psd.csv").write_text("\n".join(",".join(r) for r in rows) + "\n")
    rec_json = dict(corner=corner, run=str(e["dir"]), commit=commit, band=pre["band"], trim=pre["trim"],
                    figures=out, search=[dict(vctrl=v, d_minus_t_ps=(d - T) * 1e12) for v, d in pts],
                    kick_info=info, kicks=plan["table"], nodes=nodes, op=op, bias_sens=[a, b],
                    noise_white={k: v.white for k, v in tab.items()},
                    l_dbc_at={f"{x:.0e}": float(np.interp(np.log(x), np.log(f), lnf)) for x in (1e5, 1e6, 1e7, 1e8)},
                    decks={k: dict(wall_s=round(v[0], 1), cpu_s=round(v[1], 1))
                           for k, v in e.get("deck_seconds", {}).items()},
                    source="odtap_vcdl from its extracted layout; odtap_comb, odtap_obuf, odtap_cp, "
                           "odtap_bias, odtap_cloop and the rest of odtap_core from their schematics")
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
