# Transmit clock and FIFO per lane

Each lane's transmit side now runs on that lane's own serialiser clock. `norvane_top` takes `clk_tx[15:0]`, one per lane, each the `ck2tx` of that lane's `txdiv`, and the lane releases its own transmit reset through a `reset_sync` on its `clk_tx`. The top's single clk_tx synchroniser is gone. Nothing in the design makes `clk_core` from `clk_tx`, so the two are treated as asynchronous: they are locked in frequency through the forwarded clock, with no designed phase between them. The same holds between the core and every `rx_clk`.

On the transmit clock the lane holds the read side of a four-deep Gray-pointer FIFO, the pattern select, the PRBS7 generator, the marker and the output register that drives `tx_word`. The core writes every core word into the FIFO with the far request beside it (18 bits), from the first core edge after reset. The pattern field changes only on a register write, so it crosses on its own: each bit passes two synchroniser flops, and a value is taken only after it has been seen on two `clk_tx` edges in a row, so a change whose bits land on different edges never selects the value in between. The PRBS7 generator now advances on `clk_tx`, once a word.

The receive gearbox keeps its FIFO, now the same module. Its pair of deserialiser words goes into the FIFO storage without a register of its own, which announces each pair one `rx_clk` edge sooner. Together with the start placement below, this reads every pair at exactly the core edge it was read at before. The loop latency test (`tests/test_rtl_loop.py`) gave the same delay at all 95 combinations of code arrival and receive phase on the old and new RTL.

## FIFO start and slack

Each FIFO reader sees the write pointer two of its own edges late. An entry can therefore only be read when it was written more than that long ago, and it must be read within four words, before the writer comes back to the same entry. The first read is placed near the middle of that window, so the phase can walk at least half a word either way before anything is lost.

| FIFO | write | read | read after write (words) | first read placed at | slack, worst start |
|---|---|---|---|---|---|
| transmit | every `clk_core` edge | every second `clk_tx` edge | 1 to 4 | 2 to 2.5 | 1 word earlier, 1.5 words later |
| receive | every second `rx_clk` edge | every `clk_core` edge | 2 to 4 | 2.5 to 3.5 | 0.5 word either way |

The transmit reader places its first read two `clk_tx` edges after the first write is announced, and the word boundary of `tx_word` follows from it. The receive reader cannot see half a word on its own edges. It therefore also samples the first write's Gray bit 0 on the falling core edge, and when that sample has it as early as the rising-edge synchroniser it reads at once, otherwise one edge later. This sample decides one wait only, so a metastable value gives one of the two placements.

## Flags

Every FIFO keeps a sticky overflow and underflow flag in STATUS. A write to STATUS clears all four.

| flag | STATUS bit | set when | what the FIFO does |
|---|---|---|---|
| receive overflow | 3 | a core read finds three or more pairs announced, so the writer has already written the pair due again | drops that pair and reads the next, one word less latency from then on |
| receive underflow | 7 | a core read finds no pair announced, once reading has started | reads nothing (`rx_valid` low for a cycle) and tries again, one word more latency |
| transmit overflow | 14 | a read finds all four words announced | drops that word, as above |
| transmit underflow | 15 | a read finds no word announced, once reading has started | sends the last word again and tries again |

The synchroniser's delay is a whole number of read edges, so the count read at a slot says how long ago the entry due was written. Underflow is exact. Overflow is exact while the phases hold still. While the writer walks earlier, an entry already written again can be read for up to two slots before the flag is raised, because the count sees the write of a later entry. The transmit flags are held for four `clk_tx` edges and pass two core flops, so they reach STATUS two to four core cycles after the event, and an event in the last cycles before a clear can set its flag again after the clear.

`tests/test_rtl_fifo.py` checks both FIFO configurations on their own: the first read lies in the window of the table at 25 write phases, and a walk of 1 ps an edge either way from four phases raises exactly one flag, of the expected kind, at the first slot past the limit (within two slots for overflow), after which the words run on in order. Each of four planted changes to `gray_fifo.sv` (an overflow level one low, a transmit start one edge short, a receive start that never waits, an overflow that does not skip) fails it.

## Crossing constraints

