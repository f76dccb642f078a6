# odtap_cp: where the pump's static phase error over mismatch comes from

## What was seen
The pump bench's PFD-driven deck, run in full in every mismatch sample (a local change to the
bench, not kept), gave at tt over seeds 1-10 at a91f488: spe_comp_dyn_ps +1.57 +- 7.25 ps
(mean +- 3 sigma -20.2 .. +23.3), spe_fallback_dyn_ps -0.44 +- 8.32, spe_comp_ps -0.40 +- 1.52,
tdn_ps - tup_ps -2.2 +- 8.4 (the detector's own width difference). So the pump adds a share of its
own beyond its static current match (spe_comp_ps).

To split the pump's share from the detector's, scratch decks (kept outside the project) ran
odtap_cp alone: ideal 25.48 uA into IBCP and 10 uA into IBAMP, VCTRL held at 0.71 V, code 4, UP and
DN (and their complements) from ideal pulses of equal width (214 ps at VDD/2, 50 ps edges) at
200 MHz, COMP = 1 for 5 cycles and COMP = 0 for 5 cycles, each from its own operating point; -Q0 /
20.5 uA from cycles 2-4. Ten seeds at tt, with the mismatch of every device, then of one group
alone (the others given mult = 1e8, which leaves each device's draw in place and scales it to
nothing):

| group (devices)                                   | COMP = 1 sigma | COMP = 0 sigma |
|---|---|---|
| all                                               | 6.30 ps        | 7.99 ps        |
| VDUM follower (MB*)                               | 3.53           | 3.55           |
| steering switches (MSUM, MSUD, MSDM, MSDD)        | 3.60           | 3.64           |
| main units (MMU*, MMD*)                           | 2.41           | 2.43           |
| replica (MRU*, MRD*, MRS*)                        | 1.61           | 0.01           |
| switch drivers (MD*)                              | 0.61           | 0.62           |
| error amplifier and its bias (ME*, MPA, MNA)      | 0.20           | 0.04           |

## Cause
Both large terms are one mechanism: the level of the steering nodes MA and MB. Each node sits at
the output it is steered to plus its switch's drop, so any difference between the two branches'
levels (VDUM - VCTRL from the follower's offset, or the main and dummy switches' drops) is
recharged from VCTRL at every UP or DN edge. The scratch runs give about 53 fF of effective
capacitance (2.6 ps per mV of VDUM - VCTRL at 20.5 uA); the follower's offset was 1.33 mV sigma
(its four input and load pairs about equal shares), and the main pump's own Iup - Idn, dumped
into VDUM through the follower's output resistance, added 0.4 mV (main units) and 0.3 mV
(replica, through NB). The PMOS switch (pfet_01v8_lvt w=4 l=0.35, sigma(Vth) about 9 mV) ran in
triode with a 0.12 V drop at 20 uA (Vsg 0.83 V, |Vth| 0.50 V), so its threshold mismatch moved its
drop, and MA, by a few mV; the NMOS switch drops 17 mV and hardly counts.

## Fix taken (12d74d7)
- PMOS steering switches (main, dummy and the replica's) w=4 -> 8: half the drop, about a third of
  its spread.
- VDUM follower: tails 20 -> 40 uA per half (twice the transconductance: half the output
  resistance against the main pump's unbalance, and a smaller load share of the offset), loads
  l=2 -> 4 (twice the area, a higher overdrive). The input pairs are unchanged: their gates load
  VCTRL, and bandwidth_low's margin (band 00 at ss_hot) leaves no room for more capacitance there.
Scratch figures, the same ten seeds: COMP = 1 6.30 -> 4.47 ps sigma, COMP = 0 7.99 -> 6.22 ps
(at ss_hot, the same VCTRL and reference: 6.69 -> 5.59 and 7.96 -> 6.85); by group, COMP = 1:
follower 3.53 -> 3.03, switches 3.60 -> 1.76, main units 2.41 -> 2.12, replica 1.61 -> 1.51 ps.
The follower's offset fell 1.53 -> 1.05 mV sigma over twenty seeds (DC, all devices), but the
wider switch raised the effective capacitance (about 63 fF), so its share fell less.

At the bench this does not show: the pump bench's samples (seeds 1-10 at tt, the same seeds
before and after) gave spe_comp_dyn_ps +1.57 +- 7.25 ps before and +5.31 +- 7.29 after; sample by
sample the figure moved +3.74 +- 2.61 ps. The detector's width spread (tdn_ps - tup_ps 8.4 ps
sigma) dominates the bench's sigma, and the nominal shift below adds to the mean.

## What it costs
- The follower's systematic offset at VCTRL_LOCK fell (tt 2.86 -> 1.56 mV), and with it a part
  that had cancelled the steering's own systematic error: the nominal scratch error at tt went
  from +0.7 to +6.3 ps (the pump bench's nominal spe_comp_dyn_ps 2.93 -> 6.46 ps), while at
  ss_hot (0.91 V) it went from +4.6 to +1.9 ps and at ff_cold (0.59 V) from -9.8 to -2.8 ps.
  UP alone and DN alone (nominal, tt, 214 ps pulses) show why: their effective widths (charge
  over DC current) were 210.35 and 210.93 ps before, 207.81 and 215.00 ps now. VDUM - VCTRL moves
  the two sides' charge in opposite senses (MA about 40 fF, MB about 65 fF from these runs), so
  at zero offset the DN side would be about 15 ps wider than the UP side; the +2.86 mV had
  balanced them at tt only. That imbalance, not the random share, is now the pump's largest
  term in the bench's mean; it needs a cause found (the switch drivers' edges, the PMOS
  switch's turn-on level), not a designed offset, which would hold at one corner only.
- Power: 40 uA more in the follower (about 0.07 mW).
- The wider PMOS switch also keeps the source units better in saturation at the top of the
  window: iup_ref_dev_pct 9.4 -> 4.4 % and icp_per_ref_code7_dev_pct 13.9 -> 5.1 % at tt, and
  icp_per_line_hi 0.371 -> 0.392. The loop bandwidth at the window's top rises with it; the model
  bench (bandwidth_low, bandwidth_high) was not re-run.

## Also tried (scratch, not kept)
- PMOS switches w=12: 5.34 ps sigma (w=8: 5.53) with the old follower, and a larger nominal shift.
- A regular-threshold NMOS input pair in the follower: its half gives way to the lvt PMOS half at
  the lock points, and the offset rose (1.42 against 1.26 mV sigma).
- A weaker pull-down in the dummy DN driver to trim the nominal error: -5 ps at tt but -9 ps at
  ss_hot: too corner-dependent.

## Not done
The main-against-replica current match (main units 2.4 ps, replica 1.6 ps) needs unit area,
which adds drain capacitance to MA and MB; a structure in which the main pump's off-state
currents are the replica was not simulated (notes/cp-replica-matching.md).
