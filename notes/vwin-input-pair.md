# Window detector: input capacitance and offset of the first comparators

**Seen.** (1) With mirror-loaded input pairs the capacitance into VCTRL was 57 to 75 fF over
1.10 .. 1.20 V and 70 fF under 0.52 V (scratch AC at 1 MHz, tt). (2) With LO's pair of
pfet_01v8_lvt 8/1 the LO comparator's offset had a sigma of 6.3 mV (20 mismatch samples, tt),
against 2.1 mV for HI's nfet pair; the detector's reference contributes 1.6 mV at LO's taps.

**Cause.** (1) A mirror load lets no current flow in the reference side while the VCTRL device
is off, so the tail collapses and the VCTRL device keeps the tail current with its source pinned:
its whole gate-to-source capacitance loads VCTRL, and near the rails it left saturation. (2) The
kit's lvt pfet matches poorly at short length: a 40-pair scratch run at 1 uA gave 5.2 mV pair
sigma at 8/1, 3.5 mV at 8/2 and 1.8 mV at 8/4; and with the pair in moderate inversion (4/4,
the first size) the loads' and the current comparator's mismatch referred to the input through
I / gm of about 100 mV.

**Fix.** Diode loads with a current comparator behind them (odtap_vwin's header): the conducting
device sets the common source, and the VCTRL device is cut off far from its threshold. LO's pair
is 8/2 (4.6 mV offset sigma in a 20-sample scratch run at tt; cin_max_ff 69 to 73 fF at the
three corners, `signoff sim signoff/odtap.toml vwin --corner C` at 2e082b5); 8/4 halved the
offset but took the input capacitance to about 90 fF at 0.85 V (scratch AC, tt). HI's pair is nfet_01v8 8/1 in weak inversion, the loads strong-inversion 2/8 and 4/8 devices.
The capacitance left is the gates' depletion capacitance, which grows with their area; it adds
about 3 to 4 % to VCTRL's 1.7 pF, which a model of the loop with the detector in odtap_core must
count.
