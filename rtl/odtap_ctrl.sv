// odtap_ctrl: the control logic of odtap (start-up sequencer, band search, false-lock guard,
// per-band pump trim, lock detector, register block).
//
// Clock and reset
//   ref   REF, the reference (150 to 200 MHz), the module's only clock input. SystemVerilog
//         reserves the word `ref`, so the port is the escaped name \ref (its name is "ref": the
//         netlist's port, the testbenches' handle and the flow's SDC say ref).
//   clk   the logic's clock, REF divided by two (75 to 100 MHz) inside: a toggle flip-flop on
//         REF's rising edge whose output clocks every other flip-flop. One clk cycle is two
//         reference cycles; every count below is in clk cycles. The divider is reset by rst_n
//         itself (asynchronously): clk is low while rst_n is low, and rises at the first rising
//         edge of REF after rst_n rises and at every second one after (REF edges 1, 3, 5, ...).
//         A release of rst_n too near a REF edge for the divider's recovery time shifts clk by
//         one REF cycle or gives one short clk pulse; every flip-flop but the reset synchroniser
//         is then still held in reset, and the synchroniser takes two more clk edges.
//   rst_n asynchronous, active low; asserted asynchronously, released on the second clk edge
//         after it rises (two-flip-flop reset synchroniser). Every output comes from a flip-flop
//         with a reset value, so no output is unknown while or after reset.
//   The flow describes REF (5 ns) on the port ref and clk as a clock generated from it (divide by
//   two) in its SDC, on the output of the buffer clkdiv_buf that the flow inserts after the
//   divider register (flow/post_synth.tcl), since the tree builder crashes on a generated clock
//   that sits on a divider flip-flop's own output.
//
// Ports ("odtap: blocks and ports")
//   samp[3:0]  odtap_tapsamp's Q3:0 (taps P7 P5 P3 P1 sampled on P0's rising edge), resynchronised
//              here with two flip-flops.
//   vwin[1:0]  odtap_vwin's {HI, LO} (vwin[1] = HI: VCTRL over the window's top; vwin[0] = LO:
//              under its bottom), resynchronised here with two flip-flops (VCTRL window, below).
//   band[1:0], cp_trim[2:0], cp_comp, vctrl_rst, pfd_en  to odtap_core's B1:0, TRIM2:0, COMP, VRST,
//              PFDEN.
//   locked, lock_lost, search_fail  lock flag, sticky loss-of-lock flag, band-search failure flag.
//   reg_we, reg_addr[3:0], reg_wdata[7:0]  register write (on a clk edge with reg_we high);
//   reg_rdata[7:0] the register at reg_addr, registered (it shows the address of the previous cycle).
//   PFDEN's release is a timing window (the detector is not changed by this logic). pfd_en is a
//   flip-flop clocked by clk, so it is launched by a rising edge of clk, which is a rising edge
//   of REF (REF's rising edge -> the divider's clock to output -> clk's tree -> pfd_en's clock to
//   output -> the wire to odtap_pfd's EN). The detector counts from the first edge after its EN
//   rises (odtap_pfd's header), so its first edge is P8's (DN first, the start-up's condition)
//   only when PFDEN reaches EN after P0's edge and before P8's edge of the same REF cycle. That
//   window, measured from REF's edge at odtap_core's REF input in a transistor run of the core's
//   start, is about 0.45 to 4.2 ns at tt and 0.43 to 3.5 ns at ff_cold; ss_hot's, ss_cold's and
//   ff_hot's were not measured. (The figures came with 289605a, so the run was on a design older
//   than e62d188, the line's floor current; no run on the present design is quoted here. The
//   run's deck, and whether its line was the schematic or the extracted one, are not in this
//   repository: the figures cannot be remade from it yet, an open item.) The flow's
//   SDC must hold both ends on pfd_en against REF as output delays: a minimum output delay (a
//   hold check) that keeps PFDEN's earliest arrival later than 0.45 ns after REF's launching edge,
//   and a maximum output delay (a setup check) that keeps its latest arrival earlier than 3.5 ns
//   after it, the narrower ends of the two measured windows, until ss_hot's is measured. The
//   model (odtap/model.py) takes the window as met; an arrival before P0's edge or after P8's
//   makes the detector's first edge a P0 edge (UP first), which the start-up does not allow.
//
// Tap-sample codes (Q3..Q0), with line delay D and reference period T
//   1100  one-period lock (0.8 T < D < 8 T / 7): the only code accepted as lock
//   1010  two periods (D = 2 T): harmonic lock, rejected
//   0000, 1000  minimum delay (D under 0.8 T): zero-delay lock, or a line pinned at its longest delay
//         short of one period, rejected
//   any other code (for example 0100 for 8 T / 7 < D < 4 T / 3, a line pinned at its shortest delay
//         over one period), rejected
//   The code repeats every eight periods of delay and 1100 recurs for 2.86 T < D < 3.2 T (three
//   periods): the start check (state REL) keeps a band whose minimum delay lies over 8 T / 7 from
//   being started, so a three-period lock can only begin from a minimum delay between 2.86 T and
//   3 T (a band parked at 0000 in the second pass with its minimum delay between 3.43 T and 4 T
//   grows to 4 T: 1111, rejected). What four samples cannot tell: a line pinned at either end
//   with its delay inside the one-period window (0.8 T to 8 T / 7) shows 1100. The window check
//   (VCTRL window, below) tells it: a line pinned at its longest delay has VCTRL under the
//   window (LO high), one held at its minimum delay has VCTRL at VRST's level over it (HI high),
//   and neither is taken as locked.
//
// VCTRL window (vwin[1:0], odtap_vwin; the pump holds its currents inside VCTRL_LO..VCTRL_HI,
//   0.50..1.20 V, odtap_cp's header, and odtap_vwin's window lies inside that)
//   A lock counts only with both window bits low: in TRACK the one-period code held LOCK_CYC
//   cycles running with both bits low locks; the one-period code with a window bit high counts
//   as a miss, as any other code does, so a band whose line settles with VCTRL outside the
//   window fails at SETTLE_CYC as a wrong code does (under the band override the search then
//   ends in FAIL and search_fail). In LOCKED, a window bit high, like a code away from one
//   period, counts towards LOSS_CYC: LOSS_CYC cycles running of either (or of both in turn) are
//   a loss of lock (lock_lost, and the search starts again).
//   Start-up: VRST pulls VCTRL to VDD's end, above the window, so HI is high at the start of
//   every band; the start check (REL) does not read the window, and in TRACK the bits count only
//   once the line has settled (the lock decision, LOCK_CYC cycles of the one-period code with
//   both bits low). VCTRL comes down from VRST's level, so HI clears at HI's falling threshold
//   and LO sets at LO's falling threshold: the lock points that the loop holds lie between LO's
//   and HI's falling thresholds (0.5617 V and 1.1212 V at tt, odtap_vwin's header; 0.5577 to
//   0.5930 V and 1.1148 to 1.1833 V over the five corners in the model bench's cases of 3e78275);
//   a lock point between HI's two thresholds keeps HI high and is rejected.
//   The detector answers in 100 to 150 ns (odtap_vwin's header), the synchroniser in two cycles
//   more: HI clears at most 15 + 2 cycles after VCTRL has crossed its falling threshold (at 200
//   MHz), inside the LOCK_CYC cycles that lock needs, so it delays a lock that settles just
//   inside the window's top by at most that and adds nothing where VCTRL passes the threshold
//   before the code turns one-period. The bits read in SEARCH[3:2] (Register map).
//
// State machine (status register bits 2:0)
//   0 HOLD    vctrl_rst = 1 (VCTRL at the minimum-delay end), pfd_en = 0, HOLD_CYC cycles
//   1 BAND    band <= the band to try, vctrl_rst still 1, BAND_CYC cycles (band switches settle)
//   2 REL     vctrl_rst = 0, pfd_en = 0, REL_CYC cycles (VCTRL holds at the minimum delay).
//             Start check at its last cycle, with the line parked at the band's minimum delay: the
//             code must be the present step's (Search order): in the first pass 1000 (a minimum
//             delay between 4 T / 7 and 0.8 T) or 1100 (0.8 T to 8 T / 7), the start-up's
//             condition of half a period to one period as near as the samples tell it; in the
//             second pass 0000 (under 4 T / 7); under the band override any of the three. A band's
//             first check in a search also records its code. Any other code is a minimum delay
//             over 8 T / 7, where the start would grow into a harmonic lock. A band that fails the
//             check fails without the detector enabled.
//   3 TRACK   pfd_en = 1: the detector's first edge is P8's, DN acts first and the delay grows
//             towards one period. The samples and the window bits decide:
//               the one-period code with both window bits low held
//               LOCK_CYC cycles running                                   -> LOCKED
//               any other code, or a window bit high, held SETTLE_CYC
//               cycles running                                            -> band failed
//               neither within TRACK_CYC cycles (a code that keeps moving) -> band failed
//             A failed step goes to the next step of the search (HOLD again; Search order); when
//             none is left, or at once when the band override is on, to FAIL.
//             A step's end (band failed) is decided in one cycle and carried out in the next (the
//             pipeline stage end_q; Timing): the state stays REL or TRACK for that cycle.
//   4 LOCKED  locked = 1. The code away from one-period or a window bit high for LOSS_CYC cycles
//             running sets the sticky lock_lost, drops locked and starts the search again (HOLD,
//             first step).
//   5 FAIL    search_fail = 1, vctrl_rst = 1, pfd_en = 0 (line parked at minimum delay) until a
//             restart (register CMD) or a reset.
//   A restart write goes to HOLD (the search's first step) from any state and clears search_fail,
//   the failed-band mask and the recorded codes; a loss of lock does the same but sets lock_lost.
//
// Search order (localparams STEP_*, functions step_band and step_cls): twelve steps, each a band
//   and the parked code it is started from, or the override band alone.
//     first pass   11, 10, 01 at 1000; then 00, 01, 10, 11 at 1100; then 00 at 1000
//     second pass  11, 10, 01, 00 at 0000
//   A band's first start check in a search records its code; a step whose band has shown another
//   code is passed over without parking the band again, so each band is started at most once in a
//   search (at the step of its code) and parked at most twice.
//   The start grows the delay from the band's minimum D_min towards one period, which it reaches at
//   T = x D_min: x from 1.25 to 1.75 for a start from 1000, from 0.875 to 1.25 for 1100 (under 1: a
//   start from over one period), over 1.75 for 0000. The samples place D_min alone, not how far the
//   band reaches; the order rests on the line's measured tables. Every figure below is from
//   `python3 scripts/search_order.py` (and `python3 scripts/search_order.py 140 240` where a
//   reference outside 150 to 200 MHz is named) at bd1f216, on tests/cases/blocks_<corner>.json from
//   `make model-cases` at 3e78275 (the line with its floor current, the larger loop capacitor, the
//   window detector with a 30 mV HI hysteresis; the model bench's block benches on the blocks'
//   schematics with the drawn line extracted), at tt, ss_hot, ff_cold, ss_cold and ff_hot, where it
//   names no other source; it is a static walk on the tables (model), not a run of this logic. From
//   its minimum delay to VCTRL 0.5 V each of bands 01, 10, 11 spans 2.27 (band 01 at ff_hot) to
//   2.97 (band 11 at ff_cold) times its minimum delay, band 00 only 1.89 (ss_hot) to 2.20
//   (ff_cold); at 1.2 V every band is 1.045 (band 00 at ss_hot) to 1.166 (band 11 at ff_cold) times
//   its minimum; adjacent bands' minimum delays lie 1.095 (bands 10 and 11 at ff_cold) to 1.200
//   (bands 00 and 01 at ss_cold) apart, the slowest's 1.355 (ff_hot) to 1.600 (ss_cold) times the
//   fastest's. The detector's reset time t_rst is 165 (ff_cold) to 285 ps (ss_hot; 272 ps at
//   ss_cold).
//   1. Bands 11, 10, 01 parked at 1000, slowest first. Their spans put a lock from 1000 (x 1.25 to
//      1.75) inside the pump's window (0.5 to 1.2 V), so none ends pinned at its longest delay
//      short of T. The slowest has the smallest x (under 1.25 times the two bands' ratio, 1.46 at
//      most, with bands 01 and 10 at ss_cold 1.167 apart, when the next slower band parks at 1100
//      or over), which keeps its lock farthest from the window's bottom, where the line's gain and
//      the loop's bandwidth fall.
//   2. The bands parked at 1100, fastest first. A start from 0.8 T to T locks within 1.25 times its
//      minimum delay, above the window when x is under the band's delay at 1.2 V over its minimum;
//      a start from T to 8 T / 7 relies on the detector's first edge being P8's (DN first: it grows
//      to 2 T, 1010, and fails; with P0's edge first, UP would hold it at its minimum delay with
//      the one-period code, taken as lock). From T to T + t_rst even P8's edge first does not help:
//      the first comparison's error, about T, reaches T - t_rst, the detector slips a period
//      (odtap/model.py) and UP holds the line at its minimum delay with the one-period code (VCTRL
//      at VRST's level, HI high: the window check rejects it). On the measured tables that happens
//      to band 11 at ss_hot from 174 to 182 MHz and at ss_cold from 162 to 169 MHz, and to band 10
//      at ss_hot from 196 MHz (to 207 MHz) and at ss_cold from 185 to 194 MHz (the script's list of
//      references; the band from its minimum delays and t_rst). At all of them the order locks band
//      01 first, so only a band override starts them, but at ss_cold from 190 to 194 MHz (and at
//      ss_hot at 207 MHz), where it starts band 10 after band 01 is rejected, and band 10 fails
//      (below). The fastest band parked at 1100 has the largest x. With no band 01..11 parked at
//      1000 it is band 00, or band 01 with band 00 parked at 1000 (a faster band at 0000 would put
//      it over 1.75 / 1.200 = 1.46), at x over 1.25 over the ratio of the two bands' minimum delays
//      (1.110 at ff_hot to 1.200 at ss_cold).
//   3. Band 00 parked at 1000. Its longest delay is 2.03 (ss_hot), 2.19 (tt), 2.20 (ss_cold), 2.23
//      (ff_hot) and 2.26 (ff_cold) times its minimum: over the 1.75 that a start from 4 T / 7 may
//      need at every corner, so on these tables it does not end pinned. It stays last in the first
//      pass for a line whose band 00 spans less (1.71 times at ss_hot on the tables of f074df9, a
//      design older than e62d188), where it can end at its longest delay short of T, and between
//      0.8 T and T shows the one-period code with LO high (the window check rejects it; the tap
//      samples alone took it as lock). It comes after the bands at 1100: at ss_hot from 182 to 200
//      MHz and at ss_cold from 173 to 200 MHz band 00 parks at 1000 and band 01 at 1100, and band
//      01 is started first.
//   The second pass starts the bands parked at 0000, for a reference at which no band's minimum
//   delay lies between 4 T / 7 and 8 T / 7 (at ff_cold from 150 to 182 MHz and at ff_hot from 150
//   to 168 MHz every band parks at 0000, and band 11 locks from it). It goes slowest first: the
//   slowest band parked at 0000 has the minimum delay nearest half a period, the start-up's
//   condition, and locks nearest the middle of its range; a faster one would lock near or past the
//   bottom of the pump's window or end pinned at its longest delay, which between 0.8 T and T shows
//   the one-period code. Every band slower than the one that locks and parked at 0000 has its
//   minimum delay between 3.43 T and 4 T, and grows to 4 T (1111), rejected.
//   On the measured tables, from 150 to 200 MHz, the order with the window check takes band 11
//   (150-186 MHz) or 10 (187-200) at tt (VCTRL at lock 0.85 to 1.05 V, the model's loop bandwidth
//   2.85 to 3.71 MHz), band 10 (150-156) or 01 (157-200) at ss_hot (0.78 to 1.06 V, 2.37 to 2.92
//   MHz), band 11 at ff_cold (0.69 to 0.87 V, 2.38 to 4.32 MHz), band 01 (150-189) or 00 (190-200)
//   at ss_cold (0.85 to 1.11 V, 2.53 to 3.38 MHz) and band 11 at ff_hot (0.66 to 0.85 V, 3.15 to
//   4.47 MHz): none pinned, and every lock inside the held window of the VCTRL window check (0.5617
//   to 1.1212 V at tt, 0.5637 to 1.1253 V at ss_hot, 0.5636 to 1.1246 V at ff_cold, 0.5577 to
//   1.1148 V at ss_cold, 0.5930 to 1.1833 V at ff_hot). At tt, ss_hot, ff_cold and ff_hot the
//   window rejects no band that the order starts: the bands are those that the tap samples alone
//   take. At ss_cold it does, at every reference from 190 to 200 MHz (11 rejections): band 01,
//   started from 1100, reaches one period over the held window's top (1.12 to 1.21 V, the walk's
//   lock points, odtap.search.search) and is rejected; band 10, parked at 1100 with its minimum
//   delay over one period (within t_rst of it to 194 MHz), is started and fails; band 00 then locks
//   from 1000 (0.85 to 0.90 V). The tap samples alone would take band 01 there, over the held
//   window from 190 MHz and over the pump's window (1.2 V) at 199 and 200 MHz. The order parks 0 or
//   1 band before the one that locks at tt (0 to 25 cycles of the logic's clock before the locking
//   band's start check), 1 to 4 at ss_hot (25 to 100), 4 or 0 at ff_cold and at ff_hot (0 to 100)
//   and 2 to 6 at ss_cold (50 to 406): it starts no band that fails but at ss_cold from 190 to 200
//   MHz, where two of the six parkings are bands started that fail (bands 01 and 10). From 140 to
//   240 MHz it takes at tt band 11 (140-186 MHz), 10 (187-207) or 01 (208-240); at ss_hot band 10
//   (140-156), 01 (157-206) or 00 (207-240); at ff_cold band 11; at ss_cold band 10 (140-147), 01
//   (148-189) or 00 (190-235), and none from 236 MHz; at ff_hot band 11 (140-235) or 10 (236-240).
//   The other orders that the script walks, from 150 to 200 MHz with the window check, each against
//   this one: slowest-1000-all (band 00 among the bands at 1000, after 01) takes the same bands at
//   tt, ff_cold and ff_hot; fastest-first takes faster bands lower in the window at tt (0.63 to
//   0.82 V) and ff_hot (0.66 to 0.78 V) and band 10 at ff_cold at 200 MHz; 1100-first (the bands at
//   1100 before those at 1000) has 4, 10 and 26 starts rejected by the window at tt, ss_hot and
//   ss_cold and locks up to 1.12, 1.12 and 1.11 V there. At ss_hot fastest-first takes band 00 from
//   151 MHz (0.56 to 0.78 V; at 150 MHz the window rejects band 00's lock point under its bottom
//   and band 01 locks), its bandwidth down to 1.55 MHz, near the specification's 1.5 MHz;
//   slowest-1000-all takes band 00 from 182 MHz (0.70 to 0.95 V, 2.37 to 3.11 MHz): the same least
//   bandwidth as this order's 2.37 MHz, with its locks farther from both ends of the held window
//   (about 0.13 V or more, against this order's 0.07 V under the top at 200 MHz). At ss_cold this
//   order is not the better one: slowest-1000-all (band 01 to 172 MHz, then 00; 0.78 to 0.99 V,
//   2.39 to 3.38 MHz) and fastest-first (band 00; 0.70 to 0.90 V, 2.06 to 3.38 MHz) have no start
//   rejected by the window and none from over one period, and keep their locks 0.12 V or more from
//   the held window's ends, where this order locks band 01 at 189 MHz at 1.113 V (the walk's lock
//   point), under 2 mV below the held window's top (its lock margin, odtap/search.py, is 29.3 mV to
//   HI's rising threshold, just under 189.2 MHz), and from 190 MHz takes band 00 only after two
//   bands started that fail (up to 406 cycles); it keeps the higher least bandwidth there (2.53 MHz
//   against 2.39 and 2.06). So on these tables slowest-1000-all would be the better order at
//   ss_cold, and at ss_hot by its distance from the window's ends at the same least bandwidth, and
//   it takes the same bands as this order at tt, ff_cold and ff_hot; keeping the locks higher in
//   the window (1 above) buys the higher least bandwidth at ss_cold alone. The logic keeps the
//   order above. (On the tables measured at 38060e0, on which this order was first argued, a first
//   pass fastest first ended pinned at ss_hot: the note "Logic: a band pinned short of one period
//   inside the lock code's window is taken as locked". On the tables of f074df9, a design older
//   than e62d188, the other orders locked inside the window too and this one kept its locks higher
//   at ss_hot than fastest-first and slowest-1000-all.)
//   What the order cannot tell, the window check does: a line pinned at either end with its delay
//   inside the one-period window shows the one-period code with a window bit high and is rejected
//   (on a line whose bands 01..11 span less than 1.75 times their minimum delay a start from 1000
//   could end pinned; band 00 at 1000, started when no other step locks, can where it spans less,
//   as above). A band at 1100 with its minimum delay just under T locks over the window and is
//   rejected, one from T to T + t_rst is held at its minimum delay with HI high and is rejected,
//   and one from over T + t_rst relies on the detector's first edge. On the measured tables the
//   order meets all three inside the specification's 150 to 200 MHz, at ss_cold from 190 MHz: band
//   01 locks over the window; band 10 follows from within t_rst of T (190 to 194 MHz) or from over
//   T + t_rst (195 to 200 MHz); band 00 then locks. Over 200 MHz it meets them at ss_cold up to 207
//   MHz as from 190, at ss_hot from 207 to 209 MHz (band 01 over the window, band 10 within t_rst
//   at 207 MHz and over it at 208 and 209, then band 00 locks) and at ss_cold from 236 MHz, where
//   band 00, started from 1100, reaches one period only over the held window (1.12 to 1.16 V) and
//   band 01 is started from over T + t_rst: no band locks there (FAIL), where the tap samples alone
//   took band 00. Up to 240 MHz it meets none of them at tt, ff_cold and ff_hot. A band parked at
//   1100 through the three-period alias (minimum delay 2.86 T to 3 T) locks at three periods; with
//   the slowest band's minimum delay at most 1.600 times the fastest's, every band then lies over
//   1.5 T (over 1.78 T), where no band can lock at one period, whatever the order.
//
// Timing, in clk cycles (x2 reference cycles; ns at 150 / 200 MHz)
//   HOLD_CYC    16  (32 ref,  213 / 160 ns): VRST's PMOS pulls the loop capacitor to VDD in a few
//                   ns (1.62 pF when this was written, a design older than e62d188; now 2.03 pF
//                   nominal, odtap_cloop, and 1.96 to 2.48 pF on VCTRL in the cases of 3e78275);
//                   the rest lets the line settle at its minimum delay.
//   BAND_CYC     4  (8 ref): the band's MIM switches and the line settle.
//   REL_CYC      4  (8 ref): VRST's switch opens, and the parked line's code passes the two
//                   synchronising flip-flops before the start check reads it.
//   SETTLE_CYC 128  (256 ref, 1.71 / 1.28 us): bounds the start's way to the one-period code
//                   (D over 0.8 T). The slew from the minimum delay runs on DN pulses of T - D, at
//                   least 0.2 T until the code turns 1100 at 0.8 T: at 15 uA (the smallest current
//                   of the trim table) into 1.62 pF, at least 9 mV a reference cycle at 200 MHz
//                   (12 mV at 150 MHz), so at most 130 reference cycles for the 1.2 V from VDD to
//                   a lock near 0.6 V; SETTLE_CYC allows twice that. (This bound was worked out
//                   for the trim table 5 5 3 0 of the schematic line and the capacitor's 1.62 pF,
//                   a design older than e62d188; the 1.96 to 2.48 pF on VCTRL of the cases of
//                   3e78275 alone make the slew up to 1.53 times longer, about 200 reference
//                   cycles at the same current, inside SETTLE_CYC's 256 reference cycles. With
//                   the drawn line's table the model bench's lock_time, this logic run on the
//                   drawn line's measured blocks, is the check.)
//   TRACK_CYC  255  (510 ref): longest stay in one band (its time-out: a code that keeps moving).
//   LOCK_CYC    32  (64 ref, 427 / 320 ns): more than three time constants of the slowest loop
//                   inside the one-period code, with both window bits low, before lock is
//                   declared; longer than the window detector's 100 to 150 ns.
//   LOSS_CYC     8  (16 ref): a code away from one period or a window bit high this long is a
//                   loss of lock; a glitch of the synchronisers (one or two cycles) is not.
//   Pipeline stages (the register-to-register paths at ss_100C_1v60; `tests/logic/depth.sh`,
//   Yosys synth and abc on the kit's sky130_fd_sc_hd ss_100C_1v60 cells, OpenSTA with ideal
//   clocks and no wire; before, at 5b977d0: timer -> band_fails -> next step -> band -> trim mux
//   -> cp_trim, 11 gates after the launching flip-flop, 9.00 ns of the 10 ns; after, at 6ca6ba3:
//   step_q -> state_d -> band, 9 gates, 5.41 ns; with the window check, at 8b3458d: code -> the
//   lock decision -> timer, 9 gates, 6.17 ns, slack 3.52 ns; runs at commits older than e62d188,
//   whose line does not bear on them: the logic's paths are unchanged since 8b3458d but for band
//   10's trim reset value):
//     end_q    a step's end is decided in one cycle (band_fails) and carried out in the next
//              from the registered record (the next step, the failed-band mask, FAIL): each step
//              that ends without lock costs one cycle more, nothing else.
//     cp_trim  the trim mux reads the band output's flip-flops: cp_trim takes a band's trim one
//              cycle after band takes the band (during BAND, with VRST on and PFDEN off), and
//              one cycle after a TRIM register is written.
//   Lock from reset: a band parked and rejected by the start check costs 25 cycles (16 + 4 + 4, and
//   1 for the step's end), a step passed over for its band's recorded code none, a band started and
//   failed 153 (24 + 128 + 1), the band that locks 24 + slew + 32. Typical, k bands parked before
//   the one that locks (on the cases of 3e78275 from 150 to 200 MHz k is 0 to 4, but 6 at ss_cold
//   from 190 MHz, two of them bands started that fail; Search order): 2 + 25 k + 56 cycles plus the
//   slew to the one-period code, and 128 more for each band started that fails. The logic bench's
//   lock cases (150, 175 and 200 MHz at each of the five corners, on
//   tests/cases/blocks_<corner>.json of 3e78275, the model; `python3 benches/logic_bench.py`, the
//   bench of `make logic`, at bd1f216, its cases' "locked N clk cycles" lines) lock after reset
//   release in (at 150, 175 and 200 MHz) 65, 68 and 93 cycles at tt, 93, 116 and 180 at ss_hot,
//   163, 163 and 64 at ff_cold, 114, 169 and 471 at ss_cold, 164, 65 and 65 at ff_hot: 64 to 180
//   cycles (0.64 to 2.19 us) but at ss_cold at 200 MHz, 471 cycles (4.71 us) in band 00 after bands
//   01 and 10 were started and failed. (Earlier runs, on designs older than e62d188: 63 to 163
//   cycles at tt, ss_hot and ff_cold, one cycle more for each band parked and rejected than at
//   5b977d0; with the window check, at f074df9, 63 to 169.) Worst (each band parked twice at most
//   and started once at most), eight parkings, three bands started and failed: 2 + 4 x 25 + 3 x 153
//   + 56 = 617 cycles plus the slew (8.2 us at 150 MHz). A band whose code keeps moving is cut at
//   TRACK_CYC instead of SETTLE_CYC and costs up to 24 + 255 + 1 = 280; three such bands in one
//   search would take the lock past the specification's 10 us (998 cycles, 13.3 us at 150 MHz). On
//   the cases of 3e78275 the order starts no band that fails from 150 to 200 MHz but at ss_cold
//   from 190 MHz, two (Search order).
//
// Trim table (the reset values of TRIM0..TRIM3, localparams TRIM_RESET_B0..B3)
//   band   00  01  10  11
//   code    7   3   1   0    pump current Icp = (4 + code) / 10 x I_ref (odtap_cp)
//   The pump's reference I_ref is a copy of the line's own bias current (odtap_vcdl's IREF), so
//   the loop bandwidth f = -ln(1 - g) / (2 pi T), g = Icp |dD/dV| / C (odtap/model.py's header)
//   follows the line over the corners, and one code per band holds it. The codes are odtap_cp's
//   trim table (its header gives the runs and the estimates, made on the drawn line).
//   The model bench's bandwidth rows judge these codes with the measured pump currents.
//
// Register map (reg_addr, reset value, fields)
//   0x0 CTRL    rw  0x08  [0] OVR_EN band override; [2:1] OVR_BAND; [3] COMP (1: compensated pump,
//                         0: the fallback); [7:4] read 0. The override is taken at the next start
//                         of a search (reset, restart, loss of lock).
//   0x1 TRIM0   rw  TRIM_RESET_B0  [2:0] pump trim code for band 00; [7:3] read 0
//   0x2 TRIM1   rw  TRIM_RESET_B1  [2:0] band 01
//   0x3 TRIM2   rw  TRIM_RESET_B2  [2:0] band 10
//   0x4 TRIM3   rw  TRIM_RESET_B3  [2:0] band 11
//   0x5 CMD     w   0x00  [0] write 1: restart the search; [1] write 1: clear lock_lost (a loss
//                         of lock in the same cycle sets it again); reads 0
//   0x6 STATUS  r   0x00  [2:0] state; [4:3] current band; [5] locked; [6] lock_lost;
//                         [7] search_fail
//   0x7 FLAGS   r   0x00  [3:0] the synchronised tap code; [7:4] bands out of the present search
//                         (bit 4 + b for band b): started and failed, rejected at the step of
//                         their own code, parked at a code of no step, or under the override
//                         the override band failed
//   0x8 SEARCH  r   0x00  [0] the search went past its first pass: its second pass is under way,
//                         or it took or passed over every step and ended in FAIL; 0 under the
//                         band override, a search of one band, which has no passes. [1] the
//                         present search is the override band's alone (CTRL[0] as the search's
//                         start took it: CTRL may have been rewritten since).
//                         A FAIL reads as STATUS[7]; SEARCH tells which search it was.
//                         [3:2] the window bits {HI, LO} as synchronised (vwin; VCTRL window):
//                         [3] HI, VCTRL over the window; [2] LO, under it. STATUS and FLAGS have
//                         no bit free, so they are here. After reset it reads 0x08 once the
//                         synchroniser has HI (VRST holds VCTRL over the window).
//                         [7:4] read 0.
//   0x9..0xF    r   0x00  unused
//   Writes to read-only or unused addresses are ignored.
//
// cp_trim is the trim register of the band on the band output, one cycle later (Timing);
// cp_comp is CTRL[3].

