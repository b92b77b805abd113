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
- ck2 is the second Johnson flop through three lvt inverters. It rises 40 to 71 ps after ckd (ff to ss), while the ckdb shift register moves 62.5 ps plus a clock-to-q after ckd. The bench records the 24 taps of the shift register, and at every ck2 rising edge it measures the time back to the last tap change and on to the next one. Less the output flop's own hold time, ck2 leads the next shift by 25.8 ps at ss, 35.9 ps at tt and 40.1 ps at ff, and the taps settle 68.3 to 69.0 ps before ck2 less the flop's setup time (runs listed under Results).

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

Schematic (transistor) figures from `benches/blocks/rxdig.tcl` (bench `rxdig`) with sepd0, sepd1 and deser4, clocked through ckbuf as in the lane. One ideal source feeds ckbuf with sines at the mixer's common mode (0.5 V), 100 mV across each pair and E a quarter period behind D, each behind the mixer's output pole (2 kohm and 4 fF). ckbuf drives the slicer clocks into a stand-in for each slicer's clock input and, from its own drivers, dclkd0, dclke0, dclkd1 and dclke1 into the flops and latches of sepd and deser4. The stand-in is the gates of the slicer's precharge devices and tail plus 0.27 fF, and its charge per edge is within 2 % of a whole slicer's at tt, ss and ff (scratch decks, not part of the bench).

The slicer outputs are PWL sources behind 100 ohm and a four-fin inverter, with a clock-to-q drawn for every bit between 15 and 40 ps from a fixed-seed generator. They are timed from the slicer clock edges that a short deck of ckbuf and its loads measures first, and the main deck's own slicer clocks must stay within 1 ps of those edges. The data is PRBS7 and the edge samples are random, so every input combination of sepd occurs. Reset is released five times, and every word after each release is checked against the exact rule and the map above.

The figures below come from `signoff sim` of bench rxdig at tt, ss and ff on the working tree of this change, from a copy of the project configuration that adds ckbuf to the bench's cells. CPU is the analysis time of the three decks, on a machine shared with other runs.

| corner | wrong outputs | words | late / early votes | outputs after ck2 (ps) | ck2 after ckd (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 13 | 15 / 14 | 29.1 to 31.9 | 50.0 to 52.2 | 207 |
| ss | 0 | 13 | 15 / 14 | 40.6 to 45.2 | 67.5 to 70.5 | 180 |
| ff | 0 | 13 | 15 / 14 | 21.9 to 23.8 | 39.7 to 41.5 | 191 |

The timing figures are slacks less the flop's own setup (14.6, 21.5 and 11.4 ps at tt, ss and ff) and hold (0.4, 1.1 and 1.5 ps), taken in the same bench. The skew is the mean rising edge of each detector or deserialiser clock less that of its slicer clock, so a negative skew means the dclk* edge comes first.

| figure | tt | ss | ff |
|---|---|---|---|
| skew of dclkd0, dclke0, dclkd1, dclke1 (ps) | -2.40, -1.85, 2.80, -1.85 | -3.31, -2.56, 3.77, -2.56 | -1.92, -1.48, 2.33, -1.49 |
| slicer outputs at sepd, setup / hold (ps) | 36.5 / 14.7 | 29.6 / 15.1 | 40.3 / 12.6 |
| votes at deser4, setup / hold (ps) | 57.8 / 47.5 | 43.9 / 52.8 | 65.9 / 42.3 |
| ck2 lead over the next shift (ps) | 35.9 | 25.8 | 40.1 |
| taps settled before ck2 (ps) | 69.0 | 68.4 | 68.3 |

The smallest slack at sepd is always the hold of en, which is launched by the clke* edge that matches its own sampling edge. dclke* comes 1.5 to 2.6 ps before clke*, so that skew adds to the hold. dclkd1 carries 24 flops and three latches and comes last. The path 0 votes are measured at the falling edge of dclkd1 that closes their latches (3.3 ps after dclkd0 rises at tt).

With ideal clocks behind 100 ohm (the bench before this change, run on the same tree) the vote setup and hold were 53.6 / 52.2 ps at tt, 37.8 / 58.2 ps at ss and 62.5 / 46.5 ps at ff. They moved by up to 6 ps because the path 0 votes were then taken at the rising edge of dclkd0 and because ckbuf's clock edges are sharper than the ideal ones (dclke0 rises in 6.5 ps from 10 to 90 % at tt, against 11 ps), which also made the votes and ck2 0.3 to 1.5 ps quicker.

## Cost

deser4 holds 55 flops, one NOR2 and the word clock driver, about 1,110 transistors with no extracted parasitics, and each sepd holds 124. The rxdig bench simulates 11.58 ns with a 2 ps step and takes about 3 CPU minutes a corner (see `rxdig-bench-cost.md`). ckbuf and the slicer stand-ins add about 50 transistors to the main deck, which the shorter run pays for: reset is held for three ckd cycles instead of four, and the four later segments are 2.0, 1.65, 1.65 and 1.65 ns instead of 1.9 ns each. Every corner now checks 13 words (ff had 14 before), and because the words fall on other bits of the same patterns the vote counts differ from the earlier runs. Run side by side with the old main deck at tt on the same machine, the new one took 191 CPU seconds against 203 (26,582 against 29,285 iterations), and the clock deck adds under a second.
