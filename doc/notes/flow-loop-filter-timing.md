# Flow: the loop filter misses its 1 ns cycle at the slow corner

The loop filter updates its integral and its phase accumulator in one core cycle. The path runs from the vote counts (or the kp and ki registers) through the shift, the integral add, its saturation, the second shift, the proportional add, its saturation and the 22-bit phase add.

In the first flow run the platform's adder map (`ADDER_MAP_FILE`, `extract_fa` and full-adder cells) built every adder as a ripple chain. After detailed placement, timed at the slow corner with the 5 % derate, the worst path (`registers.kp` to `lanes[11].one.loop.phase[21]`) took 4.57 ns against a required 0.94 ns, a slack of -3630 ps. The path was about 130 cells deep, mostly half adders, full adders and OA211 carry cells. At that point 1,883 endpoints failed: the integral and phase of all sixteen loop filters, plus vote counts, trim searches and APB registers at -140 to -310 ps.

We took the adder map out of the configuration, so Yosys keeps its parallel-prefix adders and ABC maps them for speed. The loop filter alone, synthesised the same way and timed at the slow corner with ideal wires and the 5 % derate, then needs 1.77 ns from the vote inputs and 1.68 ns from its own registers. That is still 0.8 ns over the cycle before any wire load.

No flow setting closes that gap, because the update is one long dependent chain that must finish every word. The fix belongs in the RTL. Two choices:
- Register the saturated integral (or the whole step) and apply it one word later. This adds one word to the loop latency, which is about seven words now, and the model must repeat the same pipeline bit for bit.
- Precompute both shifted votes in the receive gearbox's cycle, so the loop filter starts from the shifted values and keeps only the adds and saturations.

Neither has been tried, and whether the second alone is enough is not known.

Until then the slow-corner setup row fails on the loop filter, and setup repair is held off in `flow/config.mk` (a margin of -2 ns), because repairing 2,300 endpoints that cannot close did not finish in five minutes. The constraints are left as they are.

## Restructured loop filter, timed alone

We rewrote the update so that the long chain of add, saturate, add, saturate and phase add becomes parallel work:
- The integral step and the proportional step are taken as arithmetic right shifts of the vote times 2^16 by kp + ki and by kp, so the shifters start from the gain bits without the subtraction from 16. A gain sum above 16 selects a second shifter that keeps the modulo-32 wrap of the old shift.
- The integral saturation is read from bits 31..23 of its 32-bit sum.
- The step limits are tested on the carry-save sum of the integral and both vote terms, in parallel with the integral add. Once the integral saturates the step clamps the same way, because the proportional term stays below 2^21, so the saturated integral never has to be added.
- The phase is added in carry-save form as well, and the new phase is chosen from phase + step, phase + one code and phase - one code.

The module keeps its ports, its phase and integral registers and their widths. A Yosys equivalence check (`equiv_make`, `equiv_simple`, `equiv_induct` over the phase, the integral and every port, with every input free, kp and ki over all 16 values each) proved that the first form of the rewrite, which still shifted left by 16 - kp - ki, gives the same phase, integral and code as the old RTL from any common state. The same check fails on a copy in which one step limit is off by one. The final form differs from that one only in its two shift expressions, and a simulation over all 262,144 combinations of early, late, kp and ki gave the same integral and proportional steps from both. The full check of the final form had not finished after 12 minutes on one core and was stopped. The cocotb loop test (`tests/rtl_loop.py`) passed on both forms, but it compared only the code, and it also passed the faulty copy. It now compares the phase and the integral with the model every word and drives the unclamped step to exactly 65535 and -65535, and the faulty copy fails it.

Each figure below comes from the module alone between input and output flops, synthesised with the flow's steps and timed in OpenSTA at the slow corner (WC NLDM, RVT) with an ideal 1000 ps clock, 20 ps setup uncertainty, the 5 % late derate and no wire load. Worst setup slack in ps:

| synthesis | old RTL | new RTL |
|---|---|---|
| flow settings (no adder map) | -1044 | -359 |
| `SYNTH_ARGS = -noabc` | -1110 | -422 |
| platform adder map | -3606 | -1167 |

An earlier form of the new RTL, with the old shift arithmetic, gave -411 and -346, so ABC moves these figures by some 60 ps from one form to the next. `-noabc` is not better on this block. With the new RTL, the worst paths run from kp and ki and from the votes through the shifters to the phase (1.31 ns against 0.95 ns required). From the phase register back to itself there are 45 ps to spare, and from the integral to the phase 72 ps are missing.

The rewrite is now the RTL (rtl/loop_filter.sv), but it does not close the cycle. About 0.36 ns remains at the slow corner before wire load, so one of the pipelining choices above is still needed.

Note also that the flow passed no clock period to ABC, and flow/config.mk now sets it. `ABC_CLOCK_PERIOD_IN_PS` is read from the SDC by a pattern that finds `-period $core_period`, so `clock_period.txt` is empty. With the flow's `abc_speed` script the netlist of this block was identical with and without `-D 1000`, so this costs nothing at present.
