# Flow: the loop filter misses its 1 ns cycle at the slow corner

The loop filter updates its integral and its phase accumulator in one core cycle. The path runs from the vote counts (or the kp and ki registers) through the shift, the integral add, its saturation, the second shift, the proportional add, its saturation and the 22-bit phase add.

In the first flow run the platform's adder map (`ADDER_MAP_FILE`, `extract_fa` and full-adder cells) built every adder as a ripple chain. After detailed placement, timed at the slow corner with the 5 % derate, the worst path (`registers.kp` to `lanes[11].one.loop.phase[21]`) took 4.57 ns against a required 0.94 ns, a slack of -3630 ps. The path was about 130 cells deep, mostly half adders, full adders and OA211 carry cells. At that point 1,883 endpoints failed: the integral and phase of all sixteen loop filters, plus vote counts, trim searches and APB registers at -140 to -310 ps.

We took the adder map out of the configuration, so Yosys keeps its parallel-prefix adders and ABC maps them for speed. The loop filter alone, synthesised the same way and timed at the slow corner with ideal wires and the 5 % derate, then needs 1.77 ns from the vote inputs and 1.68 ns from its own registers. That is still 0.8 ns over the cycle before any wire load.

No flow setting closes that gap, because the update is one long dependent chain that must finish every word. The fix belongs in the RTL. Two choices:
- Register the saturated integral (or the whole step) and apply it one word later. This adds one word to the loop latency, which is about seven words now, and the model must repeat the same pipeline bit for bit.
- Precompute both shifted votes in the receive gearbox's cycle, so the loop filter starts from the shifted values and keeps only the adds and saturations.

Neither has been tried, and whether the second alone is enough is not known.

Until then the slow-corner setup row fails on the loop filter, and setup repair is held off in `flow/config.mk` (a margin of -2 ns), because repairing 2,300 endpoints that cannot close did not finish in five minutes. The constraints are left as they are.
