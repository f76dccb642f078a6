#!/usr/bin/env python3
"""The model and agreement benches: block measurements at one corner, then the sampled model.

    python3 benches/model_bench.py model       (signoff bench "model")
    python3 benches/model_bench.py agreement   (signoff bench "agreement")

signoff runs this once per corner from the project's root with SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, options, the kit's standard
cells) and SIGNOFF_NETLIST (the cells' netlists) set. Every deck below includes the header and
the netlist, runs in its own folder under $SIGNOFF_DIR, and at most MODEL_BENCH_JOBS (default 2,
at most 4) ngspice processes run at once, one thread each. Any simulation that fails (non-zero
exit, an error in its log, a missing output) makes the script exit non-zero, as does any figure
that can't be measured.

Block measurements (both modes), at the corner:
  line   one deck per band (B1:B0 = 0..3): the method of benches/line.sp (its netlist, read from
         that file: the line loaded as in the loop, REF through a kit buffer), with VCTRL held at
         VDD (VRST's level) for 13 ns (the edge launched at 8 ns crosses the whole line at VDD),
         ramped down at 30 mV/ns to line.sp's 1.30 V
         start and on at line.sp's 15 mV/ns to 0.22 V, so one ramp covers VRST's VDD down to
         below the window; a DC sweep of VCTRL from 0.2 V to VDD maps the bias nodes back to the
         VCTRL that the cells see. The hop curves and edges come from benches/line_post.py's
         functions (follow, effective_vctrl, hop_curves); D(V) = the sum of cells 1..8, P0 -> P8,
         rising edges. The table is the VCTRL range that every band's every hop was sampled over.
         Maximum time step 12.5 ps (line.sp: 6.25 ps, whose D(V) of band 01 at tt lies within
         0.16 %, 6 ps, of this one over the window); band 0's deck makes the DC map for all.
  pump   two decks (COMP = 1 and 0) of benches/pump.sp's static instance (its netlist up to its
         "dynamic copy" section, read from that file: the pump with its reference as the pump
         bench has it), DC sweeps of VCTRL from 0.3 V to VDD in equal steps of at most 0.1 V
         (monotone cubic between them),
         source current with UP on and sink current with DN on, for every trim code 0..7 (one
         control-language loop; options noopiter and klu: every point of this pump needs gmin
         stepping); below 0.3 V the tables hold the 0.3 V value. A third deck of the
         pump bench's PFD-driven copy alone runs 5 cycles of coincident REF and FB edges at
         COMP = 1: the mean UP and DN width (cycles 2-4, benches/pump_post.py's pulse_widths) is
         the detector's reset time t_rst. (The static sweeps leave the unpowered PFD-driven copy
         out: with it every DC point needed gmin stepping, five times slower.)
  cap    the loop capacitance, measured, not computed from the kit's density: the admittance at
         10 MHz of odtap_core's VCTRL held at 0.85 V (capacitor, line, pump and wire as the loop
         has them; band 01, code 4, COMP = 1, PFDEN = 0, REF low), c_loop = Im(Y) / (2 pi f); the
         capacitor alone beside it (c_cloop), and its size read from $SIGNOFF_NETLIST for the
         reader.
  vreset the operating point of odtap_core with VRST = 1, PFDEN = 0 and VCTRL free: v_reset.
The measured Blocks go to $SIGNOFF_DIR/blocks.json (this run's record).

Model figures (both modes; odtap/model.py; trims per band from odtap.model.band_trims()):
  bw_min_mhz, bw_max_mhz  least and greatest loop bandwidth over every band's lock points for
                          reference periods 5.0 to 6.67 ns (36 periods 0.048 ns apart) that the
                          band reaches inside VCTRL_LO..VCTRL_HI, COMP = 1, with that band's trim
  b<b>_bw_min_mhz, b<b>_bw_max_mhz, b<b>_vlock_lo_v, b<b>_vlock_hi_v, b<b>_trim, b<b>_points
                          each band's range, its lock VCTRLs and how many periods it reaches
  b<b>_trim_fit           for the reader: the trim code whose bandwidth range in that band lies
                          best inside 1.5..5 MHz (largest margin on the log scale)
  spe_comp_ps, spe_fallback_ps   the model's static phase error at the operating band's
                          200 MHz lock point (operating_band: the band that the logic locks there,
                          run against the model; the loop bench's preset), COMP = 1
                          and 0, the band's trim: the mean phase
                          error of the model run closed for 600 cycles from that point (last 20);
                          spe_comp_formula_ps, spe_fallback_formula_ps the closed-form value
  lock_time_us, lock_time_150_us  from reset release to the logic's `locked` flag, band search
                          included, at 200 and 150 MHz: rtl/odtap_ctrl.sv in Icarus with cocotb
                          against the model (odtap/cosim.py, odtap/cosim_lock.py), built in
                          $SIGNOFF_DIR. When the RTL is missing, these two figures are not
                          printed (so their rows fail) and the message says why; when it is there
                          and its build or run fails, or `locked` never rises, the script exits
                          non-zero.
  model_startup_us        for the reader: a model-only start-up with the small Python sequencer
                          of odtap/model.py (the operating band, its trim, 200 MHz): not the logic
  clamped_cycles          cycles of the model runs above that left the measured VCTRL range

Agreement (mode agreement, after the above): benches/loop.sp, the corner's whole transistor loop
(odtap_core), with its parameters set by this script: the band and trim that the logic locks at
loop.sp's reference period (rtl/odtap_ctrl.sv run in cocotb against the model with this run's
blocks, as for lock_time_us; the loop's operating point at this corner, printed as band and trim),
VCTRL preset (vinit) to the model's lock point for that band and trim, a delay step of step_ps = 300 ps on REF's edges from
reference cycle step_cycle on (n_pre cycles, enough by the model's decay for a 20 ps start error
to fall under 0.5 ps, 50..80), and n_post cycles after it (3.5 model time constants, 24..80).
The transistor loop must be settled before the step: its phase error over the 10 cycles before
it varies by under 2 ps peak to peak, or the bench fails.
The loop run's maximum time step is 12.5 ps (loop.sp's is 6.25 ps; the line's delay at 12.5 ps
lies within 0.16 % of its delay at 6.25 ps, see the line decks above), which halves its time.
The model runs the same step from its own lock point (the transistor loop settles at another
VCTRL, by the offset of the line bench's table against the running loop: vctrl_step_v and
vctrl_model_v); each response is the phase error minus its own run without the step
(transistor: the mean of the 10 cycles before the step; model: the same model run without the
step).
  step_error_pct   odtap.model.step_error_pct: the larger of |tau_model / tau_tr - 1| and the
                   largest gap between the two responses from the first cycle after the step on
                   (the step's own cycle, where both detectors see the step, left out) as a
                   share of the transistor response's peak over those cycles, in %
  step_error_old_pct  for the reader: the figure's earlier definition on the same responses
                   (odtap.model.step_error_step_share_pct: the gap over every cycle from the
                   step's own on, as a share of the step), which wrong models passed
  tau_tr_ns, tau_model_ns   time constants of the decay after the step (odtap.model.tau_1e:
                   from each response's peak after the step cycle to where it has fallen to 1/e
                   of the peak; the transistor loop's delay answers a cycle or two late, so its
                   response peaks at the third or fourth cycle, the model's at the first)
  tau_fit_tr_ns, tau_fit_model_ns, decay_tr, decay_model   for the reader: a fit of
                   ln|response| (odtap.model.decay_per_cycle) from the transistor response's peak
                   on while it keeps its sign above the noise floor, the same cycles for both;
                   the transistor's tail falls faster than an exponential, so this figure moves
                   with the floor (50.8 % and 67.2 % at tt on two runs whose responses differ by
                   under 0.2 ps, with floors of 1 ps and 0.3 ps), which is why it is not the
                   row's
  gap_pct          for the reader: the gap part of step_error_pct (odtap.model.response_gap_pct)
  gap_step_pct, tau_err_pct, vctrl_step_v, vctrl_model_v, fit_from_cycle   for the reader
                   (gap_step_pct: the largest gap over every cycle as a share of the step)
The step responses go to $SIGNOFF_DIR/step.json (for scripts/model_plots.py).
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from odtap import measure as ms  # noqa: E402
from odtap import model as md  # noqa: E402
import line_post  # noqa: E402
import pump_post  # noqa: E402

RAMP = 15e6                       # V/s, line.sp's ramp rate, from V_KNEE down
RAMP_FAST = 30e6                  # V/s, from VDD down to V_KNEE (delays of 3 ns or less up there)
V_KNEE = 1.30                     # V, line.sp's start
DC_MAP_LO, DC_MAP_TOP = 0.30, 0.10  # V: the DC sweep's part that maps the bias back to VCTRL
LINE_MAXSTEP = 12.5e-12           # s; line.sp's 6.25 ps gives band 01's D(V) at tt within 0.16 %
                                  # (6 ps) of this over the window, in 0.6 of the time
V_RAMP_END = 0.22                 # V
T_HOLD = 13e-9                    # s, VCTRL held at VDD: the edge launched at 8 ns (line_post.RAMP_T0)
                                  # crosses the whole line at VDD, so the table reaches VRST's level
PUMP_V0, PUMP_DV = 0.30, 0.10     # V, start and largest step of the pump's sweeps
VGRID_STEP = 0.01                 # V, the Blocks grid
T_DEFAULT = 5e-9
PERIODS = np.linspace(5.0e-9, 4 / 600e6, 36)
BW_LO, BW_HI = 1.5e6, 5e6         # the specification's bandwidth window (for b<b>_trim_fit only)
STEP = 300e-12                    # s, the agreement's reference delay step
PRE_ERR, PRE_LEFT = 20e-12, 0.5e-12   # s: start error assumed, and what may be left of it at the step
POST_TAUS = 3.5                   # time constants followed after the step
N_PRE_MIN = 50                    # cycles before the step at least: the transistor loop has a slower
                                  # state than the model's (at ff_cold its error still rose 2.3 ps over
                                  # cycles 19 to 28 of a 29-cycle start; with odtap_vcdl's bias
                                  # decoupling, in band 11, it fell 2.4 ps over cycles 29 to 38 of a
                                  # 39-cycle start, and settled within 0.1 ps from cycle 34 on)
LOOP_MAXSTEP = 12.5e-12           # s, the agreement's loop run (loop.sp: 6.25 ps; see LINE_MAXSTEP)
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------- environment
def env() -> dict:
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        raise BenchError(f"not set: {', '.join(miss)} (run through signoff)")
    e = {k: os.environ[k] for k in need}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(e[k]).is_file():
            raise BenchError(f"{k} = {e[k]} is not a file")
    e["vdd"] = float(e["SIGNOFF_VDD"])
    e["dir"] = Path(e["SIGNOFF_DIR"])
    e["jobs"] = max(1, min(4, int(os.environ.get("MODEL_BENCH_JOBS", "2"))))
    return e


def deck(e: dict, title: str, body: str) -> str:
    return (f"{title}\n.include {e['SIGNOFF_HEADER']}\n.include {e['SIGNOFF_NETLIST']}\n"
            f"{body.strip()}\n.end\n")


def run_decks(e: dict, decks: dict[str, str], outputs: dict[str, list[str]]) -> dict[str, Path]:
    """Run each deck in its own folder under $SIGNOFF_DIR, e['jobs'] at a time; raise on failure."""
    folders = {}
    for name, text in decks.items():
        f = e["dir"] / name
        f.mkdir(parents=True, exist_ok=True)
        for old in f.glob("*.txt"):
            old.unlink()
        (f / ".spiceinit").write_text(SPICEINIT)
        (f / "run.sp").write_text(text)
        folders[name] = f

    def one(name):
        f = folders[name]
        t0 = time.time()
        with open(f / "run.log", "w") as log:
            rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=f, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        return name, rc, time.time() - t0

    failed = []
    with ThreadPoolExecutor(max_workers=e["jobs"]) as pool:
        for name, rc, dt in pool.map(one, list(decks)):
            f = folders[name]
            logtext = (f / "run.log").read_text(errors="replace")
            # ngspice's error lines (the echoed title, "Circuit: ...", may hold the word)
            bad = [ln for ln in logtext.splitlines()
                   if re.search(r"^\s*(error|fatal)\b|\berror:|aborted|timestep too small|singular matrix",
                                ln, re.I) and not ln.startswith("Circuit:")]
            missing = [o for o in outputs.get(name, []) if not (f / o).is_file()]
            print(f"model_bench: deck {name}: exit {rc}, {dt:.0f} s", file=sys.stderr)
            if rc != 0 or bad or missing:
                failed.append(f"{name} (exit {rc}; {bad[:2]}; missing {missing})")
    if failed:
        raise BenchError("simulation failed: " + "; ".join(failed))
    return folders


# ------------------------------------------------------------------------------- decks
def _netlist_of(path: Path, stop: str) -> str:
    """The netlist of a project deck: every line after the title up to `stop` (not included)."""
    lines = path.read_text().splitlines()
    try:
        end = next(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(stop))
    except StopIteration:
        raise BenchError(f"{path.name}: no line starting with {stop!r}") from None
    return "\n".join(lines[1:end])


def line_decks(e: dict) -> tuple[dict, dict, float]:
    vdd = e["vdd"]
    net = _netlist_of(ROOT / "benches" / "line.sp", ".control")
    vc_pat = r"^VC vc 0 pwl\(.*\)$"
    par_pat = r"^\.param bit0=0 bit1=0$"
    if not re.search(vc_pat, net, re.M) or not re.search(par_pat, net, re.M):
        raise BenchError("benches/line.sp: its VC source or band .param line is not where expected")
    t_knee = T_HOLD + (vdd - V_KNEE) / RAMP_FAST
    t_end = t_knee + (V_KNEE - V_RAMP_END) / RAMP
    tstop = t_end   # the ramp's end (V_RAMP_END): the edges launched at the window's bottom still
    #                 cross the whole line (band 11 at ss_hot, with the bias's lag) before the run ends
    net = re.sub(vc_pat, f"VC vc 0 pwl(0 {vdd} {T_HOLD:.4g} {vdd} {t_knee:.6g} {V_KNEE} "
                 f"{t_end:.6g} {V_RAMP_END})", net, flags=re.M)
    decks, outs = {}, {}
    for b in md.BANDS:
        body = re.sub(par_pat, f".param bit0={b & 1} bit1={b >> 1}", net, flags=re.M)
        # the bias nodes' DC map does not depend on the band (the band switches carry no DC
        # current): band 0's deck makes it for all four
        dc = (f"dc vc 0.2 {vdd + 0.005:.4f} 0.01\nwrdata line_dc.txt v(xdut.vbp) v(xdut.vbn)\n"
              "destroy all\n") if b == 0 else ""
        body += f"""
