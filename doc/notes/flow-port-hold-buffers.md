# Flow: 13,000 hold buffers on the core ports

In `flow/norvane_top.sdc` the core-clock inputs (tx_data, far_request and APB) and outputs have their delays set against the clock at the `clk_core` port, with `-min 0` on the inputs. Once the clock tree is built, the core registers see the clock about 420 ps after the port at the fast corner, because the tree serves some 10,000 flops. Every input path then misses hold by that latency, and the flow's repair after clock tree synthesis inserted 13,334 hold buffers (6.9 % more cell area). The worst endpoint before repair was `lanes[11].one.transmit.core_word[6]` at -421 ps.

Timed after the clock tree (placement parasitics, one corner's Liberty a session), the worst setup endpoints at both corners are in `registers.trim_values`, which the APB write data loads: -1649 ps at the slow corner and -463 ps at the fast one, worse than the loop filter. We expect the hold buffers on pwdata to be the cause, but the path itself has not been read yet. Hold was met at both corners (43 ps and 14 ps).

The port reference is also optimistic for setup on inputs without hold trouble, which gain the tree latency, and pessimistic for the outputs, which lose it. The real sources and sinks of these ports are core logic on the same clock tree, so their budgets should count from the mean arrival of the clock at our registers, not from the port.

The fix is the one the project's sign-off expects:
- Source `/opt/signoff/sdc.tcl` in the SDC and give the core ports `at_mean_arrival clk_core` in place of `-clock clk_core`, so that after the tree each delay gets a `-reference_pin`.
- Set `SKIP_CTS_REPAIR_TIMING = 1` and add a `POST_CTS_TCL` that sets `::clock_tree_built 1`, sources the SDC again (under a variable of our own, because `SDC_FILE` is unset by then), runs `repair_timing_helper` and `detailed_placement`.

This has not been done yet. The receive words (rx_word) and tx_word stay against their port clocks, because the deserialiser and the serialiser launch and capture on the analog clock at the port.
