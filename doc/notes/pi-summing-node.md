# pi: summing node too fast at ff

With 30 fF on each summing node the interp bench measured a summing-node time constant of 20.3 ps at ff, below the 23 ps that the interpolator needs there. The load resistors and capacitors both shrink by 15 % at ff, and the pair drains add less capacitance than we had allowed for. The steps still passed at ff (2.84 ps largest), but with too little margin for the wire-load study.

We raised the summing capacitors to 38 fF. The same bench then measured 27.6 ps at ff, and the largest step fell to 2.58 ps.

Before the first schematic we checked the choice of a single output pole with a behavioural calculation (ideal current switching in 6 ps into a first-order RC, all 64 codes). A single 23 ps pole gave steps of up to 6.3 ps, and even 33 ps at ff left 4.95 ps. A second pole of about 8 to 10 ps after the summing node (2 kohm into 4 fF) brought the calculated worst step to about 3.7 ps at ff. The schematic carries both poles. This calculation was not an ngspice run.
