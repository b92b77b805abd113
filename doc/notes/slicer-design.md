# Slicer

The slicer is a StrongARM comparator followed by a static output latch, with a 6-bit offset trim that bleeds current from one integration node into the tail. It evaluates while ck is high and precharges while ck is low. q is 1 when sin was above the threshold at the sampling instant, and q and qb hold for the whole 125 ps cycle.

## Ports

| port | direction | function |
|---|---|---|
| sin | in | data from rxfe |
| vref | in | reference, about vdd/2 |
| ck | in | 8 GHz CMOS clock, evaluate while high |
| trim5 .. trim0 | in | static trim code, 32 is the centre |
| q, qb | out | decision and its complement, held for the cycle |
| vdd, vss | supply | |

## Design

- The input pair is nmos_slvt with 16 fins each. At a common mode of 0.33 to 0.37 V an rvt pair would sit near threshold at ss, and slvt gives the most current per fin there. With sigvt/sqrt(nfin) the pair alone gives 10.6 mV of input offset sigma.
- The cross-coupled NMOS (8 fins) and PMOS (6 fins) regenerate. We applied one sigma of threshold shift to one device at a time at tt (scratch decks under build/dev/slicer) and found that 0.96 of an input device's shift reaches the input, 0.23 of a latch NMOS, 0.1 of a latch PMOS and less than 0.05 of the precharge and tail devices. The root-sum-square over all devices gives about 10.9 mV sigma, so 4.5 sigma is about 49 mV.
- The latch nodes drive a pull-up PMOS on one output and, through an inverter, a pull-down NMOS on the other, and a weak keeper holds q and qb while both latch nodes are precharged. Each output moves within one stage, and the latch nodes see the same load whatever state is held.
- The 3 fF loads of the phase detector and the deserialiser sit on q and qb in every bench run.

## Trim

Codes 33 to 63 switch resistor legs from the vref-side integration node into the tail, which raises the threshold. Codes 0 to 31 switch legs on the sin side, which lowers it. Each side has binary-weighted legs for trim4 .. trim0, each leg switched by its own NOR gate of the magnitude bit and trim5. The sin side has one more unit that is on whenever trim5 is low, so that code 31 is one unit below the centre. At code 32 every leg on both sides is off and the two sides are the same circuit.

- The threshold rises with the code. Code 63 puts the threshold 86 to 88 mV above its value at code 32 at every corner, so a slicer fed with vref reads 0. At code 0 the sin-side legs draw more current than the vref device, and the slicer reads 1 for every sin from 300 mV below the code-32 threshold upwards. These are the two ends that the calibration uses to park D0 at 0 and D1 at 1.
- The mapping is compressive. The first unit on either side moves the threshold by 5 to 6 mV, and the vref side averages 2.8 mV per code over its 31 codes. The sin side is much stronger than the vref side, because a sin-side bleed is balanced with sin below vref, where the input device has less gain.
- If the largest step is the one next to the centre, as the codes we ran suggest, a search that ends on the nearest code leaves at most about 3 mV. We have not run every code, so this is not yet shown.

| corner | offset at code 32 (mV) | step 31 to 33, per code (mV) | code 63, from code 32 (mV) | code 0, from code 32 (mV) | mean step, codes 32 to 63 (mV) |
|---|---|---|---|---|---|
| tt | 5.93 | 5.25 | 85.7 | below -300 | 2.76 |
| ss | 6.33 | 6.00 | 88.1 | below -300 | 2.84 |
| ff | 6.23 | 5.00 | 86.3 | below -300 | 2.78 |

The offset at code 32 in this table is positive at every corner, and we took it to come from the bench's reference, vref on 1 kohm with 100 fF. The slicer mismatch bench does not bear that out. The nominal slicer at tt in scratch copies of that bench, run by hand with the corner's header outside signoff (schematic), gave:

| case | threshold at code 32 (mV) |
|---|---|
| slicer alone on sin, vref on 100 fF (as this table) | +4.75 |
| slicer alone on sin, vref on the lane's 1 pF | +4.75 |
| E0, D1 and E1 on the same sin and vref, 100 fF | -1.25 |
| E0, D1 and E1 on the same sin and vref, 1 pF (the lane, and the mismatch bench) | -1.25 |

