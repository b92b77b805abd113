# Flow: a small top, and the flow as a sign-off bench

Each lane's registers now sit in the hardened lane (logic-lane-registers.md), so the top keeps only the bus staging, the lane bus, the pipelined read, ENABLE, IDENTITY and the READY and FAIL registers. The lane also registers its READY and FAIL pins and takes the top's ENABLE bit into a flop before its sequencer. About 71 nets a lane cross between the top and a lane, against 124 before.

The flow is now the sign-off bench `flow` in `signoff/lane.toml`, with the planted derate slip (`tests/faults/flow_derate_swap.patch`) as a `[[fault]]` caught by `flow_derate`. The bench prints its stage times, the top's cells, nets and buffers, and its own wall and CPU time.

## Floorplan

The lane grew to 30.9 by 59.8 um with its registers. At the old pitch of 31.0 um the 0.1 um gaps between lanes left power-grid channels that the grid generator could not repair (PDN-0179), so the pitch is 31.4 um. The top's logic now needs little room, so the rows are 20.4 um apart instead of 40, and the die is 260 by 164 um (42,640 um2, against 45,568).

## Runs

Each run is `benches/flow.tcl` on the working tree on 8 cores, one at a time, timed flat as the bench does. Setup and hold are in ps.

| change | setup slow | hold slow | setup fast | hold fast | top cells | flow wall time |
|---|---|---|---|---|---|---|
| registers in the lanes, pitch 31.4 um, 260 by 164 um die | stopped at the clock tree's hold repair (RSZ-0060, 922 buffers) | | | | | |
| resizer allowed more buffers | -8.52 | +3.04 | +157.73 | +12.64 | 4,413 | 16 min 54 s |
| ENABLE taken into a flop in the lane, no top port buffers, the top leaves the hold of the lanes' die inputs alone | -26.49 | +6.74 | +161.07 | -9.81 | 1,105 | 12 min 40 s |
| the lane budgets 400 ps of reset_n to the top and 30 ps of the top's skew on its die inputs | -9.88 | +22.48 | +162.26 | +12.64 | 1,107 | 15 min 19 s (one core lent to a logic bench run) |
| the top's session holds the lanes' reset_n pins to 300 ps | +31.17 | +34.75 | +162.26 | +12.64 | 1,112 | 14 min 6 s |
| the lane's setup repaired to 40 ps past zero | +47.35 | +23.25 | +162.80 | +12.66 | 1,106 | 14 min 34 s (the test suite shared the machine during the lane) |

Every run routed with no violation and read a 5 % derate.

What each change answered:
- **Hold repair at the clock tree.** The top's session takes the mean clock arrival over the top's own 190 registers, while the lanes' registers sit a lane tree (70 to 84 ps at the fast corner, from the lane's model) deeper. So every die input into a lane read as a hold miss of up to 47 ps at the fast corner, and the APB inputs up to 66 ps. The resizer stopped at its default allowance of a fifth of the top's instances. `flow/post_cts.tcl` now allows more.
- **The ENABLE path.** The top's ENABLE flop drove an INVx1 across the die into lane 14's sequencer logic, 8.5 ps short at the slow corner. The lane now takes the bit into a flop first.
- **Port and hold buffers.** The top had 1,904 port buffers and 1,678 hold buffers, most of them repeating die inputs that the lane buffers and repairs itself. The top no longer buffers its ports (`DONT_BUFFER_PORTS`), and its session leaves the hold of `tx_data` and `far_request` to the lane's own flow and the flat timing. The top fell from 4,413 to 1,105 cells and its detailed route from 415 to 296 s.
- **Die-input hold.** Flat, lane 4's FIFO flops sat 41 ps later than the die's mean arrival, and `tx_data[77]` missed hold by 9.8 ps at the fast corner. The lane now repairs its die inputs for a top tree that puts it 30 ps late (`flow/lane/lane.sdc`).
- **Setup margin.** With the lane repaired to zero, its worst path (lane 0's transmit FIFO, from the synchronised write pointer into the start placement) closed with 31 ps at the slow corner. Repaired to 40 ps past zero (`SETUP_SLACK_MARGIN` in `flow/lane/config.mk`), the worst slow path is a receive FIFO write in lane 10, with 47.4 ps. The aim was 50 ps, and a larger lane margin was not tried.
- **The raw reset.** The lane's model checks its reset_n pin against the lane's clocks, which credits the pin with about 75 ps of the lane's trees that the bound on the raw reset does not give. The top's session therefore left a slow wire to lanes 7 and 15 (pin arrival near 370 ps, and 170 ps more to the synchroniser). The lane now budgets 400 ps of the 500 ps bound to the top, and the top's session holds the lanes' reset_n pins to 300 ps.

## The run before the sign-off

The figures of the last run before the change went to CI (the lane repaired to 40 ps):

| figure | value |
|---|---|
| route violations, lane and top | 0 |
| derate | 5 % |
| setup slack, slow / fast | +47.35 / +162.80 ps |
| hold slack, slow / fast | +23.25 / +12.66 ps |
| worst slow path | lane 10's receive FIFO write, from the held word into the FIFO storage |
| cells | 106,674 (6,598 a lane, 1,106 in the top) |
| top nets and buffers | 3,563 nets, 480 buffers (261 for hold, none at ports) |
| cell area | 14,660 um2 |
| vectorless power, slow / fast | 44.5 / 73.7 mW |
| flow wall time, lane and top | 874 s, 70 CPU minutes |
| bench wall time, with the flat timing and the census | 15 min 52 s |

In the run before it (the lane repaired to zero, on an otherwise idle machine), a second OpenSTA session on the same netlists found `tx_word` changing 124 ps (fast) to 315 ps (slow) after its `clk_tx` port edge over the sixteen lanes: setup slack +64.5 ps at slow and hold slack +93.8 ps at fast. That run's flow took 846 s.

Stage times of the last run, in seconds:

| stage | lane | top |
|---|---|---|
| synthesis | 18 | 9 |
| floorplan | 19 | 21 |
| placement | 67 | 29 |
| clock tree | 17 | 8 |
| global route | 33 | 14 |
| detailed route | 188 | 318 |
| fill, report, abstract | 36 | 53 |

The top's detailed route took four passes (1,965, 279, 202 and 0 violations), against nine passes and 16 minutes in the run of 77e7584.

Against the run of c11642a, the top went from 9,960 cells to 1,106, with no port buffers in place of about 1,900 and 261 hold buffers in place of 1,171. Its aim was 3,000 cells. The lane went from 5,347 cells to 6,598, against an aim of 5,500: it gained the transmit FIFO and its flags (about 800 cells in the run of 77e7584) and now its registers.
