def lanes_of(result):
    """Lane outcomes of one run's results, in lane order."""
    lanes = result.get("lanes")
    if not isinstance(lanes, dict) or not lanes:
        raise ValueError(f"run {result.get('run')} holds no lanes")
    return [outcome for _, outcome in sorted(lanes.items(), key=lambda item: int(item[0]))]


def value(outcome, key):
    if key == "quarter_turns":
        return (outcome.get("status") or {}).get("quarter_turns")
    return outcome.get(key)


def total(lanes, key):
    """Sum of one figure over every lane, or None when any lane lacks it."""
    values = [value(outcome, key) for outcome in lanes]
    if not values or any(item is None for item in values):
        return None
    return sum(values)


def lanes_above_zero(lanes, key):
    """Lanes whose figure is above zero, or None when any lane lacks it."""
    values = [value(outcome, key) for outcome in lanes]
    if not values or any(item is None for item in values):
        return None
    return sum(item > 0 for item in values)


def worst(lanes, key):
    """Largest figure over every lane, or None when any lane lacks it."""
    values = [value(outcome, key) for outcome in lanes]
    if not values or any(item is None for item in values):
        return None
    return max(values)


DELIVERY_KEYS = ("delivery", "quiet_delivery", "idle_delivery")


def lags(outcome):
    """(lag fixed at READY, lag found at the end) of each delivery check of one lane."""
    return [(outcome[key].get("lag"), outcome[key].get("end_lag")) for key in DELIVERY_KEYS
            if isinstance(outcome.get(key), dict)]


def lag_changes(lanes):
    """Lanes whose delivered words end at another lag than the one fixed at READY, or None when a
    checked lane has no lag at its end."""
    changed = 0
    for outcome in lanes:
        found = lags(outcome)
        if any(end is None for _, end in found):
            return None
        changed += any(end != lag for lag, end in found)
    return changed


def lag_range(lanes):
    """Smallest and largest lag over the checked lanes, or None when no lane was checked."""
    values = [value for outcome in lanes for pair in lags(outcome) for value in pair if value is not None]
    return (min(values), max(values)) if values else None


def flag_count(lanes):
    """FIFO flags set at the end of each lane's script, all lanes, or None when any lane lacks them."""
    values = [outcome.get("fifo_flags") for outcome in lanes]
    if not values or any(item is None for item in values):
        return None
    return sum(bin(item).count("1") for item in values)
