#!/usr/bin/env python3
# ============================================================================
# benches/divider.py : CML divide-by-two and retimer, real demux load
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanburst import capture, spice, stimulus, stress, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD      = 400e-12
EDGE        = 25e-12         # as a linear ramp, 20 ps 10-90 %
ROUNDING    = 0.2            # corner rounding of the smooth clock, in half swings
SWING       = 0.275
SOURCE      = 200            # ohm per side into the follower
START       = 1.5e-9
RAMP        = 1.0e-9
SETTLE      = 4              # input periods left out at the start
PERIODS     = 48
DEMUXES     = 4              # on each of ob and oc

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
# Trapezoidal steps of 10 ps put the output crossings within 0.2 ps of a
# 2 ps run, where Gear at 10 ps lags by 1 to 2 ps. Longer steps stop with a
# timestep too small at the first clock edge or during the supply ramp. At ff
# and 105 C a demux clock transistor stops the 10 ps run at its first clock
# edge under either method, so a stopped run is repeated at 5 ps, and the
# bench prints the count. The last setting runs without KLU in case an
# operating point fails under it.
SETTINGS = [{"<options>": ".options method=trap klu",         "<step>": "10p"},
            {"<options>": ".options method=trap klu",         "<step>": "5p"},
            {"<options>": ".options method=gear reltol=1e-4", "<step>": "2p"}]
retries = 0


def simulate(name, body, temp=None):
    global retries
    folder, log, attempt = spice.run_first(name, body, SETTINGS, temp=temp)
    retries += attempt
    return folder, log


def ramp_gain():
    """Gain on the sine that gives the clock a 10-90 % edge of 0.8 EDGE."""
    low, high = 1.0, 100.0
    for _ in range(60):
        gain = (low + high) / 2
        level = (stimulus.rounded(gain * np.sin(np.pi * 0.8 * EDGE / PERIOD), ROUNDING)
                 / stimulus.rounded(gain, ROUNDING))
        low, high = (gain, high) if level < 0.8 else (low, gain)
    return gain


def clock_shape(crossing):
    """Clock from -1 to 1, rising through zero at crossing.

    A clipped sine with rounded corners, so the edges are the linear ramps of
    the PULSE source it replaces, and no corner is a breakpoint. It holds -1
    until the trough before crossing.
    """
    gain = ramp_gain()
    sine = (f"{gain:.6f}*sin({2 * np.pi / PERIOD:.6e}*"
            f"max(time-{crossing:.6e},{-PERIOD / 4:.6e}))")
    return f"{stimulus.rounded_expression(sine, ROUNDING)}/{2 * stimulus.rounded(gain, ROUNDING):.6f}"


def deck():
    stop = START + (SETTLE + PERIODS + 1) * PERIOD
    loads = []
    for group, (plus, minus) in (("b", ("obp", "obn")), ("c", ("ocp", "ocn"))):
        for index in range(DEMUXES):
            name = f"{group}{index}"
            loads.append(f"Iref{name} vcc ib{name} 50u")
            loads.append(f"Xmux{name} dhi dlo {plus} {minus} "
                         f"q0p{name} q0n{name} q1p{name} q1n{name} ib{name} vcc 0 demux")
    load_lines = "\n".join(loads)
    shape = clock_shape(START + EDGE / 2)
    return f"""
* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Supplies ramp up from zero because the operating point of many bistable
* latches at full supply fails dynamic gmin stepping.
Vcc    vcc    0      PWL(0 0 {RAMP} {{vcc}})
Vdut   vdut   0      PWL(0 0 {RAMP} {{vcc}})
Vdd    vdd    0      PWL(0 0 {RAMP} {{vdd}})
Iref   vdut   ib     50u
Irefa  vcc    iba    50u
Vhi    dhi    vcc    0
Vlo    dlo    vcc    -{SWING}

* ----------------------------------------------------------------------------
* pi_e0 stand-in: 2.5 GHz at data level, 25 ps edges, into a follower
* ----------------------------------------------------------------------------
* These bench followers run without self-heating, and a square clock fed
* straight into the divider through 50 ohm made runs stop with a timestep too
* small. The first edge starts at {START * 1e9:g} ns, as a PULSE source's would.
Bpp    spp    vcc    V = {-SWING / 2:g} - {SWING / 2:g}*{shape}
Bpn    spn    vcc    V = {-SWING / 2:g} + {SWING / 2:g}*{shape}
Rpp    spp    fpp    {SOURCE}
Rpn    spn    fpn    {SOURCE}
XQpp   vcc    fpp    pip    0      npn13G2 Nx=4 selft=0
XQpn   vcc    fpn    pin    0      npn13G2 Nx=4 selft=0
XRpp   pip    0      0      rppd w=2u l=8u
XRpn   pin    0      0      rppd w=2u l=8u
Xwpp   pip    0      cparasitic c=20f
Xwpn   pin    0      cparasitic c=20f

* ----------------------------------------------------------------------------
* Divider on pi_e0: minus output on ca, plus output on cb
* ----------------------------------------------------------------------------
Xdut   pin pip pip pin oap oan obp obn ocp ocn ib vdut 0 divider

* ----------------------------------------------------------------------------
* Loads: clock c2c on oa, four demuxes each on ob and oc
* ----------------------------------------------------------------------------
Xwap   oap    0      cparasitic c=10f
Xwan   oan    0      cparasitic c=10f
Xwbp   obp    0      cparasitic c=30f
Xwbn   obn    0      cparasitic c=30f
Xwcp   ocp    0      cparasitic c=30f
Xwcn   ocn    0      cparasitic c=30f
Xclk   oap oan ckout iba vcc vdd 0 c2c
{load_lines}

<options>
.control
tran <step> {stop * 1e9:.4f}n
wrdata wave.txt v(pin,pip) v(pip,pin) v(oap,oan) v(obp,obn) v(ocp,ocn) i(vdut) v(oap) v(obp) v(ocp)
.endc
"""