The reference capacitor moves the threshold by less than the 0.5 mV grid, and the other three slicers move it by 6 mV, so the offset comes from the kickback of the slicers that share sin and vref, not from the reference. With the lane's network the mismatch bench puts the nominal slicer at -1.25 mV at tt and ss and -0.75 mV at ff, and the code-32 offsets of its 32 seeds moved down by as much. rxfe uses the same switch for vref in calibration as for the pad in data, so the trim found in calibration sees much the same kick. The mismatch bench checks this on every seed, and at ff two seeds whose threshold lies between vref and 0.5 mV above it read 1 with `cal` set and 0 in data, so there the two modes differ by up to 0.5 mV.

## Characterisation

All figures are schematic (transistor) figures from benches/blocks/slicer.tcl run by signoff sim through build/dev/slicer/dev.toml, one corner at a time, with the slicer driven through rxfe from a PWL source behind 50 ohm, vref behind 1 kohm with 100 fF, and ck behind 100 ohm with 10 ps edges.

| figure | tt | ss | ff |
|---|---|---|---|
| clock-to-q, 50 mV overdrive, worst of q and qb (ps) | 25.3 | 33.7 | 19.5 |
| clock-to-q, 10 mV overdrive (ps) | 30.3 | 40.4 | 23.9 |
| smallest overdrive resolved within 62.5 ps (mV) | 0.32 | 0.75 | below 0.011 |
| threshold shift when the previous decision was 1, 0.5 mV resolution (mV) | -0.18 | -0.58 | 0.03 |
| sampling instant after the ck rising 50 % crossing, rising / falling / mean (ps) | 4.6 / 5.5 / 5.0 | 5.4 / 6.2 / 5.8 | 3.4 / 4.3 / 3.8 |
| sin and vref input capacitance at 8 GHz (fF) | 0.92 | 0.77 | 1.12 |
| energy per decision at 8 GHz, slicer supply only (fJ) | 4.2 | 3.7 | 4.9 |

- Clock-to-q is taken from the ck 50 % crossing at the slicer's pin to the later of q and qb crossing 50 %, with overdrive taken from the measured threshold. Three more slicers share sin, clocked 90, 180 and 270 degrees later, as in the receiver.
- The sampling instant is found by stepping sin by 200 mV across vref at different times against the clock, one placement per cycle, and bisecting on the time at which the slicer stops seeing the new value. The time is that of the sin crossing at the slicer's pin.
- The smallest overdrive is measured about the threshold found to 0.05 mV, each overdrive given in both directions after a cycle that clears q, on a ladder that starts at 0.01 mV. Below about 0.1 mV the figure depends on how close the threshold estimate happens to be and on the reference ripple, so read it as "well under a millivolt".
- Input capacitance is the small-signal capacitance at 8 GHz with ck held low and held high, the larger of the two. The ck input measured the same way in a scratch deck (not part of the bench) is 1.6 fF low and 2.0 fF high at tt, 1.3 and 1.7 fF at ss, and 1.8 and 2.4 fF at ff. Energy counts the slicer's own supply over cycles that toggle q, and leaves out the clock input charge, which belongs to the clock buffer.
- Threshold searches run the slicer alone on rxfe, without the three other slicers. We expected their kickback to settle long before the next sample, but the mismatch bench found that they move the code-32 threshold by 6 mV (see Trim), so the thresholds here are those of a slicer alone. vref sits on 1 kohm with 100 fF, and its ripple from the kickback moves the threshold by a few tenths of a millivolt from cycle to cycle, so the search counts decisions rather than looking for a single clean edge.

## Not run

- No mismatch run. The sigma above comes from one-device sensitivities at tt, and the residual after trim is left to the project's fixed-seed slicer bench.
- Only codes 0, 31, 32, 33 and 63 were simulated. Monotonicity over all 64 codes has not been run.
- No crossed corners and no doubled wire load.
