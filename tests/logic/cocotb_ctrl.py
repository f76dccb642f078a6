"""cocotb cases of the logic bench: rtl/odtap_ctrl.sv closed around the model at one corner's
parameters ($ODTAP_BLOCKS). benches/logic_bench.py runs them through the cocotb runner, at each
corner, and counts the results; a case that fails raises with every failed check listed.

Judged, in every case: the RTL's outputs are never unknown, and none changes at a REF edge at
which the logic's clock (REF / 2, divided inside the RTL) does not rise (the harness raises).
"""
from __future__ import annotations

from dataclasses import replace

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer

import harness as hz
import scenarios as sc

LOCK_BOUND_US = 10.0        # the specification's lock-time bound, band search included
HOLD_AFTER_LOCK = 150       # clk cycles the lock is watched after it rises
PHASE_TOL = 0.02            # |D - T| / T accepted as one-period lock at the end of a run
LOSS_BOUND = 40             # clk cycles from a reference jump to lock_lost


async def lock_and_hold(bench: hz.Bench, label: str) -> int | None:
    """Run from where the bench stands until locked rises (within LOCK_BOUND_US), then watch it
    HOLD_AFTER_LOCK cycles. Returns the cycles to lock, or None."""
    limit = int(LOCK_BOUND_US * bench.cycles_per_us())
    start = len(bench.rows)
    k = await bench.run_until(lambda r: r.locked, limit)
    if not bench.check(k is not None, f"{label}: locked did not rise within {LOCK_BOUND_US} us "
                                      f"({limit} clk cycles)"):
        return None
    bench.check(not bench.ever("search_fail", start), f"{label}: search_fail rose before lock")
    lock_row = len(bench.rows)
    await bench.run(HOLD_AFTER_LOCK)
    held = all(r.locked for r in bench.rows[lock_row:])
    bench.check(held, f"{label}: locked fell within {HOLD_AFTER_LOCK} cycles of rising")
    last = bench.rows[-1]
    err = (last.delay - last.t_ref) / last.t_ref
    bench.check(abs(err) < PHASE_TOL, f"{label}: line delay {1e9 * last.delay:.3f} ns is "
                                      f"{100 * err:+.1f} % from one period ({1e9 * last.t_ref:.3f} ns)")
    bench.check(last.samples == hz.ONE_PERIOD, f"{label}: tap code {last.samples:04b} at the end")
    return k


async def case_lock(dut, f_mhz: float) -> None:
    blocks = hz.load_blocks()
    t_ref = 1e-6 / f_mhz
    want = sc.expected_band(blocks, t_ref)
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    k = await lock_and_hold(bench, f"{f_mhz:g} MHz")
    if k is not None:
        dut._log.info("%s: locked %d clk cycles (%.2f us) after reset release, band %d",
                      hz.corner(), k, k / bench.cycles_per_us(), bench.rows[-1].band)
    bench.check(bench.rows[-1].band == want,
                f"locked in band {bench.rows[-1].band}, the search order gives {want}")
    bench.check(not bench.ever("lock_lost"), "lock_lost rose")
    bench.finish()


@cocotb.test()
async def lock_150(dut):
    """Lock at 150 MHz from reset, band search included."""
    await case_lock(dut, 150.0)


@cocotb.test()
async def lock_175(dut):
    """Lock at 175 MHz from reset, band search included."""
    await case_lock(dut, 175.0)


@cocotb.test()
async def lock_200(dut):
    """Lock at 200 MHz from reset, band search included."""
    await case_lock(dut, 200.0)


async def case_out_of_band(dut, which: str) -> None:
    blocks = hz.load_blocks()
    t_above, t_below = sc.out_of_band_refs(blocks)
    t_ref = t_above if which == "above" else t_below
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    limit = 4 * 300 + 50          # four bands of HOLD + BAND + REL + TRACK at most, and margin
    k = await bench.run_until(lambda r: r.search_fail, limit)
    bench.check(k is not None, f"search_fail did not rise within {limit} cycles at "
                               f"{1e-6 / t_ref:.1f} MHz")
    await bench.run(100)
    bench.check(not bench.ever("locked"), "locked rose with a reference outside every band")
    bench.check(bench.rows[-1].search_fail == 1, "search_fail did not stay high")
    status = await bench.read(hz.A_STATUS)
    flags = await bench.read(hz.A_FLAGS)
    bench.check(status & 0x80 and not status & 0x20 and (status & 0x7) == hz.S_FAIL,
                f"STATUS reads {status:#04x}: search_fail 1, locked 0, state FAIL expected")
    bench.check((flags >> 4) == 0xF, f"FLAGS reads {flags:#04x}: all four bands failed expected")
    search = await bench.read(hz.A_SEARCH)
    bench.check(search == 0x09, f"SEARCH reads {search:#04x}: 0x09 expected (the search ends in its "
                                "second pass; the line parked by VRST, so the window bit HI is high)")
    bench.check(bench.rows[-1].vrst == 1 and bench.rows[-1].pfd_en == 0,
                "after the failed search the line is not parked (VRST 1, PFDEN 0)")
    bench.finish()


@cocotb.test()
async def out_of_band_above(dut):
    """A reference above every band: search_fail rises, locked never does."""
    await case_out_of_band(dut, "above")


@cocotb.test()
async def out_of_band_below(dut):
    """A reference below every band: search_fail rises, locked never does."""
    await case_out_of_band(dut, "below")


def model_start(blocks, band: int, t_ref: float, cycles: int = 2000) -> list:
    """The model alone (no logic) started as the logic starts a band, one step a REF cycle: parked
    at the minimum delay (VRST), one cycle with VRST and PFDEN low, then the detector enabled for
    `cycles` cycles. The model's cycles from the detector's enabling on."""
    loop = hz.Loop(blocks, t_ref)
    trim = hz.trim_table()[band]
    loop.step(hz.Controls(band=band, trim=trim, comp=1, vrst=1, pfd_en=0))
    loop.step(hz.Controls(band=band, trim=trim, comp=1, vrst=0, pfd_en=0))
    ctl = hz.Controls(band=band, trim=trim, comp=1, vrst=0, pfd_en=1)
    return [loop.step(ctl) for _ in range(cycles)]


def model_run(blocks, band: int, t_ref: float, cycles: int = 2000):
    """model_start's delay and tap code where the line ends."""
    cyc = model_start(blocks, band, t_ref, cycles)[-1]
    return cyc.delay, cyc.samples


def gapped(blocks):
    """A variant of the corner's Blocks with a gap between the bands' minimum delays: bands 01..11
    made slower so that band 01's minimum delay is 2.5 times band 00's, and band 00's range
    stretched above its minimum delay to reach 2.5 times it. Inside the gap no band parks at 1000
    or 1100 and reaches the period, and band 00 (parked at 0000) does: only the second pass of the
    search can lock."""
    d0 = blocks.delay[0]
    lo0 = blocks.line_delay(0, blocks.v_reset)
    span = max(1.0, 1.5 * lo0 / (d0.max() - lo0))
    delay = {0: lo0 + span * (d0 - lo0)}
    k = max(1.0, 2.5 * lo0 / blocks.line_delay(1, blocks.v_reset))
    for b in (1, 2, 3):
        delay[b] = k * blocks.delay[b]
    return hz.Blocks(corner=blocks.corner + "-gapped", vdd=blocks.vdd, vgrid=blocks.vgrid,
                     delay=delay, iup=blocks.iup, idn=blocks.idn, t_rst=blocks.t_rst,
                     c_loop=blocks.c_loop, v_reset=blocks.v_reset, vwin=blocks.vwin)


def model_lock(blocks, t_ref: float, cycles: int = 2000) -> hz.Loop:
    """The model alone locked at t_ref in the band the search takes (started as the logic starts
    a band), for the scenario's look-ahead runs."""
    band = sc.expected_band(blocks, t_ref)
    loop = hz.Loop(blocks, t_ref)
    trim = hz.trim_table()[band]
    loop.step(hz.Controls(band=band, trim=trim, comp=1, vrst=1, pfd_en=0))
    loop.step(hz.Controls(band=band, trim=trim, comp=1, vrst=0, pfd_en=0))
    for _ in range(cycles):
        loop.step(hz.Controls(band=band, trim=trim, comp=1, vrst=0, pfd_en=1))
    loop.band, loop.trim = band, trim
    return loop


def loses_lock_after_jump(blocks):
    """loses_lock(t_from, t) for scenarios.jump_scenario: after a jump from a lock at t_from to t,
    the model alone (band held) shows the one-period code in none of the first 8 x LOSS_CYC
    reference cycles, so the logic's loss count (LOSS_CYC clk cycles) runs out."""
    def loses_lock(t_from: float, t: float) -> bool:
        loop = model_lock(blocks, t_from)
        loop.t_ref = t
        ctl = hz.Controls(band=loop.band, trim=loop.trim, comp=1, vrst=0, pfd_en=1)
        codes = [loop.step(ctl).samples for _ in range(8 * hz.LOSS_CYC)]
        return hz.ONE_PERIOD not in codes
    return loses_lock


@cocotb.test()
async def second_pass(dut):
    """No band's minimum delay lies between 4 T / 7 and 8 T / 7 (a gapped variant of the corner's
    line): the first pass starts no band, the second starts band 00 from under 4 T / 7 and locks."""
    blocks = gapped(hz.load_blocks())
    t_ref = sc.gap_period(blocks)
    want = sc.expected_band(blocks, t_ref)
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    k = await lock_and_hold(bench, f"gapped line, {1e-6 / t_ref:.1f} MHz")
    if k is not None:
        dut._log.info("%s: locked %d clk cycles after reset release, band %d", blocks.corner, k,
                      bench.rows[-1].band)
    bench.check(bench.rows[-1].band == want, f"locked in band {bench.rows[-1].band}, {want} expected")
    v = await bench.read(hz.A_SEARCH)
    bench.check(v == 0x01, f"SEARCH reads {v:#04x}: the second pass expected")
    bench.finish()


