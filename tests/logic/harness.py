"""The closed loop of the logic bench: rtl/odtap_ctrl.sv in Icarus (through cocotb) around the
model odtap/model.py.

The harness drives the RTL's port `ref` at the reference rate; the RTL divides it by two inside
(its clock clk = REF / 2), so the logic acts on every second rising edge of REF. Per REF cycle
the harness reads the RTL's band, cp_trim, cp_comp, vctrl_rst and pfd_en (flip-flop outputs as
they stand after REF's rising edge), steps the model once with them, drives samp[3:0] with that
cycle's tap code and vwin[1:0] with its window detector bits ({HI, LO}, the model's Cycle.win: the
Blocks must hold the detector's thresholds) at REF's falling edge, and gives REF its next rising edge. One tick() is one
cycle of the logic's clock: two REF cycles, the first ending in a REF edge on which the logic's
clock falls, the second in the one on which it rises. The harness keeps its own copy of the
divider's state (held with rst_n and for the two REF edges of the divider's reset synchroniser
after it, toggled on every REF rising edge after) and checks at every REF edge on which the
logic's clock does not rise that no output of the REF / 2 domain changed.

The register port is on the host's clock pclk, which a cocotb clock drives at a period unrelated
to REF's (PCLK_PS unless a case sets another; the REF edges here are 5 ns apart in simulated time
whatever the model's period). write() and read() run the port's cycle on pclk while REF keeps
ticking: write() returns once the REF / 2 domain has taken the write (the host's register and the
REF / 2 domain's copy agree, or the domain has served every command written), read() once a
snapshot taken after the call has reached the host's side and been read. Row.rdata is the REF / 2
domain's own registered view of STATUS, FLAGS or SEARCH (the address on reg_addr), each cycle:
what the snapshot copies to the host's side.

The model's parameters are one corner's Blocks, from the file named by $ODTAP_BLOCKS.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odtap.model import Blocks, Controls, Loop  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

REF_HALF_PS = 2500     # half a REF period in the RTL simulation (its timing is not modelled)
SETTLE_PS = 100        # after REF's rising edge: the outputs are read this much later
ONE_PERIOD = 0b1100
RELEASE_CYCLES = 4     # clk edges from the divider's start to the REF / 2 domain's reset release
                       # (rst_keep_n on the second, rst_sync_n on the fourth)
REF_RELEASE = 2        # REF edges from rst_n rising to the divider's reset release (its synchroniser)
PCLK_PS = 7519         # the host's clock by default (133 MHz), unrelated to the 5 ns REF here
LAND_TICKS = 40        # clk cycles a write or a read may take at most
REL_CYC = 4            # the RTL's REL count (clk cycles from VRST's fall to PFDEN's rise)
TRACK_CYC = 255        # the RTL's tracking time-out (clk cycles in TRACK at most)
LOCK_CYC = 32          # the RTL's lock count (one-period code this many clk cycles running)
SETTLE_CYC = 128       # the RTL's count of any other code running that fails a started band
LOSS_CYC = 8           # the RTL's loss count
HOLD_CYC = 16          # the RTL's HOLD count: after a (re)start the band output changes after it
BAND_CYC = 4           # the RTL's BAND count
JUMP_GRACE = 16        # clk cycles after a reference change in which locked may still show

# register map (rtl/odtap_ctrl.sv's header)
A_CTRL, A_TRIM0, A_CMD, A_STATUS, A_FLAGS, A_SEARCH = 0x0, 0x1, 0x5, 0x6, 0x7, 0x8
WIN_LO, WIN_HI = 0b01, 0b10   # vwin[1:0] = {HI, LO}; SEARCH[3:2] shows them synchronised
# the REF / 2 domain's outputs (reg_rdata and ref_lost are the host's domain's)
OUTPUT_NAMES = ("band", "cp_trim", "cp_comp", "vctrl_rst", "pfd_en", "locked", "lock_lost",
                "search_fail")
CMD_RESTART, CMD_CLEAR_LOST, CMD_CLEAR_REF_LOST = 0x01, 0x02, 0x04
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
    """One clk cycle of the run: the RTL's outputs in force during its REF cycles, the flags and
    reg_rdata after its closing edge, and the model's last REF cycle of it."""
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
    rdata: int = 0
    win: int = 0          # the model's window detector bits {HI, LO} driven on vwin this cycle
    ref_lost: int = 0     # the port ref_lost (the host's domain) after the cycle's closing edge