.control
set wr_singlescale
set wr_vecnames
{dc}tran 5p {tstop:.6g} 0 {LINE_MAXSTEP * 1e12:.4g}p
wrdata line_b{b}.txt v(vddl) v(vc) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xdut.vbp) v(xdut.vbn)
.endc
"""
        decks[f"line_b{b}"] = deck(e, f"odtap model bench: line, band {b}, VCTRL ramp from VDD", body)
        outs[f"line_b{b}"] = (["line_dc.txt"] if b == 0 else []) + [f"line_b{b}.txt"]
    return decks, outs, tstop


def _sections(path: Path) -> dict[str, str]:
    """benches/pump.sp's netlist cut at its section markers: 'common' (parameters and supplies),
    'static' (the static instance) and 'dynamic' (the PFD-driven copy)."""
    net = _netlist_of(path, ".control")
    a, b = "* ---- static instance", "* ---- dynamic copy"
    if net.count(a) != 1 or net.count(b) != 1 or net.index(a) > net.index(b):
        raise BenchError(f"{path.name}: its '{a}' and '{b}' sections are not where expected")
    return dict(common=net[:net.index(a)], static=net[net.index(a):net.index(b)],
                dynamic=net[net.index(b):])


def pump_sweep_points(vdd: float) -> tuple[float, float, float]:
    """(start, stop, step) of the static sweeps: PUMP_V0 to VDD in equal steps of at most PUMP_DV."""
    n = math.ceil((vdd - PUMP_V0) / PUMP_DV - 1e-9)
    return PUMP_V0, vdd, (vdd - PUMP_V0) / n


def pump_static_deck(e: dict, comp: int) -> tuple[str, list[str]]:
    """The static instance of benches/pump.sp alone (its PFD-driven copy left out, since an
    unpowered copy slows every DC point), swept over VCTRL at one COMP for every trim code."""
    sec = _sections(ROOT / "benches" / "pump.sp")
    net = sec["common"] + sec["static"]
    for name in ("VCS", "VCOMPS", "VT0S", "VT1S", "VT2S", "VAUP", "VAUPB", "VADN", "VADNB"):
        if not re.search(rf"^{name}\s", net, re.M):
            raise BenchError(f"benches/pump.sp: no source {name} in its static instance")
    v0, v1, dv = pump_sweep_points(e["vdd"])
    # every DC point of this pump needs gmin stepping: noopiter goes to it at once instead of
    # after a failed plain iteration, and KLU solves faster (the same currents to 1e-8, 6 times
    # faster at tt)
    body = net + f"""
