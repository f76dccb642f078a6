"""The pump AC bench (benches/pump_ac.sp, benches/pump_ac_bench.py): odtap_cp's compensation loop
and its VDUM follower's loop, each broken at one node, and their margins.

loops_subckt() derives odtap_cp_loops from the sign-off netlist's odtap_cp: the same subcircuit
with the ports VREP VREPA VDUM VDUMA added and the gates of the amplifier's VREP inputs (XMEP1,
XMEN1) moved to VREPA, those of the follower's VDUM inputs (XMBP2, XMBN2) to VDUMA. The bench's
probes join each pair (odtap/loopgain.py). figures() reads the deck's tables: per point
(trim code, VCTRL) and loop the DC loop gain, the unity-gain frequency, the phase and gain
margins, the frequency at which the gain margin is read (f180_mhz), the count of crossings of |T| = 1 (more than one: the phase margin is the least over
them, the unity-gain frequency the last), the DC offsets VREP - VCTRL (vrep_offset_mv, the
compensation's own) and VDUM - VCTRL (vdum_offset_mv, the follower's), and for the compensation
loop I_ref and gm2_rz, the replica sink's gm (the sum over its units) times XRZ's resistance at
the operating point. The compensation's zero, with XCC = Cc in
series with XRZ = Rz from the amplifier's output X to VREP, lies at

    s_z = 1 / (Cc (1/gm2 - Rz))

(the Miller stage's zero with a nulling resistor): in the right half-plane where gm2 Rz < 1, in
the left where gm2 Rz > 1; amp_..._zero_mhz prints s_z / (2 pi) in MHz, its sign that of the
half-plane (positive: right). This is the first-order formula on the operating point's values;
the loop gain itself is what the margins read.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from odtap import loopgain as lg

CP = "odtap_cp"
CP_LOOPS = "odtap_cp_loops"
CODES = (0, 7)
VCTRL_MV = (500, 710, 1200)          # VCTRL_LO, VCTRL_LOCK, VCTRL_HI (odtap_cp's header)
LOOPS = ("amp", "dum")
# (instance, old gate node, new gate node): the gates that each loop's probe drives
BREAKS = (("XMEP1", "VREP", "VREPA"), ("XMEN1", "VREP", "VREPA"),
          ("XMBP2", "VDUM", "VDUMA"), ("XMBN2", "VDUM", "VDUMA"))
EXTRA_PORTS = "VREP VREPA VDUM VDUMA"
OP_KEYS = ("gm2", "id2", "rz", "cc", "iref", "vrep", "vctrl", "vdum")
VREP_TOL = 0.1                       # V: VREP further than this from VCTRL: the loop does not regulate


class PumpAcError(ValueError):
    """A netlist that can't be broken, or a table that can't give a figure."""


def loops_subckt(netlist_text: str) -> str:
    """odtap_cp_loops from the netlist's odtap_cp (module docstring). Raises PumpAcError when
    odtap_cp is missing or doubled, a port named in EXTRA_PORTS is already a port, or an
    instance of BREAKS is missing, doubled, continued on a '+' line or has another gate."""
    found = list(re.finditer(rf"^\.subckt\s+{CP}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", netlist_text,
                             re.M | re.S | re.I))
    if len(found) != 1:
        raise PumpAcError(f"{len(found)} subcircuits {CP} in the netlist, one expected")
    m = found[0]
    ports = m.group(1).split()
    if any(p.lower() in {q.lower() for q in ports} for p in EXTRA_PORTS.split()):
        raise PumpAcError(f"{CP} already has a port among {EXTRA_PORTS}")
    body = m.group(2).splitlines()
    for inst, old, new in BREAKS:
        idx = [k for k, ln in enumerate(body) if ln.split()[:1] and ln.split()[0].lower() == inst.lower()]
        if len(idx) != 1:
            raise PumpAcError(f"{CP}: {len(idx)} instances {inst}, one expected")
        k = idx[0]
        if k + 1 < len(body) and body[k + 1].lstrip().startswith("+"):
            raise PumpAcError(f"{CP}: {inst} is continued on a '+' line")
        tok = body[k].split()
        if len(tok) < 6 or tok[2].lower() != old.lower():
            raise PumpAcError(f"{CP}: {inst}'s gate is {tok[2] if len(tok) > 2 else '?'}, not {old}")
        tok[2] = new
        body[k] = " ".join(tok)
    return (f"* {CP_LOOPS}: {CP} from the sign-off netlist with its amplifier's VREP gates (XMEP1, "
            f"XMEN1) on VREPA and its follower's VDUM gates (XMBP2, XMBN2) on VDUMA "
            f"(odtap.pumpac.loops_subckt)\n"
            f".subckt {CP_LOOPS} {' '.join(ports)} {EXTRA_PORTS}\n" + "\n".join(body)
            + f"\n.ends {CP_LOOPS}\n")


def point_name(k: int, mv: int) -> str:
    return f"k{k}_v{mv}"


def read_op(path: Path) -> dict[str, float]:
    """The deck's op_k<code>_v<mV>.txt: one line of 'key value' pairs, OP_KEYS in order.
    Raises PumpAcError for a missing file or another layout, or a value that is not finite."""
    path = Path(path)
    if not path.is_file():
        raise PumpAcError(f"{path}: no such table")
    tok = path.read_text().split()
    if len(tok) != 2 * len(OP_KEYS) or tuple(tok[0::2]) != OP_KEYS:
        raise PumpAcError(f"{path}: expected the pairs {' '.join(OP_KEYS)}, got {' '.join(tok[:16])}")
    try:
        out = {key: float(v) for key, v in zip(tok[0::2], tok[1::2])}
    except ValueError:
        raise PumpAcError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(v) for v in out.values()):
        raise PumpAcError(f"{path}: a value is not finite")
    return out


def zero_hz(gm2: float, rz: float, cc: float) -> float:
    """s_z / (2 pi) of the module docstring: positive in the right half-plane. gm2 Rz = 1 puts
    the zero at infinity (returned as inf)."""
    if gm2 <= 0 or rz <= 0 or cc <= 0:
        raise PumpAcError(f"gm2 {gm2:g} S, Rz {rz:g} Ohm, Cc {cc:g} F: each must be positive")
    d = cc * (1.0 / gm2 - rz)
    return math.inf if d == 0 else 1.0 / (2 * math.pi * d)


def point_figures(folder: Path, k: int, mv: int) -> dict[str, float]:
    """Every figure of one point (module docstring), named <loop>_k<code>_v<mV>_<figure>."""
    folder = Path(folder)
    p = point_name(k, mv)
    op = read_op(folder / f"op_{p}.txt")
    if abs(op["vctrl"] - mv / 1000) > 1e-6:
        raise PumpAcError(f"op_{p}.txt: VCTRL {op['vctrl']:.6f} V, not {mv / 1000:.3f} V")
    if abs(op["vrep"] - op["vctrl"]) > VREP_TOL:
        raise PumpAcError(f"op_{p}.txt: VREP {op['vrep']:.4f} V against VCTRL {op['vctrl']:.4f} V: "
                          "the compensation loop does not regulate at this point")
    out = {}
    for loop in LOOPS:
        f, t = lg.loop_from_tables(folder / f"ac_{p}_{loop}_v.txt", folder / f"ac_{p}_{loop}_i.txt",
                                   "va", "vb", "ip")
        try:
            mg = lg.margins(f, t)
        except lg.LoopGainError as exc:
            raise PumpAcError(f"{loop} loop at code {k}, VCTRL {mv / 1000:.2f} V: {exc}") from None
        q = f"{loop}_{p}"
        out[f"{q}_dc_gain_db"] = mg["dc_gain_db"]
        out[f"{q}_ugf_mhz"] = mg["ugf_hz"] / 1e6
        out[f"{q}_pm_deg"] = mg["pm_deg"]
        out[f"{q}_gm_db"] = mg["gm_db"]
        out[f"{q}_unity_crossings"] = float(mg["unity_crossings"])
        out[f"{q}_f180_mhz"] = mg["f180_hz"] / 1e6
    out[f"amp_{p}_gm2_rz"] = op["gm2"] * op["rz"]
    out[f"amp_{p}_zero_mhz"] = zero_hz(op["gm2"], op["rz"], op["cc"]) / 1e6
    out[f"amp_{p}_iref_ua"] = op["iref"] * 1e6
    out[f"amp_{p}_vrep_offset_mv"] = (op["vrep"] - op["vctrl"]) * 1e3
    out[f"dum_{p}_vdum_offset_mv"] = (op["vdum"] - op["vctrl"]) * 1e3
    return out


def worst(figs: dict[str, float]) -> dict[str, float]:
    """The least of each margin and of gm2_rz over the points, the count of points whose zero
    lies in the right half-plane (gm2_rz < 1), and each offset of largest magnitude (sign kept)."""
    out = {}
    for loop in LOOPS:
        for fig, unit in (("pm", "deg"), ("gm", "db")):
            vals = [v for key, v in figs.items() if key.startswith(f"{loop}_") and key.endswith(f"_{fig}_{unit}")]
            if len(vals) != len(CODES) * len(VCTRL_MV):
                raise PumpAcError(f"{len(vals)} {loop} {fig} figures, expected {len(CODES) * len(VCTRL_MV)}")
            out[f"{loop}_{fig}_min_{unit}"] = min(vals)
    g = [v for key, v in figs.items() if key.endswith("_gm2_rz")]
    if len(g) != len(CODES) * len(VCTRL_MV):
        raise PumpAcError(f"{len(g)} gm2_rz figures, expected {len(CODES) * len(VCTRL_MV)}")
    out["amp_gm2_rz_min"] = min(g)
    for loop, fig in (("amp", "vrep"), ("dum", "vdum")):
        vals = [v for key, v in figs.items() if key.startswith(f"{loop}_") and key.endswith(f"_{fig}_offset_mv")]
        if len(vals) != len(CODES) * len(VCTRL_MV):
            raise PumpAcError(f"{len(vals)} {fig} offsets, expected {len(CODES) * len(VCTRL_MV)}")
        out[f"{loop}_{fig}_offset_worst_mv"] = max(vals, key=abs)
    out["amp_zero_rhp_points"] = float(sum(1 for v in g if v < 1.0))
    return out


def figures(folder: Path) -> dict[str, float]:
    """Every point's figures, then worst()'s."""
    out = {}
    for k in CODES:
        for mv in VCTRL_MV:
            out.update(point_figures(folder, k, mv))
    out.update(worst(out))
    return out
