"""The blocks' measurement for the sampled model (odtap/model.py's Blocks) at one corner.

benches/model_bench.py (the `model` bench) and the loop bench's reference step (odtap/agreement.py,
the plan "agreement") measure the blocks with measure_blocks(e, mode): it builds the decks below
from the project's own bench decks, runs them through the sign-off header and netlist (run_decks: one folder each under $SIGNOFF_DIR, the
longest first, at most e["jobs"] ngspice processes at once and a further one only while the
machine has fewer ngspice processes than cores, one thread each, each deck's wall and CPU seconds
logged; any failed run raises BenchError) and turns their output into a Blocks record: line_tables (the line decks'
waveforms into each band's D(V) table), pump_tables (the pump's currents and the detector's
reset time), cap_table (the loop capacitance over VCTRL) and the operating point's v_reset.

The line's waveform functions (follow with its LostPulse records, tag_losses, loss_report,
smooth, bias_lag, effective_vctrl, hop_curves and the line deck's conventions NODES, RAMP_T0,
RAMP_T1, RUN_ON, MAX_HOP, LINE_NET_END) serve both the line bench
(benches/line_post.py) and the model bench's line decks; COMP1_CYCLES is the pump bench's
(benches/pump_post.py) settled COMP = 1 cycles.

What is measured, and how, is in benches/model_bench.py's docstring ("Block measurements"), and
besides: the line's bias lag (line_bias_lag, Blocks.bias_tau), the delay of VBP and VBN behind
the line decks' slow VCTRL ramp by the line bench's method (bias_lag), the mean of the two nodes
and of the four bands, which odtap/model.py takes as its bias node's time constant; cell 0's
table (the input stage, REF -> P0, per band: Blocks.delay0); and, in the loop bench's step only,
the step kernels (section "step kernels" below: the line's per-edge kernel with cell 0, the
reference step's pattern term and the pump's charge split, five short decks at the step's
operating point, Blocks.step_kernels).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from odtap import measure as ms
from odtap import model as md

ROOT = Path(__file__).resolve().parents[1]

# ---- the line decks' conventions (benches/line.sp, and the model bench's line decks)
T_REF = 5e-9                      # s, the line decks' 200 MHz reference
NODES = ["ref"] + [f"p{k}" for k in range(9)]
RAMP_T0, RAMP_T1 = 8e-9, 80e-9    # s, line.sp's VCTRL ramp: its start and end (then VCTRL holds)
RUN_ON = 5e-9                     # s, line.sp's runs and the model bench's line decks go on this
#                                   long after the ramp's end with VCTRL held (line.sp's header:
#                                   the bias reaches the window's bottom late at ss_cold)
MAX_HOP = 0.8 * T_REF             # a longer hop means an edge was lost
LINE_NET_END = "* ---- window detector"   # line.sp's banner after the line's own netlist (the
#                                   window detector and the capacitor probe follow it)
# ---- the pump bench's PFD-driven copy (benches/pump.sp)
COMP1_CYCLES = (2, 5)             # cycles [first, stop) averaged with COMP = 1 (settled from cycle 2 on)

# ---- the model bench's decks
RAMP = 15e6                       # V/s, line.sp's ramp rate, from V_KNEE down
RAMP_FAST = 30e6                  # V/s, from VDD down to V_KNEE (delays of 3 ns or less up there)
V_KNEE = 1.30                     # V, line.sp's start
DC_MAP_LO, DC_MAP_TOP = 0.30, 0.10  # V: the DC sweep's part that maps the bias back to VCTRL
LINE_MAXSTEP = 12.5e-12           # s; line.sp's 6.25 ps gives band 01's D(V) at tt within 0.16 %
                                  # (6 ps) of this over the window, in 0.6 of the time
V_RAMP_END = 0.22                 # V
T_HOLD = 13e-9                    # s, VCTRL held at VDD: the edge launched at 8 ns (RAMP_T0)
                                  # crosses the whole line at VDD, so the table reaches VRST's level
LINE_VECTORS = ("v(vddl) v(vc) v(ref) " + " ".join(f"v(p{k})" for k in range(9))
                + " v(xdut.vbp) v(xdut.vbn)")   # what the line decks write (and keep)
PUMP_V0, PUMP_DV = 0.30, 0.10     # V, start and largest step of the pump's sweeps
VGRID_STEP = 0.01                 # V, the Blocks grid
CAP_V0 = 0.85                     # V, c_loop's own point (the window's middle)
T_DEFAULT = 5e-9                  # s, the detector's reset time is measured at this period
T_RST_CYCLES = (1, 3)             # cycles [first, stop) whose UP and DN widths give t_rst: from
                                  # cycle 1 on the width lies within 0.04 ps of cycles 2-4's (the
                                  # pump bench's COMP1_CYCLES): 213.782 against 213.793 ps at tt,
                                  # 284.533 against 284.569 at ss_hot, 165.230 against 165.231 at
                                  # ff_cold (the model bench's 25 ns runs at 5b977d0)
T_RST_STOP = 2 * T_DEFAULT + 2.5e-9   # s, the reset-time run ends after cycle 2's pulses
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


class BenchError(RuntimeError):
    """A block simulation that failed or a figure that its output can't give."""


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
    flag = os.environ.get("MODEL_BENCH_ALL_CODES", "0")
    if flag not in ("0", "1"):
        raise BenchError(f"MODEL_BENCH_ALL_CODES = {flag!r}: 1 (every trim code) or 0 (the default)")
    e["all_codes"] = flag == "1"
    return e


def pump_plan(mode: str, all_codes: bool = False) -> dict[int, tuple[int, ...]]:
    """The (COMP, trim codes) that the pump's static decks measure: {comp: codes}.

    The codes are those of the logic's reset table (odtap.model.band_trims(), one a band, each
    once, ascending): the rows and the logic read only these. COMP = 1 in both modes; COMP = 0
    (the fallback) only in mode "model", whose spe_fallback_ps is its only reader (at the
    operating band's trim), for the same codes. all_codes (MODEL_BENCH_ALL_CODES=1, a design
    run, and the generator of tests/cases' Blocks) measures all eight codes at both COMPs in
    either mode."""
    if mode not in ("model", "agreement"):
        raise BenchError(f"mode {mode!r} is not model or agreement")
    if all_codes:
        return {1: md.CODES, 0: md.CODES}
    try:
        codes = tuple(sorted(set(md.band_trims().values())))
    except md.ModelError as exc:
        raise BenchError(f"the logic's trim table can't be read: {exc}") from None
    if not codes or any(k not in md.CODES for k in codes):
        raise BenchError(f"the logic's trim table gives codes {codes}, not codes 0..7")
    return {1: codes, 0: codes} if mode == "model" else {1: codes}


def deck(e: dict, title: str, body: str) -> str:
    return (f"{title}\n.include {e['SIGNOFF_HEADER']}\n.include {e['SIGNOFF_NETLIST']}\n"
            f"{body.strip()}\n.end\n")


def ngspice_running() -> int:
    """The ngspice processes running on the machine now (any user's, any run's), from /proc."""
    n = 0
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            with open(f"/proc/{d}/comm") as f:
                if f.read().strip() == "ngspice":
                    n += 1
        except OSError:        # the process ended while it was being read
            continue
    return n


def machine_cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


DECK_POLL = 0.5        # s, how often run_decks looks at its decks and the machine's load


def run_decks(e: dict, decks: dict[str, str], outputs: dict[str, list[str]],
              cost: dict[str, float] | None = None, busy=ngspice_running,
              cores: int | None = None) -> dict[str, Path]:
    """Run each deck in its own folder under $SIGNOFF_DIR; raise on failure.

    At most e['jobs'] (MODEL_BENCH_JOBS) decks run at once, and, as `make -l` does, a further
    deck starts only while fewer ngspice processes than the machine has cores run on the
    machine (busy(): counted from /proc, this bench's own included), except that one deck always
    runs, so that the bench moves on however loaded the machine is. When several benches run at
    once (signoff runs as many as there are cores) the decks thus wait for a free core instead
    of oversubscribing the machine. The decks start longest first: by `cost` (expected seconds;
    a deck without one counts as 0) and, among equal costs, in the order given. Each deck writes
    only its own folder and is read only after all have ended, so the results do not depend on
    the order in which the decks run or on how many run at once; only the timing does."""
    cores = machine_cores() if cores is None else cores
    folders = {}
    for name, text in decks.items():
        f = e["dir"] / name
        f.mkdir(parents=True, exist_ok=True)
        for old in f.glob("*.txt"):
            old.unlink()
        (f / ".spiceinit").write_text(SPICEINIT)
        (f / "run.sp").write_text(text)
        folders[name] = f
    cost = cost or {}
    order = sorted(decks, key=lambda n: -cost.get(n, 0.0))      # a stable sort keeps the given order
    pending = list(order)
    running: dict[int, tuple[str, subprocess.Popen, float, object]] = {}
    ended: dict[str, tuple[int, float, float]] = {}
    waited = False
    try:
        while pending or running:
            while pending and len(running) < e["jobs"] and (not running or busy() < cores):
                name = pending.pop(0)
                f = folders[name]
                log = open(f / "run.log", "w")
                proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=f, stdout=log,
                                        stderr=subprocess.STDOUT)
                running[proc.pid] = (name, proc, time.time(), log)
            if pending and len(running) < e["jobs"] and not waited:
                waited = True
                print(f"model_bench: {busy()} ngspice processes on {cores} cores: deck "
                      f"{pending[0]} waits for a free core", file=sys.stderr)
            for pid in list(running):
                # the child's own CPU time (user + system), which a loaded machine does not inflate
                # as it does the wall time
                got, status, use = os.wait4(pid, os.WNOHANG)
                if got == 0:
                    continue
                name, proc, t0, log = running.pop(pid)
                log.close()
                proc.returncode = os.waitstatus_to_exitcode(status)
                ended[name] = (proc.returncode, time.time() - t0, use.ru_utime + use.ru_stime)
            if pending or running:
                time.sleep(DECK_POLL)
    finally:
        for name, proc, _, log in running.values():      # an exception here: stop the rest
            proc.kill()
            proc.wait()
            log.close()

    failed = []
    cpu_log = e.setdefault("deck_seconds", {})      # name -> (wall s, CPU s), for the record
    for name in order:
        rc, dt, cpu = ended[name]
        f = folders[name]
        logtext = (f / "run.log").read_text(errors="replace")
        # ngspice's error lines (the echoed title, "Circuit: ...", may hold the word)
        bad = [ln for ln in logtext.splitlines()
               if re.search(r"^\s*(error|fatal)\b|\berror:|aborted|timestep too small|singular matrix",
                            ln, re.I) and not ln.startswith("Circuit:")]
        missing = [o for o in outputs.get(name, []) if not (f / o).is_file()]
        print(f"model_bench: deck {name}: exit {rc}, {dt:.0f} s, {cpu:.0f} s of CPU", file=sys.stderr)
        cpu_log[name] = (dt, cpu)
        if rc != 0 or bad or missing:
            failed.append(f"{name} (exit {rc}; {bad[:2]}; missing {missing})")
    if failed:
        raise BenchError("simulation failed: " + "; ".join(failed))
    return folders


