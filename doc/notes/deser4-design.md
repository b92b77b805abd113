# deser4: 1:4 deserialiser with one word divider

deser4 turns the six 8 GHz streams of the two half-rate paths (data, late and early votes) into 24 outputs at 2 GHz. One divide-by-four on ckd frames all six streams, so the two paths cannot come out of step after a reset.

| port | direction | function |
|---|---|---|
| d0, d1 | input | D0 and D1 slicer outputs |
| l0, e0 | input | late and early of sepd0 |
| l1, e1 | input | late and early of sepd1 |
| ckd, ckdb | input | clkd0 and clkd1, 8 GHz, complementary |
| rst | input | active high, asynchronous to ckd |
| out0 to out23 | output | word, see the map below |
| ck2 | output | 2 GHz word clock, ckd divided by four |
| vdd, vss | supply | |

## Design

- d1, l0 and e0 are taken straight into shift registers on the ckdb rising edge.
- d0, l1 and e1 are settled too late for that edge, so each first passes a DLLx1 latch that is open while ckd is low and closes on the ckd rising edge. The latch hands the bit to the ckdb shift register half a cycle later.
- Each stream has a four-flop shift register on ckdb. Its four taps go to 24 output flops on ck2, through one inverter on the odd taps because every kit flop inverts.
- rst passes two ckd flops before it reaches the divider, a Johnson pair on ckd whose second flop is cleared by the retimed reset. The divider leaves reset in a fixed state on a known ckd edge.
- ck2 is driven by three lvt inverters (4, 16 and 64 fins) from the divider. It must rise well before the ckdb shift register changes, about 110 ps after a ckd edge at tt, which is why this driver is large (see deser4-word-clock-edge.md).

The kit flip-flops are slow (51 ps clock-to-q at tt, 72 ps at ss), so every flop-to-flop path is a whole cycle on one clock, and the only half-cycle hand-offs go through latches (see deser4-kit-flop-delay.md).

## Word map

All 24 outputs change together shortly after a ck2 rising edge and hold until the same delay after the next one. The logic samples them on the next ck2 rising edge. In a word whose data bits are d0(m) to d0(m+3) and d1(m) to d1(m+3), the votes are a fixed number of bits older, because they pass sepd first.

| outputs | stream | bits, oldest first |
|---|---|---|
| out0 to out3 | d0 | m to m+3 |
| out4 to out7 | d1 | m to m+3 |
| out8 to out11 | late0 | m-1 to m+2 |
| out12 to out15 | early0 | m-1 to m+2 |
| out16 to out19 | late1 | m-2 to m+1 |
| out20 to out23 | early1 | m-2 to m+1 |

Here late0(n) and early0(n) judge the transition from d0(n) to d1(n), and late1(n) and early1(n) the one from d1(n) to d0(n+1). The loop filter only sums the votes of a word, so the offset costs it nothing but one word of latency on part of the votes.

## Loads

ckdb clocks 24 flops and ckd clocks 4 flops and 3 latches, so clkd1 carries about three times the deserialiser load of clkd0. ck2 drives the 24 output flops and the next stages.

## Results

Schematic (transistor) figures from benches/blocks/rxdig.tcl with sepd0, sepd1 and deser4. The bench drives the slicer outputs from PWL sources behind 100 ohm and a four-fin inverter, with a clock-to-q drawn for every bit between 15 and 40 ps from a fixed-seed generator. The kit flip-flops that the bench plan suggested give 39 to 72 ps, outside the slicer's range, so they were not used. The data is PRBS7 and the edge samples are random, so every input combination of sepd occurs. Reset is released five times, at 0, 30, 60, 90 and 115 ps after a ckd rising edge.

| corner | wrong outputs | words checked | late / early votes | word boundary after release (ckd cycles, all five releases) | outputs change after ck2 (ps) | ck2 after ckd (ps) |
|---|---|---|---|---|---|---|
| ss | 0 | 16 | 17 / 16 | 1 | 76 to 78 | 102 to 106 |

The word boundary is the same for every release instant. The ss run used a time step of up to 5 ps; the bench now holds it to 2.5 ps because a tt run failed to converge at 5 ns with 5 ps steps.

## Cost and what was not run

deser4 holds 52 kit flip-flops and 3 latches, about 1,400 transistors with the kit's extracted parasitics. The rxdig bench simulates 17.4 ns, 2 word clocks per reset and 8 in the first segment, and takes about half an hour a corner. In the lane deck this cell alone is close to the 2,000 transistors planned for the whole lane.
