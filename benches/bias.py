#!/usr/bin/env python3
# ============================================================================
# benches/bias.py : bias output currents, vcm and power
# ============================================================================
import sys

from fanburst import lane, measure, spice

OUTPUTS     = lane.BIAS_OUTPUTS
UNIT        = 50e-6
SINK        = 2.6e-3
TAP         = 0.9
VBE_DENSITY = 500e-6

# One bias instance has every output at both ends of its compliance range.
# A second serves the slice's tails, each output ending in the reference
# diode of the cell it feeds. In both, vcm sinks none and all of the far-end
# current. The design value of vcm is 0.9 V plus the VBE of a bench npn13G2
# (Nx=1) at the density of the cell's sense device. The load level alternates
# from case to case, so a case whose operating point failed is caught by its
# level.
CASES = [("low_idle", False, 0.0), ("high_sink", True, SINK),
         ("low_sink", False, SINK), ("high_idle", True, 0.0)]


def level(vcc, high):
    return vcc - 0.6 if high else 0.5


def served():
    """Cell fed by each bias output, in output order."""
    return [cell for cell in lane.TAIL_CELLS for _ in range(lane.SLICE[cell])]


def deck(vcc):
    outputs = " ".join(f"out{i}" for i in range(OUTPUTS))
    inputs = " ".join(f"sv{i}" for i in range(OUTPUTS))
    lines = [
        "Vcc     vcc   0 {vcc}",
        "Vcs     vcs   0 {vcc}",
        "Vdrv    drive 0 {vcc}",
        "Iref    iref  0 100u",
        "Isref   sref  0 100u",
        "Ipush   drive vcm 0",
        "Ispush  drive svcm 0",
        "Vload   load  0 0.5",
        f"Xbias   iref vcm {outputs} vcc 0 bias",
        f"Xserved sref svcm {inputs} vcs 0 bias",
        "XQref   vbe vbe 0 0 npn13G2 Nx=1",
        f"Ivbe    drive vbe {VBE_DENSITY}",
    ]
    lines += [f"Vm{i:<3d} out{i} load 0" for i in range(OUTPUTS)]
    for i, cell in enumerate(served()):
        lines += [f"Vs{i:<3d} sv{i} in{i} 0", lane.bias_input(f"in{i}", f"in{i}", cell)]

    lines += [".control"]
    for name, high, sink in CASES:
        lines += [f"alter Vload dc = {level(vcc, high):.4f}",
                  f"alter Ipush dc = {sink}",
                  f"alter Ispush dc = {sink}",
                  "op",
                  f"let {name}_vcm = v(vcm)",
                  f"let {name}_vbe = v(vbe)",
                  f"let {name}_power = -i(Vcs) * v(vcs)",
                  f"let {name}_level = v(load)",
                  f"let {name}_served_vcm = v(svcm)",
                  f"print {name}_vcm {name}_vbe {name}_power {name}_level {name}_served_vcm"]
        lines += [f"let {name}_i{i} = i(Vm{i})" for i in range(OUTPUTS)]
        lines += [f"print {name}_i{i}" for i in range(OUTPUTS)]
        lines += [f"let {name}_served_i{i} = i(Vs{i})" for i in range(OUTPUTS)]
        lines += [f"print {name}_served_i{i}" for i in range(OUTPUTS)]
        lines += [f"let {name}_pin{i} = v(in{i})" for i in range(OUTPUTS)]
        lines += [f"print {name}_pin{i}" for i in range(OUTPUTS)]
    lines += [".endc"]
    return "\n".join(lines)


def served_errors(values):
    """Worst output current and vcm errors in percent of the served instance,
    and its lowest and highest output pin voltage."""
    current_error, vcm_error, pins = 0.0, 0.0, []
    for name, _, _ in CASES:
        for i in range(OUTPUTS):
            current_error = max(current_error, abs(values[f"{name}_served_i{i}"] / UNIT - 1.0) * 100)
            pins.append(values[f"{name}_pin{i}"])
        design = TAP + values[f"{name}_vbe"]
        vcm_error = max(vcm_error, abs(values[f"{name}_served_vcm"] / design - 1.0) * 100)
    return current_error, vcm_error, min(pins), max(pins)


def main():
    vcc = spice.corner()["vcc"]
    _, log = spice.run("bias", deck(vcc))
    values = spice.measures(log)
    levels = {name: level(vcc, high) for name, high, _ in CASES}
    current_error, vcm_error = measure.bias_errors(values, levels, OUTPUTS, UNIT, TAP)
    served_current, served_vcm, pin_low, pin_high = served_errors(values)

    result = {
        "error_pct":                max(current_error, vcm_error, served_current, served_vcm),
        "current_error_pct":        current_error,
        "vcm_error_pct":            vcm_error,
        "served_current_error_pct": served_current,
        "served_vcm_error_pct":     served_vcm,
        "served_pin_low_v":         pin_low,
        "served_pin_high_v":        pin_high,
        "vcm_idle_v":               values["low_idle_vcm"],
        "vcm_sink_v":               values["low_sink_vcm"],
        "vcm_design_v":             TAP + values["low_idle_vbe"],
        "power_mw":                 values["low_idle_power"] * 1e3,
        "cpu_s":                    spice.cpu_seconds(),
    }
    spice.report(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