def measure(name, temp=None):
    folder, _ = simulate(name, deck(), temp)
    table = spice.load_table(folder / "wave.txt",
                             ["ca", "cb", "oa", "ob", "oc", "supply", "oap", "obp", "ocp"])
    time = table["time"]
    begin = START + SETTLE * PERIOD
    settled = time > begin

    ca_rise = wave.crossings(time, table["ca"], direction=+1)
    cb_rise = wave.crossings(time, table["cb"], direction=+1)
    ca_rise, cb_rise = ca_rise[ca_rise > begin], cb_rise[cb_rise > begin]
    if ca_rise.size < 40 or cb_rise.size < 40:
        raise spice.SimulationError(f"{name}: fewer than 40 input clock periods")

    edges = {output: wave.crossings(time, table[output]) for output in ("oa", "ob", "oc")}
    errors = 0
    for output, trigger in (("oa", ca_rise), ("ob", ca_rise), ("oc", cb_rise)):
        count, _ = capture.edge_errors(trigger, edges[output])
        errors += count

    delay = {output: float(np.median(capture.delays(trigger, edges[output])))
             for output, trigger in (("oa", ca_rise), ("ob", ca_rise), ("oc", cb_rise))}
    vcc = spice.corner()["vcc"]
    power = -1e3 * vcc * wave.time_average(time, table["supply"], begin)
    levels = {output: capture.settled_levels(time, table[f"{output}p"],
                                             edges[output][edges[output] > begin])
              for output in ("oa", "ob", "oc")}

    return {
        "errors": errors,
        "periods": int(ca_rise.size),
        "delay_oa_ps": round(delay["oa"] * 1e12, 1),
        "delay_ob_ps": round(delay["ob"] * 1e12, 1),
        "delay_oc_ps": round(delay["oc"] * 1e12, 1),
        "duty_ob_pct": round(wave.duty_cycle(time[settled], table["ob"][settled], 0.0), 2),
        "oa_swing_v": round(levels["oa"][0] - levels["oa"][1], 3),
        "ob_swing_v": round(levels["ob"][0] - levels["ob"][1], 3),
        "oc_swing_v": round(levels["oc"][0] - levels["oc"][1], 3),
        "ob_below_vcc_v": round(vcc - levels["ob"][0], 3),
        "oc_below_vcc_v": round(vcc - levels["oc"][0], 3),
        "power_mw": round(power, 3),
    }


def main():
    start = spice.cpu_seconds()
    own = measure("divider")
    other_temp = spice.other_end(spice.corner()["temp"])
    other = None
    if other_temp is not None:
        other = measure(f"divider_{other_temp:g}c".replace("-", "m"), other_temp)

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
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
