"""Writes docs/datasheet.md from the last whole sign-off run (generated; rerun with `make datasheet`
after `make check`).

Reads, as scripts/results.py does (its load_run), each configuration's build/signoff/NAME/
spec/values.csv, spec/table.md and report.json, signoff/NAME.limits.toml and signoff/pending; the
run folders of the jitter bench (build/signoff/odtap/spec/jitter/CORNER/run.log: every
"name = number" line it printed, for the shares of each source and the power of each block);
docs/fallback_loop.md and docs/power_blocks.md (the fallback loop's and the power bench's
records, which scripts/fallback_table.py and scripts/power_table.py write from their own runs and
name); the pins of circuits/odtap_core.spice's header, the ports and the
register map of rtl/odtap_ctrl.sv (its module ports and its header's "Register map" section,
reset values from its localparams). A missing file, a header section that is not there or a line
that can't be read is an error: the datasheet is written whole or not at all.

Before writing, the script refuses, with the reason, when the tracked files have uncommitted
changes or the run is older than the design's last commit (scripts/runinfo.py design_head: a
later commit of only the generators, docs or notes keeps the run valid), so the datasheet names
the clean commit of the design that made every figure in it.

    python3 scripts/datasheet.py            (make datasheet)
"""
from __future__ import annotations

import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402
import runinfo  # noqa: E402

RUN = ROOT / "build" / "signoff" / "odtap"
OUT = ROOT / "docs" / "datasheet.md"
CORNERS = results.CORNERS          # the locked limits file's corners, in its order
TYPICAL = results.TYPICAL          # the one whose process is tt
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class DatasheetError(Exception):
    """An input that is missing or can't be read."""


def read(path: Path) -> str:
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing")
    return path.read_text()


# ---- what the run measured --------------------------------------------------------------------

def min_typ_max(got: dict[str, list[tuple[float, str]]]) -> tuple[str, str, str]:
    """Min, typ (the typical corner) and max of a row over every locked corner that has a figure,
    each to four significant digits; a sample set (a key other than a corner) is left to the Other
    column. Blank where not run (not_run names the corners of the row that lack a figure). A
    row measured at one corner alone has no min or max: those say "<corner> only"."""
    at = {c: got[c][0][0] for c in CORNERS if c in got}
    if not at:
        return "", "", ""
    if len(at) == 1:
        (c, v), = at.items()
        only = f"{c} only"
        return only, (f"{v:.4g}" if c == "tt" else ""), only
    lo, hi = min(at.values()), max(at.values())
    typ = f"{at[TYPICAL]:.4g}" if TYPICAL in at else ""
    return f"{lo:.4g}", typ, f"{hi:.4g}"


def not_run(row: dict, limits: dict, got: dict) -> list[str]:
    """The locked corners of a row (its own list, or every corner) that the run gave no figure."""
    return [c for c in CORNERS if c in results.row_corners(row, limits) and c not in got
            and not results.sample_set_at(got, c)]


