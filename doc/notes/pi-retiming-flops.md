# pi: kit flops made the interpolator bench too slow

The first schematic retimed the 18 code lines with kit DFFHQNx1 flops. Two problems showed up in scratch decks at ff.

- The operating point of a kit flop does not converge in ngspice (gmin and source stepping both fail, even for one flop alone), so every deck that holds one must start the transient with `uic`.
- The extracted kit flop costs about as much per transistor as the mixers do, and 20 of them (18 in pi, two in the bench divider) took about 30 CPU seconds per simulated nanosecond. A 64-code sweep needs about 33 ns, because the code can only move once per ck2 cycle.

We replaced the kit flops inside pi with C2MOS master-slave flops built from ten transistors each, including the inverter that gives the complementary line. A clocked keeper of four more transistors was later added to each slave, so that the code holds while ck2 is low, for instance before the receive word clock starts. The bench keeps two kit flops for the ck2 divider and still starts with `uic`. A sweep run at ff took about 5.5 CPU minutes without the keepers and 6.8 with them.
