# ckbuf: slow slicer clocks at ss

With 5-fin output inverters, the interp bench at ss measured a clkd0 duty of 44.9 %, and a scratch run of the same deck showed clkd0 taking about 36 ps to rise from 0.03 V to 0.57 V. The load is the slicer clock (4 fF scaled by cscale), the wire and three flop clock pins, and a 5-fin lvt inverter at ss gives only about 120 uA into it. A StrongARM slicer wants a much sharper clock than that, and the slow edge also made the duty depend on where the preceding inverter switched.

We raised the output inverters to 12 fins and the inverters before them to 4 fins. The amplifier itself was left alone, because a scratch run with a wider pair, mirror and tail changed its output swing (0.15 V to 0.57 V at ss) very little. The interp bench at ss then gave a 12.2 ps rise (20 to 80 %) and a duty of 46.8 %.
