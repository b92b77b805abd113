# rxdig: bench cost and time step

The rxdig bench aims at 3 CPU minutes a corner. With sepd0, sepd1 and deser4 on our own cells (about 1,370 transistors) it takes 4.3 to 5.1 minutes, because every time point costs about 35 ms with the BSIM-CMG model and the step cannot grow past 2 ps.

## Time step

- With pulse clock sources and steps of up to 5 ps, the tt run stopped at 1.69 ns with a time step too small at dclkd0. The same deck ran at 2 ps.
- With smooth clock sources (a squared sine, no breakpoints) and steps of up to 4 ps, the tt and ff runs stopped at 1.2 and 1.9 ns, again at dclkd0. At 10 ps a scratch deck stopped within the first 25 ps.
- At 2 ps every run converged. In 2 ns scratch decks at tt, clocks without breakpoints (there a sine squared by an inverter) needed about a quarter fewer time points than pulse sources at the same step (1,155 against 1,545), because a pulse sets four breakpoints a cycle. The bench used squared-sine sources at 2 ps until ckbuf's own drivers took over the clocks. ckbuf is now fed from sines through the mixer's output pole.

We did not find why dclkd0 is the node that fails. It carries the reset and divider flops and the three capture flops.

## Run length

The bench simulates 11.58 ns: reset held for three ckd cycles before each of five releases, 2.5 ns of run after the first, 2.0 ns after the second and 1.65 ns after each of the others, for 13 checked words. The divider needs two edges inside a reset, so three cycles leave one to spare. ckbuf and its loads are in the deck since the clocks come from its own drivers, and each time point costs about 4 % more. The shorter run pays for it. The main deck took 191 CPU s at tt against 203 s for the earlier 12.85 ns deck with ideal clocks, both run at the same moment.

| run | CPU (s) |
|---|---|
| ss, first bench (17.4 ns, pulse clocks) | 583 |
| tt, pulse clocks | 523 |
| ss, pulse clocks | 421 |
| ff, pulse clocks | 534 |
| tt, 12.85 ns, ideal clocks | 187 |
| ss, 12.85 ns, ideal clocks | 199 |
| ff, 12.85 ns, ideal clocks | 195 |
| tt, 11.58 ns, ckbuf drivers | 208 |
| ss, 11.58 ns, ckbuf drivers | 181 |
| ff, 11.58 ns, ckbuf drivers | 191 |

The machine was shared with other runs, so these CPU figures carry some of that load. The last six are whole-bench figures (flop, clock and main decks) from `signoff sim` runs of the working tree on bc8ffcf.

## Levers not taken

- Fewer reset releases. Each later segment costs about 2.4 ns of simulated time, about 70 CPU seconds.
- A flop without the qn inverter for the 48 shift and output flops, which saves about 7 % of the transistors.
