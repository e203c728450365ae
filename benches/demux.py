#!/usr/bin/env python3
# ============================================================================
# benches/demux.py : CML 1:2 demultiplexer at 2.5 Gb/s
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import capture, prbs, spice, stress, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
BIT          = 400e-12
DATA_EDGE    = 25e-12
DATA_SWING   = 0.275
DATA_SOURCE  = 800           # ohm per side, slower than a sampler output
CLOCK_EDGE   = 25e-12
CLOCK_SOURCE = 800           # ohm per side, a divider latch load
CLOCK_START  = 1.5e-9
RAMP         = 1.0e-9
RAMP_POINT   = 50e-12        # supply ramp breakpoints up to the clock start
SETTLE       = 6             # clock periods left out at the start
BITS_FULL    = 136
BITS_SWEEP   = 32

# ----------------------------------------------------------------------------
# Margin search
# ----------------------------------------------------------------------------
COARSE_START = 175e-12
COARSE_STEP  = 20e-12
COARSE_COUNT = 6
FINE_COUNT   = 6
RESOLUTION   = 7e-12

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
# The PULSE and PWL corners are breakpoints, so every clock and data edge is
# stepped finely whatever the largest step. Between edges the circuit sits
# still, and a 20 ps largest step there saves about 30% of the Newton
# iterations and moves no crossing after the settling time by more than 0.3 ps.
# At 40 ps the follower stalls at clock edges at ff and 105 C.
# The clock follower now and then stops a run with a timestep too small just
# after a rising clock edge, mostly on a probe next to the capture window
# edge. Such a run is repeated with a tighter reltol and then with finer
# steps, and the bench prints how many repeats were needed.
SETTINGS = [{"<options>": ".options method=gear",             "<step>": "20p"},
            {"<options>": ".options method=gear reltol=1e-4", "<step>": "20p"},
            {"<options>": ".options method=gear",             "<step>": "10p"},
            {"<options>": ".options method=trap reltol=1e-4", "<step>": "5p"},
            {"<options>": ".options method=gear reltol=1e-4", "<step>": "2p"}]
retries = 0


def simulate(name, body, temp=None):
    global retries
    folder, log, attempt = spice.run_first(name, body, SETTINGS, temp=temp)
    retries += attempt
    return folder, log


def data_pwl(bits, offset, high, low):
    """PWL points of an NRZ stream whose bit edges sit mid-way between
    clock crossings, moved later by offset."""
    first = CLOCK_START + CLOCK_EDGE / 2 - BIT / 2 + offset
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = first + index * BIT
        old = high if bits[index - 1] else low
        new = high if bits[index] else low
        points += [(edge - DATA_EDGE / 2, old), (edge + DATA_EDGE / 2, new)]
    return " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in points)


def supply_ramp(supply):
    """PWL points of a linear ramp from zero to a supply parameter, with a
    point every RAMP_POINT up to the clock start."""
    points = []
    for index in range(int(round(CLOCK_START / RAMP_POINT)) + 1):
        time = index * RAMP_POINT
        points.append(f"{time * 1e12:.1f}p {{{supply}*{min(time / RAMP, 1.0):.4f}}}")
    return " ".join(points)


def deck(bits, offset):
    stop = CLOCK_START + (len(bits) + 2) * BIT
    plus = data_pwl(bits, offset, 0.0, -DATA_SWING)
    minus = data_pwl(1 - bits, offset, 0.0, -DATA_SWING)
    return f"""
* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Supplies ramp up from zero because the operating point of many bistable
* latches at full supply fails dynamic gmin stepping. Each ramp point is a
* breakpoint, so the power-up is stepped finely.
Vcc    vcc    0      PWL({supply_ramp("vcc")})
Vdut   vdut   0      PWL({supply_ramp("vcc")})
Vdd    vdd    0      PWL({supply_ramp("vdd")})
Iref   vdut   ib     50u
Iref0  vcc    ib0    50u
Iref1  vcc    ib1    50u

* ----------------------------------------------------------------------------
* Data from a sampler-like source, 25 ps edges
* ----------------------------------------------------------------------------
Vdp    sdp    vcc    PWL({plus})
Vdn    sdn    vcc    PWL({minus})
Rdp    sdp    dp     {DATA_SOURCE}
Rdn    sdn    dn     {DATA_SOURCE}

* ----------------------------------------------------------------------------
* 1.25 GHz clock from a CML load and follower, as in the divider
* ----------------------------------------------------------------------------
* These bench followers run without self-heating, and a square clock fed
* straight into the demux through 50 ohm made nearly every run stop with a
* timestep too small.
Vckp   sckp   vcc    PULSE(-{DATA_SWING} 0 {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {BIT - CLOCK_EDGE} {2 * BIT})
Vckn   sckn   vcc    PULSE(0 -{DATA_SWING} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {BIT - CLOCK_EDGE} {2 * BIT})
Rckp   sckp   fbp    {CLOCK_SOURCE}
Rckn   sckn   fbn    {CLOCK_SOURCE}
XQfp   vcc    fbp    ckp    0      npn13G2 Nx=2 selft=0
XQfn   vcc    fbn    ckn    0      npn13G2 Nx=2 selft=0
XRfp   ckp    0      0      rppd w=1u l=8u
XRfn   ckn    0      0      rppd w=1u l=8u

* ----------------------------------------------------------------------------
* Device under test and its c2c loads
* ----------------------------------------------------------------------------
Xdut   dp dn ckp ckn q0p q0n q1p q1n ib vdut 0 demux
Xw0p   q0p    0      cparasitic c=15f
Xw0n   q0n    0      cparasitic c=15f
Xw1p   q1p    0      cparasitic c=15f
Xw1n   q1n    0      cparasitic c=15f
Xc0    q0p q0n out0 ib0 vcc vdd 0 c2c
Xc1    q1p q1n out1 ib1 vcc vdd 0 c2c

<options>
.control
tran <step> {stop * 1e9:.4f}n
wrdata wave.txt v(dp,dn) v(ckp,ckn) v(q0p,q0n) v(q1p,q1n) i(vdut)
.endc
"""


