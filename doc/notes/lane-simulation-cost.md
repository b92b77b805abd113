# lane: the first lane decks ran far slower than planned

The plan assumed about one CPU second a bit for the whole lane. The first
data-path deck (the lane with behavioural stand-ins for the cells not yet
drawn, 4 ns at a 2 ps step limit) had not finished after 13 CPU minutes.

Profiling a 0.15 ns slice with `.options acct` showed 33,500 circuit
equations, three Newton iterations a time point and a time point about every
picosecond, with device loading taking two thirds of the time. Three causes
added up:

- ngspice caps the internal step at the `.tran` print step, so `.tran 1p ...`
  forced about a thousand time points a nanosecond even where nothing moved.
- The default sparse solver was used. KLU is built into this ngspice and
  must be asked for with `.options klu`.
- Every kit flip-flop comes with its extracted parasitics, about 790 R and C
  and 24 devices each. With 80 of them the kit cells held more than half the
  devices and most of the equations. Without the parasitics the same slice
  ran in 38 s instead of 69 s.

We changed the lane decks to `.options klu` and a larger step. A 5 ps step
limit then failed in the data-path deck ("timestep too small" at the bench
clock node after 268 ps), while 2 ps ran clean at about 200 CPU seconds a
simulated nanosecond, so the lane decks use `.tran 2p ... uic`. The
interpolator and phase detector retiming use the project's own flops
(see the pi and deser4 notes). The XSPICE stand-ins were dropped once the
transistor cells existed, because their hard switching made the simulator
take very small steps; the lane was therefore first closed on the transistor
cells rather than on behavioural ones.
