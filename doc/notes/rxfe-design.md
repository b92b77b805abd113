# Receiver calibration switch

rxfe connects the pad to the slicer input in normal operation and, in calibration, isolates the pad and ties sin to vref. Both paths are CMOS pass gates of nmos_slvt and pmos_slvt with 24 fins each, and the complement of cal is made by a small inverter inside the cell.

| port | direction | function |
|---|---|---|
| pad | inout | receiver bump |
| vref | in | slicer reference |
| cal | in | static, 1 selects calibration |
| sin | out | to the four slicers |
| vdd, vss | supply | |

## Sizing

- The pad switch carries data at mid-rail, where both devices of a pass gate are weakest, so we use slvt and size it at ss. Its resistance is at most 452 ohm at ss over 10 to 90 % of the supply.
- sin carries four slicer inputs (0.8 to 0.9 fF each), the switch's own capacitance and the wire. The product of the worst resistance and the capacitance seen at the pad with the four slicers attached is below 2 ps at every corner, small against the 62.5 ps UI.
- The vref switch is the same as the pad switch. The slicer kicks sin at the start of each evaluation and the kick then settles through the same switch in calibration as in data, so the trim found in calibration also holds in data. It also keeps sin within about 0.1 mV of vref when the isolated pad sits at either rail (ss, pad switch leakage).

## Figures

Schematic (transistor) figures from benches/blocks/slicer.tcl through build/dev/slicer/dev.toml, one corner at a time.

| figure | tt | ss | ff |
|---|---|---|---|
| pad switch resistance, worst over 10 to 90 % of vdd (ohm) | 313 | 452 | 232 |
| capacitance at the pad, cal = 0, four slicers on sin (fF) | 4.24 | 3.62 | 4.98 |
| capacitance at the pad, cal = 1 (fF) | 0.53 | 0.49 | 0.57 |
| resistance times pad capacitance (ps) | 1.32 | 1.63 | 1.15 |
| sin minus vref in calibration, pad at either rail (mV) | 0.01 | 0.10 | 0.002 |

What rxfe adds at the pad is about 3.6 to 5 fF in data, of which the four slicers are most, on top of the 150 fF bump. In calibration the pad sees about 0.5 fF.
