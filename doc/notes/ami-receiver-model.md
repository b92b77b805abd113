# AMI model of the receiver

`ami/norvane_rx.cpp` is the receiver's sampling and phase loop as an IBIS-AMI
shared library, and `ami/norvane_rx.ami` lists its parameters. `make ami`
builds both into `build/ami/` with `g++ -O2 -fPIC -shared`. The receiver has
no equaliser, so `AMI_Init` hands back the impulse response as it came and
`AMI_GetWave` hands back the waveform as it came, with the data sampling
instants in `clock_times`.

## What the model takes and does

The input waveform is the voltage at the slicer input (`sin`, after rxfe) in
volts, and every slicer compares it with `vref`. The interpolator is taken as
uniform: 64 codes span one 125 ps clock period, D0 samples at `code0_ps` plus
the code times 125/64 ps after the first input sample, and E0, D1 and E1 follow
a quarter, a half and three quarters of a period later. The phase is continuous
through the code wrap, as it is in the circuit. The interpolator's INL (2 to
6 ps peak to peak in the README) is not modelled.

Per 1 GHz core word (eight clock periods) the model takes the four slicers'
decisions, forms the single-edge votes (late on rising data, early on falling
data, from both half-rate paths), and updates the loop filter with the RTL's
arithmetic, with the RTL's step register and its hold on words with no vote.
The code it reaches is applied `latency_words` words after sampling (12 by
default, the RTL's longest loop latency to the interpolator's retimed code
measured in loop-latency-from-rtl.md, rounded up to a whole word, plus one
word from the slicers to the deserialiser). Around the filter it runs the
part of the sequencer that decides where the loop settles:

- ACQUIRE loads the start code for its first 10 words, then runs the loop and
  the mirror detector, and ends after 128 words running with no PRBS7 error.
- After ACQUIRE the loop keeps tracking with no quarter turn, as in ALIGN,
  CHECK and READY. The word boundary does not move the phase, so ALIGN and
  CHECK are not told apart.
- ACQUIRE ends in FAIL after 4096 words and the code is held, as in the RTL.

| parameter | register | default | meaning |
|---|---|---|---|
| start_code | CONTROL[13:8] | 0 | code loaded at the start |
| kp, ki | CONTROL[3:0], [7:4] | 4, 8 | gain shifts, clamped as the register stores them |
| vref | | 0.35 V | slicer reference (a bench source in the lane) |
| code0_ps | | 0 | D0 instant at code 0, within one clock period |
| latency_words | | 12 | words from sampling to the code reaching the interpolator |
| mirror | | True | quarter turn of the mirror detector in ACQUIRE |

`AMI_parameters_out` reports the loop's code, state, words, ACQUIRE words,
quarter turns and vote totals.

## The agreement figure

`python3 -m model.ami_eye FOLDER` reads a lane run folder (`lane.txt`,
`lane_run.json` and, for the slicer aperture, `params.json`). It takes one
127-bit PRBS7 period of the transistor slicer-input waveform over the compared
bits, starting in the middle of the first compared bit, repeats it 127 times
(1007 core words) and feeds it through pyibis-ami. The code 0 instant is placed
so that the RTL's code samples where the transistor D0 slicer sampled (clkd0
rising edges plus the aperture), and the loop starts from the mirror of the
RTL's code. The settled phase is the circular mean of the data sampling
instants over the last quarter of the run. The eye height is then taken from
the transistor waveform over the compared bits at that phase, and
`ami_eye_err_pct` compares it with the transistor eye height at the best phase.

The results below come from `python3 -m model.ami_eye` run by hand on copies
of the lane run folders of the sign-off run of commit 3828a55. The lane bench
does not run it yet.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| AMI eye height at its own phase (mV) | 534.4 | 410.3 | 672.9 | |
| transistor eye height, best phase (mV) | 595.5 | 438.8 | 720.9 | |
| AMI eye height against the transistor eye (%) | 10.25 | 6.51 | 6.66 | 20 |
| AMI settled code / RTL code | 17 / 16 | 19 / 18 | 36 / 35 | |
| AMI sampling phase against the eye centre (UI) | -0.010 | 0.001 | -0.003 | |
| RTL D0 sampling phase against the eye centre (UI) | -0.030 | -0.043 | -0.049 | |
| words in ACQUIRE / quarter turns | 154 / 0 | 168 / 0 | 129 / 0 | |
| planted sign slip (`tests/faults/ami_sign.patch`) (%) | 69.0 | 105.6 | 72.6 | caught |

We also started the loop from every fourth code (16 starts a corner). Every
run reached READY with no quarter turn, and the figure stayed between 10.16
and 10.29 % at tt, 6.34 and 6.58 % at ss and 6.64 and 6.65 % at ff.

The loop settles one code later than the RTL did on the model at every corner,
nearer the horizontal centre of the eye. The remaining 7 to 10 % is the shape
of the eye and not a placement error. The vertical opening keeps growing
through the bit on this RC channel and peaks 0.2 to 0.25 UI after the
horizontal centre at tt and ff, while a bang-bang loop samples near the
horizontal centre.

## Faults met on the way

- The unwrapped phase started at 0 instead of the start code, so every sample
  was placed the start code's worth of steps earlier than the loop's code
  said. The loop still locked, because it tracks the eye from wherever it
  starts, but its own code and its sampling phase disagreed by the start code.
  It showed on a generated case whose first D0 instant then fell at exactly
  UI/2. The unwrapped phase now starts at the start code, and
  `tests/test_ami_eye.py` requires the loop's code and the code read from
  `clock_times` to agree within the dither.
- A clock time of exactly 0 came back as -1.9e-25 s and was read as the end
  marker, so a case whose first sample fell at UI/2 gave no clock times. The
  reader now stops only at the -1 marker itself.

## Tests

`tests/test_ami_eye.py` holds the eye measurement to a piecewise-linear
waveform made by `tests/cases/ami/lane_case.py`, whose opening at every phase
is known in closed form with unequal rise and fall delays. It checks that the
loop settles within two codes of a known eye centre, also with the crossings
moved 12 ps, and that a missing or garbled input fails. `tests/test_ami.py`
builds the clean and the slipped library through the Makefile, requires the
clean figure to meet 20 % and the slipped one to miss it on a generated case,
and holds the C++ loop filter to the Python copy of the RTL arithmetic
(`model.loop.LoopFilter`) word for word, through saturation.

The loop latency of the AMI model was first taken from the plan (seven core words) while the link model used five. Both now follow the latency measured on the RTL lane with the pipelined loop filter, counted to the code that the interpolator has retimed on ck2 (loop-latency-from-rtl.md). The word from the slicers to the deserialiser is taken from the link model's stream and is not measured on the transistor deserialiser. The table above comes from the older seven-word model; the lane bench prints the current figure in every sign-off run.
