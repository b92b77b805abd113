# Flow: one hardened lane, and the floorplan of sixteen

## Why the lane is hardened once

Flat, the sixteen lanes and the register block are some 81,000 cells, and the last flat run stopped in global route after more than 40 minutes (flow-run-time.md). The flow must run twice in CI, once for the rows and once for the planted derate slip, inside a 60-minute bound shared with the transistor benches.

So `benches/flow.tcl` runs the stock flow twice:
- `flow/lane/config.mk` hardens one lane (4,790 cells after synthesis) down to its abstract: a LEF and a Liberty timing model at the slow and the fast corner.
- `flow/config.mk` then takes the top (the register block, the reset synchronisers and the state decoders, 5,539 cells) with sixteen copies of that lane as macros.

The slang frontend makes a lane a black box once its Liberty view is loaded. It passes every parameter of the module, so the lane has none: its marker word is the default of the gearbox and of the aligner.

The bench does not judge timing on the lane's model. It reads the two routed netlists back as one, gives each of the sixteen lane instances the lane's parasitics, and times the whole in OpenSTA, one corner at a time, against the committed top SDC. `flow/lane/lane.sdc` only shapes the lane's own repair: its budgets follow the top's SDC for the die ports, and give 300 ps of the core cycle to the register block's side of each configuration input and 600 ps to each status output.

On an otherwise idle machine with 8 cores, the lane took 6.5 minutes. Detailed route was 3 min 20 s of that: about 1,000 violations after the first pass, and none after the fifth.

## Floorplans tried for the top

1. **4 by 4 grid, register block in a cross between the lanes.** Channels of 5.7 um, with a 21.7 um cross.
   - Global placement's routability mode went through more than 20 rounds of cell inflation. It reported 4.5 % of the routing tiles overflowed at the first round.
   - Detailed placement then found no place for one register (DPL-0036).
   - With 12 and 30 um channels, the overflow was about the same (604 at the first round, 522 at the fourth).
   - The lanes' pins were spread over all four sides. So the die wires of the inner lanes, and every lane's register wires, crossed the same channels.
2. **One row of sixteen lanes.** Each lane's die pins were on its bottom edge, facing the die ports beneath the row, and its register pins on its top edge, facing the register block above.
   - With routability mode, global placement did not settle: overflow held at 0.136 while the penalty grew.
   - Without routability mode, placement took 1 min 40 s, and global route ended with no overflow after four extra rounds.
   - But after the clock tree the top missed setup by 695 ps (tx_word and the read data path `prdata`) and hold by 99 ps. The row was 684 um long: the read multiplexer gathers every lane's status across it, and the clk_tx tree spans it.
3. **Two rows of eight lanes facing each other across the register block.** Each lane is twice as tall as wide.
   - The die pins face the nearer edge.
   - The read multiplexer spans about 240 um instead of 680.
   - Routability mode is off (`GPL_ROUTABILITY_DRIVEN = 0`).
   - The results are in the section below.

## Timing found on the placed top, and what changed

On the two-row floorplan, timing after the clock tree (the flow's own timing, with the lane's model at both corners) missed in two places.

**tx_word: −304 ps at the slow corner.** The path was timed from the clk_tx port:
- 133 ps for the port to drive the tree's root;
- 250 ps of tree;
- 270 ps inside the lane from its clock pin to its tx_word pin.

The SDC now counts tx_word from the mean arrival of clk_tx at the registers, as it already did for the core ports. That states a requirement on the serialiser: its word clock must be a leaf of the same clk_tx tree. The requirement is written into the SDC and the datasheet. The transistor benches do not simulate the logic, so no bench checks it.

**The APB paths: −271 ps (prdata) and −205 ps (writes).** APB arrives 400 ps into the core cycle. The address decode, the read multiplexer over sixteen lanes and the gain clamp on writes did not fit in the 600 ps left. The register block now takes the bus into flops on every edge before decoding it:
- A write lands one cycle after its access phase.
- A read has one wait state: `pready` is low in its first access cycle.
- The register test (`tests/rtl_registers.py`) and the logic bench's APB driver now follow `pready`.
- The register test checks the wait states: none on a write, one on a read.

After these two changes the same floorplan had −9.5 ps of setup after the clock tree (request[16]) and −20 ps after global route (prdata[18]), both in the flow's own two-corner session with the lane's model.

## Run time

The first detailed-route pass of that top took 9 min 12 s on 8 cores (54 CPU minutes) and left 6,810 violations. Two changes followed:
- The die was shrunk to 238 by 143 um, from 250 by 178. The strips along the edges went from 12 to 6 um, and the space between the rows from 46 to 20 um.
- The lane's abstract was written after its clock tree, and the lane's routing ran beside the top's flow. That abstract's LEF was byte for byte the same as the routed lane's, because the lane's grid already has shapes on M1 to M5 and the abstract blocks every layer that has one. Its Liberty models were not the same (see below).

