import json
import math
import sys
from pathlib import Path

UI = 62.5
STEP = 0.5
LENGTH = 640.0
VDD = 0.7
TAU_SLOW = 18.0
TAU_FAST = 6.0
FLIGHT = 20.0
CROSSTALK_PS = 0.9  # far-end crosstalk is this many ps times the slope of the victim step


# Two real poles behind a flight delay, driven rail to rail, so the tests can
# compare the stream with closed forms.
def step_response(t):
    if t <= FLIGHT:
        return 0.0
    t = t - FLIGHT
    tail = (TAU_SLOW * math.exp(-t / TAU_SLOW) - TAU_FAST * math.exp(-t / TAU_FAST)) / (TAU_SLOW - TAU_FAST)
    return VDD * (1 - tail)


def step_slope(t):
    if t <= FLIGHT:
        return 0.0
    t = t - FLIGHT
    return VDD * (math.exp(-t / TAU_SLOW) - math.exp(-t / TAU_FAST)) / (TAU_SLOW - TAU_FAST)


def main(path):
    times = [n * STEP for n in range(int(LENGTH / STEP))]
    pulse = [step_response(t) - step_response(t - UI) for t in times]
    crosstalk = [CROSSTALK_PS * (step_slope(t) - step_slope(t - UI)) for t in times]
    d0 = [150.0 + code * 1.95 for code in range(64)]
    thresholds = {0: -320.0, 16: -44.4, 24: -22.2, 28: -11.1, 30: -5.55, 31: -2.78, 32: 0.0, 33: 2.78,
                  34: 5.55, 36: 11.1, 40: 22.2, 48: 44.4, 63: 86.0}
    params = {
        "generator": "tests/cases/model/make_typical.py (hand-made, no characterisation)",
        "corner": "tt",
        "ui_ps": UI,
        "step_ps": STEP,
        "vdd_v": VDD,
        "vref_v": VDD / 2,
        "pulse_v": [round(v, 7) for v in pulse],
        "crosstalk_v": {"aggr1": [round(v, 7) for v in crosstalk], "aggr3": [round(v, 7) for v in crosstalk]},
        "data_delay_ps": 67.6,
        "sampling_offset_ps": 4.8,
        "clock_delays_ps": {
            "d0": d0,
            "e0": [t + 31.25 for t in d0],
            "d1": [t + 62.5 for t in d0],
            "e1": [t + 93.75 for t in d0],
        },
        "slicer_threshold_mv": {str(code): value for code, value in thresholds.items()},
        "slicer_noise_mv": 1.0,
        "tx_jitter_pp_ps": 3.0,
        "vote_lag_cycles": 2,
    }
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("typical.json"))
