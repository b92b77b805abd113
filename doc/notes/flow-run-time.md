# Flow: run time of the sixteen-lane logic

The sixteen lanes and the register block synthesise to about 89,000 ASAP7 cells (12,300 um2) with the parallel-prefix adders, of which some 13,000 are flops with asynchronous set and reset. The kit's only flop with an asynchronous reset (DFFASRHQNx1) also has a set pin, so the flow ties off some 13,000 unused pins with tie cells as well. Cell counts are far above the 20,000 for which the machine notes give 8 to 40 minutes on 8 cores.

Measured stage times of the clean run, with 4 cores on a machine that was shared with other jobs (load 5 to 10):

| stage | wall time |
|---|---|
| synthesis (Yosys, one thread) | 4 min 27 s |
| floorplan, without the metrics report | 0 min 32 s |
| global placement (timing driven) | 7 min 12 s |
| resizing and detailed placement | 2 min 07 s |
| clock tree, hold repair (13,334 buffers) and detailed placement | 12 min 25 s |
| global route | stopped after about 25 min, see below |
| detailed route and final report | not reached |

Before the metrics reports were skipped, each stage's report took about four minutes, and the floorplan's setup repair ran on the unbuffered reset nets, so `SKIP_REPORT_METRICS` and `REMOVE_ABC_BUFFERS` are set.

The flow does not fit the 10 to 12 minutes that CI can give it. The levers we see, none of which weakens the design or its constraints:
- Port budgets from the mean clock arrival (see the note on the core-port hold buffers), which removes most of the 13,000 hold buffers and about four minutes of repair and placement.
- A pipelined loop filter, so that setup repair can run and finish instead of being held off.
- All 8 cores for the flow, and `GPL_TIMING_DRIVEN = 0` once the slow-corner setup misses are gone.

## Global route did not converge

The clean run was resumed from its clock-tree database on six cores once the other jobs had eased. Global route then ran its congestion iterations: the reports after 5, 10 and 15 extra iterations list 4,321, 3,732 and 4,539 congested gcell edges (a typical one: horizontal capacity 22, usage 24), so the overflow was not falling. The run was stopped at the 20th of 30 iterations to free the machine for the sign-off run. The 13,334 hold buffers and some 13,000 tie cells at 50 % utilisation are the likely cause, and the fix of the port budgets (see the note on the hold buffers) removes most of the former. This run used the loop filter as it was before its rewrite.
