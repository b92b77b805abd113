# IBIS view of the driver

`ibis/norvane.ibs` describes `txdrv` with its pad cell as one IBIS 5.0 `Output` model, `txdrv`, on pin `tx` of component `norvane_tx`. `make ibis` writes it to `build/ibis/norvane.ibs` with `scripts/ibis.tcl`, and the committed copy must be byte for byte the same. The script runs one ngspice deck a corner, two at a time with one thread each, on the netlists from `make netlists`. Corner values come from `signoff/lane.limits.toml`, and the models and OSDI are set up as signoff does it. The whole generation costs 7 to 19 CPU seconds, depending on the machine's load.

## Columns and sweeps

| column | corner | vdd (V) | temperature (C) |
|---|---|---|---|
| typ | tt | 0.700 | 25 |
| min | ss | 0.665 | 100 |
| max | ff | 0.735 | 0 |

- The V-I tables share one grid from -0.75 V to 1.5 V in 25 mV steps (91 rows), which is -vdd to 2 vdd at the highest supply. The pull-up and power-clamp tables are referenced to vdd. The deck places the sweep source between vdd and the pin, so the table voltage is the swept value itself.
- The clamp tables are the pad cell's current to each rail, and the driver tables hold the rest (see the note on clamp separation).
- C_comp is the imaginary part of the pad admittance at 1 GHz over 2 pi f, the mean of the driver held low and held high (152.8, 175.7 and 130.4 fF). Almost all of it is the pad cell's 150 fF times cscale.
- The four V-t tables run for 150 ps in 0.5 ps steps from the mid-point of an 8 ps input edge driven through 50 ohm, into 50 ohm to ground and 50 ohm to vdd. `[Ramp]` is the 20 to 80 % rate of the rising edge into the load to ground and of the falling edge into the load to vdd.
- `[Package]` is zero, because the microbump and its ESD are inside the pad cell and the interposer trace is the channel.

## Eye from the IBIS data

`python3 -m model.ibis_eye FOLDER` takes the column of the run's corner and builds the driver from the file alone:

- The Thevenin resistance is the mean of the pull-down and pull-up slopes over 50 mV about mid-supply, where the data crosses vref.
- The source waveform is solved from each V-t table with that resistance, the fixture and C_comp. The two fixtures of each edge are averaged. The rising and falling steps are normalised and averaged about their mean mid-point, and the difference of their mid-points is the rise and fall skew.
- The run's `channel.s6p` is the model's network with 150 fF times cscale at every port. At the three near ends that capacitance is replaced by C_comp, since the pad cell is inside the IBIS model. The DC point is extrapolated from the first two bins, because Y is real and even there.
- The victim and both neighbours are driven through `far_end_transfer` and `pulse_from_transfer`, and the eye comes from `model.eye.superposition_eye` over exactly the transistor run's bits.

With the model's own resistance, ramp and pads, this path gives back the tt and ss pulses in `params.json` to within 0.11 mV.

## Results

From the sign-off run of commit 3828a55 (run folders copied in `build/dev/ci3828/lane`), with the file of this note:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| IBIS eye height (mV) | 592.7 | 435.2 | 722.7 | |
| transistor eye height (mV) | 595.5 | 438.8 | 720.9 | |
| IBIS eye height against the transistor eye (%) | 0.47 | 0.83 | 0.25 | 20 |
| IBIS eye width (UI) | 0.969 | 0.891 | 0.984 | |
| transistor eye width (UI) | 0.875 | 0.703 | 0.953 | |
| IBIS output resistance (ohm) | 34.1 | 44.1 | 27.5 | |
| IBIS rise minus fall skew (ps) | 0.41 | -0.21 | 0.60 | |

The IBIS eye is wider than the transistor eye because the driver's own skew is below 1 ps, while the transistor data path carries -3.6, -8.0 and -2.0 ps. That skew therefore comes from ahead of the driver (serialiser or pre-driver input), which the IBIS view starts after.

## Measurement fault found on the way

The first edge spectrum summed the step's derivative from `np.gradient` with trapezoid weights. Both ends took a full sample's weight, so the edge's area came out 2.7 % high for a 9.3 ps ramp and the pulse 18 mV high. The spectrum is now the exact transform of the step taken as linear between samples, whose DC value is exactly the step's swing, and `tests/test_ibis_eye.py` checks it against a sinc.
