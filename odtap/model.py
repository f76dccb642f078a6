"""The sampled (z-domain) model of odtap's loop, one reference cycle a step.

The loop is a first-order delay-locked loop: the capacitor alone integrates the pump's charge, so
one state (VCTRL) carries it from cycle to cycle. DLL-based Fractional-N Frequency Synthesizers,
5.1, treats the DLL as a feedback system of the line's delay gain dD/dV, the pump current and the
integrating capacitor, and notes that a first-order loop is stable by nature; 5.2 sets the lock
condition that the model solves (the line's delay equals the reference period, and the edge
combiner multiplies by the number of cells it combines). Configurable frequency synthesizer for
large scale physics experiments, 4.8 and 4.8.1, models a sampled loop in the z-domain by
replacing each block with its z-domain representation, which is what step() does cycle by cycle
(with the blocks' measured, not linearised, curves). Every parameter but one comes from block
simulations at one corner (class Blocks, measured by benches/model_bench.py through
odtap/blocks.py): the exception is the pump's window VCTRL_LO..VCTRL_HI (0.50..1.20 V), a design
constant of odtap_cp's header copied below, which bounds the tables the model needs.

The window detector (odtap_vwin; Blocks.vwin, its four thresholds measured by the model bench's own
deck of the block, odtap.blocks.vwin_deck). Two comparators with hysteresis, one model state each
(Loop.win_lo, Loop.win_hi), updated every cycle from VCTRL after the cycle's pump charge:
    LO  set when V < lo_fall, cleared when V > lo_rise, held in between
    HI  set when V > hi_rise, cleared when V < hi_fall, held in between
Its bits go to the logic (rtl/odtap_ctrl.sv's vwin[1:0] = {HI, LO}) with the tap samples: Cycle.win
= HI << 1 | LO. The detector's delay (100 to 150 ns in odtap_vwin's header) is not modelled: the
bits follow VCTRL within the cycle. VCTRL comes down from VRST's level (above the window), so a
start clears HI at hi_fall and sets LO at lo_fall: the lock points that the loop can hold with the
logic's window check lie in held_window() = [max(VCTRL_LO, lo_fall), min(VCTRL_HI, hi_fall)]. A
record without the thresholds (vwin None, from before they were measured) has no detector:
Cycle.win is None, and the logic's co-simulation refuses it.

Per reference cycle n (period T; P0's edge at n T; P8's edge at n T + D[n] - T):

    detector   e[n] = D[n] - k T                       phase error (k = 1: one-period lock)
               w_up = t_rst + max(e, 0)                UP width   (a tristate PFD with reset
               w_dn = t_rst + max(-e, 0)               DN width    time t_rst, no dead zone)
    pump       q[n] = Iup(V[n]) w_up - Idn(V[n]) w_dn  Iup, Idn from the measured tables at the
                                                       present VCTRL, COMP and trim
    capacitor  V[n+1] = V[n] + q[n] / C                (V -> v_reset while VRST = 1;
                                                       no charge while PFDEN = 0; C = C(V[n]),
                                                       measured over VCTRL, Blocks.capacitance)
    line       D[n+1] = D_band(V[n+1])                 measured tuning table of the band (with
                                                       the bias lag: cell by cell, below)

k is the detector's pairing: which P0 edge P8's edge is compared with. It is set when PFDEN rises
so that the first edge the detector sees is P8's (k = ceil(D / T), e <= 0: DN first); a run whose
very first cycle has PFDEN = 1 (a preset start, as the loop bench makes) takes the nearest P0 edge
(k = round(D / T)). It holds while |e| < T - t_rst. Large errors: the detector is a phase-frequency detector; when |e|
reaches T - t_rst a comparison runs into the next P0 edge, that edge is missed and one output
stays high. The model saturates |e| in the charge at T - t_rst for that cycle and moves the
pairing on by one period (k -> k + 1 when P8 is late, k -> k - 1 when it is early), which is the
cycle slip of the real detector. A line that grows to two periods thus ends in harmonic lock with
k = 2 and e = D - 2 T, as the real loop does, which the tap samples reveal.

The line's bias lag (Blocks.bias_tau; Loop's second state when it is set). VCTRL reaches the
cells through odtap_vcdl's bias chain (MNC into the diode MPD: VBP; MPM into the diode MND with
its 2 pF decoupling: VBN), so the line does not answer a pump pulse at once. The model takes the
bias as one first-order node: b(t), the VCTRL that the cells see (VBP and VBN mapped back through
their DC curves and averaged, as the line table is tagged), with tau db/dt = VCTRL(t) - b(t), and
tau the lag of VBP and VBN behind the line decks' VCTRL ramp that the model bench measures
(odtap.blocks.line_bias_lag; behind a ramp a first-order node lags by its time constant). The
update is derived from that node and the line table, not fitted to the loop's step response:
  - the pump's charge of comparison n arrives at P0's edge t_n (within t_rst + |e|, tens of ps,
    lumped at the edge), and VCTRL holds V[n+1] until the next pulse, so over [t_n, t_n+1)
        b(t_n + s) = V[n+1] + (b_n - V[n+1]) exp(-s / tau)             (exact for the node)
        b_n+1 = V[n+1] + (b_n - V[n+1]) exp(-(t_n+1 - t_n) / tau),  t_n+1 - t_n = T (+ a step)
  - the edge launched at P0's edge t_n crosses cell j (j = 1..8) around s_j = d_1 + ... + d_j-1
    + d_j / 2, and its delay is the sum of its cells' delays, each at the bias it sees then:
        D[n+1] = sum_j d_j,   d_j = D_band(b(t_n + s_j)) / 8
    (D_band is the eight cells' sum at a steady bias; the cells are taken as equal), found by
    fixed-point iteration (Loop.edge_delay).
At a steady VCTRL b = V, so the lock point, the static error and the per-cycle gain g are the
first-order loop's: the lag delays the line's answer without changing the loop's DC gain.
Linearised, an edge launched as VCTRL steps by dV moves by (1 - abar) dD/dV dV, abar =
mean_j exp(-s_j / tau), and the rest arrives over the next cycles (beta = exp(-T / tau) of the
bias's distance from VCTRL is left one period on); lag_weights() gives the two and
closed_loop_bw() the linearised loop's -3 dB point with and without them. A Blocks record from
before the lag was measured (bias_tau None), or Loop(..., bias_tau=0), gives the first-order
model above.

The first cycles after a reference step (Blocks.step_kernels and Blocks.delay0; Loop(parts=...)).
Three block measurements at the step's operating point (the loop bench's step, odtap.blocks
"step kernels": the band and trim that the logic locks there, VCTRL at the model's lock point)
give the model three states, each of which reduces to the first-order loop above at a steady
VCTRL (so the lock point, the static error, g and the bandwidth rows stay):
  - the line kernel ("line"). P0 is REF after cell 0, a starved cell on the same bias, so the
    detector sees
        e[n+1] = Dtot[n] - d0[n+1] - k T        Dtot: REF -> P8 of the edge launched at P0's
                                                edge n (cell 0 and the eight cells); d0[n+1]:
                                                REF -> P0 of the next edge (cell 0)
    (at a steady VCTRL d0 cancels and e = D - k T). Each edge's delay is the sum of the kernel
    over the past VCTRL steps u[m] (at P0's edges m, in the window that the pump's pulse takes):
        Dtot[n]   = Dtot_s(Vk[n]) - sum_j (1 - H[j])    dDtot[n - j]
        d0[n + 1] = d0_s(Vk[n])   - sum_j (1 - H0[j+1]) dd0[n - j]
        Vk[n] = Vk[n-1] + u[n],  dDtot[m] = Dtot_s(Vk[m]) - Dtot_s(Vk[m-1]) (dd0 likewise),
    Dtot_s = d0_s + D_band the line tables at a steady VCTRL (cell 0's own, Blocks.delay0), and
    H[j] = h[0] + ... + h[j] (1 after the last tap): h and h0 are the per-edge kernels, the share
    of the final change that edge k = 0, 1, 2, 3 after a VCTRL step takes, measured by a VCTRL
    step of a few mV with REF running (odtap.blocks.kernel_post). h0[0] (the step's own edge's
    cell 0, whose crossing ends as the pulse begins) is measured and not used: its comparison is
    already under way. A kernel of [1, 0, 0] is the first-order model. The kernel replaces the
    bias lag (bias_tau) when it is there. A band change starts the kernel afresh.
  - the pattern term ("pattern"): the reference step itself disturbs the line (every REF edge
    from the step on comes later, so the low phase before it lasts T/2 + the step, and the
    stepped rising edge crosses the first cells beside the falling edge already in the line):
    p[k], the moves at the detector of the comparisons k = 0, 1, 2 from the step's own on,
    measured with VCTRL held and the agreement's own step, is added to them (phase_step; for
    that step only: another raises).
  - the pump's charge split ("pump"): a share s of a comparison's charge q reaches VCTRL in the
    pulse, the rest later (odtap_cp's dummy branch steers the idle side's current and its
    follower couples the move into VCTRL against the pulse, then gives it back); measured with
    the pump's PFD-driven copy, VCTRL free, one phase error of the step's width. State q_due, the
    charge still due, delivered as q_due exp(-t / tau):
        V += s q / C at the pulse; q_due += (1 - s) q; L = q_due (1 - exp(-T / tau)) arrives
        over the next cycle (V += L / C, q_due -= L)
    and the line kernel takes L as a VCTRL step split between this P0 edge (1 - phi of it) and
    the next (phi = tau / T - beta / (1 - beta), beta = exp(-T / tau): the mean time of its
    arrival in the cycle as a share of T; a step between two edges taken as the line's answers
    to steps at the two edges, weighted by where it falls). In all the charge is q, as above.
Loop(parts=()) leaves all three out (the model above, with the bias lag when it is set);
parts=("line",) or ("line", "pattern") some of them (the agreement bench scores each, for the
reader).

Tap samples (odtap_tapsamp on P0's rising edge, taps P1 P3 P5 P7 = Q0..Q3, 50 % duty reference):
Q_i = 1 when (k_i D / 8) mod T lies in (T/2, T], k_i = 1, 3, 5, 7. One period gives 1100 (12),
two periods 1010 (10), the minimum delay (T/2 .. 0.8 T) 0000 or 1000.

Linearised loop at a lock point (e small and positive): dq/de = Iup, so the error falls to
(1 - g) of itself each cycle with g = Iup |dD/dV| / C(V), and the bandwidth is
f_bw = -ln(1 - g) / (2 pi T). The static phase error is the e at which q = 0:
e = t_rst (Idn - Iup) / Iup when Idn >= Iup (P8 late), e = t_rst (Idn - Iup) / Idn otherwise.

Outside the measured VCTRL range the line's delay and the pump's currents are clamped at the
table's ends; every clamped cycle is counted in Loop.clamped (callers print the count).

The per-band trim codes are the logic's register reset values: they are read from the marked
localparam line of rtl/odtap_ctrl.sv (band_trims()); the model has no copy of its own while the
RTL exists.

run_startup() is a model-only run with a small Python sequencer (class Sequencer) for cold
starts, calibration and long runs. It is not the logic: the logic is rtl/odtap_ctrl.sv, which the
model bench runs against this model in cocotb (odtap/cosim.py) for the lock time.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

VCTRL_LO = 0.50          # V, odtap_cp's window (design constant of odtap_cp's header, not measured)
VCTRL_HI = 1.20
BANDS = (0, 1, 2, 3)
CODES = tuple(range(8))
TAP_K = (1, 3, 5, 7)     # taps sampled into Q0..Q3
ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "odtap_ctrl.sv"

# Used only while rtl/odtap_ctrl.sv does not exist: the trim table that the logic's registers reset
# to is the RTL's (band_trims() reads it from there as soon as the file is present).
TRIM_RESET_UNTIL_RTL = {0: 4, 1: 4, 2: 4, 3: 4}


class ModelError(ValueError):
    """A Blocks record or a model input that cannot be used (missing, truncated, out of range)."""


# ---------------------------------------------------------------------------------------------
@dataclass
class Blocks:
    """What the block benches measured at one corner (all SI units).

    Measured (benches/model_bench.py through odtap/blocks.py, at the corner): the line's delay per
    band over vgrid, the pump's currents per (COMP, code) over vgrid, the detector's reset time
    t_rst (COMP = 1 at 200 MHz; it does not depend on COMP or on the period: see the bench's
    docstring for the measured figures), the loop capacitance c_loop at 0.85 V and c_vctrl over
    vgrid, and v_reset. The pump tables may hold a subset of the (COMP, code) pairs (the model
    bench measures the codes of the logic's reset table, band_trims(), and COMP = 0 only where a
    figure reads it): codes(comp) lists them, and currents() raises ModelError for a pair that
    was not measured; nothing falls back to another code. The window detector's four thresholds
    (vwin: lo_fall, lo_rise, hi_fall, hi_rise, V; the model bench's deck of odtap_vwin alone, the
    vwin bench's netlist and ramp) are measured too; None in a record from before they were.
    Not measured: the pump's window VCTRL_LO..VCTRL_HI (0.50..1.20 V), a design constant of
    odtap_cp's header that this module copies."""
    corner: str
    vdd: float
    vgrid: np.ndarray                      # VCTRL grid, V, ascending, spanning at least 0.50..1.20
    delay: dict[int, np.ndarray]           # band 0..3 (B1:B0) -> line delay D(V), P0 -> P8, s
    iup: dict[tuple[int, int], np.ndarray]  # (comp 0/1, trim code 0..7) -> pump source current on vgrid, A
    idn: dict[tuple[int, int], np.ndarray]  # (comp, code) -> pump sink current on vgrid, A
    #                                        (the measured (comp, code) pairs only: a bench may
    #                                        measure a subset, and asking for a pair that is not
    #                                        there raises ModelError)
    t_rst: float                           # the detector's reset time (UP/DN width at zero error), s
    c_loop: float                          # loop capacitance on VCTRL at one point (0.85 V), F
    v_reset: float                         # VCTRL that VRST pulls to (minimum delay), V
    meta: dict = field(default_factory=dict)   # provenance (run, commit, methods), not used by the model
    c_vctrl: np.ndarray | None = None      # loop capacitance on vgrid, F (None: c_loop everywhere)
    bias_tau: float | None = None          # the line's bias lag, s (the time constant of its bias
    #                                        node; None in a record from before it was measured:
    #                                        then the model has no lag)
    delay0: dict[int, np.ndarray] | None = None   # band -> cell 0's delay (the input stage,
    #                                        REF -> P0) on vgrid, s; None in a record from before
    #                                        it was measured
    step_kernels: dict | None = None       # the step kernels (check_kernels; "The first cycles
    #                                        after a reference step" in the module's docstring),
    #                                        measured at one operating point; None: not measured
    vwin: dict | None = None               # the window detector's thresholds, V: lo_fall (LO
    #                                        sets, VCTRL falling), lo_rise (LO clears, rising),
    #                                        hi_fall (HI clears, falling), hi_rise (HI sets,
    #                                        rising); None in a record from before they were
    #                                        measured: then the model has no detector

    def __post_init__(self):
        self.validate()

    def validate(self) -> None:
        """Raise ModelError unless every table is present, finite, on the grid and physical."""
        v = np.asarray(self.vgrid, dtype=float)
        self.vgrid = v
        if v.ndim != 1 or v.size < 8:
            raise ModelError(f"vgrid has {v.size} points, 8 needed")
        if not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
            raise ModelError("vgrid is not finite and strictly ascending")
        if v[0] > VCTRL_LO + 1e-9 or v[-1] < VCTRL_HI - 1e-9:
            raise ModelError(f"vgrid spans {v[0]:.3f}..{v[-1]:.3f} V, not the window "
                             f"{VCTRL_LO}..{VCTRL_HI} V")
        for name in ("vdd", "t_rst", "c_loop", "v_reset"):
            x = getattr(self, name)
            if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
                raise ModelError(f"{name} = {x!r} is not a positive number")
            setattr(self, name, float(x))
        if not 1e-12 <= self.t_rst <= 2e-9:
            raise ModelError(f"t_rst = {self.t_rst:.3e} s is not a reset time")
        if not 1e-14 <= self.c_loop <= 1e-9:
            raise ModelError(f"c_loop = {self.c_loop:.3e} F is not a loop capacitance")
        if self.c_vctrl is not None:
            c = np.asarray(self.c_vctrl, dtype=float)
            self.c_vctrl = c
            if c.shape != v.shape or not np.all(np.isfinite(c)) or np.any(c < 1e-14) or np.any(c > 1e-9):
                raise ModelError("c_vctrl is not a loop capacitance, finite and on vgrid")
        if self.bias_tau is not None:
            x = self.bias_tau
            if not isinstance(x, (int, float)) or not math.isfinite(x) or not 1e-12 <= x <= 50e-9:
                raise ModelError(f"bias_tau = {x!r} is not a bias lag (1 ps to 50 ns)")
            self.bias_tau = float(x)
        if self.vwin is not None:
            self.vwin = check_vwin(self.vwin, self.vdd)
        if self.delay0 is not None:
            if set(self.delay0) != set(BANDS):
                raise ModelError(f"cell 0 tables for bands {sorted(self.delay0)}, 0..3 needed")
            for b in BANDS:
                d = np.asarray(self.delay0[b], dtype=float)
                self.delay0[b] = d
                if d.shape != v.shape or not np.all(np.isfinite(d)) or np.any(d <= 0):
                    raise ModelError(f"band {b}: cell 0's table is not positive and finite on vgrid")
        if self.step_kernels is not None:
            if self.delay0 is None:
                raise ModelError("step kernels need cell 0's table (delay0)")
            self.step_kernels = check_kernels(self.step_kernels)
        if set(self.delay) != set(BANDS):
            raise ModelError(f"delay tables for bands {sorted(self.delay)}, 0..3 needed")
        for b in BANDS:
            d = np.asarray(self.delay[b], dtype=float)
            self.delay[b] = d
            if d.shape != v.shape or not np.all(np.isfinite(d)) or np.any(d <= 0):
                raise ModelError(f"band {b}: delay table is not positive and finite on vgrid")
            if np.any(np.diff(d) >= 0):
                raise ModelError(f"band {b}: delay does not fall monotonically with VCTRL")
        allowed = {(c, k) for c in (0, 1) for k in CODES}
        keys = set(self.iup)
        if not keys:
            raise ModelError("no pump tables")
        if not keys <= allowed:
            raise ModelError(f"pump tables for (comp, code) {sorted(keys - allowed)[:4]}: "
                             "comp is 0 or 1, code 0..7")
        if set(self.idn) != keys:
            odd = sorted(keys ^ set(self.idn))
            raise ModelError(f"iup and idn are not measured for the same (comp, code): {odd[:4]}")
        if not any(c == 1 for c, _ in keys):
            raise ModelError("no pump table with COMP = 1 (the logic's reset value)")
        for name in ("iup", "idn"):
            tab = getattr(self, name)
            for key in sorted(keys):
                i = np.asarray(tab[key], dtype=float)
                tab[key] = i
                if i.shape != v.shape or not np.all(np.isfinite(i)):
                    raise ModelError(f"{name}{key}: not finite on vgrid")
                win = (v >= VCTRL_LO - 1e-9) & (v <= VCTRL_HI + 1e-9)
                if np.any(i[win] <= 0):
                    raise ModelError(f"{name}{key}: not positive in the window")

    def to_json(self, path) -> None:
        doc = {
            "format": "odtap-blocks-1",
            "corner": self.corner, "vdd": self.vdd, "vgrid": self.vgrid.tolist(),
            "delay": {str(b): self.delay[b].tolist() for b in BANDS},
            "iup": {f"{c},{k}": self.iup[(c, k)].tolist() for c, k in sorted(self.iup)},
            "idn": {f"{c},{k}": self.idn[(c, k)].tolist() for c, k in sorted(self.idn)},
            "t_rst": self.t_rst, "c_loop": self.c_loop, "v_reset": self.v_reset,
            "bias_tau": self.bias_tau, "vwin": self.vwin, "meta": self.meta,
        }
        if self.delay0 is not None:
            doc["delay0"] = {str(b): self.delay0[b].tolist() for b in BANDS}
        if self.step_kernels is not None:
            doc["step_kernels"] = self.step_kernels
        if self.c_vctrl is not None:
            doc["c_vctrl"] = self.c_vctrl.tolist()
        Path(path).write_text(json.dumps(doc, indent=1) + "\n")

    @classmethod
    def from_dict(cls, doc: dict) -> "Blocks":
        if not isinstance(doc, dict) or doc.get("format") != "odtap-blocks-1":
            raise ModelError("not an odtap-blocks-1 record")
        try:
            return cls(
                corner=str(doc["corner"]), vdd=doc["vdd"], vgrid=np.asarray(doc["vgrid"], float),
                delay={int(b): np.asarray(d, float) for b, d in doc["delay"].items()},
                iup={_key(s): np.asarray(i, float) for s, i in doc["iup"].items()},
                idn={_key(s): np.asarray(i, float) for s, i in doc["idn"].items()},
                t_rst=doc["t_rst"], c_loop=doc["c_loop"], v_reset=doc["v_reset"],
                meta=dict(doc.get("meta", {})), bias_tau=doc.get("bias_tau"), vwin=doc.get("vwin"),
                c_vctrl=None if doc.get("c_vctrl") is None else np.asarray(doc["c_vctrl"], float),
                delay0=None if doc.get("delay0") is None else
                {int(b): np.asarray(d, float) for b, d in doc["delay0"].items()},
                step_kernels=doc.get("step_kernels"))
        except (KeyError, TypeError, ValueError) as exc:
            if isinstance(exc, ModelError):
                raise
            raise ModelError(f"blocks record: {exc!r}") from exc

    @classmethod
    def from_json(cls, path) -> "Blocks":
        p = Path(path)
        try:
            doc = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise ModelError(f"{p}: {exc}") from exc
        return cls.from_dict(doc)

    def held_window(self) -> tuple[float, float]:
        """(lo, hi): the VCTRL range of the lock points that the loop can hold with the logic's
        window check. VCTRL comes down from VRST's level, so HI clears at hi_fall and LO sets at
        lo_fall; the pump's window VCTRL_LO..VCTRL_HI bounds it too. Raises without thresholds."""
        if self.vwin is None:
            raise ModelError("the record has no window detector thresholds (vwin): measure them "
                             "with the model bench")
        return max(VCTRL_LO, self.vwin["lo_fall"]), min(VCTRL_HI, self.vwin["hi_fall"])

    # --- interpolated look-ups (clamped at the table's ends; clamp reported by the caller)
    def _line(self, band: int) -> PchipInterpolator:
        cache = self.__dict__.setdefault("_lines", {})
        if band not in cache:
            if band not in self.delay:
                raise ModelError(f"no band {band}")
            cache[band] = PchipInterpolator(self.vgrid, self.delay[band], extrapolate=False)
        return cache[band]

    def inside(self, v: float) -> bool:
        return bool(self.vgrid[0] <= v <= self.vgrid[-1])

    def line_delay(self, band: int, v: float) -> float:
        vc = min(max(v, self.vgrid[0]), self.vgrid[-1])
        return float(self._line(band)(vc))

    def cell0_delay(self, band: int, v: float) -> float:
        """Cell 0's delay (REF -> P0) at v, clamped to the table; raises without the table."""
        if self.delay0 is None:
            raise ModelError("the record has no cell 0 table (delay0)")
        cache = self.__dict__.setdefault("_cell0", {})
        if band not in cache:
            cache[band] = PchipInterpolator(self.vgrid, self.delay0[band], extrapolate=False)
        vc = min(max(v, self.vgrid[0]), self.vgrid[-1])
        return float(cache[band](vc))

    def line_gain(self, band: int, v: float) -> float:
        """dD/dV (s/V, negative) at v, clamped to the table."""
        vc = min(max(v, self.vgrid[0]), self.vgrid[-1])
        return float(self._line(band).derivative()(vc))

    def capacitance(self, v: float) -> float:
        """The loop capacitance on VCTRL at v (F): c_vctrl interpolated (clamped at the grid's
        ends), or c_loop when the record has no c_vctrl."""
        if self.c_vctrl is None:
            return self.c_loop
        return float(np.interp(v, self.vgrid, self.c_vctrl))

    def codes(self, comp: int) -> tuple[int, ...]:
        """The trim codes whose pump tables were measured at this COMP (ascending)."""
        return tuple(sorted(k for c, k in self.iup if c == int(comp)))

    def currents(self, comp: int, trim: int, v: float) -> tuple[float, float]:
        key = (int(comp), int(trim))
        if key not in self.iup:
            raise ModelError(f"no pump table for COMP = {comp}, trim code {trim}: the record holds "
                             f"codes {list(self.codes(comp))} at COMP = {comp} (the model bench measures "
                             "the codes of the logic's reset table unless MODEL_BENCH_ALL_CODES=1)")
        return (float(np.interp(v, self.vgrid, self.iup[key])),
                float(np.interp(v, self.vgrid, self.idn[key])))


VWIN_KEYS = ("lo_fall", "lo_rise", "hi_fall", "hi_rise")


def check_vwin(vwin, vdd: float) -> dict[str, float]:
    """The window detector's thresholds as floats, or ModelError: every key of VWIN_KEYS, finite,
    0 < lo_fall < lo_rise < hi_fall < hi_rise < vdd (positive hysteresis on both comparators, LO's
    window under HI's)."""
    if not isinstance(vwin, dict) or set(vwin) != set(VWIN_KEYS):
        raise ModelError(f"vwin must hold exactly {', '.join(VWIN_KEYS)}")
    out = {}
    for k in VWIN_KEYS:
        x = vwin[k]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ModelError(f"vwin {k} = {x!r} is not a voltage")
        out[k] = float(x)
    seq = [out[k] for k in VWIN_KEYS]
    if not (0 < seq[0] < seq[1] < seq[2] < seq[3] < vdd):
        raise ModelError("vwin thresholds are not 0 < lo_fall < lo_rise < hi_fall < hi_rise < vdd: "
                         + ", ".join(f"{k} {out[k]:.4f}" for k in VWIN_KEYS))
    return out


KERNEL_KEYS = ("line", "cell0", "pattern", "pattern_step", "pump_share", "pump_tau")


def check_kernels(k) -> dict:
    """The step kernels as plain floats, or ModelError. line and cell0: the per-edge kernels h[k]
    and h0[k] (increments of the share of the final change that edge k after a VCTRL step takes,
    k = 0..; at least one tap, the sum within 0.1 of 1: the edges after the last tap take the
    rest); pattern: the pattern term p[k] of the comparisons from a reference step's own on, s
    (at most 8, each under 100 ps); pattern_step: the step it was measured for, s; pump_share: the
    share of a pump pulse's charge that reaches VCTRL in the pulse (0.05 to 1.5); pump_tau: the
    time constant of the rest, s (0 to 50 ns). Other keys (band, trim, vctrl, dv: where they
    were measured) are kept as they are."""
    if not isinstance(k, dict) or any(x not in k for x in KERNEL_KEYS):
        raise ModelError(f"step kernels must hold {', '.join(KERNEL_KEYS)}")
    out = dict(k)

    def floats(name, lo, hi, n_max):
        x = k[name]
        if not isinstance(x, (list, tuple)) or not 1 <= len(x) <= n_max:
            raise ModelError(f"step kernel {name}: a list of 1 to {n_max} numbers needed")
        v = []
        for y in x:
            if isinstance(y, bool) or not isinstance(y, (int, float)) or not math.isfinite(y) or not lo <= y <= hi:
                raise ModelError(f"step kernel {name}: {y!r} is not a number in {lo}..{hi}")
            v.append(float(y))
        return v
    for name in ("line", "cell0"):
        out[name] = floats(name, -1.0, 2.0, 16)
        if abs(sum(out[name]) - 1) > 0.1:
            raise ModelError(f"step kernel {name}: its taps sum to {sum(out[name]):.4f}, not 1 within 0.1")
    out["pattern"] = floats("pattern", -100e-12, 100e-12, 8)
    for name, lo, hi in (("pattern_step", 1e-12, 2e-9), ("pump_share", 0.05, 1.5), ("pump_tau", 0.0, 50e-9)):
        x = k[name]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or not lo <= x <= hi:
            raise ModelError(f"step kernel {name} = {x!r} is not in {lo}..{hi}")
        out[name] = float(x)
    return out


def _key(s: str) -> tuple[int, int]:
    c, k = s.split(",")
    return int(c), int(k)


# ---------------------------------------------------------------------------------------------
@dataclass
class Controls:
    band: int = 0        # B1:B0
    trim: int = 4        # TRIM2:0
    comp: int = 1        # COMP
    vrst: int = 0        # VRST
    pfd_en: int = 1      # PFDEN


@dataclass
class Cycle:
    samples: int          # odtap_tapsamp's Q3:0 (Q3 the MSB) sampled at this cycle's P0 edge
    phase_error: float    # t(P8) - t(next P0) at the detector, s (positive: the line is too slow)
    vctrl: float          # V, after this cycle's pump charge
    delay: float          # line delay this cycle, s
    win: int | None = None   # the window detector's {HI, LO} (HI << 1 | LO) at this cycle's
    #                          VCTRL; None when the Blocks have no thresholds


def tap_code(delay: float, t_ref: float) -> int:
    """Q3:0 (Q3 the MSB) that odtap_tapsamp samples on P0's rising edge for line delay `delay`."""
    if not (delay > 0 and t_ref > 0):
        raise ModelError("tap_code needs a positive delay and period")
    code = 0
    for i, k in enumerate(TAP_K):
        # the phase of tap Pk in the reference period, in (0, T]: a tap exactly one period late is
        # at T (high half, about to fall), not 0
        ph = math.fmod(k * delay / 8, t_ref)
        if ph <= 1e-15 * t_ref:
            ph = t_ref
        if t_ref / 2 < ph <= t_ref:
            code |= 1 << i
    return code


def pulse_widths(e: float, t_rst: float, t_ref: float) -> tuple[float, float, bool]:
    """UP and DN widths for phase error e; saturated at |e| = T - t_rst (True when saturated)."""
    lim = t_ref - t_rst
    sat = abs(e) >= lim
    es = max(-lim, min(lim, e))
    return t_rst + max(es, 0.0), t_rst + max(-es, 0.0), sat


class Loop:
    """The loop, one reference cycle per step(); VCTRL is the state, the detector's pairing k the
    memory of the phase-frequency detector (see the module's docstring).

    bias_tau (s): the time constant of the line's bias node (see "The line's bias lag" in the
    module's docstring); None takes the Blocks' own (blocks.bias_tau, None in a record from
    before it was measured). 0 or None there: the line's delay follows VCTRL at once (no lag);
    a positive value adds the bias as a second state and times each edge cell by cell."""

    CELLS = 8                           # cells from P0 to P8, each D_band(V) / 8

    def __init__(self, blocks: Blocks, t_ref: float, vctrl: float | None = None,
                 bias_tau: float | None = None, parts=None):
        if not t_ref > 0:
            raise ModelError("t_ref must be positive")
        if bias_tau is not None and not (math.isfinite(bias_tau) and bias_tau >= 0):
            raise ModelError(f"bias_tau = {bias_tau!r} is not a time constant")
        self.blocks = blocks
        self.t_ref = float(t_ref)
        self.vctrl = float(blocks.v_reset if vctrl is None else vctrl)
        if bias_tau is None:
            bias_tau = blocks.bias_tau
        self.bias_tau = float(bias_tau) if bias_tau else 0.0
        # the step kernels ("The first cycles after a reference step"): parts None takes every
        # part of a record that has them, () none (the model above)
        kern = blocks.step_kernels
        if parts is None:
            parts = KERNEL_PARTS if kern is not None else ()
        self.parts = frozenset(parts)
        if not self.parts <= set(KERNEL_PARTS):
            raise ModelError(f"kernel parts {sorted(self.parts)}: only {', '.join(KERNEL_PARTS)}")
        if self.parts and kern is None:
            raise ModelError("the record has no step kernels (step_kernels)")
        self.kern = kern
        if self.parts:
            self.bias_tau = 0.0         # the line kernel replaces the bias lag
            self._h = kern["line"] if "line" in self.parts else [1.0]
            self._h0 = kern["cell0"] if "line" in self.parts else [1.0]
            self._H = np.cumsum(self._h)
            self._H0 = np.cumsum(self._h0)
        self.kv = self.vctrl            # the VCTRL that the line kernel has been stepped to
        self.kband: int | None = None   # the band of the kernel's history (None: not started)
        self.hist: list[tuple[float, float]] = []   # (dDtot, dd0) of past steps, latest first
        self.dtot = self.d0_next = self.d0_prev = 0.0
        self.q_due = 0.0                # the pump's charge still due on VCTRL, C
        self.late_prev = 0.0            # the late charge delivered over the last cycle, as V
        self.pattern_due: list[float] = []
        self.vbias = self.vctrl         # the bias (in VCTRL's volts) at the last P0 edge: settled
        self.flight: tuple[int, float] | None = None   # (band, delay) of the edge launched then
        self.k: int | None = None       # detector pairing; None while PFDEN = 0
        self.ref_shift = 0.0            # pending delay step of REF's edges (see phase_step)
        self.clamped = 0                # cycles in which VCTRL lay outside the measured tables
        self.saturated = 0              # cycles in which the detector saturated (cycle slip)
        self.n = 0
        # the window detector's two states: at the start, set only outside the thresholds that
        # bound the accepted window (inside a comparator's hysteresis band it starts clear)
        self.win_lo = self.win_hi = None
        if blocks.vwin is not None:
            self.win_lo = int(self.vctrl < blocks.vwin["lo_fall"])
            self.win_hi = int(self.vctrl > blocks.vwin["hi_rise"])

    def window_update(self) -> int | None:
        """The window detector's comparators at the present VCTRL (each holds its state inside
        its hysteresis band); returns HI << 1 | LO, or None without thresholds."""
        w = self.blocks.vwin
        if w is None:
            return None
        v = self.vctrl
        self.win_lo = int(v <= w["lo_rise"]) if self.win_lo else int(v < w["lo_fall"])
        self.win_hi = int(v >= w["hi_fall"]) if self.win_hi else int(v > w["hi_rise"])
        return self.win_hi << 1 | self.win_lo

    def phase_step(self, step: float) -> None:
        """Delay REF's edges by `step` seconds from the next cycle on (a reference phase step).

        The P0 edge of the next cycle comes `step` later while the P8 edge compared with it was
        launched before the step, so that one comparison sees e - step; later edges cross the line
        after the step and see no extra error (a DLL has no memory of the reference's phase)."""
        self.ref_shift += float(step)
        if "pattern" in self.parts:
            ps = self.kern["pattern_step"]
            if abs(step - ps) > 1e-12:
                raise ModelError(f"the pattern term was measured for a step of {ps * 1e12:.1f} ps, "
                                 f"not {step * 1e12:.1f} ps")
            self.pattern_due = list(self.kern["pattern"])

    def dtot_static(self, band: int, v: float) -> float:
        """REF -> P8 at a steady VCTRL v: cell 0 and the eight cells."""
        return self.blocks.cell0_delay(band, v) + self.blocks.line_delay(band, v)

    def kernel_start(self, band: int, v: float) -> None:
        """The line at rest at VCTRL v in `band` (the start, and a band change: the kernel's
        history is of one band's delays)."""
        self.kband, self.kv, self.hist = band, v, []
        self.dtot = self.dtot_static(band, v)
        self.d0_next = self.d0_prev = self.blocks.cell0_delay(band, v)

    def kernel_advance(self, band: int, u: float) -> None:
        """The line kernel's VCTRL steps by u at this P0 edge: the edge launched now and the next
        edge's cell 0 from the sums of the kernels over the past steps."""
        b = self.blocks
        kv = self.kv + u
        dt = self.dtot_static(band, kv) - self.dtot_static(band, self.kv)
        d0 = b.cell0_delay(band, kv) - b.cell0_delay(band, self.kv)
        self.kv = kv
        self.hist.insert(0, (dt, d0))
        del self.hist[max(len(self._H), len(self._H0)):]
        self.d0_prev = self.d0_next
        # Dtot[n] = Dtot_s(kv) - sum_j (1 - H[j]) dDtot[n - j]; d0[n + 1] likewise with H0[j + 1]
        self.dtot = self.dtot_static(band, kv) - sum(
            (1 - self._H[j]) * x[0] for j, x in enumerate(self.hist) if j < len(self._H))
        self.d0_next = b.cell0_delay(band, kv) - sum(
            (1 - self._H0[j + 1]) * x[1] for j, x in enumerate(self.hist) if j + 1 < len(self._H0))

    def edge_delay(self, band: int, b0: float, v: float) -> float:
        """The delay P0 -> P8 of an edge launched when the bias is at b0 and VCTRL at v (held):
        the sum of its cells' delays, each D_band / 8 at the bias b(s) = v + (b0 - v) exp(-s / tau)
        at the middle of its crossing, s from the launch (found by fixed-point iteration)."""
        tau = self.bias_tau
        if tau <= 0 or abs(b0 - v) < 1e-9:
            return self.blocks.line_delay(band, v)
        line, lo, hi = self.blocks._line(band), self.blocks.vgrid[0], self.blocks.vgrid[-1]
        n = self.CELLS
        d = np.full(n, float(line(min(max(v, lo), hi))) / n)
        for _ in range(4):
            mid = np.cumsum(d) - d / 2
            bias = np.clip(v + (b0 - v) * np.exp(-mid / tau), lo, hi)
            d = line(bias) / n
        return float(d.sum())

    def step(self, ctl: Controls) -> Cycle:
        b, T = self.blocks, self.t_ref
        if ctl.band not in BANDS:
            raise ModelError(f"band {ctl.band} is not 0..3")
        v = self.vctrl
        if not b.inside(v):
            self.clamped += 1
        if self.parts:
            return self._step_kernels(ctl, v)
        if self.bias_tau > 0:
            # the bias relaxes towards VCTRL (held since the last pump pulse) from the last P0
            # edge to this one, T (plus a pending reference step) later
            if self.n > 0:
                self.vbias = v + (self.vbias - v) * math.exp(-(T + self.ref_shift) / self.bias_tau)
            # the edge that P8 delivers now was launched at the last P0 edge (its delay then)
            D = (self.flight[1] if self.flight is not None and self.flight[0] == ctl.band
                 else self.edge_delay(ctl.band, self.vbias, v))
        else:
            D = b.line_delay(ctl.band, v)
        samples = tap_code(D, T)
        q = 0.0
        if ctl.pfd_en:
            if self.k is None:
                if self.n == 0:
                    # a run that starts with the detector on (a preset start, as the loop bench
                    # does): the nearest P0 edge
                    self.k = max(1, round(D / T))
                else:
                    # PFDEN released so that P8's edge comes first: the P0 edge after it
                    self.k = max(1, math.ceil(D / T - 1e-12))
            e = D - self.k * T - self.ref_shift
            w_up, w_dn, sat = pulse_widths(e, b.t_rst, T)
            iup, idn = b.currents(ctl.comp, ctl.trim, v)
            q = iup * w_up - idn * w_dn
            if sat:
                self.saturated += 1
                self.k = max(0, self.k + (1 if e > 0 else -1))
        else:
            self.k = None
            e = D - max(1, round(D / T)) * T - self.ref_shift
        self.ref_shift = 0.0
        v = v + q / b.capacitance(v)
        if ctl.vrst:
            v = b.v_reset
        self.vctrl = min(max(v, 0.0), b.vdd)
        if self.bias_tau > 0:
            # the edge launched at this P0 edge, with the pump's charge of this comparison
            self.flight = (ctl.band, self.edge_delay(ctl.band, self.vbias, self.vctrl))
        self.n += 1
        win = self.window_update()
        return Cycle(samples=samples, phase_error=e, vctrl=self.vctrl, delay=D, win=win)


    def _step_kernels(self, ctl: Controls, v: float) -> Cycle:
        """step() with the step kernels (the module's docstring, "The first cycles after a
        reference step")."""
        b, T = self.blocks, self.t_ref
        if self.kband != ctl.band:
            self.kernel_start(ctl.band, v)
        D = self.dtot - self.d0_prev            # P0 -> P8 of the edge that P8 delivers now
        samples = tap_code(D, T)
        pat = self.pattern_due.pop(0) if self.pattern_due else 0.0
        q = 0.0
        if ctl.pfd_en:
            if self.k is None:
                self.k = max(1, round(D / T)) if self.n == 0 else max(1, math.ceil(D / T - 1e-12))
            e = self.dtot - self.d0_next - self.k * T - self.ref_shift + pat
            w_up, w_dn, sat = pulse_widths(e, b.t_rst, T)
            iup, idn = b.currents(ctl.comp, ctl.trim, v)
            q = iup * w_up - idn * w_dn
            if sat:
                self.saturated += 1
                self.k = max(0, self.k + (1 if e > 0 else -1))
        else:
            self.k = None
            e = self.dtot - self.d0_next - max(1, round(D / T)) * T - self.ref_shift + pat
        self.ref_shift = 0.0
        c = b.capacitance(v)
        if "pump" in self.parts:
            # a share of the charge in the pulse; the rest due on VCTRL, delivered as
            # q_due exp(-t / tau) from the pulse on: L over the coming cycle
            share, tau = self.kern["pump_share"], self.kern["pump_tau"]
            beta = math.exp(-T / tau) if tau > 0 else 0.0
            phi = (tau / T - beta / (1 - beta)) if tau > 0 else 0.0
            self.q_due += (1 - share) * q
            late = self.q_due * (1 - beta)
            self.q_due -= late
            dv = share * q / c
            v_new = v + dv + late / c
            # the line kernel takes the late charge as a step at this P0 edge (1 - phi of it) and
            # at the next (phi, the mean time of its arrival in the cycle as a share of T)
            u = dv + (1 - phi) * late / c + phi * self.late_prev
            self.late_prev = late / c
        else:
            v_new = v + q / c
            u = q / c
        if ctl.vrst:
            v_new = b.v_reset
            self.q_due = self.late_prev = 0.0
            u = v_new - self.kv
        vc = min(max(v_new, 0.0), b.vdd)
        u += vc - v_new
        self.vctrl = vc
        self.kernel_advance(ctl.band, u)
        self.n += 1
        win = self.window_update()
        return Cycle(samples=samples, phase_error=e, vctrl=self.vctrl, delay=D, win=win)


KERNEL_PARTS = ("line", "pattern", "pump")


# ---------------------------------------------------------------------------------------------
def static_error(iup: float, idn: float, t_rst: float) -> float:
    """Phase error e at which the pump's net charge is zero (positive: P8 late)."""
    if iup <= 0 or idn <= 0:
        raise ModelError("pump currents must be positive")
    if idn >= iup:
        return t_rst * (idn - iup) / iup
    return t_rst * (idn - iup) / idn


def lock_point(blocks: Blocks, band: int, t_ref: float, comp: int, trim: int,
               lo: float = VCTRL_LO, hi: float = VCTRL_HI) -> tuple[float, float] | None:
    """(VCTRL, static phase error) where the band locks to one period t_ref inside lo..hi, or None
    when the band does not reach it there. The error makes D = T + e, solved by bisection."""
    def f(v):
        iu, idn = blocks.currents(comp, trim, v)
        return blocks.line_delay(band, v) - t_ref - static_error(iu, idn, blocks.t_rst)
    a, c = lo, hi
    fa, fc = f(a), f(c)
    if fa < 0 or fc > 0:
        return None
    for _ in range(80):
        m = 0.5 * (a + c)
        if f(m) > 0:
            a = m
        else:
            c = m
    v = 0.5 * (a + c)
    iu, idn = blocks.currents(comp, trim, v)
    return v, static_error(iu, idn, blocks.t_rst)


def closed_spe(blocks: Blocks, band: int, t_ref: float, comp: int, trim: int,
               cycles: int = 600, last: int = 20) -> tuple[float, float, int]:
    """The model's static phase error at the band's lock point: the mean of the last `last` of
    `cycles` cycles closed from 10 mV off the lock point, with the closed-form value beside it and
    the run's clamped cycles: (spe, formula, clamped). ModelError when the band does not lock t_ref
    in the window or the run does not settle (its last cycles over 0.1 ps peak to peak)."""
    lp = lock_point(blocks, band, t_ref, comp, trim)
    if lp is None:
        raise ModelError(f"band {band} does not reach {t_ref * 1e9:.2f} ns in the window")
    loop = Loop(blocks, t_ref, vctrl=lp[0] + 0.01)
    ctl = Controls(band=band, trim=trim, comp=comp)
    errs = np.array([loop.step(ctl).phase_error for _ in range(int(cycles))][-int(last):])
    if np.ptp(errs) > 0.1e-12:
        raise ModelError(f"the model does not settle at band {band}, comp {comp} (pp {np.ptp(errs):.3g} s)")
    return float(errs.mean()), lp[1], loop.clamped


def loop_gain(blocks: Blocks, band: int, v: float, comp: int, trim: int) -> float:
    """g = dq/de * |dD/dV| / C(v) at VCTRL v (dq/de = Iup at lock): the error falls to 1 - g a cycle."""
    iu, _ = blocks.currents(comp, trim, v)
    return iu * abs(blocks.line_gain(band, v)) / blocks.capacitance(v)


def bandwidth(g: float, t_ref: float) -> float:
    """f_bw = -ln(1 - g) / (2 pi T), Hz; raises for g outside (0, 1)."""
    if not 0 < g < 1:
        raise ModelError(f"loop gain g = {g:.4g} a cycle: not a stable first-order loop (0 < g < 1)")
    return -math.log(1 - g) / (2 * math.pi * t_ref)


def band_trims(rtl: Path | str | None = None) -> dict[int, int]:
    """The per-band trim codes that the logic's registers reset to, read from the RTL.

    Reads either `localparam logic [2:0] TRIM_RESET [4] = '{3'dA, 3'dB, 3'dC, 3'dD};` (band 0
    first) or four `localparam logic [2:0] TRIM_RESET_B<b> = 3'dN;` lines. Raises when the file
    exists and the line is absent or unreadable; while the file does not exist, returns
    TRIM_RESET_UNTIL_RTL.
    """
    path = Path(rtl) if rtl is not None else RTL
    if not path.exists():
        if rtl is not None:
            raise ModelError(f"{path} does not exist")
        return dict(TRIM_RESET_UNTIL_RTL)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = re.search(r"localparam\s+(?:logic\s*)?\[\s*2\s*:\s*0\s*\]\s*TRIM_RESET\s*\[\s*(?:4|0\s*:\s*3)\s*\]"
                  r"\s*=\s*'\{([^}]*)\}\s*;", text)
    if m:
        vals = [_sv_int(x) for x in m.group(1).split(",")]
        if len(vals) != 4:
            raise ModelError(f"{path}: TRIM_RESET has {len(vals)} entries, 4 needed")
        return {b: vals[b] for b in BANDS}
    out = {}
    for b in BANDS:
        mb = re.search(rf"localparam\s+(?:logic\s*)?\[\s*2\s*:\s*0\s*\]\s*TRIM_RESET_B{b}\s*=\s*([^;]+);", text)
        if not mb:
            raise ModelError(f"{path}: no TRIM_RESET localparam line (the trim table) for band {b}")
        out[b] = _sv_int(mb.group(1))
    return out


def _sv_int(s: str) -> int:
    s = s.strip().replace("_", "")
    m = re.fullmatch(r"(?:\d+)?'([dDhHbBoO])([0-9a-fA-F]+)|(\d+)", s)
    if not m:
        raise ModelError(f"trim value {s!r} is not a SystemVerilog number")
    if m.group(3):
        v = int(m.group(3))
    else:
        v = int(m.group(2), {"d": 10, "h": 16, "b": 2, "o": 8}[m.group(1).lower()])
    if v not in CODES:
        raise ModelError(f"trim value {v} is not 0..7")
    return v


# ---------------------------------------------------------------------------------------------
class Sequencer:
    """A small Python start-up sequencer for model-only runs (not the logic, which is RTL).

    Holds VRST = 1 and PFDEN = 0 for `reset_cycles`, sets `band`, releases VRST, then PFDEN one
    cycle later; then runs closed. It reports lock (locked_at) the first cycle after which the tap
    code has been 12 (one period) and |e| under `lock_err` for `lock_count` cycles in a row."""

    def __init__(self, band: int, trim: int, comp: int = 1, reset_cycles: int = 16,
                 lock_count: int = 32, lock_err: float = 20e-12):
        self.band, self.trim, self.comp = band, trim, comp
        self.reset_cycles, self.lock_count, self.lock_err = reset_cycles, lock_count, lock_err
        self.run = 0
        self.locked_at: int | None = None

    def __call__(self, n: int, last: Cycle | None) -> Controls:
        if last is not None and n > self.reset_cycles + 1:
            good = last.samples == 12 and abs(last.phase_error) < self.lock_err
            self.run = self.run + 1 if good else 0
            if self.locked_at is None and self.run >= self.lock_count:
                self.locked_at = n
        if n < self.reset_cycles:
            return Controls(band=self.band, trim=self.trim, comp=self.comp, vrst=1, pfd_en=0)
        if n == self.reset_cycles:
            return Controls(band=self.band, trim=self.trim, comp=self.comp, vrst=0, pfd_en=0)
        return Controls(band=self.band, trim=self.trim, comp=self.comp, vrst=0, pfd_en=1)


def run_startup(blocks: Blocks, t_ref: float, controller, n_cycles: int,
                vctrl: float | None = None) -> tuple[list[Cycle], Loop]:
    """Model-only run from reset: controller(n, last_cycle) -> Controls each reference cycle."""
    loop = Loop(blocks, t_ref, vctrl)
    out: list[Cycle] = []
    last = None
    for n in range(int(n_cycles)):
        last = loop.step(controller(n, last))
        out.append(last)
    return out, loop


def step_response(blocks: Blocks, band: int, trim: int, t_ref: float, step: float, n: int,
                  vctrl: float | None = None, comp: int = 1, **loop_kw) -> np.ndarray:
    """The model's phase-error response to a reference delay step of `step` seconds: the run with
    the step minus the same run without it, n cycles from the step's own cycle (index 0) on.
    Both runs start at `vctrl` (the band's lock point when None), settled, with the detector
    paired to the next P0 edge (k = 1); loop_kw go to Loop."""
    if vctrl is None:
        lp = lock_point(blocks, band, t_ref, comp, trim)
        if lp is None:
            raise ModelError(f"band {band} does not lock {t_ref * 1e9:.3f} ns in the window")
        vctrl = lp[0]
    ctl = Controls(band=band, trim=trim, comp=comp)

    def run(s: float) -> np.ndarray:
        loop = Loop(blocks, t_ref, vctrl=vctrl, **loop_kw)
        loop.k = 1
        out = []
        for i in range(int(n)):
            if i == 0 and s:
                loop.phase_step(s)
            out.append(loop.step(ctl).phase_error)
        return np.array(out)
    return run(step) - run(0.0)


# ---------------------------------------------------------------------------------------------
# The agreement's figures (the model against the transistor loop on a reference phase step)
def decay_per_cycle(err: np.ndarray, floor: float) -> float:
    """Decay factor a per cycle of a response err[n] ~ A a^n, by a least-squares fit of ln|err|
    over the samples whose magnitude exceeds `floor` (from the first one on, while they keep the
    first one's sign). Raises when fewer than 3 samples qualify or the fit does not decay."""
    err = np.asarray(err, dtype=float)
    if err.size < 3 or not np.all(np.isfinite(err)):
        raise ModelError("decay fit needs at least 3 finite samples")
    s = np.sign(err[0])
    n = 0
    while n < err.size and np.sign(err[n]) == s and abs(err[n]) > floor:
        n += 1
    if n < 3:
        raise ModelError(f"only {n} samples above {floor:.3g} with one sign: no decay to fit")
    x = np.arange(n)
    slope, _ = np.polyfit(x, np.log(np.abs(err[:n])), 1)
    a = float(np.exp(slope))
    if not (0 < a < 1 and a ** (n - 1) < 0.9):
        raise ModelError(f"the response does not decay (factor {a:.6f} a cycle over {n} cycles)")
    return a


def decay_window(resp: np.ndarray, floor: float) -> tuple[int, int]:
    """The cycles [i0, i1) of a response's decay: from its largest magnitude on, while it keeps
    that sample's sign and exceeds `floor`. Raises when fewer than 3 cycles qualify."""
    r = np.asarray(resp, dtype=float)
    if r.size == 0 or not np.all(np.isfinite(r)):
        raise ModelError("decay window needs finite samples")
    i0 = int(np.argmax(np.abs(r)))
    s = np.sign(r[i0])
    i1 = i0
    while i1 < r.size and np.sign(r[i1]) == s and abs(r[i1]) > floor:
        i1 += 1
    if i1 - i0 < 3:
        raise ModelError(f"only {i1 - i0} cycles from the peak above {floor:.3g}: no decay to fit")
    return i0, i1


def tau_1e(resp: np.ndarray, t_ref: float) -> float:
    """Time constant of a step response's decay: the time from its largest magnitude to where it
    has fallen to 1/e of it (linear between cycles), in s. For r[n] = A a^n this is -T / ln(a);
    unlike a fit of ln|r| it does not depend on how far into the tail the fit reaches. Raises when
    the response does not fall to 1/e of its peak with the peak's sign."""
    r = np.asarray(resp, dtype=float)
    if r.size < 3 or not np.all(np.isfinite(r)) or not t_ref > 0:
        raise ModelError("tau_1e needs 3 finite samples and a positive period")
    i0 = int(np.argmax(np.abs(r)))
    x = r * np.sign(r[i0])                     # the peak positive
    target = x[i0] / math.e
    for n in range(i0 + 1, r.size):
        if x[n] <= target:
            frac = (x[n - 1] - target) / (x[n - 1] - x[n])
            return (n - 1 + frac - i0) * t_ref
    raise ModelError(f"the response does not fall to 1/e of its peak in {r.size - i0 - 1} cycles")


def tau_from_decay(a: float, t_ref: float) -> float:
    """Time constant of a per-cycle decay factor a: tau = -T / ln(a)."""
    if not 0 < a < 1:
        raise ModelError(f"decay factor {a} is not in (0, 1)")
    return -t_ref / math.log(a)


def response_gap_pct(err_tr: np.ndarray, err_model: np.ndarray) -> float:
    """The largest gap between two step responses from the first cycle after the step on, as a
    share of the transistor response's peak over those cycles, in %.

    Each response starts with the step's own cycle (index 0, where both detectors see the step
    itself); the gap is taken over indices 1 on, and the peak is max |err_tr[1:]|."""
    err_tr, err_model = _responses(err_tr, err_model)
    if err_tr.size < 2:
        raise ModelError("a response needs the step's cycle and at least one cycle after it")
    peak = float(np.max(np.abs(err_tr[1:])))
    if not peak > 0:
        raise ModelError("the transistor response has no peak after the step")
    return 100 * float(np.max(np.abs(err_model[1:] - err_tr[1:]))) / peak


def step_error_pct(tau_tr: float, tau_model: float, err_tr: np.ndarray,
                   err_model: np.ndarray) -> float:
    """The model agreement: the larger of the model's error in the step response's time constant,
    |tau_model / tau_tr - 1|, and the largest gap between the two responses from the first cycle
    after the step on as a share of the transistor response's peak (response_gap_pct), in %.

    A model at half the amplitude scores 50 %, one that answers two cycles late about 100 %
    (tests/test_model.py scores such wrong models, built from the real model, against a right
    one)."""
    if not (tau_tr > 0 and tau_model > 0):
        raise ModelError("time constants must be positive")
    gap = response_gap_pct(err_tr, err_model)
    return max(100 * abs(tau_model / tau_tr - 1), gap)


def step_error_step_share_pct(tau_tr: float, tau_model: float, err_tr: np.ndarray,
                              err_model: np.ndarray, step: float) -> float:
    """The figure's earlier definition, for the reader only: the larger of |tau_model / tau_tr - 1|
    and max |err_model - err_tr| over every cycle from the step's own on, as a share of the step,
    in %. It lets wrong models pass (a model at half the amplitude scores about 5 % at tt), so it
    is no row's figure."""
    err_tr, err_model = _responses(err_tr, err_model)
    if not (tau_tr > 0 and tau_model > 0 and step != 0):
        raise ModelError("time constants must be positive and the step non-zero")
    t_err = abs(tau_model / tau_tr - 1)
    gap = float(np.max(np.abs(err_model - err_tr))) / abs(step)
    return 100 * max(t_err, gap)


# ---------------------------------------------------------------------------------------------
# Lock time: the logic's record (odtap/cosim_lock.py) replayed in the model, and the settling
def replay_lock(blocks: Blocks, t_ref: float, trace: list, comp: int, after: int) -> tuple[np.ndarray, np.ndarray, int]:
    """The model run of the logic's controls from reset release on, as odtap/cosim_lock.py ran it
    (two reference cycles a clk cycle), continued for `after` reference cycles with the controls
    of the trace's last clk cycle (the logic holds its band, trim and detector once locked).

    trace: the cocotb record's rows [n, band, trim, vrst, pfd_en, samples, phase_error, vctrl],
    one a clk cycle, n = 0, 1, 2 ... without a gap (the record decimates a run longer than 8000
    clk cycles, which can't be replayed). comp: the logic's COMP (the record does not hold it).
    Every replayed cycle must give the row's tap samples, phase error and VCTRL, or ModelError is
    raised (the replay is then not the logic's run). Returns the phase error and the tap samples
    of every reference cycle (cycle m ends (m + 1) T after reset release) and the index of the
    first reference cycle after the trace."""
    if not trace:
        raise ModelError("the lock record has no trace to replay")
    loop = Loop(blocks, t_ref)
    errs, samp = [], []
    ctl = None
    for i, row in enumerate(trace):
        n, band, trim, vrst, pfd_en, s, e, v = row
        if int(n) != i:
            raise ModelError(f"the trace's row {i} is clk cycle {n}: a decimated trace can't be replayed")
        ctl = Controls(band=int(band), trim=int(trim), comp=int(comp), vrst=int(vrst), pfd_en=int(pfd_en))
        for _ in range(2):
            c = loop.step(ctl)
            errs.append(c.phase_error)
            samp.append(c.samples)
        if c.samples != int(s) or abs(c.phase_error - float(e)) > 1e-15 or abs(c.vctrl - float(v)) > 1e-12:
            raise ModelError(f"the replay departs from the logic's run at clk cycle {i} "
                             f"(e {c.phase_error:.4e} against {float(e):.4e} s, VCTRL {c.vctrl:.6f} "
                             f"against {float(v):.6f} V)")
    m0 = len(errs)
    for _ in range(int(after)):
        c = loop.step(ctl)
        errs.append(c.phase_error)
        samp.append(c.samples)
    return np.array(errs), np.array(samp, dtype=int), m0


def settle_time(errors: np.ndarray, t_ref: float, tol: float, hold: int) -> float:
    """Time from reset release until the phase error stays within +-tol: the end of the last
    reference cycle whose |error| exceeds tol, (m + 1) T for cycle m (0 when none does). Raises
    when the last `hold` cycles are not all within tol (the run does not show that it stays)."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size <= hold or not np.all(np.isfinite(e)) or not (t_ref > 0 and tol > 0):
        raise ModelError("settle_time needs more finite errors than `hold`, a positive period and tolerance")
    out = np.flatnonzero(np.abs(e) > tol)
    if out.size and out[-1] >= e.size - hold:
        raise ModelError(f"the phase error is not within {tol * 1e12:.3g} ps over the last {hold} cycles "
                         f"({np.max(np.abs(e[-hold:])) * 1e12:.3g} ps)")
    return 0.0 if out.size == 0 else (int(out[-1]) + 1) * t_ref


def _responses(err_tr, err_model) -> tuple[np.ndarray, np.ndarray]:
    err_tr = np.asarray(err_tr, dtype=float)
    err_model = np.asarray(err_model, dtype=float)
    if err_tr.ndim != 1 or err_tr.shape != err_model.shape or err_tr.size == 0:
        raise ModelError("the two responses must have the same, non-zero length")
    if not (np.all(np.isfinite(err_tr)) and np.all(np.isfinite(err_model))):
        raise ModelError("a response is not finite")
    return err_tr, err_model


def lag_weights(blocks: Blocks, band: int, v: float, t_ref: float, bias_tau: float) -> tuple[float, float]:
    """The linearised lag at VCTRL v: (abar, beta). An edge launched as VCTRL steps by dV (the
    bias at rest) moves by dD/dV (1 - abar) dV at once; beta = exp(-T / tau) is what is left of
    the bias's distance from VCTRL one period later. abar = sum over the cells of
    d_j exp(-s_j / tau) / D, s_j the middle of cell j's crossing (cells of D / 8 each)."""
    if not bias_tau > 0:
        return 0.0, 0.0
    n = Loop.CELLS
    s = (np.arange(n) + 0.5) * blocks.line_delay(band, v) / n
    return float(np.mean(np.exp(-s / bias_tau))), math.exp(-t_ref / bias_tau)


def closed_loop_bw(g: float, t_ref: float, abar: float = 0.0, beta: float = 0.0) -> float:
    """-3 dB frequency (Hz) of the linearised loop's transfer from REF's phase phi to the line's
    delay. In units of delay (u[n]: the static delay at V[n] less its lock value; y[n]: the same
    of the bias at P0's edge n): u[n+1] = u[n] - g e[n], e[n] = (1 - abar) u[n] + abar y[n-1]
    - phi[n] (the edge launched at P0's edge n-1), y[n] = u[n] + beta (y[n-1] - u[n]); abar =
    beta = 0 is the first-order loop, whose -3 dB point is about -ln(1 - g) / (2 pi T)
    (bandwidth()). The transfer is 1 at DC with or without the lag. Raises when the loop is
    unstable or the -3 dB point is not found below half the reference rate."""
    if not 0 < g < 2:
        raise ModelError(f"loop gain g = {g:.4g} a cycle is not a loop's")
    A = np.array([[1 - g * (1 - abar), -g * abar], [1 - beta, beta]])
    if np.max(np.abs(np.linalg.eigvals(A))) >= 1:
        raise ModelError("the linearised loop is unstable")
    B = np.array([g, 0.0])
    C = np.array([1 - abar, abar])
    f = np.geomspace(1e3, 0.5 / t_ref, 4000)
    z = np.exp(2j * np.pi * f * t_ref)
    H = np.array([C @ np.linalg.solve(zz * np.eye(2) - A, B) for zz in z])
    m = np.abs(H)
    i = np.flatnonzero(m < 1 / math.sqrt(2))
    if i.size == 0:
        raise ModelError("no -3 dB point below half the reference rate")
    k = i[0]
    # between the two samples around the -3 dB point, linear in log f
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = m[k - 1], m[k]
    return float(math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0)))