# ------------------------------------------------------------------------------- line waveforms
class LostPulse(ms.MeasureError):
    """A pulse that the line swallowed: the edge launched at t_launch reached node `node - 1` at
    t_last and never reached node `node` (no crossing there within MAX_HOP, or only the next
    edge's, more than MAX_HOP later). vctrl is the VCTRL that the cells saw at t_last, once the
    caller has tagged it (tag_losses)."""

    def __init__(self, t_launch: float, t_last: float, node: int, hop: float | None):
        self.t_launch, self.t_last, self.node, self.hop = t_launch, t_last, node, hop
        self.vctrl: float | None = None
        what = (f"the next crossing there comes {hop:.3e} s later" if hop is not None
                else "no crossing follows there")
        super().__init__(f"edge launched at {t_launch:.4e} s: lost between node {node - 1} "
                         f"(at {t_last:.4e} s) and node {node}: {what} (longer than "
                         f"{MAX_HOP:.1e} s, an edge was lost)")


def follow(edges: list[np.ndarray], skip_first: int = 1, t_stop: float | None = None,
           losses: list | None = None) -> list[np.ndarray]:
    """Times of each launched edge at successive nodes, [node0, node1, ...], for edges after the first.

    edges[j] holds the crossing times at node j. From each node the path takes the next node's
    first crossing after its own. A pulse is lost (LostPulse) where that crossing comes more
    than MAX_HOP later (it is the next edge's: a cell whose delay nears half a period swallows
    the pulse), or where none follows although the run (t_stop, when given) goes on for more
    than MAX_HOP. A path ends at a loss or where the next node has no later crossing before
    the run's end, so the last paths are shorter. With losses=None a loss raises; with a list,
    each loss is appended to it and its path ends there (the caller judges where it happened).
    Fewer than 3 paths across the whole line raise."""
    out = []
    for t0 in edges[0][skip_first:]:
        path = [t0]
        for j, nxt in enumerate(edges[1:], start=1):
            i = np.searchsorted(nxt, path[-1], side="right")
            lost = None
            if i >= nxt.size:
                if t_stop is not None and t_stop - path[-1] > MAX_HOP:
                    lost = LostPulse(float(t0), float(path[-1]), j, None)
            elif nxt[i] - path[-1] > MAX_HOP:
                lost = LostPulse(float(t0), float(path[-1]), j, float(nxt[i] - path[-1]))
            if lost is not None:
                if losses is None:
                    raise lost
                losses.append(lost)
                break
            if i >= nxt.size:
                break
            path.append(nxt[i])
        out.append(np.asarray(path))
    if sum(p.size == len(edges) for p in out) < 3:
        raise ms.MeasureError("fewer than 3 edges crossed the whole line")
    return out


def tag_losses(losses: list[LostPulse], te: np.ndarray, ve: np.ndarray) -> list[LostPulse]:
    """Each loss tagged with the VCTRL that the cells saw when the pulse reached its last node
    (the effective VCTRL te, ve of effective_vctrl, held at its ends), in time order."""
    for x in losses:
        x.vctrl = float(np.interp(x.t_last, te, ve))
    return sorted(losses, key=lambda x: x.t_last)


def loss_report(losses: list[LostPulse], band: int, period: float) -> str:
    """One line naming the band, the first loss's cell and VCTRL and the reference period, for
    the error that a loss inside the window raises (the band as B1:B0 and by its number)."""
    x = losses[0]
    cell = "the input stage (REF -> P0)" if x.node == 1 else f"cell {x.node - 1} (P{x.node - 2} -> P{x.node - 1})"
    return (f"band {band} (B1:B0 = {band >> 1}{band & 1}) lost a pulse at VCTRL {x.vctrl:.3f} V with a "
            f"{period * 1e9:.2f} ns reference period ({1e-6 / period:.0f} MHz): the edge launched at "
            f"{x.t_launch * 1e9:.2f} ns did not pass {cell}; {len(losses)} pulse(s) lost at VCTRL "
            f"{max(y.vctrl for y in losses):.3f} to {min(y.vctrl for y in losses):.3f} V, not under "
            f"the window's bottom ({md.VCTRL_LO:.2f} V): a cell whose delay reaches about half the "
            f"period swallows the pulse, a fault of the line")


class HopSpanError(ms.MeasureError):
    """A hop whose samples do not span the window: hop j sampled from v_lo to v_hi only."""

    def __init__(self, hop: int, v_lo: float, v_hi: float):
        self.hop, self.v_lo, self.v_hi = hop, v_lo, v_hi
        super().__init__(f"hop {hop}: samples span {v_lo:.3f}..{v_hi:.3f} V, not the window "
                         f"{md.VCTRL_LO}..{md.VCTRL_HI} V")


def unread_bottom_report(err: HopSpanError, losses: list[LostPulse], band: int, period: float) -> str | None:
    """When the line lost pulses and a hop's samples end above the window's bottom, the line
    swallowed its pulses before that hop could be read down to VCTRL_LO: a fault of the line,
    named by the band, that hop's last VCTRL and the reference period (None otherwise)."""
    if not losses or err.v_lo <= md.VCTRL_LO:
        return None
    cell = "the input stage" if err.hop == 0 else f"cell {err.hop}"
    return (f"band {band} (B1:B0 = {band >> 1}{band & 1}) lost its pulses near the window's bottom "
            f"with a {period * 1e9:.2f} ns reference period ({1e-6 / period:.0f} MHz): the last "
            f"pulse through {cell} saw VCTRL {err.v_lo:.3f} V, above the window's bottom "
            f"({md.VCTRL_LO:.2f} V), and {len(losses)} pulse(s) were lost after it (cells "
            f"{', '.join(sorted({str(x.node - 1) for x in losses}))}), so the line is not read "
            f"down to {md.VCTRL_LO:.2f} V there: a fault of the line")


def smooth(t: np.ndarray, v: np.ndarray, span: float) -> tuple[np.ndarray, np.ndarray]:
    """v resampled on a 10 ps grid and averaged over a centred window of `span` seconds."""
    tg = np.arange(t[0], t[-1], 10e-12)
    vg = np.interp(tg, t, v)
    n = max(1, int(round(span / 10e-12)))
    k = np.ones(n) / n
    vs = np.convolve(vg, k, mode="same")
    h = n // 2
    return tg[h:-h or None], vs[h:-h or None]


def bias_lag(t, vc, vb, dc_vc, dc_vb, t0: float | None = None, t1: float | None = None,
             lag_max: float = 4e-9) -> float:
    """Delay of a bias node behind VCTRL on the ramp, in seconds.

    The node, averaged over one reference period, is compared with its DC value at VCTRL(t - lag)
    (from the deck's DC sweep); the lag that fits best (with a free constant offset, which the
    cells' switching adds equally in a static run) is returned. Searched from 0 to lag_max in
    10 ps, over the ramp's part t0..t1 (line.sp's: RAMP_T0 + 6 ns to RAMP_T1 - 2 ns). For a
    first-order node the lag behind a ramp is its time constant.
    """
    t0 = RAMP_T0 + 6e-9 if t0 is None else t0
    t1 = RAMP_T1 - 2e-9 if t1 is None else t1
    ts, vs = smooth(t, vb, T_REF)
    m = (ts > t0) & (ts < t1)
    ts, vs = ts[m], vs[m]
    if ts.size < 100:
        raise ms.MeasureError(f"bias lag: too few samples between {t0:.3g} and {t1:.3g} s")
    best = (np.inf, 0.0)
    for lag in np.arange(0, lag_max + 1e-12, 10e-12):
        model = np.interp(np.interp(ts - lag, t, vc), dc_vc, dc_vb)
        r = vs - model
        err = float(np.sum((r - r.mean()) ** 2))
        if err < best[0]:
            best = (err, float(lag))
    if best[1] >= lag_max - 10e-12:
        raise ms.MeasureError(f"bias lag not found below {lag_max * 1e9:.0f} ns")
    return best[1]


def effective_vctrl(t, w, dc) -> tuple[np.ndarray, np.ndarray]:
    """VCTRL that the cells see: VBP and VBN, each averaged over one reference period, mapped back
    through the deck's DC sweep, and the two averaged (each edge crosses one N-starved and one
    P-starved stage in every cell). This removes the bias mirror's lag behind the ramp."""
    tp, vp = smooth(t, ms.column(w, "v(xdut.vbp)"), T_REF)
    tn, vn = smooth(t, ms.column(w, "v(xdut.vbn)"), T_REF)
    # VBP falls and VBN rises with VCTRL
    ep = np.interp(vp, dc["vbp"][::-1], dc["vc"][::-1])
    en = np.interp(vn, dc["vbn"], dc["vc"])
    return tp, 0.5 * (ep + np.interp(tp, tn, en))


def hop_curves(paths: list[np.ndarray], te: np.ndarray, ve: np.ndarray) -> list[PchipInterpolator]:
    """For each hop, the delay as a function of the effective VCTRL (at the hop's middle)."""
    curves = []
    for j in range(max(p.size for p in paths) - 1):
        tm = np.array([(p[j] + p[j + 1]) / 2 for p in paths if p.size > j + 1])
        d = np.array([p[j + 1] - p[j] for p in paths if p.size > j + 1])
        keep = (tm > RAMP_T0) & (tm < te[-1])   # on the ramp, inside the averaged record
        v = np.interp(tm[keep], te, ve)
        d = d[keep]
        o = np.argsort(v)
        v, d = v[o], d[o]
        u = np.concatenate(([True], np.diff(v) > 1e-3))   # one sample per millivolt
        v, d = v[u], d[u]
        if v.size < 6:
            raise ms.MeasureError(f"hop {j}: {v.size} samples on the ramp")
        if v.min() > md.VCTRL_LO or v.max() < md.VCTRL_HI:
            raise HopSpanError(j, float(v.min()), float(v.max()))
        inside = v[(v >= md.VCTRL_LO - 0.1) & (v <= md.VCTRL_HI + 0.1)]
        if np.max(np.diff(np.sort(inside))) > 0.12:
            raise ms.MeasureError(f"hop {j}: a gap of more than 120 mV between samples")
        curves.append(PchipInterpolator(v, d, extrapolate=False))
    return curves


# ------------------------------------------------------------------------------- decks
def _netlist_of(path: Path, stop: str) -> str:
    """The netlist of a project deck: every line after the title up to `stop` (not included),
    with each `.include benches/...` line replaced by that file's lines (the project's shared
    harness files, which a deck run in its own folder could not reach by a relative path; signoff
    inlines them likewise for the deck itself)."""
    lines = path.read_text().splitlines()
    try:
        end = next(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(stop))
    except StopIteration:
        raise BenchError(f"{path.name}: no line starting with {stop!r}") from None
    out = []
    for ln in lines[1:end]:
        m = re.match(r"^\.include\s+(benches/\S+)\s*$", ln.strip(), re.I)
        if m is None:
            out.append(ln)
            continue
        inc = ROOT / m.group(1)
        if not inc.is_file():
            raise BenchError(f"{path.name}: its include {m.group(1)} is not a file")
        if re.search(r"^\s*\.include\s+benches/", inc.read_text(), re.M | re.I):
            raise BenchError(f"{m.group(1)}: a harness file includes another")
        out.extend(inc.read_text().splitlines())
    return "\n".join(out)


