# Logic: ref_lost could be cleared while REF was still lost

Seen (reading rtl/odtap_ctrl.sv against its header, then the logic bench's case ref_loss_50 /
_133 with a CMD[2] write added while REF is stopped): the write cleared ref_lost and SEARCH[4]
with REF still absent, and nothing set it again. The watchdog sets ref_lost only in the pclk
cycle in which its count runs out (p_wd_fire); the count then stays at WD_CYC, so a clear written
after that cycle left ref_lost 0 while ref_dead held the REF / 2 domain in reset. A host that
cleared the flag too early read "REF present" beside locked 0 and no search running.

Cause: ref_lost was set by the watchdog's one-cycle event, not by the state that it reports.

Fix: ref_lost is set whenever ref_dead is high (`if (p_wd_fire || ref_dead)`), so CMD[2] acts
only once REF is back; the header (Ports, Loss of reference, Register map) says so. ref_loss_50
and ref_loss_133 now write the clear while REF is stopped and judge that ref_lost and SEARCH[4]
stay 1, and that the clear after REF's return clears both. With the old line planted back in a
scratch copy both cases fail ("a clear written with REF stopped cleared ref_lost").
