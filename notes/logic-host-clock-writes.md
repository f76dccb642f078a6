# Logic: writes from the host's clock that never reached the REF / 2 domain

Seen (the logic bench's case host_writes_50, pclk at 19.997 ns against REF's 5 ns, while the
register block was being moved onto pclk): the REF / 2 domain's copy of TRIM2 went 2, 3, 0, ...
where the host had written 2, 6, 3, 0, ...; the 6 never landed. Two causes, one after the other:

1. The first write came two pclk cycles after rst_n's release, while the host's domain was still
   in reset (its own synchroniser, prst_n, releases on pclk's second edge): the harness wrote as
   soon as the REF / 2 domain had left reset. Fix: the harness (tests/logic/harness.py, reset())
   waits for prst_n as well; the RTL's header says when each domain leaves reset.
2. The copy (cfg_q) of CTRL and TRIM0..3 was taken only when the whole synchronised 16-bit bus had
   held still two cycles; writes to the other registers in between kept it moving, and the next
   write to TRIM2 came before it stood still. Fix: each register's field has its own stability
   check (rtl/odtap_ctrl.sv, cfg_q), so a write lands when its own register is not written again
   for four clk cycles; the header says so, and the case writes one register no sooner than six
   cycles apart (bursts on consecutive pclk cycles go to different registers).

After both: host_writes_50 and host_writes_133 pass (every value written reaches the REF / 2
domain once, in order; 16 and 25 restarts written, bursts of two and three included, and as many
served).

Later (at 6dc84cb): host_writes_50 / _133 close with a stream of the five registers round robin
on consecutive pclk cycles (each register every five pclk cycles, 3.76 clk cycles at 133 MHz with
REF at 5 ns). With cause 2's whole-bus check planted back in a scratch copy, host_writes_133 fails
(every register's copy missed values of the stream); without the stream both cases had passed it.
