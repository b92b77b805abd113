# Block benches at the crossed corners

The locked corners pair the slow process with the low supply, 100 C and high R and C, and the fast process with the high supply, 0 C and low R and C. The specification's ranges also allow the crossings below, so we ran the shortest bench of each transmit and receive block once at each of them. sigvt (0.030) and cwire (0.15 fF) are as in the locked corners.

| crossing | process | vdd (V) | temp (C) | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | 0 | 1.15 |
| ff_hot_low | ff | 0.665 | 100 | 0.85 |
| ss_rc_low | ss | 0.665 | 100 | 0.85 |
| ff_rc_high | ff | 0.735 | 0 | 1.15 |

Every figure below is a schematic (transistor) figure from ngspice 45 on the ASAP7 models, from the netlists in build/netlist. The benches were run by `signoff sim`, one bench and one crossing at a time, through a scratch configuration (`build/dev/crossed/crossed.toml`) that declares only these four corners. It is not committed and CI does not run these corners.

The serialiser chain, txdrv and ckrx meet their design figures at every crossing. The slicer and rxfe meet theirs at ff_hot_low and ss_rc_low. At ss_cold and ff_rc_high the slicer bench stops in an operating point at one end of the trim, so the bench does not pass there (see below).

## Serialiser chain

Bench `serial` (benches/blocks/serial.tcl): txdiv, two ser4 and ser2 on an 8 GHz clock behind 100 ohm, PRBS7 from kit launch flops, 4 fF driver load on q. ser4 changed from kit latches to its own latches while these runs were made, so we ran the bench again on the netlist of the new schematic. The table holds the second run.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| errors in 128 bits | 0 | 0 | 0 | 0 |
| ck8 to first ck4 edge (ps) | 38.9 | 30.4 | 41.9 | 24.7 |
| ck8 to first ck2 edge (ps) | 88.2 | 69.5 | 95.9 | 55.7 |
| ck8 edge to q, after rising / falling ck8 (ps) | 26.3 / 26.8 | 18.7 / 19.2 | 25.9 / 26.5 | 16.6 / 16.9 |
| duty-cycle distortion on q (ps) | 1.07 | 0.84 | 1.22 | 0.58 |
| q rise / fall, 10-90 % (ps) | 19.1 / 18.8 | 12.1 / 12.2 | 18.3 / 18.1 | 11.0 / 11.2 |
| latency (UI) | 10 | 10 | 10 | 10 |
| energy (pJ/bit) | 0.0025 | 0.0028 | 0.0025 | 0.0036 |
| CPU time (s) | 155 | 222 | 176 | 145 |

The chain works at every crossing. The ser4 second level has a setup window of one ck4 cycle less the ck4 to ck2 delay and a hold margin equal to that delay. That delay is 31 ps at ff_rc_high and 54 ps at ss_rc_low, against 250 ps of ck4 cycle. The first run, with the kit latches in ser4, also read no errors at all four crossings, with ck2 4 to 7 ps later and about 40 % more energy.

## txdrv

Bench `txdrv` (benches/blocks/txdrv.sp): output resistance from two points 50 mV apart about vdd/2, edges into a bump and 50 ohm to vdd/2, energy on PRBS7 into the channel.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | design |
|---|---|---|---|---|---|
| output resistance, pull-up / pull-down (ohm) | 40.6 / 41.4 | 29.5 / 30.3 | 41.0 / 41.3 | 32.2 / 33.2 | 50 at most |
| pad rise / fall, 20-80 % (ps) | 8.3 / 8.0 | 6.5 / 6.2 | 8.4 / 8.2 | 6.5 / 6.2 | 15 at most |
| input to pad delay (ps) | 36.7 | 31.3 | 38.5 | 28.1 | |
| input capacitance (fF) | 0.25 | 0.33 | 0.25 | 0.35 | |
| energy (pJ/bit) | 0.079 | 0.082 | 0.072 | 0.112 | |
| CPU time (s) | 14 | 15 | 13 | 11 | |

