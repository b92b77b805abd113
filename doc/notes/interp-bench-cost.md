# interp bench: trimmed clock distributions

The probe and sweep decks of the interp bench held both sixteen-lane distributions whole, 504 of their 990 transistors, although only tap 15 of each drives the interpolator. The other taps drive nothing but the 3.69 fF equivalent inputs of the other lanes. Each run of the bench took about 13.6 CPU minutes, and CI runs it nine times (three corners, three more with doubled wire load, and three for the planted interpolator fault).

## Change

`distribution` in `benches/interp.tcl` now instantiates `spice::trimmed_cell` of ckdist for ports `tap15 tap15b` with two stages of load, as the lane bench does for its clock sweep. This keeps 144 of the 252 transistors of each distribution. The far spine stays whole, with every odd tap, and of the near spine the launch repeater and its first stage stay, so the root sees its real load. The equivalent inputs stay on every tap, and those of the dropped taps sit on undriven nets. The distributions are still on `vdist`, so the energy figure is unchanged. The deck now holds 774 transistors.

## Results

Schematic figures. The baseline is the interp bench of the clean-clone sign-off run of a9f56ff in `.ci/run`, and the trimmed runs are `signoff sim signoff/lane.toml interp --corner C -j 1` on the working tree at tt and ss. signoff also ran the doubled-wire case at each corner, and it is listed below as well. ff was not run.

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| step_max_ps | 2.2163 | 2.2163 | 2.2174 | 2.2174 |
| step_min_ps | 1.7297 | 1.7297 | 1.6554 | 1.6555 |
| repeat_error_ps | 0.0647 | 0.0605 | 0.0686 | 0.0687 |
| phase_code0_ps | 49.673 | 49.677 | 106.384 | 106.385 |
| glitch_edges | 0 | 0 | 0 | 0 |
| swing_mv | 140.1 | 140.1 | 91.0 | 91.0 |
| duty_min_pct / duty_max_pct | 48.3 / 49.0 | 48.3 / 49.0 | 48.9 / 50.2 | 48.9 / 50.2 |
| ckbuf_margin | 32.033 | 32.033 | 6.738 | 6.738 |
| energy_pj_bit | 0.0745 | 0.0745 | 0.0550 | 0.0550 |
| cpu_s | 819.1 | 584.8 | 816.4 | 588.7 |
| cpu_s less threshold_cpu_s | 797.4 | 560.0 | 795.3 | 559.8 |

Every other printed figure (retime margin, swing_dc, tau, duty, clkd0 rise, e_lag, common mode, ckbuf threshold, power) is the same to its last printed digit. The per-code steps are not printed, so we took them from each run's `probe.txt` and `sweep.txt` with a script that repeats the bench's phase measurement. It reproduces the printed step_max_ps and step_min_ps of both baseline runs. The largest change of any of the 64 steps was 0.0043 ps at tt and 0.0003 ps at ss. With the wire load doubled, every figure again agreed, steps within 0.0001 ps at tt and 0.0002 ps at ss, and cpu_s fell from 808.2 to 609.9 at tt and from 746.3 to 539.5 at ss.

The probe and sweep runs cost 30 % less. The whole bench costs 28 % less, about 3.6 CPU minutes a run, or about 33 CPU minutes over the nine runs in CI. The threshold decks did not change, but their CPU moved by -15 % to +37 % between runs, because the machine was shared with other jobs. The CPU figures above carry that much noise.
