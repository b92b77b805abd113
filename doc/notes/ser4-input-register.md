# ser4 input register and the tx_word window

The serialiser takes the logic's word in eight flops on ck2's rising edge before any latch of `ser4` sees it. `ser4` takes d0 and d1 in latches that close on ck2's falling edge and d2 and d3 in latches that close on the next rising edge, all clocked straight from `txdiv`. Without the register, a word given to it must therefore change within a short window after ck2's rising edge. The design review (W1) measured that window at about 10 ps before the edge to 200 ps (ss) and 230 ps (ff) after it, with its chain bench's launch flops (35 to 71 ps) included. The logic's path from its clk_tx pin to tx_word was about 270 ps at the slow corner in the last flow run, so it did not fit.

## Design

The eight `dff` cells that stood in for the logic's output register in `spice/tx.sp` are now the serialiser's input register. They sit on vdd_ser, so their energy is counted with the serialiser's, and they clock on ck2's rising edge, the edge farthest from the logic's own launch. A word then only has to meet the register's setup and hold at that edge, which leaves nearly the whole 500 ps period.

The register drives `ser4` from q, so the wb lines carry the true bits and the logic inverts nothing. `ser4`'s d2 and d3 latches close on the same edge on which the register launches the next word, so their hold rests on the register's clock-to-output. Taking q rather than qn removes one inverter from that path. The window bench serialises every word whole at every corner, which checks this hold.

The level is split so that the window bench can run the serialiser without the driver:

| level | contains |
|---|---|
| txser | input register, txdiv, two ser4, ser2, clock port buffer and its wire |
| tx | txser, txdrv, pad, with its ports unchanged |

| txser port | direction | function |
|---|---|---|
| ck8, ck8b | input | 8 GHz bench clock pair |
| rst | input | divider reset |
| wb0 to wb7 | input | tx_word, true bits, wb0 first on the line |
| ser | output | 16 Gb/s line to txdrv |
| ck2tx | output | the logic's clk_tx pin, at the far end of its wire |
| vdd_ser, vss | supply | |

`tx` keeps vdd_logic in its ports so that the lane's instance line stands, although nothing inside it is on that supply now.

## Clock port

ck2tx used to be ck2 itself. It is now driven by `ck2port`, a non-inverting leaf cell of two lvt inverters, from ck2 at the register. Nothing is drawn on ASAP7, so the load is estimated:

- 100 um of minimum-width M6 from the serialiser to the logic, at 11.86 ohm and 0.176 fF per um as in `ckdist`, in one pi section scaled by rscale, cscale and cwire/0.15 fF.
- The logic's clk_tx pin as the input of its clock tree's root buffer, taken as the kit's BUFx12f (2.3 fF), times cscale.

The port is the far end of that wire, where the SDC's budget is counted. The first stage has 4 fins, eight fins of gate on ck2 as one register flop has, and the output stage 24 fins. A first cut of 2 and 12 fins gave a port delay of 42 ps at tt and 61 ps at ss and left only 19 ps of late margin at ss. With 24 fins the edge at the pin was about 60 ps (10 to 90 %) at ss in a scratch deck of the buffer and its wire, and the delay is limited mostly by the wire.

## Window bench

`benches/blocks/serial.tcl` (bench `serial`) runs txser with the driver input as a 4 fF load. Each D pin is driven by a two-fin inverter behind 100 ohm, fed by a source timed from ck2's edges, which a short first run measures. Every word change is measured at the D pins (vdd/2) against ck2's rising edge at the register and against ck2tx's following edge. The bits at ser2's output are sampled each UI and compared with the PRBS7 words at the position that the leading nominal words (250 ps) fix, so a word taken one edge early or late counts as wrong.

