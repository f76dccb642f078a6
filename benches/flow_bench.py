"""The flow bench: odtap_ctrl through the stock OpenROAD flow, and its timing at the four libraries
of the range's ends.

Run by signoff as a command bench with no_corners (signoff/odtap.toml, bench "flow"), or by hand
(`python3 benches/flow_bench.py`). It works in $SIGNOFF_DIR, or in build/flow-bench when run by
hand: flow/run.sh builds into its subfolder flow/ (ORFS for sky130hd, from rtl/odtap_ctrl.sv to a
routed layout with metal fill, then flow/sta.tcl with each of the kit's libraries ss_100C_1v60,
ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 alone on the routed database and its extracted
parasitics), and the bench reads the flow's own reports:

    setup_slack_slow_ns = X    worst setup slack (every path group, recovery included) over the two
                               slow libraries (ss_100C_1v60, ss_n40C_1v60)
    hold_slack_slow_ns = X     worst hold slack (removal included) over the two slow libraries
    setup_slack_fast_ns = X    the same over the two fast libraries (ff_n40C_1v95, ff_100C_1v95)
    hold_slack_fast_ns = X
    route_violations = N       violations left by the detailed router (its last count)
    antenna_violations = N     nets that break the antenna rules after detailed routing: the
                               antenna checker's report (drt_antennas.log, check_antennas
                               -report_file), which must agree with the counts that the same check
                               printed in the router's log

then each library's own setup, hold, recovery and removal slack (setup_slack_<lib>_ns,
hold_slack_<lib>_ns, recovery_slack_<lib>_ns, removal_slack_<lib>_ns), the cells between rst_n
and the reset synchronisers (rst_n_path_cells), the paths between the two clock groups
(crossing_paths; crossing_paths_other, those that end elsewhere than at a synchroniser's first
flip-flop, must be 0, and so must rst_n's endpoints other than the reset synchronisers'), and for
the reader the antenna report's pin count, the metal fill's shapes (metal_fill_shapes, the last
count in the fill step's log 6_1_fill.log, which must show density_fill at work), the cells (every
instance but fill and tap cells) and the tap cells, the die area (the final DEF) and the core
utilisation (ORFS's final report), and the flow's wall and CPU minutes and its core count. A line
"flow bench: LIB: worst setup A -> B ..." names each library's worst paths.

A flow that fails, a report that is missing, a figure line that does not parse, a figure given
twice or missing, an antenna report or a fill log that is missing or cannot be read, an antenna
report that disagrees with the router's log, a report that stops before its end marker, or a
crossing or an rst_n endpoint that is not a synchroniser's makes the bench exit non-zero: no figure
is printed then (never a 0 in place of a missing figure).
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SH = ROOT / "flow" / "run.sh"
ORFS_SUBDIR = Path("sky130hd") / "odtap_ctrl" / "base"

STA_END = "end of figures"
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "check_setup_findings", "max_slew_violations",
               "max_cap_violations", "crossing_paths", "crossing_paths_other", "rst_n_endpoints_other",
               "rst_n_path_cells", "recovery_slack_ns", "removal_slack_ns")
SLOW_LIBS = ("ss_100C_1v60", "ss_n40C_1v60")
FAST_LIBS = ("ff_n40C_1v95", "ff_100C_1v95")
LIBS = SLOW_LIBS + FAST_LIBS
STA_TEXT = ("corner", "library", "parasitics")
# The worst paths by name (pins or ports: one word each), for the reader.
STA_PATHS = ("setup_worst_from", "setup_worst_to", "hold_worst_from", "hold_worst_to",
             "recovery_worst_to", "removal_worst_to")

_FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
_NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class BenchError(RuntimeError):
    """A flow that failed, or a report that is missing or cannot be read: the bench fails."""


def _number(text: str, what: str) -> float:
    if not _NUMBER.match(text):
        raise BenchError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def parse_sta_report(text: str, corner: str) -> dict[str, float]:
    """Figures of one flow/sta.tcl report: its "name = value" lines up to the end marker.

    Every line before the marker must be a figure line; each name of STA_FIGURES, STA_TEXT and
    STA_PATHS must be there once; numbers must parse; the report's corner must be `corner`. Returns
    the numbers of STA_FIGURES (the paths' names: parse_sta_paths). Raises BenchError."""
    found = _sta_lines(text, corner)
    return {k: _number(found[k], f"{corner} report, {k}") for k in STA_FIGURES}


def parse_sta_paths(text: str, corner: str) -> dict[str, str]:
    """The names of the worst paths' pins (STA_PATHS) of one flow/sta.tcl report."""
    found = _sta_lines(text, corner)
    return {k: found[k] for k in STA_PATHS}


def _sta_lines(text: str, corner: str) -> dict[str, str]:
    lines = text.splitlines()
    try:
        end = lines.index(STA_END)
    except ValueError:
        raise BenchError(f"{corner} report: no '{STA_END}' line (truncated or not flow/sta.tcl's)") from None
    found: dict[str, str] = {}
    for n, line in enumerate(lines[:end], 1):
        m = _FIGURE_LINE.match(line.strip())
        if not m:
            raise BenchError(f"{corner} report, line {n}: cannot parse {line!r}")
        name, value = m.groups()
        if name in found:
            raise BenchError(f"{corner} report: {name} given twice")
        found[name] = value
    missing = [k for k in STA_TEXT + STA_FIGURES + STA_PATHS if k not in found]
    if missing:
        raise BenchError(f"{corner} report: no {', '.join(missing)}")
    if found["corner"] != corner:
        raise BenchError(f"{corner} report: it is the {found['corner']!r} corner's")
    return found


_DRT_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")


def parse_route_violations(text: str) -> int:
    """Violations left by the detailed router: the last "Number of violations = N." line of its log
    (ORFS's 5_2_route.log), which must come after "Complete detail routing."; raises BenchError."""
    done = False
    last: int | None = None
    for line in text.splitlines():
        line = line.strip()
        if _DRT_DONE.match(line):
            done = True
            continue
        m = _DRT_VIOLATIONS.match(line)
        if m:
            if not m.group(1).isdigit():
                raise BenchError(f"route log: cannot parse {line!r}")
            last = int(m.group(1))
            done = False  # a count after the end line means another pass began
        elif "Number of violations" in line:
            raise BenchError(f"route log: cannot parse {line!r}")
    if last is None:
        raise BenchError("route log: no 'Number of violations' line")
    if not done:
        raise BenchError("route log: the router did not complete after its last count")
    return last


_ANT_NET = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
_ANT_PIN = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$")


def parse_antenna(text: str) -> dict[str, int]:
    """The antenna check after detailed routing (check_antennas in ORFS's 5_2_route.log, after the
    router's "Complete detail routing." line): the last check's "[INFO ANT-0002] Found N net
    violations." and "[INFO ANT-0001] Found N pin violations." lines. Raises BenchError when a
    count does not parse, when no check follows the end of routing, or when the last check gives
    one count without the other."""
    done = False
    checks: list[dict[str, int]] = []
    for line in text.splitlines():
        line = line.strip()
        if _DRT_DONE.match(line):
            done, checks = True, []
            continue
        for key, pat in (("net", _ANT_NET), ("pin", _ANT_PIN)):
            m = pat.match(line)
            if m:
                if not m.group(1).isdigit():
                    raise BenchError(f"route log: cannot parse {line!r}")
                if not checks or key in checks[-1]:
                    checks.append({})
                checks[-1][key] = int(m.group(1))
                break
        else:
            if "ANT-0001" in line or "ANT-0002" in line:
                raise BenchError(f"route log: cannot parse {line!r}")
    if not done or not checks:
        raise BenchError("route log: no antenna check after detailed routing (ANT-0001 and ANT-0002 lines)")
    last = checks[-1]
    if set(last) != {"net", "pin"}:
        raise BenchError(f"route log: the last antenna check gives only its {', '.join(last)} count")
    return {"antenna_violations": last["net"], "antenna_pin_violations": last["pin"]}


_ANT_REPORT_NET = re.compile(r"^Net: (\S+)$")
_ANT_REPORT_PIN = re.compile(r"^  Pin: +(\S+) \((\S+)\)$")
_ANT_REPORT_LAYER = re.compile(r"^    Layer: (\S+)$")
_ANT_REPORT_RATIO = re.compile(r"^      (Partial area ratio|Cumulative area ratio): +(\S+)$")
_ANT_REPORT_REQUIRED = re.compile(r"^      Required ratio: +(\S+) \(([A-Za-z ]+)\) ?(\(VIOLATED\))?$")


def parse_antenna_report(text: str) -> dict[str, int]:
    """The antenna checker's report after detailed routing (ORFS's drt_antennas.log, written by
    check_antennas -report_file): a block for each net that breaks a rule ("Net: NAME"), a block
    for each of its gate pins ("  Pin: INST/PIN (CELL)"), and for each layer the ratios and the
    ratio required, "(VIOLATED)" where a ratio is over it. An empty report is a design without
    violations. Returns the nets and the pins with a violated ratio; raises BenchError for a line
    that is none of these, a number that does not parse, a pin or a layer outside its net's block,
    or a net listed with no violated ratio."""
    nets: dict[str, int] = {}
    net = pin = None
    pins = 0
    violated_pins: set[tuple[str, str]] = set()
    layer = False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        m = _ANT_REPORT_NET.match(line)
        if m:
            net, pin, layer = m.group(1), None, False
            if net in nets:
                raise BenchError(f"antenna report, line {n}: net {net} listed twice")
            nets[net] = 0
            continue
        m = _ANT_REPORT_PIN.match(line)
        if m:
            if net is None:
                raise BenchError(f"antenna report, line {n}: a pin before any net")
            pin, layer = m.group(1), False
            pins += 1
            continue
        m = _ANT_REPORT_LAYER.match(line)
        if m:
            if pin is None:
                raise BenchError(f"antenna report, line {n}: a layer before any pin")
            layer = True
            continue
        m = _ANT_REPORT_RATIO.match(line) or _ANT_REPORT_REQUIRED.match(line)
        if m and layer:
            value = m.group(2) if m.re is _ANT_REPORT_RATIO else m.group(1)
            _number(value, f"antenna report, line {n}")
            if m.re is _ANT_REPORT_REQUIRED and m.group(3):
                nets[net] += 1
                violated_pins.add((net, pin))
            continue
        raise BenchError(f"antenna report, line {n}: cannot parse {line!r}")
    clean = [name for name, count in nets.items() if count == 0]
    if clean:
        raise BenchError(f"antenna report: net {clean[0]} is listed with no violated ratio")
    return {"antenna_violations": len(nets), "antenna_pin_violations": len(violated_pins)}


_FILL_TOTAL = re.compile(r"^\[INFO FIN-0004\] Total fills: (\S+)\.\s*$")


def parse_fill_log(text: str) -> int:
    """The metal fill's log (ORFS's 6_1_fill.log): density_fill must have run (not the copy of the
    routed database that USE_FILL = 0 makes) and written its database; returns its last count,
    "[INFO FIN-0004] Total fills: N." (density_fill counts on from layer to layer). Raises
    BenchError for a log with no fill at work, a count that does not parse, or no write_db."""
    if re.search(r"exec cp \S*5_route\.odb", text):
        raise BenchError("fill log: 6_1_fill copied the routed database (USE_FILL is 0)")
    total = None
    for line in text.splitlines():
        line = line.strip()
        m = _FILL_TOTAL.match(line)
        if m:
            if not m.group(1).isdigit():
                raise BenchError(f"fill log: cannot parse {line!r}")
            total = int(m.group(1))
        elif "FIN-0004" in line:
            raise BenchError(f"fill log: cannot parse {line!r}")
    if total is None:
        raise BenchError("fill log: no density_fill count (FIN-0004)")
    if not re.search(r"^write_db \S*6_1_fill\.odb", text, re.M):
        raise BenchError("fill log: no write_db of 6_1_fill.odb after the fill")
    return total


_AREA = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$")
_CELL_HEAD = re.compile(r"^Cell type report:\s+Count\s+Area\s*$")
_CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*$")


def parse_final_report(text: str) -> dict[str, float]:
    """The cells and the core utilisation from ORFS's final report (6_report.log): the last
    report_cell_usage table ("Cell type report:", a row a kind, then "Total") and the last
    report_design_area line. cells counts every instance but the fill and tap cells (the logic's
    cells with the buffers that the flow added); tap_cells the tap cells. Raises BenchError when
    either is missing or the table stops before its Total row."""
    lines = text.splitlines()
    util = None
    table: dict[str, int] | None = None
    k = 0
    while k < len(lines):
        line = lines[k]
        m = _AREA.match(line.strip())
        if m:
            util = _number(m.group(2), "final report, utilisation")
        if _CELL_HEAD.match(line.strip()):
            rows: dict[str, int] = {}
            k += 1
            while k < len(lines):
                r = _CELL_ROW.match(lines[k])
                if not r:
                    raise BenchError(f"final report: cannot parse the cell table's row {lines[k]!r}")
                rows[r.group(1)] = int(r.group(2))
                if r.group(1) == "Total":
                    break
                k += 1
            if "Total" not in rows:
                raise BenchError("final report: the cell table stops before its Total row")
            table = rows
        k += 1
    if util is None:
        raise BenchError("final report: no 'Design area ... utilization.' line")
    if table is None:
        raise BenchError("final report: no cell table ('Cell type report:')")
    kinds = sum(v for name, v in table.items() if name != "Total")
    if kinds != table["Total"]:
        raise BenchError(f"final report: the cell table's rows add up to {kinds}, its Total is {table['Total']}")
    cells = table["Total"] - table.get("Fill cell", 0) - table.get("Tap cell", 0)
    return {"cells": cells, "tap_cells": table.get("Tap cell", 0), "core_utilisation_pct": util}


_DIEAREA_DEF = re.compile(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;")
_UNITS_DEF = re.compile(r"^UNITS DISTANCE MICRONS (\d+)\s*;")


def parse_def_die(text: str) -> float:
    """The die's area in um2 from the final DEF's UNITS and DIEAREA lines; raises BenchError."""
    units = box = None
    for line in text.splitlines():
        m = _UNITS_DEF.match(line.strip())
        if m:
            units = int(m.group(1))
        m = _DIEAREA_DEF.match(line.strip())
        if m:
            box = [int(v) for v in m.groups()]
        if units and box:
            break
    if not units or box is None:
        raise BenchError("final DEF: no UNITS or DIEAREA line")
    x0, y0, x1, y1 = box
    area = (x1 - x0) * (y1 - y0) / units**2
    if area <= 0:
        raise BenchError(f"final DEF: empty die {box}")
    return area


def _read(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


# Figures of a flow/sta.tcl report that must be 0 for its slacks to mean anything: a finding of
# check_setup (an unconstrained endpoint, an unclocked register), a Liberty limit broken, a path
# between the clock groups that ends elsewhere than at a synchroniser's first flip-flop (it would be
# timed as if the clocks were related), an endpoint of rst_n other than the reset synchronisers'.
STA_ZERO = ("check_setup_findings", "max_slew_violations", "max_cap_violations", "crossing_paths_other",
            "rst_n_endpoints_other")


def read_build(build: Path) -> dict[str, float]:
    """Every figure from a finished flow/run.sh build folder (the worst paths' names are under
    the key "paths": {library: {name: pin}})."""
    figures: dict[str, float] = {}
    paths: dict[str, dict[str, str]] = {}
    per_netlist: dict[str, set[int]] = {"crossing_paths": set(), "rst_n_path_cells": set()}
    for lib in LIBS:
        text = _read(build / "sta" / f"{lib}.rpt")
        sta = parse_sta_report(text, lib)
        for key in STA_ZERO:
            if sta[key] != 0:
                raise BenchError(f"{lib} report: {key} = {sta[key]:g} (the timing is incomplete or wrong)")
        if sta["crossing_paths"] < 1:
            raise BenchError(f"{lib} report: no path between the clock groups was read")
        for key in per_netlist:
            per_netlist[key].add(int(sta[key]))
        figures[f"setup_slack_{lib}_ns"] = sta["setup_slack_ns"]
        figures[f"hold_slack_{lib}_ns"] = sta["hold_slack_ns"]
        figures[f"recovery_slack_{lib}_ns"] = sta["recovery_slack_ns"]
        figures[f"removal_slack_{lib}_ns"] = sta["removal_slack_ns"]
        paths[lib] = parse_sta_paths(text, lib)
    # counts of the netlist, the same whichever library is loaded
    for key, counts in per_netlist.items():
        if len(counts) != 1:
            raise BenchError(f"the libraries' reports give different {key}: {sorted(counts)}")
        figures[key] = counts.pop()
    figures["crossing_paths_other"] = 0
    figures.update(worst_of(figures))
    logs = build / "logs" / ORFS_SUBDIR
    route = _read(logs / "5_2_route.log")
    figures["route_violations"] = parse_route_violations(route)
    figures.update(antenna_figures(parse_antenna(route),
                                   parse_antenna_report(_read(build / "reports" / ORFS_SUBDIR / "drt_antennas.log"))))
    figures["metal_fill_shapes"] = parse_fill_log(_read(logs / "6_1_fill.log"))
    figures.update(parse_final_report(_read(logs / "6_report.log")))
    figures["die_area_um2"] = parse_def_die(_read(build / "results" / ORFS_SUBDIR / "6_final.def"))
    figures["paths"] = paths  # type: ignore[assignment]
    return figures


def antenna_figures(log: dict[str, int], report: dict[str, int]) -> dict[str, int]:
    """The antenna counts: the report's (parse_antenna_report), which must agree with the counts
    that the same check printed in the router's log (parse_antenna); raises BenchError."""
    for key in ("antenna_violations", "antenna_pin_violations"):
        if log[key] != report[key]:
            raise BenchError(f"antenna check: the router's log counts {key} = {log[key]}, "
                             f"its report (drt_antennas.log) {report[key]}")
    return dict(report)


def worst_of(figures: dict[str, float]) -> dict[str, float]:
    """setup_slack_slow_ns and hold_slack_slow_ns, the worst (smallest) over the two slow
    libraries' figures, and the fast ones over the two fast libraries'."""
    out = {}
    for group, libs in (("slow", SLOW_LIBS), ("fast", FAST_LIBS)):
        for kind in ("setup", "hold"):
            keys = [f"{kind}_slack_{lib}_ns" for lib in libs]
            missing = [k for k in keys if k not in figures]
            if missing:
                raise BenchError(f"no figure {missing[0]}")
            out[f"{kind}_slack_{group}_ns"] = min(figures[k] for k in keys)
    return out


ORDER = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "route_violations", "antenna_violations") + tuple(
        f"{kind}_slack_{lib}_ns" for lib in LIBS for kind in ("setup", "hold", "recovery", "removal")) + (
         "rst_n_path_cells", "crossing_paths", "crossing_paths_other", "antenna_pin_violations", "metal_fill_shapes", "cells",
         "tap_cells", "die_area_um2", "core_utilisation_pct")


def format_figures(figures: dict[str, float]) -> list[str]:
    """The "name = value" lines in ORDER; raises BenchError for a figure that is missing."""
    out = []
    for key in ORDER:
        if key not in figures:
            raise BenchError(f"no figure {key}")
        value = figures[key]
        out.append(f"{key} = {value:d}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return out


def format_paths(figures: dict) -> list[str]:
    """For the reader, a line for each library naming its worst setup and hold paths."""
    out = []
    for lib, p in figures["paths"].items():
        out.append(f"flow bench: {lib}: worst setup {p['setup_worst_from']} -> {p['setup_worst_to']}"
                   f" ({figures[f'setup_slack_{lib}_ns']:.4f} ns), worst hold {p['hold_worst_from']}"
                   f" -> {p['hold_worst_to']} ({figures[f'hold_slack_{lib}_ns']:.4f} ns), recovery at"
                   f" {p['recovery_worst_to']}, removal at {p['removal_worst_to']}")
    return out


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow-bench").resolve()
    build = work / "flow"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    cores = env.get("NUM_CORES") or str(os.cpu_count() or 1)
    env["NUM_CORES"] = cores
    log = work / "flow_run.log"
    start = time.monotonic()
    with open(log, "w") as fh:
        status = subprocess.run(["bash", str(RUN_SH), str(build)], cwd=ROOT, env=env,
                                stdout=fh, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        print(log.read_text(errors="replace")[-4000:], file=sys.stderr)
        print(f"flow bench: ERROR: flow/run.sh exited {status} (log {log})", file=sys.stderr)
        return 1
    try:
        figures = read_build(build)
        lines = format_figures(figures)
        named = format_paths(figures)
    except BenchError as exc:
        print(f"flow bench: ERROR: {exc}", file=sys.stderr)
        return 1
    print(f"flow bench: build {build}, log {log}")
    for line in named:
        print(line)
    for line in lines:
        print(line)
    print(f"flow_wall_minutes = {wall / 60:.2f}")
    print(f"flow_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"flow_cores = {cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
