# txdrv: output impedance read at mid-rail

We sized the first prototype (four slices of 130 pmos_slvt fins, 90 nmos_slvt fins and 87 ohm) from its swing into 50 ohm to vdd/2. That swing gave about 44 ohm at ss. The two-point measurement about vdd/2, which is the figure the driver is held to, gave 52.6 ohm pull-up and 55.8 ohm pull-down in the same deck at ss (`build/dev/txdrv/proto.sp`, schematic devices). With the pad near vdd/2, each output device carries a large part of the drop and sits close to saturation, so its incremental resistance is well above its large-signal value.

We fixed it with more fins and a smaller resistor: 160 pmos_slvt fins, 120 nmos_slvt fins and 80 ohm per slice. `benches/blocks/txdrv.sp` at ss now gives 44.4 ohm pull-up and 43.9 ohm pull-down. The resistor is 23 ohm of the 44 at ss, so the devices still set about half of the impedance, and the impedance falls to 34 ohm at tt and 27 ohm at ff.