module odtap_ctrl (
    input  logic       \ref ,           // REF (SystemVerilog reserves `ref`: an escaped name)
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic [3:0] samp,
    input  logic [1:0] vwin,
    output logic [1:0] band,
    output logic [2:0] cp_trim,
    output logic       cp_comp,
    output logic       vctrl_rst,
    output logic       pfd_en,
    output logic       locked,
    output logic       lock_lost,
    output logic       search_fail
);

  // ---- trim table: the reset value of each band's trim register (one line a band) -------------
  // The four marked lines below are the trim table, which odtap/model.py (band_trims()) and the
  // logic bench read from here. They are four scalar localparams, not one array line, because
  // Icarus 13 reads no array parameter. The codes' reasons: header, Trim table.
  localparam logic [2:0] TRIM_RESET_B0 = 3'd7;  // trim table: band 00
  localparam logic [2:0] TRIM_RESET_B1 = 3'd3;  // trim table: band 01
  localparam logic [2:0] TRIM_RESET_B2 = 3'd1;  // trim table: band 10
  localparam logic [2:0] TRIM_RESET_B3 = 3'd0;  // trim table: band 11

  // ---- counts, in clk cycles (header: Timing) -----------------------------------------------------
  localparam logic [8:0] HOLD_CYC   = 9'd16;
  localparam logic [8:0] BAND_CYC   = 9'd4;
  localparam logic [8:0] REL_CYC    = 9'd4;
  localparam logic [8:0] SETTLE_CYC = 9'd128;
  localparam logic [8:0] TRACK_CYC  = 9'd255;
  localparam logic [8:0] LOCK_CYC   = 9'd32;
  localparam logic [8:0] LOSS_CYC   = 9'd8;

  localparam logic [3:0] CODE_ONE_PERIOD = 4'b1100;  // 0.8 T < D < 8 T / 7
  localparam logic [3:0] CODE_MIN_SHORT  = 4'b0000;  // D < 4 T / 7
  localparam logic [3:0] CODE_MIN_LONG   = 4'b1000;  // 4 T / 7 < D < 0.8 T

  // ---- register addresses ----------------------------------------------------------------------
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_TRIM0  = 4'h1;
  localparam logic [3:0] A_TRIM1  = 4'h2;
  localparam logic [3:0] A_TRIM2  = 4'h3;
  localparam logic [3:0] A_TRIM3  = 4'h4;
  localparam logic [3:0] A_CMD    = 4'h5;
  localparam logic [3:0] A_STATUS = 4'h6;
  localparam logic [3:0] A_FLAGS  = 4'h7;
  localparam logic [3:0] A_SEARCH = 4'h8;

  typedef enum logic [2:0] {
    S_HOLD   = 3'd0,
    S_BAND   = 3'd1,
    S_REL    = 3'd2,
    S_TRACK  = 3'd3,
    S_LOCKED = 3'd4,
    S_FAIL   = 3'd5
  } state_t;

  // ---- REF / 2: the logic's clock (header: Clock and reset) ---------------------------------------
  // A toggle flip-flop on REF's rising edge, reset by rst_n: clk is low while rst_n is low and
  // rises at the first rising edge of REF after rst_n rises, then at every second one.
  logic clk;
  always_ff @(posedge \ref or negedge rst_n) begin
    if (!rst_n) clk <= 1'b0;
    else        clk <= ~clk;
  end

  // ---- reset synchroniser: asserted asynchronously, released on the second clk edge -------------
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // ---- tap-sample synchroniser (two flip-flops) -----------------------------------------------
  logic [3:0] samp_meta, code;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      samp_meta <= 4'b0000;
      code      <= 4'b0000;
    end else begin
      samp_meta <= samp;
      code      <= samp_meta;
    end
  end

  // ---- window-detector synchroniser (two flip-flops): win = {HI, LO} ------------------------------
  logic [1:0] vwin_meta, win;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      vwin_meta <= 2'b00;
      win       <= 2'b00;
    end else begin
      vwin_meta <= vwin;
      win       <= vwin_meta;
    end
  end

  // ---- classes of the parked line's code, and the steps of a search (header: Search order) ------
  // The parked line (VRST released, PFDEN still low) shows 0000 (minimum delay under 4 T / 7),
  // 1000 (4 T / 7 to 0.8 T), 1100 (0.8 T to 8 T / 7) or any other code (over 8 T / 7, where a
  // start would grow into a lock at two or three periods: 1100 recurs for D between 2.86 T and
  // 3.2 T).
  localparam logic [1:0] CLS_SHORT = 2'd0;   // 0000
  localparam logic [1:0] CLS_LONG  = 2'd1;   // 1000
  localparam logic [1:0] CLS_ONE   = 2'd2;   // 1100
  localparam logic [1:0] CLS_OTHER = 2'd3;   // any other code

  //   step   0     1     2     3     4     5     6     7     8     9     10    11
  //   band   11    10    01    00    01    10    11    00    11    10    01    00
  //   code   1000  1000  1000  1100  1100  1100  1100  1000  0000  0000  0000  0000
  //          first pass                                      second pass
  localparam logic [3:0] STEP_FIRST = 4'd0;
  localparam logic [3:0] STEP_PASS2 = 4'd8;    // the second pass's first step
  localparam logic [3:0] STEP_LAST  = 4'd11;

  function automatic logic [1:0] step_band(input logic [3:0] s);
    case (s)
      4'd0, 4'd6, 4'd8:  step_band = 2'd3;
      4'd1, 4'd5, 4'd9:  step_band = 2'd2;
      4'd2, 4'd4, 4'd10: step_band = 2'd1;
      default:           step_band = 2'd0;   // steps 3, 7 and 11
    endcase
  endfunction

  function automatic logic [1:0] step_cls(input logic [3:0] s);
    case (s)
      4'd0, 4'd1, 4'd2, 4'd7: step_cls = CLS_LONG;
      4'd3, 4'd4, 4'd5, 4'd6: step_cls = CLS_ONE;
      default:                step_cls = CLS_SHORT;   // steps 8 to 11
    endcase
  endfunction

  // The class of band b held in a two-bit field of pc (band b at bits 2b + 1 : 2b).
  function automatic logic [1:0] cls_of(input logic [7:0] pc, input logic [1:0] b);
    case (b)
      2'd0:    cls_of = pc[1:0];
      2'd1:    cls_of = pc[3:2];
      2'd2:    cls_of = pc[5:4];
      default: cls_of = pc[7:6];
    endcase
  endfunction

  // ---- false-lock guard: only the one-period code counts as lock --------------------------------
  // Start check, with the line parked at the band's minimum delay: the step's class alone; under
  // the band override any class but CLS_OTHER.
  logic one_period, in_window, held, start_ok;
  logic [1:0] code_cls;
  logic [3:0] step_q, step_d;        // the present step of the search
  logic ovr_act_q, ovr_act_d;        // this search is the override band's alone
  assign one_period = (code == CODE_ONE_PERIOD);
  // The window check (header: VCTRL window): a lock counts only with both window bits low. The
  // start check (REL) does not read them: VRST has just pulled VCTRL above the window (HI high).
  assign in_window  = (win == 2'b00);
  assign held       = one_period && in_window;
  always_comb begin
    case (code)
      CODE_MIN_SHORT:  code_cls = CLS_SHORT;
      CODE_MIN_LONG:   code_cls = CLS_LONG;
      CODE_ONE_PERIOD: code_cls = CLS_ONE;
      default:         code_cls = CLS_OTHER;
    endcase
  end
  assign start_ok = ovr_act_q ? (code_cls != CLS_OTHER) : (code_cls == step_cls(step_q));

  // ---- register writes ----------------------------------------------------------------------------
  logic       wr_ctrl, wr_cmd, restart, clear_lost;
  assign wr_ctrl    = reg_we && (reg_addr == A_CTRL);
  assign wr_cmd     = reg_we && (reg_addr == A_CMD);
  assign restart    = wr_cmd && reg_wdata[0];
  assign clear_lost = wr_cmd && reg_wdata[1];

  logic       ovr_en_q, comp_q;
  logic [1:0] ovr_band_q;
  logic [2:0] trim0_q, trim1_q, trim2_q, trim3_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ovr_en_q   <= 1'b0;
      ovr_band_q <= 2'd0;
      comp_q     <= 1'b1;
      trim0_q    <= TRIM_RESET_B0;
      trim1_q    <= TRIM_RESET_B1;
      trim2_q    <= TRIM_RESET_B2;
      trim3_q    <= TRIM_RESET_B3;
    end else if (reg_we) begin
      if (wr_ctrl) begin
        ovr_en_q   <= reg_wdata[0];
        ovr_band_q <= reg_wdata[2:1];
        comp_q     <= reg_wdata[3];
      end
      if (reg_addr == A_TRIM0) trim0_q <= reg_wdata[2:0];
      if (reg_addr == A_TRIM1) trim1_q <= reg_wdata[2:0];
      if (reg_addr == A_TRIM2) trim2_q <= reg_wdata[2:0];
      if (reg_addr == A_TRIM3) trim3_q <= reg_wdata[2:0];
    end
  end

  // Bits of reg_wdata that no register holds.
  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[7:4];

  // ---- sequencer, band search, lock detector ------------------------------------------------------
  state_t     state, state_d;
  logic [8:0] timer, timer_d;        // cycles in the present state
  logic [8:0] hit_cnt, hit_d;        // cycles running with the one-period code
  logic [8:0] miss_cnt, miss_d;      // cycles running with any other code
  logic [1:0] band_q, band_d;
  logic [3:0] failed_q, failed_d;    // bands out of the present search (FLAGS[7:4])
  logic       locked_d, lost_d, fail_d;
  logic       band_fails;            // the present step ends without lock (this cycle's decision)
  logic       end_q;                 // band_fails of the cycle before: the step's end is carried out
  logic [1:0] first_band;

  assign first_band = ovr_en_q ? ovr_band_q : step_band(STEP_FIRST);

  // The class of each band's parked code as the band's first start check in this search read it.
  // A band is parked again only for the step of its class; a step whose band was read with
  // another class is passed over without a visit, so each band is started once at most.
  logic [3:0] seen_q, seen_d, seen_now;   // bands read in this search
  logic [7:0] pcls_q, pcls_d, pcls_now;   // their classes (cls_of)
  logic       check_now;                  // the start check's cycle (the last of REL)
  assign check_now = (state == S_REL) && (timer >= REL_CYC - 9'd1);

  always_comb begin
    seen_now = seen_q;
    pcls_now = pcls_q;
    if (check_now && !seen_q[band_q]) begin
      seen_now[band_q] = 1'b1;
      case (band_q)
        2'd0:    pcls_now[1:0] = code_cls;
        2'd1:    pcls_now[3:2] = code_cls;
        2'd2:    pcls_now[5:4] = code_cls;
        default: pcls_now[7:6] = code_cls;
      endcase
    end
  end

  // The next step: the first after the present one whose band is unread, or read with the step's
  // class (next_ok low: none is left). It reads the registered record (seen_q, pcls_q): it is used
  // in the cycle after a step ended (end_q), when the record holds that step's start check.
  logic [3:0] next_step;
  logic       next_ok;
  always_comb begin
    next_ok   = 1'b0;
    next_step = STEP_LAST;
    for (int i = 11; i >= 0; i--) begin
      if ((i[3:0] > step_q) && (!seen_q[step_band(i[3:0])] ||
                                (cls_of(pcls_q, step_band(i[3:0])) == step_cls(i[3:0])))) begin
        next_ok   = 1'b1;
        next_step = i[3:0];
      end
    end
  end

  always_comb begin
    state_d    = state;
    timer_d    = (timer == 9'h1FF) ? timer : timer + 9'd1;
    hit_d      = 9'd0;
    miss_d     = 9'd0;
    band_d     = band_q;
    failed_d   = failed_q;
    step_d     = step_q;
    seen_d     = seen_now;
    pcls_d     = pcls_now;
    ovr_act_d  = ovr_act_q;
    locked_d   = locked;
    lost_d     = lock_lost && !clear_lost;   // a loss of lock in the same cycle sets it again
    fail_d     = search_fail;
    band_fails = 1'b0;

    // A step that ended without lock in the cycle before (end_q, the pipeline stage after
    // band_fails; header: Timing). Its band is out of the search when it was started (TRACK),
    // when the step of its own class rejected it, when its code is of no step's class, or under
    // the band override. Then the next step, or FAIL when none is left (at once under the band
    // override). The state (REL or TRACK) holds for this one cycle.
    if (end_q) begin
      if (ovr_act_q || (cls_of(pcls_q, band_q) == step_cls(step_q)) ||
          (cls_of(pcls_q, band_q) == CLS_OTHER))
        failed_d[band_q] = 1'b1;
      timer_d = 9'd0;
      if (ovr_act_q || !next_ok) begin
        state_d = S_FAIL;
        fail_d  = 1'b1;
        if (!ovr_act_q) step_d = STEP_LAST;
      end else begin
        state_d = S_HOLD;
        step_d  = next_step;
        band_d  = step_band(next_step);
      end
    end else case (state)
      S_HOLD: begin
        if (timer >= HOLD_CYC - 9'd1) begin
          state_d = S_BAND;
          timer_d = 9'd0;
        end
      end
      S_BAND: begin
        if (timer >= BAND_CYC - 9'd1) begin
          state_d = S_REL;
          timer_d = 9'd0;
        end
      end
      S_REL: begin
        if (timer >= REL_CYC - 9'd1) begin
          timer_d = 9'd0;
          if (start_ok) state_d = S_TRACK;
          else          band_fails = 1'b1;
        end
      end
      S_TRACK: begin
        hit_d  = held ? hit_cnt + 9'd1 : 9'd0;
        miss_d = held ? 9'd0 : miss_cnt + 9'd1;
        if (held && (hit_cnt >= LOCK_CYC - 9'd1)) begin
          state_d  = S_LOCKED;
          timer_d  = 9'd0;
          locked_d = 1'b1;
          hit_d    = 9'd0;
          miss_d   = 9'd0;
        end else if ((!held && (miss_cnt >= SETTLE_CYC - 9'd1)) ||
                     (timer >= TRACK_CYC - 9'd1)) begin
          band_fails = 1'b1;
        end
      end
      S_LOCKED: begin
        miss_d = held ? 9'd0 : miss_cnt + 9'd1;
        if (!held && (miss_cnt >= LOSS_CYC - 9'd1)) begin
          state_d  = S_HOLD;
          timer_d  = 9'd0;
          miss_d   = 9'd0;
          locked_d = 1'b0;
          lost_d   = 1'b1;
          band_d   = first_band;
          failed_d = 4'b0000;
          step_d   = STEP_FIRST;
          seen_d   = 4'b0000;
          pcls_d   = 8'h00;
          ovr_act_d = ovr_en_q;
        end
      end
      S_FAIL: begin
        timer_d = 9'd0;
      end
      default: begin
        state_d = S_HOLD;
        timer_d = 9'd0;
        band_d  = first_band;
      end
    endcase

    // A step that ends without lock: carried out in the next cycle (end_q, above).
    if (band_fails) begin
      timer_d = 9'd0;
      hit_d   = 9'd0;
      miss_d  = 9'd0;
    end

    if (restart) begin
      state_d  = S_HOLD;
      timer_d  = 9'd0;
      hit_d    = 9'd0;
      miss_d   = 9'd0;
      band_d   = first_band;
      failed_d = 4'b0000;
      step_d   = STEP_FIRST;
      seen_d   = 4'b0000;
      pcls_d   = 8'h00;
      ovr_act_d = ovr_en_q;
      locked_d = 1'b0;
      fail_d   = 1'b0;
    end
  end

  // The band output takes the band to try when the BAND state begins; during HOLD it keeps the
  // band last tried (VRST holds the line at its minimum delay in any band).
  logic [1:0] band_out_d;
  assign band_out_d = (state_d == S_HOLD) ? band : band_d;

  // cp_trim follows the band output one clk cycle later (header: Timing, the pipeline stage on
  // cp_trim): the trim mux reads the band flip-flops, not the next-band logic.
  logic [2:0] trim_d;
  always_comb begin
    case (band)
      2'd0:    trim_d = trim0_q;
      2'd1:    trim_d = trim1_q;
      2'd2:    trim_d = trim2_q;
      default: trim_d = trim3_q;
    endcase
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state       <= S_HOLD;
      timer       <= 9'd0;
      end_q       <= 1'b0;
      hit_cnt     <= 9'd0;
      miss_cnt    <= 9'd0;
      band_q      <= 2'd3;             // step_band(STEP_FIRST)
      failed_q    <= 4'b0000;
      step_q      <= STEP_FIRST;
      seen_q      <= 4'b0000;
      pcls_q      <= 8'h00;
      ovr_act_q   <= 1'b0;
      locked      <= 1'b0;
      lock_lost   <= 1'b0;
      search_fail <= 1'b0;
      band        <= 2'd0;
      cp_trim     <= TRIM_RESET_B0;
      cp_comp     <= 1'b1;
      vctrl_rst   <= 1'b1;
      pfd_en      <= 1'b0;
    end else begin
      state       <= state_d;
      timer       <= timer_d;
      end_q       <= band_fails && !restart;
      hit_cnt     <= hit_d;
      miss_cnt    <= miss_d;
      band_q      <= band_d;
      failed_q    <= failed_d;
      step_q      <= step_d;
      seen_q      <= seen_d;
      pcls_q      <= pcls_d;
      ovr_act_q   <= ovr_act_d;
      locked      <= locked_d;
      lock_lost   <= lost_d;
      search_fail <= fail_d;
      band        <= band_out_d;
      cp_trim     <= trim_d;
      cp_comp     <= comp_q;
      vctrl_rst   <= (state_d == S_HOLD) || (state_d == S_BAND) || (state_d == S_FAIL);
      pfd_en      <= (state_d == S_TRACK) || (state_d == S_LOCKED);
    end
  end

  // ---- register reads (registered) ------------------------------------------------------------------
  logic [7:0] rdata_d;
  always_comb begin
    case (reg_addr)
      A_CTRL:   rdata_d = {4'b0000, comp_q, ovr_band_q, ovr_en_q};
      A_TRIM0:  rdata_d = {5'b00000, trim0_q};
      A_TRIM1:  rdata_d = {5'b00000, trim1_q};
      A_TRIM2:  rdata_d = {5'b00000, trim2_q};
      A_TRIM3:  rdata_d = {5'b00000, trim3_q};
      A_STATUS: rdata_d = {search_fail, lock_lost, locked, band, state};
      A_FLAGS:  rdata_d = {failed_q, code};
      A_SEARCH: rdata_d = {4'b0000, win, ovr_act_q, (step_q >= STEP_PASS2)};
      default:  rdata_d = 8'h00;
    endcase
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) reg_rdata <= 8'h00;
    else             reg_rdata <= rdata_d;
  end

endmodule
