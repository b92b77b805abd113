# Doubled wires at ss: deser4 hand-off and ckdist duty

`make wire-study` at commit 3828a55 ran every corner bench with every local wire load doubled (cwire 0.3 fF), which also doubles the wire R and C of ckdist. tt and ff held every figure. At ss, rxdig read 28 wrong outputs and a vote setup slack of -7.3 ps, and the clock sweep of the lane and model benches lost slicer clock edges and stopped. We traced both. Each has a fix that holds in the runs below, made in a copy of the tree first and then taken into the design (deser4, ckdist and the rxdig bench). With both fixes in place the model bench at ss met a third failure, a data path rise and fall skew too large for the model, which is still open.

## rxdig

### Cause

All 28 wrong outputs are in the path 0 streams (14 in d0, 7 in late0, 7 in early0), and path 1 has none. Path 0 enters deser4 through capture flops on ckd, which hand their outputs to the ckdb shift register half a cycle (62.5 ps) later. We ran the study's deck again with the internal nodes saved:

- The capture flop outputs changed 26 to 41 ps after dclkd0, which left 22 to 37 ps before the dclkd1 edge.
- In a deck with the bench's flop stimulus, the flop at ss with doubled wire needs 25 ps of setup to take a 1 and 23 ps to take a 0. Its clock-to-q with about 50 ps of setup is 43 and 49 ps, against 34 and 38 ps with normal wire.

The deser4 note estimated about 8 ps to spare on this hand-off at ss with normal wire, and the doubled wire took it.

The row figure pointed at the votes instead. They reach deser4 with 46.0 ps (path 0) and 46.5 ps (path 1) of setup, and the bench subtracts the flop's setup requirement, which read 53.3 ps. The flop sweep stepped by 2 ps only up to 34 ps and then jumped to 60 ps. At ss with doubled wire the flop meets the bench's rule (clock-to-q within 10 % of its value at the largest offset) only above 34 ps, so the requirement read as the next point of the sweep. The same rule on a sweep in 2 ps steps to 58 ps gives 33.6 ps. With normal wire at tt, ss and ff the finer sweep gives the same requirement as the old one (14.6, 21.5 and 11.4 ps).

### Attempts

| attempt | change | ss, wire doubled | normal wire |
|---|---|---|---|
| 1, kept | d0, late0 and early0 enter deser4 through latches (dlat) open while ckdb is high, in place of the flops on ckd | 0 wrong, vote setup -8.2 ps, hold 69.6 ps | 0 wrong at tt, ss and ff, vote setup 53.6, 37.8 and 62.5 ps, hold 52.2, 58.2 and 46.5 ps |
| 2, kept | attempt 1, and the bench's flop setup sweep in 2 ps steps to 58 ps with its reference point at 80 ps | 0 wrong, vote setup 11.5 ps, hold 69.6 ps | as attempt 1 at tt, ss and ff |
| 3, dropped | attempt 1, and sepd's votes taken from q of the vote flops, with a NOR2 wired as an inverter ahead of each | 0 wrong, vote setup -8.5 ps, hold 61.8 ps | not run |

