"""The logic bench: rtl/odtap_ctrl.sv in Icarus, closed around the sampled model, and its reset test.

Run by signoff as a command bench with no_corners (signoff/odtap.toml, bench "logic"), or by hand
(make logic). It works in $SIGNOFF_DIR, or in build/logic when run by hand, and prints

    failures = N                 cases that failed (each also as a line "logic bench: miss: NAME")
    cases = N                    cases run
    reset_unknown_outputs = N    output bits X or Z in the reset test, at its three checks

1. The reset test (tests/logic/reset_tb.sv, Icarus): rst_n low with every other input unknown,
   then with the inputs known and the clock running, then reset released; at each of the three
   points it prints every output bit, and this script counts the bits that are X or Z.
2. The cocotb cases (tests/logic/cocotb_ctrl.py) at each corner's parameters: the RTL is built
   once with the cocotb runner and run once per corner with that corner's Blocks. The corners are
   those of the locked limits file (signoff/odtap.limits.toml), in its order. The cases that the
   corner bears on (lock at 150, 175 and 200 MHz, references above and below every band, a band
   parked over 8 T / 7 that the start check rejects, a band parked at 1100 over one period that
   the detector grows towards two periods while the logic tracks, the line held at its minimum
   delay (zero-delay lock), a doubled reference, the tracking time-out on a code that keeps
   moving, loss of lock) run at every corner; the second-pass case (on a gapped variant of the
   line), the divide-by-two of REF, the register cases, the host's clock cases (writes, restarts
   and reads from a pclk of about 50 and 133 MHz unrelated to REF), the loss of reference at both
   host rates and the divider's reset released across a REF period at the typical corner (the one
   whose process is tt). The harness drives the RTL's port ref at the reference rate and steps the
   model once a REF cycle. A case is named CORNER:NAME.
   The Blocks are tests/cases/blocks_<corner>.json, measured by the model bench (make
   model-cases), one for every locked corner: a corner without its file fails the bench with a
   message that names the files to make. (The synthetic tests/cases/logic_blocks_<corner>.json of
   tests/cases/make_logic_cases.py are not read.)

A simulation that cannot run (no iverilog, a compile error, a crash, a result missing) exits
non-zero; a case that runs and fails is counted in failures and the bench still prints.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "odtap_ctrl.sv"
LOGIC_TESTS = ROOT / "tests" / "logic"
RESET_TB = LOGIC_TESTS / "reset_tb.sv"
CASES_DIR = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "odtap.limits.toml"
TOP = "odtap_ctrl"
COCOTB_MODULE = "cocotb_ctrl"

CORNER_CASES = ("lock_150", "lock_175", "lock_200", "out_of_band_above", "out_of_band_below",
                "zero_delay_hold", "harmonic_start_check", "harmonic_start", "harmonic_jump",
                "track_timeout", "loss_of_lock", "window_reject", "window_override", "window_drift",
                "window_pinned_bottom", "window_pinned_top")
TT_CASES = ("second_pass", "ref_divider", "registers_reset_values", "registers_trim_per_band", "registers_band_override",
            "registers_comp_fallback", "registers_restart", "registers_flag_clear",
            "host_writes_50", "host_writes_133", "host_reads_50", "host_reads_133", "ref_loss_50",
            "ref_loss_133", "divider_reset_sweep")

# The outputs in the order reset_tb.sv prints them, with their widths.
OUTPUTS = (("reg_rdata", 8), ("band", 2), ("cp_trim", 3), ("cp_comp", 1), ("vctrl_rst", 1),
           ("pfd_en", 1), ("locked", 1), ("lock_lost", 1), ("search_fail", 1), ("ref_lost", 1))
OUTPUT_BITS = sum(w for _, w in OUTPUTS)
RESET_POINTS = ("reset_inputs_x", "reset_inputs_known", "after_release")


class BenchError(RuntimeError):
    """A simulation that could not run, or an output that cannot be read: the bench fails."""


# ---- the reset test -----------------------------------------------------------------------------
def count_unknown(bits: str, width: int = OUTPUT_BITS) -> int:
    """Number of X or Z bits in a %b-printed vector of `width` bits; raises on anything else."""
    if len(bits) != width:
        raise BenchError(f"output vector {bits!r} has {len(bits)} bits, {width} expected")
    bad = set(bits) - set("01xXzZ")
    if bad:
        raise BenchError(f"output vector {bits!r} holds {sorted(bad)}")
    return sum(c in "xXzZ" for c in bits)


def parse_reset_log(text: str) -> dict[str, int]:
    """Unknown output bits at each check of reset_tb.sv's log ("RESET_CHECK <point> <bits>" lines,
    then "RESET_DONE"). Raises on a missing or repeated point or a log that stops early."""
    counts: dict[str, int] = {}
    done = False
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["RESET_CHECK"]:
            if len(parts) != 3 or parts[1] not in RESET_POINTS or parts[1] in counts:
                raise BenchError(f"reset test: garbled line {line!r}")
            counts[parts[1]] = count_unknown(parts[2])
        elif parts[:1] == ["RESET_DONE"]:
            done = True
    missing = [p for p in RESET_POINTS if p not in counts]
    if missing or not done:
        raise BenchError(f"reset test log incomplete: missing {missing or 'RESET_DONE'}")
    return counts


def run_reset_test(work: Path) -> dict[str, int]:
    out = work / "reset"
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "reset_tb.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "reset_tb", str(RTL), str(RESET_TB)]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    (out / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"reset test: iverilog failed ({comp.returncode}): {comp.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=out)
    (out / "reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"reset test: vvp failed ({sim.returncode})")
    return parse_reset_log(sim.stdout)


# ---- the RTL's trim table ---------------------------------------------------------------------------
def trim_table(path: Path | str) -> dict[int, int]:
    """The four `localparam logic [2:0] TRIM_RESET_B<b> = 3'dN;` lines of the RTL (band -> code)."""
    text = Path(path).read_text()
    out = {}
    for b in range(4):
        found = re.findall(rf"^\s*localparam\s+logic\s*\[2:0\]\s*TRIM_RESET_B{b}\s*=\s*3'd([0-7])\s*;",
                           text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} trim-table lines for band {b}, one expected")
        out[b] = int(found[0])
    return out


def check_model_trims(trims: dict[int, int], path: Path | str = RTL) -> None:
    """The model reads the same trim table from the RTL (odtap.model.band_trims)."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from odtap.model import ModelError, band_trims
    try:
        model = band_trims(path)
    except ModelError as exc:
        raise BenchError(f"the model cannot read the RTL's trim table: {exc}") from exc
    if model != trims:
        raise BenchError(f"the model reads the trim table as {model}, the bench as {trims}")


