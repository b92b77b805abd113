# ckdist: sixteen-lane clock distribution

Each forwarded-clock receiver drives one `ckdist`, which carries its true and complement outputs across the link to the sixteen lanes. The lane's own interpolator sits on the farthest taps, and the fifteen other lanes' interpolator inputs are modelled by `piin`. Both distributions are on vdd_ckrx, so the lane bench charges a sixteenth of their energy to the lane.

## Link geometry

We assume eighteen lanes at a 50 um pitch, with the CKI and CKQ lanes side by side in the middle of the link and eight data lanes on each side. Placing the clock lanes in the middle halves the longest clock wire and lets the two halves of the link see the same delay. Each receiver sits 25 um from the link centre, where a root inverter drives two spines, one to each side. A launch repeater halfway to the first lane splits the longer first segment.

- Receiver to root: 25 um.
- Root to the first lane on each side: 75 um, in two segments of 37.5 um.
- Lane to lane: 50 um, seven segments per spine.
- Farthest tap: 425 um from the root and 450 um of wire from the receiver, against 875 um for a single spine from one end of the link.

Taps are numbered in pairs at equal distance, even taps on the left spine and odd taps on the right, so taps 14 and 15 are the farthest.

## Wire

The spines are minimum-width M6. The values come from the OpenROAD flow scripts, ASAP7 platform RC settings (setRC.tcl), set_layer_rc -layer M6: resistance 1.18619E-02 and capacitance 1.76146E-01. OpenROAD reads these per unit length in the units of the first Liberty file, which for the ASAP7 libraries are kohm and fF, with length in um. This gives 11.86 ohm and 0.176 fF per um.

| segment | length (um) | R (ohm) | C (fF) |
|---|---|---|---|
| receiver to root | 25 | 297 | 4.40 |
| root to launch repeater, launch repeater to first lane | 37.5 | 445 | 6.61 |
| lane to lane | 50 | 593 | 8.81 |

Each segment is one pi section with half its C at each end. R is multiplied by rscale and C by cscale, and both are also multiplied by cwire/0.15f. A run with cwire doubled, such as the wire-load study and the interp_step_wire2x row, therefore doubles the wire R and C of the distribution along with every local wire load. Every internal net and every tap also carries cwire.

## Repeaters

Each rail of each spine repeats at every lane. A lane takes its clock from the spine node through its own tap buffer, so the spine sees the same load whatever the lane's interpolator code and sign. Because every stage inverts, a tap port takes its buffer output from whichever rail gives it the right polarity.

| stage | nmos / pmos fins (lvt) | load | reason |
|---|---|---|---|
| root | 40 / 52 | two 37.5 um segments and two launch repeaters | more pmos fins to match rise and fall at ss |
| launch repeater and repeater | 32 / 42 | half the first segment, or one lane pitch, and the next stage with its tap buffer | full swing at ss with the wire doubled (see the note on the doubled wire at ss) |
| half-pitch repeater | 32 / 42 | half a lane pitch | added after the wire-load study: with whole-pitch segments and doubled wire at ss, a 48 % duty from ckrx fell to 23.5 % at tap 15 (see `wire-study-ss.md`); taps 2, 3, 6, 7, 10, 11, 14 and 15 take the other rail since the extra stage inverts |
| tap buffer | 6 / 8 | one interpolator input, about 3 fF | edges of 5 to 9 ps into the pair gates |
| cross-coupling | 1 / 1 | the other rail's node | pulls the rails' crossings together (see the far-tap duty note) |

## piin

`piin` holds the devices of pi that the clock inputs touch: the sixteen sign pass gates with both signs held at 0 and the eight 20-fin switching pairs. The pair sources and drains sit on vss, so each pair device is a gate capacitor and only leakage reaches the supply. We measured the charge each input draws per cycle from 8 ps pulse sources in scratch decks and give it as an equivalent capacitance.

| input model | tt (fF) | ss (fF) |
|---|---|---|
| pi, code 0 | 2.44 | 2.16 |
| pi, code 8 | 2.39 | 2.15 |
| piin, pairs on vss | 3.13 | 2.75 |
| pairs with drains at vdd and tails off | 2.04 | 1.89 |

We kept the heavier form. The other form draws no current either, but with no tail current the pair sources rise until the devices are barely on, so it reads 12 to 15 % light.

The benches do not carry fifteen transistor copies of piin, because they made every interpolator bench run about three times as expensive. The fifteen taps that feed other lanes carry instead `pieq` (spice/ckpath.sp), a capacitor on each of the four nets equal to the charge piin draws while a net rises, over vdd: 2.75, 3.13 and 3.69 fF at ss, tt and ff from `benches/blocks/piin.sp`, whose measurement reads exactly 2.00 fF on a 2 fF capacitor. A first version of that deck took the energy drawn from each source instead of the charge. With 8 ps edges behind 50 ohm a capacitor gives most of its energy back on the falling edge, so that figure is only the loss in the resistor and the pass gates. It read 1.62 fF at tt for piin and 0.05 fF for the 2 fF capacitor, which is how the error showed. Each corner takes its own value, which the lane bench sets from the corner's name, and a corner it does not know fails the bench. The ff value used to serve every corner, which is 34 % heavy at ss (design review, V8). Those taps sit behind their own tap buffers, so their load reaches the spine only through the buffers' inputs.