def bench_figures(bench: str, corner: str, run_dir: Path = RUN) -> dict[str, float]:
    """Every "name = number" line a bench printed in the run at a corner (a deck's run.log, or a
    command bench's command.log)."""
    log = run_dir / "spec" / bench / corner / "run.log"
    if not log.is_file():
        log = log.with_name("command.log")
    figs = {}
    for ln in read(log).splitlines():
        m = FIGURE.match(ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if not figs:
        raise DatasheetError(f"{log} holds no 'name = number' line")
    return figs


def pick(figs: dict[str, float], name: str, where: str) -> float:
    if name not in figs:
        raise DatasheetError(f"{where} printed no {name}")
    return figs[name]


# ---- what the sources say ---------------------------------------------------------------------

def core_pins(text: str) -> list[tuple[str, str, str]]:
    """The '* Pins' section of a SPICE header: (name, direction, meaning) for each pin line, with
    the continuation lines of a meaning joined to it."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "* Pins")
    except StopIteration:
        raise DatasheetError("circuits/odtap_core.spice has no '* Pins' section") from None
    pins: list[list[str]] = []
    for ln in lines[start + 1:]:
        body = ln[1:] if ln.startswith("*") else None
        if body is None or not body.strip():
            break
        m = re.match(r"^\s{3}(\S+(?: \S+)?)\s+(in|out|inout)\s{2,}(.*)$", body)
        if m:
            pins.append([m.group(1), m.group(2), m.group(3).strip()])
        elif pins and body.startswith("    "):
            pins[-1][2] += " " + body.strip()
        else:
            raise DatasheetError(f"circuits/odtap_core.spice: a pin line that can't be read: {ln!r}")
    if not pins:
        raise DatasheetError("circuits/odtap_core.spice's Pins section lists no pin")
    return [tuple(p) for p in pins]


def rtl_ports(text: str) -> list[tuple[str, str, str, str]]:
    """The module's ports: (name, direction, width, comment) from its port list."""
    m = re.search(r"module odtap_ctrl \((.*?)\n\);", text, re.S)
    if not m:
        raise DatasheetError("rtl/odtap_ctrl.sv: no port list of module odtap_ctrl")
    ports = []
    for ln in m.group(1).splitlines():
        if not ln.strip():
            continue
        p = re.match(r"^\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\\?\w+)\s*,?\s*(?://\s*(.*))?$", ln)
        if not p:
            raise DatasheetError(f"rtl/odtap_ctrl.sv: a port line that can't be read: {ln!r}")
        ports.append((p.group(3).lstrip("\\"), p.group(1), p.group(2) or "", (p.group(4) or "").strip()))
    return ports


PORT_NAME = r"\\?[a-z_]\w*(?:\[\d+:\d+\])?"


def header_section(text: str, title: str) -> list[str]:
    """The lines of the RTL header's section `title` (a line '// <title>' up to the next line
    '// X' at the same depth, or the header's end), with the comment marks taken off."""
    lines = text.split("\nmodule ", 1)[0].splitlines()
    start = next((i for i, ln in enumerate(lines) if re.match(rf"^// {re.escape(title)}\b", ln)), None)
    if start is None:
        raise DatasheetError(f"rtl/odtap_ctrl.sv's header has no section '{title}'")
    out = []
    for ln in lines[start + 1:]:
        if not ln.startswith("//") or re.match(r"^// \S", ln):
            break
        out.append(ln[2:])
    return out


def port_meanings(text: str) -> dict[str, str]:
    """Each port's own words from the header's 'Ports' section: an entry is a line
    '//   name  words' (one port), continued by more deeply indented lines. An entry that names
    more than one port, or a port named twice, is an error: every port gets its own meaning."""
    entries: dict[str, str] = {}
    key = None
    for ln in header_section(text, "Ports"):
        m = re.match(rf"^   ({PORT_NAME}(?:, {PORT_NAME})*)\s+(\S.*)$", ln)
        if m:
            names = [re.sub(r"\[.*\]", "", k).lstrip("\\") for k in m.group(1).split(", ")]
            if len(names) != 1:
                raise DatasheetError(f"rtl/odtap_ctrl.sv's Ports section: one entry for {names}: "
                                     "each port needs its own")
            key = names[0]
            if key in entries:
                raise DatasheetError(f"rtl/odtap_ctrl.sv's Ports section names {key} twice")
            entries[key] = m.group(2).strip()
        elif key and re.match(r"^\s{4,}\S", ln):
            entries[key] += " " + ln.strip()
        else:
            key = None
    return entries


def register_map(text: str) -> list[tuple[str, str, str, str, str]]:
    """The header's 'Register map' section: (address, name, access, reset, fields), the reset
    values named by localparam resolved from the module's localparams."""
    params = dict(re.findall(r"localparam logic \[\d+:0\] (\w+)\s*=\s*\d+'d(\d+);", text))
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.startswith("// Register map"))
    except StopIteration:
        raise DatasheetError("rtl/odtap_ctrl.sv has no 'Register map' section") from None
    regs: list[list[str]] = []
    for ln in lines[start + 1:]:
        if not ln.startswith("//") or not ln[2:].strip():
            break
        body = ln[2:]
        m = re.match(r"^\s{3}(0x[0-9A-F](?:\.\.0x[0-9A-F])?)\s+(?:([A-Z]\w*)\s+)?(rw|r|w)\s+(\S+)\s+(.*)$", body)
        if m:
            reset = m.group(4)
            if reset in params:
                reset = params[reset]
            regs.append([m.group(1), m.group(2) or "(unused)", m.group(3), reset, m.group(5).strip()])
        elif regs and body.startswith("     "):
            regs[-1][4] += " " + body.strip()
        else:
            break
    if len(regs) < 2:
        raise DatasheetError("rtl/odtap_ctrl.sv's register map lists fewer than two registers")
    return [tuple(r) for r in regs]