- A locating run steps each edge outwards by 1 ps, one change a step, with words that flip all eight bits, four rising and four falling. A change that comes too early is judged by the word before it and one that comes too late by its own word.
- A confirming run holds each edge 2 ps inside the staircase's last pass for 64 PRBS7 words. A side that fails there moves inwards by 1 ps and runs again alone.
- The early edge is the latest bit of its 64 changes and the late edge the earliest, so both bit directions passed across the whole window. The search resolution is 3 ps.
- The tx_word budget is read from the top and lane SDCs, which must agree. The margins are the budget's earliest change less the early edge at the port, and the late edge at the port less the budget's latest change.

Results from `signoff sim signoff/lane.toml serial` at each corner, schematic, on the working tree over f660401 (ps):

| corner | window at the register | ck2tx delay | window at the port | early margin | late margin | window margin |
|---|---|---|---|---|---|---|
| tt | 2.0 to 484.8 | 33.3 | -31.1 to 451.4 | 51.1 | 51.4 | 51.1 |
| ss | 2.5 to 479.7 | 46.6 | -43.8 to 433.2 | 63.8 | 33.2 | 33.2 |
| ff | 2.7 to 486.6 | 24.9 | -22.1 to 461.6 | 42.1 | 61.6 | 42.1 |

The SDC allows 20 to 400 ps. The widest budget that keeps 10 ps at every corner is -12 to 423 ps, set by ff at the early edge and by ss at the late edge. The 64 nominal bits had no error at any corner, the latency from the register's edge to the first bit is 10 UI, and vdd_ser drew 0.0050 pJ/bit at tt with the register and the port buffer on it.

## Cost

A corner takes one short run for the clock edges, one locating run of 54 words and one confirming run of 139 words, one ngspice at a time: 202, 195 and 198 CPU seconds at tt, ss and ff, about 3.4 minutes of wall time each. With a step limit of 5 ps or more, ngspice gave up with "timestep too small" at ck2 edges, at ff even at 5 ps, so the runs use 4 ps, and a run that still gives up is run again at 2 ps and counted in `serial.step_fallbacks` (0 in these runs). Two earlier forms of the search, a staircase of PRBS words at tt and a flip staircase confirmed 1 ps inside its last pass at ss, each needed a third run of about 120 CPU seconds, because single PRBS words failed in the confirming run where the staircase had passed. The staircase therefore flips every bit and the confirming run keeps a 2 ps guard.

## Launch in the lane deck

The lane bench now puts eight `dff` cells on vdd_logic in front of `wb0` to `wb7` as the logic's output register, clocked from ck2tx through an ideal delay (a lossless line between two ideal buffers). The characterisation's data-path deck carries one more such flop, toggling on the trial delay, and the lane deck's delay is set from its clock-to-output so that the earlier of the rising and falling changes lands on the latest change that the SDC allows (400 ps). The lane deck then measures every word-line change against the ck2tx edge before it and prints `tx_launch_over_budget_ps`, which the project row `tx_launch_latest` holds between 0 and 10 ps. The extra register stage delays bit 0 by one word, so the lane deck compares from 1.5 ns after its first receive word clock instead of 1.0 ns, which costs 8 more UI of simulation.

Results from `signoff sim signoff/lane.toml lane` at each corner on the working tree of this change (schematic):

| corner | ideal delay (ps) | word changes after ck2tx (ps) | over the budget (ps) | errors in 136 bits | eye height (mV) | eye width (UI) |
|---|---|---|---|---|---|---|
| tt | | 402.5 to 404.2 | 2.5 | 0 | 631.7 | 0.922 |
| ss | 366.0 | 403.4 to 407.5 | 3.4 | 0 | 426.9 | 0.797 |
| ff | 381.6 | 402.0 to 403.5 | 2.0 | 0 | 730.6 | 0.938 |

The tt run was made before the bench printed its delay. The eye moved against the run of c11642a (599.5, 457.6 and 718.5 mV), because the victim's bits now meet different bits of the neighbours' PRBS9 and PRBS11 in the 136 compared.

## Not covered

- The window is taken at the register's D pins. The tx_word wire from the logic's pins is not modelled, so its delay moves both edges earlier at the logic's pins.
- The crossed corners were not run.
