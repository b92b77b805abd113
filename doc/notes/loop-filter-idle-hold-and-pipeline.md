# Loop filter: idle hold and a one-word step pipeline

## Idle words walked a locked code

The loop filter added the integral to the phase on every word, with or
without a vote. After acquisition the integral holds some 1,000 x 2^-16 code,
so 1,000 to 2,000 words of constant data walked a locked code by a whole UI
(see `rtl-idle-integral-walk.md` for the first sighting in the logic bench).
The forwarded clock has no frequency offset for the integral to follow, so a
word with no vote at all (no late and no early vote) now moves neither the
phase nor the integral. A word with equal late and early votes still counts
as a word with votes. Its vote term is zero, so the phase takes the integral.

## The update did not fit a core cycle

The whole update (vote, shifts, integral add and saturation, step limits and
phase add) ran in one cycle, and at the slow corner it missed 1 ns by about
0.36 ns before wire load (see `flow-loop-filter-timing.md`). We split it
into two stages:

- Stage 1 registers the sum of the proportional and integral steps
  (vote x 2^(16 - kp) + vote x 2^(16 - kp - ki), 19 bits), the integral step
  alone (10 bits) and a flag that a step is pending. The flag is set only in
  a cycle with `update` asserted, at least one vote, and neither `load` nor
  `quarter_step`.
- Stage 2 applies the pending step in the next cycle. The integral takes its
  step and saturates, and the phase takes the integral plus the proportional
  step, limited to one code.

The step registers hold data only and have no reset. The pending flag is
control and is reset.

`load` and `quarter_step` drop a pending step. They still take priority over
a step, load the phase (or add one code) and clear the integral, so the word
before a load or a quarter turn leaves no step behind. A cycle without
`update` applies a pending step like any other cycle, which makes it the same
as a word with no vote. The model (`model/loop.py`) and the AMI model
(`ami/norvane_rx.cpp`) hold a word's step until their next update and drop it
on load and on a quarter step, which is the same thing word for word, since
neither has cycles without a word.

The code now follows a word's votes one core word later than before.

## Timing of the filter alone

We synthesised the filter alone with Yosys (`synth -flatten`, ASAP7 RVT flops
from the SS library, ABC with the flow's `abc_speed` script) and timed it in
OpenSTA at the slow corner (RVT SS NLDM) with an ideal 1000 ps clock, 20 ps
setup uncertainty, the 5 % late derate, inputs and outputs at zero delay and
no wire load. The scripts and logs are not in the repository. Worst setup
slack in ps:

| RTL | register to register | worst | flops |
|---|---|---|---|
| one-cycle update (before) | -110 | -208 (ki to phase) | 46 |
| both steps registered apart | -49 | -49 | 74 |
| sum of both steps registered | +59 | +59 | 75 |

With the two steps registered apart, the sign bit of the proportional step
drove 77 loads and the step still passed a three-input carry-save stage, so
the sum is registered instead. A copy with that sum 18 bits wide, which is
enough for every legal gain, read -3 ps, so ABC moves this block by some
60 ps between equal forms, as before. These are figures of one lane alone,
not of the flow.

## Gain range

The register block stores kp 4..12, ki 8..12 and kp + ki at most 16, which
leaves kp 4..8 with ki 8..16 - kp (15 pairs). The shifts therefore never
wrap, so the second shifter for a gain sum above 16 is gone. The step
registers are sized to the largest legal steps, 2^16 + 2^8 for the sum (with
the one spare bit above) and 2^8 for the integral step. Every legal pair keeps
the old arithmetic bit for bit.

## Tests

`tests/rtl_loop.py` runs the RTL filter against `model.loop.LoopFilter` over
all 15 legal gain pairs plus one out-of-range pair that the register block
would clamp. The stimulus comes from seed 7. It holds random votes with runs
of 1 to 200 idle words, words with equal votes, cycles without `update`, runs of
quarter steps, a load at every segment start, phase steps of exactly 65,535
and 65,536 (in 2^-16 code) either way, and saturation of the integral at both
ends. Load, quarter and gap cycles carry random votes on the ports, which the
filter must ignore. The phase and the integral are compared every cycle
(87,344 cycles). `tests/test_ami.py` runs the same stimulus through the C++
filter and compares code, phase and integral after every command.

The RTL test failed, as it must, on five copies of the filter: the sign slip,
a quarter step or a load that keeps the pending step, no idle hold, and no
upper saturation of the integral.

The planted sign slips (`tests/faults/loop_sign.patch`,
`tests/faults/ami_sign.patch`) were remade for the new source.
