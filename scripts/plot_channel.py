import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

DECK = """trace3 coupling at tt
.param rscale=1 cscale=1
.include {channel}
.subckt terminated n1 n2 n3 f1 f2 f3
xline n1 n2 n3 f1 f2 f3 0 trace3
rf1 f1 0 50
rf2 f2 0 50
rf3 f3 0 50
.ends
vvictim sv 0 dc 0 ac 1
rv1 v1 0 50
rv2 sv v2 50
rv3 v3 0 50
xvictim v1 v2 v3 vf1 vf2 vf3 terminated
vfirst sa 0 dc 0 ac 1
ra1 sa a1 50
ra2 a2 0 50
ra3 a3 0 50
xfirst a1 a2 a3 af1 af2 af3 terminated
vthird sb 0 dc 0 ac 1
rb1 b1 0 50
rb2 b2 0 50
rb3 sb b3 50
xthird b1 b2 b3 bf1 bf2 bf3 terminated
.control
set num_threads=1
set wr_singlescale
ac lin {points} {start} {stop}
wrdata coupling.txt v(vf2) v(a2) v(af2) v(b2) v(bf2)
.endc
.end
"""


def coupling(workdir, points=320, start=0.1e9, stop=32e9):
    channel = workdir / "trace3.sp"
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "channel.tcl"), str(channel)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"channel generator failed: {result.stderr}")

    deck = workdir / "coupling.sp"
    deck.write_text(DECK.format(channel=channel, points=points, start=start, stop=stop))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    data_path = workdir / "coupling.txt"
    if result.returncode != 0 or "rror" in result.stdout + result.stderr or not data_path.exists():
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    data = np.loadtxt(data_path, ndmin=2)
    frequencies = data[:, 0]
    # Source voltage 1 V behind 50 ohm, so S = 2 V at the port.
    waves = 2 * (data[:, 1::2] + 1j * data[:, 2::2])
    names = ["victim S21", "NEXT from line 1", "FEXT from line 1", "NEXT from line 3", "FEXT from line 3"]
    return frequencies, dict(zip(names, 20 * np.log10(np.abs(waves).T)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "channel.png"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as workdir:
        frequencies, curves = coupling(Path(workdir))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {"victim S21": ("k", "-"), "NEXT from line 1": ("tab:red", "-"), "NEXT from line 3": ("tab:orange", "--"),
              "FEXT from line 1": ("tab:blue", "-"), "FEXT from line 3": ("tab:cyan", "--")}
    for name, values in curves.items():
        color, line = styles[name]
        axes.plot(frequencies / 1e9, values, color=color, linestyle=line, label=name)
    s21_8g = np.interp(8e9, frequencies, curves["victim S21"])
    axes.plot([8], [s21_8g], "ko", markersize=4)
    axes.annotate(f"{s21_8g:.2f} dB at 8 GHz", (8, s21_8g), textcoords="offset points", xytext=(8, -14))
    axes.set_xlim(0, 32)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("3 mm coupled trace, 50 ohm ports, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=9)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
