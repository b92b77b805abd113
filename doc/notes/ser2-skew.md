# ser2: rise and fall skew of the transmitted data

The output mux of `ser2` is two clocked inverters onto the node `line` and an inverter from `line` to `q`. Its data settle before the select edge, so the clocked devices set both edges: a rising `q` follows the nmos stack pulling `line` down and the pmos of the output inverter, and a falling `q` follows the pmos stack and the nmos of the output inverter. In the sign-off ser2 every device was rvt, with 4-fin stacks and a 12/10 output inverter. Rising data reached the slicer input 3.6, 8.0 and 2.0 ps ahead of falling data at tt, ss and ff, and inside a band that wide the single-edge detector has no restoring force (see `dither-single-edge-skew.md`). We resized the mux to bring that skew within -2.0 to -0.5 ps at every corner, never positive.

## How the skew was measured

Every attempt reran the model bench's own data-path deck (`datapath.sp` of the sign-off run of 3828a55, the whole transmit path, the channel with both neighbours, the receive pad, rxfe and four slicers) with only the ser2 devices changed in its cell netlist. Beside the slicer input the deck saved `line`, the serialiser output, the driver's `gate` node and the pad. The skew at each node is the circular mean of its rising crossings less that of its falling ones over a UI, as `timing::rise_fall_skew` takes it (vdd/2, and vref at the slicer input). With the sign-off sizes the script gave -3.64, -7.98 and -1.97 ps at the slicer input, the characterised figures. One deck costs 25 to 70 CPU seconds. The script that changes the sizes and reads the crossings is not kept in the repository.

In the sign-off ser2 the skew split as follows (ps, rising less falling, with the sign of the data):

| corner | mux (`line`) | output inverter | serialiser output | driver to pad | pad to slicer input |
|---|---|---|---|---|---|
| tt | -2.45 | -0.67 | -3.12 | -0.12 | -0.40 |
| ss | -3.66 | -1.84 | -5.50 | -2.26 | -0.22 |
| ff | -1.85 | -0.24 | -2.09 | +0.43 | -0.31 |

The pmos stacks were the weaker side, as `dither-single-edge-skew.md` guessed, and the output inverter added to it at ss.

## Why fins alone do not reach the window

Every change of fins moved the skew in proportion to the stage delay, which is largest at ss. One fin more on each pmos stack (attempt 1) moved the slicer-input skew by 2.7, 4.5 and 1.9 ps at tt, ss and ff. In these runs the driver's slices also amplified the skew at their `gate` by about 1.4 at ss, 1.2 at tt and 1.1 at ff. To land ss and ff in the same 1.5 ps window, the serialiser output must therefore be no more skewed at ss than at ff, which a mux of one threshold flavour does not give. With 6-fin pmos stacks, the best fin-only point, the slicer-input skew was +0.87, -0.45 and +1.30 ps, and pulling it back with other fins brought back the ss excess.

A device of higher threshold slows more at ss than at ff, relative to tt. We therefore built the rising path (nmos stacks and the output pmos) from sram-threshold devices and the falling path (pmos stacks and the output nmos) from slvt ones, and set the balance at tt with fins. The b side mirrors the a side.

| device | sign-off | now |
|---|---|---|
| N31, N32, N35, N36 (pmos stacks) | pmos_rvt, 4 fins | pmos_slvt, 3 fins |
| N33, N34, N37, N38 (nmos stacks) | nmos_rvt, 4 fins | nmos_sram, 6 fins |
| N39 (output pull-up) | pmos_rvt, 12 fins | pmos_sram, 16 fins |
| N40 (output pull-down) | nmos_rvt, 10 fins | nmos_slvt, 6 fins |

## Attempts

Skews at the slicer input in ps. Each attempt changes the sign-off ser2 as listed.

