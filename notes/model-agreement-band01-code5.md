# Model agreement: band 01 at tt with code 5

**Seen.** In the CI run at c414f09 (`.ci/run` on a clean clone, the drawn line extracted, the
trim table 7 5 2 0), model_agreement failed at tt: 22.6 %. The limit is 20 %; ss_hot gave 7.0 %
and ff_cold 10.5 %. The logic locks 200 MHz at tt in band 01 with code 5, where the model's
bandwidth is 4.7 MHz (its bw_max). A run of the same bench at 8e6176a, the same band and code,
had given 12.4 %. The fitted decays were the same in both runs: 0.819 and 0.822 a cycle for the
transistor loop against 0.863 for the model. The transistor loop settled about 25 % faster than
the model. In the earlier run the 1/e crossing of its response fell one cycle later (32.9 against
27.8 ns), so only the step's first-cycle gap (12.4 %) showed.

**Cause.** The model takes the line's delay as an instant function of VCTRL. The drawn line
follows VCTRL through its bias, with VBN's pole near 40 MHz and a lag of about 1.9 ns in the line
bench. Near 5 MHz of loop bandwidth that lag is no longer small against the loop, and the
transistor loop's response departs from the model's exponential. The model's line gain at the
lock point agrees with static transients to 1 % (-6.04 against -5.98 ns/V at 0.816 V, scratch
runs of the extracted line), and its capacitance and pump tables were the same in both runs.

**Fix.** Band 01's trim goes back to code 3. That was the line bench's fit, and it puts band 01's
200 MHz lock at tt near 3.6 MHz, where the schematic loop had agreed within 10 to 12 %. Then
`signoff sim signoff/odtap.toml agreement --corner tt` at c4704ca with the table 7 3 2 0 (the tree's
change) gave 16.2 %: the fitted time constants were 45.1 ns for the transistor loop and 44.2 ns
for the model, and the row's figure came from the 1/e crossings (38.2 against 44.4 ns). The model
bench's bw_max at tt fell to 3.84 MHz. The model does not yet carry the bias lag; that would be
the fuller mend.

**Read from the CI run at b0669aa** (each corner's step.json): the transistor loop answers the
300 ps step about two cycles after the model. At tt the first cycle after the step gives 2.9 ps
against the model's 32.5, and the second 21.6 against 29.0. The transistor loop peaks at cycles 3
to 4 near the model's first value, then lies 2 to 4 ps above the model. The largest gap from the
first cycle on is 29.5 / 21.0 / 31.7 ps at tt / ss_hot / ff_cold, against 4 to 7 ps from the
second cycle on with the schematic line. model_agreement (16.2 / 7.0 / 11.2 %) stays within its
20 %, but the model does not follow the first cycles. That is the bias lag above, and it is still
open.
