import json
import math
from pathlib import Path

SLICERS = ("d0", "e0", "d1", "e1")
CODES = 64


class ParamsError(ValueError):
    pass


# FIELD CHECKS

def _number(params, key, *, positive=False, minimum=None):
    if key not in params:
        raise ParamsError(f"params: missing key '{key}'")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"params: '{key}' is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ParamsError(f"params: '{key}' must be positive, not {value}")
    if minimum is not None and value < minimum:
        raise ParamsError(f"params: '{key}' must be {minimum} or more, not {value}")
    return value


def _series(value, name, length=None, minimum_length=2):
    if not isinstance(value, list) or len(value) < minimum_length:
        raise ParamsError(f"params: '{name}' must be a list of at least {minimum_length} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParamsError(f"params: '{name}' holds {item!r}, not a finite number")
    if length is not None and len(value) != length:
        raise ParamsError(f"params: '{name}' has {len(value)} values, not {length}")
    return [float(item) for item in value]


def _mapping(params, key):
    if key not in params:
        raise ParamsError(f"params: missing key '{key}'")
    if not isinstance(params[key], dict):
        raise ParamsError(f"params: '{key}' must be an object")
    return params[key]


# VALIDATION

def validate(params):
    """Check a parameter dict in place and return it; raises ParamsError."""
    if not isinstance(params, dict):
        raise ParamsError("params: the file does not hold an object")
    if not isinstance(params.get("generator"), str) or not params["generator"]:
        raise ParamsError("params: missing key 'generator' (which tool made the file)")

    for key in ("ui_ps", "step_ps", "vdd_v", "vref_v"):
        _number(params, key, positive=True)
    for key in ("data_delay_ps", "sampling_offset_ps"):
        _number(params, key)
    for key in ("slicer_noise_mv", "tx_jitter_pp_ps"):
        _number(params, key, minimum=0)
    for key in ("clock_xtalk_pp_ps", "clock_spacing_ps"):
        if key in params:
            _number(params, key, minimum=0)
    if "tx_dcd_ps" in params:
        _number(params, "tx_dcd_ps")
        if abs(params["tx_dcd_ps"]) > params["ui_ps"] / 4:
            raise ParamsError("params: 'tx_dcd_ps' is more than a quarter UI")
    if "tx_skew_ps" in params:
        _number(params, "tx_skew_ps")
        if abs(params["tx_skew_ps"]) > params["ui_ps"] / 4:
            raise ParamsError("params: 'tx_skew_ps' is more than a quarter UI")
    _number(params, "vote_lag_cycles", minimum=1)
    if int(params["vote_lag_cycles"]) != params["vote_lag_cycles"]:
        raise ParamsError("params: 'vote_lag_cycles' must be a whole number")
    if params["step_ps"] > params["ui_ps"] / 8:
        raise ParamsError("params: 'step_ps' is too coarse for the UI")

    if "pulse_v" not in params:
        raise ParamsError("params: missing key 'pulse_v'")
    params["pulse_v"] = _series(params["pulse_v"], "pulse_v")

    crosstalk = _mapping(params, "crosstalk_v")
    for name in ("aggr1", "aggr3"):
        if name not in crosstalk:
            raise ParamsError(f"params: missing key 'crosstalk_v.{name}'")
        crosstalk[name] = _series(crosstalk[name], f"crosstalk_v.{name}")

    delays = _mapping(params, "clock_delays_ps")
    for slicer in SLICERS:
        if slicer not in delays:
            raise ParamsError(f"params: missing key 'clock_delays_ps.{slicer}'")
        delays[slicer] = _series(delays[slicer], f"clock_delays_ps.{slicer}", length=CODES)

    thresholds = _mapping(params, "slicer_threshold_mv")
    cleaned = {}
    for code, value in thresholds.items():
        try:
            number = int(code)
        except ValueError:
            raise ParamsError(f"params: slicer_threshold_mv key '{code}' is not a trim code") from None
        if not 0 <= number < CODES or str(number) != code:
            raise ParamsError(f"params: slicer_threshold_mv key '{code}' is not a trim code from 0 to 63")
        cleaned[number] = _series([value], f"slicer_threshold_mv.{code}", minimum_length=1)[0]
    if 0 not in cleaned or 63 not in cleaned or len(cleaned) < 3:
        raise ParamsError("params: slicer_threshold_mv needs codes 0 and 63 and one between")
    ordered = [cleaned[code] for code in sorted(cleaned)]
    if any(b < a for a, b in zip(ordered, ordered[1:])) or ordered[-1] <= ordered[0]:
        raise ParamsError("params: slicer_threshold_mv must rise with the trim code")
    params["slicer_threshold_mv"] = {str(code): cleaned[code] for code in sorted(cleaned)}
    return params


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"params: cannot read {path}: {error.strerror}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"params: {path} is not JSON ({error})") from None
    try:
        return validate(params)
    except ParamsError as error:
        raise ParamsError(f"{error} in {path}") from None
