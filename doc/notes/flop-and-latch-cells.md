# Own flop, latch and gates for the receive logic

The phase detectors, the deserialiser and the transmit launch flops use five small leaf cells of our own instead of the kit's DFFHQNx1, DHLx1 and DLLx1. A kit flop simulated as signoff supplies it carries about 790 extracted R and C, and 80 of them held most of the lane deck's equations. Our cells are plain transistors with a wire load on every net.

| cell | function | transistors |
|---|---|---|
| dff | rising-edge master-slave flop, outputs q and qn | 20 |
| dlat | latch, transparent while ck is high, output q | 12 |
| nand3 | three-input NAND | 6 |
| nor2 | two-input NOR | 4 |
| ck2drv | three lvt inverters of 2, 8 and 32 fins for the word clock | 6 |

## Flop and latch

Both are static. Each storage node has a pass gate for the data and a clocked inverter that holds the node while the pass gate is off, so the state survives a stopped clock. The clock is inverted locally by a two-fin inverter, and the master-slave flop takes q from the slave node through a two-fin inverter, with qn one inverter later. The flop's only clocked input load is that inverter and four single-fin gates, about eight fins of gate. The latch loads its clock with four fins.

Figures of the flop from the flop deck of `benches/blocks/rxdig.tcl` (schematic). The flop is clocked through 100 ohm and fed through 100 ohm and a two-fin inverter. Setup and hold are the smallest data offsets at which the flop still captures with its clock-to-q no more than 10 % above the value far from the edge, the worse of a rising and a falling bit.

| corner | setup (ps) | hold (ps) |
|---|---|---|
| tt | 14.6 | 0.4 |
| ss | 21.5 | 1.1 |
| ff | 11.4 | 1.5 |

Clock-to-q into a flop input and wire is about 25 ps at tt in a scratch deck; the rxdig bench sees the sepd votes change 22 to 26 ps after their clock at tt, 29 to 34 ps at ss and 17 to 20 ps at ff.

## Clock pins

| clock | flops | latches |
|---|---|---|
| dclkd0 (ckd) | 7 | 0 |
| dclkd1 (ckdb) | 24 | 0 |
| dclke0 | 5 | 1 |
| dclke1 | 5 | 1 |
| ck2 (deser4's own driver) | 24 | 0 |

The transmit path adds eight flops on its own ck2 from txdiv.

## Transmit side

The eight launch flops in `spice/tx.sp` were `dff` cells that drove the serialiser from qn, as the kit flop did, so the lane bench fed them the complement of each bit. They are now the serialiser's own input register and drive ser4 from q (ser4-input-register.md). ser4 is a leaf cell, so its four first-level latches are drawn inside it from ten transistors each: a pass gate, an inverter, a clocked keeper and an output inverter, clocked by ck2 and ck2b with no local inverter. The chain bench `benches/blocks/serial.tcl` (schematic, its own kit launch flops) read 0 errors in 128 bits at tt with these latches, with a latency of 10 UI. A scratch copy of that bench with `dff` launch flops driven from qn, as in `spice/tx.sp`, read 0 errors in 128 bits at tt, ss and ff. The repository bench itself was not run at ss or ff with the new latches.