@cocotb.test()
async def zero_delay_hold(dut):
    """The zero-delay lock: the detector pairs P8 with its own P0 edge, UP acts first and holds
    the line at its minimum delay (the harness keeps the model's VCTRL at VRST). At a reference
    where some band parks at 1000 and none near one period, the started bands show their parked
    code to the lock detector: every one fails, search_fail rises, locked never does."""
    blocks = hz.load_blocks()
    t_ref = sc.zero_delay_ref(blocks)
    bench = hz.Bench(dut, blocks, t_ref)
    bench.pin_min = True
    await bench.reset()
    k = await bench.run_until(lambda r: r.search_fail, 4 * 300 + 50)
    bench.check(k is not None, f"search_fail did not rise with the line held at its minimum delay "
                               f"({1e-6 / t_ref:.1f} MHz)")
    await bench.run(20)
    bench.check(bench.ever("pfd_en"), "no band was started (the case did not reach the lock detector)")
    bench.check(not bench.ever("locked"), "locked rose with the line held at its minimum delay")
    dut._log.info("%s: %.1f MHz, minimum delays %s periods", hz.corner(), 1e-6 / t_ref,
                  ", ".join(f"{sc.band_range(blocks, b)[0] / t_ref:.2f}" for b in range(4)))
    bench.finish()


@cocotb.test()
async def harmonic_start_check(dut):
    """A band override whose parked code lies over 8 T / 7 (minimum delay 1.2 T to 1.9 T, none of
    the start codes): started, the line would grow into a two-period lock (the model alone shows
    it). The start check rejects it: the detector is never enabled, the band fails alone, locked
    never rises."""
    blocks = hz.load_blocks()
    band, t_ref = sc.harmonic_parked(blocks)
    bench = hz.Bench(dut, blocks, t_ref)
    d_end, code_end = model_run(blocks, band, t_ref)
    bench.check(abs(d_end - 2 * t_ref) < 0.03 * t_ref and code_end == 0b1010,
                f"premise: the model alone ends at {d_end / t_ref:.3f} periods, code {code_end:04b}")
    await bench.reset()
    start = await bench.override_until_fail(band, 400)
    run = bench.rows[start + hz.HOLD_CYC + 1:]
    parked = [r.rdata & 0xF for r in run if r.vrst == 0]
    bench.check(bool(parked) and all(c not in sc.START_CODES for c in parked),
                f"the parked line's codes {sorted(set(parked))}: none of the start codes expected")
    bench.check(not bench.ever("pfd_en", start), "the detector was enabled: the start check passed")
    await bench.run(50)
    bench.check(all(r.band == band for r in run), f"the band left the override band {band}")
    bench.check(not bench.ever("locked"), "locked rose on a band parked over 8 T / 7")
    flags = await bench.read(hz.A_FLAGS)
    bench.check((flags >> 4) == (1 << band), f"FLAGS reads {flags:#04x}: band {band} alone failed expected")
    dut._log.info("%s: band %d at %.1f MHz, minimum delay %.3f periods, parked code %s, the "
                  "detector never enabled", hz.corner(), band, 1e-6 / t_ref,
                  sc.band_range(blocks, band)[0] / t_ref, "/".join(f"{c:04b}" for c in sorted(set(parked))))
    bench.finish()


@cocotb.test()
async def harmonic_start(dut):
    """A band override parked at 1100 with its minimum delay between T and 8 T / 7: the start
    check passes it, PFDEN rises, the detector (first edge P8's) pairs P8 with the P0 edge two
    periods on and DN grows the delay towards 2 T while the logic tracks. The logic must see the
    two-period code 1010 while tracking, fail the band and never flag lock."""
    blocks = hz.load_blocks()
    band, t_ref = sc.harmonic_start(blocks)
    d_min = sc.band_range(blocks, band)[0]
    alone = model_start(blocks, band, t_ref)
    end = alone[-1]
    bench = hz.Bench(dut, blocks, t_ref)
    bench.check(abs(end.delay - 2 * t_ref) < 0.03 * t_ref and end.samples == 0b1010,
                f"premise: the model alone ends at {end.delay / t_ref:.3f} periods, code {end.samples:04b}")
    ones = sum(1 for c in alone[:4 * hz.LOCK_CYC] if c.samples == sc.ONE_PERIOD_CODE)
    bench.check(ones < 2 * hz.LOCK_CYC, f"premise: the model alone shows 1100 for {ones} REF cycles "
                                        f"after the start, under {2 * hz.LOCK_CYC} expected")
    await bench.reset()
    start = await bench.override_until_fail(band, 600)
    rows, on = bench.detector_on(start)
    if on:
        i0 = on[0]
        parked = rows[i0 - 1].rdata & 0xF
        bench.check(parked == sc.ONE_PERIOD_CODE,
                    f"the code at the start check was {parked:04b}, 1100 expected")
        tracking = [r for r in rows[i0:] if r.pfd_en]
        twos = sum(1 for r in tracking if r.rdata & 0xF == 0b1010)
        bench.check(twos > 0, "the logic never saw 1010 while tracking")
        bench.check(max(r.delay for r in tracking) > 1.9 * t_ref,
                    f"the line grew to {max(r.delay for r in tracking) / t_ref:.3f} periods only")
        dut._log.info("%s: band %d at %.1f MHz, minimum delay %.3f periods, parked 1100; PFDEN "
                      "high %d cycles, the logic saw 1010 in %d of them, the line reached %.3f "
                      "periods", hz.corner(), band, 1e-6 / t_ref, d_min / t_ref, len(tracking),
                      twos, max(r.delay for r in tracking) / t_ref)
    await bench.run(20)
    bench.check(not bench.ever("locked"), "locked rose on a start towards two periods")
    flags = await bench.read(hz.A_FLAGS)
    bench.check((flags >> 4) == (1 << band), f"FLAGS reads {flags:#04x}: band {band} alone failed expected")
    search = await bench.read(hz.A_SEARCH)
    bench.check(search == 0x0A, f"SEARCH reads {search:#04x}: 0x0a (the override's search, the line "
                                "parked by VRST with the window bit HI high) expected")
    bench.finish()


