# IBIS: clamp tables of a driver with no off state

`txdrv` has no enable, so its clamp current cannot be measured in a high-impedance state as the IBIS recipe asks. We first emulated that state in the sweep deck. A copy of the driver was made with its pull-up slices gated off on vdd (and the pull-down slices removed) for the power clamp, and another with the pull-down slices gated off on ground for the ground clamp. Their currents at the pad were written as the clamp tables and taken out of the pull-up and pull-down tables.

## Failure

The pull-down table then fell above vdd. At tt it peaked at 21.4 mA near 0.93 V and dropped to 11.7 mA at 1.5 V, a negative slope that a simulator would read as negative resistance. The sweep showed why:

| pin at 1.5 V, tt | current (mA) |
|---|---|
| driver held low, whole | 26.6 |
| pull-up slices alone, gated off | 14.9 |

Each slice's pull-up and pull-down share one 80 ohm resistor. With the driver low, the pull-down holds the slice node about 0.5 V below the pad, so the off pull-up sees little voltage beyond vdd and conducts far less than it does alone. The off side's current depends on the on side, so it cannot be split off by subtraction.

## Fix

- The pull-up and pull-down tables hold the whole driver current in each state, including the off side's conduction beyond the rails. Both are monotonic at every corner, and the DC current in either state is exactly the measured one.
- The clamp tables are the current of the pad cell alone, measured into its vdd and vss terminals through sense sources. Its ESD is junction capacitance only (75 fF to each rail), so both tables are zero. The pad's capacitance is part of C_comp.
- The file's `[Notes]` say this, and `tests/test_ibis.py` checks that both driver tables are monotonic and that the clamps carry no DC current.
