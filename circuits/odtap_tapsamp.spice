* odtap_tapsamp: four sense-amplifier flip-flops that sample taps of the line on CK's rising edge,
* for the logic's false-lock guard and lock detector
*
* Pins
*   VDD      inout  supply, 1.8 V
*   VSS      inout  ground
*   CK       in     sampling clock, the line's P0 in odtap_core; samples on its rising edge
*   D0..D3   in     data, the taps P1, P3, P5, P7 in odtap_core
*   Q0..Q3   out    full-swing levels, Qi = Di as it was at CK's last rising edge, held for the
*                   whole reference cycle until the next one; to the logic's samp[3:0] (clocked
*                   at REF/2, which synchronises them with two flip-flops)
*   Every input, CK included, enters through one tap-load inverter of the combiner's size
*   (nfet w=0.65 / pfet w=1.3, l=0.15), so every tap of the line sees the same gate load. The taps
*   that no sampler reads (P2, P4, P6, P8) carry one dummy each in odtap_core (its tap-sampler
*   dummies): on P2, P4 and P6 two inverters, a copy of a data input's first two stages (the
*   tap-load inverter driving one inverter of pfet 0.84 / nfet 0.42, l = 0.3, XEP/XEN's size,
*   whose output is open); on P8, the detector's FB input, a copy of the clock input (the
*   tap-load inverter driving an inverter of pfet 2.6 / nfet 1.3, l = 0.15, the clock driver
*   XCDP/XCDN's size), as P0 carries. The tapsamp bench's dummy (its sdummy, on P2 P4 P6 P8) is
*   three inverters instead: the tap-load inverter and both delay inverters of a data input, on
*   P8 too, so there it stands for a data input rather than the clock input that odtap_core
*   copies.
*
* Codes
*   Written Q3 Q2 Q1 Q0, Q3 the most significant bit. With D the line delay P0 -> P8 and a reference
*   of period T and 50 % duty, tap Pk at P0's rising edge is the reference as it was k*D/8 earlier,
*   so Q_i = 1 when (k_i D / 8) mod T lies in (T/2, T], k_i = 1, 3, 5, 7 for i = 0..3 (DLL-based
*   Fractional-N Frequency Synthesizers, 4.4.1: the in-lock-range detector samples the delay cells'
*   outputs on the reference's rising edges). Hence:
*     one-period lock, D = T:       Q0..Q3 = 0 0 1 1, code 1100 (12): P1 and P3 are still low
*                                   (their rising edges come T/8 and 3T/8 after CK), P5 and P7
*                                   still high. 1100 holds for 0.8 T < D < 8T/7, the lock range.
*     two-period lock, D = 2T:      0 1 0 1, code 1010 (10).
*     minimum delay, T/2 < D < 0.8 T (VRST at start-up): 0000 (D < 4T/7) or 1000 (8): Q3 rises at
*                                   D = 4T/7; the delay must grow (Operation Range and False
*                                   Locking, 2.3.4.3 of the same thesis: a line that starts under
*                                   T/2 locks to zero delay, over 1.5 T to a harmonic). A minimum
*                                   over 0.8 T reads 1100, which is then no false lock.
*     line stuck at its maximum (band 11 with VCTRL at VSS, D = 1.9 T to 3.25 T by corner):
*                                   1010 for 12T/7 < D < 16T/7 (ff_cold), 0110 (6) for
*                                   2.4 T < D < 2.67 T (tt), 1000 (8) for 3.2 T < D < 3.43 T
*                                   (ss_hot); never 1100 between 8T/7 and 20T/7 = 2.86 T.
*                                   1100 comes back for 2.86 T < D < 3.2 T, where D = 3T (a
*                                   three-period harmonic lock) lies: the taps then take the
*                                   same halves of a period as at D = T.
*
* Topology (one odtap_tapsamp_ff per input, one clock driver for the four)
*   Clock: tap-load inverter (CKB), then one inverter (CKI, in phase with CK) for the four latches.
*   Data: tap-load inverter (DI), two delay inverters (DA, then DB = not D), a small inverter
*     (DT = D): the latch's two inputs are complementary full-swing levels, the latch's kickback
*     lands on DB and DT, not on the tap, and the delay matches the clock path and the latch's
*     own decision time, so the sample is taken at CK's edge, where the model takes it.
*   StrongARM latch: CKI low precharges SB, RB, N1, N2 to VDD; CKI rising turns on the tail MT,
*     and the input pair M1 (DT) / M2 (DB) pulls N1 or N2 down; the cross-coupled pairs M3/M4
*     (nfet) and M5/M6 (pfet) regenerate, so SB falls for D = 1 and RB for D = 0. MS, an always-on
*     nfet between N1 and N2, keeps the off side's node from floating at VDD while CKI is high, so
*     both halves of the latch discharge together and regenerate from a common level; near the
*     flip point this settles the latch much sooner (hand run below).
*   NAND SR latch (QS = NAND(SB, QR), QR = NAND(RB, QS)): holds the decision while CKI is low and
*     SB, RB are precharged high; an output inverter gives Q = not QR and drives the logic's
*     synchroniser. Q changes only after CK's rising edge and holds for the rest of the cycle.
*
* Sizes (um; l = 0.15, the shortest for speed, except in the delay)
*   XTP/XTN, XCTP/XCTN 1.3 / 0.65: fixed by the tap-load interface (the combiner's input size).
*   XEP/XEN, XFP/XFN 0.84 / 0.42, l = 0.3: the delay. Without it the flip points lay 130 ps
*     (rising data) and 103 ps (falling) after CK's edge at tt and 165 ps at ss_hot, which took
*     half of the hold margin at lock and read a tap edge 150 ps after CK as already passed (the
*     max-delay case at ss_hot: 1100 for a model code of 1000, bench at 1a6d1f8). Hand runs at
*     tt on the scratch deck described under XMS: two inverters of l = 0.15 moved the flip
*     points to +78 / +45 ps, two of l = 0.3 to +8 / -33 ps (settling 586 against 517 ps,
*     clock-to-Q unchanged at 333 ps). l = 0.3 doubles the delay of a stage for the same widths.
*   XIP/XIN 0.84 / 0.42: DT drives only M1's gate; a small inverter, like the delay's.
*   XCDP/XCDN 2.6 / 1.3 (CKI driver): drives four tails (2.0), eight precharge pfets and 3 fF of
*     wire with an edge like a tap's; twice the tap-load size, so CKB (one tap-load inverter)
*     still sees a light load.
*   XMT 2.0: wider than either input device, so the tail does not limit the first phase.
*   XM1/XM2 1.5: the input pair; with full-swing inputs their width sets how fast N1 or N2 falls.
*   XMS 0.42: minimum width, a weak link that equalises without cancelling the input pair.
*     Hand run at tt (a scratch deck: the setup-and-hold part of the bench at b595e53 alone, on
*     this block before the delay was added): without MS the largest settling time grew from
*     517 to 1355 ps; clock-to-Q 333 against 327 ps, flip points +130 / +103 ps against
*     +135 / +109 ps (rising / falling data).
*   XM3/XM4 1.0 nfet, XM5/XM6 1.0 pfet: the regenerating pairs, equal so the latch is symmetric.
*   XP1/XP2 0.84, XP3/XP4 0.42: precharge of SB, RB (which carry the cross-coupled gates and the
*     SR latch's inputs) and of N1, N2, all inside CK's 2.5 ns low phase with a wide margin.
*   SR latch NANDs 0.84 / 0.84 (stacked nfets of the same width as the pfets); output inverter
*     1.68 / 0.84: drives the synchroniser's D pin and the wire to the logic.
*   CW_CKI: estimated wire load (length in the comment).
*
* Figures: benches/tapsamp.sp (see its header for the cases and the method), REF 200 MHz through
* sky130_fd_sc_hd__buf_2 into odtap_vcdl with the loop's tap loads and the bench's sdummy
* dummies (above); the setup, hold and settling runs on a second sampler driven through
* sky130_fd_sc_hd__buf_2.
* `signoff sim signoff/odtap.toml tapsamp --corner C` at a690c74, C = tt, ss_hot, ff_cold:
*                                          tt          ss_hot      ff_cold
*   code_one_period (band 01, D/T)          12 (0.996)  12 (1.001)  12 (1.003)
*     vctrl_one_period_v                    0.709       0.896       0.584
*   code_two_period (band 11 at 0 V, D/T)   10 (1.998)  10 (1.999)  10 (1.997)
*     ref_two_period_mhz                    153.4       120.8       209.3
*   code_min_delay (band 01 at VDD, D/T)    8 (0.658)   12 (0.868)  0 (0.496)
*   code_max_delay (band 11 at 0 V, D/T)    6 (2.542)   8 (3.248)   10 (1.912)
*   codes_model_mismatch                    0           0           0
*   codes_distinct, q_full                  1, 1        1, 1        1, 1
*   flip_rise_ps / flip_fall_ps             7.7 / -32.8 11.7 / -45.2  8.8 / -22.5
*   setup_ps / hold_ps                      32.8 / 7.7  45.2 / 11.7 22.5 / 8.8
*   setup_margin_ps / hold_margin_ps        592 / 617   580 / 613   602 / 616
*   clk_to_q_ps                             333         441         257
*   settle_ps (flip_width_fs 41)            586         725         360
*   power_uw (four samplers, 200 MHz lock)  102         97          109
*   Every code equals the model's. settle_ps is far inside one reference period (5 ns) and the
*   logic's two synchroniser cycles (20 ns at 200 MHz). At ss_hot the minimum delay of band 01
*   is 0.87 T, inside the lock range, and reads 1100 like lock; at ff_cold it is 0.496 T, just
*   under the T/2 of Operation Range and False Locking (a line property, see notes). The max-delay
*   case reads 1000 at ss_hot with P5's edge 151 ps from CK's; between 2.86 T and 3.2 T, a
*   three-period lock among them, the code is 1100 (notes: a three-period delay reads as lock).
* Not run: mismatch, supply noise, the closed loop with the samplers in odtap_core.
.subckt odtap_tapsamp_ff VDD VSS CKI D Q
* input: the tap-load inverter (the size every tap consumer uses), the delay, the true phase
XTP DI D VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XTN DI D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* delay: two inverters of l = 0.3 that move the flip points onto CK's edge
XEP DA DI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN DA DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP DB DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN DB DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP DT DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN DT DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* StrongARM latch
XMT NT CKI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 N1 DT NT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 N2 DB NT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS N1 VDD N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 SB RB N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 RB SB N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 SB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 RB SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 SB CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 RB CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 N1 CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 N2 CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND SR latch: QS = NAND(SB, QR), QR = NAND(RB, QS)
XA1 QS SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2 QS QR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA3 QS SB NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA4 NA QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1 QR RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2 QR QS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3 QR RB NB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4 NB QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter: Q = not QR
XOP Q QR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XON Q QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends odtap_tapsamp_ff

.subckt odtap_tapsamp VDD VSS CK D0 D1 D2 D3 Q0 Q1 Q2 Q3
* clock: the tap-load inverter, then one driver for the four latches
XCTP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCTN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCDP CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XCDN CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
X0 VDD VSS CKI D0 Q0 odtap_tapsamp_ff
X1 VDD VSS CKI D1 Q1 odtap_tapsamp_ff
X2 VDD VSS CKI D2 Q2 odtap_tapsamp_ff
X3 VDD VSS CKI D3 Q3 odtap_tapsamp_ff
CW_CKI CKI VSS 3f  ; 30 um of met1 from the clock driver along the four samplers, 0.1 fF/um
.ends odtap_tapsamp

