# Channel: skin branches add inductance

The first version of `scripts/channel.tcl` kept the plan's l = 0.2 nH/mm as the plain series inductor and put the two parallel R-L skin branches in series with it. With r_dc = 8.5 ohm/mm the bare victim lost 2.71 dB at 8 GHz (50 ohm ports, tt), and refitting r_dc alone to 2.5 dB gave 7.71 ohm/mm. The line was then no longer RC-dominated as built. Below their corners the skin branches are inductors, and they added about 0.07 nH/mm at 8 GHz, so the series reactance at 8 GHz (9.76 ohm/mm) came within 2 % of the resistance (9.96 ohm/mm). That is no margin against the rule r(f) >= 2 pi f l.

We fixed it by lowering the external inductor to 0.12 nH/mm, so that the total effective inductance at 8 GHz is 0.18 nH/mm, and refitting r_dc to 7.63 ohm/mm. The figures from the ngspice .ac run of the generated ladder at tt are:

| quantity | value |
|---|---|
| r_dc | 7.63 ohm/mm |
| series impedance at 8 GHz | 9.86 + j9.12 ohm/mm |
| effective inductance at 8 GHz | 0.18 nH/mm |
| \|S21\| of the bare victim at 8 GHz | 2.50 dB |

The check is `test_line_is_rc_dominated_up_to_8_ghz` in `tests/test_channel.py`. It sets cscale near zero, shorts the far end and reads the series impedance of the victim from 0.1 to 8 GHz.