# ---- cocotb results -------------------------------------------------------------------------------
def parse_results(path: Path, expected: list[str]) -> dict[str, bool]:
    """Pass (True) or fail of each expected case in a cocotb results file. A missing file, a case
    missing, repeated or skipped, or a file that is not a results file raises BenchError."""
    if not Path(path).is_file():
        raise BenchError(f"no results file {path}: the simulation did not finish")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise BenchError(f"{path}: {exc}") from exc
    if root.tag not in ("testsuites", "testsuite"):
        raise BenchError(f"{path}: not a results file (root {root.tag})")
    got: dict[str, bool] = {}
    for tc in root.iter("testcase"):
        name = tc.get("name", "")
        if name not in expected:
            continue
        if name in got:
            raise BenchError(f"{path}: case {name} appears twice")
        if tc.find("skipped") is not None:
            raise BenchError(f"{path}: case {name} was skipped")
        got[name] = tc.find("failure") is None and tc.find("error") is None
    missing = [n for n in expected if n not in got]
    if missing:
        raise BenchError(f"{path}: no result for {missing} (the simulation stopped early)")
    return got


# ---- the corners ----------------------------------------------------------------------------------
def locked_corners(path: Path = LIMITS) -> list[dict]:
    """The locked limits file's corners (name, process, ...), in its order; a missing or garbled
    file, or one without corners, raises."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as exc:
        raise BenchError(f"{path}: {exc}") from None
    if not corners or any("name" not in c or "process" not in c for c in corners):
        raise BenchError(f"{path}: no corners, or a corner without its name or process")
    names = [c["name"] for c in corners]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a corner is named twice ({names})")
    return corners


def typical_corner(corners: list[dict]) -> str:
    """The name of the one corner whose process is tt."""
    tt = [c["name"] for c in corners if c["process"] == "tt"]
    if len(tt) != 1:
        raise BenchError(f"{len(tt)} corners of process tt ({tt}), one expected")
    return tt[0]


def blocks_files(corners: list[str]) -> tuple[dict[str, Path], str]:
    """tests/cases/blocks_<corner>.json for every corner; a corner without one raises, naming the
    files to make."""
    measured = {c: CASES_DIR / f"blocks_{c}.json" for c in corners}
    missing = [c for c, p in measured.items() if not p.is_file()]
    if missing:
        files = ", ".join(str(measured[c].relative_to(ROOT) if measured[c].is_relative_to(ROOT)
                              else measured[c]) for c in missing)
        raise BenchError(f"no measured Blocks at {', '.join(missing)}: make {files} with `make "
                         "model-cases` (the model bench at every corner, tests/cases/make_model_cases.py)")
    return measured, "measured (tests/cases/blocks_<corner>.json, from the model bench's block benches)"


def run_cases(work: Path, files: dict[str, Path], typical: str) -> dict[str, bool]:
    from cocotb_tools.runner import get_runner

    for p in (str(ROOT), str(LOGIC_TESTS)):
        if p not in sys.path:
            sys.path.insert(0, p)
    runner = get_runner("icarus")
    build = work / "sim_build"
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
    except (SystemExit, subprocess.CalledProcessError) as exc:
        raise BenchError(f"cocotb build failed ({exc}); see {work / 'build.log'}") from exc
    results: dict[str, bool] = {}
    for corner in files:
        names = list(CORNER_CASES) + (list(TT_CASES) if corner == typical else [])
        out = work / corner
        out.mkdir(parents=True, exist_ok=True)
        xml = out / "results.xml"
        try:
            runner.test(test_module=COCOTB_MODULE, hdl_toplevel=TOP, testcase=names,
                        build_dir=build, test_dir=out, results_xml=str(xml), seed=1,
                        extra_env={"ODTAP_BLOCKS": str(files[corner]), "ODTAP_CORNER": corner},
                        log_file=out / "sim.log")
        except SystemExit as exc:
            raise BenchError(f"{corner}: the simulation exited with {exc.code}; see {out / 'sim.log'}") from exc
        for name, ok in parse_results(xml, names).items():
            results[f"{corner}:{name}"] = ok
    return results


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"no {tool} on PATH")
        trims = trim_table(RTL)               # the trim table must be readable
        if not (ROOT / "odtap" / "model.py").is_file():
            raise BenchError("odtap/model.py (the sampled model that the cases close around) is missing")
        check_model_trims(trims)
        corners = locked_corners()
        files, source = blocks_files([c["name"] for c in corners])
        reset = run_reset_test(work)
        print(f"logic bench: model parameters: {source}")
        results = run_cases(work, files, typical_corner(corners))
    except BenchError as exc:
        print(f"logic bench: ERROR: {exc}", file=sys.stderr)
        return 1
    for point in RESET_POINTS:
        print(f"logic bench: reset test, {point}: {reset[point]} of {OUTPUT_BITS} output bits X or Z")
    failed = [n for n, ok in results.items() if not ok]
    for n in results:
        print(f"logic bench: case {n}: {'pass' if results[n] else 'FAIL'}")
    for n in failed:
        print(f"logic bench: miss: {n}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_outputs = {sum(reset.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
