# Logic: a lock outside the VCTRL window was taken, and the bandwidth rows counted it

Seen: the four tap samples cannot tell where VCTRL is. A line pinned at either end with its delay
inside the one-period window (0.8 T to 8 T / 7) shows 1100 and was taken as locked, and a band
started whose lock point lies outside the pump's window (0.50 to 1.20 V, odtap_cp's header) locked
there. The bandwidth rows (bw_min_mhz, bw_max_mhz) took every band's lock points inside
0.50-1.20 V, and the lowest lay at the window's ends: bandwidth_low missed at every corner,
1.20 / 1.25 / 0.97 MHz at tt / ss_hot / ff_cold (the CI run at cedcbec), at 0.507 to 0.530 V and
1.17 to 1.20 V.

Cause: nothing told the logic where VCTRL was, and nothing bounded the rows' set by what the loop
can hold; the window was a design constant, not a measured block.

Fix: odtap_vwin (the window detector, its own block) gives LO and HI. rtl/odtap_ctrl.sv takes
vwin[1:0] = {HI, LO} through two flip-flops and counts a lock only with both bits low: in TRACK
the one-period code with both bits low for LOCK_CYC cycles locks, and the one-period code with a
bit high counts as a miss (the band fails at SETTLE_CYC, as for a wrong code; under the band
override the search ends in search_fail); in LOCKED a bit high counts towards LOSS_CYC. The start
check does not read the bits (VRST has pulled VCTRL over the window: HI is high at every band's
start). The model (odtap/model.py) has the detector as two states with hysteresis from four
thresholds that the model bench measures on odtap_vwin alone (odtap/blocks.py vwin_deck, the
vwin bench's netlist and its ramp), and the rows take the lock points between LO's and HI's
falling thresholds (VCTRL comes down from VRST's level, so HI clears at its falling threshold and
LO sets at its falling threshold).

Runs (`MODEL_BENCH_JOBS=1 make model-cases MODEL_CASES_RUN=build/run-model-cases-vwin`, the model
bench at 6ac3da8 with MODEL_BENCH_ALL_CODES=1, blocks: schematic with the drawn line extracted;
the model):

| corner | held window (V) | bw_min_mhz | bw_max_mhz | least at | points held / excluded |
|---|---|---|---|---|---|
| tt | 0.5460-1.1407 | 1.715 | 3.806 | band 00, 0.550 V | 119 / 17 |
| ss_hot | 0.5481-1.1445 | 1.474 | 2.603 | band 00, 0.552 V | 77 / 32 |
| ff_cold | 0.5481-1.1438 | 1.732 | 4.378 | band 01, 0.551 V | 98 / 15 |

The logic bench (`signoff sim signoff/odtap.toml logic --out build/run-logic-vwin` at f074df9):
0 failures in 56 cases, among them the window's five at each corner (a band settling outside the
window rejected and the next locking, an override into one ending in search_fail, VCTRL drifting
out of the window while locked giving lock_lost and a relock, a line pinned at its longest or
held at its minimum delay inside the one-period window rejected).

A case it changed: the tracking time-out was a line pinned at its longest delay on the code's
boundary; with the window check that line (LO high) fails at SETTLE_CYC, so the case now wanders
a reference whose two periods both lock inside the window.

What remains: bandwidth_low still misses at ss_hot, 1.47 MHz at band 00's lock at 0.552 V, just
over LO's falling threshold (0.548 V there); on the same blocks band 00 reaches 1.50 MHz at
0.556 V, so LO's falling threshold lies about 8 mV too low at ss_hot (odtap_vwin's header aims
at about 0.56 V). odtap_core does not bring out WLO and WHI yet, and the detector's 100 to 150 ns
delay is not in the model.
