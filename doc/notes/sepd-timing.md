# sepd: single-edge phase detector and vote timing

sepd forms the votes of one half-rate path: late = not dn and en and dn1, early = dn and en and not dn1. It is a hand-written level (`spice/sepd.sp`) over our own leaf cells (see `flop-and-latch-cells.md`), and it needs one clock.

| port | direction | function |
|---|---|---|
| dn | input | data bit n (D0 for path 0, D1 for path 1) |
| en | input | edge sample between bits n and n+1 (E0 or E1) |
| dn1 | input | data bit n+1 (D1 for path 0, the following D0 for path 1) |
| ck | input | dclke0 for path 0, dclke1 for path 1 |
| late | output | vote, changes just after a ck rising edge |
| early | output | vote, changes just after a ck rising edge |
| vdd, vss | supply | |

## Design

- dn is held by a latch that is open while ck is high and closes on the ck falling edge, because dn changes again before the next rising edge.
- On the next ck rising edge T, three flops take the held dn, en and dn1.
- Two NAND3 gates form the inverted votes from the flops' q and qn outputs.
- Two more flops take the NAND outputs on the edge after, T + 125 ps, and give the votes on their qn outputs.

The specification describes the detector as two flops, an AND gate and two latches. At half rate the three samples of one vote come from three slicers a quarter cycle apart, so they are first brought to one edge (one latch and three flops, shared by both votes), and the AND of each vote is a NAND3 whose output is turned back by the vote flop. Both votes use the same three retimed samples, so the rule holds exactly for every bit.

The vote flops are the retiming stage that the deserialiser needs. In the first cut the gate outputs went straight to deser4, which sampled them 156 ps after T, 31 ps after the next launch, so the read was right only while the gates were slower than 31 ps plus a hold time. Now the votes change only a clock-to-q after their own ck edge, and deser4 samples path 1 on dclkd1, 93.75 ps after that edge, and path 0 in a latch that dclkd1 closes (it was a flop on dclkd0 until the wire-load study, see `wire-study-ss.md`). The setup is 93.75 ps less the vote delay, and the hold is 31.25 ps plus the vote delay.

## Input timing

Times for path 0, with dclkd0 rising at t0 and the slicer outputs valid from 15 to 40 ps after their own clock until the same time a cycle later.

| input | valid | taken | setup (ps) | hold (ps) |
|---|---|---|---|---|
| dn | t0 + 40 to t0 + 140 | latch closes at t0 + 93.75 | 53.75 | 46.25 |
| en | t0 + 71.25 to t0 + 171.25 | flop at t0 + 156.25 | 85 | 15 |
| dn1 | t0 + 102.5 to t0 + 202.5 | flop at t0 + 156.25 | 53.75 | 46.25 |

en is launched by the same edge that takes it, so its hold rests on the slicer's clock-to-q against the flop's hold time of about 1 ps.

## Results

Schematic (transistor) figures from `benches/blocks/rxdig.tcl` (bench `rxdig`, sepd0, sepd1 and deser4). The detectors and deser4 are clocked through ckbuf's own drivers, and the slicer outputs are timed from ckbuf's slicer clocks, so the skew between clke0 and dclke0 is in every slack (see `deser4-design.md`). The vote delay is from the rising edge of the detector's own clock to the mid-rail crossing of late or early. The slack is the smallest setup and hold of the four votes at deser4's sampling edges over the run, less the flop's own setup and hold taken in the same bench. Path 0 is timed at the dclkd1 falling edge that closes its latch.

| corner | vote delay (ps) | vote setup slack (ps) | vote hold slack (ps) | en hold (ps) |
|---|---|---|---|---|
| tt | 20.8 to 24.2 | 57.8 | 47.5 | 14.7 |
| ss | 28.3 to 33.8 | 43.9 | 52.8 | 15.1 |
| ff | 16.0 to 18.5 | 65.9 | 42.3 | 12.6 |

These come from `signoff sim` runs of the working tree on bc8ffcf, one corner at a time. With one ideal clock for every flop (the bench before ckbuf was added) the setup slacks were 53.7, 38.0 and 62.6 ps and the hold slacks 52.2, 58.2 and 46.5 ps. The change comes from the latch-closing edge, which falls about 3 ps after dclkd0 rises, and from ckbuf's sharper edges. The detector clocks lead the slicer clocks by 1.5 to 2.6 ps, which adds to the en hold.

## Crossed corners

The bench with one ideal clock was run once outside CI at the crossed corners, and these have not been rerun with ckbuf's drivers. The bench has no resistor or capacitor that follows rscale and cscale (the wire loads are fixed), so the passive spread moves nothing and ss with 0.85 gives exactly the ss figures.

| case | wrong outputs | vote delay (ps) | vote setup slack (ps) | vote hold slack (ps) |
|---|---|---|---|---|
| ss, 0 C | 0 | 28.0 to 32.9 | 41.1 | 57.7 |
| ff, 100 C, 0.665 V | 0 | 20.8 to 24.2 | 54.7 | 50.5 |
| ss, rscale and cscale 0.85 | 0 | 28.6 to 34.3 | 38.0 | 58.2 |
| ff, rscale and cscale 1.15 | 0 | 17.3 to 19.9 | 62.6 | 46.5 |

