"""Interpolator code and sequencer state of the sixteen RTL lanes, word by word, from a logic bench run."""

import argparse
import json
import re
from pathlib import Path

import numpy as np

STATES = ["RESET", "TRIM", "ACQUIRE", "ALIGN", "CHECK", "READY", "FAIL"]
TOKEN = re.compile(r"^([0-6])([0-9]{2})$")


class TraceError(Exception):
    pass


def parse_trace(text):
    """States and codes from a trace of 'SCC' tokens, one a core word."""
    states, codes = [], []
    for token in text.split():
        match = TOKEN.match(token)
        if not match or int(match.group(2)) > 63:
            raise TraceError(f"trace token {token!r} is not a state and a code")
        states.append(int(match.group(1)))
        codes.append(int(match.group(2)))
    if not codes:
        raise TraceError("empty trace")
    return np.array(states), np.array(codes)


def read_run(path):
    """{lane: (case, states, codes)} and the eye-centre code of a logic bench result file."""
    try:
        run = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TraceError(f"{path}: {error}")
    lanes = {}
    centres = set()
    for lane, outcome in run.get("lanes", {}).items():
        if "trace" not in outcome:
            raise TraceError(f"{path}: lane {lane} has no trace")
        states, codes = parse_trace(outcome["trace"])
        lanes[int(lane)] = (outcome.get("case", ""), states, codes)
        if outcome.get("centre") is not None:
            centres.add(round(float(outcome["centre"]), 6))
    if not lanes:
        raise TraceError(f"{path}: no lanes")
    return lanes, centres


def broken(codes):
    """Codes as floats with nan at every wrap across 63 and 0, so a line is not drawn across the plot."""
    values = codes.astype(float)
    jumps = np.where(np.abs(np.diff(codes)) > 32)[0] + 1
    return np.insert(values, jumps, np.nan), np.insert(np.arange(len(codes), dtype=float), jumps, np.nan)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="sixteen_lanes.json of a logic bench run")
    parser.add_argument("output")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--first", type=int, help="first core word drawn; by default 50 words before the first ACQUIRE")
    args = parser.parse_args(argv)
    try:
        lanes, centres = read_run(args.results)
    except TraceError as error:
        raise SystemExit(f"training: {error}")
    length = max(len(codes) for _, _, codes in lanes.values())
    first = args.first
    if first is None:
        entries = [int(np.argmax(states == 2)) for _, states, _ in lanes.values() if np.any(states == 2)]
        first = max(min(entries, default=0) - 50, 0)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap

    figure, (code_axes, state_axes) = plt.subplots(2, 1, figsize=(7, 5.2), dpi=90, sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 1.3]})
    palette = plt.get_cmap("tab20")
    for lane, (case, _, codes) in sorted(lanes.items()):
        values, indices = broken(codes)
        style = {"linestyle": "--", "linewidth": 1.2} if case != "main" else {"linewidth": 0.9}
        code_axes.plot(indices, values, color=palette(lane % 20), label=f"{lane} ({case})" if case != "main" else None,
                       **style)
    for centre in centres:
        for lock in (centre, centre + 32):
            code_axes.axhline(lock % 64, color="black", linestyle=":", linewidth=0.8)
    code_axes.set_ylim(-1, 64)
    code_axes.set_yticks(range(0, 65, 16))
    code_axes.set_ylabel("interpolator code")
    if any(case != "main" for case, _, _ in lanes.values()):
        code_axes.legend(fontsize=7, loc="upper right")
    code_axes.set_title(f"bring-up of sixteen RTL lanes around the link model (RTL)\n{args.run_name}", fontsize=9)
    code_axes.grid(True, alpha=0.3)

    image = np.full((len(lanes), length), np.nan)
    for row, (_, states, _) in enumerate(value for _, value in sorted(lanes.items())):
        image[row, :len(states)] = states
    colours = ListedColormap(["#bbbbbb", "#f2c14e", "#f78154", "#5fad56", "#4d9078", "#2a6f97", "#b80c09"])
    state_axes.imshow(image, aspect="auto", cmap=colours, vmin=-0.5, vmax=6.5, interpolation="nearest",
                      extent=(0, length, len(lanes) - 0.5, -0.5))
    state_axes.set_xlim(first, length)
    state_axes.set_ylabel("lane")
    state_axes.set_xlabel("core word (1 GHz)")
    handles = [plt.Rectangle((0, 0), 1, 1, color=colours(index)) for index in range(len(STATES))]
    state_axes.legend(handles, STATES, fontsize=6, ncol=7, loc="upper center", bbox_to_anchor=(0.5, -0.45),
                      frameon=False)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
