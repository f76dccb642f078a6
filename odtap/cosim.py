"""Runs the logic (rtl/odtap_ctrl.sv) in Icarus with cocotb against the sampled model.

run_lock() builds the RTL with cocotb's runner (cocotb 2.x, cocotb_tools.runner) in a folder
that the caller gives (the model bench gives one under $SIGNOFF_DIR, never the source tree) and
runs odtap/cosim_lock.py, whose test drives the RTL's port `ref` at the reference rate (the RTL
divides it by two for its own clock), steps the model once a REF cycle with the logic's outputs
and drives samp[3:0] with the model's tap samples. The test writes lock.json into the build
folder: the time from reset release to the rise of `locked` (lock_time_s, with band and trim
where it locked), or null with the reason when it does not rise within the test's count of cycles.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
MAX_CLK_CYCLES = 20000          # cycles of the logic's clock (2 REF cycles each) the test runs at most


class CosimError(RuntimeError):
    pass


def run_lock(blocks_json: Path | str, t_ref: float, build_dir: Path | str,
             rtl: Path | str | None = None, max_clk_cycles: int = MAX_CLK_CYCLES) -> dict:
    """Lock time of the logic against the model at reference period t_ref (s).

    Returns the test's record (lock_time_s, clk_cycles, ref_cycles, band, trim, trace...). Raises CosimError when
    the RTL is missing, the build or the simulation fails, or no record is written."""
    rtl = Path(rtl) if rtl is not None else ROOT / "rtl" / "odtap_ctrl.sv"
    if not rtl.is_file():
        raise CosimError(f"{rtl} does not exist")
    blocks_json = Path(blocks_json).resolve()
    if not blocks_json.is_file():
        raise CosimError(f"{blocks_json} does not exist")
    build = Path(build_dir).resolve()
    build.mkdir(parents=True, exist_ok=True)
    out = build / "lock.json"
    if out.exists():
        out.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel="odtap_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=build / "build.log")
    except (SystemExit, Exception) as exc:      # the runner exits on a compile error
        raise CosimError(f"Icarus could not build {rtl.name}: {exc!r} (see {build / 'build.log'})") from None
    env = {"ODTAP_BLOCKS": str(blocks_json), "ODTAP_T_REF": repr(float(t_ref)),
           "ODTAP_LOCK_OUT": str(out), "ODTAP_MAX_CLK": str(int(max_clk_cycles))}
    # the runner hands its own sys.path to the simulator's Python: the project's root must be on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        xml = runner.test(test_module="odtap.cosim_lock", hdl_toplevel="odtap_ctrl", build_dir=build,
                          test_dir=build, extra_env=env, results_xml=str(build / "results.xml"),
                          log_file=build / "test.log")
        n, failed = get_results(Path(xml))
    except (SystemExit, Exception) as exc:
        raise CosimError(f"the cocotb run failed: {exc!r} (see {build / 'test.log'})") from None
    if not out.is_file():
        raise CosimError(f"the cocotb test wrote no {out.name} ({n} tests, {failed} failed)")
    rec = json.loads(out.read_text())
    rec["tests"], rec["failed"] = n, failed
    return rec