.option noopiter klu
.control
set wr_singlescale
set wr_vecnames
let lv = {comp} * $&vddc
alter VCOMPS dc = $&lv
foreach t2 0 1
  foreach t1 0 1
    foreach t0 0 1
      let lv = $t0 * $&vddc
      alter VT0S dc = $&lv
      let lv = $t1 * $&vddc
      alter VT1S dc = $&lv
      let lv = $t2 * $&vddc
      alter VT2S dc = $&lv
      alter VAUP dc = 0
      alter VAUPB dc = $&vddc
      alter VADN dc = $&vddc
      alter VADNB dc = 0
      dc VCS {v0:.4f} {v1 + 1e-4:.4f} {dv:.6f}
      let ip = i(VCS)
      wrdata st_c{comp}_b{{$t2}}{{$t1}}{{$t0}}_up.txt ip
      alter VAUP dc = $&vddc
      alter VAUPB dc = 0
      alter VADN dc = 0
      alter VADNB dc = $&vddc
      dc VCS {v0:.4f} {v1 + 1e-4:.4f} {dv:.6f}
      let ip = i(VCS)
      wrdata st_c{comp}_b{{$t2}}{{$t1}}{{$t0}}_dn.txt ip
    end
  end
end
.endc
"""
    outs = [f"st_c{comp}_b{k >> 2}{(k >> 1) & 1}{k & 1}_{s}.txt" for k in md.CODES for s in ("up", "dn")]
    return deck(e, f"odtap model bench: pump currents over VCTRL, COMP = {comp}, every code", body), outs


def pump_dyn_deck(e: dict) -> tuple[str, list[str]]:
    """The PFD-driven copy of benches/pump.sp alone, 5 cycles of coincident REF and FB edges at
    COMP = 1: its UP and DN widths give the detector's reset time t_rst."""
    sec = _sections(ROOT / "benches" / "pump.sp")
    body = sec["common"] + sec["dynamic"] + f"""
.option noopiter klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {5 * T_DEFAULT:.4g} 0 6.25p
wrdata dyn.txt v(up1) v(dn1)
.endc
"""
    return deck(e, "odtap model bench: the detector's reset time (PFD-driven pump)", body), ["dyn.txt"]