@dataclass
class RefRow:
    """One REF cycle: the outputs in force during it, the tap code of its P0 edge, and whether the
    logic's clock rose at the REF edge that closed it (the harness's copy of the divider)."""
    m: int
    outputs: tuple
    samples: int
    delay: float
    clk_rise: bool


class Bench:
    def __init__(self, dut, blocks: Blocks, t_ref: float, pclk_ps: int = PCLK_PS):
        self.dut = dut
        self.pclk_ps = pclk_ps
        self.pclk_started = False
        self.blocks = blocks
        self.loop = Loop(blocks, t_ref)
        self.rows: list[Row] = []
        self.ref_rows: list[RefRow] = []
        self.n = 0
        self.errors: list[str] = []
        self.div = 0            # the harness's copy of the RTL's divide-by-two flip-flop
        self.rst_n = 0
        # pin_min: the model's line is held at its minimum delay whatever the logic drives (VRST
        # on), as a detector that pairs P8 with its own P0 edge (UP first) would hold it: the
        # zero-delay lock
        self.pin_min = False
        # ref_period: when set, a function of the clk cycle count giving the reference period for
        # that cycle (a reference that wanders); otherwise the period stays loop.t_ref
        self.ref_period = None

    # ---- clocking ------------------------------------------------------------------------------
    def _out(self, name: str) -> int:
        v = getattr(self.dut, name).value
        if not v.is_resolvable:
            raise AssertionError(f"cycle {self.n}: output {name} is {v} (unknown)")
        return int(v)

    def internal(self, name: str) -> int:
        v = getattr(self.dut, name).value
        if not v.is_resolvable:
            raise AssertionError(f"cycle {self.n}: {name} is {v} (unknown)")
        return int(v)

    def view(self) -> int:
        """The REF / 2 domain's registered STATUS, FLAGS or SEARCH (by reg_addr), as the snapshot
        copies it; 0 at any other address."""
        a = self.dut.reg_addr.value
        a = int(a) if a.is_resolvable else -1
        if a == A_STATUS:
            return self.internal("rd_status")
        if a == A_FLAGS:
            return self.internal("rd_flags")
        if a == A_SEARCH:
            return self.internal("rd_search")
        return 0

    def outputs(self) -> tuple:
        return tuple(self._out(n) for n in OUTPUT_NAMES)

    def controls(self) -> Controls:
        return Controls(band=self._out("band"), trim=self._out("cp_trim"), comp=self._out("cp_comp"),
                        vrst=self._out("vctrl_rst"), pfd_en=self._out("pfd_en"))

    async def ref_cycle(self):
        """One REF cycle from just after a rising edge of REF: the model steps once with the
        outputs as they stand, samp takes the cycle's tap code at REF's falling edge, then REF's
        next rising edge. Returns (controls, model cycle, whether the logic's clock rose)."""
        d = self.dut
        before = self.outputs()
        ctl = self.controls()
        line = replace(ctl, vrst=1) if self.pin_min else ctl
        cyc = self.loop.step(line)
        if cyc.win is None:
            raise AssertionError("the Blocks have no window detector thresholds (vwin)")
        await Timer(REF_HALF_PS - SETTLE_PS, unit="ps")
        d.ref.value = 0
        d.samp.value = cyc.samples
        d.vwin.value = cyc.win
        await Timer(REF_HALF_PS, unit="ps")
        d.ref.value = 1
        self.div = (self.div ^ 1) if self.rst_n else 0
        rise = self.div == 1
        await Timer(SETTLE_PS, unit="ps")
        after = self.outputs()
        if not rise and after != before:
            changed = [n for n, a, b in zip(OUTPUT_NAMES, before, after) if a != b]
            raise AssertionError(f"REF cycle {len(self.ref_rows)}: {changed} changed on a REF edge "
                                 f"at which the logic's clock (REF / 2) does not rise")
        self.ref_rows.append(RefRow(m=len(self.ref_rows), outputs=before, samples=cyc.samples,
                                    delay=cyc.delay, clk_rise=rise))
        return ctl, cyc

    def _row(self, ctl: Controls, cyc) -> Row:
        self.n += 1
        row = Row(n=self.n, band=ctl.band, trim=ctl.trim, comp=ctl.comp, vrst=ctl.vrst,
                  pfd_en=ctl.pfd_en, locked=self._out("locked"), lock_lost=self._out("lock_lost"),
                  search_fail=self._out("search_fail"), samples=cyc.samples, delay=cyc.delay,
                  t_ref=self.loop.t_ref, vctrl=cyc.vctrl, rdata=self.view(), win=cyc.win,
                  ref_lost=self._out("ref_lost"))
        self.rows.append(row)
        return row

    async def tick(self) -> Row:
        """One cycle of the logic's clock: two REF cycles, the logic's clock rising at the second's
        closing edge (raises when the harness's copy of the divider says otherwise)."""
        if self.ref_period is not None:
            self.loop.t_ref = self.ref_period(self.n)
        for k in range(2):
            ctl, cyc = await self.ref_cycle()
            rose = self.ref_rows[-1].clk_rise
            if self.rst_n and rose != (k == 1):
                raise AssertionError(f"cycle {self.n}: the logic's clock rose at REF edge {k + 1} "
                                     "of the tick, the second expected")
        return self._row(ctl, cyc)

    def start_pclk(self) -> None:
        if not self.pclk_started:
            cocotb.start_soon(Clock(self.dut.pclk, self.pclk_ps, period_high=self.pclk_ps // 2, unit="ps").start())
            self.pclk_started = True

    async def reset(self, cycles: int = 4) -> None:
        d = self.dut
        self.start_pclk()
        d.ref.value = 1
        d.rst_n.value = 0
        self.rst_n = 0
        self.div = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.samp.value = 0
        if self.loop.win_lo is None:
            raise AssertionError("the Blocks have no window detector thresholds (vwin)")
        d.vwin.value = self.loop.win_hi << 1 | self.loop.win_lo
        await Timer(SETTLE_PS, unit="ps")
        for _ in range(cycles):             # REF runs; the divider (and the logic) held in reset
            await self.tick()
        d.rst_n.value = 1
        self.n_release = self.n
        # the divider's reset synchroniser: REF_RELEASE REF edges with the divider held
        for _ in range(REF_RELEASE):
            await self.ref_cycle()
        self.rst_n = 1
        self.m_release = len(self.ref_rows)   # the first REF cycle of the running divider
        # one REF cycle: at its closing edge the logic's clock rises for the first time
        ctl, cyc = await self.ref_cycle()
        if not self.ref_rows[-1].clk_rise:
            raise AssertionError("the logic's clock did not rise at the third REF edge after reset")
        self._row(ctl, cyc)
        for _ in range(RELEASE_CYCLES - 1):   # the reset synchronisers release on the 4th edge
            await self.tick()
        # the host's side: its own reset synchroniser releases on pclk's second edge
        await self.tick_until(lambda: self.internal("prst_n") == 1, "the host's domain left reset")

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
    async def pclk_cycle(self, addr: int, data: int | None = None) -> int:
        """One cycle of the register port on pclk: the address (and a write) set at pclk's falling
        edge, taken at its rising edge; returns reg_rdata after that edge (the address's register,
        registered)."""
        d = self.dut
        await FallingEdge(d.pclk)
        d.reg_addr.value = addr
        if data is not None:
            d.reg_wdata.value = data
            d.reg_we.value = 1
        await RisingEdge(d.pclk)
        await ReadOnly()
        v = d.reg_rdata.value
        got = int(v) if v.is_resolvable else -1
        await FallingEdge(d.pclk)
        d.reg_we.value = 0
        d.reg_wdata.value = 0
        if data is not None:        # the RTL registers the write port first: one pclk cycle more
            await RisingEdge(d.pclk)
            await FallingEdge(d.pclk)
        return got

    async def while_ticking(self, coro):
        """Run coro (on pclk) while REF keeps ticking; its result."""
        task = cocotb.start_soon(coro)
        for _ in range(LAND_TICKS):
            if task.done():
                return task.result()
            await self.tick()
        raise AssertionError(f"cycle {self.n}: the register port's cycle did not end in {LAND_TICKS} ticks")

    async def tick_until(self, cond, what: str) -> None:
        for _ in range(LAND_TICKS):
            if cond():
                return
            await self.tick()
        raise AssertionError(f"cycle {self.n}: {what} within {LAND_TICKS} clk cycles")

    def landed(self) -> bool:
        """The REF / 2 domain has taken every write: CTRL and TRIM0..3 agree with the host's
        registers, and every restart and clear written has been served."""
        return (self.internal("cfg_q") == self.internal("cfg_p")
                and self.internal("c_rq") == self.internal("p_rq")
                and self.internal("c_cq") == self.internal("p_cq"))

    async def write(self, addr: int, data: int) -> None:
        await self.while_ticking(self.pclk_cycle(addr, data))
        await self.tick_until(self.landed, "the write did not reach the REF / 2 domain")

    async def read(self, addr: int) -> int:
        """A register read on pclk. STATUS, FLAGS and SEARCH: from a snapshot taken after the
        call (the REF / 2 domain's copy toggles, then the host's side takes it). The copy takes
        the registered view (rd_*), which shows the cycle before its edge: two clk edges pass
        first, so the snapshot holds the state at the call or later."""
        if addr in (A_STATUS, A_FLAGS, A_SEARCH):
            await self.tick()
            await self.tick()
            t0 = self.internal("snap_tog")
            await self.tick_until(lambda: self.internal("snap_tog") != t0, "no snapshot was taken")
            t1 = self.internal("snap_tog")
            await self.tick_until(lambda: self.internal("p_ack") == t1,
                                  "the snapshot did not reach the host's side")
        v = await self.while_ticking(self.pclk_cycle(addr))
        if v < 0:
            raise AssertionError(f"cycle {self.n}: reg_rdata unknown reading {addr:#x}")
        return v

    async def override_until_fail(self, band: int, max_cycles: int, show: int = A_FLAGS) -> int:
        """Start a search of `band` alone by the band override (COMP 1), with reg_rdata showing
        the register `show` (FLAGS, or SEARCH for the window bits) each cycle, and run until
        search_fail rises (a failed check after max_cycles). Returns the index in self.rows of the
        first cycle after the restart."""
        await self.write(A_CTRL, 0x08 | (band << 1) | 0x01)     # COMP 1, override band
        await self.write(A_CMD, CMD_RESTART)
        self.dut.reg_addr.value = show                         # reg_rdata shows it each cycle
        start = len(self.rows)
        k = await self.run_until(lambda r: r.search_fail, max_cycles)
        self.check(k is not None, "search_fail did not rise with the override band alone")
        return start

    def detector_on(self, start: int) -> tuple[list, list[int]]:
        """The rows from index `start` on, and the indices among them where PFDEN is high; a failed
        check when PFDEN never rose (the start check rejected the band)."""
        rows = self.rows[start:]
        on = [i for i, r in enumerate(rows) if r.pfd_en]
        self.check(bool(on), "PFDEN never rose: the start check rejected the band")
        return rows, on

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
    def max_run(self, rows, pred) -> int:
        """The longest run of consecutive rows for which pred(row) holds."""
        best = cur = 0
        for r in rows:
            cur = cur + 1 if pred(r) else 0
            best = max(best, cur)
        return best

    def cycles_per_us(self) -> float:
        """clk cycles in one microsecond at the present reference (two reference cycles each)."""
        return 1e-6 / (2 * self.loop.t_ref)

    def ever(self, name: str, since: int = 0) -> bool:
        return any(getattr(r, name) for r in self.rows[since:])