def line_netlist() -> str:
    """benches/line.sp's netlist of the line with its harness (inlined), up to its window
    detector's banner (LINE_NET_END): the model bench's line and kernel decks take the line
    without the detector and the capacitor probe that the line bench runs beside it."""
    net = _netlist_of(ROOT / "benches" / "line.sp", LINE_NET_END)
    elements = "\n".join(ln for ln in net.splitlines() if not ln.lstrip().startswith("*"))
    if re.search(r"odtap_vwin|odtap_cloop", elements, re.I):
        raise BenchError("benches/line.sp: the line's netlist before its window detector's banner "
                         "holds odtap_vwin or odtap_cloop")
    return net


def line_decks(e: dict) -> tuple[dict, dict, float]:
    """The model bench's four line decks, one a band: line.sp's line netlist (line_netlist) with
    VCTRL held at VDD for T_HOLD, down at RAMP_FAST to V_KNEE, on at RAMP (line.sp's ramp) to
    V_RAMP_END and held there for RUN_ON (line.sp's hold), at a LINE_MAXSTEP maximum step;
    band 0's deck first sweeps the DC map. Returns (decks, their output files, the run's end)."""
    vdd = e["vdd"]
    net = line_netlist()
    vc_pat = r"^VC vc 0 pwl\(.*\)$"
    par_pat = r"^\.param bit0=0 bit1=0$"
    if not re.search(vc_pat, net, re.M) or not re.search(par_pat, net, re.M):
        raise BenchError("benches/line.sp: its VC source or band .param line is not where expected")
    t_knee = T_HOLD + (vdd - V_KNEE) / RAMP_FAST
    t_end = t_knee + (V_KNEE - V_RAMP_END) / RAMP
    # the ramp's end (V_RAMP_END), then VCTRL held for RUN_ON, as line.sp: the bias comes down to
    # the window's bottom late at ss_cold, and the hold gives every hop its samples under it
    tstop = t_end + RUN_ON
    net = re.sub(vc_pat, f"VC vc 0 pwl(0 {vdd} {T_HOLD:.4g} {vdd} {t_knee:.6g} {V_KNEE} "
                 f"{t_end:.6g} {V_RAMP_END} {tstop:.6g} {V_RAMP_END})", net, flags=re.M)
    decks, outs = {}, {}
    for b in md.BANDS:
        body = re.sub(par_pat, f".param bit0={b & 1} bit1={b >> 1}", net, flags=re.M)
        # the bias nodes' DC map does not depend on the band (the band switches carry no DC
        # current): band 0's deck makes it for all four, over the part that line_tables uses
        # (DC_MAP_LO to VDD - DC_MAP_TOP) in 10 mV steps
        dc = (f"dc vc {DC_MAP_LO:.2f} {vdd - DC_MAP_TOP + 0.005:.4f} 0.01\n"
              "wrdata line_dc.txt v(xdut.vbp) v(xdut.vbn)\ndestroy all\n") if b == 0 else ""
        # only the vectors read are kept (ngspice keeps every node otherwise); every DC point of
        # the line needs gmin stepping, and noopiter goes to it at once (the same map, 2.6 times
        # faster)
        body += f"""
.save {LINE_VECTORS}
.option noopiter
.control
set wr_singlescale
set wr_vecnames
{dc}tran 5p {tstop:.6g} 0 {LINE_MAXSTEP * 1e12:.4g}p
wrdata line_b{b}.txt {LINE_VECTORS}
.endc
"""
        decks[f"line_b{b}"] = deck(e, f"odtap model bench: line, band {b}, VCTRL ramp from VDD", body)
        outs[f"line_b{b}"] = (["line_dc.txt"] if b == 0 else []) + [f"line_b{b}.txt"]
    return decks, outs, tstop


ONE_DECK = "* -- one deck only"     # a .control block that serves a deck run whole, not its parts
ONE_DECK_END = "* -- end"