def core_subckt() -> str:
    """odtap_core's own subcircuit (circuits/odtap_core.spice without its includes: the leaf
    cells are in $SIGNOFF_NETLIST)."""
    core = (ROOT / "circuits" / "odtap_core.spice").read_text()
    m = re.search(r"^\.subckt odtap_core\b.*?^\.ends odtap_core\s*$", core, re.M | re.S)
    if not m:
        raise BenchError("circuits/odtap_core.spice: no odtap_core subcircuit")
    return m.group(0)


CORE_CONTROLS = """
VSUP vdd 0 {vdd}
* controls as DC levels: band 01, code 4, COMP = 1, the detector off (PFDEN = 0), REF low
VB0 b0 0 {vdd}
VB1 b1 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 {vdd}
VCOMP comp 0 {vdd}
VEN pfden 0 0
VREF ref 0 0
"""


def cap_deck(e: dict) -> tuple[str, list[str]]:
    """The loop capacitance on odtap_core as the loop has it: VCTRL held at 0.85 V by an AC
    source, c_loop = Im(Y) / (2 pi f) at 10 MHz (capacitor, line, pump and wire); the capacitor
    alone beside it (c_cloop)."""
    body = core_subckt() + CORE_CONTROLS + """
VR0 r0 0 0
XK1 vdd 0 ref b0 b1 t0 t1 t2 comp r0 pfden ck1 vc p0a p8a qa0 qa1 qa2 qa3 odtap_core
Cwire1 ck1 0 200f
VAC vc 0 dc 0.85 ac 1
XC2 vc2 0 odtap_cloop
VAC2 vc2 0 dc 0.85 ac 1
.option noopiter klu
.control
ac lin 1 10meg 10meg
let cl = -imag(i(VAC))/(2*pi*1e7)
let cc = -imag(i(VAC2))/(2*pi*1e7)
echo "c_loop = $&cl" > cap.param
echo "c_cloop = $&cc" >> cap.param
.endc
"""
    return deck(e, "odtap model bench: loop capacitance on VCTRL (AC)", body), ["cap.param"]


def vreset_deck(e: dict) -> tuple[str, list[str]]:
    """The level that VRST pulls VCTRL to: the operating point of odtap_core with VRST = 1,
    PFDEN = 0 and VCTRL free."""
    body = core_subckt() + CORE_CONTROLS + """
VR1 r1 0 {vdd}
XK2 vdd 0 ref b0 b1 t0 t1 t2 comp r1 pfden ck2 vr p0b p8b qb0 qb1 qb2 qb3 odtap_core
Cwire2 ck2 0 200f
.option noopiter klu
.control
op
let vres = v(vr)
echo "v_reset = $&vres" > vreset.param
.endc
"""
    return deck(e, "odtap model bench: the VRST level of VCTRL (operating point)", body), ["vreset.param"]


# ------------------------------------------------------------------------------- post
def line_tables(folders: dict[str, Path], vdd: float) -> tuple[np.ndarray, dict[int, np.ndarray], dict]:
    """Each band's D(V) on a common grid (the range every band's every hop was sampled over)."""
    fine = np.round(np.arange(0.20, vdd + 1e-9, 0.005), 4)
    curves, info = {}, {}
    wdc = ms.read_wrdata(folders["line_b0"] / "line_dc.txt")
    dc = dict(vc=ms.column(wdc, "v-sweep"), vbp=ms.column(wdc, "v(xdut.vbp)"),
              vbn=ms.column(wdc, "v(xdut.vbn)"))
    # The map from the bias back to VCTRL is used from DC_MAP_LO to VDD - DC_MAP_TOP (the window
    # and the ramp's start lie inside): below, MNC is off and R0 alone sets the bias, so VBP and
    # VBN are flat to within tens of microvolts (the drawn line's sweep at ss_hot at d66b1be moved
    # by up to 100 uV the wrong way there); at the top MPM leaves saturation and VBN falls.
    keep = (dc["vc"] >= DC_MAP_LO - 1e-9) & (dc["vc"] <= vdd - DC_MAP_TOP + 1e-9)
    dc = {k: v[keep] for k, v in dc.items()}
    if np.any(np.diff(dc["vbp"]) >= 0) or np.any(np.diff(dc["vbn"]) <= 0):
        raise BenchError(f"VBP or VBN is not monotonic over the DC sweep {DC_MAP_LO} V..VDD - {DC_MAP_TOP} V")
    for b in md.BANDS:
        f = folders[f"line_b{b}"]
        w = ms.read_wrdata(f / f"line_b{b}.txt")
        t = ms.column(w, "time")
        lvl, hys = vdd / 2, 0.05 * vdd
        rise = [ms.crossings(t, ms.column(w, f"v({n})"), lvl, "rise", hys) for n in line_post.NODES]
        paths = line_post.follow(rise)
        te, ve = line_post.effective_vctrl(t, w, dc)
        hops = line_post.hop_curves(paths, te, ve)
        d = np.array([c(fine) for c in hops[1:]]).sum(axis=0)    # cells 1..8: P0 -> P8
        curves[b] = d
    ok = np.all([np.isfinite(curves[b]) for b in md.BANDS], axis=0)
    # the largest run of sampled points that holds the window, each band strictly falling
    idx = np.flatnonzero(ok)
    if idx.size == 0:
        raise BenchError("no VCTRL at which every band's line was sampled")
    lo_i, hi_i = idx[0], idx[-1]
    if np.any(~ok[lo_i:hi_i + 1]):
        raise BenchError("the sampled VCTRL range of the line has a hole")
    v_lo, v_hi = fine[lo_i], fine[hi_i]
    grid = np.round(np.arange(math.ceil(v_lo / VGRID_STEP) * VGRID_STEP, v_hi + 1e-9, VGRID_STEP), 4)
    tables = {b: np.interp(grid, fine, np.where(ok, curves[b], 0.0)) for b in md.BANDS}
    # trim the ends (outside the window) where a band is not strictly falling (sampling noise)
    win = (grid >= md.VCTRL_LO - 1e-9) & (grid <= md.VCTRL_HI + 1e-9)
    keep = np.ones(grid.size, bool)
    for b in md.BANDS:
        dd = np.diff(tables[b])
        bad = np.flatnonzero(dd >= 0)
        for i in bad:
            if win[i] and win[i + 1]:
                raise BenchError(f"band {b}: the delay does not fall with VCTRL at {grid[i]:.3f} V")
            if grid[i] < md.VCTRL_LO:
                keep[:i + 1] = False
            else:
                keep[i + 1:] = False
    grid = grid[keep]
    tables = {b: tables[b][keep] for b in md.BANDS}
    if grid[0] > md.VCTRL_LO or grid[-1] < md.VCTRL_HI:
        raise BenchError(f"the line table spans {grid[0]:.3f}..{grid[-1]:.3f} V, not the window")
    info["line_v_lo"], info["line_v_hi"] = float(grid[0]), float(grid[-1])
    return grid, tables, info