Both SDC files create one clock per lane clock (`clk_tx_$n` and `rx_clk_$n` at the top). Every path between `clk_core` and a lane clock, in both directions, has `set_max_delay` of one serial period (500 ps) with `-ignore_clock_latency` and no hold check. These paths are the FIFO write pointers into their synchronisers, the FIFO storage into the reading register, the pattern select into its synchroniser, and the transmit flags into theirs. With 500 ps the pointer bits arrive within one write period of each other, and an entry settles well before the pointer that announces it is used two reading edges later. No path joins two lane clocks.

`tx_word` of lane n is budgeted against the `clk_tx[n]` port: `set_output_delay -max` of 500 - `tx_word_latest_ps` (400) and `-min` of -`tx_word_earliest_ps` (20), so the word must change 20 to 400 ps after the port's rising edge, with the lane's clock tree inside that time. The lane SDC does the same against its `clk_tx` port. The lane's `pattern` input feeds only the transmit synchroniser, so its 300 ps input delay counts from the ideal core edge rather than the tree's mean arrival, which the crossing's bound ignores.

OpenSTA read both SDC files without error against a Yosys synthesis with the ASAP7 slow-corner Liberty (the lane alone, and the top flat), both before and after `clock_tree_built`. The timing of these unplaced netlists says nothing, and the flow has not been run on this RTL.

## Logic bench

The bench steps on a bench clock that rises with `clk_core`. Lane n's `clk_tx` rises 31n + 13 ps and its `rx_clk` 31n + 7 ps after a falling bench edge, so the phases are spread over the period. Lanes 0 and 1 start at the core edge and sweep both their clocks together, 1 ps every second core word, 249 ps either way, in opposite directions, in every case. Each lane's words pass a queue between its own clocks and the bench steps. For a lane at a fixed phase, or swept, the queue holds one word between the two edges, so the model sees each lane's words with the timing it saw before.

A lane whose `clk_tx` rises within 250 ps after a core edge reads each word half a word sooner (2.0 instead of 2.5 words after its write), which puts its words on the other half-word of the bench's steps. Its transmit queue holds one word more. Without that, the word_offsets case aligned its sixteen lanes on only 9 different boundaries.

The `fifo_walk` case walks lane 0's clocks later and lane 1's earlier, 1 ps a core word, until a FIFO flag sets. It then reads the flag in STATUS, writes STATUS, and reads it clear 16 words later. The lanes are not enabled, because the FIFOs run from reset.

Every other case reads STATUS at the end of each lane's script, and any flag there is a failure. The lag of each checked lane is found again on the last words it delivered, and an end lag that differs from the one fixed at READY is a failure too.

| figure | before | after |
|---|---|---|
| `failures` | 0 | 0 |
| `lock_cycles` | 157 | 104 |
| `cal_fail_flagged` | 1 | 1 |
| `idle_shifted_words`, `idle_shifted_lanes`, `idle_quarter_turns`, `idle_prbs_errors` | 0, 0, 0, 0 | 0, 0, 0, 0 |
| `mirror_quarter_turns_typical` | 0 | 1 |
| `mirror_quarter_turns_slow`, `mirror_lock_cycles_slow` | 0, 76 | 0, 71 |
| `mirror_quarter_turns_rc48`, `mirror_lock_cycles_rc48` | 1, 124 | 1, 120 |
| `lag_changes` | | 0 |
| `lag_words_min`, `lag_words_max` | 8, 10 (from the saved results) | 11, 13 |
| `fifo_flags_other` | | 0 |
| `fifo_walk_flag` | | 2 |
| `fifo_walk_later_ps`, `fifo_walk_earlier_ps` | | 1503, 506 |
| wall time, CPU time | 156 s, 157 s | 179 s, 180 s |

Both columns are RTL on the model from `signoff sim signoff/lane.toml logic` at tt on one core. "Before" is f660401 and "after" is the working tree with this change. The lock of most lanes moved by a word. The two mirror starts near the mirror phase changed the most, and one of them now takes a quarter turn on the way. The lag grew by about three words, most of it the transmit FIFO's 2 to 2.5 words. Lane 0, walked later, raised a receive underflow at 1503 ps and a transmit overflow a few picoseconds later, because its start put both FIFOs at the far end of their windows. Lane 1, walked earlier, raised a receive overflow at 506 ps, just past the half word that the receive FIFO's worst start leaves.

## Code at the interpolator

