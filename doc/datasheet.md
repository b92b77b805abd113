# norvane lane datasheet

norvane is a 16 Gb/s single-ended die-to-die lane in ASAP7 at 0.7 V. Data cross a 3 mm interposer trace from a source-series-terminated driver to an unterminated receiver. A forwarded 8 GHz quadrature clock pair is distributed to sixteen lanes, and each lane places its own half-rate sampling clocks with a 64-code interpolator steered by a bang-bang loop in its logic. The phase detector takes late votes only from rising data transitions and early votes only from falling ones.

The design is pre-layout. Every analog block is an xschem schematic simulated in ngspice 45, so no figure here comes from an extracted layout. Each figure is marked as one of:

- schematic (a transistor bench in ngspice on the ASAP7 models)
- model (the Python link model, built inside the bench from that corner's transistor characterisation)
- RTL (the logic in Icarus, closed around the model)
- flow (the logic taken through the kit's OpenROAD flow)

The tables between the `made by` markers are written by `make datasheet` from one sign-off run folder, and each names the run that made it. Edit the generator, not the tables.

## Function

The [block diagram](../README.md#block-diagram) is in the README. Each lane is made of four groups of blocks.

- The transmitter has an eight-bit input register on ck2, two 4:1 serialisers (`ser4`) and a 2:1 mux at 8 GHz (`ser2`), clocked by the divider `txdiv`, then the driver `txdrv` and the bump `pad`. The buffer `ck2port` sends ck2 to the logic as `ck2tx`.
- The receiver has the calibration switch `rxfe`, four StrongARM slicers with 6-bit offset trim (D0, E0, D1 and E1), two single-edge phase detectors (`sepd`) and the 1:4 deserialiser `deser4`, which also divides the data clock down to the 2 GHz word clock.
- The clock path has the forwarded-clock receivers `ckrx` and the sixteen-lane distribution `ckdist`, both shared by the link, then the interpolator `pi` with its bias `pibias`, and `ckbuf`, which drives the slicer clocks and, separately, the deserialiser clocks.
- The logic holds the transmit and receive gearboxes, the loop filter and mirror detector, the trim search, the word alignment, the PRBS7 generator and checker, the sequencer and the APB registers, for sixteen lanes. The core runs on one 1 GHz clock. Each lane's transmit side runs on that lane's own `ck2tx` and its receive side on its own word clock, and core words cross both ways through four-deep Gray-pointer FIFOs.

The UI is 62.5 ps. The interpolator code has 6 bits in four quadrants of 16 steps, 1.95 ps a step nominally. The logic sends it as 16 thermometer lines and two sign lines, so one step toggles exactly one line, and `pi` retimes them on the receive word clock.

## Ports

### Logic (`norvane_top`)

Lane fields are packed from lane 0 at bit 0, so lane n of `rx_word` is `rx_word[24n+23:24n]`.

| port | direction | width | clock domain | meaning |
|---|---|---|---|---|
| `clk_core` | in | 1 | | 1 GHz core clock, with no fixed phase to any lane's `clk_tx` or `rx_clk` |
| `clk_tx` | in | 16 | | each lane's 2 GHz transmit word clock (`ck2tx` of its serialiser) |
| `reset_n` | in | 1 | asynchronous | reset, active low, released separately in each clock domain |
| `psel`, `penable`, `pwrite` | in | 1 each | `clk_core` | APB control |
| `paddr` | in | 12 | `clk_core` | APB byte address |
| `pwdata` | in | 32 | `clk_core` | APB write data |
| `prdata` | out | 32 | `clk_core` | APB read data |
| `pready` | out | 1 | `clk_core` | low in a read's first three access cycles (three wait states), high otherwise |
| `pslverr` | out | 1 | `clk_core` | set for an access to an unmapped address |
| `rx_clk` | in | 16 | | each lane's 2 GHz receive word clock (`ck2` of its `deser4`) |
| `rx_word` | in | 16 x 24 | `rx_clk` of the lane | deserialiser word (`out0` to `out23` of the lane), launched on the rising edge and taken on the falling edge |
| `tx_data` | in | 16 x 16 | `clk_core` | core data, sent while the lane's pattern is core data |
| `far_request` | in | 16 x 2 | `clk_core` | pattern asked for by the far lane's `request` (0 core data, 1 PRBS7, 2 marker, 3 idle) |
| `tx_word` | out | 16 x 8 | `clk_tx` of the lane | word to the serialiser, bit 0 sent first. It must change 20 to 400 ps after the rising edge of the lane's `clk_tx` port (see Transmit interface) |
| `rx_data` | out | 16 x 16 | `clk_core` | received word, aligned, bit 0 oldest |
| `rx_valid` | out | 16 | `clk_core` | `rx_data` holds a new word |
| `request` | out | 16 x 2 | `clk_core` | pattern this lane needs from the far transmitter, coded as `far_request` |
| `therm` | out | 16 x 16 | `clk_core` | interpolator thermometer lines |
| `sign` | out | 16 x 2 | `clk_core` | interpolator sign lines |
| `trims` | out | 16 x 24 | `clk_core` | slicer trim codes, D0, E0, D1 and E1 from bit 0, 6 bits each |
| `cal` | out | 16 | `clk_core` | ties the slicer input to vref during the trim search |
| `ready` | out | 16 | `clk_core` | lane in READY |
| `fail` | out | 16 | `clk_core` | lane in FAIL |

### Analog lane

These are the ports of one lane as the lane testbench connects it (`spice/lane.sp`, over `tx`, `rx` and `ckpath`). The testbench's neighbour drivers (`aggr1` and `aggr3` beside the data lane, `aggr_cki` and `aggr_ckq` outside the two clock lanes, all on `vdd_aggr`) are not part of the lane. Signals from and to the logic are CMOS levels on the lane's supplies.

| port | direction | width | clock domain | meaning |
|---|---|---|---|---|
| `ck8`, `ck8b` | in | 1 each | | 8 GHz transmit clock pair |
| `rst_tx` | in | 1 | | resets `txdiv` to a known phase |
| `wb0` to `wb7` | in | 8 | `ck2tx` | transmit word (`tx_word` of the logic), true bits, into the serialiser's input register, which takes it on ck2's rising edge |
| `ck2tx` | out | 1 | | 2 GHz transmit word clock to the logic (`clk_tx`), ck2 through `ck2port` and an estimated 100 um wire to the logic's clock pin |
| `cki`, `ckq` | in | 1 each | | forwarded 8 GHz clocks, I and Q, with CKQ a quarter period (31.25 ps) after CKI, at the clock lanes' drivers (their traces and receivers are inside `ckpath`) |
| `vref` | in | analog | | slicer reference |
| `cal` | in | 1 | `clk_core` | `rxfe` isolates the pad and ties the slicer input to `vref` |
| `rst_rx` | in | 1 | | resets the `deser4` divider, retimed on the data clock |
| `therm0` to `therm15`, `sign0`, `sign1` | in | 18 | retimed on `ck2` | interpolator code lines |
| `trim_d0_5` to `trim_e1_0` | in | 4 x 6 | `clk_core` | offset trim of D0, E0, D1 and E1, most significant bit first |
| `out0` to `out23` | out | 24 | `ck2` | oldest bit first: D0 data (`out0` to `out3`), D1 data (4 to 7), late0 (8 to 11), early0 (12 to 15), late1 (16 to 19), early1 (20 to 23) |
| `ck2` | out | 1 | | 2 GHz receive word clock, the data clock divided by four (`rx_clk`) |
| `vdd_logic` | supply | | | nothing inside the lane; the testbench's stand-in for the logic's output register |
| `vdd_ser`, `vdd_drv` | supply | | | serialiser and divider, driver |
| `vdd_rx` | supply | | | `rxfe`, slicers, phase detectors and deserialiser |
| `vdd_ckdrv`, `vdd_ckrx` | supply | | | forwarded-clock drivers, clock receivers and `ckdist`, shared by sixteen lanes |
| `vdd_pi`, `vdd_ckbuf` | supply | | | interpolator and bias, clock buffers |
| `vss` | ground | | | |

The supplies are separate so that the benches can charge energy to each block.

## Registers

The registers are an APB slave on `clk_core` with 32-bit registers. Each lane's registers sit inside the hardened lane, next to the logic they set and report. The top keeps IDENTITY, ENABLE, READY and FAIL, and reaches the lanes over a shared lane bus with one select line a lane. The top takes APB into flops on every edge before decoding it, because APB arrives with 400 ps of the core cycle gone. A transfer is decoded from its setup phase and then passes one stage an edge, counted from the edge that ends the setup phase:

| edge | read | write |
|---|---|---|
| 0 | bus taken into flops | bus taken into flops |
| 1 | lane bus driven, gains clamped | lane bus driven, gains clamped |
| 2 | lane read data loaded | register written, ERRORS or FIFO flag clear pulsed |
| 3 | `prdata` loaded from the OR of the sixteen lanes and the top's own registers | |

A write has no wait state and lands on edge 2, the edge after its access phase ends, so a read whose setup phase follows the write's access phase returns the new value. ENABLE is written on the same edge. A read has three wait states: `pready` is low in its first three access cycles, and `prdata` is valid in the fourth. `pslverr` is decoded from the bus itself and is valid in every access cycle. An access to an unmapped address (lane offsets 0x18 and 0x1C, or anything outside 0x000 to 0x00C and 0x100 to 0x2FF) sets `pslverr`, and a write to a read-only register is ignored with no error. The global registers are decoded at their exact addresses, while in the lane space `paddr[1:0]` is ignored.

Lane n has its registers at 0x100 + 0x20 n, so lanes 8 to 15 sit at 0x200 to 0x2E0. Bits not listed read 0.

| offset | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x000 | IDENTITY | | [31:0] | RO | 0x4E560001 | identity |
| 0x004 | ENABLE | enable | [15:0] | RW | 0 | bit n enables lane n |
| 0x008 | READY | ready | [15:0] | RO | 0 | bit n is set while lane n is in READY |
| 0x00C | FAIL | fail | [15:0] | RO | 0 | bit n is set while lane n is in FAIL |
| lane + 0x00 | CONTROL | kp | [3:0] | RW | 4 | proportional gain, 2^-kp codes a vote |
| | | ki | [7:4] | RW | 8 | integral gain, 2^-ki of the proportional step |
| | | start code | [13:8] | RW | 0 | code loaded in RESET and TRIM |
| | | pattern | [17:16] | RW | 0 | what this lane sends: 0 the far lane's request, 1 core data, 2 PRBS7, 3 marker |
| | | trim override | [18] | RW | 0 | skip the search and use TRIM_OVERRIDE |
| lane + 0x04 | TRIM_OVERRIDE | D0 | [5:0] | RW | 32 | trim code used while the override is set |
| | | E0 | [13:8] | RW | 32 | |
| | | D1 | [21:16] | RW | 32 | |
| | | E1 | [29:24] | RW | 32 | |
| lane + 0x08 | STATUS | state | [2:0] | RO | 0 | sequencer state (see below) |
| | | receive overflow | [3] | RO, a write clears | 0 | sticky: the receive FIFO dropped a word |
| | | fail code | [6:4] | RO | 0 | step that failed |
| | | receive underflow | [7] | RO, a write clears | 0 | sticky: the receive FIFO found no word in a read slot |
| | | code | [13:8] | RO | 0 | interpolator code |
| | | transmit overflow | [14] | RO, a write clears | 0 | sticky: the transmit FIFO dropped a word |
| | | transmit underflow | [15] | RO, a write clears | 0 | sticky: the transmit FIFO found no word in a read slot |
| | | slip | [19:16] | RO | 0 | bit slip of the word alignment |
| | | trim flags | [23:20] | RO | 0 | search ended at 0 or 63, D0 at bit 20, then E0, D1, E1 |
| | | quarter turns | [31:24] | RO | 0 | quarter turns made by the mirror detector since reset |
| lane + 0x0C | TRIMS | D0, E0, D1, E1 | as TRIM_OVERRIDE | RO | 32 each | trims in force |
| lane + 0x10 | LOCK | lock words | [15:0] | RO | 0 | words spent in ACQUIRE, saturating, cleared in RESET |
| lane + 0x14 | ERRORS | error bits | [31:0] | RO, a write clears | 0 | PRBS7 error bits counted in READY, held once above 0xFFFFFFE0 |

The gains are clamped when CONTROL is written. kp is held to 4 to 12 and ki to 8 to 12. Where kp + ki would exceed 16, ki is taken down first, not below 8, and then kp. For example, kp = 12 and ki = 12 are stored as kp = 8 and ki = 8.

A write to STATUS, with any data, clears its four FIFO flags. A flag raised in the transmit domain reaches STATUS two to four core cycles after the event, so one raised just before the write can read set again after it.

## Transmit interface

Each lane's logic launches `tx_word` from its own output register on the lane's `clk_tx`. The serialiser takes the word in its input register on the next rising edge of ck2, so the word must change inside a window that spans nearly the whole 500 ps period. The window is measured at the register's D pins by the `serial` bench, which sweeps the word change against ck2 and requires 64 PRBS7 words serialised whole at each edge. It is counted again from the `ck2tx` port, which lags ck2 by the port buffer and its wire. The SDC (`flow/norvane_top.sdc`) budgets `tx_word` to change 20 to 400 ps after the rising edge of the lane's `clk_tx` port, and the row `tx_window_margin` holds at least 10 ps between that budget and the measured window at every corner.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| window at the register, from ck2's rising edge (ps) | 2.0 to 484.8 | 2.5 to 479.7 | 2.7 to 486.6 |
| ck2 to `ck2tx` (ps) | 33.3 | 46.6 | 24.9 |
| window from the `ck2tx` port (ps) | -31.1 to 451.4 | -43.8 to 433.2 | -22.1 to 461.6 |
| margin to the SDC budget, early / late (ps) | 51.1 / 51.4 | 63.8 / 33.2 | 42.1 / 61.6 |

These figures come from the `serial` bench in the signoff run of commit 77e7584 in .ci/run on a clean clone, at 3 ps resolution. The `tx_word` wire from the logic's pins to the serialiser is not modelled, so its delay must come out of the budget.

## Bring-up sequencer

Each lane has its own sequencer, started by its ENABLE bit. Time-outs count core words (1 GHz cycles) from the entry into the state, and clearing the enable bit returns the lane to RESET, with the fail code cleared, from any state.

| state | code | the lane | far end sends | next state when | time-out (words) | fail code |
|---|---|---|---|---|---|---|
| RESET | 0 | holds the loop at the start code | PRBS7 | enabled and 16 valid words have come through the FIFO | 64, only while enabled | 1 |
| TRIM | 1 | sets `cal` and searches D0, D1, E0 and E1 in turn | PRBS7 | the search is done, or at once with the trim override | 1024 | 2, or 3 when a search ends at 0 or 63 |
| ACQUIRE | 2 | holds the loop for 10 words, then runs it with the mirror detector | PRBS7 | 128 words running with no PRBS7 error | 4096 | 4 |
| ALIGN | 3 | slips one bit after each word that is not the marker | marker | the marker is read twice running | 512 | 5 |
| CHECK | 4 | runs the loop | PRBS7 | 128 words running with no PRBS7 error | 1024 | 6 |
| READY | 5 | runs the loop and counts PRBS7 error bits | core data | the lane is disabled | none | |
| FAIL | 6 | holds the code and the trims | core data | the lane is disabled | none | |

The RESET time-out counts only the words in which the lane is enabled, so a lane enabled long after it entered RESET, or enabled again after a disable, fails with code 1 when its 16 valid words have not come within 64 words of the enable.

The trim search is a successive approximation over the 6-bit code. Each trial waits 10 words for the trim to reach the slicer and the samples to return, counts the slicer's ones over 8 words (64 samples) and keeps the bit when more than 32 are ones. One more trial is made at the code above the result, and the code whose count lies nearer 32 is kept. The edge slicers are seen only through the votes, so while E0 and E1 are searched D0 is parked at 63 and D1 at 0.

In ACQUIRE the loop is held for its first 10 words, until the words sampled under `cal` have left the receive pipeline. The mirror detector then watches windows of 64 words. When more than 32 words of a window carry PRBS7 errors while the code stays within 2 codes, or when no vote arrives in the whole window, it turns the code by a quarter (16 codes, one a word). This happens only in ACQUIRE, and in no other state does the code move by more than one code a word.

The marker is 0x4F1A, sent from bit 0. Its 16 rotations all differ, and its rising and falling transitions each follow runs of one bit and of three bits or more, so it keeps late and early votes at the PRBS7 lock point.

![Bring-up of sixteen RTL lanes](datasheet_training.png)

The plot shows the sixteen lanes of the logic bench, started from sixteen codes round the circle with offsets on all four slicers. Lane 5 has an E0 offset beyond the trim range, and it ends in FAIL with fail code 3. The dotted lines are the model's eye centre and the code 32 away, both valid lock points. The other lanes lock within a few codes of one of them during ACQUIRE and go on through ALIGN and CHECK to READY.

## Specification

The table holds every row of the specification's locked limits and the project's own rows, each with its limit and its figure at tt, ss and ff. A blank cell is a corner at which the row is not stated. A cell reading "not run" has no figure in the run, and such a row is never counted as met. The status is the sign-off's own verdict on the row. The logic, reset and flow benches run once with no corner, and their rows are listed apart.

<!-- specification: made by scripts/datasheet.py (make datasheet), do not edit -->
Run: sign-off run of commit 22e968b.

| row | bench | kind | limit | unit | tt | ss | ff | status |
|---|---|---|---|---|---|---|---|---|
| `prbs_errors_tt` PRBS7 at 16 Gb/s through serialiser, driver, channel, slicers and deserialiser, in transistors, typical corner | lane | schematic | at most 0 | errors | 0 |  |  | met |
| `prbs_errors` PRBS7 at 16 Gb/s through the transistor lane with both neighbours switching, every corner | lane | schematic | at most 0 | errors | 0 | 0 | 0 | met |
| `prbs_bits` bits compared with those sent in the transistor lane run | lane | schematic | at least 127 | bits | 136 | 136 | 136 | met |
| `eye_height` eye height at the slicer input, aggressors switching (transistors) | lane | schematic | at least 120 | mV |  | 425.4 |  | met |
| `eye_width` eye width at the slicer input, aggressors switching (transistors) | lane | schematic | at least 0.55 | UI |  | 0.7969 |  | met |
| `slicer_offset` residual input offset after trim, worst slicer of the fixed-seed mismatch run (transistors) | slicer | schematic | at most 12 | mV | 4.25 | 4.75 | 3.25 | met |
| `interp_step` largest phase step between adjacent codes, the wrap from 63 to 0 included (transistors) | interp | schematic | at most 4.5 | ps | 2.216 | 2.215 | 2.613 | met |
| `interp_monotonic` smallest phase step between adjacent codes, the wrap included: monotonic over 360 degrees (transistors) | interp | schematic | at least 0 | ps | 1.734 | 1.656 | 1.423 | met |
| `interp_codes` codes measured around the full circle (transistors) | interp | schematic | at least 64 | codes | 64 | 64 | 64 | met |
| `interp_glitch` data-clock edges missing, extra or moved by more than one step while the code steps across each quadrant boundary and the wrap, clocks running (transistors) | interp | schematic | at most 0 | edges | 0 | 0 | 0 | met |
| `interp_step_wire2x` largest interpolator step with every local wire load doubled (transistors), at cwire = 3e-16 | interp | schematic | at most 4.5 | ps | 2.115 | 2.512 | 2.601 | met (stretch) |
| `energy` serialiser, driver, receiver, interpolator and clock buffers, forwarded-clock lanes shared over 16 (transistors) | lane | schematic | at most 0.8 | pJ/bit | 0.2345 |  |  | met |
| `lock_model` lock from the worst initial phase (model) | model | model | at most 2000 | word clocks | 2500 | 2500 | 2500 | missed |
| `timing_margin` timing margin at an estimated 1e-15 rate with 0.4 ps rms random jitter, crosstalk, interpolator INL and dither (model) | model | model | at least 0.25 | UI | 0.2632 | -0.04328 | 0.3176 | missed |
| `dither` locked dither under the single-edge rule over that under the Alexander rule, PRBS7 (model) | model | model | at most 0.7 | ratio | 0.4887 | 0.4811 | 0.4417 | met (stretch) |
| `model_agreement` model eye height against the transistor eye height at the same corner | lane | model against schematic | at most 20 | % | 2.361 | 1.079 | 0.6339 | met |
| `ibis_agreement` eye height from the IBIS driver model and the channel against the transistor eye height | lane | IBIS against schematic | at most 20 | % | 2.776 | 1.53 | 0.8691 | met |
| `ami_agreement` eye height at the sampling phase found by the AMI receiver model against the transistor eye height | lane | AMI against schematic | at most 20 | % | 10.76 | 5.677 | 2.111 | met |
| `ckbuf_margin` worst-code mixer amplitude over the smallest that still toggles every clock output in every cycle with its loads (transistors) | interp | schematic | at least 2 | ratio | 32.03 | 6.738 | 64.23 | met |
| `vote_setup` smallest setup slack of the votes at deser4's sampling edge, less the sampling flop's own setup time (transistors) | rxdig | schematic | at least 0 | ps | 57.8 | 43.9 | 65.9 | met |
| `vote_hold` smallest hold slack of the votes at deser4's sampling edge, less the sampling flop's own hold time (transistors) | rxdig | schematic | at least 0 | ps | 47.5 | 52.8 | 42.3 | met |
| `sepd_setup` smallest setup slack of the slicer outputs at the phase detectors' sampling edges, slicer and detector clocks from ckbuf's own drivers, less the sampling flop's own setup time (transistors) | rxdig | schematic | at least 0 | ps | 36.5 | 29.6 | 40.3 | met |
| `sepd_hold` smallest hold slack of the slicer outputs at the phase detectors' sampling edges, slicer and detector clocks from ckbuf's own drivers, less the sampling flop's own hold time (transistors) | rxdig | schematic | at least 0 | ps | 14.7 | 15.1 | 12.6 | met |
| `ck2_lead` smallest time from a ck2 rising edge to the next change of deser4's ckdb shift register, less the output flop's own hold time (transistors) | rxdig | schematic | at least 0 | ps | 35.9 | 25.8 | 40.1 | met |
| `ck2_tap_setup` smallest time from a change of deser4's ckdb shift register to the next ck2 rising edge, less the output flop's own setup time (transistors) | rxdig | schematic | at least 0 | ps | 69 | 68.4 | 68.3 | met |
| `tx_window_margin` smaller margin between the serialiser's input window, counted from the lane's clk_tx port, and the tx_word budget of the SDC, at every corner (transistors) | serial | schematic | at least 10 | ps | 51.09 | 33.21 | 42.1 | met |
| `tx_launch_latest` earliest change of the lane deck's transmit word after its clk_tx port edge, less the latest change that the SDC's tx_word budget allows, so that the lane's rows carry a word launched as late as the logic may launch it (transistors, ideal delay on the stand-in output register's clock) | lane | schematic | 0 to 10 | ps | 2.437 | 3.405 | 2.014 | met |
| `sample_offset` data slicer sampling instant against the centre of the transistor eye at vref over the compared bits, worse of D0 and D1 (transistors, code and trims from the RTL trained on the model) | lane | schematic | -0.094 to 0.094 | UI | 0.03783 | -0.07773 | -0.0557 | met |
| `drift_errors` PRBS7 error bits while the locked loop tracks a phase drift of 0.02 and 0.25 ps a word each way, 600 core words a run (model) | model | model | at most 0 | errors | 0 | 0 | 0 | met |
| `drift_lost` drift runs in which the loop lost the eye, a sampling instant 0.5 UI or more from the moving centre (model) | model | model | at most 0 | runs | 0 | 0 | 0 | met |
| `clock_spacing` worst error over 16 mismatch seeds at codes 15, 16, 40 and 56 of the clkd0 to clke0 spacing against a quarter period and of the clkd0 to clkd1 spacing against half a period, rising crossings at vdd/2 at ckbuf's slicer outputs (transistors) | spacing | schematic | at most 1.95 | ps | 6.76 | 8.229 | 5.261 | missed |
| `clock_spacing_budget` worst spacing error of the spacing bench less the corner's worst_ps in the committed spacing file that the link model reads, so that the file follows the circuit (transistors) | spacing | schematic | -0.01 to 0 | ps | 0 | -0.001 | -0.009 | met |
| `slicer_cal_agree` seeds of the fixed-seed mismatch run whose slicer, with cal set and the pad toggling, reads at the kept code otherwise than the data-mode search at vref, or reads other than 1 one code below it and 0 one code above (transistors) | slicer | schematic | at most 0 | seeds | 0 | 0 | 2 | missed |

Rows of benches that run once, with no corner:

| row | bench | kind | limit | unit | value | status |
|---|---|---|---|---|---|---|
| `logic_bench` self-checking logic bench closed around the model, sixteen lanes | logic | RTL | at most 0 | failures | 0 | met |
| `lock_logic` lock from the worst initial phase, RTL loop closed around the model | logic | RTL | at most 2000 | word clocks | 338 | met |
| `logic_cal_fail` a lane whose slicer offset is beyond the trim range ends flagged as failed while the others come up | logic | RTL | at least 1 | lanes | 1 | met |
| `reset_unknowns` outputs that are X or Z after reset in Icarus | reset | RTL | at most 0 | outputs | 0 | met |
| `flow_route` detailed-route violations in the routed logic | flow | flow | at most 0 | violations | 0 | met |
| `flow_derate` on-chip-variation derate applied in the flow's timing | flow | flow | at least 5 | % | 5 | met |
| `flow_setup_slow` worst setup slack at the slow corner | flow | flow | at least 0 | ps | 47.35 | met |
| `flow_hold_slow` worst hold slack at the slow corner | flow | flow | at least 0 | ps | 23.25 | met |
| `flow_setup_fast` worst setup slack at the fast corner | flow | flow | at least 0 | ps | 162.8 | met |
| `flow_hold_fast` worst hold slack at the fast corner | flow | flow | at least 0 | ps | 12.66 | met |
| `idle_shifted_words` core words delivered shifted against those sent, from the first of 5,000 constant words in READY on all sixteen lanes to the end of the case (RTL on the model) | logic | RTL | at most 0 | words | 0 | met |
| `idle_quarter_turns` quarter turns made by the sixteen lanes from the first constant word in READY to the end of the idle case (RTL on the model) | logic | RTL | at most 0 | turns | 0 | met |
| `idle_prbs_errors` PRBS7 errors counted by the sixteen lanes' checkers once traffic returns after the 5,000 constant words (RTL on the model) | logic | RTL | at most 0 | errors | 0 | met |
| `mirror_band_turns` quarter turns made by the mirror starts on the parameter set whose first-order 48 ps channel leaves a neutral band at the mirror phase; each start must still lock (RTL on the model) | logic | RTL | at least 1 | turns | 2 | met |
| `fifo_walk_flag` lanes whose FIFO flag set, read in STATUS and cleared on a write to STATUS while their clocks walked against clk_core past the FIFOs' slack, one later and one earlier (RTL on the model) | logic | RTL | at least 1 | lanes | 2 | met |
| `fifo_flags_other` FIFO flags read in STATUS at the end of every lane's script in every other case of the logic bench, in which two lanes sweep both their clocks 249 ps either way against clk_core (RTL on the model) | logic | RTL | at most 0 | flags | 0 | met |

Rows not met or not run, with the reason on the pending list:

- `lock_model`, missed: 2,500 word clocks (the whole run) against 2,000 at every corner in the sign-off run of 22e968b, since CKI and CKQ share one coupled trace: each clock picks up part of the other, which moves D and E by +-0.9 ps at tt and +-1.2 ps at ss in a 32-code pattern, and the locked loop, whose dither already reached the 0.1 UI lock band (model_lock_band), now leaves it late in some starts; with the delay tables of the quiet-neighbour path the same model locks in 228 and 470 words at tt and ss (clock-crosstalk.md); a shield or wider space between the two clocks, a quadrature trim and a lower proportional gain were not tried
- `timing_margin`, missed: the model's timing margin is -0.043 UI at ss against 0.25 (0.263 at tt, 0.318 at ff) in the sign-off run of 22e968b (datasheet, Timing budget), since it takes the worst D to E or D0 to D1 spacing error under mismatch (8.23 ps at ss, see clock_spacing) and half the clock crosstalk jitter (4.16 ps peak to peak at ss) off each wall; before both terms it was 0.318 UI at ss in the sign-off run of d9288f6; no attempt on the margin itself yet, it follows clock_spacing
- `clock_spacing`, missed: the worst spacing error of the slicer clocks over 16 mismatch seeds is 6.76 / 8.23 / 5.26 ps at tt / ss / ff against 1.95 ps in the sign-off run of 22e968b (sigma 2.5 to 3.3 ps in signoff sim runs before it, interp-spacing.md); most of it is the input offset of ckbuf's CML pairs, met by the mixer output at about 7 mV/ps; three attempts on the cells at tt, none taken into the design yet (interp-spacing-attempts.md): an offset loop from ckbuf's second stage to its AC-coupled first pair (two codes: worst 4.98 ps), that loop with the first and middle inverters at 8 and 12 fins (3.00 ps from the whole bench, every interp row met at tt), and with pi's unit tails at 16 fins as well (two codes: 2.74 ps); pi alone leaves 0.8 ps sigma
- `slicer_cal_agree`, missed: at ff two of the 32 seeds (7113 and 7129), whose data-mode threshold lies 0 to 0.5 mV above vref, read 1 at the kept code with cal set and the pad toggling, in the sign-off run of 22e968b and a signoff sim run before it; tt and ss agree on every seed; the cause is not isolated (slicer-cal-data-offset.md); one attempt, the pad crossing moved to where data crosses in the lane, which cleared a third seed
<!-- end of specification -->

Some limits of these figures are worth keeping in mind:

- The transistor lane compares a short run of bits at each corner (the `prbs_bits` row). Zero errors over so short a run says nothing about a low error rate, and ngspice's devices add no noise in a transient.
- The timing margin and the bathtub below are model estimates at 1e-15 with 0.4 ps rms random jitter. The model's transmit jitter (3.1 ps peak to peak) and slicer noise (1 mV rms) are estimates stated in its parameters, not simulated.
- The channel is our own coupled RLGC model of the 3 mm trace, fitted to 2.5 dB of |S21| at 8 GHz at tt. No compliance with a standard is claimed.
- The transistor lane runs open loop at the interpolator code and slicer trims that one lane of the RTL reached on that corner's model.

![Slicer input eye at ss](datasheet_eye_ss.png)

The eye at ss is drawn over exactly the bits the lane compared, at the slicer input, with both neighbours switching. The dashed line is vref.

![Timing bathtub at each corner](datasheet_bathtub.png)

The bathtub is the model's peak-distortion opening at vref, with transmit jitter and the driver's rise and fall skew taken off each wall and random jitter added as a Gaussian tail. With 0.4 ps rms random jitter, a wall moves by about 2 ps between 1e-3 and 1e-16, so the walls stand nearly upright. The timing margin in the table is smaller than the width shown, because it is taken from the loop's locked sampling instants less INL and dither.

### Timing budget

The timing margin is taken at the loop's locked sampling instants of the worse data slicer. The bathtub walls already carry half the transmit jitter and half the rise and fall skew, and the Gaussian tail of the random jitter at 1e-15. The terms below then come off the distance from the mean instant to the nearer wall, and the margin is twice what is left, over the UI. The clock crosstalk is the peak to peak of the slicer clocks with the clock lanes' neighbours switching, measured in the characterisation, and the spacing is the worst D0 to E0 or D0 to D1 error over the spacing bench's 16 mismatch seeds (`model/params/interp_spacing.json`). Figures are from the model bench (model on the transistor characterisation) in the sign-off run of commit 22e968b.

| term (ps) | tt | ss | ff |
|---|---|---|---|
| worse slicer | D1 | D1 | D0 |
| mean instant to the nearer bathtub wall | 23.43 | 19.35 | 24.40 |
| interpolator INL, peak to peak | 1.90 | 5.38 | 3.39 |
| locked excursion of the instant | 5.40 | 5.02 | 5.11 |
| half the clock crosstalk, peak to peak | 1.14 | 2.08 | 0.70 |
| clock spacing error under mismatch | 6.76 | 8.23 | 5.27 |
| distance left | 8.22 | -1.35 | 9.93 |
| timing margin (UI, at least 0.25) | 0.263 | -0.043 | 0.318 |

The spacing error is the largest term at every corner, and with it the margin misses at ss. Both clock terms are new with the review of the clock path, and `signoff/pending` lists the row with its reasons.

![Loss and crosstalk of the 3 mm trace](channel.png)

The channel plot is drawn by `make plots` from the channel model at tt with 50 ohm ports, not from a sign-off run.

## Wire-load study

No analog block of the lane is drawn on ASAP7, so the layout's wires are estimated: every local net carries cwire (0.15 fF), and the clock distribution `ckdist` carries the wire R and C per length of the flow's layer settings. The study runs the interp, lane, model, slicer and rxdig benches once more with both doubled (`make wire-study`: cwire = 0.3 fF, and ckdist scales its wire R and C with cwire), the interpolator first, and sets each margin beside its figure at normal wires. The logic and reset benches are cycle-based RTL and have no wire loads. The serial and spacing benches are not part of it yet.

<!-- wire study: made by scripts/wire_study.py (make wire-study), do not edit -->
Normal wires: sign-off run of commit 22e968b. Doubled wires (cwire = 0.3 fF and the wire R and C of ckdist doubled): make wire-study at commit d79c4f1.
All figures are from the schematic benches, except the model rows, which come from the link model built on the same run's characterisation.

| figure | corner | normal | doubled | change |
|---|---|---|---|---|
| interpolator largest step (ps) | tt | 2.216 | 2.115 | -0.1018 |
| interpolator largest step (ps) | ss | 2.215 | 2.512 | +0.2968 |
| interpolator largest step (ps) | ff | 2.613 | 2.601 | -0.0125 |
| interpolator smallest step (ps) | tt | 1.734 | 1.784 | +0.0506 |
| interpolator smallest step (ps) | ss | 1.656 | 1.142 | -0.5137 |
| interpolator smallest step (ps) | ff | 1.423 | 1.488 | +0.0655 |
| interpolator glitch edges | tt | 0 | 0 | +0 |
| interpolator glitch edges | ss | 0 | 0 | +0 |
| interpolator glitch edges | ff | 0 | 0 | +0 |
| ckbuf margin (ratio) | tt | 32.03 | 25.62 | -6.41 |
| ckbuf margin (ratio) | ss | 6.738 | 5.121 | -1.617 |
| ckbuf margin (ratio) | ff | 64.23 | 64.23 | +0.001 |
| lane errors | tt | 0 | 0 | +0 |
| lane errors | ss | 0 | 35 | +35 |
| lane errors | ff | 0 | 0 | +0 |
| lane bits compared | tt | 136 | 136 | +0 |
| lane bits compared | ss | 136 | 136 | +0 |
| lane bits compared | ff | 136 | 136 | +0 |
| eye height (mV) | tt | 640 | 598.6 | -41.4 |
| eye height (mV) | ss | 425.4 | failed |  |
| eye height (mV) | ff | 731.4 | 732.1 | +0.7 |
| eye width (UI) | tt | 0.9062 | 0.8906 | -0.0156 |
| eye width (UI) | ss | 0.7969 | failed |  |
| eye width (UI) | ff | 0.9375 | 0.9531 | +0.0156 |
| energy (pJ/bit) | tt | 0.2345 | 0.2531 | +0.0186 |
| energy (pJ/bit) | ss | 0.1966 | failed |  |
| energy (pJ/bit) | ff | 0.2806 | 0.3039 | +0.0233 |
| code offset (codes) | tt | 2 | -1 | -3 |
| code offset (codes) | ss | -1 | failed |  |
| code offset (codes) | ff | -2 | 1 | +3 |
| sampling offset (UI) | tt | 0.03783 | -0.06517 | -0.103 |
| sampling offset (UI) | ss | -0.07773 | failed |  |
| sampling offset (UI) | ff | -0.0557 | 0.01337 | +0.06907 |
| model timing margin (UI) | tt | 0.2632 | 0.2301 | -0.03311 |
| model timing margin (UI) | ss | -0.04328 | -0.004612 | +0.03866 |
| model timing margin (UI) | ff | 0.3176 | 0.2897 | -0.02789 |
| model lock (words) | tt | 2500 | 2500 | +0 |
| model lock (words) | ss | 2500 | 137 | -2363 |
| model lock (words) | ff | 2500 | 67 | -2433 |
| slicer residual offset (mV) | tt | 4.25 | 2.75 | -1.5 |
| slicer residual offset (mV) | ss | 4.75 | 2.75 | -2 |
| slicer residual offset (mV) | ff | 3.25 | 2.75 | -0.5 |
| vote setup slack (ps) | tt | 57.8 | 41.2 | -16.6 |
| vote setup slack (ps) | ss | 43.9 | 18.3 | -25.6 |
| vote setup slack (ps) | ff | 65.9 | 55.3 | -10.6 |
| vote hold slack (ps) | tt | 47.5 | 53.9 | +6.4 |
| vote hold slack (ps) | ss | 52.8 | 63.6 | +10.8 |
| vote hold slack (ps) | ff | 42.3 | 48.5 | +6.2 |

Runs that gave no figure:

- lane at ss with doubled wires: run failed or stopped before this figure
<!-- end of wire study -->

![Change of each margin with doubled wires](wire_study.png)

At tt and ff the doubled wires cost the lane little. The eye at tt loses 41 mV and a sixty-fourth of a UI, the ff eye is unchanged, the energy rises by about 8 %, and the model's timing margin falls by 0.03 UI. The lock and timing margin rows miss with normal wires as well (see `signoff/pending`), so their doubled figures say little about the wires. The slow corner is where the doubled wires break the lane:

- The serialiser fails. The lane bench reads 35 errors in 136 bits, because the serialiser's own output already differs from the PRBS7 pattern in 37 of 138 bits, with its crossings spread over 23.7 ps. The `serial` bench is not part of the study. Run alone at ss with doubled wires on commit d79c4f1, it finds the nominal words nowhere on the line. Which of ser4, ser2 and txdiv fails has not been traced.
- The clock sweep now completes, and rxdig, the interpolator and the slicer search hold. The vote setup slack falls to 18.3 ps and the smallest interpolator step to 1.14 ps.

These failures are listed in `signoff/pending` (wire_study_ss). The lane's own rows at normal wires are not affected.

## Logic through the OpenROAD flow

The sixteen-lane logic (`norvane_top`) is taken through the kit's stock OpenROAD flow by the sign-off bench `flow` (`benches/flow.tcl`, also `make flow`), with the slow and fast corners, a 5 % derate and the SDC in ps (`flow/`). It is the only part of the design with a layout. The routed logic must have no route violation and no negative setup or hold slack at the slow and fast corners, with a derate of at least 5 %. The planted slip `tests/faults/flow_derate_swap.patch` swaps the early and late derates, and the row `flow_derate` must catch it.

### Implementation

- One lane (`flow/lane/config.mk`) is hardened once with its registers: 30.9 by 59.8 um, with its die pins along the bottom edge and its bus pins along the top (`flow/lane/pins.tcl`), routed on M2 to M5, with its own power grid ending on M5.
- The top (`flow/config.mk`) is 260 by 164 um. It places the lane sixteen times in two rows of eight that face each other, at a pitch of 31.4 um (`flow/macros.tcl`). The bus block, the core reset synchroniser and the pipelined read sit in the 20.4 um between the rows. Each lane's die ports, with its READY and FAIL flags, are on the nearer edge of the die (`flow/pins.tcl`) and go straight to the lane's pins: the top adds no port buffers, because the lane buffers its own.
- The top uses the abstract of the routed lane (a LEF, and a Liberty model at each corner).
- The bench reads the routed top and the routed lane as one netlist, with the lane's parasitics on each of the sixteen copies. It times that netlist flat in OpenSTA, one corner's Liberty at a time, against the committed `flow/norvane_top.sdc`. The lane's timing model only steers the top's own repair.
- The core ports are budgeted from the mean arrival of the core clock at the registers once the tree is built (`flow/post_cts.tcl`). In the flat timing nearly all of those registers are inside the lanes. The top's own session sees only its few registers, so it leaves the hold of the die inputs into the lanes to the lane's flow, and holds the lanes' `reset_n` pins to 300 ps of the 500 ps bound on the raw reset (see `doc/notes/flow-small-top.md`).
- Each lane's `clk_tx` is its own clock, and `tx_word` is budgeted against its own lane's `clk_tx` port: it must change 20 to 400 ps after the port's rising edge (see Transmit interface). Every path between `clk_core` and a lane clock is bounded by 500 ps with no hold check, because the core clock has no designed phase to any lane clock.
- The flow's `make lvs` fails on this platform as installed and is not called.

Earlier floorplans and their figures are in `doc/notes/flow-floorplan.md` (the flat flow, the 4 by 4 grid, the single row, the smaller die) and `doc/notes/flow-transmit-clocks.md` (the top that held every lane's registers). The synthesis-only timing of the flat netlist is in `doc/notes/flow-synthesis-timing.md`.

The table below is generated from the sign-off run that it names. `doc/flow_routed.png` draws the routed top of that run: the lanes outlined and numbered, the top's own cells in yellow, and the routing metals in three colours.

![Routed logic](flow_routed.png)

<!-- flow: made by scripts/datasheet.py (make datasheet), do not edit -->
Run: sign-off run of commit 22e968b.

| figure | value | unit | limit | status |
|---|---|---|---|---|
| worst setup slack, slow corner | 47.35 | ps | at least 0 | met |
| worst hold slack, slow corner | 23.25 | ps | at least 0 | met |
| worst setup slack, fast corner | 162.8 | ps | at least 0 | met |
| worst hold slack, fast corner | 12.66 | ps | at least 0 | met |
| detailed-route violations | 0 | violations | at most 0 | met |
| timing derate | 5 | % | at least 5 | met |
| die area of the top | 42640 | um2 |  | printed by the flow bench |
| die area of one hardened lane | 1853 | um2 |  | printed by the flow bench |
| standard-cell area, sixteen lanes and the top | 14660 | um2 |  | printed by the flow bench |
| standard cells, sixteen lanes and the top | 106674 | cells |  | printed by the flow bench |
| standard cells in one lane | 6598 | cells |  | printed by the flow bench |
| standard cells in the top | 1106 | cells |  | printed by the flow bench |
| signal nets in the top | 3563 | nets |  | printed by the flow bench |
| hold buffers in the top | 261 | cells |  | printed by the flow bench |
| total power, slow corner (vectorless) | 44.54 | mW |  | printed by the flow bench |
| total power, fast corner (vectorless) | 73.72 | mW |  | printed by the flow bench |
| flow run time, lane and top | 1079 | s |  | printed by the flow bench |
| flow CPU time, lane and top | 4005 | s |  | printed by the flow bench |
<!-- end of flow -->
