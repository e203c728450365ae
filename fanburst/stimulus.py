# ============================================================================
# fanburst/stimulus.py : PWL bench sources for bit streams
# ============================================================================
import numpy as np


def levels_pwl(levels, period, edge, start, high, low):
    """PWL points of a stream of 0/1 levels, one level a period, with linear
    edges that start at each period boundary after start."""
    if len(levels) == 0:
        raise ValueError("no levels to drive")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        time = start + index * period
        points += [(time, levels[index - 1]), (time + edge, levels[index])]
    return " ".join(f"{time * 1e12:.2f}p {high if level else low}" for time, level in points)


def cml_source(name, plus, minus, levels, period, edge, start, swing, resistance):
    """A differential CML stream high at vcc and swing below it, behind
    resistance ohm per side."""
    inverse = [1 - level for level in levels]
    return f"""
V{name}p  {name}_sp vcc    PWL({levels_pwl(levels, period, edge, start, "0", f"{-swing}")})
V{name}n  {name}_sn vcc    PWL({levels_pwl(inverse, period, edge, start, "0", f"{-swing}")})
R{name}p  {name}_sp {plus}  {resistance}
R{name}n  {name}_sn {minus} {resistance}
"""


# ----------------------------------------------------------------------------
# Rounded clip
# ----------------------------------------------------------------------------
# A clip of x to -1..1 with hyperbolic corners of width rounding, so a smooth
# bench source built from it sets no breakpoints.

def rounded(x, rounding):
    return (np.sqrt((x + 1) ** 2 + rounding ** 2) - np.sqrt((x - 1) ** 2 + rounding ** 2)) / 2


def rounded_expression(x, rounding):
    """ngspice expression of 2 * rounded(x), for an expression x."""
    return f"(sqrt(({x}+1)^2+{rounding ** 2:g})-sqrt(({x}-1)^2+{rounding ** 2:g}))"
