# sepd: clock choice and output timing

sepd forms the single-edge votes of one half-rate path: late = not dn and en and dn1, early = dn and en and not dn1. Each instance takes one slicer clock on ck and needs no other clock.

| port | direction | function |
|---|---|---|
| dn | input | data bit n (D0 for path 0, D1 for path 1) |
| en | input | edge sample between bits n and n+1 (E0 or E1) |
| dn1 | input | data bit n+1 (D1 for path 0, the following D0 for path 1) |
| ck | input | slicer clock, clke0 for path 0 and clke1 for path 1 |
| late | output | vote, valid as below |
| early | output | vote, valid as below |
| vdd, vss | supply | |

## Clock choice

The lane wires sepd0's ck to clke0 (the E0 slicer clock) and sepd1's ck to clke1. Times below are for path 0, with clkd0 rising at t0; path 1 is the same 62.5 ps later.

- dn is valid from t0 + 40 to t0 + 140 ps. A DHLx1 latch, open while ck is high, closes on the ck falling edge at t0 + 93.75, with 54 ps of setup and 46 ps of hold against the slicer window.
- On the next ck rising edge, T = t0 + 156.25, three DFFHQNx1 flops take the held dn, en and dn1. en is valid from t0 + 71 to t0 + 171 ps and dn1 from t0 + 102 to t0 + 202 ps, which gives 85 ps setup and 15 ps hold for en, and 54 and 46 ps for dn1.
- Two static NOR3 gates, fed from the flops' inverted outputs and one inverter each, form late and early.

en is launched by the same clkE0 edge that samples it, so its hold is the slicer's clock-to-q (at least 15 ps) against the kit flop's hold time, which we measured at 5 to 10 ps at tt in a scratch deck. This is the tightest point of the cell.

## When late and early are valid

The votes change only after the ck rising edge T. They are settled from T plus the largest delay below until T + 125 ps plus the smallest one. The gates may glitch while the flops switch, which matters only inside the transition band.

Schematic (transistor) figures from benches/blocks/rxdig.tcl, mid-rail crossings of late and early after the rising edge of their own ck, both paths:

| corner | earliest change after T (ps) | latest settling after T (ps) | valid window |
|---|---|---|---|
| ss | 42.9 | 98.0 | T + 98 to T + 168 |

At ss the NOR3 outputs are slow (about 60 ps from 0 to 90 % of the rail through three series pmos), and one late0 pulse in the run started to fall 43 ps after the next ck edge, well before the flops can switch. We have not yet found which input moved. The deserialiser still read every vote right, but its sample at T + 156 ps fell on that falling edge, so this is the open risk of the cell. Wider or lvt pull-ups in the NOR3 gates are the first thing to try.

deser4 samples late0 and early0 on the ckdb rising edge at T + 156.25 ps and late1 and early1 on the ckd rising edge at T + 156.25 ps, both inside these windows.