## Results

Schematic figures from a scratch deck of both distributions alone: 8 ps pulse sources behind 100 ohm on in and inb of each, fifteen piin and one pi at code 0 with its bias on the taps, 2 ns, figures over the last 1 ns. Delay is from the in port to the tap, both at vdd/2.

| figure | ss | tt | ff | ss, cwire doubled |
|---|---|---|---|---|
| delay to the far tap (ps) | 138.5 | 102.2 | 78.6 | about 270 |
| delay to the nearest tap (ps) | 34.3 | 25.8 | 20.5 | 65.5 |
| far-tap duty, tap15 and tap15b (%) | 50.2 / 50.2 | 50.2 / 50.2 | 50.4 / 50.4 | 51.9 / 52.0 |
| nearest-tap duty (%) | 50.6 | 51.0 | 51.1 | 51.1 |
| tap15b against tap15 crossing (ps) | 0.3 | 0.3 | 0.5 | 2.4 |
| Q far tap after I far tap (ps) | 31.25 | 31.24 | 31.25 | 31.25 |
| far-tap rise / fall, 20 to 80 % (ps) | 8.7 / 9.1 | 6.3 / 7.0 | 5.0 / 5.9 | 13.6 / 14.0 |
| supply, both distributions and 15 piin (mW) | 4.90 | 5.30 | 5.97 | 6.99 |

With cwire doubled the far tap's edges settle only after several cycles, so its delay is known only modulo one period (19.2 ps). About 270 ps follows from the near-tap delay and the slower stages.

At tt the two distributions and the fifteen input loads cost 5.30 mW, or 0.021 pJ/bit per lane when shared over sixteen lanes at 16 Gb/s. The receivers no longer drive the lumped 160 fF, which saves part of this.

## Interpolator bench

The interp bench now drives the inputs of both distributions from its pulse sources, with its pi on the farthest taps and the equivalent inputs on the others. Each distribution has since been trimmed there to what drives the farthest tap (interp-bench-cost.md). The interp figures below were made with fifteen piin, before the equivalent inputs replaced them. The distributions are on a supply of their own, so `energy_pj_bit` stays that of pi, pibias and ckbuf. The receive divider that makes ck2 is now two of our own dff cells in place of the kit flop. Figures from `signoff sim signoff/lane.toml interp --corner C -j 2`, against the sign-off run of 5270f56 before the change.

| figure | ss | tt | ff |
|---|---|---|---|
| step_max_ps | 2.29 (2.06) | 2.19 (2.23) | 2.62 (2.66) |
| step_min_ps | 1.60 (1.67) | 1.75 (1.71) | 1.53 (1.46) |
| codes | 64 | 64 | 64 |
| glitch_edges | 0 | 0 | 0 |
| step_max_ps, cwire doubled | 2.74 (2.12) | 2.19 (2.20) | 2.57 (2.66) |
| ckbuf_margin | 6.74 (6.74) | 32.0 (32.0) | 64.2 (64.2) |
| CPU s, normal run | 1013 | 897 | 1176 |

With cwire doubled at ss the bench also counted one glitch edge (none before the change). That run has no row on glitches, and we did not look further than the clkd0 periods, whose largest departure from 125 ps during the sweep was 5.2 ps against 2.4 ps with normal wire. With fifteen piin the bench cost about three times its former CPU (1013 s against about 360 s at ss), because the two distributions and the fifteen piin added about 1,000 transistors to a deck that held about 500. With the equivalent inputs in their place a run costs about 530 s at ss, with the same steps to 0.01 ps. The sign-off run of commit 3828a55 also counted one glitch edge at ss with the wire doubled.

## Lane at tt

One `signoff sim signoff/lane.toml lane --corner tt` with the distribution in ckpath read 0 errors over 136 bits, an eye of 595.5 mV and 0.875 UI, and sample_offset_ui -0.030 (code_offset 0, vote balance -7). Energy was 0.2253 pJ/bit, of which vdd_ckrx (receivers, distributions and piin, at one sixteenth) was 0.0258 and vdd_ckdrv 0.0214. The characterisation took 32.7 CPU minutes and the lane deck 4.57 CPU s a bit. The lane bench was being changed elsewhere in the same tree during this run, so these CPU figures do not isolate the cost of the distribution. ss and ff were not run.

## Not covered

- Mismatch between the rails and between the I and Q distributions.
- Supply noise. At 102 ps of delay at tt, a supply step moves the far taps of both distributions together, but the jitter it adds was not simulated.
- The crossed corners.
- Coupling between the spines and to the neighbouring signal wires. The wire C is all to ground.
