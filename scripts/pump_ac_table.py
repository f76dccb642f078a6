"""docs/pump_ac.md: odtap_cp's compensation loop and VDUM follower loop, their margins at every
corner, from the runs of `make pump-ac` (generated; do not edit the output).

    python3 scripts/pump_ac_table.py build/pump-ac        (make pump-ac)

Reads, for each corner C of the locked limits file (in its order), ROOT/C/spec/pump_ac/C/
pump_ac_bench.json, which benches/pump_ac_bench.py wrote in the run of `signoff sim
scripts/pump_ac.toml pump_ac --corner C --out ROOT/C`: its corner, the commit it ran at, VDD and
its figures (odtap/pumpac.py). A corner without its folder was not run; a folder without its
record is a failed run, whose reason (the bench's own message, from ROOT/C.log or the run's
command.log) the page prints. The page opens with the paragraph for odtap_cp's header, then the
tables. It refuses to write, with the reason, when no corner passed, a record is garbled, a
figure is missing or not finite, the record's corner is another, or a run's commit is not clean
or differs from HEAD in the bench's sources (scripts/runinfo.py same_sources). It exits 1 after
writing when a corner failed, so that `make pump-ac` fails too.
"""
from __future__ import annotations

import json
import textwrap
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402
import runinfo  # noqa: E402
sys.path.insert(0, str(ROOT))
from odtap import pumpac as pa  # noqa: E402

CORNERS = tuple(results.CORNERS)
OUT = ROOT / "docs" / "pump_ac.md"
COMMAND = "signoff sim scripts/pump_ac.toml pump_ac --corner C --out {folder}/C"
# what the bench simulates: a change in any of these makes a run stale
SOURCES = ("benches/pump_ac.sp", "benches/pump_ac_bench.py", "odtap/pumpac.py", "odtap/loopgain.py",
           "odtap/blocks.py", "circuits", "layout", "scripts/pump_ac.toml", "signoff/odtap.toml",
           "signoff/odtap.limits.toml")
