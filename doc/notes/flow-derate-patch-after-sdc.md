# The planted derate slip no longer applied

The SDC gained its load and driver settings ahead of the derate, and its
core-port delays moved to the mean clock arrival. After that,
`tests/faults/flow_derate_swap.patch` no longer applied: its context still
had the crossing exceptions right after the derate lines. Nothing ran it,
because the flow is not yet a sign-off bench and the slip is not a
`[[fault]]`. A `git apply --check` of every patch in `tests/faults/` found it.

We remade the patch against the new SDC with the same change (early 1.05,
late 0.95) and the same header. It still waits on the pending list
(fault_flow_script) until the flow runs in CI. Until then, every SDC edit
needs its own `git apply --check` of this patch.