def generated_record(name: str) -> tuple[str, list[str]]:
    """A generated record in docs/ (fallback_loop.md, power_blocks.md): its line naming the runs,
    and its first table's lines."""
    text = read(ROOT / "docs" / name)
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.startswith("|")), None)
    if start is None:
        raise DatasheetError(f"docs/{name} has no table")
    table = []
    for ln in lines[start:]:
        if not ln.startswith("|"):
            break
        table.append(ln)
    if len(table) < 3:
        raise DatasheetError(f"docs/{name}'s table has no row")
    # the first paragraph line ahead of the table (no heading, no comment) names the runs: it must
    # name a commit
    prose = [ln for ln in lines[:start] if ln.strip() and not ln.startswith(("#", "<!--"))]
    if not prose or not re.search(r"\b[0-9a-f]{7,40}\b", prose[0]):
        raise DatasheetError(f"docs/{name} does not name the commit of its runs ahead of its table")
    return prose[0], table


# ---- the document -----------------------------------------------------------------------------

SOURCE_WORDS = (
    "Source: *schematic* is the blocks' schematics, simulated with junction areas and estimated wire "
    "loads, with the drawn delay line odtap_vcdl simulated from its extracted layout; *layout* or "
    "*extracted* is the drawn line alone, its extracted netlist (capacitance only); *model* is the "
    "sampled z-domain model (odtap/model.py) with its blocks measured in the same run; *estimate* is "
    "random jitter from .noise and the transient's sensitivities (ngspice's devices are silent in a "
    "transient, so no transient run gives random jitter).")

PLOTS = [
    ("docs/lock_tt.png", "Lock transient at tt (loop bench, schematic blocks, line extracted)"),
    ("docs/tuning_tt.png", "Tuning curves at tt (line bench, extracted line)"),
    ("docs/step_tt.png", "Reference phase step at tt: transistor loop and model (loop bench)"),
    ("docs/lock_model_tt.png", "Lock from reset at tt: the model with the logic in cocotb"),
    ("docs/pump_mismatch.png", "Static phase error over the VCTRL window: compensated and fallback pump"),
    ("docs/phase_noise_tt.png", "Phase noise at CLKOUT by source at tt (estimate)"),
    ("docs/layout_vcdl.png", "The drawn delay line (Magic, from layout/odtap_vcdl.tcl)"),
    ("docs/layout_ctrl.png", "The control logic after the kit's OpenROAD flow (routed, filled)"),
]


def power_bench_totals() -> str:
    """The power bench's whole-core power at each corner that its record has, from
    docs/power_blocks.md's row 'all (power_total_mw)': the columns are read from the table's head
    ('<corner> (mW)', each a locked corner, in the table's order), not from a fixed list. A head
    with no such column, or one naming a corner that is not locked, is an error."""
    _, table = generated_record("power_blocks.md")
    head = [c.strip() for c in table[0].strip("|").split("|")]
    cols = [(k, m.group(1)) for k, h in enumerate(head) if (m := re.fullmatch(r"(\S+) \(mW\)", h))]
    if not cols:
        raise DatasheetError("docs/power_blocks.md's table has no column '<corner> (mW)'")
    unknown = [c for _, c in cols if c not in CORNERS]
    if unknown:
        raise DatasheetError(f"docs/power_blocks.md's table has a column for {unknown}, which are "
                             f"not locked corners ({CORNERS})")
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in table[2:]]
    total = [r for r in rows if "power_total_mw" in r[0]]
    if len(total) != 1:
        raise DatasheetError("docs/power_blocks.md has no single row power_total_mw")
    if len(total[0]) != len(head):
        raise DatasheetError("docs/power_blocks.md: the row power_total_mw has "
                             f"{len(total[0])} cells, its head {len(head)}")
    vals = [total[0][k] for k, _ in cols]
    for v in vals:
        try:
            float(v)
        except ValueError:
            raise DatasheetError(f"docs/power_blocks.md: power_total_mw {v!r} is no number") from None
    names = [c for _, c in cols]
    return (f"power bench (docs/power_blocks.md, not a signoff row): {' / '.join(vals)} mW at "
            f"{' / '.join(names)}")


