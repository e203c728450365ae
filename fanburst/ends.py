# ============================================================================
# fanburst/ends.py : worst figures over the two temperature ends
# ============================================================================
import math

PICKS = {"max": max, "min": min}


def duty_worst(values):
    """The duty cycle (percent) farthest from 50 %."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("duty cycles must be a non-empty list of finite numbers")
    return max(values, key=lambda duty: abs(duty - 50.0))


def worst(per_end, picks):
    """One figure for each key of picks ("max", "min" or "duty"), taken over
    the runs in per_end (a dict of figure dicts, one a temperature)."""
    if not per_end:
        raise ValueError("no run to take the worst of")
    figures = {}
    for key, pick in picks.items():
        values = [run[key] for run in per_end.values()]
        if pick == "duty":
            figures[key] = duty_worst(values)
        elif pick in PICKS:
            figures[key] = PICKS[pick](values)
        else:
            raise ValueError(f"unknown pick {pick!r} for {key}")
    return figures


def end_name(temp, middle):
    """cold, hot, or mid for the typical corner's temperature."""
    if abs(temp - middle) < 1e-9:
        return "mid"
    return "cold" if temp < middle else "hot"
