# Logic bench: two cases whose scenario no longer arose on the five-corner cases

Seen: with tests/cases/blocks_<corner>.json regenerated at five corners on the line with its floor
current (`make model-cases` at 3e78275), the logic bench (`signoff sim signoff/odtap.toml logic
--corner tt`) failed 2 of its 88 cases: tt:ref_divider ("rejected: [] REF cycles, 10 expected";
"hold_band: [] REF cycles, 40 expected") and ss_hot:loss_of_lock ("no reference jump that loses
lock and locks again clear of the boundaries").

Cause: neither is a fault of the logic. ref_divider ran at 175 MHz, where on the old line the
search parked a band that failed its start check before the lock; on the new line band 11 locks at
175 MHz at tt at once, so no rejected band's interval was there to count. At ss_hot the bands are
wider (band 11 holds 72 MHz), so every jump in the scenario's list from 200, 150 or 175 MHz was
either followed by the locked line or landed outside every band.

Fix: ref_divider takes the first reference of 175, 150, 200, ... MHz at which the search parks a
band that fails its start check before it locks (scenarios.start_reject_ref: 200 MHz at tt); it
checks the same intervals. The jump scenario's list gains 225, 110, 90 and 70 MHz after its first
twelve, so the other corners keep their jumps and ss_hot takes 150 to 225 MHz. All 88 cases pass.