def electrical(cfg: str, run: dict, prefix: str, beside: dict[str, str] | None = None) -> list[str]:
    out = []
    for row in run["limits"]["spec"]:
        got = run["values"].get(row["name"], {})
        lo, typ, hi = min_typ_max(got)
        other = [f"{w}: {results.show(v)}" for w, v in got.items() if w not in CORNERS]
        missing = not_run(row, run["limits"], got)
        if missing:
            other.append(f"{results.NOT_RUN} at {', '.join(missing)}")
        if beside and row["name"] in beside:
            other.append(beside[row["name"]])
        other = "; ".join(other)
        netlists = sorted({n for vals in got.values() for _, n in vals if n})
        src = results.source_text(row["figure"], netlists)
        tag = " (stretch)" if row.get("stretch") else ""
        out.append(f"| {prefix}{row['name']}{tag} | {row.get('about', '')} | {results.limit_text(row)} | "
                   f"{row.get('unit', '')} | {lo} | {typ} | {hi} | {other} | {src} | "
                   f"{results.row_status(cfg, row, run)} |")
    return out


def corner_figures(run: dict, name: str) -> list[str]:
    got = run["values"].get(name, {})
    return [f"{got[c][0][0]:.4g}" if c in got else results.NOT_RUN for c in CORNERS]


