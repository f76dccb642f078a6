# Logic: SEARCH[0] stayed 0 when an override band failed, while the README said it was set on FAIL

Seen: rtl/odtap_ctrl.sv at 5b977d0 set the step to its last only for a full search's FAIL
(`if (!ovr_act_q)` beside S_FAIL), so SEARCH[0] read 0 after an override band failed; the README's
register map said "[0] second pass of the search under way or ended in FAIL".

Cause: SEARCH[0] mixed two facts, how far a full search went and whether it failed, and the
override's search has no passes.

Fix (289605a, 9d53ddc): the RTL keeps SEARCH[0] as how far a full search went (its second pass
under way, or every step taken or passed over and FAIL) and 0 under the override; SEARCH[1] is new:
the present search is the override band's alone. A FAIL of either kind reads as STATUS[7], and
SEARCH[1] tells which search failed, since CTRL may have been rewritten after the search began.
The README and the header say the same; the cases harmonic_start and registers_band_override read
SEARCH 0x02 after an override band fails, out_of_band_* 0x01 after a full search fails.
