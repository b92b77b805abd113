import sys
from pathlib import Path

# Linear drivers (typ, min, max), an ideal 10 ps source ramp and a negligible
# C_comp, so the fixture waveforms are the ramp divided by the resistances.
VDD = (0.7, 0.665, 0.735)
OHMS = (40.0, 60.0, 30.0)
FIXTURE = 50.0
RAMP_PS = 10.0
START_PS = 20.0
C_COMP = 1e-18


def ramp(t, start):
    return min(max((t - start) / RAMP_PS, 0.0), 1.0)


def waveform(rising, to_vdd, column, skew_ps):
    vdd, ohms = VDD[column], OHMS[column]
    rows = []
    start = START_PS + (skew_ps if rising else 0.0)
    for t in range(0, 101):
        level = ramp(t, start) if rising else 1 - ramp(t, start)
        source = vdd * level
        fixture = vdd if to_vdd else 0.0
        rows.append((source * FIXTURE + fixture * ohms) / (ohms + FIXTURE))
    return rows


def ibis(skew_ps=0.0, garble=None, drop=None):
    lines = ["[IBIS Ver] 5.0", "[File Name] small.ibs", "[File Rev] 1.0",
             "[Component] small", "[Manufacturer] tests", "[Package]",
             "R_pkg 0 0 0", "L_pkg 0 0 0", "C_pkg 0 0 0",
             "[Pin] signal_name model_name", "tx tx txdrv", "vss vss GND",
             "[Model] txdrv", "Model_type Output", f"C_comp {C_COMP:.1e} {C_COMP:.1e} {C_COMP:.1e}",
             "[Voltage Range] " + " ".join(f"{v:.4f}" for v in VDD)]
    for keyword, sign in (("Pulldown", 1), ("Pullup", -1)):
        if keyword == drop:
            continue
        lines.append(f"[{keyword}]")
        for k in range(-7, 15):
            volts = k * 0.1
            lines.append(f"{volts:.2f} " + " ".join(f"{sign * volts / r:.6e}" for r in OHMS))
    lines += ["[Ramp]", "dV/dt_r 0.2/5p 0.2/6p 0.2/4p", "dV/dt_f 0.2/5p 0.2/6p 0.2/4p"]
    for keyword, rising in (("Rising Waveform", True), ("Falling Waveform", False)):
        for to_vdd in (False, True):
            lines += [f"[{keyword}]", f"R_fixture = {FIXTURE:.1f}"]
            if to_vdd:
                lines += [f"V_fixture = {VDD[0]}", f"V_fixture_min = {VDD[1]}", f"V_fixture_max = {VDD[2]}"]
            else:
                lines += ["V_fixture = 0.0"]
            columns = [waveform(rising, to_vdd, column, skew_ps) for column in range(3)]
            for t in range(0, 101):
                lines.append(f"{t}p " + " ".join(f"{columns[c][t]:.6e}" for c in range(3)))
    lines.append("[End]")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble, 1)
    return text


def main(folder):
    folder = Path(folder)
    (folder / "small.ibs").write_text(ibis())
    (folder / "skewed.ibs").write_text(ibis(skew_ps=8.0))
    (folder / "garbled_row.ibs").write_text(ibis(garble=("0.30 7.500000e-03", "0.30 7.5x00e-03")))
    (folder / "no_pullup.ibs").write_text(ibis(drop="Pullup"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
