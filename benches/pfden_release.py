"""The PFDEN-release case: the closed transistor loop (benches/loop.sp) started as the logic starts
a band, with PFDEN released at a chosen time inside one reference cycle, read back.

`make loop-pfden` runs benches/loop.sp through `signoff sim signoff/odtap.toml loop --corner C`
with --at vinit=VDD (VCTRL starts at the corner's supply, VRST's level: the line at its minimum
delay, as the logic leaves it when it releases VRST; the Makefile reads the corner's supply from
signoff/odtap.limits.toml), --at ncyc=NCYC (a short run: the first edges
and the direction only) and --at pfden_t=T_REL (PFDEN's source rises at T_REL; the detector
retimes it on P0's next rising edge and blanks P8 edges for a blanking time after it,
circuits/odtap_pfd.spice). The loop bench's own figures are not judged here (the run is too short
to settle, and its post script fails it); this script reads the run folder's waveforms:

    python3 benches/pfden_release.py RUN_FOLDER T_REL_NS

and prints, one line each,

    first_pulse = DN | UP          the detector output that rose first after the release
    first_p8_after_release_ns      P8's first rising edge after PFDEN's source rose, from it
    first_p0_after_release_ns      P0's first rising edge after PFDEN's source rose, from it
    delay_start_periods            the line delay (k-th P8 edge against the k-th P0 edge) of the
                                   first edge pair whose P8 edge comes after the release (the line
                                   as the detector finds it, before any pulse), in periods
    delay_end_periods              the same for the last pair of the run
    vctrl_start_v, vctrl_end_v     VCTRL at the release and at the run's end
    retime_p0_after_release_ns     the P0 edge that took EN (P0's last rising edge before the
                                   detector's enb falls), from the release
    enb_after_retime_ns            enb's fall after that P0 edge: the blanking time in the loop
    p8_after_retime_ns             P8's first rising edge after that P0 edge, from it
    p8_blanked = 0 | 1             1 when that P8 edge came before enb fell (not counted)
    towards_one_period = 0 | 1     1 when DN rose first, VCTRL fell, and the end delay lies nearer
                                   one period than the start delay

A missing or unreadable waveform file, a run with no detector pulse after the release or too few
edges exits non-zero.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np


class ReleaseError(RuntimeError):
    pass


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: a header of names, then
    columns of numbers."""
    if not path.is_file():
        raise ReleaseError(f"no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReleaseError(f"{path}: {len(lines)} lines")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise ReleaseError(f"{path}: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReleaseError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times at which v crosses level upwards (linear interpolation)."""
    above = v >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def falling(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times at which v crosses level downwards (linear interpolation)."""
    return rising(t, -v, -level)


def judge(wave: dict[str, np.ndarray], diag: dict[str, np.ndarray], t_rel: float, t_ref: float) -> dict:
    t = wave["time"]
    for name in ("v(p0)", "v(p8)", "v(vctrl)"):
        if name not in wave:
            raise ReleaseError(f"loop.txt has no {name}")
    for name in ("v(xcore.up)", "v(xcore.dn)", "v(xcore.xpfd.enb)"):
        if name not in diag:
            raise ReleaseError(f"loopdiag.txt has no {name}")
    vdd = float(np.max(wave["v(p0)"]))
    half = vdd / 2
    t0 = rising(t, wave["v(p0)"], half)
    t8 = rising(t, wave["v(p8)"], half)
    td = diag["time"]
    up = rising(td, diag["v(xcore.up)"], half)
    dn = rising(td, diag["v(xcore.dn)"], half)
    up, dn = up[up > t_rel], dn[dn > t_rel]
    if not len(up) and not len(dn):
        raise ReleaseError("no UP or DN pulse after the release")
    first = "DN" if len(dn) and (not len(up) or dn[0] < up[0]) else "UP"
    n = min(len(t0), len(t8))
    if n < 4:
        raise ReleaseError(f"only {n} edge pairs")
    delay = t8[:n] - t0[:n]
    # the line as the detector finds it: the first pair whose P8 edge comes after the release (no
    # pulse has acted on it yet; a pair before it may be the first edge through a line at rest)
    after = np.nonzero(t8[:n] > t_rel)[0]
    if not len(after):
        raise ReleaseError("no edge pair after the release")
    d0, d1 = delay[after[0]] / t_ref, delay[-1] / t_ref
    vc = wave["v(vctrl)"]
    v0 = float(np.interp(t_rel, t, vc))
    v1 = float(vc[-1])
    p8_after = t8[t8 > t_rel]
    p0_after = t0[t0 > t_rel]
    ok = first == "DN" and v1 < v0 and abs(d1 - 1) < abs(d0 - 1)
    enb_fall = falling(td, diag["v(xcore.xpfd.enb)"], half)
    enb_fall = enb_fall[enb_fall > t_rel]
    if not len(enb_fall):
        raise ReleaseError("the detector's enb never falls after the release")
    t_en = enb_fall[0]
    taken = t0[t0 < t_en]
    if not len(taken):
        raise ReleaseError("no P0 edge before enb falls")
    t_rt = taken[-1]
    p8_rt = t8[t8 > t_rt]
    if not len(p8_rt):
        raise ReleaseError("no P8 edge after the P0 edge that took EN")
    return {"first_pulse": first,
            "first_p8_after_release_ns": (p8_after[0] - t_rel) * 1e9 if len(p8_after) else float("nan"),
            "first_p0_after_release_ns": (p0_after[0] - t_rel) * 1e9 if len(p0_after) else float("nan"),
            "delay_start_periods": d0, "delay_end_periods": d1,
            "vctrl_start_v": v0, "vctrl_end_v": v1, "towards_one_period": int(ok),
            "retime_p0_after_release_ns": (t_rt - t_rel) * 1e9,
            "enb_after_retime_ns": (t_en - t_rt) * 1e9,
            "p8_after_retime_ns": (p8_rt[0] - t_rt) * 1e9,
            "p8_blanked": int(p8_rt[0] < t_en)}


def find(folder: Path, name: str) -> Path:
    hits = sorted(folder.rglob(name))
    if len(hits) != 1:
        raise ReleaseError(f"{len(hits)} files {name} under {folder}, one expected")
    return hits[0]


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: pfden_release.py RUN_FOLDER T_REL_NS", file=sys.stderr)
        return 2
    folder, t_rel = Path(argv[1]), float(argv[2]) * 1e-9
    try:
        wave = read_wrdata(find(folder, "loop.txt"))
        diag = read_wrdata(find(folder, "loopdiag.txt"))
        param = find(folder, "loop.param").read_text()
        t_ref = next(float(ln.split("=")[1]) for ln in param.splitlines() if ln.startswith("tref"))
        fig = judge(wave, diag, t_rel, t_ref)
    except (ReleaseError, StopIteration, ValueError) as exc:
        print(f"pfden_release: ERROR: {exc}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