The latch closes on the falling edge of ckdb, which is the ckd rising edge that clocked the flop, so d0 and the votes are taken at the same instant as before. The frames of all five reset releases matched the sign-off run at every corner. While ckdb is high the latch passes its input, so the path 0 hand-off no longer waits for a clock-to-q. The latch reopens on the ckdb edge that shifts it, so the shift flop's hold rests on the latch's own clock-to-q. At ff the latch outputs changed 16.5 to 20.3 ps after the dclkd1 edge (the flop's hold is 1.5 ps) and settled 104.7 ps ahead of the next one. At ss with doubled wire the latch took its input with 18 and 20 ps of setup, where the flop needs 25 and 23 ps. The bench still applies the flop's requirement to path 0, which is therefore on the safe side.

Attempt 3 took the qn inverter off the vote path. It cut the shortest vote delay from 38.7 to 31.2 ps but not the longest (48.9 ps), so no setup was gained and 7.8 ps of hold was lost.

## Clock sweep

### Cause

The sweep stopped in its first pass, on sweep1 at code 32. sweep0 had been marked for a second run in the same pass (a code change near a word clock edge), but the bench stopped before that run. Counting edges in each code's window of the study's sweep data shows that all three decks lost slicer clock edges: sweep0 at codes 9 to 19 (mostly clkd0), sweep1 at codes 33 to 40 (clkd0 and clkd1) and sweep2 at codes 52 to 60 (clke0 and clke1). In every deck the losses began 5.6 to 7.1 ns after the start, whatever the code.

- ckrx biases its AC-coupled input stage through 50 kohm from 40 fF, so its output duty settles over several nanoseconds. At ss with doubled wire the duty of ckri went from 49.9 % between 2 and 4 ns to 48.1 % after 7 ns (1 ns windows).
- Along the right-hand spine the duty then fell further. Tap 1 stayed at 49.0 %, while tap 7 reached 46.9 %, tap 13 28 % and tap 15, which feeds the interpolator, 23.5 %. With normal wire at ss every tap stayed between 48 and 50 %, and at tt with doubled wire at 50 %.
- With its inputs that far from 50 %, the data mixer output (ckd minus ckdb) stayed between -0.24 and -0.08 V from code 9 on and never crossed zero, so ckbuf had nothing to switch on. This was seen in a rerun of sweep0 to 8.2 ns with the pi and ckbuf nodes saved.

A deck of one distribution alone (pulse sources with 8 ps edges behind 100 ohm, 3.69 fF on every tap, 4 ns) shows the spine as the amplifier. Tap 15 duty over the last 2.5 ns at ss:

| input duty (%) | normal wire | wire doubled | wire doubled, repeaters every half pitch |
|---|---|---|---|
| 50.0 | 50.8 | 51.6 | 50.8 |
| 48.6 | 49.2 | 26.8 | 49.2 |
| 47.6 | 48.4 | stuck low | 48.4 |
| 45.6 | 46.0 | stuck low | 44.4 |

With the wire doubled, one lane pitch of spine is 1.19 kohm and 17.6 fF at ss, and its far-end edges take a large part of the 62.5 ps half period. A high phase that arrives a little short ends before the node has swung fully, so the next repeater switches later still, and the error grows from lane to lane until the far taps stop. The interp bench drives ckdist from exact 50 % sources, which is why it counted 64 codes at the same corner.

### Attempt

We put a second 32 / 42-fin repeater halfway along each lane pitch of every spine and rail, so that each wire segment is 25 um. Every lane node then has the polarity of the first lane, so the tap buffers of taps 2, 3, 6, 7, 10, 11, 14 and 15 swap rails. The new nets carry cwire like the others. With the study's three sweep decks run again on this distribution (same decks and word clock timing, and a netlist edit of ckdist that lacked only the cwire of the new nets), every one of the 64 codes had four edges of each slicer clock in its window, and the far taps stayed between 48.5 and 50.2 % after the second nanosecond.

The model bench was then run at ss with doubled wire in the copy that holds this ckdist and the deser4 latches of rxdig attempt 1. Its clock sweep completed all 64 codes without a second run (clock delay 466 ps at code 0 and 592 ps at code 63, code placed 41 with 0.64 ps of placement error). The bench then stopped in the model build, because the data path's rise and fall skew at the slicer input (tx_skew_ps) was -16.6 ps, more than the quarter UI (15.6 ps) the model accepts. The study's run had measured the same -16.6 ps before its sweep stopped, so this third failure was hidden behind the second. With normal wire the skew is -8.0 ps at ss. Our own reading of the datapath deck's crossings gives about -8.5 ps already at the serialiser output at ss with doubled wire (-5.5 ps with normal wire), so part comes from the transmit side and part from the driver, channel and rxfe. We did not trace it further. The lane bench at this corner was not run, and it will meet the same model build.

The interp bench was run in the copy with the new ckdist. Every interpolator row held, and the code 0 phase moved by 3 to 12 ps. Figures in brackets are from the sign-off run of 3828a55, and those with doubled wire from the study.

| figure | tt | ss | ff | ss, wire doubled | ff, wire doubled |
|---|---|---|---|---|---|
| codes | 64 | 64 | 64 | 64 | 64 |
| largest step (ps) | 2.22 (2.19) | 2.22 (2.29) | 2.61 (2.61) | 2.51 (2.75) | 2.60 (2.56) |
| smallest step (ps) | 1.73 (1.75) | 1.66 (1.59) | 1.42 (1.52) | 1.14 (0.95) | 1.49 (1.53) |
| glitch edges | 0 (0) | 0 (0) | 0 (0) | 0 (1) | 0 (0) |
| ckbuf margin | 32.0 (32.0) | 6.74 (6.74) | 64.2 (64.2) | 5.12 (5.12) | 64.2 (64.2) |
| phase at code 0 (ps) | 49.7 (40.5) | 106.4 (94.3) | 12.7 (3.9) | 110.2 (107.6) | 83.0 (90.5) |

In a scratch deck of one distribution at tt with normal wire (pulse sources, 3.69 fF on every tap), the half-pitch repeaters raised the supply current from 3.89 to 4.84 mA. For both distributions charged at a sixteenth that is about 0.005 pJ/bit.

## What was not run

- In the copy, the new ckdist in the lane and model benches at tt, ss and ff with normal wire; those figures come from the sign-off run that follows the change. The interp bench with it was not run at tt with doubled wire (that run was stopped to keep within the CPU share).
- The lane bench at ss with doubled wire, and `make wire-study` as a whole after the fixes, so the wire-load table in the datasheet is still that of commit 3828a55.
- Attempt 3 with normal wire.

## After the fixes went in

With both fixes, the new ser2 and the rewritten loop filter in the design (commit 235af29), we ran two benches once more at ss with doubled wires, outside CI:

| bench at ss, cwire = 0.3 fF | figure |
|---|---|
| rxdig | vote setup 11.5 ps, vote hold 69.6 ps, no wrong output |
| model | sweep complete over 64 codes; tx_skew_ps -8.41 (-1.71 with normal wires); timing margin 0.290 UI; lock 81 words; drift rows met; dither ratio missed (the Alexander loop stops in the skew band and its dither reads near zero) |

The model build no longer stops, because the ser2 change took the skew at ss with doubled wires from -16.6 to -8.4 ps. The lane bench at ss with doubled wires and `make wire-study` as a whole were not run, so the wire-load table in the datasheet is still that of commit 3828a55.

## Rerun at d79c4f1

`make wire-study` ran the interp, lane, model, slicer and rxdig benches at every corner with doubled wires on commit d79c4f1, after the clock lanes took their switching neighbours and rxdig its ckbuf drivers. The lane bench at ss now gets through its clock sweep and trains, so the half-pitch repeaters hold the far taps. The transistor lane then reads 35 errors in 136 bits at the code 7 that the RTL reached, and the bench stops because the received stream no longer lines up with the sent bits, so there is no ss eye with doubled wires. The data skew there is -9.3 ps and the crosstalk on the slicer clocks 5.7 ps peak to peak. rxdig, interp and the slicer threshold search hold at ss with doubled wires. The fault is on the transmit side. Sampled at the UI centres from its own crossings, the serialiser output (`xtx.ser`) of that run differs from the PRBS7 pattern in 37 of 138 bits at the best alignment, and its crossings spread over 23.7 ps. The same check on the tt run with doubled wires finds no wrong bit and a spread of 3.7 ps. So ser4, ser2 or txdiv fails at ss with doubled wires, before the channel. The study's bench list has no `serial` bench. Run alone at ss with doubled wires (`signoff sim signoff/lane.toml serial --corner ss --at cwire=3e-16` on d79c4f1), it stops because the nominal words appear nowhere on the line, so the serialiser fails even at the centre of its input window. Which stage fails has not been traced. The table in the datasheet is from this run.
