# flow: the per-lane transmit clocks

With a clk_tx per lane, each lane's transmit side hangs on its own short tree inside the hardened lane, and tx_word is budgeted against its own lane's clk_tx port: it must change 20 to 400 ps after the port's rising edge (`flow/norvane_top.sdc`, `set_output_delay -max 100 -min -20`). The serialiser's input register leaves a window of about -44 to 433 ps from the port at ss and -22 to 462 ps at ff (ser4-input-register.md), so the budget keeps at least 33 ps to either edge at every corner. Core words reach the transmit side through a Gray-pointer FIFO, and every path between clk_core and a lane clock is bounded by 500 ps with no hold check.

## First run on the new RTL and SDC

`make flow` ran once on the working tree with the per-lane clocks, the transmit FIFO and its flags, and the SDC above, on 8 cores shared with two lane benches and the logic helpers' runs (load 7 to 11). The figures are from the routed layout timed flat by `benches/flow.tcl`, not from a sign-off run.

| figure | value | limit |
|---|---|---|
| route violations, lane and top | 0 | 0 |
| derate | 5 % | 5 % or more |
| setup slack, slow | -136.52 ps | 0 or more |
| hold slack, slow | +30.38 ps | 0 or more |
| setup slack, fast | +161.37 ps | 0 or more |
| hold slack, fast | +13.25 ps | 0 or more |
| cells | 106,523 (6,028 a lane, 10,075 in the top) | |
| cell area | 13,944 um2 | |
| vectorless power | 52.0 mW (slow), 86.8 mW (fast) | |
| wall and CPU time | 33 min 7 s, 144 CPU minutes | |

Against the run of c11642a the lane grew by 681 cells (the transmit FIFO with its start placement and flags, the pattern synchroniser and a reset synchroniser per lane) and the top by 115.

Stage times (minutes:seconds, from the flow's logs):

| stage | lane | top |
|---|---|---|
| synthesis | 0:15 | 0:19 |
| floorplan | 0:15 | 0:17 |
| placement | 1:32 | 2:01 |
| clock tree | 0:17 | 0:36 |
| global route | 1:14 | 1:02 |
| detailed route | 3:15 | 19:36 |
| fill, report, abstract | 0:29 | 1:20 |

## tx_word

A second OpenSTA session at each corner, on the same netlists and parasitics against the committed SDC, reported the paths into every lane's tx_word ports.

| corner | setup slack, worst lane | hold slack, worst lane | word change after the clk_tx port edge |
|---|---|---|---|
| slow | +68.3 ps (lane 2) | +212.7 ps (lane 8) | latest 311 ps |
| fast | +227.8 ps (lane 2) | +92.2 ps (lane 8) | earliest 124 ps |

Every tx_word path now starts at the lane's own output register on its own clk_tx, 116 to 124 ps down the lane's tree at the slow corner. The two slow-corner paths of the c11642a run that crossed the top are gone: no path runs from clk_core into tx_word, because the crossing is the FIFO's, and the recovery of the transmit flops comes from each lane's own synchroniser, not from one synchroniser at the top.

## What missed in the first run

The slow corner missed setup in three places:
- **-136.5 ps, every lane's clk_tx:** the transmit FIFO's read side, from `read_binary` through the count of waiting entries, the overflow skip and the four-entry multiplexer into `read_data`, about 600 ps of logic in the 500 ps period.
- **-52.1 ps, clk_core:** the top's `lane_ki` register into a lane's `loop/vote_step`, across the die.
- **-41.6 ps, recovery:** the top's core reset synchroniser into the receive FIFO's `early_fall` flop, which is clocked on the falling edge of clk_core and so has half a cycle.

Hold was met at both corners. The FIFO's read side was then restructured so that no decision reaches the pointer or the read data in the cycle that makes it, and `early_fall` lost its reset (logic-transmit-clocks.md, Read-side timing).

## Second run, after the read-side change

The lane grew to 30.1 by 58.2 um (6,290 cells), so the first attempt stopped in macro placement with lanes 10 and 11 overlapping at the 29.8 um pitch. The pitch is now 31.0 um and the die 256 by 178 um (`flow/macros.tcl`, `flow/config.mk`). `make flow` then ran on commit 77e7584 with those two files changed, on 8 cores, sharing the machine with the end of a CI run for its first six minutes.

| figure | value | limit |
|---|---|---|
| route violations, lane and top | 0 | 0 |
| derate | 5 % | 5 % or more |
| setup slack, slow | -50.98 ps | 0 or more |
| hold slack, slow | +26.36 ps | 0 or more |
| setup slack, fast | +157.99 ps | 0 or more |
| hold slack, fast | +7.55 ps | 0 or more |
| cells | 110,527 (6,290 a lane, 9,887 in the top) | |
| cell area | 14,724 um2 | |
| die | 256 by 178 um (one lane 30.1 by 58.2 um) | |
| vectorless power | 43.0 mW (slow), 71.1 mW (fast) | |
| wall and CPU time | 28 min 23 s, 157 CPU minutes | |

| stage | lane | top |
|---|---|---|
| synthesis | 0:17 | 0:21 |
| floorplan | 0:15 | 0:18 |
| placement | 1:43 | 1:13 |
| clock tree | 0:15 | 0:33 |
| global route | 0:35 | 1:09 |
| detailed route | 3:00 | 16:03 |
| fill, report, abstract | 0:30 | 1:30 |

The transmit FIFO's read paths and the recovery of `early_fall` are met. Two paths miss at the slow corner:
- **-51.0 ps, clk_core:** the top's `lane_kp` register into lane 7's `loop/vote_step`, the path that missed in the first run and in the run of c11642a.
- **-1.1 ps, tx_word of lane 0:** the word leaves the lane's output register 381 ps after the clk_tx port edge, against the 380 ps that the budget leaves after 20 ps of clock uncertainty. The lane's clk_tx tree is now 143 ps deep at that flop (117 ps in the first run), because the FIFO's held words and selects put more flops on it, and the output register is the kit's only reset flop, with 118 ps from clock to output.

tx_word at both corners, from a second OpenSTA session on the same netlists and parasitics:

| corner | setup slack over the sixteen lanes | hold slack over the sixteen lanes | word change after the clk_tx port edge |
|---|---|---|---|
| slow | -1.1 (lane 0) to +12.6 ps | +256.7 to +266.0 ps | latest 381 ps |
| fast | +196.3 to +202.2 ps | +112.2 to +116.5 ps | earliest 142 ps |

The word therefore changes 142 to 381 ps after the port edge, inside the window that the serialiser's register leaves (-22 to 462 ps at ff, -44 to 433 ps at ss, from the port), with 52 ps to spare at the late edge of the ss window. The miss is against the budget, not the window. The levers not yet tried are a faster output register (the kit's reset flop is its slowest, and a plain flop would need tx_word held at 0 by other means until the first word), placing the register at the lane's tx_word pins, and a budget nearer the window (423 ps still keeps the 10 ps margin at every corner).