@cocotb.test()
async def track_timeout(dut):
    """The tracking time-out: a band by override under a reference whose period steps between
    T0 (1 + s) and T0 (1 - s) every ten cycles (scenarios.timeout_ref: both periods' lock points
    inside the held window, s 0.12 to 0.18): each step puts the line off the one-period code and
    the loop brings it back, so the code moves between 1100 and others with the window bits low,
    held neither LOCK_CYC nor SETTLE_CYC cycles running; the band ends at TRACK_CYC cycles (the
    detector enabled TRACK_CYC + 1 cycles with the step's end), fails, and locked never rises.
    (A line pinned at its longest delay on the code's boundary, this case's scenario before the
    window check, now fails at SETTLE_CYC: VCTRL under the window, LO high, holds no cycle.)"""
    blocks = hz.load_blocks()
    band, t0, swing = sc.timeout_ref(blocks)
    bench = hz.Bench(dut, blocks, t0)
    bench.ref_period = sc.wander(t0, swing)
    await bench.reset()
    start = await bench.override_until_fail(band, 600)
    rows, on = bench.detector_on(start)
    if on:
        i0 = on[0]
        i1 = next((i for i in range(i0, len(rows)) if not rows[i].pfd_en), len(rows))
        tracking = rows[i0:i1]
        one = bench.max_run(tracking, lambda r: r.rdata & 0xF == sc.ONE_PERIOD_CODE)
        other = bench.max_run(tracking, lambda r: r.rdata & 0xF != sc.ONE_PERIOD_CODE)
        late = tracking[len(tracking) // 2:]
        inside = sum(1 for r in late if r.win == 0)
        dut._log.info("%s: band %d, T0 %.3f ns (%.1f MHz), swing %.2f; PFDEN high %d cycles "
                      "(TRACK_CYC %d + 1); longest run of 1100 %d, of any other code %d; window "
                      "bits low in %d of the last %d", hz.corner(), band, 1e9 * t0, 1e-6 / t0,
                      swing, len(tracking), hz.TRACK_CYC, one, other, inside, len(late))
        bench.check(len(tracking) == hz.TRACK_CYC + 1,
                    f"PFDEN high {len(tracking)} cycles: the time-out ends the band after "
                    f"TRACK_CYC + 1 = {hz.TRACK_CYC + 1}")
        bench.check(0 < one < hz.LOCK_CYC and 0 < other < hz.SETTLE_CYC,
                    f"the code did not keep moving: runs of 1100 up to {one}, of another up to {other}")
        bench.check(inside == len(late), f"the window bits were high in {len(late) - inside} of "
                                         "the last half's cycles: VCTRL left the window")
    await bench.run(20)
    bench.check(not bench.ever("locked"), "locked rose on a code that keeps moving")
    status = await bench.read(hz.A_STATUS)
    flags = await bench.read(hz.A_FLAGS)
    bench.check((status & 0x7) == hz.S_FAIL and status & 0x80, f"STATUS reads {status:#04x}: FAIL expected")
    bench.check((flags >> 4) == (1 << band), f"FLAGS reads {flags:#04x}: band {band} alone failed expected")
    bench.finish()


@cocotb.test()
async def harmonic_jump(dut):
    """Locked at 150 MHz, the reference doubles: the line now spans two periods of it (the model
    holds that harmonic lock, tap code 1010). The guard must drop locked and flag lock_lost; locked
    may rise again only with the line at one period."""
    blocks = hz.load_blocks()
    t1 = 1e-6 / 150.0
    bench = hz.Bench(dut, blocks, t1)
    await bench.reset()
    if await lock_and_hold(bench, "150 MHz") is None:
        bench.finish()
    bench.loop.t_ref = t1 / 2
    jump = len(bench.rows)
    k = await bench.run_until(lambda r: r.lock_lost, LOSS_BOUND)
    bench.check(k is not None, f"lock_lost did not rise within {LOSS_BOUND} cycles of the doubling")
    seen = bench.rows[jump:]
    bench.check(any(r.samples == 0b1010 for r in seen), "premise: the code 1010 never came")
    bench.check(bench.rows[-1].locked == 0, "locked still high at two periods")
    await bench.run(1500)
    bench.finish()      # judges every cycle with locked high: one period only


@cocotb.test()
async def loss_of_lock(dut):
    """Lock (at 200, 150 or 175 MHz), a reference jump that the locked line does not follow back
    to the one-period code in time (a run of the model alone shows it): lock_lost rises and stays,
    locked falls, the search locks again; a register write clears lock_lost."""
    blocks = hz.load_blocks()
    t1, t2 = sc.jump_scenario(blocks, loses_lock_after_jump(blocks))
    dut._log.info("%s: jump from %.1f to %.1f MHz", hz.corner(), 1e-6 / t1, 1e-6 / t2)
    bench = hz.Bench(dut, blocks, t1)
    await bench.reset()
    if await lock_and_hold(bench, f"{1e-6 / t1:.1f} MHz") is None:
        bench.finish()
    bench.loop.t_ref = t2
    jump = len(bench.rows)
    k = await bench.run_until(lambda r: r.lock_lost, LOSS_BOUND)
    bench.check(k is not None, f"lock_lost did not rise within {LOSS_BOUND} cycles of the jump to "
                               f"{1e-6 / t2:.1f} MHz")
    if k is not None:
        bench.check(bench.rows[-1].locked == 0, "locked still high with lock_lost")
        await lock_and_hold(bench, f"relock at {1e-6 / t2:.1f} MHz")
        after = bench.rows[jump + k - 1:]
        bench.check(all(r.lock_lost for r in after), "lock_lost did not stay high until cleared")
        bench.check(bench.rows[-1].band == sc.expected_band(blocks, t2),
                    f"relocked in band {bench.rows[-1].band}, expected {sc.expected_band(blocks, t2)}")
        await bench.write(hz.A_CMD, hz.CMD_CLEAR_LOST)
        await bench.run(3)
        bench.check(bench.rows[-1].lock_lost == 0, "lock_lost not cleared by the CMD write")
        bench.check(all(r.locked for r in bench.rows[-4:]), "clearing lock_lost dropped locked")
    bench.finish()


@cocotb.test()
async def ref_divider(dut):
    """The logic's clock is REF / 2 from the port ref: from reset to lock at a reference at which
    a band fails its start check before the lock (scenarios.start_reject_ref: the first of 175,
    150, 200, ... MHz; the harness drives REF and steps the model once a REF cycle), every output
    changes only at REF edges 1, 3, 5, ... after rst_n's rise, and the sequencer's intervals
    counted in REF cycles are twice its counts in clk cycles: VRST's fall to PFDEN's rise
    2 REL_CYC; a band rejected at its start check, VRST low 2 (REL_CYC + 1); HOLD and BAND, VRST
    high 2 (HOLD_CYC + BAND_CYC)."""
    blocks = hz.load_blocks()
    t_ref = sc.start_reject_ref(blocks)
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    await lock_and_hold(bench, f"{1e-6 / t_ref:.1f} MHz")
    m0 = bench.m_release
    refs = bench.ref_rows[m0:]
    changes = [k for k in range(len(refs) - 1) if refs[k].outputs != refs[k + 1].outputs]
    bench.check(bool(changes) and all(k % 2 == 0 for k in changes),
                f"output changes at REF edges {[k + 1 for k in changes if k % 2][:5]} after the "
                "release: only edges 1, 3, 5, ... expected")
    iv, ip = hz.OUTPUT_NAMES.index("vctrl_rst"), hz.OUTPUT_NAMES.index("pfd_en")
    v = [r.outputs[iv] for r in refs]
    pe = [r.outputs[ip] for r in refs]
    seen = {"rel": [], "rejected": [], "hold_band": []}
    falls = [k for k in range(1, len(v)) if v[k - 1] and not v[k]]
    for a in falls:
        c = next((k for k in range(a, len(v)) if v[k]), None)
        b = next((k for k in range(a, c if c is not None else len(v)) if pe[k]), None)
        if b is not None:
            seen["rel"].append(b - a)
        elif c is not None:
            seen["rejected"].append(c - a)
            nxt = next((f for f in falls if f > c), None)
            if nxt is not None:
                seen["hold_band"].append(nxt - c)
    dut._log.info("%s: REF cycles, VRST fall to PFDEN rise %s, rejected band VRST low %s, HOLD + "
                  "BAND %s; %d output changes, all at odd REF edges after the release", hz.corner(),
                  seen["rel"], seen["rejected"], seen["hold_band"], len(changes))
    want = {"rel": 2 * hz.REL_CYC, "rejected": 2 * (hz.REL_CYC + 1),
            "hold_band": 2 * (hz.HOLD_CYC + hz.BAND_CYC)}
    for name, w in want.items():
        bench.check(bool(seen[name]) and all(x == w for x in seen[name]),
                    f"{name}: {seen[name]} REF cycles, {w} expected (twice the clk count)")
    bench.finish()


# ---- register block (at one corner: the model's corner does not bear on them) -------------------
@cocotb.test()
async def registers_reset_values(dut):
    """Every register reads its reset value; unused addresses read 0; the outputs at reset."""
    blocks = hz.load_blocks()
    bench = hz.Bench(dut, blocks, 1e-6 / 175.0)
    trims = hz.trim_table()
    await bench.reset()
    r = bench.rows[-1]
    bench.check(r.comp == 1, "cp_comp is not 1 (compensated) at reset")
    bench.check(r.band == 0 and r.trim == trims[0], f"band {r.band} trim {r.trim} at reset")
    bench.check(r.vrst == 1 and r.pfd_en == 0, "VRST 1 and PFDEN 0 expected at reset")
    want = {hz.A_CTRL: 0x08, hz.A_CMD: 0x00}
    for b in range(4):
        want[hz.A_TRIM0 + b] = trims[b]
    for a in range(0x9, 0x10):
        want[a] = 0x00
    want[hz.A_SEARCH] = 0x08      # the window bit HI: VRST holds VCTRL above the window
    for a, w in want.items():
        v = await bench.read(a)
        bench.check(v == w, f"register {a:#x} reads {v:#04x} after reset, {w:#04x} expected")
    status = await bench.read(hz.A_STATUS)
    bench.check(status & 0xE0 == 0, f"STATUS {status:#04x}: a flag is set after reset")
    bench.finish()


@cocotb.test()
async def registers_trim_per_band(dut):
    """Each band's trim register reads back and drives cp_trim: one cycle after the band output
    takes that band, and whenever the line is released in it."""
    blocks = hz.load_blocks()
    _, t_below = sc.out_of_band_refs(blocks)        # every band is tried and fails
    bench = hz.Bench(dut, blocks, t_below)
    await bench.reset()
    codes = [1, 6, 3, 7]
    for b, c in enumerate(codes):
        await bench.write(hz.A_TRIM0 + b, 0xF8 | c)       # upper bits ignored
    for b, c in enumerate(codes):
        v = await bench.read(hz.A_TRIM0 + b)
        bench.check(v == c, f"TRIM{b} reads {v:#04x}, {c:#04x} expected")
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    start = len(bench.rows)
    await bench.run_until(lambda r: r.search_fail, 4 * 300 + 50)
    run = bench.rows[start + hz.HOLD_CYC + 1:]
    bench.check(sorted({r.band for r in run}) == [0, 1, 2, 3], "the search did not try all bands")
    # cp_trim follows the band output one clk cycle later (the RTL's pipeline stage on cp_trim),
    # and is the band's own whenever the line is released (VRST 0)
    late = [r for p, r in zip(run, run[1:]) if r.trim != codes[p.band]]
    bench.check(not late, f"{len(late)} cycles with cp_trim not the trim register of the band "
                          "one cycle before")
    bad = [r for r in run if r.vrst == 0 and r.trim != codes[r.band]]
    bench.check(any(r.vrst == 0 for r in run) and not bad,
                f"{len(bad)} cycles with the line released and cp_trim not the band's trim register")
    # one band under override takes its own trim
    await bench.write(hz.A_CTRL, 0x08 | (2 << 1) | 1)
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    await bench.run(30)
    r = bench.rows[-1]
    bench.check(r.band == 2 and r.trim == codes[2], f"override band 2: band {r.band}, trim {r.trim}")
    bench.finish()


@cocotb.test()
async def registers_band_override(dut):
    """Band override: band 10 alone at a reference below every band fails alone (search_fail, only
    its FLAGS bit); at 175 MHz the band that the search takes, as override, locks alone; override
    off restores the search."""
    blocks = hz.load_blocks()
    t_ref = 1e-6 / 175.0
    good = sc.expected_band(blocks, t_ref)
    _, t_below = sc.out_of_band_refs(blocks)      # where no band can lock
    bad = 2
    bench = hz.Bench(dut, blocks, t_below)
    await bench.reset()
    await bench.write(hz.A_CTRL, 0x08 | (bad << 1) | 1)
    v = await bench.read(hz.A_CTRL)
    bench.check(v == (0x08 | (bad << 1) | 1), f"CTRL reads {v:#04x}")
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    start = len(bench.rows)
    k = await bench.run_until(lambda r: r.search_fail, 400)
    bench.check(k is not None, f"override to band {bad}, which cannot lock: no search_fail")
    bench.check(all(r.band == bad for r in bench.rows[start + hz.HOLD_CYC + 1:]), "the band left the override")
    bench.check(not bench.ever("locked", start), "locked rose in a band that cannot lock")
    flags = await bench.read(hz.A_FLAGS)
    bench.check(flags >> 4 == 1 << bad, f"FLAGS {flags:#04x}: only band {bad} failed expected")
    search = await bench.read(hz.A_SEARCH)
    # SEARCH[3:2], the window bits, are not judged here: VRST is taking VCTRL from the pinned
    # line's bottom to its own level while these registers are read
    bench.check(search & 0x03 == 0x02, f"SEARCH {search:#04x}: the override's search (bits 1:0 "
                                       "10) expected")
    bench.loop.t_ref = t_ref
    await bench.write(hz.A_CTRL, 0x08 | (good << 1) | 1)
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    start = len(bench.rows)
    await lock_and_hold(bench, f"override band {good}")
    bench.check(all(r.band == good for r in bench.rows[start + hz.HOLD_CYC + 1:]), "the band left the override")
    bench.check(bench.rows[-1].search_fail == 0, "search_fail not cleared by the restart")
    await bench.write(hz.A_CTRL, 0x08)
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    await lock_and_hold(bench, "override off")
    bench.check(bench.rows[-1].band == good, f"override off: band {bench.rows[-1].band}")
    search = await bench.read(hz.A_SEARCH)
    bench.check(search & 0x02 == 0, f"SEARCH {search:#04x}: override off, bit 1 still set")
    # an override written while locked waits for the next start of a search
    other = (good + 1) % 4
    await bench.write(hz.A_CTRL, 0x08 | (other << 1) | 1)
    start = len(bench.rows)
    await bench.run(100)
    bench.check(all(r.locked and r.band == good for r in bench.rows[start:]),
                "an override written while locked changed the band or dropped lock without a restart")
    bench.finish()


@cocotb.test()
async def registers_comp_fallback(dut):
    """COMP to the fallback and back while locked: cp_comp follows CTRL[3], the lock holds."""
    blocks = hz.load_blocks()
    bench = hz.Bench(dut, blocks, 1e-6 / 175.0)
    await bench.reset()
    await lock_and_hold(bench, "175 MHz")
    await bench.write(hz.A_CTRL, 0x00)
    await bench.run(2)
    bench.check(bench.rows[-1].comp == 0, "cp_comp not 0 after CTRL[3] = 0")
    v = await bench.read(hz.A_CTRL)
    bench.check(v == 0x00, f"CTRL reads {v:#04x}, 0x00 expected")
    start = len(bench.rows)
    await bench.run(200)
    bench.check(all(r.locked and r.comp == 0 for r in bench.rows[start:]),
                "the lock did not hold on the fallback pump")
    last = bench.rows[-1]
    bench.check(abs(last.delay - last.t_ref) < PHASE_TOL * last.t_ref, "fallback: delay off one period")
    await bench.write(hz.A_CTRL, 0x08)
    await bench.run(2)
    bench.check(bench.rows[-1].comp == 1, "cp_comp not back to 1")
    bench.check(all(r.locked for r in bench.rows[start:]), "locked fell while COMP changed")
    bench.finish()


@cocotb.test()
async def registers_restart(dut):
    """A restart write while locked drops locked, parks the line (VRST) and searches again; a
    restart after a failed search clears search_fail."""
    blocks = hz.load_blocks()
    bench = hz.Bench(dut, blocks, 1e-6 / 175.0)
    await bench.reset()
    await lock_and_hold(bench, "175 MHz")
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    await bench.run(1)          # the row after the write's edge carries the outputs it set
    r = bench.rows[-1]
    bench.check(r.locked == 0 and r.vrst == 1 and r.pfd_en == 0,
                f"after restart: locked {r.locked} VRST {r.vrst} PFDEN {r.pfd_en}")
    status = await bench.read(hz.A_STATUS)
    bench.check(status & 0x7 == hz.S_HOLD, f"STATUS {status:#04x}: state HOLD expected")
    await lock_and_hold(bench, "after restart")
    bench.check(not bench.ever("lock_lost"), "a restart set lock_lost")
    # a failed search, then a restart at a reference that locks
    _, t_below = sc.out_of_band_refs(blocks)
    bench.loop.t_ref = t_below
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    k = await bench.run_until(lambda r: r.search_fail, 4 * 300 + 50)
    bench.check(k is not None, "no search_fail below every band")
    bench.loop.t_ref = 1e-6 / 175.0
    await bench.write(hz.A_CMD, hz.CMD_RESTART)
    bench.check(bench.rows[-1].search_fail == 0, "the restart did not clear search_fail")
    await lock_and_hold(bench, "restart after a failed search")
    bench.finish()


@cocotb.test()
async def registers_flag_clear(dut):
    """lock_lost is sticky until a CMD write clears it; writes to STATUS and FLAGS change nothing;
    STATUS shows the outputs."""
    blocks = hz.load_blocks()
    t1, t2 = sc.jump_scenario(blocks, loses_lock_after_jump(blocks))
    bench = hz.Bench(dut, blocks, t1)
    await bench.reset()
    await lock_and_hold(bench, f"{1e-6 / t1:.1f} MHz")
    await bench.write(hz.A_CMD, hz.CMD_CLEAR_LOST)            # nothing to clear
    bench.check(bench.rows[-1].lock_lost == 0 and bench.rows[-1].locked == 1, "a clear with no flag")
    bench.loop.t_ref = t2
    await bench.run_until(lambda r: r.lock_lost, LOSS_BOUND)
    await lock_and_hold(bench, "relock")
    for a in (hz.A_STATUS, hz.A_FLAGS):
        await bench.write(a, 0x00)
    bench.check(bench.rows[-1].lock_lost == 1, "a write to STATUS or FLAGS cleared lock_lost")
    status = await bench.read(hz.A_STATUS)
    r = bench.rows[-1]
    want = (r.search_fail << 7) | (r.lock_lost << 6) | (r.locked << 5) | (r.band << 3) | hz.S_LOCKED
    bench.check(status == want, f"STATUS {status:#04x}, {want:#04x} expected from the outputs")
    await bench.write(hz.A_CMD, hz.CMD_CLEAR_LOST)
    await bench.run(2)
    bench.check(bench.rows[-1].lock_lost == 0, "the CMD write did not clear lock_lost")
    bench.check(bench.rows[-1].locked == 1, "clearing lock_lost dropped locked")
    bench.finish()


# ---- the VCTRL window (rtl/odtap_ctrl.sv's header, VCTRL window) --------------------------------
def logic_win(r: hz.Row) -> int:
    """The logic's own synchronised window bits {HI, LO}, SEARCH[3:2] (reg_rdata with reg_addr at
    SEARCH)."""
    return (r.rdata >> 2) & 0x3


def window_hold_runs(rows) -> int:
    """The longest run of rows with PFDEN high, the one-period code and a window bit high in the
    logic's own view (SEARCH[3:2]): what the tap samples alone would have taken as lock after
    LOCK_CYC cycles."""
    best = cur = 0
    for r in rows:
        cur = cur + 1 if (r.pfd_en and r.samples == sc.ONE_PERIOD_CODE and logic_win(r)) else 0
        best = max(best, cur)
    return best


def band_rows(rows, band: int) -> list:
    """The rows of the first stretch in which the band output holds `band` with PFDEN high at
    least once (one start of that band)."""
    out, seen = [], False
    for r in rows:
        if r.band == band:
            out.append(r)
            seen = seen or r.pfd_en
        elif out:
            if seen:
                return out
            out = []
    return out if seen else []


@cocotb.test()
async def window_reject(dut):
    """A band that settles outside the window is rejected and the next band locks. On the corner's
    tables the search order starts no band that settles outside the window from 150 to 200 MHz,
    so the window detector's thresholds are moved (scenarios.window_reject_variant: one edge 20 mV
    inside the lock point of the band that the search starts first): that band reaches the
    one-period code with a window bit high and holds it over LOCK_CYC cycles, which the tap
    samples alone would take as lock; the logic fails it (its FLAGS bit) and locks the next step's
    band with both window bits low."""
    base = hz.load_blocks()
    vw, out, inside, t_ref = sc.window_reject_variant(base)
    blocks = replace(base, vwin=vw)
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    dut.reg_addr.value = hz.A_SEARCH               # reg_rdata shows SEARCH (window bits) each cycle
    start = len(bench.rows)
    k = await lock_and_hold(bench, f"{1e-6 / t_ref:.1f} MHz, window moved")
    rows = bench.rows[start:]
    first = band_rows(rows, out)
    held = window_hold_runs(first)
    bits = sorted({logic_win(r) for r in first if r.pfd_en and r.samples == sc.ONE_PERIOD_CODE})
    dut._log.info("%s: %.1f MHz, thresholds %s; band %d started, one-period code with a window bit "
                  "high %d cycles running (logic's bits %s), then band %d; locked after %s cycles "
                  "in band %d, window bits %d at the end", hz.corner(), 1e-6 / t_ref,
                  {n: round(x, 4) for n, x in vw.items()}, out, held, bits, inside, k,
                  bench.rows[-1].band, logic_win(bench.rows[-1]))
    bench.check(bool(first), f"band {out} was never started")
    bench.check(held >= hz.LOCK_CYC, f"band {out} held the one-period code with a window bit high "
                                     f"{held} cycles running, LOCK_CYC {hz.LOCK_CYC} expected")
    bench.check(not any(r.locked for r in first), f"locked rose in band {out}, outside the window")
    bench.check(bench.rows[-1].band == inside, f"locked in band {bench.rows[-1].band}, {inside} expected")
    bench.check(logic_win(bench.rows[-1]) == 0 and bench.rows[-1].win == 0,
                "locked with a window bit high")
    flags = await bench.read(hz.A_FLAGS)
    bench.check((flags >> 4) & (1 << out), f"FLAGS reads {flags:#04x}: band {out} failed expected")
    bench.finish()


@cocotb.test()
async def window_override(dut):
    """An override into a band that settles outside the window ends in search_fail: the band
    reaches the one-period code with its lock point outside the held window (the corner's own
    thresholds; scenarios.override_outside_ref), holds it with a window bit high over LOCK_CYC
    cycles, and fails; FLAGS shows it alone, locked never rises."""
    blocks = hz.load_blocks()
    band, t_ref, v_lock = sc.override_outside_ref(blocks)
    bench = hz.Bench(dut, blocks, t_ref)
    await bench.reset()
    start = await bench.override_until_fail(band, 600, show=hz.A_SEARCH)
    rows = bench.rows[start:]
    k = len(rows)               # cycles from the restart to search_fail
    held = window_hold_runs(rows)
    on = [r for r in rows if r.pfd_en]
    dut._log.info("%s: band %d at %.1f MHz, lock point %.4f V (held window %.4f..%.4f V); "
                  "one-period code with a window bit high %d cycles running; search_fail after %s "
                  "cycles; VCTRL at the end of tracking %.4f V", hz.corner(), band, 1e-6 / t_ref,
                  v_lock, *sc.held_window(blocks), held, k, on[-1].vctrl if on else float("nan"))
    bench.check(held >= hz.LOCK_CYC, f"the one-period code with a window bit high {held} cycles "
                                     f"running, LOCK_CYC {hz.LOCK_CYC} expected")
    bench.check(not bench.ever("locked", start), "locked rose outside the window")
    flags = await bench.read(hz.A_FLAGS)
    bench.check((flags >> 4) == (1 << band), f"FLAGS reads {flags:#04x}: band {band} alone failed expected")
    status = await bench.read(hz.A_STATUS)
    bench.check((status & 0x7) == hz.S_FAIL and status & 0x80, f"STATUS reads {status:#04x}: FAIL expected")
    bench.finish()


DRIFT_CYCLES = 400          # clk cycles of the reference's drift


@cocotb.test()
async def window_drift(dut):
    """VCTRL drifting out of the window while locked: locked at t_from, the reference drifts
    (over DRIFT_CYCLES cycles) to t_to, at which the band's lock point lies 20 mV beyond the
    threshold that sets a window bit (scenarios.drift_scenario); the line follows and keeps the
    one-period code, the window bit rises, and LOSS_CYC cycles later lock_lost rises and locked
    falls; the search locks again in the band that t_to takes, with both window bits low."""
    blocks = hz.load_blocks()
    band, t1, t2, side = sc.drift_scenario(blocks)
    bench = hz.Bench(dut, blocks, t1)
    await bench.reset()
    if await lock_and_hold(bench, f"{1e-6 / t1:.1f} MHz") is None:
        bench.finish()
    dut.reg_addr.value = hz.A_SEARCH
    bench.ref_period = sc.drift(t1, t2, bench.n, DRIFT_CYCLES)
    start = len(bench.rows)
    k = await bench.run_until(lambda r: r.lock_lost, DRIFT_CYCLES + 100)
    rows = bench.rows[start:]
    bit = hz.WIN_HI if side == "hi" else hz.WIN_LO
    first = next((i for i, r in enumerate(rows) if logic_win(r) & bit), None)
    dut._log.info("%s: band %d locked at %.1f MHz, drift to %.1f MHz (side %s); the logic's window "
                  "bit rose %s cycles into the drift at VCTRL %.4f V, lock_lost %s cycles in",
                  hz.corner(), band, 1e-6 / t1, 1e-6 / t2, side, first,
                  rows[first].vctrl if first is not None else float("nan"), k)
    bench.check(first is not None, f"the window bit {side.upper()} never rose during the drift")
    bench.check(k is not None, "lock_lost did not rise")
    if first is not None and k is not None:
        before = rows[:first]
        bench.check(all(r.locked and r.samples == sc.ONE_PERIOD_CODE for r in before),
                    "the lock or the one-period code was lost before the window bit rose")
        tail = rows[first:k]
        bench.check(all(r.samples == sc.ONE_PERIOD_CODE for r in tail),
                    "the code left one period between the window bit and lock_lost: the loss is "
                    "not the window's")
        bench.check(hz.LOSS_CYC <= k - first <= hz.LOSS_CYC + 3,
                    f"lock_lost {k - first} cycles after the logic's window bit, LOSS_CYC "
                    f"{hz.LOSS_CYC} expected")
        bench.check(bench.rows[-1].locked == 0, "locked still high with lock_lost")
        want = sc.expected_band(blocks, t2)
        await lock_and_hold(bench, f"relock at {1e-6 / t2:.1f} MHz")
        bench.check(bench.rows[-1].band == want, f"relocked in band {bench.rows[-1].band}, {want} expected")
        bench.check(logic_win(bench.rows[-1]) == 0, "relocked with a window bit high")
        bench.check(bench.rows[-1].lock_lost == 1, "lock_lost did not stay high")
    bench.finish()


async def case_pinned(dut, end: str) -> None:
    blocks = hz.load_blocks()
    band, t_ref = sc.pinned_bottom_ref(blocks) if end == "bottom" else sc.pinned_top_ref(blocks)
    bench = hz.Bench(dut, blocks, t_ref)
    bench.pin_min = end == "top"
    await bench.reset()
    start = await bench.override_until_fail(band, 600, show=hz.A_SEARCH)
    rows = bench.rows[start:]
    k = len(rows)               # cycles from the restart to search_fail
    held = window_hold_runs(rows)
    bit = hz.WIN_LO if end == "bottom" else hz.WIN_HI
    on = [r for r in rows if r.pfd_en]
    d_lim = sc.band_range(blocks, band)[1 if end == "bottom" else 0]
    pinned = sum(1 for r in on if abs(r.delay - d_lim) < 1e-3 * d_lim)
    bits = sorted({logic_win(r) for r in on if r.samples == sc.ONE_PERIOD_CODE})
    dut._log.info("%s: band %d at %.1f MHz, pinned at its %s delay (%.3f periods) in %d of %d "
                  "cycles with PFDEN high; one-period code with a window bit high %d cycles "
                  "running (logic's bits %s); search_fail after %s cycles", hz.corner(), band,
                  1e-6 / t_ref, "longest" if end == "bottom" else "minimum", d_lim / t_ref, pinned,
                  len(on), held, bits, k)
    bench.check(pinned > len(on) // 2, f"the line sat at its {end} end in {pinned} of {len(on)} cycles")
    bench.check(held >= hz.LOCK_CYC, f"one-period code with a window bit high {held} cycles running, "
                                     f"LOCK_CYC {hz.LOCK_CYC} expected (the tap samples alone take that as lock)")
    bench.check(bit in bits and set(bits) <= {0, bit},
                f"the logic's window bits {bits} with the one-period code: {bit} (and 0 while the "
                "line passes through the window) expected")
    bench.check(not bench.ever("locked", start), "locked rose on a pinned line")
    flags = await bench.read(hz.A_FLAGS)
    bench.check((flags >> 4) == (1 << band), f"FLAGS reads {flags:#04x}: band {band} alone failed expected")
    bench.finish()


@cocotb.test()
async def window_pinned_bottom(dut):
    """The line pinned at its longest delay inside the one-period window (0.9 T; VCTRL under the
    window, LO high), which the tap samples alone take as lock: under the band override the band
    is started, sits at 1100 with LO high, and fails; search_fail, never locked."""
    await case_pinned(dut, "bottom")


@cocotb.test()
async def window_pinned_top(dut):
    """The line held at its minimum delay inside the one-period window (0.9 T; the zero-delay
    lock's detector, UP first, holds it: VCTRL over the window, HI high), which the tap samples
    alone take as lock: under the band override it sits at 1100 with HI high and fails;
    search_fail, never locked."""
    await case_pinned(dut, "top")


# ---- the host's clock (rtl/odtap_ctrl.sv's header: Host clock) -----------------------------------
# pclk at about 50 and 133 MHz, each a period that no whole number of REF's 5 ns periods makes up,
# so that its edges drift across REF's (REF / 2's) cycle through a run.
PCLK_RATES = {"50": 19870, "133": 7519}
SAME_REG_TICKS = 6      # clk cycles between two writes to one register at least (but in the stream)
STREAM_ROUNDS = 4       # host_writes' closing stream: rounds of the five registers, one a pclk cycle
# The host's copy of STATUS, FLAGS and SEARCH at most this old (the RTL's header, Host clock): the
# copy's toggle takes 3 pclk edges to the host's side, the acknowledge 3 clk edges back, and the
# next toggle 3 pclk edges again.
SNAP_AGE_CLK, SNAP_AGE_PCLK = 3, 6
READ_SEARCHES = 24      # searches to lock read through in host_reads (a restart after each lock)


def cfg_fields(v: int) -> dict:
    """The REF / 2 domain's copy of CTRL and TRIM0..3 (cfg_q) as register values."""
    return {hz.A_TRIM0 + b: (v >> (3 * b)) & 0x7 for b in range(4)} | {hz.A_CTRL: (v >> 12) & 0xF}


async def burst(bench: hz.Bench, ops: list) -> None:
    """Writes on consecutive pclk cycles (no idle cycle between them)."""
    d = bench.dut
    await FallingEdge(d.pclk)
    for addr, data in ops:
        d.reg_addr.value = addr
        d.reg_wdata.value = data
        d.reg_we.value = 1
        await FallingEdge(d.pclk)
    d.reg_we.value = 0
    d.reg_wdata.value = 0


async def case_host_writes(dut, rate: str) -> None:
    """Writes from the host's clock at a rate and phase unrelated to REF: TRIM0..3 and CTRL (the
    override off, COMP 1) written alone and in bursts on consecutive pclk cycles, and CMD restarts
    alone and in bursts of two and three, then a stream of the five registers round robin on
    consecutive pclk cycles (each register every five pclk cycles). Every clk cycle the REF / 2
    domain's copy of each register must hold a value that was written to it, in the order written
    (never a mix of two writes), each write must reach it once (a register is written again no
    sooner than SAME_REG_TICKS clk cycles after, the RTL's header's four with margin, but in the
    stream: 3.76 clk cycles at 133 MHz, inside its own field's two synchronised cycles and the
    check's two in the simulation), and the REF / 2 domain must
    serve as many restarts as were written, one a cycle (the state back to HOLD with its timer at
    0 after each)."""
    import random
    rng = random.Random(20 + int(rate))
    blocks = hz.load_blocks()
    bench = hz.Bench(dut, blocks, 1e-6 / 175.0, pclk_ps=PCLK_RATES[rate])
    await bench.reset()
    history = {a: [v] for a, v in cfg_fields(bench.internal("cfg_q")).items()}
    seen = {a: list(h) for a, h in history.items()}
    restarts_written = 0
    served = 0
    holds = 0

    def gray_to_bin(g: int) -> int:
        b = 0
        while g:
            b ^= g
            g >>= 1
        return b

    c_last = gray_to_bin(bench.internal("c_rq"))

    def watch():
        nonlocal served, holds, c_last
        for a, v in cfg_fields(bench.internal("cfg_q")).items():
            if v != seen[a][-1]:
                seen[a].append(v)
        c = gray_to_bin(bench.internal("c_rq"))
        step = (c - c_last) % 16
        bench.check(step <= 1, f"{step} restarts served in one clk cycle")
        served += step
        c_last = c
        if bench.internal("state") == hz.S_HOLD and bench.internal("timer") == 0:
            holds += 1

    def new_value(a):
        """A value for register a that differs from its last one (CTRL: COMP 1, override off),
        recorded in history."""
        if a == hz.A_CTRL:
            v = 0x08 if history[a][-1] != 0x08 else 0x0A
        else:
            v = rng.choice([x for x in range(8) if x != history[a][-1]])
        history[a].append(v)
        return v

    last_write = {a: -100 for a in history}

    async def spaced(addrs):
        while any(bench.n - last_write[a] < SAME_REG_TICKS for a in addrs):
            await bench.tick()
            watch()
        for a in addrs:
            last_write[a] = bench.n

    async def run_op(coro):
        task = cocotb.start_soon(coro)
        while not task.done():
            await bench.tick()
            watch()

    for step in range(24):
        kind = rng.choice(("one", "burst", "restart", "restarts"))
        if kind == "one":
            a = rng.choice([hz.A_TRIM0 + b for b in range(4)])
            v = new_value(a)
            await spaced([a])
            await run_op(bench.pclk_cycle(a, v))
        elif kind == "burst":
            addrs = rng.sample([hz.A_TRIM0 + b for b in range(4)] + [hz.A_CTRL], 3)
            ops = []
            for a in addrs:
                ops.append((a, new_value(a)))
            await spaced(addrs)
            await run_op(burst(bench, ops))
        else:
            n = 1 if kind == "restart" else rng.choice((2, 3))
            restarts_written += n
            await run_op(burst(bench, [(hz.A_CMD, hz.CMD_RESTART)] * n))
        for _ in range(rng.randrange(0, 12)):
            await bench.tick()
            watch()
    # A stream: the five registers round robin on consecutive pclk cycles, STREAM_ROUNDS rounds, so
    # that the synchronised bus changes every clk cycle at 133 MHz while each register holds each
    # value five pclk cycles (3.76 clk cycles at 133 MHz, 9.94 at 50): a copy that waited for the
    # whole bus to stand still would pass every value over.
    for _ in range(SAME_REG_TICKS):
        await bench.tick()
        watch()
    ops = []
    for _ in range(STREAM_ROUNDS):
        for a in [hz.A_TRIM0 + b for b in range(4)] + [hz.A_CTRL]:
            ops.append((a, new_value(a)))
    await run_op(burst(bench, ops))
    for _ in range(30):
        await bench.tick()
        watch()
    holds_before = holds
    for a in history:
        bench.check(seen[a] == history[a], f"register {a:#x}: the REF / 2 domain held "
                                           f"{seen[a]}, the host wrote {history[a]}")
    bench.check(served == restarts_written, f"{served} restarts served, {restarts_written} written")
    bench.check(holds >= restarts_written, f"the state went back to HOLD {holds} times, "
                                           f"{restarts_written} restarts written")
    dut._log.info("host writes at pclk %.3f ns: %d register values written (%s), each reached the "
                  "REF / 2 domain once and in order; %d restarts written (bursts included), %d "
                  "served, HOLD restarted %d times", PCLK_RATES[rate] / 1000,
                  sum(len(h) - 1 for h in history.values()),
                  ", ".join(f"{a:#x}: {len(h) - 1}" for a, h in history.items()), restarts_written,
                  served, holds_before)
    bench.finish()


@cocotb.test()
async def host_writes_50(dut):
    """Register writes and restarts from a 50 MHz host clock (19.870 ns)."""
    await case_host_writes(dut, "50")


@cocotb.test()
async def host_writes_133(dut):
    """Register writes and restarts from a 133 MHz host clock (7.519 ns)."""
    await case_host_writes(dut, "133")


async def case_host_reads(dut, rate: str) -> None:
    """Reads from the host's clock while the search runs from reset to lock and, after each lock,
    again from a restart (READ_SEARCHES searches), at a reference at which a band fails its start
    check before the lock (scenarios.start_reject_ref), so that STATUS (the state) and FLAGS (the
    failed band) change in one cycle: STATUS, FLAGS and SEARCH read on every pclk cycle in turn.
    Before each restart the same port writes CTRL with the band override turned on or off (the
    override band the one the search locks in), so that at every restart STATUS (the state,
    locked) and SEARCH (bit 1, the override search) change in one cycle. Judged: every snapshot
    that reaches the host's side is the REF / 2 domain's registered view of one single cycle (all
    20 bits together), the snapshots come in the order of those cycles, and at every pclk edge
    the host's copy is no older than SNAP_AGE_CLK clk cycles plus SNAP_AGE_PCLK pclk cycles (the
    time since the view it holds stopped being the domain's own; the RTL's header, Host clock);
    every value read comes from such a snapshot; the reads see HOLD, TRACK and LOCKED, some
    snapshots are taken in the first cycle of a new state and some in a cycle in which STATUS
    changed together with FLAGS or SEARCH (a read during a change of state)."""
    blocks = hz.load_blocks()
    pclk_ps = PCLK_RATES[rate]
    bench = hz.Bench(dut, blocks, sc.start_reject_ref(blocks), pclk_ps=pclk_ps)
    await bench.reset()
    d = dut
    clk_ps = 4 * hz.REF_HALF_PS
    restart_now = []
    import random
    rng = random.Random(40 + int(rate))
    order = []                    # (time from which it is the view, view), one a clk edge
    snaps = []                    # (time, index in order) of each new host copy
    reads = []
    ages = []

    def view() -> int:
        return (bench.internal("rd_search") << 16) | (bench.internal("rd_flags") << 8) | bench.internal("rd_status")

    async def watch_clk():
        while True:
            await RisingEdge(d.clk)
            await ReadOnly()
            v = view()
            if v != order[-1][1]:
                order.append((cocotb.utils.get_sim_time("ps"), v))

    async def watch_pclk():
        last = None
        idx = 0
        while True:
            await RisingEdge(d.pclk)
            await ReadOnly()
            t = cocotb.utils.get_sim_time("ps")
            v = bench.internal("p_snap")
            if v != last:
                # the latest cycle at or after the previous snapshot's that holds this view
                j = next((i for i in range(len(order) - 1, idx - 1, -1) if order[i][1] == v), None)
                snaps.append((t, v, j))
                if j is not None:
                    idx = j
                last = v
            if snaps and snaps[-1][2] is not None:
                j = snaps[-1][2]
                ages.append(t - order[j + 1][0] if j + 1 < len(order) else 0)

    async def reader():
        k = 0
        while True:
            if restart_now:
                for _ in range(rng.randrange(8)):          # the restart at a varied phase
                    await FallingEdge(d.pclk)
                await bench.pclk_cycle(hz.A_CTRL, restart_now[0])
                await bench.pclk_cycle(hz.A_CMD, hz.CMD_RESTART)
                restart_now.clear()
                continue
            a = (hz.A_STATUS, hz.A_FLAGS, hz.A_SEARCH)[k % 3]
            v = await bench.pclk_cycle(a)
            reads.append((a, v))
            k += 1

    order.append((cocotb.utils.get_sim_time("ps"), view()))
    tasks = [cocotb.start_soon(watch_clk()), cocotb.start_soon(watch_pclk()), cocotb.start_soon(reader())]
    limit = int(LOCK_BOUND_US * bench.cycles_per_us())
    locks = 0
    for n in range(READ_SEARCHES):
        k = await bench.run_until(lambda r: r.locked, limit)
        bench.check(k is not None, f"search {n + 1}: locked did not rise")
        if k is None:
            break
        locks += 1
        await bench.run(20)
        if n < READ_SEARCHES - 1:
            ovr = 0x01 | (bench.rows[-1].band << 1) if n % 2 == 0 else 0x00
            restart_now.append(0x08 | ovr)                  # COMP 1; the override on or off
            fell = await bench.run_until(lambda r: not r.locked, hz.LAND_TICKS)
            bench.check(fell is not None, f"search {n + 1}: the restart written did not drop locked")
    for t in tasks:
        t.cancel()
    views = {v for _, v in order}
    mixed = [v for _, v, _ in snaps if v not in views]
    bench.check(not mixed, f"{len(mixed)} of {len(snaps)} snapshots are no single cycle's view "
                           f"(first {mixed[0]:#07x})" if mixed else "")
    backwards = [v for _, v, j in snaps if v in views and j is None]
    bench.check(not backwards, f"{len(backwards)} snapshots show a cycle older than the snapshot "
                               "before them")
    bound = SNAP_AGE_CLK * clk_ps + SNAP_AGE_PCLK * pclk_ps
    oldest = max(ages) if ages else None
    bench.check(oldest is not None and oldest <= bound,
                f"the host's copy was {oldest} ps old at most; {bound} ps allowed "
                f"({SNAP_AGE_CLK} clk + {SNAP_AGE_PCLK} pclk cycles)")
    got = [v for _, v, _ in snaps]
    fields = {hz.A_STATUS: {s & 0xFF for s in got}, hz.A_FLAGS: {(s >> 8) & 0xFF for s in got},
              hz.A_SEARCH: {(s >> 16) & 0xF for s in got}}
    bad = [(a, v) for a, v in reads if (v & 0xF if a == hz.A_SEARCH else v) not in fields[a]
           or (a == hz.A_SEARCH and v & 0xF0)]
    bench.check(not bad, f"{len(bad)} reads are from no snapshot (first {bad[:1]})")
    states = {v & 0x7 for a, v in reads if a == hz.A_STATUS}
    bench.check({hz.S_HOLD, hz.S_TRACK, hz.S_LOCKED} <= states,
                f"the reads saw states {sorted(states)} only")
    # the cycles (indices in order) of a new state, and those in which STATUS changed together
    # with FLAGS or SEARCH; the snapshots taken of them (by the cycle each was matched to)
    changes = {i for i in range(1, len(order)) if (order[i - 1][1] & 0x7) != (order[i][1] & 0x7)}
    both = {i for i in range(1, len(order)) if (order[i - 1][1] & 0xFF) != (order[i][1] & 0xFF)
            and (order[i - 1][1] & 0xFFFF00) != (order[i][1] & 0xFFFF00)}
    at_change = sum(1 for _, _, j in snaps if j in changes)
    at_both = sum(1 for _, _, j in snaps if j in both)
    bench.check(at_change > 0, "no snapshot was taken in the first cycle of a new state")
    bench.check(at_both > 0, "no snapshot was taken in a cycle in which STATUS changed together "
                             "with FLAGS or SEARCH")
    bench.check(len(both) >= READ_SEARCHES - 1, f"STATUS changed together with FLAGS or SEARCH in "
                f"{len(both)} cycles only; at each of the {READ_SEARCHES - 1} restarts expected")
    dut._log.info("host reads at pclk %.3f ns, reference %.1f MHz: %d reads through %d searches "
                  "to lock, %d snapshots reached the host's side in order, each one cycle's view "
                  "of the %d the REF / 2 domain registered (%d of them in the first cycle of a new "
                  "state, %d in a cycle in which STATUS changed with FLAGS or SEARCH, of %d such cycles); the host's copy "
                  "%.1f ns old at most (%.2f clk cycles; %d clk + %d pclk allowed); states read %s",
                  pclk_ps / 1000, 1e-6 / bench.loop.t_ref, len(reads), locks, len(snaps),
                  len(order), at_change, at_both, len(both), (oldest or 0) / 1000,
                  (oldest or 0) / clk_ps, SNAP_AGE_CLK, SNAP_AGE_PCLK, sorted(states))
    bench.finish()


@cocotb.test()
async def host_reads_50(dut):
    """Reads from a 50 MHz host clock during the search: one cycle's state each."""
    await case_host_reads(dut, "50")


@cocotb.test()
async def host_reads_133(dut):
    """Reads from a 133 MHz host clock during the search: one cycle's state each."""
    await case_host_reads(dut, "133")


# ---- loss of reference (rtl/odtap_ctrl.sv's header: Loss of reference) ---------------------------
WD_CYC = 128            # the RTL's watchdog count (pclk cycles without a heartbeat edge)
HB_TOGGLE = 8           # clk cycles between the heartbeat's edges
HOLD_CYC_ALL = 8 + hz.HOLD_CYC + hz.BAND_CYC + hz.REL_CYC + hz.LOCK_CYC   # REF's return to lock, at least


async def case_ref_loss(dut, rate: str) -> None:
    """Locked at 175 MHz, REF stops (held high) while pclk runs. Judged: locked stays high until
    the watchdog runs out and falls in the same pclk cycle as ref_lost rises, WD_CYC + 2 to
    WD_CYC + 3 pclk cycles after the heartbeat's last edge (its synchroniser and edge detector); the line is parked (VRST 1, PFDEN 0), STATUS
    reads locked 0 and SEARCH[4] 1, and a CMD write clearing ref_lost while REF is still stopped
    leaves it set. REF starts again: ref_dead holds the REF / 2 domain until the heartbeat's
    second edge, then the search starts afresh (HOLD with its timer at 0, then BAND, REL, TRACK
    and LOCKED in that order, PFDEN low until TRACK) and locks; ref_lost stays set (SEARCH[4] 1
    beside STATUS's locked 1) until a CMD write clears it, and lock_lost stays 0."""
    blocks = hz.load_blocks()
    pclk_ps = PCLK_RATES[rate]
    bench = hz.Bench(dut, blocks, 1e-6 / 175.0, pclk_ps=pclk_ps)
    await bench.reset()
    d = dut
    hb_edges = []

    async def watch_hb():
        while True:
            await Edge(d.hb)
            hb_edges.append(cocotb.utils.get_sim_time("ps"))

    cocotb.start_soon(watch_hb())
    k = await lock_and_hold(bench, "175 MHz")
    if k is None:
        bench.finish()
    bench.check(bench.internal("ref_lost") == 0, "ref_lost high while REF runs")
    # REF stops: pclk runs on, nothing else moves. Watch at every pclk edge.
    t_stop = cocotb.utils.get_sim_time("ps")
    fell_at = None
    early = []
    limit = (WD_CYC + 2 * HB_TOGGLE * 10 + 20) * pclk_ps   # generous: detection must come first
    while cocotb.utils.get_sim_time("ps") - t_stop < limit:
        await RisingEdge(d.pclk)
        await ReadOnly()
        lost, locked = int(d.ref_lost.value), int(d.locked.value)
        if lost:
            fell_at = cocotb.utils.get_sim_time("ps") - t_stop
            bench.check(locked == 0, "locked still high in the pclk cycle in which ref_lost rose")
            break
        if not locked:
            early.append(cocotb.utils.get_sim_time("ps") - t_stop)
    await Timer(1, unit="ps")
    bench.check(not early, f"locked fell {early[0] / 1000 if early else 0:.1f} ns after REF stopped, "
                           "before the watchdog ran out")
    bench.check(fell_at is not None, f"ref_lost did not rise within {limit / 1000:.0f} ns of REF stopping")
    wd_cycles = None
    if fell_at is not None and hb_edges:
        wd_cycles = (t_stop + fell_at - hb_edges[-1]) / pclk_ps
        bench.check(WD_CYC + 2 <= wd_cycles <= WD_CYC + 3, f"ref_lost rose {wd_cycles:.1f} pclk "
                    f"cycles after the heartbeat's last edge; {WD_CYC + 2} to {WD_CYC + 3} expected")
    bench.check(bool(hb_edges), "the heartbeat never moved")
    await Timer(20 * pclk_ps, unit="ps")
    bench.check(bench._out("locked") == 0, "locked high again with REF stopped")
    bench.check(bench._out("vctrl_rst") == 1 and bench._out("pfd_en") == 0,
                "the line is not parked (VRST 1, PFDEN 0) with REF stopped")
    bench.check(bench._out("ref_lost") == 1, "the port ref_lost is low")
    status = await pclk_read(bench, hz.A_STATUS)
    search = await pclk_read(bench, hz.A_SEARCH)
    bench.check(not status & 0x20, f"STATUS reads {status:#04x} with REF stopped: locked 0 expected")
    bench.check(search & 0x10, f"SEARCH reads {search:#04x}: ref_lost (bit 4) expected")
    await bench.pclk_cycle(hz.A_CMD, hz.CMD_CLEAR_REF_LOST)        # a clear while REF is stopped
    await Timer(4 * pclk_ps, unit="ps")
    search_after = await pclk_read(bench, hz.A_SEARCH)
    bench.check(bench._out("ref_lost") == 1 and search_after & 0x10,
                f"a clear written with REF stopped cleared ref_lost (SEARCH {search_after:#04x})")
    dut._log.info("pclk %.3f ns: REF stopped; ref_lost rose %.1f ns later, %s pclk cycles after "
                  "the heartbeat's last edge (%d to %d allowed), locked high until then and low in "
                  "that pclk cycle, VRST 1, PFDEN 0; STATUS %#04x, SEARCH %#04x; a clear written "
                  "with REF stopped left SEARCH %#04x", pclk_ps / 1000, (fell_at or 0) / 1000,
                  f"{wd_cycles:.1f}" if wd_cycles is not None else "?", WD_CYC + 2, WD_CYC + 3,
                  status, search, search_after)
    # REF starts again: the states of the REF / 2 domain at every clk edge
    states = []

    async def watch_state():
        while True:
            await RisingEdge(d.clk)
            await ReadOnly()
            states.append((int(d.ref_dead.value), int(d.rst_sync_n.value), int(d.state.value),
                           int(d.timer.value), int(d.pfd_en.value)))

    dead_fell = []

    async def watch_dead():
        await FallingEdge(d.ref_dead)
        dead_fell.append(cocotb.utils.get_sim_time("ps"))

    watcher = cocotb.start_soon(watch_state())
    cocotb.start_soon(watch_dead())
    hb_back = len(hb_edges)
    start = len(bench.rows)
    k2 = await lock_and_hold(bench, "after REF returned")
    watcher.cancel()
    rows = bench.rows[start:]
    dead = [i for i, s in enumerate(states) if s[0]]
    live = [s for s in states[(dead[-1] + 1) if dead else 0:] if s[1]]
    bench.check(bool(dead), "ref_dead was low at REF's first clk edges after its return")
    hb_before = sum(1 for t in hb_edges[hb_back:] if dead_fell and t < dead_fell[0])
    bench.check(bool(dead_fell) and hb_before >= 2,
                f"ref_dead fell after {hb_before} heartbeat edges of REF's return; after the "
                "second expected")
    bench.check(bool(live) and live[0][2] == hz.S_HOLD and live[0][3] <= 1,
                f"the REF / 2 domain's first cycle out of reset is {live[:1]}: HOLD at its start expected")
    seq = [s[2] for s in live]
    order = [x for i, x in enumerate(seq) if i == 0 or x != seq[i - 1]]
    bench.check(order[:5] == [hz.S_HOLD, hz.S_BAND, hz.S_REL, hz.S_TRACK, hz.S_LOCKED],
                f"states after REF returned {order[:8]}: HOLD, BAND, REL, TRACK, LOCKED expected")
    bench.check(not any(s[4] for s in live if s[2] in (hz.S_HOLD, hz.S_BAND, hz.S_REL)),
                "PFDEN high before TRACK after REF returned")
    bench.check(not any(r.locked for r in rows[:HOLD_CYC_ALL]),
                f"locked high within {HOLD_CYC_ALL} clk cycles of REF's return")
    bench.check(all(r.ref_lost for r in rows), "ref_lost fell without a clear")
    bench.check(not bench.ever("lock_lost"), "lock_lost rose")
    status2 = await bench.read(hz.A_STATUS)
    search2 = await bench.read(hz.A_SEARCH)
    bench.check(status2 & 0x20 and search2 & 0x10, f"locked again: STATUS {status2:#04x} and "
                f"SEARCH {search2:#04x}; locked 1 and ref_lost 1 expected")
    await bench.write(hz.A_CMD, hz.CMD_CLEAR_REF_LOST)
    await bench.run(2)
    search3 = await bench.read(hz.A_SEARCH)
    bench.check(bench._out("ref_lost") == 0 and not search3 & 0x10,
                f"the CMD write did not clear ref_lost (SEARCH {search3:#04x})")
    bench.check(bench._out("locked") == 1, "clearing ref_lost dropped locked")
    dut._log.info("pclk %.3f ns: REF back; ref_dead held %d clk cycles (%d heartbeat edges), then states %s; locked "
                  "again %s cycles after REF's return in band %d (STATUS %#04x, SEARCH %#04x); "
                  "ref_lost held until the CMD write cleared it (SEARCH %#04x)", pclk_ps / 1000,
                  len(dead), hb_before, order[:5], k2, bench.rows[-1].band, status2, search2, search3)
    bench.finish()


async def pclk_read(bench: hz.Bench, addr: int) -> int:
    """A register read on pclk with REF stopped (no tick)."""
    v = await bench.pclk_cycle(addr)
    if v < 0:
        raise AssertionError(f"reg_rdata unknown reading {addr:#x}")
    return v


@cocotb.test()
async def ref_loss_50(dut):
    """REF stops while locked and starts again, host clock 50 MHz."""
    await case_ref_loss(dut, "50")


@cocotb.test()
async def ref_loss_133(dut):
    """REF stops while locked and starts again, host clock 133 MHz."""
    await case_ref_loss(dut, "133")


# ---- the divider's reset (rtl/odtap_ctrl.sv's header: Clock and reset) ---------------------------
@cocotb.test()
async def divider_reset_sweep(dut):
    """rst_n released at 23 times across one REF period (every 250 ps, at the REF edge itself
    among them, and 1 ps either side of it): each time the divider starts at the third REF edge
    after the release (its reset synchroniser's two flip-flops, then the divider's own edge;
    Icarus has no metastability, so never a REF edge later), REF / 2 has no short pulse (every
    high and low phase one REF period, from its rising and its falling edges), the REF / 2
    domain's resets release at its second (rst_keep_n: the registers kept through a loss of
    reference) and fourth clk edge (rst_sync_n: the sequencer), and every output is known
    throughout."""
    d = dut
    cocotb.start_soon(Clock(d.pclk, 7519, period_high=3759, unit="ps").start())
    offsets = sorted(set(list(range(0, 5001, 250)) + [2499, 2501]))
    results = []
    for off in offsets:
        d.rst_n.value = 0
        d.ref.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.samp.value = 0
        d.vwin.value = 0b10
        await Timer(1000, unit="ps")
        # REF: rising edges at 2500 ps into each 5000 ps period from t_base
        t_base = None
        edges = []
        clk_edges = []
        bad_outputs = []

        async def drive():
            nonlocal t_base
            for n in range(200):
                d.ref.value = 0
                await Timer(2500, unit="ps")
                if t_base is None:
                    t_base = cocotb.utils.get_sim_time("ps")
                d.ref.value = 1
                edges.append(cocotb.utils.get_sim_time("ps"))
                await Timer(2500, unit="ps")

        async def release():
            await Timer(4 * 5000 + off, unit="ps")      # REF's 4th rising edge is at 4 x 5000 + 2500 ps
            d.rst_n.value = 1

        sync_rise = []

        async def watch():
            while True:
                await RisingEdge(d.clk)
                clk_edges.append(cocotb.utils.get_sim_time("ps"))

        clk_falls = []
        keep_rise = []

        async def watch_fall():
            while True:
                await FallingEdge(d.clk)
                clk_falls.append(cocotb.utils.get_sim_time("ps"))

        async def watch_keep():
            await RisingEdge(d.rst_keep_n)
            keep_rise.append(cocotb.utils.get_sim_time("ps"))

        async def watch_sync():
            await RisingEdge(d.rst_sync_n)
            sync_rise.append(cocotb.utils.get_sim_time("ps"))

        async def check_known():
            while True:
                await Timer(1000, unit="ps")
                for n in hz.OUTPUT_NAMES + ("reg_rdata", "ref_lost"):
                    if not getattr(d, n).value.is_resolvable:
                        bad_outputs.append(n)

        t0 = cocotb.utils.get_sim_time("ps")
        tasks = [cocotb.start_soon(watch()), cocotb.start_soon(check_known()),
                 cocotb.start_soon(watch_sync()), cocotb.start_soon(watch_fall()),
                 cocotb.start_soon(watch_keep())]
        rel = cocotb.start_soon(release())
        await drive()
        for t in tasks:
            t.cancel()
        t_rel = t0 + 4 * 5000 + off
        after = [e for e in edges if e >= t_rel]          # REF edges at or after the release
        first = next((i for i, e in enumerate(after) if clk_edges and e == clk_edges[0]), None)
        # every phase: high from each rise to the next fall, low from each fall to the next rise
        ev = sorted([(t, 1) for t in clk_edges] + [(t, 0) for t in clk_falls])
        alternate = all(a[1] != b[1] for a, b in zip(ev, ev[1:])) and (not ev or ev[0][1] == 1)
        widths = [b[0] - a[0] for a, b in zip(ev, ev[1:])]
        # rst_keep_n at the second clk edge, rst_sync_n (the sequencer) at the fourth
        sync_ok = (len(sync_rise) == 1 and len(keep_rise) == 1 and len(clk_edges) > 3
                   and keep_rise[0] == clk_edges[1] and sync_rise[0] == clk_edges[3])
        ok = (first == 2 and alternate and len(widths) > 100
              and all(w == 5000 for w in widths) and not bad_outputs and sync_ok)
        results.append((off, first, len(clk_edges), sorted(set(widths)), sorted(set(bad_outputs)),
                        sync_ok, ok))
        rel.cancel()
    for off, first, n, widths, bad, sync_ok, ok in results:
        dut._log.info("rst_n released %4d ps after REF's falling edge (%+5d ps from its rising edge): "
                      "clk's first rise at the REF edge %s after the release (0: the first), %d clk "
                      "rising edges, high and low phases %s ps, rst_keep_n and rst_sync_n released "
                      "at the second and fourth clk edge %s, unknown outputs %s: %s", off, off - 2500, first, n, widths, sync_ok, bad or "none",
                      "ok" if ok else "FAIL")
    failed = [r for r in results if not r[-1]]
    assert not failed, f"{len(failed)} of {len(results)} release times failed: {failed[:3]}"
