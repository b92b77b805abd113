# pi: summing node too fast at ff

With 30 fF on each summing node the interp bench measured a summing-node time constant of 20.3 ps at ff (a three-point exponential fit just after each zero crossing at code 0), below the 23 ps that the interpolator needs there. The load resistors and capacitors both shrink by 15 % at ff. The steps still passed at ff (2.84 ps largest).

We raised the summing capacitors to 38 fF. The same bench then measured 27.6 ps at ff, and the largest step fell to 2.58 ps.

The three-point fit later read 80 ps at ss, where the zero crossing comes late enough that the samples meet the charge kicked into the summing node by the idle Q pair at each Q edge. The bench now takes the time constant from the code-0 amplitude against the fully switched swing, which gave 36.9 ps at ff, 48.2 ps at tt and 62.1 ps at ss with the final cells.

Before the first schematic we checked the choice of a single output pole with a behavioural calculation (ideal current switching in 6 ps into a first-order RC, all 64 codes). A single 23 ps pole gave steps of up to 5.2 ps, and a 33 ps pole at tt, which is 24 ps at ff, left 4.95 ps there. A second pole of about 8 to 10 ps after the summing node (2 kohm into 4 fF) brought the calculated worst step to about 3.7 ps at ff. The schematic carries both poles. This calculation was not an ngspice run.