def control_parts(text: str, marks: list[tuple[str, str]], source: str) -> dict[str, str]:
    """The .control section of a bench deck's text cut at its marker lines, for a command bench
    that runs the deck's parts as decks of their own: {'common': the lines before the first
    marker, name: the lines from that name's marker to the next}, `marks` being (name, the start
    of its marker line) in the order the section holds them. The lines from a "* -- one deck only" line to the
    next "* -- end" line serve the deck run whole and are left out of every part. Raises
    BenchError (naming `source`) when the section, a marker or a block's end is missing, doubled
    or out of order, or when a part holds no command."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{source}: not one .control ... .endc section")
    kept, inside = [], False
    for ln in lines[starts[0] + 1:ends[0]]:
        t = ln.strip()
        if t.startswith(ONE_DECK):
            if inside:
                raise BenchError(f"{source}: a '{ONE_DECK}' block opens inside another")
            inside = True
        elif t == ONE_DECK_END:
            if not inside:
                raise BenchError(f"{source}: a '{ONE_DECK_END}' line closes no block")
            inside = False
        elif not inside:
            kept.append(ln)
    if inside:
        raise BenchError(f"{source}: a '{ONE_DECK}' block is not closed")
    at = []
    for name, mark in marks:
        found = [i for i, ln in enumerate(kept) if ln.strip().startswith(mark)]
        if len(found) != 1:
            raise BenchError(f"{source}: {len(found)} lines '{mark}' in .control, one expected")
        at.append(found[0])
    if at != sorted(at):
        raise BenchError(f"{source}: the .control section's markers are out of order")
    parts = {"common": kept[:at[0]]}
    for k, (name, _) in enumerate(marks):
        parts[name] = kept[at[k]:at[k + 1] if k + 1 < len(at) else len(kept)]
    for name, _ in marks:
        if not any(ln.strip() and not ln.strip().startswith("*") for ln in parts[name]):
            raise BenchError(f"{source}: the {name} part of .control is empty")
    return {k: "\n".join(v) for k, v in parts.items()}


def alters_held(control: str, netlist: str, what: str) -> None:
    """Every element that `control` alters (alter NAME, alter @NAME[...]) must be an element of
    `netlist`, and every parameter that it alters (alterparam NAME) a .param of it (or of the
    sign-off header: vdd); otherwise BenchError."""
    for name in sorted(set(re.findall(r"^\s*alter\s+@?(\w+)", control, re.M | re.I))):
        if not re.search(rf"^{re.escape(name)}\s", netlist, re.M | re.I):
            raise BenchError(f"the {what} deck alters {name}, which it does not hold")
    for name in sorted(set(re.findall(r"^\s*alterparam\s+(\w+)", control, re.M | re.I))):
        if name.lower() != "vdd" and not re.search(rf"^\.param\b.*\b{re.escape(name)}\s*=", netlist,
                                                   re.M | re.I):
            raise BenchError(f"the {what} deck alters the parameter {name}, which it does not set")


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


def _bits(k: int) -> str:
    """Trim code k as TRIM2 TRIM1 TRIM0, the static decks' file names' form."""
    return f"{k >> 2}{(k >> 1) & 1}{k & 1}"


def static_file(comp: int, k: int, side: str) -> str:
    return f"st_c{comp}_b{_bits(k)}_{side}.txt"


# ---- the static decks' pump reference: the drawn line's bias alone (vcdl_dc_cut)
VCDL = "odtap_vcdl"
VCDL_CUT = "odtap_vcdl_dccut"
CELL_NODE = re.compile(r"^(x\d+_\w+|ref|b0|b1|p[0-8]|pd)$")      # the cells' nets
# the bias chain's nets: the control and mirror nets, the floor's (af, bf, df3, gf6, sf) and the
# poly resistors' inner nodes
BIAS_NODE = re.compile(r"^(vbp|vbn|nk|ns|iref|vctrl|vdd|vss|af|bf|df3|gf6|sf|net_\w+)$")
BIAS_NETS = ("vbp", "vbn", "nk", "ns", "iref", "vctrl", "vdd", "vss", "af", "gf6")   # each must be in the cut
CUT_CHECK_V = 0.85       # V, the check's VCTRL (CAP_V0, the window's middle, a lock-like level)
CUT_CHECK_CODE = 4       # the check's trim code
CUT_CHECK_TOL = 1e-6     # the check's largest relative difference of i(VCS)


def _elements(body: list[str]) -> list[tuple[str, list[str], str | None]]:
    """The elements of a subcircuit's body lines (continuations joined, comments dropped):
    (line, nodes, model name or None)."""
    joined: list[str] = []
    for ln in body:
        t = ln.strip()
        if not t or t.startswith("*"):
            continue
        if t.startswith("+"):
            if not joined:
                raise BenchError(f"{VCDL}: a continuation line opens the subcircuit")
            joined[-1] += " " + t[1:].strip()
        else:
            joined.append(t)
    out = []
    for ln in joined:
        tok = ln.split()
        kind = tok[0][0].lower()
        pos = []
        for x in tok[1:]:
            if "=" in x:
                break
            pos.append(x)
        if kind == "x":
            if len(pos) < 3:
                raise BenchError(f"{VCDL}: device {tok[0]} has no model name ({ln[:60]})")
            nodes, model = pos[:-1], pos[-1]
        elif kind in "crl":
            if len(pos) < 3:
                raise BenchError(f"{VCDL}: element {tok[0]} has no value ({ln[:60]})")
            nodes, model = pos[:2], None
        elif kind in "md":
            n = 4 if kind == "m" else 2
            if len(pos) < n + 1:
                raise BenchError(f"{VCDL}: device {tok[0]} has no model name ({ln[:60]})")
            nodes, model = pos[:n], pos[n]
        elif ln.lower().startswith((".subckt", ".ends")):
            raise BenchError(f"{VCDL}: a nested subcircuit ({ln[:60]})")
        else:
            raise BenchError(f"{VCDL}: element {tok[0]} of an unexpected kind ({ln[:60]})")
        if model is not None and (CELL_NODE.match(model.lower()) or BIAS_NODE.match(model.lower())
                                  or not re.match(r"^[a-z_]\w*$", model, re.I)):
            raise BenchError(f"{VCDL}: device {tok[0]} has no model name ({ln[:60]})")
        out.append((ln, nodes, model))
    return out


def vcdl_dc_cut(netlist_text: str) -> tuple[str, dict]:
    """A subcircuit odtap_vcdl_dccut, with odtap_vcdl's ports, of the devices and capacitors of
    $SIGNOFF_NETLIST's odtap_vcdl none of whose nodes is a cell's: the line's bias chain alone.

    The extracted line's nets are of two kinds. The cells' (the delay cells, their band
    switches and loads): x<k>_..., REF, B0, B1, P0..P8 and pd. The bias chain's: vbp, vbn, nk,
    ns, the floor current's af, bf, df3, gf6 and sf, IREF, VCTRL, VDD, VSS and the poly
    resistors' net_... nodes. The cut keeps every element
    whose nodes are all the bias chain's; the elements it drops touch a cell's net: the cells'
    own devices, the starving transistors' gates on vbp and vbn (their drains and sources are
    the cells'), and the coupling capacitors. In DC it is exact when the cells carry no DC
    current, which is the pump's static decks' case (REF held low): a capacitor carries none, a
    MOS gate draws none, and a starving transistor in series with an idle cell carries none, so
    nothing that is cut moves a bias net, and IREF (the pump's reference) is the whole line's.
    It is for DC only: the transient and AC decks (t_rst, the loop capacitance, the line) keep
    the whole line, whose capacitances and switching they need. pump_cut_check_decks checks it
    against the whole line at one point in every run.

    Raises BenchError when the netlist does not look as expected: no odtap_vcdl, a net that is
    neither kind, a device with no model name, an element of another kind, a bias net missing
    from the cut, or nothing cut. Returns (the subcircuit's text, counts for the record)."""
    m = re.search(rf"^\.subckt\s+{VCDL}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", netlist_text,
                  re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{VCDL} is not in $SIGNOFF_NETLIST")
    ports = m.group(1).split()
    elems = _elements(m.group(2).splitlines())
    keep, cut = [], []
    for ln, nodes, _ in elems:
        low = [n.lower() for n in nodes]
        odd = [n for n in low if not (CELL_NODE.match(n) or BIAS_NODE.match(n))]
        if odd:
            raise BenchError(f"{VCDL}: net {odd[0]} is neither a cell's nor the bias chain's "
                             f"({ln[:60]})")
        (keep if all(BIAS_NODE.match(n) for n in low) else cut).append((ln, low))
    if not cut:
        raise BenchError(f"{VCDL}: nothing is cut (no element touches a cell's net)")
    kept_nodes = {n for _, low in keep for n in low}
    absent = [n for n in BIAS_NETS if n not in kept_nodes]
    if absent:
        raise BenchError(f"{VCDL}: the bias chain lacks net {absent[0]} (no element of the cut "
                         "touches it)")
    n_dev = sum(1 for ln, _ in keep if ln[0].lower() != "c")
    n_cap = len(keep) - n_dev
    text = (f"* {VCDL}'s bias chain alone (odtap.blocks.vcdl_dc_cut): {n_dev} devices and {n_cap} "
            f"capacitors of {len(elems)} elements; for DC with the cells idle\n"
            f".subckt {VCDL_CUT} {' '.join(ports)}\n" + "\n".join(ln for ln, _ in keep)
            + f"\n.ends {VCDL_CUT}\n")
    return text, dict(cut_devices=n_dev, cut_capacitors=n_cap, line_elements=len(elems))


def _static_net(e: dict, cut: bool) -> str:
    """benches/pump.sp's common and static sections; with cut, its line (the only odtap_vcdl
    instance there, which gives the pump's reference) is the bias chain alone (vcdl_dc_cut)."""
    sec = _sections(ROOT / "benches" / "pump.sp")
    net = sec["common"] + sec["static"]
    for name in ("VCS", "VCOMPS", "VT0S", "VT1S", "VT2S", "VAUP", "VAUPB", "VADN", "VADNB"):
        if not re.search(rf"^{name}\s", net, re.M):
            raise BenchError(f"benches/pump.sp: no source {name} in its static instance")
    if not cut:
        return net
    pat = re.compile(rf"^(X\S+\s.*\s){VCDL}\s*$", re.M | re.I)
    found = pat.findall(net)
    if len(found) != 1:
        raise BenchError(f"benches/pump.sp: {len(found)} {VCDL} instances in the static section, "
                         "one expected")
    sub, _ = vcdl_dc_cut(Path(e["SIGNOFF_NETLIST"]).read_text())
    return sub + pat.sub(lambda mm: mm.group(1) + VCDL_CUT, net)


def _code_up_lines(k: int) -> str:
    """Control lines of the static decks: trim code k on TRIM2:0 (sources VT2S..VT0S) and the
    source side on (UP on, DN off; each inverter's input is the complement of its output)."""
    return (f"let lv = {k & 1} * $&vddc\nalter VT0S dc = $&lv\n"
            f"let lv = {(k >> 1) & 1} * $&vddc\nalter VT1S dc = $&lv\n"
            f"let lv = {k >> 2} * $&vddc\nalter VT2S dc = $&lv\n"
            "alter VAUP dc = 0\nalter VAUPB dc = $&vddc\nalter VADN dc = $&vddc\nalter VADNB dc = 0\n")


def pump_cut_check_decks(e: dict) -> dict[str, tuple[str, list[str]]]:
    """Two one-point decks: i(VCS) of the static instance at CUT_CHECK_V, code CUT_CHECK_CODE,
    COMP = 1, UP on, with the whole extracted line (cutchk_full) and with its bias chain alone
    (cutchk_cut); measure_blocks fails unless they agree within CUT_CHECK_TOL (relative)."""
    out = {}
    k = CUT_CHECK_CODE
    for name, cut in (("cutchk_full", False), ("cutchk_cut", True)):
        body = _static_net(e, cut) + f"""
.option noopiter klu
.control
set wr_singlescale
set wr_vecnames
let lv = $&vddc
alter VCOMPS dc = $&lv
{_code_up_lines(k)}dc VCS {CUT_CHECK_V:.4f} {CUT_CHECK_V:.4f} 0.1
let ip = i(VCS)
wrdata chk.txt ip
.endc
"""
        what = "the line's bias chain alone" if cut else "the whole extracted line"
        out[name] = (deck(e, f"odtap model bench: pump source current at {CUT_CHECK_V} V, code {k}, "
                             f"with {what}", body), ["chk.txt"])
    return out


def pump_cut_check(folders: dict[str, Path]) -> dict:
    """The cut's check (pump_cut_check_decks): raises unless the two currents agree within
    CUT_CHECK_TOL; returns them and their relative difference."""
    cur = {}
    for name in ("cutchk_full", "cutchk_cut"):
        f = folders[name] / "chk.txt"
        rows = [ln.split() for ln in f.read_text().splitlines()[1:] if ln.strip()] if f.is_file() else []
        try:
            i = float(rows[0][1]) if len(rows) == 1 and len(rows[0]) == 2 else math.nan
        except ValueError:
            i = math.nan
        if not (math.isfinite(i) and i > 0):
            raise BenchError(f"{name}: {f} does not hold one positive source current")
        cur[name] = i
    rel = abs(cur["cutchk_cut"] - cur["cutchk_full"]) / cur["cutchk_full"]
    if not rel <= CUT_CHECK_TOL:
        raise BenchError(f"the pump's reference from the line's bias chain alone is not the whole "
                         f"line's: i(VCS) {cur['cutchk_cut']:.10e} against {cur['cutchk_full']:.10e} A "
                         f"at {CUT_CHECK_V} V (relative {rel:.3e}, more than {CUT_CHECK_TOL:g})")
    return dict(cut_check_full_a=cur["cutchk_full"], cut_check_cut_a=cur["cutchk_cut"],
                cut_check_rel=rel)


def pump_static_deck(e: dict, comp: int, codes: tuple[int, ...]) -> tuple[str, list[str]]:
    """The static instance of benches/pump.sp alone (its PFD-driven copy left out, since an
    unpowered copy slows every DC point), swept over VCTRL at one COMP for each trim code of
    `codes` (pump_plan): st_c<comp>_b<TRIM2 TRIM1 TRIM0>_<up|dn>.txt. The pump's reference comes
    from the line's bias chain alone (vcdl_dc_cut: exact in DC with REF low, and checked in
    every run by pump_cut_check_decks), which takes the DC points less than half the time of the
    whole extracted line's."""
    if not codes or any(k not in md.CODES for k in codes):
        raise BenchError(f"pump static deck: codes {codes} are not trim codes 0..7")
    net = _static_net(e, cut=True)
    v0, v1, dv = pump_sweep_points(e["vdd"])
    sweeps = []
    for k in codes:
        sweeps.append(f"""* trim code {k}
{_code_up_lines(k)}dc VCS {v0:.4f} {v1 + 1e-4:.4f} {dv:.6f}
let ip = i(VCS)
wrdata {static_file(comp, k, "up")} ip
alter VAUP dc = $&vddc
alter VAUPB dc = 0
alter VADN dc = 0
alter VADNB dc = $&vddc
dc VCS {v0:.4f} {v1 + 1e-4:.4f} {dv:.6f}
let ip = i(VCS)
wrdata {static_file(comp, k, "dn")} ip""")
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
""" + "\n".join(sweeps) + """
.endc
"""
    outs = [static_file(comp, k, s) for k in codes for s in ("up", "dn")]
    return deck(e, f"odtap model bench: pump currents over VCTRL, COMP = {comp}, codes "
                   f"{' '.join(map(str, codes))}", body), outs


def pump_dyn_deck(e: dict) -> tuple[str, list[str]]:
    """The PFD-driven copy of benches/pump.sp alone, coincident REF and FB edges at COMP = 1,
    run to T_RST_STOP: the UP and DN widths of cycles T_RST_CYCLES give the detector's reset
    time t_rst."""
    sec = _sections(ROOT / "benches" / "pump.sp")
    body = sec["common"] + sec["dynamic"] + f"""
.save v(up1) v(dn1)
.option noopiter klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {T_RST_STOP:.4g} 0 6.25p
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


def cap_levels(vdd: float) -> np.ndarray:
    """The VCTRL levels of the capacitance's AC points: the pump sweep's points (PUMP_V0 to VDD
    in equal steps of at most PUMP_DV) and CAP_V0."""
    v0, v1, dv = pump_sweep_points(vdd)
    n = round((v1 - v0) / dv)
    return np.unique(np.round(np.concatenate((v0 + dv * np.arange(n + 1), [CAP_V0])), 6))


def cap_deck(e: dict) -> tuple[str, list[str]]:
    """The loop capacitance on odtap_core as the loop has it: VCTRL held by an AC source,
    c_loop = Im(Y) / (2 pi f) at 10 MHz (capacitor, line, pump and wire), at CAP_V0 (cap.param,
    with the capacitor alone beside it, c_cloop) and at every level of cap_levels (capv.txt:
    VCTRL, c_loop, c_cloop; one operating point and one AC point each)."""
    levels = " ".join(f"{v:.6f}" for v in cap_levels(e["vdd"]))   # cap_table reads them back
    body = core_subckt() + CORE_CONTROLS + f"""
VR0 r0 0 0
XK1 vdd 0 ref b0 b1 t0 t1 t2 comp r0 pfden ck1 vc p0a p8a qa0 qa1 qa2 qa3 wloa whia odtap_core
Cwire1 ck1 0 200f
VAC vc 0 dc {CAP_V0} ac 1
XC2 vc2 0 odtap_cloop
VAC2 vc2 0 dc {CAP_V0} ac 1
.option noopiter klu
.control
ac lin 1 10meg 10meg
let cl = -imag(i(VAC))/(2*pi*1e7)
let cc = -imag(i(VAC2))/(2*pi*1e7)
echo "c_loop = $&cl" > cap.param
echo "c_cloop = $&cc" >> cap.param
destroy all
echo "vctrl c_loop c_cloop" > capv.txt
foreach vl {levels}
  alter VAC dc = $vl
  alter VAC2 dc = $vl
  ac lin 1 10meg 10meg
  let cl = -imag(i(VAC))/(2*pi*1e7)
  let cc = -imag(i(VAC2))/(2*pi*1e7)
  echo "$vl $&cl $&cc" >> capv.txt
  destroy all
end
.endc
"""
    return deck(e, "odtap model bench: loop capacitance on VCTRL (AC)", body), ["cap.param", "capv.txt"]


def cap_table(path: Path, vdd: float, grid: np.ndarray) -> np.ndarray:
    """c_loop(V) on the grid from capv.txt: a monotone cubic through the AC points, held at their
    ends. Raises unless every level of cap_levels is there with a capacitance above the capacitor
    alone's."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no capacitance table")
    rows = [ln.split() for ln in Path(path).read_text().splitlines()[1:] if ln.strip()]
    try:
        tab = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise BenchError(f"{path}: a row is not three numbers") from None
    want = cap_levels(vdd)
    if tab.ndim != 2 or tab.shape != (want.size, 3) or np.any(np.abs(tab[:, 0] - want) > 1e-5):
        raise BenchError(f"{path}: not the AC points at {want.round(3).tolist()} V")
    if not np.all(np.isfinite(tab)) or np.any(tab[:, 2] <= 0) or np.any(tab[:, 1] < tab[:, 2]):
        raise BenchError(f"{path}: a capacitance is not positive or lies below the capacitor's")
    return PchipInterpolator(tab[:, 0], tab[:, 1])(np.clip(grid, tab[0, 0], tab[-1, 0]))


def vreset_deck(e: dict) -> tuple[str, list[str]]:
    """The level that VRST pulls VCTRL to: the operating point of odtap_core with VRST = 1,
    PFDEN = 0 and VCTRL free."""
    body = core_subckt() + CORE_CONTROLS + """
VR1 r1 0 {vdd}
XK2 vdd 0 ref b0 b1 t0 t1 t2 comp r1 pfden ck2 vr p0b p8b qb0 qb1 qb2 qb3 wlob whib odtap_core
Cwire2 ck2 0 200f
.option noopiter klu
.control
op
let vres = v(vr)
echo "v_reset = $&vres" > vreset.param
.endc
"""
    return deck(e, "odtap model bench: the VRST level of VCTRL (operating point)", body), ["vreset.param"]


def vwin_deck(e: dict) -> tuple[str, list[str]]:
    """The window detector alone: benches/vwin.sp's own netlist (its benches/vwin_harness.sp
    inlined: odtap_vwin with odtap_bias's IBCP as its bias, VCTRL a loop-like node behind 1 MOhm,
    the outputs into kit flip-flops) and its run 1 alone, the ramp from 0.30 V up to 1.50 V and
    back with its slow windows over the thresholds (1 us maximum step), writing ramp.txt: v(vcw)
    (the detector's VCTRL), LO, HI. vwin_thresholds reads the four thresholds from it by the vwin
    bench's own definition (benches/vwin_post.py)."""
    net = _netlist_of(ROOT / "benches" / "vwin.sp", ".control")
    for need in ("XW vddw 0 vcp ib lo hi odtap_vwin", "VRAMP n1 0 pwl(", "RS nsrc vcw {rs}"):
        if need not in net:
            raise BenchError(f"benches/vwin.sp: its netlist has no {need!r}")
    body = net + """
.save v(vcw) v(lo) v(hi)
.control
set wr_singlescale
set wr_vecnames
tran 1u 1435u 0 1u
wrdata ramp.txt v(vcw) v(lo) v(hi)
.endc
"""
    return deck(e, "odtap model bench: the window detector's thresholds (odtap_vwin, ramp)", body), ["ramp.txt"]


def vwin_thresholds(path: Path, vdd: float) -> dict[str, float]:
    """The window detector's thresholds (lo_fall, lo_rise, hi_fall, hi_rise, V) from the ramp deck's
    table, by benches/vwin_post.py's thresholds() (one edge of each output per crossing, each in a
    slow window of the ramp, positive hysteresis; any miss raises)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("vwin_post", ROOT / "benches" / "vwin_post.py")
    vp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(vp)
    if not Path(path).is_file():
        raise BenchError(f"{path}: no ramp table of the window detector")
    w = ms.read_wrdata(path)
    try:
        lo, hi = ms.column(w, "v(lo)"), ms.column(w, "v(hi)")
        # the outputs' level as the vwin bench takes it: LO high at the ramp's start (0.30 V)
        level = float(lo[0])
        if abs(level - vdd) > 0.05 * vdd or hi[0] > 0.1 * vdd:
            raise ms.MeasureError(f"at the ramp's start LO = {lo[0]:.3f} V and HI = {hi[0]:.3f} V: "
                                  f"LO high (VDD {vdd:.3f} V) and HI low are needed")
        th = vp.thresholds(ms.column(w, "time"), ms.column(w, vp.VCTRL_COLUMN), lo, hi, level)
    except ms.MeasureError as exc:
        raise BenchError(f"window detector: {exc}") from None
    out = dict(lo_fall=th["vlo_fall_v"], lo_rise=th["vlo_rise_v"], hi_fall=th["vhi_fall_v"],
               hi_rise=th["vhi_rise_v"])
    try:
        return md.check_vwin(out, vdd)
    except md.ModelError as exc:
        raise BenchError(f"window detector: {exc}") from None


# ------------------------------------------------------------------------------- post
def line_dc_map(folders: dict[str, Path], vdd: float) -> dict[str, np.ndarray]:
    """Band 0's DC sweep of the bias nodes (VBP, VBN against VCTRL), over the part that maps the
    bias back to VCTRL."""
    wdc = ms.read_wrdata(folders["line_b0"] / "line_dc.txt")
    dc = dict(vc=ms.column(wdc, "v-sweep"), vbp=ms.column(wdc, "v(xdut.vbp)"),
              vbn=ms.column(wdc, "v(xdut.vbn)"))
    # The map from the bias back to VCTRL is used from DC_MAP_LO to VDD - DC_MAP_TOP (the window
    # and the ramp's start lie inside): below, MNC is off and the floor alone sets the bias, so VBP and
    # VBN are flat to within tens of microvolts (the drawn line's sweep at ss_hot at d66b1be moved
    # by up to 100 uV the wrong way there); at the top MPM leaves saturation and VBN falls.
    keep = (dc["vc"] >= DC_MAP_LO - 1e-9) & (dc["vc"] <= vdd - DC_MAP_TOP + 1e-9)
    dc = {k: v[keep] for k, v in dc.items()}
    if np.any(np.diff(dc["vbp"]) >= 0) or np.any(np.diff(dc["vbn"]) <= 0):
        raise BenchError(f"VBP or VBN is not monotonic over the DC sweep {DC_MAP_LO} V..VDD - {DC_MAP_TOP} V")
    return dc


LAG_SETTLE = 6e-9     # s: the lag is fitted from this long after the ramp's knee (V_KNEE) ...
LAG_END = 2e-9        # ... to this long before the ramp's end (as line.sp's window, RAMP_T0 + 6 ns
#                       to RAMP_T1 - 2 ns, on its ramp from 1.30 V at 15 mV/ns)
LAG_MAX = 8e-9        # s, the longest lag searched


def line_bias_lag(folders: dict[str, Path], vdd: float) -> tuple[float, dict]:
    """The line's bias lag from the model bench's own line decks: for each band, the delay of VBP
    and of VBN behind VCTRL (bias_lag, the line bench's method) on the deck's slow ramp (from
    V_KNEE at RAMP down, from LAG_SETTLE after the knee to where the ramp reaches the DC map's
    bottom DC_MAP_LO, or LAG_END before the run's end if that comes first); the
    figure is the mean over the bands of the mean of the two nodes (each edge crosses one
    N-starved and one P-starved stage in every cell, as effective_vctrl averages them). Returns
    (lag in s, {b<b>_bias_lag_p_ps, b<b>_bias_lag_n_ps}). Raises when a lag can't be found.
    The figure averages the lag over the ramp (1.2 V down to 0.3 V): at tt it is 2.04 ns, where a
    VCTRL step at the loop's lock point (0.816 V, REF running) gives the cells' delays a time
    constant of about 3.5 ns (the note "Model agreement: the transistor loop's step response is
    not the model's exponential")."""
    dc = line_dc_map(folders, vdd)
    t_knee = T_HOLD + (vdd - V_KNEE) / RAMP_FAST
    t_end = t_knee + (V_KNEE - V_RAMP_END) / RAMP
    t_lo = t_knee + (V_KNEE - DC_MAP_LO) / RAMP    # the ramp at the DC map's bottom
    lags, info = [], {}
    for b in md.BANDS:
        w = ms.read_wrdata(folders[f"line_b{b}"] / f"line_b{b}.txt")
        t, vc = ms.column(w, "time"), ms.column(w, "v(vc)")
        win = dict(t0=t_knee + LAG_SETTLE, t1=min(t_lo, t_end - LAG_END, t[-1]), lag_max=LAG_MAX)
        try:
            lp = bias_lag(t, vc, ms.column(w, "v(xdut.vbp)"), dc["vc"], dc["vbp"], **win)
            ln = bias_lag(t, vc, ms.column(w, "v(xdut.vbn)"), dc["vc"], dc["vbn"], **win)
        except ms.MeasureError as exc:
            raise BenchError(f"line band {b}: {exc}") from None
        info[f"b{b}_bias_lag_p_ps"] = lp * 1e12
        info[f"b{b}_bias_lag_n_ps"] = ln * 1e12
        lags.append(0.5 * (lp + ln))
    return float(np.mean(lags)), info


def line_tables(folders: dict[str, Path], vdd: float) -> tuple[np.ndarray, dict[int, np.ndarray], dict]:
    """Each band's D(V) on a common grid (the range every band's every hop was sampled over).
    A pulse that the line loses at VCTRL_LO or above (follow's losses, tagged with the VCTRL that
    the cells saw) raises, naming the band, that VCTRL and the reference period, as the line
    bench does; info["b<b>_lost_below_window"] counts those lost below the window, whose paths
    end there.
    info["delay0"] holds each band's cell 0 (the input stage, REF -> P0) on the same grid, which
    the model's step kernels take (P0 is REF after a starved cell on the same bias)."""
    fine = np.round(np.arange(0.20, vdd + 1e-9, 0.005), 4)
    curves, info = {}, {}
    curves0 = {}
    dc = line_dc_map(folders, vdd)
    for b in md.BANDS:
        f = folders[f"line_b{b}"]
        w = ms.read_wrdata(f / f"line_b{b}.txt")
        t = ms.column(w, "time")
        lvl, hys = vdd / 2, 0.05 * vdd
        rise = [ms.crossings(t, ms.column(w, f"v({n})"), lvl, "rise", hys) for n in NODES]
        losses: list = []
        try:
            paths = follow(rise, t_stop=float(t[-1]), losses=losses)
        except ms.MeasureError as exc:
            raise BenchError(f"line band {b}: {exc}") from None
        te, ve = effective_vctrl(t, w, dc)
        losses = tag_losses(losses, te, ve)
        inside = [x for x in losses if x.vctrl >= md.VCTRL_LO]
        if inside:
            raise BenchError("line: " + loss_report(inside, b, T_REF))
        info[f"b{b}_lost_below_window"] = len(losses)
        try:
            hops = hop_curves(paths, te, ve)
        except HopSpanError as exc:
            fault = unread_bottom_report(exc, losses, b, T_REF)
            raise BenchError("line: " + fault if fault else f"line band {b}: {exc}") from None
        except ms.MeasureError as exc:
            raise BenchError(f"line band {b}: {exc}") from None
        d = np.array([c(fine) for c in hops[1:]]).sum(axis=0)    # cells 1..8: P0 -> P8
        curves[b] = d
        curves0[b] = hops[0](fine)                                  # cell 0: REF -> P0
    ok = np.all([np.isfinite(curves[b]) & np.isfinite(curves0[b]) for b in md.BANDS], axis=0)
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
    tables0 = {b: np.interp(grid, fine, np.where(ok, curves0[b], 0.0)) for b in md.BANDS}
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
    info["delay0"] = {b: tables0[b][keep] for b in md.BANDS}
    if grid[0] > md.VCTRL_LO or grid[-1] < md.VCTRL_HI:
        raise BenchError(f"the line table spans {grid[0]:.3f}..{grid[-1]:.3f} V, not the window")
    info["line_v_lo"], info["line_v_hi"] = float(grid[0]), float(grid[-1])
    return grid, tables, info


def pump_tables(folders: dict[str, Path], grid: np.ndarray, vdd: float,
                plan: dict[int, tuple[int, ...]]) -> tuple[dict, dict, float]:
    """The pump's source and sink currents on the grid for each (COMP, code) of `plan`
    (pump_plan) from the static decks, and the detector's reset time t_rst from the PFD-driven
    deck. A sweep of the plan that is missing raises."""
    iup, idn = {}, {}
    for c, codes in sorted(plan.items()):
        folder = folders[f"pump_c{c}"]
        for k in codes:
            for side, tab in (("up", iup), ("dn", idn)):
                f = folder / static_file(c, k, side)
                if not f.is_file():
                    raise BenchError(f"pump sweep c{c} code {k} {side}: {f} was not written")
                w = ms.read_wrdata(f)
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
    w0, w1 = T_RST_CYCLES[0] * T_DEFAULT, T_RST_CYCLES[1] * T_DEFAULT
    tup = ms.pulse_widths(t, ms.column(d, "v(up1)"), vdd / 2, w0, w1)
    tdn = ms.pulse_widths(t, ms.column(d, "v(dn1)"), vdd / 2, w0, w1)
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


# CPU seconds of each deck at tt (`signoff sim signoff/odtap.toml model --corner tt --out
# build/run-c2-model-tt` at 09c10d9, extracted line), for run_decks' order only (the longest
# first); a deck not named counts as 0
DECK_COST = dict(line_b0=130, line_b1=112, line_b2=102, line_b3=110, pump_dyn=31, cap=29,
                 pump_c1=25, pump_c0=17, vreset=4, cutchk_full=3, cutchk_cut=2)


def measure_blocks(e: dict, mode: str) -> tuple[md.Blocks, dict]:
    """The blocks at e's corner for the bench's mode ("model" or "agreement": pump_plan says
    which pump tables each measures)."""
    plan = pump_plan(mode, e.get("all_codes", False))
    print("model_bench: pump tables measured: " + "; ".join(
        f"COMP = {c}, codes {' '.join(map(str, ks))}" for c, ks in sorted(plan.items(), reverse=True)),
        file=sys.stderr)
    decks, outs, _ = line_decks(e)
    pumps = {f"pump_c{c}": pump_static_deck(e, c, plan[c]) for c in sorted(plan, reverse=True)}
    pumps.update(pump_cut_check_decks(e))
    pumps["pump_dyn"] = pump_dyn_deck(e)
    pumps["cap"] = cap_deck(e)
    pumps["vreset"] = vreset_deck(e)
    pumps["vwin"] = vwin_deck(e)
    decks = {**decks, **{k: v[0] for k, v in pumps.items()}}
    outs.update({k: v[1] for k, v in pumps.items()})
    folders = run_decks(e, decks, outs, cost=DECK_COST)
    grid, tables, info = line_tables(folders, e["vdd"])
    delay0 = info.pop("delay0")
    info.update(pump_cut_check(folders))
    iup, idn, t_rst = pump_tables(folders, grid, e["vdd"], plan)
    bias_tau, lag_info = line_bias_lag(folders, e["vdd"])
    info.update(lag_info, bias_tau_ps=bias_tau * 1e12)
    cap = ms.read_keyvals(folders["cap"] / "cap.param", ("c_loop", "c_cloop"))
    cap.update(ms.read_keyvals(folders["vreset"] / "vreset.param", ("v_reset",)))
    if not (0 < cap["c_cloop"] <= cap["c_loop"]):
        raise BenchError(f"capacitances out of order: c_cloop {cap['c_cloop']}, c_loop {cap['c_loop']}")
    w, l, m = netlist_cap_size(Path(e["SIGNOFF_NETLIST"]))
    info.update(c_cloop=cap["c_cloop"], cap_w_um=w, cap_l_um=l, cap_m=m)
    vwin = vwin_thresholds(folders["vwin"] / "ramp.txt", e["vdd"])   # printed with the model's figures
    c_v = cap_table(folders["cap"] / "capv.txt", e["vdd"], grid)
    win = (grid >= md.VCTRL_LO - 1e-9) & (grid <= md.VCTRL_HI + 1e-9)
    info.update(c_loop_min_pf=float(c_v[win].min()) * 1e12, c_loop_max_pf=float(c_v[win].max()) * 1e12)
    meta = dict(corner=e["SIGNOFF_CORNER"], run=str(e["dir"]), commit=git_commit(),
                line="benches/line.sp netlist, one VCTRL ramp from VDD per band, odtap.blocks hop curves",
                pump="benches/pump.sp netlist, DC sweeps per (COMP, code); t_rst from PFD cycles 1-2",
                pump_codes={str(c): list(ks) for c, ks in sorted(plan.items())},
                c_loop="AC admittance of VCTRL (odtap_cloop + odtap_cp + odtap_vcdl) at 10 MHz, 0.85 V; "
                       "c_vctrl: the same at the pump sweep's VCTRL levels, monotone cubic between",
                bias_tau="the line decks' VBP and VBN behind the slow VCTRL ramp (bias_lag), "
                         "mean of the two nodes and of the four bands",
                vwin="odtap_vwin alone, benches/vwin.sp netlist and its run 1 (VCTRL ramp up and "
                     "down), thresholds by benches/vwin_post.py's definition",
                **{k: v for k, v in info.items()})
    blocks = md.Blocks(corner=e["SIGNOFF_CORNER"], vdd=e["vdd"], vgrid=grid, delay=tables, iup=iup,
                       idn=idn, t_rst=t_rst, c_loop=cap["c_loop"], v_reset=cap["v_reset"], meta=meta,
                       c_vctrl=c_v, bias_tau=bias_tau, vwin=vwin, delay0=delay0)
    blocks.to_json(e["dir"] / "blocks.json")
    return blocks, info



# ------------------------------------------------------------------------------- step kernels
# Three short block measurements of what the loop does in the first cycles after a reference
# step, taken at the step's own operating point (the band and trim that the logic locks at the
# agreement's period, VCTRL at the model's lock point there), in the loop bench's run:
#   kern_base, kern_vstep, kern_refstep   benches/line.sp's netlist (the line loaded as in the
#            loop, REF through a kit buffer), REF running at 200 MHz, VCTRL held at the lock
#            point; kern_vstep steps VCTRL by KERN_DV in the window that the pump's pulse takes
#            (around P0's edge of REF's rising edge KERN_EDGE0: pump_window, measured on
#            pump_err in the same run, which therefore runs first); kern_refstep delays
#            every REF edge from that rising edge on by the agreement's step, as benches/loop.sp
#            does; kern_base is neither, and the other two are read against it edge by edge
#            (the runs start from an operating point whose bias has not yet settled under the
#            switching; the difference takes that out).
#   pump_base, pump_err   benches/pump.sp's PFD-driven copy (odtap_pfd into odtap_cp, its IREF
#            from its own odtap_vcdl, odtap_cloop on VCTRL) with VCTRL free (.ic at the lock
#            point), the step's trim, COMP = 1: pump_err delays REF's edges by the step from
#            clock cycle PUMP_EDGE0 on and FB's from the next cycle on, so that one comparison
#            sees a phase error of the step's width (FB early: DN); pump_base has none.
KERN_EDGE0 = 3                  # the line harness's REF rising edge (0: the first, at 3.0 ns)
#                                 whose P0 edge the step is taken at (three edges before it)
KERN_EDGES = 7                  # edges k = 0..6 from it are timed
KERN_FINAL = (5, 7)             # edges [first, stop) whose mean change is the final change
KERN_LEN = 4                    # kernel taps kept: edges k = 0..3 (later edges take the final change)
KERN_SETTLED = 0.02             # edge 4's share of the final change must lie within this of 1
KERN_DV = -4e-3                 # V: the step cycle's DN pulse lowers VCTRL by 3 to 5 mV
# The window of kern_vstep's VCTRL ramp is not a constant: pump_window measures it at the corner
# from the detector that drives the pump (pump_err's step cycle), see there.
PATTERN_LEN = 3                 # the pattern term of comparisons k = 0..2 (k = 0 the step's own)
REF_T0, REF_T0_FALL = 3.0e-9, 0.5e-9   # s: the line harness's REF source: first rising and
#                                 falling edges (then every T_REF), 100 ps ramps, starting high
REF_RAMP = 100e-12
PUMP_CLK_T0 = 1e-9              # s: benches/pump.sp's clock: first rising edge (100 ps ramps)
PUMP_EDGE0 = 2                  # the clock cycle whose comparison sees the phase error
PUMP_AFTER = 20e-9              # s: the run goes on this long after that cycle's edge
PUMP_FINAL = 2e-9               # s: the last part of the run, whose mean change is the final one
PUMP_SETTLED = 0.03             # the change 4 to 6 ns before the end within this of the final one
KERN_MAXSTEP = LINE_MAXSTEP     # s, the line decks' time step (and the loop's)
# CPU seconds at tt, for run_decks' order only (the longest first)
KERN_COST = dict(kern_base=70, kern_vstep=70, kern_refstep=70, pump_base=80, pump_err=80)


def pwl_edges(edges: list[tuple[float, float]], v_start: float, ramp: float) -> str:
    """A PWL waveform of the node that starts at v_start and ramps to each level over `ramp`
    from each edge's start time: edges [(start, level)], ascending and apart by more than ramp."""
    pts = [(0.0, v_start)]
    v = v_start
    for t, lv in edges:
        if t <= pts[-1][0]:
            raise BenchError(f"pwl edges out of order at {t:.4e} s")
        pts.append((t, v))
        pts.append((t + ramp, lv))
        v = lv
    return "pwl(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + ")"


def line_ref_edges(vdd: float, tstop: float, step: float = 0.0, from_edge: int = 0) -> list:
    """The line harness's REF source (starts high, falls at REF_T0_FALL + k T, rises at REF_T0 +
    k T) with every edge from rising edge `from_edge` on `step` later (benches/loop.sp's step)."""
    t_step = REF_T0 + from_edge * T_REF
    ev = []
    k = 0
    while True:
        tf, tr = REF_T0_FALL + k * T_REF, REF_T0 + k * T_REF
        for t, lv in ((tf, 0.0), (tr, vdd)):
            if t >= tstop:
                return ev
            ev.append((t + (step if t >= t_step - 1e-15 else 0.0), lv))
        k += 1


def clock_edges(vdd: float, tstop: float, step: float = 0.0, from_edge: int = 0) -> list:
    """benches/pump.sp's clock (starts low, rises at PUMP_CLK_T0 + k T, falls T/2 later) with every
    edge from rising edge `from_edge` on `step` later."""
    t_step = PUMP_CLK_T0 + from_edge * T_REF
    ev = []
    k = 0
    while True:
        tr, tf = PUMP_CLK_T0 + k * T_REF, PUMP_CLK_T0 + k * T_REF + T_REF / 2
        for t, lv in ((tr, vdd), (tf, 0.0)):
            if t >= tstop:
                return ev
            ev.append((t + (step if t >= t_step - 1e-15 else 0.0), lv))
        k += 1


def ref_buffer_delay(folder: Path, vdd: float) -> float:
    """The line decks' REF buffer: the mean delay from the harness's source edge (its 50 % point)
    to REF's rising crossing, over the rising edges of a line deck's run (it does not depend on
    VCTRL)."""
    w = ms.read_wrdata(folder)
    t = ms.column(w, "time")
    r = ms.crossings(t, ms.column(w, "v(ref)"), vdd / 2, "rise", 0.05 * vdd)
    if r.size < 3:
        raise BenchError(f"{folder}: fewer than 3 REF edges")
    k = np.round((r - REF_T0) / T_REF).astype(int)
    d = r - (REF_T0 + k * T_REF + REF_RAMP / 2)
    if np.any(d <= 0) or np.any(d > 1e-9) or np.ptp(d) > 5e-12:
        raise BenchError(f"{folder}: REF's buffer delay {d.min() * 1e12:.1f}..{d.max() * 1e12:.1f} ps "
                         "is not one delay under 1 ns")
    return float(d.mean())


def kernel_tstop(step: float) -> float:
    """The kernel decks' length: the last timed edge's P8 crossing (about 1.1 periods after its
    REF edge at the lock point) with margin."""
    return REF_T0 + (KERN_EDGE0 + KERN_EDGES - 1) * T_REF + 1.4 * T_REF + step


def kernel_decks(e: dict, band: int, v0: float, t_p0: float, step: float,
                 win: tuple[float, float]) -> dict[str, tuple[str, list[str]]]:
    """The three line decks of the step kernels (see the section's header): band `band`, VCTRL
    held at v0; t_p0 is P0's edge of REF's rising edge KERN_EDGE0 (from the line decks: REF's
    buffer and cell 0's table), and kern_vstep's VCTRL ramps by KERN_DV from t_p0 + win[0] to
    t_p0 + win[1] (win: pump_window, the pump's DN-alone window around the detector's REF edge)."""
    vdd = e["vdd"]
    net = line_netlist()
    vc_pat = r"^VC vc 0 pwl\(.*\)$"
    par_pat = r"^\.param bit0=0 bit1=0$"
    vr_line = "VR rin 0 pulse({vdd} 0 0.5n 100p 100p 2.4n 5n)"
    if not re.search(vc_pat, net, re.M) or not re.search(par_pat, net, re.M) or net.count(vr_line) != 1:
        raise BenchError("benches/line.sp: its VC source, band .param line or REF source is not where expected")
    net = re.sub(par_pat, f".param bit0={band & 1} bit1={band >> 1}", net, flags=re.M)
    tstop = kernel_tstop(step)
    if not win[1] > win[0]:
        raise BenchError(f"step kernel: the window {win[0] * 1e12:.1f}..{win[1] * 1e12:.1f} ps is empty")
    t1, t2 = t_p0 + win[0], t_p0 + win[1]
    vecs = "v(vc) v(ref) v(p0) v(p8)"
    out = {}
    for name in ("kern_base", "kern_vstep", "kern_refstep"):
        vc = (f"pwl(0 {v0:.6f} {t1:.6e} {v0:.6f} {t2:.6e} {v0 + KERN_DV:.6f})" if name == "kern_vstep"
              else f"{v0:.6f}")
        ref = pwl_edges(line_ref_edges(vdd, tstop, step if name == "kern_refstep" else 0.0, KERN_EDGE0),
                        vdd, REF_RAMP)
        body = re.sub(vc_pat, f"VC vc 0 {vc}", net, flags=re.M).replace(vr_line, f"VR rin 0 {ref}")
        body += f"""
.save {vecs}
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop:.6g} 0 {KERN_MAXSTEP * 1e12:.4g}p
wrdata kern.txt {vecs}
.endc
"""
        what = {"kern_base": "VCTRL held",
                "kern_vstep": (f"VCTRL stepped by {KERN_DV * 1e3:.0f} mV from P0's edge "
                               f"{win[0] * 1e12:+.1f} to {win[1] * 1e12:+.1f} ps"),
                "kern_refstep": f"VCTRL held, REF stepped by {step * 1e12:.0f} ps"}[name]
        out[name] = (deck(e, f"odtap model bench: step kernel, line band {band} at {v0:.4f} V, {what}", body),
                     ["kern.txt"])
    return out


def line_edges(path: Path, vdd: float, n_edges: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """REF, P0 and P8 rising crossings of REF's edges 0..n_edges-1 in a kernel deck's table: for
    each REF edge the next P0 edge and the P8 edge of the same launch (the first after P0's edge
    plus half a period; at the lock point P8 of the edge before comes at about P0's time)."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no table")
    w = ms.read_wrdata(path)
    t = ms.column(w, "time")
    lvl, hys = vdd / 2, 0.05 * vdd
    r, p0, p8 = (ms.crossings(t, ms.column(w, f"v({n})"), lvl, "rise", hys) for n in ("ref", "p0", "p8"))
    if r.size < n_edges:
        raise BenchError(f"{path}: {r.size} REF edges, {n_edges} needed")
    out0, out8 = [], []
    for tr in r[:n_edges]:
        a = p0[p0 > tr]
        if a.size == 0 or a[0] - tr > T_REF / 2:
            raise BenchError(f"{path}: no P0 edge within half a period after REF's edge at {tr:.4e} s")
        b = p8[p8 > a[0] + T_REF / 2]
        if b.size == 0 or b[0] - a[0] > 1.5 * T_REF:
            raise BenchError(f"{path}: no P8 edge of the launch at {a[0]:.4e} s")
        out0.append(a[0])
        out8.append(b[0])
    return r[:n_edges], np.array(out0), np.array(out8)


def kernel_post(folders: dict[str, Path], vdd: float, band: int, v0: float,
                blocks: md.Blocks) -> tuple[dict, dict]:
    """The line kernel and the pattern term from the three kernel decks (see the section's header).

    For each REF edge j: Dtot[j] = t(P8) - t(REF) (cells 0 to 8) and d0[j] = t(P0) - t(REF) (cell
    0), each deck less the base deck. With E0 = KERN_EDGE0:
      line kernel  H[k] = dDtot[E0 + k] / dDtot_final, H0[k] = dd0[E0 + k] / dd0_final (k = 0..3;
                   the final change is the mean of edges KERN_FINAL); h, h0 their increments
      pattern      p[k] = dDtot[E0 + k - 1] - dd0[E0 + k], k = 0..2: the moves, at the detector,
                   of the comparisons from the step's own on (P8 of the edge before against P0)
    Raises when a change has the wrong sign, has not reached its final value by edge 4, or lies
    outside half to twice the line tables' static change."""
    n = KERN_EDGE0 + KERN_EDGES
    E0 = KERN_EDGE0
    eds = {name: line_edges(folders[name] / "kern.txt", vdd, n)
           for name in ("kern_base", "kern_vstep", "kern_refstep")}
    r0, a0, b0 = eds["kern_base"]
    out, info = {}, {}
    # (a) the line kernel
    r1, a1, b1 = eds["kern_vstep"]
    dtot = (b1 - r1) - (b0 - r0)
    dd0 = (a1 - r1) - (a0 - r0)
    k = np.arange(KERN_EDGES)
    fin_t = float(np.mean(dtot[E0 + KERN_FINAL[0]:E0 + KERN_FINAL[1]]))
    fin_0 = float(np.mean(dd0[E0 + KERN_FINAL[0]:E0 + KERN_FINAL[1]]))
    st_t = (blocks.line_delay(band, v0 + KERN_DV) + blocks.cell0_delay(band, v0 + KERN_DV)
            - blocks.line_delay(band, v0) - blocks.cell0_delay(band, v0))
    st_0 = blocks.cell0_delay(band, v0 + KERN_DV) - blocks.cell0_delay(band, v0)
    for nm, fin, st in (("line", fin_t, st_t), ("cell 0", fin_0, st_0)):
        if not (fin > 0 and st > 0 and 0.5 < fin / st < 2):
            raise BenchError(f"step kernel: the {nm}'s final change {fin * 1e12:.3f} ps for "
                             f"{KERN_DV * 1e3:.0f} mV is not the tables' {st * 1e12:.3f} ps within a "
                             "factor of 2 with its sign")
    H = dtot[E0:E0 + KERN_EDGES] / fin_t
    H0 = dd0[E0:E0 + KERN_EDGES] / fin_0
    for nm, x in (("line", H), ("cell 0", H0)):
        if abs(x[KERN_LEN] - 1) > KERN_SETTLED:
            raise BenchError(f"step kernel: the {nm}'s edge {KERN_LEN} takes {x[KERN_LEN]:.4f} of the "
                             f"final change (not within {KERN_SETTLED} of 1): not settled")
    out["line"] = np.diff(np.concatenate(([0.0], H[:KERN_LEN]))).tolist()
    out["cell0"] = np.diff(np.concatenate(([0.0], H0[:KERN_LEN]))).tolist()
    for j in k:
        info[f"kern_H{j}"] = float(H[j])
        info[f"kern_H0_{j}"] = float(H0[j])
    info.update(kern_final_ps=fin_t * 1e12, kern_final_table_ps=st_t * 1e12,
                kern_cell0_final_ps=fin_0 * 1e12, kern_cell0_final_table_ps=st_0 * 1e12)
    # (b) the pattern term
    r2, a2, b2 = eds["kern_refstep"]
    dtot2 = (b2 - r2) - (b0 - r0)
    dd02 = (a2 - r2) - (a0 - r0)
    p = [float(dtot2[E0 + j - 1] - dd02[E0 + j]) for j in range(PATTERN_LEN + 1)]
    out["pattern"] = p[:PATTERN_LEN]
    for j in range(PATTERN_LEN + 1):
        info[f"pattern_{j}_ps"] = p[j] * 1e12
    for j in range(-1, 6):
        info[f"pattern_line_{j}_ps"] = float(dtot2[E0 + j]) * 1e12
        info[f"pattern_cell0_{j}_ps"] = float(dd02[E0 + j]) * 1e12
    if max(abs(x) for x in p) > 50e-12:
        raise BenchError(f"pattern term: {[round(x * 1e12, 2) for x in p]} ps, more than 50 ps: not a "
                         "pattern term")
    return out, info


def pump_split_decks(e: dict, trim: int, v0: float, step: float) -> dict[str, tuple[str, list[str]]]:
    """The pump's charge split (see the section's header): benches/pump.sp's common section and
    PFD-driven copy, VCTRL free from v0, trim code `trim`, COMP = 1."""
    vdd = e["vdd"]
    sec = _sections(ROOT / "benches" / "pump.sp")
    dyn = sec["dynamic"]
    rep = {
        "VCK ck 0 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})": None,
        "XBR1 ck 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_2": "XBR1 ckr 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_2",
        "XBF1 ck 0 0 vddd vddd fb1 sky130_fd_sc_hd__buf_2": "XBF1 ckf 0 0 vddd vddd fb1 sky130_fd_sc_hd__buf_2",
        "VCD1 vcd1 0 {vctrl_lock}": f".ic v(vcd1) = {v0:.6f}",
        "VCOMPD compd 0 pwl(0 {vdd} {tsw} {vdd} {tsw+0.1n} 0)": "VCOMPD compd 0 {vdd}",
        "VT0D t0d 0 0": f"VT0D t0d 0 {{vdd*{trim & 1}}}",
        "VT1D t1d 0 0": f"VT1D t1d 0 {{vdd*{(trim >> 1) & 1}}}",
        "VT2D t2d 0 {vdd}": f"VT2D t2d 0 {{vdd*{trim >> 2}}}",
    }
    for old in rep:
        if dyn.count(old) != 1:
            raise BenchError(f"benches/pump.sp: its dynamic copy has no line {old!r}")
    tstop = PUMP_CLK_T0 + PUMP_EDGE0 * T_REF + PUMP_AFTER
    vecs = "v(vcd1) v(up1) v(dn1) v(ref1)"
    out = {}
    for name in ("pump_base", "pump_err"):
        s_ref, s_fb = (step, step) if name == "pump_err" else (0.0, 0.0)
        ckr = pwl_edges(clock_edges(vdd, tstop, s_ref, PUMP_EDGE0), 0.0, REF_RAMP)
        ckf = pwl_edges(clock_edges(vdd, tstop, s_fb, PUMP_EDGE0 + 1), 0.0, REF_RAMP)
        body = dyn
        for old, new in rep.items():
            body = body.replace(old, new if new is not None else f"VCKR ckr 0 {ckr}\nVCKF ckf 0 {ckf}")
        body = sec["common"] + body + f"""
.save {vecs}
.option noopiter klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.6g} 0 6.25p
wrdata split.txt {vecs}
.endc
"""
        what = (f"one phase error of {step * 1e12:.0f} ps (REF late: DN) in cycle {PUMP_EDGE0}"
                if name == "pump_err" else "no phase error")
        out[name] = (deck(e, f"odtap model bench: the pump's charge split, VCTRL free from {v0:.4f} V, "
                             f"code {trim}, {what}", body), ["split.txt"])
    return out


def pump_split_post(folders: dict[str, Path], vdd: float, step: float) -> tuple[dict, dict]:
    """The pump's charge split from pump_err against pump_base: dV(t) = V_err(t) - V_base(t -
    step) after the error's pulse (every edge of pump_err comes `step` later from then on, so
    the two runs' switching kicks line up). t_end is the end of that cycle's pulses (the later of
    UP's and DN's falls); share = dV(t_end) / dV_final (dV_final: the mean over the last
    PUMP_FINAL); tau: from t_end to where the rest, dV_final - dV, has fallen to 1/e of its value
    at t_end. Raises when the change is not a DN charge, has not settled, or gives no tau."""
    wb = ms.read_wrdata(folders["pump_base"] / "split.txt")
    we = ms.read_wrdata(folders["pump_err"] / "split.txt")
    tb, vb = ms.column(wb, "time"), ms.column(wb, "v(vcd1)")
    te, ve = ms.column(we, "time"), ms.column(we, "v(vcd1)")
    t_cyc = PUMP_CLK_T0 + PUMP_EDGE0 * T_REF
    falls = []
    for nm in ("v(up1)", "v(dn1)"):
        f = ms.crossings(te, ms.column(we, nm), vdd / 2, "fall", 0.05 * vdd)
        f = f[(f > t_cyc - 0.5 * T_REF) & (f < t_cyc + 0.5 * T_REF + step)]
        if f.size != 1:
            raise BenchError(f"pump split: {f.size} falls of {nm} in the error's cycle, 1 expected")
        falls.append(float(f[0]))
    t_end = max(falls)
    m = te >= t_end
    t, dv = te[m], ve[m] - np.interp(te[m] - step, tb, vb)
    t_stop = min(te[-1], tb[-1] + step)
    fin = float(np.mean(dv[t > t_stop - PUMP_FINAL]))
    earlier = float(np.mean(dv[(t > t_stop - 6e-9) & (t < t_stop - 4e-9)]))
    if not fin < 0:
        raise BenchError(f"pump split: the error's charge moves VCTRL by {fin * 1e3:+.3f} mV, not down (DN)")
    if abs(earlier - fin) > PUMP_SETTLED * abs(fin):
        raise BenchError(f"pump split: not settled ({earlier * 1e3:.4f} mV 4 to 6 ns before the end, "
                         f"{fin * 1e3:.4f} mV at it)")
    share = float(dv[0] / fin)
    if not 0.05 < share < 1.5:
        raise BenchError(f"pump split: {share:.3f} of the charge in the pulse: not a pump's split")
    rest = (fin - dv) / (fin - dv[0]) if abs(fin - dv[0]) > 1e-3 * abs(fin) else None
    tau = 0.0
    if rest is not None:
        below = np.flatnonzero(rest <= 1 / math.e)
        if below.size == 0:
            raise BenchError("pump split: the charge after the pulse does not fall to 1/e")
        i = int(below[0])
        tau = float(np.interp(1 / math.e, [rest[i], rest[i - 1]], [t[i], t[i - 1]]) - t_end) if i > 0 else 0.0
    out = dict(share=share, tau=tau)
    info = dict(pump_split_share=share, pump_split_tau_ns=tau * 1e9, pump_split_end_mv=float(dv[0]) * 1e3,
                pump_split_final_mv=fin * 1e3, pump_split_t_end_ns=t_end * 1e9)
    return out, info


def pump_window(path: Path, vdd: float, step: float) -> tuple[float, float]:
    """The window of the pump's net current in the step's cycle, (lo, hi) in s from the
    detector's REF edge of that cycle (P0's edge in the loop), from pump_err's table (split.txt:
    v(ref1), v(up1), v(dn1); odtap_pfd driving odtap_cp, FB `step` before REF in clock cycle
    PUMP_EDGE0):
      lo = t(DN rises) - t(REF rises)   the detector's FB-to-DN delay less the step: DN alone on
      hi = t(UP rises) - t(REF rises)   the detector's REF-to-UP delay: from here UP runs beside
                                        DN, and the reset ends both together
    each at VDD/2, the crossings that lie in that cycle (from half a period before its clock
    edge to half a period plus the step after it). hi - lo is the width that the DN-alone pulse
    takes. Raises unless each of the three crossings is there once, DN rises before UP, REF
    before UP, and UP within a quarter period of REF."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: no table")
    w = ms.read_wrdata(path)
    t = ms.column(w, "time")
    t_cyc = PUMP_CLK_T0 + PUMP_EDGE0 * T_REF
    got = {}
    for nm in ("ref1", "up1", "dn1"):
        r = ms.crossings(t, ms.column(w, f"v({nm})"), vdd / 2, "rise", 0.05 * vdd)
        r = r[(r > t_cyc - 0.5 * T_REF) & (r < t_cyc + 0.5 * T_REF + step)]
        if r.size != 1:
            raise BenchError(f"pump window: {r.size} rises of {nm} in the error's cycle, 1 expected")
        got[nm] = float(r[0])
    lo, hi = got["dn1"] - got["ref1"], got["up1"] - got["ref1"]
    if not (lo < hi and 0 < hi < T_REF / 4):
        raise BenchError(f"pump window: DN rises {lo * 1e12:+.1f} ps and UP {hi * 1e12:+.1f} ps from "
                         "REF's edge: not DN first, then UP within a quarter period after REF")
    return lo, hi


def step_kernel_folders(e: dict, blocks: md.Blocks, band: int, trim: int, v0: float,
                        step: float) -> dict[str, Path]:
    """Run the five decks of the step kernels at (band, trim, v0): first the pump's two
    (pump_window reads kern_vstep's window off pump_err), then the line's three."""
    pdecks = pump_split_decks(e, trim, v0, step)
    folders = run_decks(e, {k: v[0] for k, v in pdecks.items()}, {k: v[1] for k, v in pdecks.items()},
                        cost=KERN_COST)
    win = pump_window(folders["pump_err"] / "split.txt", e["vdd"], step)
    t_buf = ref_buffer_delay(e["dir"] / f"line_b{band}" / f"line_b{band}.txt", e["vdd"])
    t_p0 = REF_T0 + KERN_EDGE0 * T_REF + REF_RAMP / 2 + t_buf + blocks.cell0_delay(band, v0)
    kdecks = kernel_decks(e, band, v0, t_p0, step, win)
    folders.update(run_decks(e, {k: v[0] for k, v in kdecks.items()}, {k: v[1] for k, v in kdecks.items()},
                             cost=KERN_COST))
    return folders


def step_kernels(e: dict, folders: dict[str, Path], blocks: md.Blocks, band: int, trim: int,
                 v0: float, step: float) -> tuple[dict, dict]:
    """The step kernels (odtap.model.Blocks.step_kernels) from the five decks' folders."""
    kern, info = kernel_post(folders, e["vdd"], band, v0, blocks)
    split, info2 = pump_split_post(folders, e["vdd"], step)
    info.update(info2)
    lo, hi = pump_window(folders["pump_err"] / "split.txt", e["vdd"], step)
    info.update(kern_win_lo_ps=lo * 1e12, kern_win_hi_ps=hi * 1e12)
    out = dict(line=kern["line"], cell0=kern["cell0"], pattern=kern["pattern"], pattern_step=step,
               pump_share=split["share"], pump_tau=split["tau"], band=band, trim=trim, vctrl=v0,
               dv=KERN_DV)
    return out, info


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