def run_case(name, bits, offset, lag=None, temp=None):
    """Errors, bits compared, lag, worst lead and trail at the pins, power.
    A given lag is held, so a capture that slips by a whole bit counts."""
    folder, _ = simulate(name, deck(bits, offset), temp)
    table = spice.load_table(folder / "wave.txt", ["data", "clock", "q0", "q1", "supply"])
    time = table["time"]

    data_edges = wave.crossings(time, table["data"])
    clock_edges = wave.crossings(time, table["clock"])
    falling = wave.crossings(time, table["clock"], direction=-1)
    falling = falling[SETTLE:]
    if falling.size < 4 or data_edges.size < 4:
        raise spice.SimulationError(f"{name}: clock or data did not switch")

    q0 = wave.sample(time, table["q0"], falling)
    q1 = wave.sample(time, table["q1"], falling)
    received = np.column_stack([q0, q1]).reshape(-1)
    if lag is None:
        errors, compared, lag = prbs.compare(bits, received, max_shift=2 * SETTLE + 8)
    else:
        errors, compared = capture.errors_at_lag(bits, received, lag)

    captures = clock_edges[clock_edges > CLOCK_START + SETTLE * 2 * BIT]
    lead, trail = capture.worst_margins(captures, data_edges)
    settled = CLOCK_START + SETTLE * 2 * BIT
    power = -1e3 * spice.corner()["vcc"] * wave.time_average(time, table["supply"], settled)
    return errors, compared, lag, lead, trail, power


def search(bits, sign, lag, temp=None, prefix=""):
    """Largest data shift in the direction of sign that stays error free."""
    side = prefix + ("late" if sign > 0 else "early")
    passing, failing = 0.0, None
    for step in range(COARSE_COUNT):
        offset = COARSE_START + step * COARSE_STEP
        if run_case(f"{side}_{step}", bits, sign * offset, lag, temp)[0]:
            failing = offset
            break
        passing = offset
    if failing is None:
        raise spice.SimulationError("capture window edge not found in the sweep range")

    for step in range(FINE_COUNT):
        if failing - passing <= RESOLUTION:
            break
        offset = 0.5 * (passing + failing)
        if run_case(f"{side}_fine{step}", bits, sign * offset, lag, temp)[0]:
            failing = offset
        else:
            passing = offset
    return passing


def characterise(temp=None, prefix=""):
    stream = prbs.prbs7(BITS_FULL + 2 * SETTLE + 4)
    errors, compared, lag, lead, trail, power = run_case(f"{prefix}nominal", stream, 0.0,
                                                         temp=temp)
    if compared < 127:
        raise spice.SimulationError(f"{prefix}nominal: only {compared} bits compared")
    if errors:
        # No capture window to search, so the bench reports the errors and fails
        spice.report({"errors": errors, "bits": compared})
        raise spice.SimulationError(f"{prefix}nominal: errors at the centred phase")

    short = prbs.prbs7(BITS_SWEEP + 2 * SETTLE + 4)
    setup = lead - search(short, +1, lag, temp, prefix)
    hold = trail - search(short, -1, lag, temp, prefix)
    return {
        "errors": errors,
        "bits": compared,
        "margin_lead_ps": round((BIT / 2 - setup) * 1e12, 1),
        "margin_trail_ps": round((BIT / 2 - hold) * 1e12, 1),
        "setup_ps": round(setup * 1e12, 1),
        "hold_ps": round(hold * 1e12, 1),
        "power_mw": round(power, 3),
    }


def main():
    start = spice.cpu_seconds()
    own = characterise()
    other_temp = spice.other_end(spice.corner()["temp"])
    other = None
    if other_temp is not None:
        other = characterise(other_temp, f"{other_temp:g}c_".replace("-", "m"))

    figures = stress.worst_of_ends(own, other, ("errors",))
    if other is not None:
        figures["temp_other_end_c"] = other_temp
    figures["retries"] = retries
    figures["cpu_s"] = round(spice.cpu_seconds() - start, 1)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"demux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
