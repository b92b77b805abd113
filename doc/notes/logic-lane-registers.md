# Logic: each lane's registers inside the lane

The flow hardens one `lane` and places it sixteen times around a small top. Until now the top held every lane's configuration registers and the read multiplexer (`apb_registers`), and each lane was wired to it with 124 nets: 44 of configuration in and 80 of status out. Two paths of the flow runs crossed the die on those nets and missed setup at the slow corner:
- In the run of c11642a, the staged address `bus_addr[2]` into `prdata[9]` missed by 47.9 ps, because the read multiplexer gathered 96 registers across the die in one cycle (flow-floorplan.md).
- In the run of 77e7584, the top's `lane_kp` register into lane 7's `loop/vote_step` missed by 51.0 ps (flow-transmit-clocks.md).

We moved the registers next to the logic they set and report, so neither path leaves the lane.

## Structure

| module | file | contents |
|---|---|---|
| `norvane_top` | rtl/norvane_top.sv | core reset synchroniser, `apb_bus`, sixteen `lane`, READY and FAIL outputs |
| `apb_bus` | rtl/apb_bus.sv | staged bus, lane bus, gain clamp, ENABLE, IDENTITY, READY and FAIL reads, `pready`, `pslverr`, `prdata` |
| `lane` | rtl/lane.sv | `registers` (`lane_registers`) and `core` (`lane_core`) |
| `lane_registers` | rtl/lane_registers.sv | CONTROL and TRIM_OVERRIDE, the ERRORS and STATUS clear pulses, the read multiplexer of offsets 0 to 5 |
| `lane_core` | rtl/lane_core.sv | the former `lane`, unchanged, with the loop filter still at `loop` |

The loop filter's path is now `lane.core.loop`. Tests and benches that simulated `lane` alone use `lane_core`.

The lane's register ports:

| port | direction | width | meaning |
|---|---|---|---|
| `enable` | in | 1 | this lane's bit of ENABLE |
| `reg_select` | in | 1 | this lane addressed, for one cycle a transfer |
| `reg_write` | in | 1 | the transfer is a write |
| `reg_offset` | in | 3 | register offset, `paddr[4:2]` |
| `reg_wdata` | in | 30 | `pwdata[29:0]`, with the gains in [7:0] clamped for CONTROL |
| `reg_rdata` | out | 32 | addressed register, loaded on every edge, 0 unless this lane is read |
| `state` | out | 3 | sequencer state, for the top's READY and FAIL |

That is 71 nets a lane, and 34 of them (`reg_write`, `reg_offset`, `reg_wdata`) form a bus shared by all sixteen lanes.

## Pipeline

Every transfer is decoded from its setup phase. Counted from the edge that ends it:

| edge | stage |
|---|---|
| 0 | APB taken into the top's flops |
| 1 | lane bus driven with one select line a lane, gains clamped once in the top |
| 2 | lane register written and clear pulse given, or lane read data loaded |
| 3 | `prdata` loaded from the OR of the sixteen lanes' read data and the top's own read value, which is delayed by two flops to match |

- A write has no wait state and lands on edge 2, the same edge as before. The ERRORS and STATUS clear pulses therefore come at the same time as before.
- A read has three wait states instead of one. A small counter holds `pready` low in the first three access cycles.
- A read whose setup phase follows a write's access phase returns the written value, because the write lands on the edge that ends that setup phase.
- ENABLE stays in the top. It is written from the staged access phase, which also lands it on edge 2.
- The clamp applies only to CONTROL, because TRIM_OVERRIDE keeps a trim code in the same bits. The register test caught this on its first run.

The staged bus, the lane bus, the read data and `prdata` have no reset. They are loaded on every edge, and the core reset is released two edges after `reset_n`.

## Checks

- `tests/rtl_registers.py` runs on `tests/cases/registers_top.sv` (`apb_bus` and sixteen `lane_registers`). It keeps the earlier checks, counts three wait states on a read and none on a write, checks that CONTROL and the clear pulses land on edge 2, and reads back CONTROL, TRIM_OVERRIDE and ENABLE in the cycle after the write.
- The logic bench (`benches/logic/run.py`) gave the same summary figures as on the RTL before the change, with lock_cycles 288, idle rows 0, fifo_walk_flag 2 and fifo_flags_other 0. Only the interpolator code in each lane's final STATUS read differs, because every read now takes two cycles more, so that read samples a locked code at a later word.
- The reset test (`benches/reset/run.py`) found 0 of 1186 output bits unknown.
- In `make rtl-synth`, the flat top went from 79,651 to 80,280 cells. The lane synthesised alone (the same Yosys script with `--top lane`) went from 4,630 to 4,987 cells, so the top's own share fell from about 5,570 to about 490.
