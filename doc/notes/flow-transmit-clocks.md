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

## What missed

The slow corner missed setup in three places:
- **-136.5 ps, every lane's clk_tx:** the transmit FIFO's read side, from `read_binary` through the count of waiting entries, the overflow skip and the four-entry multiplexer into `read_data`, about 600 ps of logic in the 500 ps period.
- **-52.1 ps, clk_core:** the top's `lane_ki` register into a lane's `loop/vote_step`, across the die.
- **-41.6 ps, recovery:** the top's core reset synchroniser into the receive FIFO's `early_fall` flop, which is clocked on the falling edge of clk_core and so has half a cycle.

Hold was met at both corners, and no path ran from clk_core into tx_word.