## Attempts after the shrink

- **238 by 143 um, 20 um between the rows.** Global route needed 16 extra rounds, and global route with its repair took 11 minutes. Detailed route's first pass then took 8 min 27 s and left 9,959 violations. The run was stopped.
- **Back to 250 by 178 um, without the flow's port buffers** (`DONT_BUFFER_PORTS`). Hold repair after the clock tree reached the resizer's buffer limit (RSZ-0060) with 1,843 hold buffers on the lanes' tx_data inputs and the staged APB flops. The flow stopped there, so the port buffers are back.
- **250 by 178 um with port buffers, READY and FAIL beside their lanes, the lane's abstract written after its clock tree.** Hold repair reached the resizer's buffer limit again, with 2,215 hold buffers and hold still 10.8 ps short, against 916 buffers and every hold check repaired when the top used the routed lane's abstract. The lane's Liberty models from before its routing ask for more hold margin at its inputs. So the bench writes the abstract from the routed lane again and runs the two flows one after the other. That is the run the bench makes now.

## Where the run stands

The last run was `make flow` on the flow settings and RTL of commit c11642a, on 8 cores. The machine was idle until the top's detailed route. The later passes of that route ran at low priority beside a CI run.

**Stage times**
- **Lane:** about 6 minutes to its abstract. Detailed route was 2 min 55 s of that, with no violations left.
- **Top, up to global route:** about 5.5 minutes.
- **Top, detailed route:** the first pass took 7 min 28 s (52 CPU minutes, 10 GB of memory) and left 6,829 violations. Seven more passes brought them to 2,048, 1,708, 107, 2, 1, 1 and 0.

**Flow's own timing** (two-corner session, with the lane's model):
- After the clock tree, hold was repaired with 1,171 buffers, and setup was 11 ps short at request[16].
- After global route, setup was 22 ps short on the read path into `prdata`.

**Flat timing of the routed netlists**

The bench's cell census stopped on a name clash (fixed in c11642a before the run ended). The figures below are read from its two timing logs, both complete, and from the route metrics:

| figure | value |
|---|---|
| route violations, lane and top | 0 and 0 |
| derate in both final SDCs | -early 0.95, -late 1.05 (5 %) |
| setup at the slow corner | -47.9 ps |
| hold at the slow corner | +3.69 ps |
| setup at the fast corner | +160.06 ps |
| hold at the fast corner | +7.56 ps |
| vectorless power, slow and fast | 44.6 mW and 74.3 mW |
| cells in one lane | 5,347 |
| cells in the top | 9,960 |
| cells in all | 95,512 |
| cell area | 12,381 um2 |
| die | 250 by 178 um |

The three paths short at the slow corner:
- **-47.9 ps:** the staged address `bus_addr[2]` into `prdata[9]`. The read multiplexer gathers 96 registers across the register block in one cycle.
- **-36.8 ps:** lane 0's `core_toggle` (clk_core) into its `tx_word[5]` (clk_tx). The top builds one tree for each clock, and at lane 0 the two trees differ by more than the lane's own budget allowed for.
- **-34.4 ps:** recovery of lane 6's tx_word flops from the top's clk_tx reset synchroniser, which drives all sixteen lanes across the die.

The second and third are gone since each lane has its own clk_tx, its own transmit reset synchroniser and a FIFO from the core clock: in the first flow run on that RTL no path ran from clk_core into tx_word, and no transmit flop's recovery came from the top (flow-transmit-clocks.md).

That run's routed top was drawn by `make flow-plot`; `doc/flow_routed.png` now shows the run named in the datasheet.

So one flow run is about half an hour. The six rows and the planted derate slip would run it twice in CI, once among the benches and once among the faults, which is more than the 60 minutes that CI has for everything. The flow therefore stays out of `signoff/lane.toml`, and its rows and fault stay on `signoff/pending`.

What would cut the top's routing and close the three paths, not yet tried:
- Fewer nets at the top: the 1,900 port buffers, and the 1,171 hold buffers on the lanes' inputs. The hold buffers come from input budgets counted from the top registers' mean clock arrival, which leaves out the lanes' own trees.
- A read path that does not gather 96 registers across the die in one cycle.
- Detailed-route settings for the top.
- A reset synchroniser for clk_tx in each lane, in place of one at the top that drives all sixteen.
- A clk_tx tree balanced against clk_core at the lanes, or a lane budget that leaves room for the skew between the two trees.
