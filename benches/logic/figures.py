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