def corner_head(first: str) -> list[str]:
    """A table's head with a column for each locked corner."""
    return [f"| {first} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]


def jitter_figures(od: dict, read=None) -> dict[str, dict[str, float] | str]:
    """The jitter bench's printed figures at each locked corner; where there are none, the cell's
    words: "not run" at a corner that its row (random_jitter) does not name, "no figure (pending)"
    at one that it names while signoff/pending holds the row; else a corner without figures
    raises. read(bench, corner) gives a bench's figures (bench_figures; the tests give their own)."""
    read = read or bench_figures
    row = next((r for r in od["limits"]["spec"] if r["name"] == "random_jitter"), None)
    if row is None:
        raise DatasheetError("the limits file has no row random_jitter")
    wanted = results.row_corners(row, od["limits"])
    jit: dict[str, dict[str, float] | str] = {}
    for c in CORNERS:
        try:
            jit[c] = read("jitter", c)
            pick(jit[c], "rj_ps", f"the jitter bench at {c}")
        except DatasheetError:
            if c not in wanted:
                jit[c] = results.NOT_RUN
            elif "odtap:spec:random_jitter" in od["pending"]:
                jit[c] = "no figure (pending)"
            else:
                raise
    return jit


def build(rev: str, when: datetime.datetime, runs: dict[str, dict]) -> str:
    od, vc = runs["odtap"], runs["vcdl"]
    L: list[str] = []
    L += ["<!-- generated by scripts/datasheet.py from the last signoff run; do not edit -->", "",
          "# odtap datasheet: a multiphase delay-locked clock multiplier on SKY130", "",
          f"Run: `signoff run` on signoff/odtap.toml and signoff/vcdl.toml, {when:%Y-%m-%d %H:%M} UTC, "
          f"at {rev}; verdicts: odtap {od['verdict']}, vcdl {vc['verdict']}. Every figure below is from "
          "that run unless its section names another. " + SOURCE_WORDS, ""]
    L += ["## What it is", "",
          "odtap turns a 150-200 MHz reference into a 600-800 MHz fabric clock at 50 % duty, on "
          "SKY130 (sky130A) at 1.8 V +-5 % from -40 to 125 C. The reference drives an eight-tap "
          "current-starved delay line (odtap_vcdl, drawn) that a charge-pump loop locks to one "
          "reference period; an edge combiner (odtap_comb) sets its output on the even taps and resets "
          "it on the odd ones, giving four times the reference with no jitter accumulation. The pump "
          "(odtap_cp) is mismatch-compensated: a replica pump and an error amplifier force the DN "
          "current onto the UP current at the present control voltage; COMP = 0 selects a plain pump "
          "with mirrored sources (the fallback). The pump's reference is a copy of the line's bias "
          "current, so the loop bandwidth follows the line. A window detector (odtap_vwin) reports "
          "VCTRL leaving its window; tap samplers (odtap_tapsamp) read four taps. The control logic "
          "(rtl/odtap_ctrl.sv, SystemVerilog, clocked at REF/2, with its register block on the host's "
          "clock pclk) starts the loop from reset, searches the four bands, rejects harmonic and "
          "zero-delay locks, trims the pump per band and flags lock, loss of lock and loss of "
          "reference.", ""]
    L += ["## Pins", "", "The analog top, odtap_core (circuits/odtap_core.spice's header):", "",
          "| Pin | Direction | Meaning |", "|---|---|---|"]
    L += [f"| {n} | {d} | {m} |" for n, d, m in core_pins(read(ROOT / "circuits" / "odtap_core.spice"))]
    rtl = read(ROOT / "rtl" / "odtap_ctrl.sv")
    L += ["", "The control logic, odtap_ctrl (rtl/odtap_ctrl.sv's port list):", "",
          "| Port | Direction | Width | Meaning |", "|---|---|---|---|"]
    words = port_meanings(rtl)
    ports = rtl_ports(rtl)
    missing = [n for n, _, _, _ in ports if n not in words]
    if missing:
        raise DatasheetError(f"rtl/odtap_ctrl.sv's Ports section has no entry for {missing}")
    L += [f"| {n} | {d} | {w or '1'} | {words[n]} |" for n, d, w, c in ports]
    L += ["", "## Loss of reference", "",
          "rtl/odtap_ctrl.sv's header, section Loss of reference:", "",
          " ".join(ln.strip() for ln in header_section(rtl, "Loss of reference") if ln.strip())]
    L += ["", "## Register map", "", "rtl/odtap_ctrl.sv's header, section Register map (reset values from "
          "its localparams):", "", "| Addr | Name | Access | Reset | Fields |", "|---|---|---|---|---|"]
    L += [f"| {a} | {n} | {acc} | {r} | {f} |" for a, n, acc, r, f in register_map(rtl)]
    L += ["", "## Operating conditions", "",
          "The sign-off corners (signoff/odtap.limits.toml, the specification's locked limits):", "",
          "| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |", "|---|---|---|---|---|"]
    for c in od["limits"]["corner"]:
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | "
                 f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
    L += ["", "Reference 150 to 200 MHz (CMOS levels); output four times the reference (600 to 800 MHz) "
          "into 200 fF of wire and a sky130_fd_sc_hd__clkbuf_16, the load of every bench.", ""]
    L += ["## Electrical characteristics", "",
          f"Min and max are over the corners that gave the row a figure, of the {len(CORNERS)} of the locked "
          f"limits file ({', '.join(CORNERS)}); typ is {TYPICAL}. Other: a mismatch sample set (its mean "
          "-+ 3 sigma), a figure at one corner, and the corners of the row that were not run (a row "
          "that names fewer corners is not run at the others). Status is signoff's, or "
          "signoff/pending's reason for a row that stands there.", "",
          "| Row | What | Limit | Unit | Min | Typ | Max | Other | Source | Status |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    L += electrical("odtap", od, "", {"power": power_bench_totals()}) + electrical("vcdl", vc, "vcdl: ")
    L += ["", "## Fallback against compensated", "",
          "The static phase error of the compensated pump (COMP = 1) and of the fallback (COMP = 0), side "
          "by side (ps; pump and model rows from the run above):", "",
          "| Figure | Source | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, comp, fb, src in [
            ("pump bench, static", "pump_spe_compensated", "pump_spe_fallback", "schematic"),
            ("model", "model_spe_compensated", "model_spe_fallback", "model")]:
        L.append(f"| {label}, compensated | {src} | " + " | ".join(corner_figures(od, comp)) + " |")
        L.append(f"| {label}, fallback | {src} | " + " | ".join(corner_figures(od, fb)) + " |")
    L.append("| closed loop, compensated (spe_ps) | schematic | "
             + " | ".join(corner_figures(od, "static_phase_error")) + " |")
    for name, what in (("pump_spe_compensated_mc", "static, compensated"),
                       ("pump_spe_fallback_mc", "static, fallback"),
                       ("static_phase_error_mismatch", "detector driving the pump, compensated"),
                       ("static_phase_error_mismatch_fallback", "detector driving the pump, fallback")):
        got = od["values"].get(name, {})
        txt = "; ".join(f"{w}: {results.show(v)}" for w, v in got.items()) or "not run"
        L.append(f"| {name} ({what}; 20 samples, mean -+ 3 sigma) | schematic | {txt} |"
                 + " |" * (len(CORNERS) - 1))
    named, table = generated_record("fallback_loop.md")
    L += ["", "The closed transistor loop with COMP = 0 (docs/fallback_loop.md, its own runs, not part of "
          "`signoff run`: no row reads them" + (f"; {named}" if named else "") + "):", ""] + table
    unsettled = [ln.split("|")[1].strip() for ln in read(ROOT / "docs" / "fallback_loop.md").splitlines()
                 if ln.startswith("|") and "| none" in ln]
    L += ["", "docs/fallback_loop.md also gives each run's settling (the phase error within 0.2 ps of the "
          "mean of the last 20 cycles from some edge on): "
          + (f"not settled by the end of the run at {', '.join(unsettled)}, so those figures are means of a "
             "moving error, not a settled static phase error (the open items below)."
             if unsettled else "settled at every corner.")]
    L += ["", "## Random jitter by source (estimate)", "",
          "The jitter bench's figures at each corner (ps rms, 10 kHz to 100 MHz, ideal reference): an "
          "estimate from .noise at the cycle's bias points, the impulse sensitivities of the line and the "
          "combiner from +q and -q charge kicks in every launch read against a zero-amplitude twin "
          "transient, bias steps against a zero-step twin, and the pump's current noise over the "
          "detector's reset time (the pump is not kicked; the bench's header and odtap/jitter.py). Not "
          "estimated: the detector's own timing noise, three of each cell's six stages (I1 and I2 of "
          "half A, I1 of half B), the combiner's internal nodes before its output, supply and substrate "
          "noise and the reference's own noise (README, section \"Random jitter (estimate)\").", ""]
    L += corner_head("Figure")
    jit = jitter_figures(od)
    first = next((f for f in jit.values() if isinstance(f, dict)), None)
    if first is None:
        raise DatasheetError("the jitter bench printed rj_ps at no corner")
    names = [n for n in first if n.startswith("rj_") or n.endswith("_share_pct")]
    for n in names:
        L.append(f"| {n} | " + " | ".join(f"{pick(jit[c], n, f'jitter at {c}'):.4g}" if isinstance(jit[c], dict)
                                          else jit[c] for c in CORNERS) + " |")
    pw_run, pw_table = generated_record("power_blocks.md")
    L += ["", "## Power by block", "",
          "Each block's supply power in the locked loop (docs/power_blocks.md, the power bench's own runs, "
          "not part of `signoff run`: no row reads them" + (f"; {pw_run}" if pw_run else "") + "); the "
          "loop bench's whole-core power at tt is the power row above.", ""] + pw_table
    L += ["", "## Plots", ""]
    for path, caption in PLOTS:
        if not (ROOT / path).is_file():
            raise DatasheetError(f"{path} is missing")
        L += [f"![{caption}](../{path})", "", f"{caption}. The plot's own title names the run that made it.", ""]
    L += ["## Open items", "",
          "Every row not met and every part not built stands in signoff/pending, in its words:", ""]
    for key, why in od["pending"].items():
        L.append(f"- **{key}**: {why}")
    L.append("")
    return "\n".join(L)


def main() -> int:
    dirs = {"odtap": RUN, "vcdl": RUN.parent / "vcdl"}
    try:
        rev = runinfo.design_head(ROOT, [d / f for d in dirs.values()
                                        for f in ("report.json", Path("spec") / "values.csv")])
        runs = {cfg: results.load_run(cfg, d) for cfg, d in dirs.items()}
        when = datetime.datetime.fromtimestamp((RUN / "report.json").stat().st_mtime, datetime.UTC)
        text = build(rev, when, runs)
    except (runinfo.RunError, DatasheetError) as exc:
        print(f"datasheet: refused: {exc}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    print(f"datasheet: {OUT.relative_to(ROOT)} written from the run at {rev}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
