"""cocotb test: the logic (odtap_ctrl) from reset to lock against the sampled model.

Run by odtap/cosim.py (not by pytest). Environment: ODTAP_BLOCKS (a blocks.json), ODTAP_T_REF
(the reference period, s), ODTAP_LOCK_OUT (where to write the record), ODTAP_MAX_CLK (the count
of clk cycles to run at most).

clk is REF/2: one clk period is two reference periods. Each clk cycle, half a period after the
rising edge (when the logic's outputs have settled), the test reads band, cp_trim, cp_comp,
vctrl_rst and pfd_en, steps the model two reference cycles with them, and drives samp[3:0] with
the model's last tap sample (the logic synchronises it). The register port stays idle (reg_we = 0),
so the logic runs from its reset values. The lock time is counted from the clk edge that first
sees rst_n high to the first clk edge at which `locked` is 1, in clk cycles times 2 T.
"""
from __future__ import annotations

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from odtap import model as md

RESET_CLK = 8           # clk cycles of reset (rst_n low)


def _int(sig) -> int:
    v = sig.value
    if not v.is_resolvable:
        raise AssertionError(f"{sig._name} is {v} (not 0/1) after reset")
    return int(v)


@cocotb.test()
async def lock_from_reset(dut):
    blocks = md.Blocks.from_json(os.environ["ODTAP_BLOCKS"])
    t_ref = float(os.environ["ODTAP_T_REF"])
    out = os.environ["ODTAP_LOCK_OUT"]
    max_clk = int(os.environ["ODTAP_MAX_CLK"])
    # the RTL's clock only orders its events (the model keeps the exact period): whole picoseconds
    period_ps = round(2 * t_ref * 1e12)
    cocotb.start_soon(Clock(dut.clk, period_ps, period_high=period_ps // 2, unit="ps").start())
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.samp.value = 0
    loop = md.Loop(blocks, t_ref)
    for _ in range(RESET_CLK):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    trace = []
    rec = dict(t_ref=t_ref, corner=blocks.corner, lock_time_s=None, clk_cycles=None)
    for n in range(max_clk):
        await FallingEdge(dut.clk)
        ctl = md.Controls(band=_int(dut.band), trim=_int(dut.cp_trim), comp=_int(dut.cp_comp),
                          vrst=_int(dut.vctrl_rst), pfd_en=_int(dut.pfd_en))
        c1 = loop.step(ctl)
        c2 = loop.step(ctl)
        dut.samp.value = c2.samples
        trace.append([n, ctl.band, ctl.trim, ctl.vrst, ctl.pfd_en, c2.samples, c2.phase_error, c2.vctrl])
        await RisingEdge(dut.clk)
        if _int(dut.locked):
            rec.update(lock_time_s=(n + 1) * 2 * t_ref, clk_cycles=n + 1, band=ctl.band, trim=ctl.trim,
                       phase_error_s=c2.phase_error, vctrl=c2.vctrl)
            break
        if _int(dut.search_fail):
            rec["reason"] = f"search_fail rose after {n + 1} clk cycles"
            break
    else:
        rec["reason"] = f"locked did not rise in {max_clk} clk cycles"
    rec["clamped_cycles"] = loop.clamped
    rec["trace"] = trace[::max(1, len(trace) // 4000)]
    with open(out, "w") as f:
        json.dump(rec, f)
    assert rec["lock_time_s"] is not None, rec.get("reason")