def pump_tables(folders: dict[str, Path], grid: np.ndarray) -> tuple[dict, dict, float]:
    iup, idn = {}, {}
    for c in (0, 1):
        folder = folders[f"pump_c{c}"]
        for k in md.CODES:
            bits = f"{k >> 2}{(k >> 1) & 1}{k & 1}"
            for side, tab in (("up", iup), ("dn", idn)):
                w = ms.read_wrdata(folder / f"st_c{c}_b{bits}_{side}.txt")
                names = list(w)
                v, i = w[names[0]], w[names[1]]
                if v.size < 10 or v[0] > max(grid[0], md.VCTRL_LO) + 1e-6 or v[-1] < min(grid[-1], md.VCTRL_HI) - 1e-6:
                    raise BenchError(f"pump sweep c{c} code {k} {side}: spans {v[0]:.3f}..{v[-1]:.3f} V")
                cur = i if side == "up" else -i
                # monotone cubic between the 0.1 V points (0.4 % from a 0.05 V sweep at tt, where
                # straight lines gave 2.3 %), held at the sweep's ends
                tab[(c, k)] = PchipInterpolator(v, cur)(np.clip(grid, v[0], v[-1]))
    d = ms.read_wrdata(folders["pump_dyn"] / "dyn.txt")
    t = ms.column(d, next(iter(d)))
    vdd = float(os.environ["SIGNOFF_VDD"])
    w0, w1 = pump_post.COMP1_CYCLES[0] * T_DEFAULT, pump_post.COMP1_CYCLES[1] * T_DEFAULT
    tup = pump_post.pulse_widths(t, ms.column(d, "v(up1)"), vdd / 2, w0, w1)
    tdn = pump_post.pulse_widths(t, ms.column(d, "v(dn1)"), vdd / 2, w0, w1)
    return iup, idn, 0.5 * (tup + tdn)


