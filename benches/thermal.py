#!/usr/bin/env python3
# ============================================================================
# benches/thermal.py : frozen thermal state against full self-heating
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from fanburst import characterise, lane, prbs, spice, thermal

CTLE_CODE        = 4
START            = 0.3e-9        # pattern start, inputs balanced before it
BITS             = 150
STOP             = START + (BITS + 2) * lane.UI
MEASURED         = START + 5 * lane.UI
LARGEST          = 1e-12
SHIFT_MAX        = 0.5e-12
GAIN_MAX         = 0.5
AMBIENT_MATCH_MV = 0.01
MOVED_RANGE      = (90.0, 110.0)
DEVICES          = {"ctle": ["xq1", "xq2", "xq3", "xq4"],
                    "la":   ["xqa1a", "xqa2a", "xqb1a", "xqb2a", "xqc1", "xqc2"]}

# Probe of the dtemp route: one npn13G2 at a fixed emitter current, inside a
# subcircuit as the cells hold it
PROBE = """\
.subckt probe c b e vss
XQ c b e vss npn13G2 Nx=1
.ends probe
"""
PROBE_BODY = """\
Vc c 0 2.0
Vb b 0 1.2
Ie e 0 1m
Xp c b e 0 probe
.control
op
let vbe = v(b) - v(e)
print vbe
{extra}
.endc
"""


# ----------------------------------------------------------------------------
# The dtemp route moves the device
# ----------------------------------------------------------------------------

def probe(name, text, temp=None, extra=""):
    folder = spice.work_dir() / "probe"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(text)
    _, log = spice.run(name, PROBE_BODY.format(extra=extra), temp=temp, netlist=netlist, folder=folder)
    return spice.measures(log)


def dtemp_route():
    """VBE of one device with self-heating, frozen at its rise, cold, and
    cold at the ambient moved by the rise."""
    temp = spice.corner()["temp"]
    hot = probe("self_heating", PROBE, extra="let rise = v(xp.xq.t)\nprint rise")
    rise = characterise.need(hot, "rise")[0]
    frozen = thermal.frozen(PROBE, {"probe": {"xq": rise}})
    thermal.check_frozen(frozen)
    cold = thermal.frozen(PROBE, {"probe": {"xq": 0.0}})
    figures = {"probe_rise_k": rise,
               "probe_vbe_self_heating_mv": 1e3 * hot["vbe"],
               "probe_vbe_frozen_mv": 1e3 * probe("frozen", frozen)["vbe"],
               "probe_vbe_cold_mv": 1e3 * probe("cold", cold)["vbe"],
               "probe_vbe_warmer_ambient_mv": 1e3 * probe("warmer", cold, temp=temp + rise)["vbe"]}
    moved = figures["probe_vbe_cold_mv"] - figures["probe_vbe_self_heating_mv"]
    if moved <= 0.0:
        raise spice.SimulationError("self-heating did not lower the probe's VBE")
    figures["probe_moved_pct"] = 100.0 * (figures["probe_vbe_cold_mv"] - figures["probe_vbe_frozen_mv"]) / moved
    return figures


# ----------------------------------------------------------------------------
# CTLE into the LA on a short PRBS7 pattern
# ----------------------------------------------------------------------------

def driver(bits):
    """Driver at its common mode until START, then the pattern."""
    times, values = lane.nrz_points(bits, lane.DRIVER_SWING / 4, -lane.DRIVER_SWING / 4, start=START)
    times = [0.0, START, START + lane.DRIVER_EDGE, *times[1:]]
    values = [0.0, 0.0, *values]
    lines = [f"Vdrv_cm drv_cm 0 {lane.DRIVER_CM}"]
    for side, sign in (("drvp", 1), ("drvn", -1)):
        lines += [f"B{side} {side} drv_cm {lane.pwl_expression(times, [sign * value for value in values])}",
                  f"Rs_{side} {side} pad{side[-1]} 50",
                  f"Cs_{side} pad{side[-1]} 0 {lane.PAD_CAP:.4g}"]
    return lines


