# Flow: crossing exceptions lost in the written SDC

The stock flow reads our SDC once, at the end of synthesis, and from then on every step reads the SDC that the previous step wrote with `write_sdc`. In the first run of the sixteen-lane logic, `1_synth.sdc` came back with every receive-clock crossing cut short:

```
set_max_delay -ignore_clock_latency -to [get_clocks {clk_core}] 500.0000
set_false_path -hold -to [get_clocks {clk_core}]
```

The `-from [get_clocks {rx_clk_N}]` of all sixteen exceptions was gone. Read back, this bounds every path into the core clock at 500 ps and drops hold on the whole core domain, so the flow would have repaired against the wrong constraints and reported no core hold miss at all.

We could not make it happen again. Rewriting the same SDC from the same netlist, three times in a scratch OpenROAD session and once more through the flow's own step, gave the full `-from` lists each time. The cause is therefore not known.

What we changed:
- `benches/flow.tcl` times the final layout (`6_final.odb` with its `6_final.spef`) against the committed `flow/norvane_top.sdc`, not against the flow's own copy. A lost exception then shows as a failing slack instead of a pass.
- The derate is still read from `6_final.sdc`, because that is what the flow's repair steps used.

Since the flow became the sign-off bench `flow`, every CI run times the routed layout flat against the committed SDC. A written copy that lost its exceptions would steer the flow's repair wrongly, and the result would show in the bench's setup or hold rows. It would not pass unseen, so the find is no longer kept open in `signoff/pending`.
