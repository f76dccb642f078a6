"""The closed loop of the logic bench: rtl/odtap_ctrl.sv in Icarus (through cocotb) around the
model odtap/model.py.

Each RTL clk cycle is two reference cycles (clk = REF / 2). Per cycle the harness reads the
RTL's band, cp_trim, cp_comp, vctrl_rst and pfd_en (flip-flop outputs of the last rising edge),
steps the model twice with them, drives samp[3:0] with the second cycle's tap code, and gives
the RTL its next rising edge. Register writes and reads take one cycle each.

The model's parameters are one corner's Blocks, from the file named by $ODTAP_BLOCKS.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odtap.model import Blocks, Controls, Loop  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

HALF_NS = 5            # half a clk period in the RTL simulation (its timing is not modelled)
ONE_PERIOD = 0b1100
RELEASE_CYCLES = 2     # clk edges from rst_n rising to the RTL's internal reset release
LOSS_CYC = 8           # the RTL's loss count
HOLD_CYC = 16          # the RTL's HOLD count: after a (re)start the band output changes after it
JUMP_GRACE = 16        # clk cycles after a reference change in which locked may still show

# register map (rtl/odtap_ctrl.sv's header)
A_CTRL, A_TRIM0, A_CMD, A_STATUS, A_FLAGS, A_SEARCH = 0x0, 0x1, 0x5, 0x6, 0x7, 0x8
CMD_RESTART, CMD_CLEAR_LOST = 0x01, 0x02
S_HOLD, S_BAND, S_REL, S_TRACK, S_LOCKED, S_FAIL = range(6)


def load_blocks() -> Blocks:
    path = os.environ.get("ODTAP_BLOCKS")
    if not path:
        raise RuntimeError("ODTAP_BLOCKS (the corner's Blocks file) is not set")
    return Blocks.from_json(path)


def trim_table() -> dict[int, int]:
    """The trim registers' reset values: the RTL's trim table."""
    return logic_bench.trim_table(ROOT / "rtl" / "odtap_ctrl.sv")


def corner() -> str:
    return os.environ.get("ODTAP_CORNER", "?")


@dataclass
class Row:
    """One clk cycle of the run: the RTL's outputs after its edge and the model's second cycle."""
    n: int
    band: int
    trim: int
    comp: int
    vrst: int
    pfd_en: int
    locked: int
    lock_lost: int
    search_fail: int
    samples: int
    delay: float
    t_ref: float
    vctrl: float


class Bench:
    def __init__(self, dut, blocks: Blocks, t_ref: float):
        self.dut = dut
        self.blocks = blocks
        self.loop = Loop(blocks, t_ref)
        self.rows: list[Row] = []
        self.n = 0
        self.errors: list[str] = []
        # pin_min: the model's line is held at its minimum delay whatever the logic drives (VRST
        # on), as a detector that pairs P8 with its own P0 edge (UP first) would hold it: the
        # zero-delay lock
        self.pin_min = False

    # ---- clocking ------------------------------------------------------------------------------
    def _out(self, name: str) -> int:
        v = getattr(self.dut, name).value
        if not v.is_resolvable:
            raise AssertionError(f"cycle {self.n}: output {name} is {v} (unknown)")
        return int(v)

    def controls(self) -> Controls:
        return Controls(band=self._out("band"), trim=self._out("cp_trim"), comp=self._out("cp_comp"),
                        vrst=self._out("vctrl_rst"), pfd_en=self._out("pfd_en"))

    async def tick(self) -> Row:
        ctl = self.controls()
        line = replace(ctl, vrst=1) if self.pin_min else ctl
        self.loop.step(line)
        cyc = self.loop.step(line)
        self.dut.samp.value = cyc.samples
        await Timer(HALF_NS, unit="ns")
        self.dut.clk.value = 1
        await Timer(HALF_NS, unit="ns")
        self.dut.clk.value = 0
        self.n += 1
        row = Row(n=self.n, band=ctl.band, trim=ctl.trim, comp=ctl.comp, vrst=ctl.vrst,
                  pfd_en=ctl.pfd_en, locked=self._out("locked"), lock_lost=self._out("lock_lost"),
                  search_fail=self._out("search_fail"), samples=cyc.samples, delay=cyc.delay,
                  t_ref=self.loop.t_ref, vctrl=cyc.vctrl)
        self.rows.append(row)
        return row

    async def reset(self, cycles: int = 4) -> None:
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.samp.value = 0
        await Timer(1, unit="ns")
        for _ in range(cycles):
            await self.tick()
        d.rst_n.value = 1
        self.n_release = self.n
        for _ in range(RELEASE_CYCLES):       # the RTL's reset synchroniser releases on its 2nd edge
            await self.tick()

    async def run(self, cycles: int) -> None:
        for _ in range(cycles):
            await self.tick()

    async def run_until(self, cond, max_cycles: int) -> int | None:
        """Run until cond(row) holds; the number of cycles it took, or None after max_cycles."""
        for k in range(1, max_cycles + 1):
            if cond(await self.tick()):
                return k
        return None

    # ---- registers -----------------------------------------------------------------------------
    async def write(self, addr: int, data: int) -> None:
        d = self.dut
        d.reg_addr.value = addr
        d.reg_wdata.value = data
        d.reg_we.value = 1
        await self.tick()
        d.reg_we.value = 0
        d.reg_wdata.value = 0

    async def read(self, addr: int) -> int:
        self.dut.reg_addr.value = addr
        await self.tick()
        return self._out("reg_rdata")

    # ---- judging -------------------------------------------------------------------------------
    def check(self, ok: bool, what: str) -> bool:
        """Record a failed check (the case fails at its end with every message)."""
        if not ok:
            self.errors.append(f"cycle {self.n}: {what}")
            self.dut._log.error("check failed: %s", what)
        return ok

    def false_locks(self) -> list[Row]:
        """Rows with locked high and the line off one period (D / T outside 0.8 .. 8 / 7), leaving
        out the JUMP_GRACE cycles after each change of the reference (loss of lock takes time)."""
        out, since_change, t_prev = [], JUMP_GRACE, None
        for r in self.rows:
            since_change = 0 if (t_prev is not None and r.t_ref != t_prev) else since_change + 1
            t_prev = r.t_ref
            if r.locked and since_change > JUMP_GRACE and not 0.8 < r.delay / r.t_ref < 8 / 7:
                out.append(r)
        return out

    def finish(self) -> None:
        bad = self.false_locks()
        if bad:
            r = bad[0]
            self.errors.append(f"locked high with the line at {r.delay / r.t_ref:.3f} periods "
                               f"({len(bad)} cycles, first at cycle {r.n})")
        if self.errors:
            raise AssertionError(f"{len(self.errors)} checks failed: " + "; ".join(self.errors[:8]))

    # ---- figures of a run ----------------------------------------------------------------------
    def cycles_per_us(self) -> float:
        """clk cycles in one microsecond at the present reference (two reference cycles each)."""
        return 1e-6 / (2 * self.loop.t_ref)

    def ever(self, name: str, since: int = 0) -> bool:
        return any(getattr(r, name) for r in self.rows[since:])