def netlist_cap_size(netlist: Path) -> tuple[float, float, float]:
    """(w, l, m) of odtap_cloop's cap_mim_m3_1 in the sign-off netlist."""
    text = netlist.read_text()
    m = re.search(r"^\.subckt\s+odtap_cloop\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("odtap_cloop is not in $SIGNOFF_NETLIST")
    c = re.search(r"sky130_fd_pr__cap_mim_m3_1\s+(.*)", m.group(1))
    if not c:
        raise BenchError("odtap_cloop has no cap_mim_m3_1")
    kv = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", c.group(1)))
    try:
        return float(kv["w"]), float(kv["l"]), float(kv.get("m", 1))
    except KeyError as exc:
        raise BenchError(f"odtap_cloop's capacitor has no {exc}") from None


def measure_blocks(e: dict) -> tuple[md.Blocks, dict]:
    decks, outs, _ = line_decks(e)
    pumps = {f"pump_c{c}": pump_static_deck(e, c) for c in (1, 0)}
    pumps["pump_dyn"] = pump_dyn_deck(e)
    pumps["cap"] = cap_deck(e)
    pumps["vreset"] = vreset_deck(e)
    # the line decks are the longest: they start first
    decks = {**decks, **{k: v[0] for k, v in pumps.items()}}
    outs.update({k: v[1] for k, v in pumps.items()})
    folders = run_decks(e, decks, outs)
    grid, tables, info = line_tables(folders, e["vdd"])
    iup, idn, t_rst = pump_tables(folders, grid)
    cap = ms.read_keyvals(folders["cap"] / "cap.param", ("c_loop", "c_cloop"))
    cap.update(ms.read_keyvals(folders["vreset"] / "vreset.param", ("v_reset",)))
    if not (0 < cap["c_cloop"] <= cap["c_loop"]):
        raise BenchError(f"capacitances out of order: c_cloop {cap['c_cloop']}, c_loop {cap['c_loop']}")
    w, l, m = netlist_cap_size(Path(e["SIGNOFF_NETLIST"]))
    info.update(c_cloop=cap["c_cloop"], cap_w_um=w, cap_l_um=l, cap_m=m)
    meta = dict(corner=e["SIGNOFF_CORNER"], run=str(e["dir"]), commit=git_commit(),
                line="benches/line.sp netlist, one VCTRL ramp from VDD per band, line_post hop curves",
                pump="benches/pump.sp netlist, DC sweeps per (COMP, code); t_rst from 5 PFD cycles",
                c_loop="AC admittance of VCTRL (odtap_cloop + odtap_cp + odtap_vcdl) at 10 MHz, 0.85 V",
                **{k: v for k, v in info.items()})
    blocks = md.Blocks(corner=e["SIGNOFF_CORNER"], vdd=e["vdd"], vgrid=grid, delay=tables, iup=iup,
                       idn=idn, t_rst=t_rst, c_loop=cap["c_loop"], v_reset=cap["v_reset"], meta=meta)
    blocks.to_json(e["dir"] / "blocks.json")
    return blocks, info


_COMMIT: list[str] = []


def git_commit() -> str:
    """The commit the bench runs at, taken once at its start (files edited while it runs do not
    change it), with "+changes" when a tracked file differed from it then."""
    if not _COMMIT:
        _COMMIT.append(_git_commit())
    return _COMMIT[0]


def _git_commit() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return h + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def rtl_provenance() -> str:
    """Which rtl/odtap_ctrl.sv the lock time ran: as committed at HEAD, or its blob's hash when
    the file is not tracked or differs from HEAD."""
    rel = "rtl/odtap_ctrl.sv"
    try:
        blob = subprocess.run(["git", "hash-object", rel], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        head = subprocess.run(["git", "rev-parse", f"HEAD:{rel}"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{rel} (no git)"
    if head == blob:
        return f"{rel} as committed at {git_commit()}"
    return f"{rel} not as committed at HEAD (blob {blob[:10]})"


# ------------------------------------------------------------------------------- model figures
def bandwidths(blocks: md.Blocks, trims: dict[int, int], comp: int = 1) -> dict:
    out = {}
    for b in md.BANDS:
        pts = []
        for T in PERIODS:
            lp = md.lock_point(blocks, b, T, comp, trims[b])
            if lp is None:
                continue
            v = lp[0]
            g = md.loop_gain(blocks, b, v, comp, trims[b])
            pts.append((T, v, md.bandwidth(g, T)))
        out[b] = pts
    return out


def trim_fits(blocks: md.Blocks) -> dict[int, int]:
    """For each band that locks some period, the trim code whose bandwidths at the band's lock
    points lie best inside BW_LO..BW_HI (the largest margin on the log scale, which is negative
    when no code fits)."""
    by_code = {k: bandwidths(blocks, {b: k for b in md.BANDS}) for k in md.CODES}
    out = {}
    for b in md.BANDS:
        margins = {}
        for k in md.CODES:
            f = np.array([p[2] for p in by_code[k][b]])
            if f.size:
                margins[k] = min(math.log(f.min() / BW_LO), math.log(BW_HI / f.max()))
        if margins:
            out[b] = max(margins, key=margins.get)
    return out


def closed_spe(blocks: md.Blocks, band: int, T: float, comp: int, trim: int) -> tuple[float, float, int]:
    lp = md.lock_point(blocks, band, T, comp, trim)
    if lp is None:
        raise BenchError(f"band {band} does not reach {T * 1e9:.2f} ns in the window")
    loop = md.Loop(blocks, T, vctrl=lp[0] + 0.01)      # 10 mV off its lock point
    errs = [loop.step(md.Controls(band=band, trim=trim, comp=comp)).phase_error for _ in range(600)]
    last = np.array(errs[-20:])
    if np.ptp(last) > 0.1e-12:
        raise BenchError(f"the model does not settle at band {band}, comp {comp} (pp {np.ptp(last):.3g} s)")
    return float(last.mean()), lp[1], loop.clamped


def operating_band(e: dict, blocks: md.Blocks, trims: dict[int, int], T: float) -> int:
    """The band the loop runs in at period T: the band that the logic locks, run from reset
    against the model with this run's blocks (logic_lock; the loop bench presets the same band at
    each corner). Without the RTL, the slowest band whose window reaches one period, and a message
    says so. Raises when no band reaches T."""
    if (ROOT / "rtl" / "odtap_ctrl.sv").is_file():
        rec = logic_lock(e, T, "operating band")
        if rec.get("band") is None:
            raise BenchError("operating band: the logic's lock record names no band")
        return int(rec["band"])
    print("model_bench: operating band: rtl/odtap_ctrl.sv does not exist; the slowest band that "
          "reaches one period stands in", file=sys.stderr)
    for b in sorted(md.BANDS, reverse=True):
        if md.lock_point(blocks, b, T, 1, trims[b]) is not None:
            return b
    raise BenchError(f"no band reaches {T * 1e9:.2f} ns in the window")


def model_figures(blocks: md.Blocks, e: dict) -> tuple[dict, dict]:
    out, trace = {}, {}
    trims = md.band_trims()
    bw = bandwidths(blocks, trims)
    allf = [p[2] for b in md.BANDS for p in bw[b]]
    if not allf:
        raise BenchError("no band reaches any reference period from 5.0 to 6.67 ns in the window")
    out["bw_min_mhz"] = min(allf) / 1e6
    out["bw_max_mhz"] = max(allf) / 1e6
    fits = trim_fits(blocks)
    for b in md.BANDS:
        out[f"b{b}_trim"] = trims[b]
        out[f"b{b}_points"] = len(bw[b])
        if bw[b]:
            f = [p[2] for p in bw[b]]
            v = [p[1] for p in bw[b]]
            out[f"b{b}_bw_min_mhz"] = min(f) / 1e6
            out[f"b{b}_bw_max_mhz"] = max(f) / 1e6
            out[f"b{b}_vlock_lo_v"] = min(v)
            out[f"b{b}_vlock_hi_v"] = max(v)
        if b in fits:
            out[f"b{b}_trim_fit"] = fits[b]
    clamped = 0
    ob = operating_band(e, blocks, trims, T_DEFAULT)
    tb = trims[ob]
    out["operating_band"] = ob
    for comp, nm in ((1, "comp"), (0, "fallback")):
        spe, formula, cl = closed_spe(blocks, ob, T_DEFAULT, comp, tb)
        out[f"spe_{nm}_ps"] = spe * 1e12
        out[f"spe_{nm}_formula_ps"] = formula * 1e12
        clamped += cl
    lp = md.lock_point(blocks, ob, T_DEFAULT, 1, tb)
    out["vlock_default_v"] = lp[0]
    out["g_default"] = md.loop_gain(blocks, ob, lp[0], 1, tb)
    # model-only start-up (the small Python sequencer, not the logic)
    seq = md.Sequencer(band=ob, trim=tb)
    cycles, loop = md.run_startup(blocks, T_DEFAULT, seq, 3000)
    clamped += loop.clamped
    if seq.locked_at is not None:
        out["model_startup_us"] = (seq.locked_at - seq.reset_cycles) * T_DEFAULT * 1e6
    trace["startup"] = dict(t_ref=T_DEFAULT, band=ob, trim=tb, reset_cycles=seq.reset_cycles,
                            locked_at=seq.locked_at,
                            e=[c.phase_error for c in cycles[:1500]], v=[c.vctrl for c in cycles[:1500]],
                            samples=[c.samples for c in cycles[:1500]])
    out["clamped_cycles"] = clamped
    out["t_rst_ps"] = blocks.t_rst * 1e12
    out["c_loop_pf"] = blocks.c_loop * 1e12
    out["v_reset_v"] = blocks.v_reset
    return out, trace


# ------------------------------------------------------------------------------- lock time (cosim)
def logic_lock(e: dict, T: float, what: str) -> dict:
    """The logic (rtl/odtap_ctrl.sv) run from reset in cocotb against the model with this run's
    measured blocks at period T, in $SIGNOFF_DIR/cosim_<MHz>: its record (lock_time_s, band,
    trim...). The bench fails when the RTL is missing or `locked` never rises."""
    from odtap import cosim
    rtl = ROOT / "rtl" / "odtap_ctrl.sv"
    if not rtl.is_file():
        raise BenchError(f"{what}: rtl/odtap_ctrl.sv does not exist, so the logic can't be run "
                         "against the model")
    cache = e.setdefault("logic_runs", {})
    if T not in cache:
        cache[T] = cosim.run_lock(e["dir"] / "blocks.json", T, e["dir"] / f"cosim_{round(1 / T / 1e6)}",
                                  rtl=rtl)
    rec = cache[T]
    if rec.get("lock_time_s") is None:
        raise BenchError(f"{what}: the logic's locked flag did not rise at {1 / T / 1e6:.0f} MHz "
                         f"({rec.get('reason', 'no reason given')})")
    return rec


def lock_times(e: dict) -> dict:
    return {name: logic_lock(e, T, "lock_time")["lock_time_s"] * 1e6
            for T, name in ((5e-9, "lock_time_us"), (1 / 150e6, "lock_time_150_us"))}


# ------------------------------------------------------------------------------- agreement
T_REF0 = 1e-9     # s, loop.sp's first REF rise (reference cycle k rises at T_REF0 + k T)


def cycle_errors(p0: np.ndarray, p8: np.ndarray, T: float) -> tuple[dict[int, float], np.ndarray]:
    """The loop's phase error t(P8) - t(P0) by reference cycle: {k: error} for the P0 edge of
    cycle k (the first P0 rise after REF's k-th rise; P0 lags REF by under half a period, a
    reference step included), each P8 edge paired with the P0 edge nearest it; and each P0
    edge's cycle number."""
    when, errs = ms.phase_errors(p0, p8, T)
    ref_k = np.round((np.asarray(p0) - T_REF0) / T - 0.45).astype(int)
    if np.any(np.diff(ref_k) != 1):
        raise BenchError("P0's edges do not come one a reference cycle")
    k_of = {}
    for tf, er in zip(when, errs):
        j = int(np.argmin(np.abs(p0 - tf)))
        k_of[int(ref_k[j])] = float(er)
    return k_of, ref_k


LOOP_PARAMS = ("ncyc", "band", "trimcode", "vinit", "step_ps", "step_cycle")


def loop_deck(e: dict, values: dict) -> tuple[str, dict]:
    """benches/loop.sp with its .param lines set, its odtap_core include replaced by the header,
    the netlist and odtap_core's own subcircuit."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    params = {}
    for name in LOOP_PARAMS:
        # a value is a number or, for the corner's presets, a brace expression
        pat = rf"^\.param {name} = (\S+|\{{[^}}\n]*\}})$"
        m = re.search(pat, text, re.M)
        if not m:
            raise BenchError(f"benches/loop.sp: no '.param {name} = ...' line")
        try:
            params[name] = float(m.group(1))
        except ValueError:
            params[name] = m.group(1)
        if name in values:
            text = re.sub(pat, f".param {name} = {values[name]:.6g}", text, flags=re.M)
    tran = re.search(r"^tran (\S+) \$&tstop 0 (\S+)$", text, re.M)
    if not tran:
        raise BenchError("benches/loop.sp: no 'tran STEP $&tstop 0 MAXSTEP' line")
    text = text.replace(tran.group(0), f"tran {tran.group(1)} $&tstop 0 {LOOP_MAXSTEP * 1e12:.4g}p")
    inc = ".include circuits/odtap_core.spice"
    if inc not in text:
        raise BenchError("benches/loop.sp does not include circuits/odtap_core.spice")
    lines = text.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    rest = rest.replace(inc, core_subckt())
    rest = re.sub(r"^\.end\s*$", "", rest, flags=re.M)
    return deck(e, title, rest), params


def logic_band(e: dict, T: float) -> tuple[int, int]:
    """The band and trim that the logic locks at period T (logic_lock): the loop's operating point
    at this corner, where the step is taken (loop.sp's preset band 01 is not the logic's choice at
    every corner)."""
    rec = logic_lock(e, T, "agreement")
    if rec.get("band") is None or rec.get("trim") is None:
        raise BenchError("agreement: the logic's lock record names no band or trim")
    return int(rec["band"]), int(rec["trim"])


def agreement(e: dict, blocks: md.Blocks) -> tuple[dict, dict]:
    text = (ROOT / "benches" / "loop.sp").read_text()
    base = {}
    for name in ("tref",):
        m = re.search(rf"^\.param {name} = (\S+)$", text, re.M)
        if not m:
            raise BenchError(f"benches/loop.sp: no '.param {name} = ...' line")
        base[name] = m.group(1)
    T = float(base["tref"].rstrip("n")) * 1e-9 if base["tref"].endswith("n") else float(base["tref"])
    band, trim = logic_band(e, T)
    lp = md.lock_point(blocks, band, T, 1, trim)
    if lp is None:
        raise BenchError(f"the logic's band {band} does not lock {T * 1e9:.2f} ns in the window (model)")
    g = md.loop_gain(blocks, band, lp[0], 1, trim)
    a = 1 - g
    # counts from the model's decay a = 1 - g a cycle: the start error (the model's lock point
    # against the transistors', PRE_ERR) falls under PRE_LEFT before the step, and the response
    # is followed for POST_TAUS time constants
    n_pre = int(np.clip(math.ceil(math.log(PRE_LEFT / PRE_ERR) / math.log(a)), N_PRE_MIN, 80))
    n_post = int(np.clip(math.ceil(POST_TAUS / -math.log(a)), 24, 80))
    ncyc = n_pre + n_post
    text_deck, _ = loop_deck(e, dict(ncyc=ncyc, band=band, trimcode=trim, vinit=lp[0],
                                     step_ps=STEP * 1e12, step_cycle=n_pre))
    folders = run_decks(e, {"loop_step": text_deck}, {"loop_step": ["loop.txt", "loop.param"]})
    f = folders["loop_step"]
    w = ms.read_wrdata(f / "loop.txt")
    t = ms.column(w, "time")
    if t[-1] < 0.99 * ncyc * T:
        raise BenchError(f"the loop run stopped at {t[-1]:.4e} s")
    vdd = e["vdd"]
    p0 = ms.crossings(t, ms.column(w, "v(p0)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    p8 = ms.crossings(t, ms.column(w, "v(p8)"), vdd / 2, "rise", hysteresis=0.1 * vdd)
    k_of, ref_k = cycle_errors(p0, p8, T)
    ks = np.arange(n_pre - 10, ncyc - 1)
    if any(k not in k_of for k in ks):
        raise BenchError("the loop run lacks a paired P8 edge in the cycles around the step")
    e_tr = np.array([k_of[k] for k in ks])
    pre = e_tr[:10]
    if np.ptp(pre) > 2e-12:
        raise BenchError(f"the transistor loop is not settled before the step (pp {np.ptp(pre) * 1e12:.2f} ps)")
    r_tr = e_tr[10:] - pre.mean()
    # the transistor loop's VCTRL half a period after P0 of cycle n_pre-1 (for the reader: the
    # model's own lock point, where the model starts, lies apart from it by the line table's
    # offset against the running loop)
    j_prev = int(np.flatnonzero(ref_k == n_pre - 1)[0])
    v_tr = float(ms.sample_once_a_cycle(t, ms.column(w, "v(vctrl)"), np.array([p0[j_prev] + T / 2]))[0])
    v0 = lp[0]
    r_md = md.step_response(blocks, band, trim, T, STEP, r_tr.size, vctrl=v0)
    floor = max(3 * float(np.ptp(pre)), 0.3e-12)
    # the decay is fitted from the transistor response's peak after the step cycle on, while it
    # keeps its sign above the floor; the model over the same cycles
    i0, i1 = md.decay_window(r_tr[1:], floor)
    post_tr, post_md = r_tr[1 + i0:1 + i1], r_md[1 + i0:1 + i1]
    n_fit = i1 - i0
    a_tr = md.decay_per_cycle(post_tr, floor)
    a_md = md.decay_per_cycle(post_md, 0.0)
    # the time constants: from each response's peak after the step cycle to 1/e of it
    tau_tr, tau_md = md.tau_1e(r_tr[1:], T), md.tau_1e(r_md[1:], T)
    err = md.step_error_pct(tau_tr, tau_md, r_tr, r_md)
    out = dict(step_error_pct=err,
               step_error_old_pct=md.step_error_step_share_pct(tau_tr, tau_md, r_tr, r_md, STEP),
               tau_tr_ns=tau_tr * 1e9, tau_model_ns=tau_md * 1e9,
               tau_fit_tr_ns=md.tau_from_decay(a_tr, T) * 1e9,
               tau_fit_model_ns=md.tau_from_decay(a_md, T) * 1e9, decay_tr=a_tr,
               decay_model=a_md, gap_pct=md.response_gap_pct(r_tr, r_md),
               gap_step_pct=100 * float(np.max(np.abs(r_md - r_tr))) / STEP,
               tau_err_pct=100 * abs(tau_md / tau_tr - 1), vctrl_step_v=v_tr, vctrl_model_v=v0,
               fit_cycles=n_fit,
               fit_from_cycle=1 + i0, step_ps_used=STEP * 1e12, step_cycle=n_pre, loop_cycles=ncyc,
               tr_first_ps=r_tr[0] * 1e12, tr_peak_ps=float(r_tr[1:].max()) * 1e12,
               model_peak_ps=float(r_md[1:].max()) * 1e12, band=band, trim=trim)
    data = dict(run=str(e["dir"]), commit=git_commit(), corner=e["SIGNOFF_CORNER"], t_ref=T, band=band,
                trim=trim, step=STEP, step_cycle=n_pre, vctrl0=v0, vctrl_tr=v_tr, r_tr=r_tr.tolist(), r_model=r_md.tolist(),
                e_pre=pre.tolist(), figures=out)
    return out, data


# ------------------------------------------------------------------------------- main
def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agreement"):
        print("usage: model_bench.py model|agreement", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    git_commit()
    e = env()
    blocks, info = measure_blocks(e)
    figs, trace = model_figures(blocks, e)
    for k, v in info.items():
        if isinstance(v, float):
            print(f"{k} = {v:.6g}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    trace["commit"] = git_commit()
    trace["run"] = str(e["dir"])
    (e["dir"] / "model.json").write_text(json.dumps(dict(figures=figs, **trace)) + "\n")
    if mode == "model":
        if not (ROOT / "rtl" / "odtap_ctrl.sv").is_file():
            # the lock time's check can't run: its figures are not printed, so its rows fail,
            # and the figures above are still judged
            print("model_bench: lock_time: rtl/odtap_ctrl.sv does not exist, so the logic can't be "
                  "run against the model: lock_time_us and lock_time_150_us are not given", file=sys.stderr)
        else:
            trace["rtl"] = rtl_provenance()
            print(f"model_bench: lock_time: the logic is {trace['rtl']}", file=sys.stderr)
            lt = lock_times(e)
            for k, v in lt.items():
                print(f"{k} = {v:.6g}")
            figs.update(lt)
            (e["dir"] / "model.json").write_text(json.dumps(dict(figures=figs, **trace)) + "\n")
    else:
        out, data = agreement(e, blocks)
        (e["dir"] / "step.json").write_text(json.dumps(data) + "\n")
        for k, v in out.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ms.MeasureError, md.ModelError) as exc:    # BenchError, CosimError
        print(f"model_bench: {exc}", file=sys.stderr)
        sys.exit(1)
