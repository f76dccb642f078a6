"""cocotb test: the logic (odtap_ctrl) from reset to lock against the sampled model.

Run by odtap/cosim.py (not by pytest). Environment: ODTAP_BLOCKS (a blocks.json), ODTAP_T_REF
(the reference period, s), ODTAP_LOCK_OUT (where to write the record), ODTAP_MAX_CLK (the count
of the logic's clock cycles to run at most).

The test drives the RTL's port `ref` at the reference period T (a 50 % clock); the RTL divides it
by two inside, so the logic's clock (REF / 2) rises at the third REF rising edge after rst_n rises
(the divider's reset synchroniser takes two) and at every second one after. The host's clock pclk
runs at PCLK_PS, unrelated to REF. Each REF cycle, at REF's falling edge (the logic's outputs have
long settled), the test reads band, cp_trim, cp_comp, vctrl_rst and pfd_en, steps the model one
reference cycle with them and drives samp[3:0] with that cycle's tap sample (the logic
synchronises it) and vwin[1:0] with the model's window detector bits of that cycle ({HI, LO},
Cycle.win; the Blocks must hold the detector's thresholds). The register port stays idle (reg_we = 0), so the logic runs from its reset
values. The lock time runs from rst_n's rise (just after a REF rising edge) to the REF rising edge
at which `locked` rose: m T for the m-th REF edge after the release. clk_cycles counts the logic's
clock edges to it. The trace holds one row per cycle of the logic's clock, [n, band, trim, vrst,
pfd_en, samples, phase_error, vctrl] of its second REF cycle (n from 0; the row ends at the
logic's clock edge n + 1, (n + 1) x 2 T after the release to within one REF period).
"""
from __future__ import annotations

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from odtap import model as md

RESET_REF = 16          # REF cycles of reset (rst_n low)
PCLK_PS = 19997         # the host's clock (about 50 MHz); the register port stays idle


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
    ref = dut.ref
    # the RTL's REF only orders its events (the model keeps the exact period): whole picoseconds
    period_ps = round(t_ref * 1e12)
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.samp.value = 0
    if blocks.vwin is None:
        raise AssertionError("the Blocks record has no window detector thresholds (vwin): the "
                             "logic's vwin inputs can't be driven")
    loop = md.Loop(blocks, t_ref)
    dut.vwin.value = loop.win_hi << 1 | loop.win_lo
    cocotb.start_soon(Clock(ref, period_ps, period_high=period_ps // 2, unit="ps").start())
    cocotb.start_soon(Clock(dut.pclk, PCLK_PS, period_high=PCLK_PS // 2, unit="ps").start())
    for _ in range(RESET_REF):
        await RisingEdge(ref)
    dut.rst_n.value = 1
    trace = []
    rec = dict(t_ref=t_ref, corner=blocks.corner, lock_time_s=None, clk_cycles=None, ref_cycles=None)
    clk_edges = 0
    for m in range(1, 2 * max_clk + 1):
        await FallingEdge(ref)
        # the flags as the last edge of the logic's clock set them
        if clk_edges and _int(dut.locked):
            rec.update(lock_time_s=(m - 1) * t_ref, clk_cycles=clk_edges, ref_cycles=m - 1,
                       band=ctl.band, trim=ctl.trim, phase_error_s=cyc.phase_error, vctrl=cyc.vctrl)
            break
        if clk_edges and _int(dut.search_fail):
            rec["reason"] = f"search_fail rose after {clk_edges} cycles of the logic's clock"
            break
        ctl = md.Controls(band=_int(dut.band), trim=_int(dut.cp_trim), comp=_int(dut.cp_comp),
                          vrst=_int(dut.vctrl_rst), pfd_en=_int(dut.pfd_en))
        cyc = loop.step(ctl)
        dut.samp.value = cyc.samples
        dut.vwin.value = cyc.win
        await RisingEdge(ref)
        if m % 2 == 1 and m >= 3:  # the logic's clock rises at REF edges 3, 5, 7, ... after release
            trace.append([clk_edges, ctl.band, ctl.trim, ctl.vrst, ctl.pfd_en, cyc.samples,
                          cyc.phase_error, cyc.vctrl])
            clk_edges += 1
    else:
        rec["reason"] = f"locked did not rise in {max_clk} cycles of the logic's clock"
    rec["clamped_cycles"] = loop.clamped
    rec["trace"] = trace[::max(1, len(trace) // 4000)]
    with open(out, "w") as f:
        json.dump(rec, f)
    assert rec["lock_time_s"] is not None, rec.get("reason")
