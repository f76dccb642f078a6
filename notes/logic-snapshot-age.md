# Logic: a read just after a change of state showed the state before it

Seen (case window_override, once STATUS, FLAGS and SEARCH came back through the snapshot
handshake): FLAGS read 0x0c (no band failed) right after search_fail rose, where the override
band's bit was expected; the snapshot that the read waited for had been taken at the first clk
edge after the read began.

Cause: the snapshot copies the registered view (rd_status, rd_flags, rd_search), which shows the
cycle before its edge, so a copy taken at the first edge after a change still holds the old
state: the read was one cycle's state, but two cycles old.

Fix: the harness's read (tests/logic/harness.py) lets two clk edges pass before it waits for a
fresh snapshot, so what it reads was taken at the call or later; the RTL's header (Host clock)
gives the snapshot's age (2 clk cycles plus one round of the handshake at most). No RTL change:
the copy is still one cycle's state, which is what a read must be.
