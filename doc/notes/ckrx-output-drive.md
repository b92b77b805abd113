# ckrx: first output stage too weak for 160 fF

Seen in a scratch deck with the ckrx bench's sources and loads, at ss and tt.

The first cut used one inverter, a pass-gate split and a 24-fin pre-driver into a 96-fin lvt output stage. At tt the 20-80 % rise into 160 fF was 26 ps, and at ss out did not reach 80 % of the rail within the half period, so its duty fell to 36.6 %.

We rebuilt each side as four lvt stages with a taper of three and a 260-fin nmos and 340-fin pmos output stage. The extra pmos fins in the last two stages balance rise and fall at ss. Edges are now 13.5 to 13.8 ps at ss and the duty is within 1.8 % of 50 % at every corner and swing.
