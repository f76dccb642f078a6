# The loop at ff_hot and 150 MHz: its static error is the pump's charge error over a small pump current

Seen: the closed transistor loop at ff_hot (ff, 1.89 V, 125 C) with a 150 MHz reference, band 11
and its trim 0 (a run outside the project: the loop bench's deck at 1323f5c with its extracted line
patched to the redrawn line's sizes and floor current, 100 cycles from VCTRL 0.607 V) locked at
0.6455 V, 52 mV over the window detector's falling threshold, with WLO low: spe_ps -24.26,
ref_spur_dbc -38.47, period_dev_ps 10.46, duty 50.70 %. Before the line's redesign the same corner
and reference settled at 0.5758 V under the window (WLO high) with spe_ps -38.97. The same patched
line at 200 MHz locked with spe_ps -5.28.

Cause: the pump bench's PFD-driven deck at ff_hot (code 4, VCTRL held) gives spe_comp_dyn_ps -8.9 /
-7.3 / -6.2 / -4.9 ps at 0.576 / 0.62 / 0.66 / 0.71 V: a charge error of about 0.2 fC a cycle
(UP/DN timing, switching) over a pump current that falls with VCTRL. In band 11 at 150 MHz the line's
current, so the pump reference, is the lowest of the range, and trim 0 gives Icp = 0.4 I_ref.
Moving the lock point up the window does not change that: Icp follows the line's current at the
lock point, which the delay sets.

Status: within the specification's 30 ps (its rows are at 800 MHz, where the loop bench reads
-4.6 ps at ff_hot); over the 15 ps stretch. The detector's and the pump's charge errors are the
static phase error's part that mismatch sizing addresses.
