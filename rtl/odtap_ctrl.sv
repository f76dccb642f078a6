// odtap_ctrl: the control logic of odtap (start-up sequencer, band search, false-lock guard,
// per-band pump trim, lock detector, register block).
//
// Clock and reset
//   ref   REF, the reference (150 to 200 MHz). SystemVerilog reserves the word `ref`, so the port
//         is the escaped name \ref (its name is "ref": the netlist's port, the testbenches' handle
//         and the flow's SDC say ref).
//   clk   the logic's clock, REF divided by two (75 to 100 MHz) inside: a toggle flip-flop on
//         REF's rising edge whose output clocks every flip-flop of the REF / 2 domain. One clk
//         cycle is two reference cycles; every count of the sequencer is in clk cycles.
//   pclk  the host's register clock (Host clock, below), unrelated to REF.
//   rst_n asynchronous, active low. It serves every domain, and each releases it synchronously
//         through a reset synchroniser of its own (two flip-flops, asserted at once):
//           ref_rst_n   on REF: released on the second REF edge after rst_n rises; it resets the
//                       divider, so clk is low while it is low and rises at the next REF edge
//                       after its release (REF edge 3 after rst_n rises) and at every second one
//                       after. rst_n itself reaches no flip-flop but the reset synchronisers'
//                       (REF's, pclk's and rst_keep_n's), so a release of rst_n at any time of
//                       a REF period gives the divider a clean start, at worst one REF cycle
//                       late (the first flip-flop missing an edge), never a short clk pulse:
//                       the logic bench's case divider_reset_sweep (rst_n released at 23 times
//                       across one REF period, Icarus, which has no metastability) shows clk's
//                       first rise at the third REF edge after the release at all 23, every
//                       high and low phase of clk one REF period long, and rst_keep_n and
//                       rst_sync_n released at clk's second and fourth edges. The divider's own recovery and removal at
//                       ref_rst_n's release are timed by the flow (REF to REF).
//           rst_keep_n  rst_n on clk (released on clk's second edge): the registers kept
//                       through a loss of reference (the host's registers' copies, the command
//                       counts, the read snapshot, the heartbeat, lock_lost).
//           rst_sync_n  rst_keep_n, or the watchdog's ref_dead (Loss of reference), on clk
//                       (released on the second clk edge after both have gone, clk's fourth
//                       edge from reset): the sequencer and every output to the core.
//           prst_n      on pclk (released on the second pclk edge): the host's registers, the
//                       watchdog and reg_rdata.
//         Every output comes from a flip-flop with a reset value, so no output is unknown while
//         or after reset (the reset test, tests/logic/reset_tb.sv).
//   The flow describes REF (5 ns) on the port ref, clk as a clock generated from it (divide by
//   two) on the output of the buffer clkdiv_buf that the flow inserts after the divider register
//   (flow/post_synth.tcl; the tree builder crashes on a generated clock that sits on a divider
//   flip-flop's own output), and PCLK (5 ns, the fastest host clock) on pclk, unrelated to both.
//
// Ports ("odtap: blocks and ports"; one entry a port, which the datasheet's port table copies)
//   ref          REF, the reference, 150 to 200 MHz; REF / 2 inside is the logic's clock
//   rst_n        asynchronous reset, active low; each clock domain releases it synchronously
//                through its own synchroniser (Clock and reset)
//   pclk         the host's register clock, unrelated to REF, 25 to 200 MHz: the register port
//                and the watchdog run on it (Host clock)
//   reg_we       register write enable, taken on a rising edge of pclk (the port is registered
//                first: the register takes the write at the next pclk edge)
//   reg_addr     register address (Register map), for writes and for reads, on pclk
//   reg_wdata    data written, taken with reg_we on pclk
//   reg_rdata    the register at reg_addr, registered on pclk (the address of the pclk cycle
//                before); STATUS, FLAGS and SEARCH are one cycle's snapshot of the REF / 2 domain
//   samp         odtap_tapsamp's Q3:0 (taps P7 P5 P3 P1 sampled on P0's rising edge),
//                resynchronised here with two flip-flops
//   vwin         odtap_vwin's {HI, LO} (vwin[1] = HI: VCTRL over the window's top; vwin[0] =
//                LO: under its bottom), resynchronised here with two flip-flops (VCTRL window)
//   band         the band to try or held, to odtap_core's B1:B0 (REF / 2 domain)
//   cp_trim      the pump's trim code, to TRIM2:0: the trim register of the band on band, one
//                cycle later (Timing)
//   cp_comp      to COMP: 1 the compensated pump, 0 the fallback (CTRL[3])
//   vctrl_rst    to VRST: 1 pulls VCTRL to the minimum-delay end (states HOLD, BAND and FAIL,
//                and while REF is lost)
//   pfd_en       to PFDEN: 1 enables the detector (states TRACK and LOCKED); odtap_pfd retimes it
//                on P0's rising edge
//   locked       1 while the line holds one period with VCTRL inside the window (state LOCKED);
//                falls at once when REF is lost (Loss of reference)
//   lock_lost    sticky: a loss of lock (the code away from one period or a window bit high for
//                LOSS_CYC cycles while locked); cleared by CMD[1]
//   search_fail  the band search found no band that locks (state FAIL), until a restart
//   ref_lost     sticky: no heartbeat of the REF / 2 domain for WD_CYC pclk cycles (Loss of
//                reference); held while REF is lost, cleared by CMD[2] once it is back; also
//                SEARCH[4]
//
// PFDEN's release
//   PFDEN's release needs no timing window: odtap_pfd retimes EN on an edge from the line itself,
//   P0's rising edge (odtap_pfd's header, Enable), so the detector's first edge is P8's (DN first, the start-up's condition) whatever
//   the delay from REF through this logic to EN and whatever the band. pfd_en is timed by the
//   flow as an ordinary output of clk. The model (odtap/model.py) starts the detector with P8's
//   edge, as the retimed detector does.
//
// Host clock (pclk; the register block lives in its domain)
//   The host's registers CTRL, TRIM0..3 and CMD are flip-flops on pclk, written there one pclk
//   cycle after the port's edge (the write port is registered first, so that the input pins reach
//   flip-flops alone). The crossings, the only paths that the flow's SDC cuts (those between
//   pclk and clk each held to one host period):
//     pclk -> clk   cfg_p (CTRL, TRIM0..3) into cfg_meta; the command counts p_rq and p_cq into
//                   rq_meta and cq_meta; the acknowledge p_ack into ack_meta; ref_dead into the
//                   asynchronous clears of rst_meta and rst_sync_n (asserted at once, released
//                   through those two flip-flops on clk)
//     clk -> pclk   the heartbeat hb into hb_meta; snap_tog into tog_meta; snap into p_snap, with
//                   no synchroniser of its own: held still by the handshake from its toggle until
//                   the acknowledge, and taken only once the toggle has passed two flip-flops
//     rst_n         into the asynchronous clears of the three reset synchronisers alone (REF's,
//                   clk's rst_keep_n and pclk's; Clock and reset)
//     samp, vwin    asynchronous inputs, into samp_meta and vwin_meta (two flip-flops on clk)
//   What each carries:
//     CTRL, TRIM0..3  quasi-static bits: two flip-flops each on clk, then each register's field
//                     is taken (cfg_q) only after its synchronised bits held one value for two clk
//                     cycles running, so a write caught with some bits new and some old is never
//                     used. A write reaches cfg_q at the fourth clk edge after the pclk edge that
//                     writes the register (one pclk cycle after the port's edge), 3 to 4 clk
//                     cycles after it; it lands when its register is not written again for four
//                     clk cycles (53 ns at 150 MHz), else the later value may pass it over.
//     CMD             each restart and each clear-lost written counts up a four-bit gray-coded
//                     counter on pclk (one bit changes at a time); the count crosses through two
//                     flip-flops, and the REF / 2 domain serves one command a clk cycle while its
//                     own count lags, so every command written acts once, bursts on consecutive
//                     pclk cycles included (up to 15 in flight). clear ref_lost acts on pclk.
//     STATUS, FLAGS, SEARCH  a handshake snapshot: the REF / 2 domain copies its registered view
//                     of the three (one clk cycle's, 20 bits) when the host's side has taken the
//                     copy before, and toggles snap_tog; the host's side takes the copy when the
//                     toggle has passed its two flip-flops, and toggles its acknowledge back.
//                     The copy stands still from its toggle until it is acknowledged, so a read is
//                     always one cycle's state, never a mix of two. Its age: the toggle takes up to
//                     3 pclk edges to the host's side, the acknowledge 3 clk edges back and the
//                     next toggle 3 pclk edges again, so the host's copy is a view that stopped
//                     being the domain's own 3 clk + 6 pclk cycles ago at most (the view is itself
//                     the cycle before's state, and reg_rdata one pclk cycle more): 4 clk + 7 pclk
//                     cycles at most from the state to the read, 106 ns with REF at 150 MHz and
//                     pclk at 133 MHz, 193 ns with pclk at 50 MHz. The cases host_reads_50 / _133
//                     check the host's copy against 3 clk + 6 pclk at every pclk edge.
//   The logic bench's cases host_writes_50 / _133 (writes alone and in bursts, restarts alone and
//   in bursts of two and three, then the five registers round robin on consecutive pclk cycles,
//   each register held five pclk cycles: 3.76 clk cycles at 133 MHz with REF at 5 ns, under the
//   four above but over the two that the simulation, which has no metastability, needs; a copy
//   that waited for the whole bus to stand still fails it) and host_reads_50 / _133 (reads
//   through 24 searches to lock, each after a restart and a CTRL write from the same port, at a
//   reference where a band is rejected first) run pclk at 19.870 and 7.519 ns against REF at 5
//   ns, so pclk's edges drift across REF's (by 0.13 and 2.52 ns a pclk cycle).
//
// Loss of reference (the watchdog, pclk domain)
//   The heartbeat hb, the top bit of a four-bit counter on clk (reset by rst_keep_n only), toggles
//   every 8 clk cycles (16 REF cycles: 107 ns at 150 MHz, the slowest reference). The watchdog
//   passes it through two flip-flops on pclk and counts pclk cycles since its last edge; at
//   WD_CYC = 128 it sets ref_dead and the sticky ref_lost (held set while ref_dead is high: a
//   CMD[2] clear written while REF is still lost is ignored). ref_dead asserts rst_sync_n at once:
//   locked falls, the line is parked (vctrl_rst 1, pfd_en 0), and STATUS reads locked 0 (the
//   snapshot stands still while REF is lost). When REF returns, the second heartbeat edge clears
//   ref_dead (REF / 2 has then run 8 cycles at least, so the host's registers have crossed
//   again), rst_sync_n releases two clk edges later, and its first cycle starts a search as a
//   restart does (start_q, with the band override as CTRL holds it). lock_lost and ref_lost keep
//   their state. The count: at the fastest host clock (200 MHz, 5 ns) the heartbeat's 107 ns are
//   21.3 pclk cycles, 24 with the synchroniser and the edge detector; WD_CYC is 5.3 times that.
//   At the slowest host clock the heartbeat must be sampled on both levels: pclk at 25 MHz or
//   faster (80 ns levels at 200 MHz, sampled twice). ref_lost rises 128 pclk cycles after the
//   watchdog saw the heartbeat's last edge, 130 to 131 after that edge itself (the synchroniser
//   and the edge detector take 2 to 3), which came up to one heartbeat interval (16 REF cycles)
//   before REF stopped: from REF's stop, 2.49 to 2.62 us with pclk at 50 MHz and 0.87 to 0.99 us
//   at 133 MHz (REF at 150 MHz). The logic bench's cases
//   ref_loss_50 and ref_loss_133 stop REF while locked and start it again (REF at 5 ns in the
//   simulation; `make logic` at 6dc84cb): ref_lost rose 130.0 and 130.1 pclk cycles after the
//   heartbeat's last edge (2533 and 928 ns after REF stopped, with pclk at 19.870 and 7.519 ns),
//   locked fell in that pclk cycle, STATUS read 0x1c and SEARCH 0x10, a clear written with REF
//   stopped left ref_lost set; after REF's return ref_dead held the domain 16 and 13 clk cycles
//   (two heartbeat edges), the search ran HOLD, BAND, REL, TRACK, LOCKED and locked 87 and 84
//   clk cycles after REF's return, and ref_lost stayed set until a CMD[2] write.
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
//              one cycle after the REF / 2 domain's copy of a TRIM register (cfg_q) takes a
//              write (Host clock).
//   Lock from reset: a band parked and rejected by the start check costs 25 cycles (16 + 4 + 4, and
//   1 for the step's end), a step passed over for its band's recorded code none, a band started and
//   failed 153 (24 + 128 + 1), the band that locks 24 + slew + 32. Typical, k bands parked before
//   the one that locks (on the cases of 3e78275 from 150 to 200 MHz k is 0 to 4, but 6 at ss_cold
//   from 190 MHz, two of them bands started that fail; Search order): 5 + 25 k + 56 cycles plus the
//   slew to the one-period code, and 128 more for each band started that fails (the two reset
//   synchronisers on clk take 4 cycles, and the first cycle after them starts the search as a
//   restart does: 3 cycles more than the 2 + 25 k + 56 before the host's clock came in, and two REF
//   cycles more for the divider's reset synchroniser on REF). The logic bench's lock cases (`make
//   logic` at 6dc84cb, the RTL closed around the model on each corner's measured Blocks) count clk
//   cycles from the REF / 2 domain's release (rst_sync_n, the fourth clk edge) to locked's rise, 4
//   fewer than the count above; lock_150 / lock_175 / lock_200: tt 66 / 69 / 94 (bands 11, 11,
//   10), ss_hot 94 / 117 / 181 (10, 01, 01), ff_cold 164 / 164 / 65 (11, 11, 11), ss_cold 115 /
//   170 / 472 (01, 01, 00), ff_hot 165 / 66 / 66 (11, 11, 11): 0.65 to 4.72 us. (tt at 150 MHz:
//   66 + 4 = 5 + 56 and a slew of 9 cycles; ss_cold at 200 MHz: 472 + 4 = 5 + 6 x 25 + 2 x 128 +
//   56 and a slew of 9.)
//   Worst (each band parked twice at most and started once at most), eight parkings, three bands
//   started and failed: 5 + 4 x 25 + 3 x 153 + 56 = 620 cycles plus the slew (8.3 us at 150 MHz).
//   A band whose code keeps moving is cut at TRACK_CYC instead of SETTLE_CYC and costs up to 24 +
//   255 + 1 = 280; three such bands in one search would take the lock past the specification's
//   10 us (5 + 4 x 25 + 3 x 280 + 56 = 1001 cycles, 13.3 us at 150 MHz). On the cases of 3e78275 the order starts no band that
//   fails from 150 to 200 MHz but at ss_cold from 190 MHz, two (Search order).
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
//                         of a search (reset, restart, loss of lock, REF's return).
//   0x1 TRIM0   rw  TRIM_RESET_B0  [2:0] pump trim code for band 00; [7:3] read 0
//   0x2 TRIM1   rw  TRIM_RESET_B1  [2:0] band 01
//   0x3 TRIM2   rw  TRIM_RESET_B2  [2:0] band 10
//   0x4 TRIM3   rw  TRIM_RESET_B3  [2:0] band 11
//   0x5 CMD     w   0x00  [0] write 1: restart the search; [1] write 1: clear lock_lost (a loss
//                         of lock in the same cycle sets it again); [2] write 1: clear ref_lost
//                         (ignored while REF is still lost; the watchdog running out in the same
//                         pclk cycle sets it again); reads 0
//   0x6 STATUS  r   0x00  [2:0] state; [4:3] current band; [5] locked (0 while REF is lost);
//                         [6] lock_lost; [7] search_fail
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
//                         [4] ref_lost (the port; Loss of reference). [7:5] read 0.
//   0x9..0xF    r   0x00  unused
//   Writes to read-only or unused addresses are ignored. Every register is written and read on
//   pclk (Host clock): CTRL and TRIM0..3 read back the host's own registers at once; STATUS, FLAGS
//   and SEARCH[3:0] read the REF / 2 domain's latest snapshot, SEARCH[4] the port ref_lost.
//
// cp_trim is the trim register of the band on the band output, one cycle later (Timing);
// cp_comp is CTRL[3].

