# Flow: cells and slack of the synthesised sixteen lanes

This note records the flat synthesis of the sixteen lanes and its timing with ideal clocks. `make flow-synth` and `flow/synth_timing.py` were removed once the flow bench hardened one lane and placed it sixteen times (flow-floorplan.md); the routed figures come from that bench now.

`make flow-synth` runs the flow's own synthesis (ORFS `make synth` with `flow/config.mk`, CORNER = WC) into `build/flow-synth/orfs` and times the netlist `1_2_yosys.v` in OpenSTA against `flow/norvane_top.sdc`. The session reads the flow's slow Liberty (`SLOW_LIB_FILES`, the RVT SS NLDM views), keeps the clocks ideal and takes the 5 % derate and the clock uncertainty from the SDC. It prints cells and flops by module, the setup and hold slack of every path group, and `worst_slack_ps` (the worst setup slack of all groups).

The lanes are synthesised as modules. `SYNTH_HIERARCHICAL` alone would keep every module apart, so `SYNTH_KEEP_MODULES` names each lane and the register block, and `SYNTH_MINIMUM_KEEP_SIZE` is set so high that nothing else is kept. Inside a lane, ABC works across the submodules.

The reset nets are timed ideal from the output of each reset synchroniser, as the clocks are. Before the flow's repair_design each is one driver for every reset flop of its domain. Timed as they are, the recovery checks fail by 36 ns (50 ns before the reset classes were changed). This is done in the timing session only, never in the SDC.

## Results

Measured on commit dd74e5b with the working tree as follows: the changes of the reset classes and of the slow paths (see the notes on them) in every RTL file but the loop filter, and `rtl/loop_filter.sv` as pipelined by the loop work (md5 12a9ea368770589f3075f75f7cedf3f7). The column "before" is dd74e5b itself with the same flow settings. Both are RTL synthesis figures.

| module | instances | cells before | cells after | flops before | flops after |
|---|---|---|---|---|---|
| lane | 16 | 90,485 | 75,551 | 12,272 | 10,880 |
| apb_registers | 1 | 7,774 | 5,380 | 721 | 705 |
| norvane_top (own) | 1 | 73 | 73 | 4 | 4 |
| total | | 98,332 | 81,004 | 12,997 | 11,589 |

Of the 11,589 flops, 6,052 have a reset (DFFASRHQNx1), down from all 12,997, and 5,537 are the plain DFFHQx4. The total includes 5,430 buffers that ABC inserts and that the floorplan removes (`REMOVE_ABC_BUFFERS`). Flat synthesis of dd74e5b gave 89,695 cells, so keeping the lanes apart costs about 10 % in cells at synthesis.

| path group | setup before (ps) | setup after (ps) | hold after (ps) |
|---|---|---|---|
| clk_core | -573.5 | 71.8 | 0.7 |
| clk_tx | 174.0 | 102.3 | 53.1 |
| rx_clk_0 to rx_clk_15 (worst) | 34.2 | 65.8 | -9.2 |
| path delay | 208.2 | 229.4 | |
| asynchronous | 415.3 | 415.3 | 18.0 |

`worst_slack_ps = 65.8`. `make flow-synth` on a clean clone of commit a9f56ff, which holds exactly this logic, gave the same cells, flops and slacks (6 min 4 s of wall time beside a whole `.ci/run`). Every setup group has positive slack. The negative hold slack is the port path from `rx_word` into `rx_held`: the SDC gives the deserialiser's launch a minimum of 15 ps, and the flop's hold time at the slow corner is 15.5 ps plus 10 ps of uncertainty. It was -9.8 ps before as well. The flow's hold repair, which runs at both corners, buffers these 384 inputs.

The target took 4 min 17 s of wall time (synthesis 4 min 3 s, ABC on one thread) on this machine with other jobs running.

## Cells inside a lane

A one-lane top (`VERILOG_TOP_PARAMS = LANES 1`) with every module kept gives the split below. The flow does not synthesise the lane this way, so the sum is some 8 % above the lane's own figure.

| module | cells before | cells after | flops before | flops after |
|---|---|---|---|---|
| loop_filter | 1,682 | 1,460 | 46 | 75 |
| gray_fifo | 1,267 | 832 | 255 | 175 |
| rx_gearbox (without the FIFO) | 1,023 | 570 | 157 | 130 |
| trim_search | 628 | 559 | 71 | 61 |
| lane (own logic) | 424 | 412 | 75 | 75 |
| mirror_detector | 374 | 421 | 46 | 46 |
| lane_sequencer | 366 | 354 | 50 | 50 |
| prbs7_check | 182 | 150 | 14 | 14 |
| tx_gearbox and prbs7_gen | 185 | 214 | 41 | 42 |
| word_align, code_lines, reset_sync | 113 | 113 | 12 | 12 |

