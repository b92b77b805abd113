# deser4: 1:4 deserialiser with one word divider

deser4 turns the six 8 GHz streams of the two half-rate paths (data, late and early votes) into 24 outputs at 2 GHz. One divide-by-four on ckd frames all six streams, so the two paths cannot come out of step after a reset. It is a hand-written level (`spice/deser4.sp`) over our own flop, NOR2 and word clock driver (see `flop-and-latch-cells.md`).

| port | direction | function |
|---|---|---|
| d0, d1 | input | D0 and D1 slicer outputs |
| l0, e0 | input | late and early of sepd0 |
| l1, e1 | input | late and early of sepd1 |
| ckd, ckdb | input | dclkd0 and dclkd1, 8 GHz, complementary |
| rst | input | active high, asynchronous to ckd |
| out0 to out23 | output | word, see the map below |
| ck2 | output | 2 GHz word clock, ckd divided by four |
| vdd, vss | supply | |

## Design

- Every stream passes a four-flop shift register on ckdb, and the 24 taps are loaded into the output register on the rising edge of ck2.
- d1 and the path 1 votes enter the ckdb shift register directly. The path 1 votes, launched by sepd1 on dclke1, are taken 93.75 ps after their launch.
- d0 and the path 0 votes settle too late for the ckdb edge, so each is first caught by a latch that is open while ckdb is high and closes on the ckd rising edge, and reaches the shift register half a cycle later. A flop on ckd did this first, and with every wire load doubled at ss its clock-to-q left the ckdb shift flops too little setup (see `wire-study-ss.md`).
- rst passes two ckd flops. The retimed reset clears the first flop of a Johnson pair on ckd through a NOR2, and the second flop follows a cycle later, so the divider leaves reset from a fixed state.
- ck2 is the second Johnson flop through three lvt inverters. It rises 41 to 71 ps after ckd (ff to ss), while the ckdb shift register moves 62.5 ps plus a clock-to-q of 17 to 34 ps after ckd. The output register therefore takes the taps about 20 ps (ss) to 40 ps (ff) before the next shift and about 100 ps after the last one. These margins are estimated from the measured ck2 delay and the sepd flops' clock-to-q, because the bench does not record the taps.

Every flop-to-flop path is a whole cycle on one clock, except the hand-off from the path 0 capture latches to the ckdb shift register, which has half a cycle (62.5 ps). With flops there it left a clock-to-q of at most about 35 ps and a setup of 20 ps at ss, which doubled wires broke. The latches hold from the ckd edge and reopen on the ckdb edge that shifts them, so that hold rests on their clock-to-q.

## Word map

All 24 outputs change together 22 to 45 ps after a ck2 rising edge (ff to ss) and hold until the same delay after the next one. The logic samples them on the next ck2 rising edge. In a word whose data bits are d0(m) to d0(m+3) and d1(m) to d1(m+3), the votes are two bits older.

| outputs | stream | bits, oldest first |
|---|---|---|
| out0 to out3 | d0 | m to m+3 |
| out4 to out7 | d1 | m to m+3 |
| out8 to out11 | late0 | m-2 to m+1 |
| out12 to out15 | early0 | m-2 to m+1 |
| out16 to out19 | late1 | m-2 to m+1 |
| out20 to out23 | early1 | m-2 to m+1 |

Here late0(n) and early0(n) judge the transition from d0(n) to d1(n), and late1(n) and early1(n) the one from d1(n) to d0(n+1). The first cut had late0 and early0 one bit older and the path 1 votes two bits older. The loop filter only sums the votes of a word, so the offset delays half of each word's votes by one word.

## Reset and word boundary

The word boundary is fixed by the first ckd edge that takes the release of rst. The bench releases rst at 0, 30, 60, 90 and 115 ps after a ckd rising edge. Counted from the first ckd edge after the release, the boundary is the same for releases 0 to 90 ps after an edge at every corner. A release 10 ps before an edge is taken by that edge at tt and ff, and one cycle later at ss, where the first reset flop needs more setup. Every word after the release is framed the same way, and the logic's word alignment takes care of the boundary.

## Results

Schematic (transistor) figures from `benches/blocks/rxdig.tcl` (bench `rxdig`) with sepd0, sepd1 and deser4. The bench drives the slicer outputs from PWL sources behind 100 ohm and a four-fin inverter, with a clock-to-q drawn for every bit between 15 and 40 ps from a fixed-seed generator. The data is PRBS7 and the edge samples are random, so every input combination of sepd occurs. Reset is released five times, and every word after each release is checked against the exact rule and the map above.

| corner | wrong outputs | words | late / early votes | outputs after ck2 (ps) | ck2 after ckd (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 13 | 12 / 12 | 29.1 to 31.9 | 51.3 to 53.6 | 258 |
| ss | 0 | 13 | 13 / 12 | 40.6 to 45.3 | 68.0 to 71.1 | 306 |
| ff | 0 | 14 | 14 / 13 | 21.9 to 23.7 | 41.2 to 42.9 | 261 |

## Cost

deser4 holds 55 flops, one NOR2 and the word clock driver, about 1,110 transistors with no extracted parasitics, and each sepd holds 124. The rxdig bench simulates 12.85 ns with a 2 ps step and takes about 260 CPU seconds a corner, above the 3 minutes aimed at (see `rxdig-bench-cost.md`).