The driver works at every crossing. The highest impedance is still that of the locked ss corner (44.4 / 43.9 ohm), because both its devices and its resistor are then at their weakest. The lowest here is 29.5 ohm at ff_hot_low, above the 26.8 ohm of the locked ff corner.

## ckrx

Bench `ckrx` (benches/blocks/ckrx.sp): sine at 8 GHz behind 50 ohm at 250 and 500 mV peak to peak, 160 fF times cscale on each output.

| crossing | swing (mV) | duty out (%) | duty outb (%) | in to out (ps) | skew rise / fall (ps) | out rise / fall 20-80 % (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| ss_cold | 250 | 50.2 | 49.0 | 53.6 | 1.0 / -0.5 | 11.9 / 12.2 | 1.76 |
| ss_cold | 500 | 49.9 | 48.7 | 50.9 | 1.0 / -0.5 | 11.9 / 12.2 | 1.76 |
| ff_hot_low | 250 | 50.6 | 49.8 | 42.8 | 0.8 / -0.2 | 7.0 / 7.2 | 1.58 |
| ff_hot_low | 500 | 50.4 | 49.6 | 40.5 | 0.9 / -0.2 | 7.0 / 7.2 | 1.57 |
| ss_rc_low | 250 | 49.5 | 48.5 | 56.3 | 1.1 / -0.1 | 10.8 / 10.6 | 1.44 |
| ss_rc_low | 500 | 49.5 | 48.4 | 53.4 | 1.2 / -0.1 | 10.8 / 10.6 | 1.44 |
| ff_rc_high | 250 | 51.1 | 50.2 | 37.8 | 0.9 / -0.3 | 7.1 / 7.5 | 2.34 |
| ff_rc_high | 500 | 50.8 | 49.8 | 35.8 | 0.9 / -0.3 | 7.1 / 7.5 | 2.33 |

The receiver works at every crossing. The duty stays within 1.6 % of 50 %, inside the 1.8 % seen at the locked corners, and the edges are no slower than at the locked ss corner. Each run took 4 to 6 CPU seconds.

## Slicer and rxfe

Bench `slicer` (benches/blocks/slicer.tcl), run whole: offset and hysteresis at code 32, codes 31 and 33, the trim ends, clock-to-q, the smallest resolved overdrive, the sampling instant, input capacitance and the rxfe figures.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | design |
|---|---|---|---|---|---|
| bench as committed | stopped at code 0 | ran | ran | stopped at code 63 | |
| offset at code 32 (mV) | 5.28 | 5.93 | 5.43 | 6.93 | about 6 |
| threshold shift after a 1 (mV) | -1.03 | 0.83 | -0.18 | -0.18 | |
| step 31 to 33, per code (mV) | 5.50 | 5.25 | 7.00 | 4.25 | |
| code 63 from code 32 (mV) | 82.7 * | 84.2 | 98.3 | 74.0 * | 49 or more |
| code 0 from code 32 (mV) | below -300 * | below -300 | below -300 | -125.9 * | -49 or less |
| clock-to-q, 50 mV (ps) | 33.7 * | 23.1 | 34.2 | 19.2 * | 62.5 at most |
| clock-to-q, 10 mV (ps) | 38.9 * | 28.1 | 39.9 | 24.2 * | 62.5 at most |
| smallest overdrive resolved in 62.5 ps (mV) | 1.02 * | 0.01 (lowest tried) | 0.11 | 0.32 * | |
| sampling instant after ck, mean (ps) | 6.9 * | 4.0 | 6.4 | 3.3 * | |
| sin input capacitance (fF) | 0.79 * | 1.03 | 0.77 | 1.12 * | |
| energy per decision (fJ) | 3.54 * | 4.12 | 3.68 | 4.92 * | |
| rxfe pad switch, worst over 10-90 % (ohm) | 413 * | 279 | 452 | 232 * | |
| rxfe sin minus vref in calibration (mV) | 0.002 * | 0.10 | 0.10 | 0.002 * | |
| pad capacitance, data / calibration (fF) | 3.73 / 0.50 * | 4.66 / 0.57 | 3.62 / 0.49 | 4.98 / 0.57 * | |
| switch resistance times pad capacitance (ps) | 1.54 * | 1.30 | 1.63 | 1.15 * | below 2 |
| CPU time (s) | 104 + 252 * | 286 | 279 | 153 + 280 * | |

Figures marked * come from a diagnostic copy of the bench (`slicer_shunt`, `build/dev/crossed/slicer_shunt.tcl`) that adds 1 Gohm from each of the ten trim NOR stack nodes to ground and is otherwise unchanged. That is not the cell as designed, so those columns show only that the rest of the slicer works there. The offset, hysteresis and step at code 32 came out the same in both copies at ss_cold and ff_rc_high. The trim range needs 49 mV each way (4.5 sigma of the estimated offset).

The slicer works at ff_hot_low and ss_rc_low. At ff_rc_high the trim range shrinks to -126 / +74 mV, still beyond 49 mV and still enough for code 0 and code 63 to park a slicer fed with vref at 1 and at 0. The legs are ideal resistors scaled by rscale, while the input pair follows the process, so the fast process with high R gives the weakest legs. ss_rc_low gives the strongest (98 mV at code 63).

### Operating point fails at the trim ends (ss_cold, ff_rc_high)

At ss_cold the threshold search at code 0, and at ff_rc_high the one at code 63, stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed. The bench exited non-zero, so the slicer bench did not pass at these two crossings until the fix below.

Each leg switch is driven by a NOR gate with two pmos in series. At code 0 both inputs of the five raise-side NOR gates are high (trim_k_bar and trim5_bar), so the five nodes raise_stack0 .. raise_stack4 sit between two off pmos. At code 63 the same holds for lower_stack0 .. lower_stack4. Such a node is held only by the subthreshold leakage of two off channels, because the ASAP7 model cards carry no junction section, and that leakage is smallest at 0 C. This is the floating-node case of the trim's first cut (`slicer-trim-floating-node.md`), now inside the NOR gates. Code 33 leaves one such node and converged.

We reran the failing decide decks alone under build/dev/crossed/diag and diag_ff:

- ss_cold, code 0: fails as in the bench. It converges with 1 Gohm on all five raise_stack nodes, with `.option rshunt=1e12`, or at 25 C or 100 C. It still fails with 1 Gohm on raise_stack4 alone or on the tail alone, with a `.nodeset` on the five nodes, and at 0.70 V and 0 C.
- ff_rc_high, code 63: fails as in the bench and converges with 1 Gohm on the five lower_stack nodes. The same deck with rscale = cscale = 0.85 (the locked ff corner) converges, so at ff the failure is marginal. This is likely the failure met at the locked ff corner in `slicer-operating-point.md`, where starting sin at vref was enough. That workaround is in place here and is not enough at ff_rc_high.

The node would be held by junction leakage in silicon, so we take the slicer itself to work at both crossings, as the diagnostic columns show. The cell and bench still need a fix that gives every NOR stack node a defined operating point at both end codes, such as a gate form with no series node left floating at those codes, or an initial condition on the trim nets with `uic` as the lane decks use. The lane decks start with `uic` and skip the operating point, so they should not meet this, but no lane was run at the crossings.

Fix, in the bench: every deck of benches/blocks/slicer.tcl now carries `.option rshunt=1e9`, 1 Gohm from every node to ground, in place of the junction leakage the models lack. A first try with `rshunt=1e12` still failed, at ss_cold in the timing deck and at ff_rc_high in the decide deck. With 1e9 the bench as committed runs whole at both crossings (305 and 301 CPU s), and every figure it prints there equals the diagnostic copy's above to the printed digits, apart from 4.93 against 4.92 fJ at ff_rc_high. The cell is unchanged.

## Not run

- No mismatch run, no doubled wire load and no lane run at the crossings.
- The interp, rxdig and lane benches were not run here.
- Only one bench run per block and crossing. The slicer bench was run whole, with the diagnostic copy added at the two crossings where it stopped.
- The txdrv operating point printed "singular matrix: check nodes dhigh and vdd#branch" at ss_cold and ff_rc_high and then converged by gmin stepping. Its figures are complete, and we did not look further.