| attempt | change | tt | ss | ff | result |
|---|---|---|---|---|---|
| 0 | none | -3.64 | -7.98 | -1.97 | |
| 1 | pmos stacks 5 fins | -0.99 | -3.52 | -0.06 | dropped, ss out |
| 2 | pmos stacks 6 fins | +0.87 | -0.45 | +1.30 | dropped, positive |
| 3 | nmos stacks 3 fins | -0.47 | -2.99 | +0.47 | dropped |
| 4 | N40 12 fins | -2.91 | -6.94 | -1.33 | dropped |
| 5 | pmos stacks 6 fins, N40 14 fins | +2.52 | +2.06 | +2.70 | dropped, positive |
| 6 | pmos stacks lvt | -0.78 | -2.95 | -0.07 | dropped |
| 7 | nmos stacks sram | +0.41 | -0.90 | +0.76 | dropped, positive |
| 8 | N40 lvt | -1.31 | -3.78 | -0.35 | dropped |
| 9 | nmos stacks sram, output inverter lvt | +0.81 | -0.01 | +0.96 | dropped, positive |
| 10 | as 9, nmos stacks 5 fins | -1.93 | -4.56 | -1.04 | dropped |
| 11 | as 9, N39 14 and N40 8 fins | -1.49 | -3.86 | -0.87 | dropped |
| 12 | pmos stacks lvt, nmos stacks sram 5 fins, output inverter lvt | +0.92 | +0.48 | +0.93 | dropped, positive |
| 13 | as 12, nmos stacks 6 fins | -0.88 | -2.51 | -0.42 | dropped, ss out |
| 14 | pmos stacks slvt, nmos stacks sram 6 fins, N39 pmos_sram, N40 nmos_slvt | +5.50 | +8.76 | +4.15 | dropped, positive |
| 15 | as 14, pmos stacks 3 fins, N39 16 and N40 8 fins | +0.46 | +0.53 | +0.16 | dropped, positive |
| 16 | as 15, N39 20 fins | -0.89 | -1.70 | -0.98 | within the window |
| 17 | as 15, N40 6 fins | -0.88 | -1.71 | -0.90 | kept |

Attempt 17 was kept over 16 because it loads `line` with fewer fins. One fin on N40 moves the tt skew by about 0.7 ps, so the window leaves about half a fin of margin either way.

## Results

The serial block bench (`benches/blocks/serial.tcl`, 128 bits of PRBS7, 4 fF of driver input) read no errors at any corner with the new sizes:

| figure | tt | ss | ff |
|---|---|---|---|
| errors | 0 | 0 | 0 |
| delay after the rising / falling ck8 edge (ps) | 18.6 / 18.9 | 25.8 / 26.2 | 14.4 / 14.6 |
| q rise / fall, 10 to 90 % (ps) | 12.1 / 15.6 | 20.1 / 23.3 | 8.0 / 11.2 |
| energy (pJ/bit) | 0.0030 | 0.0026 | 0.0034 |

The model bench (`signoff sim signoff/lane.toml model`) on a copy of the tree with the new ser2, against the sign-off run of 3828a55:

| figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| tx_skew_ps | -3.64 | -0.88 | -7.98 | -1.71 | -1.97 | -0.90 |
| data_delay_ps | 67.05 | 65.46 | 83.57 | 81.43 | 55.68 | 54.59 |
| timing_margin_ui | 0.579 | 0.598 | 0.344 | 0.448 | 0.601 | 0.573 |
| lock_cycles | 81 | 53 | 99 | 80 | 89 | 54 |
| dither_ratio | 1.007 | 0.449 | 1.32 | 0.400 | 0.54 | 0.548 |
| drift_errors | | 0 | | 0 | | 0 |
| drift_lost | | 0 | | 0 | | 0 |
| txdrv_rise_ps / fall_ps | 13.69 / 13.31 | 13.69 / 13.31 | 19.73 / 19.10 | 19.73 / 19.10 | 10.09 / 9.78 | 10.09 / 9.78 |

The drift rows were not in the sign-off run of 3828a55, so they have no earlier figure. The dither ratio now meets its stretch row at every corner, and the 26 lock starts made 0, 1 and 0 quarter turns in all at tt, ss and ff (4, 5 and 0 before).

With the band narrowed, both loops cycle again instead of stopping in it. At tt the single-edge dither is 1.28 ps rms (0.31 before) and the Alexander one 2.84 ps (0.31 before). The bathtub widens at every corner (0.744 to 0.788 UI at tt, 0.606 to 0.706 at ss, 0.795 to 0.812 at ff), but at ff the locked excursion of D0 grows from 2.7 to 4.0 ps and the placement error from 0.1 to 1.2 ps, so the ff timing margin falls by 0.027 UI. It stays well above its 0.25 UI row.

The planted driver-slice fault (`tests/faults/driver_slice.patch`) was rerun in the model bench at ss with the new ser2 on a second copy. Its skew is now -7.90 ps (-14.4 before) and its timing margin 0.213 UI (0.099 before), so it is still caught at ss, with 0.037 UI to spare against the 0.25 UI row. Its dither ratio (0.99) misses too. The fault was not rerun at tt and ff, where it was not caught before either.

The lane bench (transistor lane, PRBS7 errors and the eye) was not run with the new ser2, and neither was the wire-load study.