The FIFO and the receive gearbox shrank because the vote lines are counted before the FIFO, which now carries 32 bits a pair instead of 48, and because the gearbox words and the core-side counts are loaded on every edge without a hold multiplexer. The register block shrank by a third because each lane's registers are now written and read through a one-hot lane decode instead of part-selects indexed by the lane number, which Yosys built as shifters over the whole vector.

The aim of 60,000 cells for the sixteen-lane top is not met. A lane is still about 4,700 cells, of which the loop filter is some 1,400 and the FIFO with its gearbox 1,400. Every register of the FIFO storage needs a write multiplexer, because the kit has no flop with an enable and the flow bars its clock gates. We did not find more to remove without changing what the lane does.

ABC's area script (`ABC_AREA = 1`) gave 77,812 cells on the same tree (lanes 70,444, register block 7,295), with every setup group still positive but the worst at 15.8 ps (clk_tx, against 102.3 ps) and clk_core at 60.3 ps. We kept the speed script, because the placed and routed netlist needs that margin more than 4 % fewer cells.

## Commands

```
make flow-synth                               # build/flow-synth, figures on stdout
python3 -m pytest -q tests/test_flow_synth.py # the report's parsers
```

`FLOW_HOME` names another ORFS checkout (default `/opt/orfs/flow`), and `FLOW_SYNTH_DIR` another run folder.

## The minimum launch of rx_word

The SDC first gave the deserialiser's launch a minimum of 15 ps after its receive clock, an estimate. We then read it from the transistor lane runs of the sign-off of commit a9f56ff (`lane.txt`, every transition of out0 to out23 against the rising ck2 edge before it): 13.8 to 15.9 ps at ff, 17.7 to 20.7 ps at tt and 23.7 to 28.9 ps at ss, over 124 to 138 transitions a corner. The estimate was above the fast corner's launch, so the minimum is now 13 ps, which the flow applies at both corners. The maximum of 60 ps stays well above the 28.9 ps measured at ss. With 13 ps, `make flow-synth` gives the same cells and setup slacks and a worst hold slack of -11.2 ps on the rx_word ports at the slow corner (-9.2 ps with 15 ps). These ports needed hold buffers from the flow at both corners, until the gearbox took them on the falling edge (next section).

## rx_word on the falling edge, and the loop filter kept apart

The deserialiser launches each word 13 to 60 ps after the rising edge of the
lane's `rx_clk`, and the port flops took it on that same edge. Their hold
time at the slow corner is 15.5 ps with 10 ps of uncertainty, so no minimum
launch the deserialiser gives can hold them once the clock tree adds its
insertion delay at the flops. The gearbox now takes `rx_word` on the falling
edge (`rx_fall`) and hands it unchanged to `rx_held` on the next rising
edge. The word then has half a period on either side of its launch, and
`rx_held` holds the same word at the same edge as before, so the lane's
latency from the deserialiser does not change. It costs 24 flops a lane.

We first made `rx_held` itself the falling-edge flop, so that the counting
behind it had half a period. The vote counts into `pair` missed that half
period by 192.5 ps at the slow corner (clock to output 118.7 ps, then seven
gates), so the plain copy on the rising edge was added instead.

With either version the loop filter's path from `vote_step` to `phase`
missed by 4.0 and 5.3 ps on `clk_core`, where the same filter had 71.8 ps to
spare before. Only the receive gearbox had changed, in another part of the
same lane module, so ABC's mapping of the filter depends on the rest of the
lane. An ABC delay target of 750 ps in place of 1000 gave the same netlist.
Keeping each lane's loop filter as a module of its own gave 49.8 ps.

`make flow-synth` on the working tree whose `rtl/` and `flow/` were then
committed unchanged as 368ab5c, RTL synthesis figures at the slow corner
with ideal clocks and the 5 % derate:

| module | instances | cells | flops |
|---|---|---|---|
| lane, with its loop filter | 16 | 75,604 | 11,264 |
| loop_filter | 16 | 22,696 | 1,200 |
| apb_registers | 1 | 5,380 | 705 |
| norvane_top (own) | 1 | 73 | 4 |
| total | | 81,057 | 11,973 |

| path group | setup (ps) | hold (ps) |
|---|---|---|
| clk_core | 49.8 | 0.7 |
| clk_tx | 102.3 | 53.1 |
| rx_clk_0 to rx_clk_15 (each) | 65.8 | 53.1 |
| path delay | 211.0 | |
| asynchronous | 415.3 | 18.0 |

Of the 11,973 flops, 6,052 have a reset (DFFASRHQNx1), 5,537 are the plain DFFHQx4 and 384 the falling-edge DFFLQx4 of `rx_fall`. Every group has positive setup and hold slack. The worst setup path now runs
from a lane's kp register in the register block to the filter's `vote_step`.
The flow itself has not been run on this netlist.