def front_deck(loads, bits, probes):
    bias = characterise.Bias()
    lines, pins = lane.ctle_pins("ctle", CTLE_CODE)
    body = [*driver(bits), *lines,
            "Xterm padp padn vcm vcc 0 rx_term",
            f"Xctle padp padn ctle_outp ctle_outn {pins} {bias.take()} vcc vdd 0 ctle",
            f"Xla ctle_outp ctle_outn datap datan {bias.take()} vcc 0 la",
            *characterise.la_fanout(("datap", "datan")),
            lane.cap("samplers_p", "datap", 8 * loads["sampler_data"]),
            lane.cap("samplers_n", "datan", 8 * loads["sampler_data"]),
            *bias.lines(ramped=False)]
    vectors = ["v(ctle_outp)-v(ctle_outn)", "v(datap)-v(datan)", *probes]
    body += [".control", f"tran {characterise.TRAN_STEP:g} {STOP:.6g} 0 {LARGEST:g}",
             f"wrdata front.dat {' '.join(vectors)}", ".endc"]
    return "\n".join(body), ["ctle", "la", *(f"t{index}" for index in range(len(probes)))]


def front(name, body, names, netlist=None):
    for attempt, aid in enumerate(characterise.AIDS):
        try:
            start = spice.cpu_seconds()
            folder, _ = spice.run(name, f".options {aid} {characterise.OP_START}\n{body}", netlist=netlist)
            break
        except spice.SimulationError:
            if attempt == len(characterise.AIDS) - 1:
                raise
    table = spice.load_table(folder / "front.dat", names)
    if table["time"][-1] < STOP * 0.999:
        raise spice.SimulationError(f"{name}: the transient stopped at {table['time'][-1]:.4g} s")
    return table, spice.cpu_seconds() - start


def compare():
    ctx = spice.corner()
    loads = characterise.pin_loads()
    bits = prbs.prbs7(BITS)
    probes = [f"v(x{cell}.{device}.t)" for cell, devices in DEVICES.items() for device in devices]
    body, names = front_deck(loads, bits, [])
    frozen, frozen_cpu = front("front_frozen", body, names)
    body, names = front_deck(loads, bits, probes)
    full, full_cpu = front("front_self_heating", body, names, netlist=Path(ctx["netlist"]))

    state = thermal.state()
    figures = {"frozen_cpu_s": frozen_cpu, "self_heating_cpu_s": full_cpu,
               "pair_rise_k": state.pair_rise_k}
    for cell in ("ctle", "la"):
        ours = (frozen["time"], frozen[cell])
        theirs = (full["time"], full[cell])
        figures[f"{cell}_crossing_shift_ps"] = 1e12 * thermal.crossing_shift(ours, theirs, MEASURED)
        figures[f"{cell}_gain_change_pct"] = thermal.gain_change(ours, theirs, MEASURED, STOP)

    # rise at the pattern's start against the frozen one, and its tail
    time = full["time"]
    index = 0
    start_gap = tail = 0.0
    for cell, devices in DEVICES.items():
        for device in devices:
            track = full[f"t{index}"]
            at_start = float(np.interp(START, time, track))
            start_gap = max(start_gap, abs(at_start - state.rises[cell][device]))
            tail = max(tail, float(np.max(np.abs(track[time > START] - at_start))))
            index += 1
    figures["start_rise_gap_k"] = start_gap
    figures["pattern_tail_k"] = tail
    return figures


def main():
    figures = dtemp_route()
    figures.update(compare())
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)
    failed = [f"{cell} {what}" for cell in ("ctle", "la")
              for what, key, limit in (("crossings", "crossing_shift_ps", 1e12 * SHIFT_MAX),
                                       ("gain", "gain_change_pct", GAIN_MAX))
              if abs(figures[f"{cell}_{key}"]) > limit]
    if abs(figures["probe_vbe_frozen_mv"] - figures["probe_vbe_warmer_ambient_mv"]) > AMBIENT_MATCH_MV \
            or not MOVED_RANGE[0] <= figures["probe_moved_pct"] <= MOVED_RANGE[1]:
        failed.append("dtemp route")
    if failed:
        print("thermal check failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lane.LaneError, ValueError, KeyError, OSError) as error:
        print(f"thermal check failed: {error}", file=sys.stderr)
        sys.exit(1)
