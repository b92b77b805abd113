# Slicer output latch: state-dependent load gave hysteresis

The first cut hung a NAND SR latch directly on the two StrongARM output nodes. Each node then saw a series NMOS gate whose channel charge depended on the state the latch held, so the node that had won the previous cycle was lighter and tended to win again.

- Seen in the scratch sweep decks under build/dev/slicer at tt, code 32: the threshold moved by about 12 mV with the direction of the sweep, and q took 43 ps to fall for a 50 mV overdrive because it had to wait for qb to rise through the second NAND.
- Fix: the latch nodes now drive only a pull-up PMOS on one output and an inverter whose output pulls the other output down, with a weak cross-coupled keeper holding q and qb through the precharge phase. Both outputs move within one stage of the latch nodes, and the load on the latch nodes no longer depends on the held state.
- After the fix the same sweep showed no threshold shift at 1 mV resolution at code 32, and clock-to-q at 50 mV fell to about 20 ps at tt and 26 ps at ss.