`pi` does not use `therm` and `sign` as the logic drives them. It retimes them in its own flops on the rising edge of ck2, which in the logic bench is the lane's `rx_clk`, so the bench now holds a copy of those flops for every lane and runs each lane's model on the code they hold. The code reaches the flops 600 ps after the `clk_core` edge that set it. That is the latest arrival the SDC allows, with 400 ps of output delay on `therm` and `sign` in the 1 ns cycle, and no earlier arrival gives a longer loop. The delay is a transport delay, and a code that arrives on an `rx_clk` edge is taken on the next edge, as in the loop latency test.

The code therefore arrives 350 ps after every second falling bench edge. A lane whose `rx_clk` rises in the first 350 ps after a falling bench edge takes the code one edge later than a lane whose clock rises after that point. Compared with reading the code where the logic drives it, the loop grew by the following amounts:

| lanes | `rx_clk` after a falling bench edge (ps) | added delay (2 GHz steps) |
|---|---|---|
| 2 to 11 | 69 to 348 | 2 |
| 12 to 15 | 379 to 472 | 1 |
| 0 and 1 (swept) | 2 to 500 | 2 up to 350 ps, 1 beyond |

We checked these delays with a scratch cocotb test on the sixteen_lanes setups. It logged both codes at every step for about 1,100 core words, and every code change reached the flops after exactly the delay in the table, apart from the changes at the last logged step. Lane 0 swept past 350 ps during that run and gave both delays.