module odtap_ctrl (
    input  logic       \ref ,           // REF (SystemVerilog reserves `ref`: an escaped name)
    input  logic       rst_n,
    input  logic       pclk,            // the host's register clock, unrelated to REF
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
    output logic       search_fail,
    output logic       ref_lost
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

  // ---- counts of the host's domain (header: Loss of reference) -----------------------------------
  localparam int         HB_BITS = 4;       // the heartbeat toggles every 2^HB_BITS clk cycles
  localparam logic [7:0] WD_CYC  = 8'd128;  // pclk cycles without a heartbeat edge: REF is lost

  // ---- the REF domain: its reset synchroniser, and REF / 2 (header: Clock and reset) -------------
  // rst_n asserts ref_rst_n at once and releases it on the second rising edge of REF after it
  // rises (two flip-flops on REF).
  logic ref_rst_meta, ref_rst_n;
  always_ff @(posedge \ref or negedge rst_n) begin
    if (!rst_n) begin
      ref_rst_meta <= 1'b0;
      ref_rst_n    <= 1'b0;
    end else begin
      ref_rst_meta <= 1'b1;
      ref_rst_n    <= ref_rst_meta;
    end
  end

  // REF / 2: a toggle flip-flop on REF's rising edge, reset by ref_rst_n: clk is low while
  // ref_rst_n is low and rises at the first rising edge of REF after ref_rst_n rises, then at
  // every second one.
  logic clk;
  always_ff @(posedge \ref or negedge ref_rst_n) begin
    if (!ref_rst_n) clk <= 1'b0;
    else            clk <= ~clk;
  end

  // ---- the host's domain: its reset synchroniser (two flip-flops on pclk) ------------------------
  logic prst_meta, prst_n;
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      prst_meta <= 1'b0;
      prst_n    <= 1'b0;
    end else begin
      prst_meta <= 1'b1;
      prst_n    <= prst_meta;
    end
  end

  // ---- the REF / 2 domain's resets (header: Clock and reset) -------------------------------------
  // rst_keep_n: rst_n through two flip-flops on clk (asserted at once, released on the second clk
  // edge, which comes after ref_rst_n's release has started the divider), for the registers that
  // keep their state through a loss of reference (the host's registers' copies, the command
  // counts, the snapshot, the heartbeat, lock_lost). Its clears take rst_n itself, not ref_rst_n:
  // a clear launched by REF into a flip-flop on clk would be checked against clk's edge that the
  // divider and the tree make late (a removal check that hold buffers on the reset would have to
  // meet).
  logic keep_meta, rst_keep_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      keep_meta  <= 1'b0;
      rst_keep_n <= 1'b0;
    end else begin
      keep_meta  <= 1'b1;
      rst_keep_n <= keep_meta;
    end
  end

  // rst_sync_n: rst_keep_n, or the watchdog's ref_dead (Loss of reference), asserted at once by
  // either and released on the second clk edge after both have gone; it resets the sequencer and
  // every output but lock_lost.
  logic ref_dead;                     // pclk domain (watchdog, below)
  logic clk_arst_n;
  assign clk_arst_n = rst_keep_n & ~ref_dead;
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge clk_arst_n) begin
    if (!clk_arst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // ---- heartbeat: a toggle of the REF / 2 domain that the watchdog watches ------------------------
  // Reset by rst_keep_n, so it runs whenever REF does (the rest of the domain is held in reset
  // while ref_dead is high).
  logic [HB_BITS-1:0] hb_cnt;
  always_ff @(posedge clk or negedge rst_keep_n) begin
    if (!rst_keep_n) hb_cnt <= '0;
    else            hb_cnt <= hb_cnt + 1'b1;
  end
  logic hb;
  assign hb = hb_cnt[HB_BITS-1];

  // ---- gray-code counters (CMD's commands cross as counts) -----------------------------------------
  function automatic logic [3:0] gray_inc(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    b[2] = b[3] ^ g[2];
    b[1] = b[2] ^ g[1];
    b[0] = b[1] ^ g[0];
    b = b + 4'd1;
    gray_inc = b ^ (b >> 1);
  endfunction

  // ---- the host's registers (pclk domain; header: Register map, Host clock) -----------------------
  logic       p_ovr_en, p_comp;
  logic [1:0] p_ovr_band;
  logic [2:0] p_trim0, p_trim1, p_trim2, p_trim3;
  logic [3:0] p_rq, p_cq;             // restart and clear-lost requests (gray counts)
  // The write port is registered first (p_we, p_addr, p_wdata: the input pins reach flip-flops
  // alone), and the registers take the write one pclk cycle later.
  logic       p_we;
  logic [3:0] p_addr;
  logic [2:0] p_wdata;
  logic       p_wcomp;                // reg_wdata[3], CTRL's COMP
  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) begin
      p_we    <= 1'b0;
      p_addr  <= 4'd0;
      p_wdata <= 3'd0;
      p_wcomp <= 1'b0;
    end else begin
      p_we    <= reg_we;
      p_addr  <= reg_addr;
      p_wdata <= reg_wdata[2:0];
      p_wcomp <= reg_wdata[3];
    end
  end
  logic       p_wr_cmd;
  assign p_wr_cmd = p_we && (p_addr == A_CMD);
  logic       p_wd_fire;              // the watchdog's count ran out this cycle (below)

  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) begin
      p_ovr_en   <= 1'b0;
      p_ovr_band <= 2'd0;
      p_comp     <= 1'b1;
      p_trim0    <= TRIM_RESET_B0;
      p_trim1    <= TRIM_RESET_B1;
      p_trim2    <= TRIM_RESET_B2;
      p_trim3    <= TRIM_RESET_B3;
      p_rq       <= 4'd0;
      p_cq       <= 4'd0;
      ref_lost   <= 1'b0;
    end else begin
      if (p_we && (p_addr == A_CTRL)) begin
        p_ovr_en   <= p_wdata[0];
        p_ovr_band <= p_wdata[2:1];
        p_comp     <= p_wcomp;
      end
      if (p_we && (p_addr == A_TRIM0)) p_trim0 <= p_wdata[2:0];
      if (p_we && (p_addr == A_TRIM1)) p_trim1 <= p_wdata[2:0];
      if (p_we && (p_addr == A_TRIM2)) p_trim2 <= p_wdata[2:0];
      if (p_we && (p_addr == A_TRIM3)) p_trim3 <= p_wdata[2:0];
      if (p_wr_cmd && p_wdata[0]) p_rq <= gray_inc(p_rq);
      if (p_wr_cmd && p_wdata[1]) p_cq <= gray_inc(p_cq);
      // sticky, and held set while REF is lost (ref_dead): a clear acts once REF is back, and a
      // clear in the same cycle as the watchdog's count running out leaves it set
      if (p_wd_fire || ref_dead)       ref_lost <= 1'b1;
      else if (p_wr_cmd && p_wdata[2]) ref_lost <= 1'b0;
    end
  end

  // Bits of reg_wdata that no register holds.
  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[7:4];

  // ---- watchdog (pclk domain; header: Loss of reference) -------------------------------------------
  // The heartbeat through two flip-flops, then an edge detector; WD_CYC pclk cycles without an edge
  // set ref_dead (and the sticky ref_lost). Once REF is back, the second edge clears ref_dead: by
  // then REF / 2 has run 2^(HB_BITS-1) cycles at least, so the host's registers have crossed again.
  logic hb_meta, hb_s, hb_prev, hb_once;
  logic [7:0] wd_cnt;
  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) begin
      hb_meta  <= 1'b0;
      hb_s     <= 1'b0;
      hb_prev  <= 1'b0;
      hb_once  <= 1'b0;
      wd_cnt   <= 8'd0;
      ref_dead <= 1'b0;
    end else begin
      hb_meta <= hb;
      hb_s    <= hb_meta;
      hb_prev <= hb_s;
      if (hb_s != hb_prev) begin
        wd_cnt  <= 8'd0;
        hb_once <= ref_dead && !hb_once;
        if (hb_once) ref_dead <= 1'b0;
      end else if (wd_cnt != WD_CYC) begin
        wd_cnt <= wd_cnt + 8'd1;
      end
      if (p_wd_fire) begin
        ref_dead <= 1'b1;
        hb_once  <= 1'b0;
      end
    end
  end
  assign p_wd_fire = (hb_s == hb_prev) && (wd_cnt == WD_CYC - 8'd1);

  // ---- the host's registers into the REF / 2 domain ----------------------------------------------
  // CTRL and TRIM0..3 (quasi-static bits): two flip-flops each (cfg_meta, cfg_s), then each
  // register's field is taken (cfg_q) only when its synchronised bits have held one value two cycles
  // running, so that a write caught with some bits new and some old is never used. A write lands
  // when its register is not written again for four clk cycles (53 ns at 150 MHz); a value
  // overwritten sooner may be passed over for the one after it. These are reset by rst_keep_n: they
  // follow the host's registers through a loss of reference.
  logic [15:0] cfg_p, cfg_meta, cfg_s, cfg_prev, cfg_q;
  assign cfg_p = {p_comp, p_ovr_band, p_ovr_en, p_trim3, p_trim2, p_trim1, p_trim0};
  localparam logic [15:0] CFG_RESET = {1'b1, 2'd0, 1'b0, TRIM_RESET_B3, TRIM_RESET_B2,
                                       TRIM_RESET_B1, TRIM_RESET_B0};
  always_ff @(posedge clk or negedge rst_keep_n) begin
    if (!rst_keep_n) begin
      cfg_meta <= CFG_RESET;
      cfg_s    <= CFG_RESET;
      cfg_prev <= CFG_RESET;
      cfg_q    <= CFG_RESET;
    end else begin
      cfg_meta <= cfg_p;
      cfg_s    <= cfg_meta;
      cfg_prev <= cfg_s;
      if (cfg_s[15:12] == cfg_prev[15:12]) cfg_q[15:12] <= cfg_s[15:12];   // CTRL
      if (cfg_s[11:9] == cfg_prev[11:9])   cfg_q[11:9]  <= cfg_s[11:9];    // TRIM3
      if (cfg_s[8:6] == cfg_prev[8:6])     cfg_q[8:6]   <= cfg_s[8:6];     // TRIM2
      if (cfg_s[5:3] == cfg_prev[5:3])     cfg_q[5:3]   <= cfg_s[5:3];     // TRIM1
      if (cfg_s[2:0] == cfg_prev[2:0])     cfg_q[2:0]   <= cfg_s[2:0];     // TRIM0
    end
  end

  // CMD's restart and clear-lost: each write counts up a gray-coded counter in the host's domain;
  // the counter crosses through two flip-flops (one bit changes at a time), and the REF / 2 domain
  // serves one command a cycle while its own count lags (c_rq, c_cq), so each write acts once.
  logic [3:0] rq_meta, rq_s, c_rq, cq_meta, cq_s, c_cq;
  always_ff @(posedge clk or negedge rst_keep_n) begin
    if (!rst_keep_n) begin
      rq_meta <= 4'd0;
      rq_s    <= 4'd0;
      c_rq    <= 4'd0;
      cq_meta <= 4'd0;
      cq_s    <= 4'd0;
      c_cq    <= 4'd0;
    end else begin
      rq_meta <= p_rq;
      rq_s    <= rq_meta;
      cq_meta <= p_cq;
      cq_s    <= cq_meta;
      if (rq_s != c_rq) c_rq <= gray_inc(c_rq);
      if (cq_s != c_cq) c_cq <= gray_inc(c_cq);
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

  // ---- the registers as the REF / 2 domain uses them ----------------------------------------------
  // restart and clear_lost: one cycle for each command that the host wrote (above). start_q: the
  // first cycle after the domain's reset is released starts a search as a restart does, with the
  // band override as CTRL holds it (header: Loss of reference).
  logic       restart, clear_lost, start_q;
  assign restart    = (rq_s != c_rq) || start_q;
  assign clear_lost = (cq_s != c_cq);

  logic       ovr_en_q, comp_q;
  logic [1:0] ovr_band_q;
  logic [2:0] trim0_q, trim1_q, trim2_q, trim3_q;
  assign {comp_q, ovr_band_q, ovr_en_q, trim3_q, trim2_q, trim1_q, trim0_q} = cfg_q;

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
      search_fail <= 1'b0;
      start_q     <= 1'b1;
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
      search_fail <= fail_d;
      start_q     <= 1'b0;
      band        <= band_out_d;
      cp_trim     <= trim_d;
      cp_comp     <= comp_q;
      vctrl_rst   <= (state_d == S_HOLD) || (state_d == S_BAND) || (state_d == S_FAIL);
      pfd_en      <= (state_d == S_TRACK) || (state_d == S_LOCKED);
    end
  end

  // lock_lost: sticky through a loss of reference too, so it is reset by rst_keep_n. While the rest
  // of the domain is held in reset (state HOLD), lost_d is lock_lost itself, or 0 on a clear-lost
  // command.
  always_ff @(posedge clk or negedge rst_keep_n) begin
    if (!rst_keep_n) lock_lost <= 1'b0;
    else            lock_lost <= lost_d;
  end

  // ---- register reads ------------------------------------------------------------------------------
  // The REF / 2 domain's registers, registered each cycle (rd_*), then a handshake snapshot into the
  // host's domain: the REF / 2 domain copies rd_* into snap when the host's side has acknowledged
  // the copy before (ack_s equal to snap_tog) and toggles snap_tog; the host's side takes snap
  // (stable since that toggle) when the toggle reaches it through two flip-flops, and acknowledges
  // by toggling p_ack back. Every read shows one cycle's STATUS, FLAGS and SEARCH together.
  logic [7:0] rd_status, rd_flags;
  logic [3:0] rd_search;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      rd_status <= 8'h00;
      rd_flags  <= 8'h00;
      rd_search <= 4'h0;
    end else begin
      rd_status <= {search_fail, lock_lost, locked, band, state};
      rd_flags  <= {failed_q, code};
      rd_search <= {win, ovr_act_q, (step_q >= STEP_PASS2)};
    end
  end

  logic [19:0] snap;
  logic        snap_tog, ack_meta, ack_s;
  logic        p_ack;                  // pclk domain (below)
  always_ff @(posedge clk or negedge rst_keep_n) begin
    if (!rst_keep_n) begin
      snap     <= 20'h0;
      snap_tog <= 1'b0;
      ack_meta <= 1'b0;
      ack_s    <= 1'b0;
    end else begin
      ack_meta <= p_ack;
      ack_s    <= ack_meta;
      if (ack_s == snap_tog) begin
        snap     <= {rd_search, rd_flags, rd_status};
        snap_tog <= ~snap_tog;
      end
    end
  end

  logic        tog_meta, tog_s;
  logic [19:0] p_snap;
  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) begin
      tog_meta <= 1'b0;
      tog_s    <= 1'b0;
      p_ack    <= 1'b0;
      p_snap   <= 20'h0;
    end else begin
      tog_meta <= snap_tog;
      tog_s    <= tog_meta;
      if (tog_s != p_ack) begin
        p_snap <= snap;
        p_ack  <= tog_s;
      end
    end
  end

  // The read mux, registered on pclk (reg_rdata shows the address of the pclk cycle before).
  // STATUS's locked bit reads 0 while REF is lost (the snapshot then stands still).
  logic [7:0] rdata_d;
  always_comb begin
    case (reg_addr)
      A_CTRL:   rdata_d = {4'b0000, p_comp, p_ovr_band, p_ovr_en};
      A_TRIM0:  rdata_d = {5'b00000, p_trim0};
      A_TRIM1:  rdata_d = {5'b00000, p_trim1};
      A_TRIM2:  rdata_d = {5'b00000, p_trim2};
      A_TRIM3:  rdata_d = {5'b00000, p_trim3};
      A_STATUS: rdata_d = {p_snap[7:6], p_snap[5] & ~ref_dead, p_snap[4:0]};
      A_FLAGS:  rdata_d = p_snap[15:8];
      A_SEARCH: rdata_d = {3'b000, ref_lost, p_snap[19:16]};
      default:  rdata_d = 8'h00;
    endcase
  end

  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) reg_rdata <= 8'h00;
    else         reg_rdata <= rdata_d;
  end

endmodule