POINTS = [(k, mv) for k in pa.CODES for mv in pa.VCTRL_MV]
PER_POINT = ([f"{loop}_{{p}}_{f}" for loop in pa.LOOPS
              for f in ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db", "unity_crossings", "f180_mhz")]
             + ["amp_{p}_gm2_rz", "amp_{p}_zero_mhz", "amp_{p}_iref_ua", "amp_{p}_vrep_offset_mv",
                "dum_{p}_vdum_offset_mv"])


class TableError(Exception):
    """A run record that can't be read or can't stand for HEAD."""


def failure_reason(folder: Path, corner: str) -> str:
    """The bench's own message for a failed corner (its 'pump_ac_bench: ...' line), else the last
    line of its log, else 'no log'."""
    for log in (folder.parent / f"{folder.name}.log",
                folder / "spec" / "pump_ac" / corner / "command.log"):
        if log.is_file():
            text = log.read_text(errors="replace")
            m = re.findall(r"pump_ac_bench: (.*)", text)
            if m:
                return m[-1].split("; see ")[0].strip()
            lines = [ln for ln in text.splitlines() if ln.strip()]
            if lines:
                return lines[-1].strip()
    return "no log"


def record(folder: Path, corner: str) -> dict:
    """The run's record, or {'failed': reason} for a run that wrote none."""
    path = folder / corner / "spec" / "pump_ac" / corner / "pump_ac_bench.json"
    if not path.is_file():
        return {"failed": failure_reason(folder / corner, corner)}
    try:
        rec = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise TableError(f"{path}: not JSON ({exc})") from exc
    if not isinstance(rec, dict) or rec.get("corner") != corner:
        raise TableError(f"{path}: its corner is {rec.get('corner') if isinstance(rec, dict) else None!r}, not {corner}")
    figs = rec.get("figures")
    if not isinstance(figs, dict):
        raise TableError(f"{path}: no figures")
    need = [n.format(p=pa.point_name(k, mv)) for k, mv in POINTS for n in PER_POINT]
    for name in need + ["amp_pm_min_deg", "amp_gm_min_db", "dum_pm_min_deg", "dum_gm_min_db",
                        "amp_gm2_rz_min", "amp_zero_rhp_points"]:
        v = figs.get(name)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TableError(f"{path}: {name} is {v!r}, not a finite number")
    for key in ("commit", "vdd"):
        if key not in rec:
            raise TableError(f"{path}: no {key}")
    return rec


def records(folder: Path) -> dict[str, dict | None]:
    """Each corner's record, None for a corner without its folder (not run)."""
    recs = {c: record(folder, c) if (folder / c).is_dir() else None for c in CORNERS}
    if not any(r is not None and "failed" not in r for r in recs.values()):
        raise TableError(f"{folder}: no corner passed (make pump-ac)")
    return recs


def worst_point(recs: dict, loop: str, fig: str) -> tuple[float, str, int, int]:
    """(value, corner, code, mV) of the least figure `fig` of `loop` over every corner and point."""
    best = None
    for c, r in recs.items():
        if r is None or "failed" in r:
            continue
        for k, mv in POINTS:
            v = r["figures"][f"{loop}_{pa.point_name(k, mv)}_{fig}"]
            if best is None or v < best[0]:
                best = (v, c, k, mv)
    return best


def _cell(r: dict | None, k: int, mv: int, loop: str) -> str:
    if r is None:
        return "not run"
    if "failed" in r:
        return "failed"
    f = r["figures"]
    q = f"{loop}_{pa.point_name(k, mv)}"
    return f"{f[q + '_pm_deg']:.0f}/{f[q + '_gm_db']:.1f}/{f[q + '_ugf_mhz']:.3g}"


def wrap(text: str) -> list[str]:
    """Prose in the header's style: lines of at most 100 characters, each opening with '*   '."""
    return textwrap.wrap(text, width=100, initial_indent="*   ", subsequent_indent="*   ",
                         break_long_words=False, break_on_hyphens=False)


def header_paragraph(recs: dict, commits: str, command: str) -> list[str]:
    ran = {c: r for c, r in recs.items() if r is not None and "failed" not in r}
    w = 15
    lines = wrap(
        f"Compensation loop and VDUM follower loop, each broken at one node (make pump-ac: `{command}` "
        f"at {commits}; benches/pump_ac.sp, double injection at the amplifier's VREP gates and at the "
        "follower's VDUM gates; schematic, the pump's reference from its own line's bias chain, the "
        "amplifier's from odtap_bias; COMP = 1, UP and DN off). Phase margin (degrees) / gain margin "
        "(dB) / unity gain (MHz) at trim code k and VCTRL:")
    lines.append("*     " + "code, VCTRL".ljust(14) + "".join(c.ljust(w) for c in CORNERS).rstrip())
    for loop, what in (("amp", "compensation loop"), ("dum", "VDUM follower loop")):
        lines.append(f"*     {what}:")
        for k, mv in POINTS:
            lines.append("*     " + f"{k}, {mv / 1000:.2f} V".ljust(14)
                         + "".join(_cell(recs[c], k, mv, loop).ljust(w) for c in CORNERS).rstrip())
    pm = worst_point(recs, "amp", "pm_deg")
    gm = worst_point(recs, "amp", "gm_db")
    rz = worst_point(recs, "amp", "gm2_rz")
    rhp = [(c, k, mv, r["figures"][f"amp_{pa.point_name(k, mv)}_gm2_rz"]) for c, r in ran.items()
           for k, mv in POINTS if r["figures"][f"amp_{pa.point_name(k, mv)}_gm2_rz"] < 1]
    dcs = [r["figures"][f"amp_{pa.point_name(k, mv)}_dc_gain_db"] for r in ran.values() for k, mv in POINTS]
    prose = [
        f"Compensation loop: DC gain {min(dcs):.1f} to {max(dcs):.1f} dB; least phase margin "
        f"{pm[0]:.1f} degrees ({pm[1]}, code {pm[2]}, {pm[3] / 1000:.2f} V), least gain margin {gm[0]:.1f} dB "
        f"({gm[1]}, code {gm[2]}, {gm[3] / 1000:.2f} V).",
        f"The replica sink's gm2 times XRZ: least {rz[0]:.2f} ({rz[1]}, code {rz[2]}, {rz[3] / 1000:.2f} V); "
        + (f"under 1 (the zero in the right half-plane) at {len(rhp)} points: "
           + ", ".join(f"{c} code {k} {mv / 1000:.2f} V ({g:.2f})" for c, k, mv, g in rhp) + "."
           if rhp else "over 1 at every point (the zero in the left half-plane)."),
    ]
    for t in prose:
        lines += wrap(t)
    unstable = [(c, k, mv) for c, r in ran.items() for k, mv in POINTS
                if r["figures"][f"amp_{pa.point_name(k, mv)}_pm_deg"] < 0
                or r["figures"][f"amp_{pa.point_name(k, mv)}_gm_db"] < 0]
    if unstable:
        lines += wrap("UNSTABLE (a negative margin) at " + ", ".join(
            f"{c} code {k} {mv / 1000:.2f} V" for c, k, mv in unstable) + ".")
    dpm = worst_point(recs, "dum", "pm_deg")
    dgm = worst_point(recs, "dum", "gm_db")
    dd = [r["figures"][f"dum_{pa.point_name(k, mv)}_dc_gain_db"] for r in ran.values() for k, mv in POINTS]
    f180 = [r["figures"][f"dum_{pa.point_name(k, mv)}_f180_mhz"] / 1e3 for r in ran.values() for k, mv in POINTS]
    lines += wrap(f"VDUM follower: DC gain {min(dd):.1f} to {max(dd):.1f} dB; least phase margin {dpm[0]:.1f} "
                  f"degrees ({dpm[1]}, code {dpm[2]}, {dpm[3] / 1000:.2f} V); least gain margin {dgm[0]:.1f} dB "
                  f"({dgm[1]}, code {dgm[2]}, {dgm[3] / 1000:.2f} V), read where its phase reaches -180 "
                  f"degrees, at {min(f180):.1f} to {max(f180):.1f} GHz"
                  + (": above 10 GHz everywhere, past the range in which the kit's quasi-static models "
                     "hold, so a formal figure." if min(f180) > 10 else "."))
    failed = {c: r["failed"] for c, r in recs.items() if r is not None and "failed" in r}
    for c, why in failed.items():
        lines += wrap(f"{c}: the run failed: {why}")
    notrun = [c for c, r in recs.items() if r is None]
    if notrun:
        lines += wrap(f"Not run: {', '.join(notrun)}.")
    return lines


def table(recs: dict, head: str, folder: str = "build/pump-ac") -> str:
    command = COMMAND.format(folder=folder)
    ran = {c: r for c, r in recs.items() if r is not None and "failed" not in r}
    commits = ", ".join(sorted({r["commit"] for r in ran.values()}))
    out = [
        "<!-- generated by scripts/pump_ac_table.py from the runs of make pump-ac; do not edit -->",
        "",
        "# odtap_cp: the compensation loop's and the VDUM follower's stability",
        "",
        f"Runs: `{command}` (make pump-ac) at {commits}; page written at {head}. Source: schematic "
        "(odtap_cp, odtap_bias and odtap_cloop from their schematics; the pump's reference from the drawn "
        "line's extracted bias chain, odtap.blocks.vcdl_dc_cut). Each loop is broken at one node (the "
        "compensation loop at the error amplifier's VREP gates, XMEP1 and XMEN1; the follower at its VDUM "
        "gates, XMBP2 and XMBN2) by a 0 V source and a 0 A current source, and two AC runs give the loop "
        "gain with both sides' loading (odtap/loopgain.py: Middlebrook's double injection; "
        "tests/test_loopgain.py checks it on a three-pole loop of known margins, in ngspice). The margins "
        "are read from 1 Hz to 100 GHz at 20 points a decade; a margin that the sweep does not hold fails "
        "the run.",
        "",
        "## For odtap_cp's header",
        "",
        "```",
        *header_paragraph(recs, commits, command),
        "```",
        "",
        "## Every figure",
        "",
        "PM: phase margin (degrees), GM: gain margin (dB), UGF: unity-gain frequency (MHz), DC: loop gain "
        "at 1 Hz (dB), n: crossings of |T| = 1 (more than one: PM is the least over them, UGF the last). "
        "gm2 Rz: the replica sink's gm (its units summed, at the operating point) times XRZ's resistance; "
        "zero: 1 / (2 pi Cc (1/gm2 - Rz)) in MHz, positive in the right half-plane (a first-order formula "
        "on the operating point's values). Offsets: VREP - VCTRL and VDUM - VCTRL in DC (mV).",
        ""]
    for c in CORNERS:
        r = recs[c]
        if r is None:
            out += [f"### {c}: not run", ""]
            continue
        if "failed" in r:
            out += [f"### {c}: failed", "", f"The run failed: {r['failed']}", ""]
            continue
        f = r["figures"]
        out += [f"### {c} (VDD {r['vdd']:g} V, commit {r['commit']})", "",
                "| code | VCTRL (V) | I_ref (uA) | amp DC | amp UGF | amp PM | amp GM | n | gm2 Rz | zero (MHz) "
                "| VREP off. | dum DC | dum UGF | dum PM | dum GM | n | VDUM off. |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for k, mv in POINTS:
            a = f"amp_{pa.point_name(k, mv)}"
            d = f"dum_{pa.point_name(k, mv)}"
            out.append(
                f"| {k} | {mv / 1000:.2f} | {f[a + '_iref_ua']:.1f} | {f[a + '_dc_gain_db']:.1f} | "
                f"{f[a + '_ugf_mhz']:.3g} | {f[a + '_pm_deg']:.1f} | {f[a + '_gm_db']:.1f} | "
                f"{f[a + '_unity_crossings']:.0f} | {f[a + '_gm2_rz']:.2f} | {f[a + '_zero_mhz']:+.3g} | "
                f"{f[a + '_vrep_offset_mv']:+.1f} | {f[d + '_dc_gain_db']:.1f} | {f[d + '_ugf_mhz']:.3g} | "
                f"{f[d + '_pm_deg']:.1f} | {f[d + '_gm_db']:.1f} | {f[d + '_unity_crossings']:.0f} | "
                f"{f[d + '_vdum_offset_mv']:+.1f} |")
        out.append("")
    return "\n".join(out)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: pump_ac_table.py RUN_FOLDER (make pump-ac)", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        recs = records(folder)
        heads = {runinfo.same_sources(ROOT, r["commit"], SOURCES)
                 for r in recs.values() if r is not None and "failed" not in r}
        try:
            shown = str(folder.resolve().relative_to(ROOT))
        except ValueError:
            shown = str(folder.resolve())
        text = table(recs, heads.pop(), shown)
    except (TableError, runinfo.RunError) as exc:
        print(f"pump_ac_table: refused: {exc}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    failed = [c for c, r in recs.items() if r is not None and "failed" in r]
    print(f"pump_ac_table: {OUT.relative_to(ROOT)} written; failed at {', '.join(failed) or 'no corner'}; "
          f"not run at {', '.join(c for c, r in recs.items() if r is None) or 'no corner'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