When its offset is +249 ps, a swept lane's `rx_clk` rises on the falling bench edge itself. The word that the cases write at that edge leaves on the next `rx_clk` edge, so its samples see the code taken on this edge. Each step therefore waits for the simulator's read-write phase (cocotb's `ReadWrite`) and reads the flops after they have taken the code of that instant. A read at the edge itself would still see the code from the edge before. At that one phase the loop would then be a step longer than at the neighbouring phases.

| figure | before | after |
|---|---|---|
| `failures` | 0 | 0 |
| `lock_cycles` | 104 | 288 |
| `cal_fail_flagged` | 1 | 1 |
| `idle_shifted_words`, `idle_shifted_lanes`, `idle_quarter_turns`, `idle_prbs_errors` | 0, 0, 0, 0 | 0, 0, 0, 0 |
| `mirror_quarter_turns_typical` | 1 | 1 |
| `mirror_quarter_turns_slow`, `mirror_lock_cycles_slow` | 0, 71 | 0, 73 |
| `mirror_quarter_turns_rc48`, `mirror_lock_cycles_rc48` | 1, 120 | 2, 91 |
| `lag_changes` | 0 | 0 |
| `lag_words_min`, `lag_words_max` | 11, 13 | 11, 13 |
| `fifo_flags_other` | 0 | 0 |
| `fifo_walk_flag` | 2 | 2 |
| `fifo_walk_later_ps`, `fifo_walk_earlier_ps` | 1503, 506 | 1503, 506 |
| wall time, CPU time | 199.5 s, 201 s | 179 s, 180 s |

Both columns are RTL on the model, from `signoff sim signoff/lane.toml logic --corner tt -j 1` on a machine that other runs kept busy. "Before" is the working tree just ahead of this change, and apart from the times its figures equal the "after" column of the previous section. Every row is still met.

Most lanes lock one word later. The lock figure now comes from the mirror starts one and two codes past the mirror phase. They pull in by word 57, as before, but the locked loop then swings in a cycle of about 43 words whose peak lies 3.26 codes from the eye centre, just outside the 0.1 UI band (3.2 codes). These starts last left the band at words 253 and 287. Lane 8 of word_offsets left the band once, at word 305, by 3.84 codes. The longer loop also swings wider in the model with ten words of code delay (Loop latency measured on the RTL lane, "Model bench with ten words"), and there too the lock figure is set by whether such a swing crosses the band. On the rc48 set the start at the mirror phase now takes a quarter turn and locks sooner. The lags did not move, because the code does not touch the data path.

## Reset test

The reset test now releases reset 32 times: 16 releases against the `rx_clk` of lanes 0 to 15 as before, and 16 against their `clk_tx`, which have their own phases. Both use the same release delays (0 to 499 ps after the edge). It read 0 unknown output bits in 48.7 s.

## Read-side timing

The first flow run on this RTL missed setup at the slow corner in two new paths. In every lane's transmit FIFO, the read pointer went through the count of entries waiting, the overflow compare, the read index and the four-entry multiplexer into `read_data`, about 600 ps of logic in the 500 ps `clk_tx` cycle (-136.5 ps in the top). And the core reset reached the receive FIFO's `early_fall`, a falling-edge flop with an asynchronous reset, with half a core cycle for its route across the die (-41.6 ps, lane 10). We restructured the read side of `gray_fifo.sv`. The reader still decides on the same edges, and its words, flags, start placement and slack are those of the table above.

- The read pointer is one-hot over its eight values, with a register beside it that holds the write positions meaning overflow. A slot's `empty` and `skip` are the decoded synchroniser ANDed with these registers. The Gray-to-binary conversion, the subtraction and the compare are gone.
- The entry due and the one after it are selected from a registered one-hot entry select, in parallel with the decision.
- With two read edges a word (transmit), both words are registered on every edge, with the slot's outcome as a one-hot select beside them (due, next, or the word held from the slot before), so `read_data` is an AND-OR after registers. It shows each slot's word after the same edge as the old register did, and `tx_gearbox` takes it on the next edge. The pointer steps on that next edge from the slot's registered outcome, so the decision never reaches the pointer in the same cycle.
- The start needs the compare only when it does not wait: an announced entry stays announced until reading starts, so the transmit start is decided from registers alone.
- The receive side (one read edge a word, 1 ns) keeps `read_data` as a register loaded on each read.
- `early_fall` has no reset. It is read only through `early_sync`, which reset holds. A write made before the reader's release is now seen from the last falling edge in reset rather than from the first one after it. A scratch bench that released the writer up to 1.5 words before the reader in 200 starts read 22 first entries later than 3.5 words after their write, against 77 with the old reset.

`read_data` differs from before only between a reset and the first read after it, where it was and is undefined.

We checked the two modules against each other in a scratch Icarus bench that ran the old and the new FIFO side by side from 40 resets each, with the write clock walked up to 120 ps an edge, and compared `read_slot`, `read_valid`, both flags and `read_data` after every read edge. With the reader released first there was no difference in 8,157 receive and 16,328 transmit edges (106 and 58 of them flagged). With the writer released up to 1.5 words first, in 200 starts each, the transmit FIFO again showed none. The receive FIFO's first read moved in 55 of its starts, as above, and in the starts where it did not move there was no difference.

`tests/test_rtl_fifo.py` now also checks that an underflow shows the word read last (the transmit side sends it again), and has a case `walk_on` that walks one FIFO from one reset through three overflows, three underflows and one more overflow, each held still after its flag: exactly one flag of the expected kind each time, and the words settle one word inside the limit. The four planted faults above still fail it, and so do five more in the new registers: overflow positions, read position or entry select stepped one instead of two past a skip, a skip that reads the entry due, and an underflow that shows the entry due instead of the word read last.

| lane alone, slow corner, after global route | before | after |
|---|---|---|
| `clk_tx` worst setup slack (ps) | -150.3, `fifo.read_data[6]` | +7.1, `tx_word[2]` |
| transmit FIFO, worst endpoint inside it (ps) | -150.3 | +25.7, `start_edges[0]` |
| `clk_core` worst setup slack (ps) | -98.3 | -63.5 |
| `rx_clk` worst setup slack (ps) | +0.3 | +3.1 |
| asynchronous (recovery) worst slack (ps) | +107.1, `early_fall` | +173.8, `early_fall` has no reset pin |
| worst hold slack, fast corner (ps) | +10.9 | +10.1 |
| design area (um²) | 818 | 869 |

Both columns come from the stock flow on `flow/lane/config.mk` up to global route: "before" is the lane hardened in the first flow run, and "after" is the working tree. We read the slacks with OpenSTA in `openroad`, using both corners' Liberty, the lane SDC, propagated clocks and global-route parasitics. The `clk_core` misses are the loop filter's path from the `kp` and `ki` ports into `loop/vote_step`, which this change does not touch. They lay between -98 and -62 ps over the first flow run's lane and our five runs, as placement changed. The worst transmit path now runs from the `take_held` select through the `read_data` AND-OR and the pattern multiplexer into `tx_word`, with 319 ps of logic after the flop. Inside the FIFO no path has more than 290 ps. The rest of the 500 ps goes to the flop's clock-to-output time, clock skew against the path (on the worst path the launching clock arrives 24 ps after the capturing one), 20 ps of uncertainty and the setup time. The area grew by the transmit FIFO's 54 held-word flops and the one-hot registers. The top was run with this change afterwards, on commit 77e7584 (flow-transmit-clocks.md, second run): the transmit FIFO's read paths and the recovery of `early_fall` are met there.
