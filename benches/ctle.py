#!/usr/bin/env python3
# ============================================================================
# benches/ctle.py : CTLE boost per code, driven through rx_term
# ============================================================================
import math
import sys

import numpy as np

from fanburst import asymmetry, channel, characterise, lane, prbs, response, spice

CODES = range(8)
BOOST_AT = 5e9
NODES = ["e1p", "e1n", "n1", "e2p", "e2n"]
DEVICES = [("xe.x1n", "xe.e1p"), ("xe.x1p", "xe.e1n"), ("cn", "xe.e2p"), ("cp", "xe.e2n")]

# The kit's HBT model with self-heating sends ngspice's first Newton pass to
# NaN, and the gmin stepping that follows now and then reports a failed stage
# before it converges. Each deck is therefore tried with a short list of node
# shunts to ground, all far above any impedance in the cells.
AIDS = [{"{aid}": aid} for aid in ("rshunt=1e9", "rshunt=1e10", "rshunt=1e8", "rshunt=1e11")]


def run(name, body):
    return spice.run_first(name, body, AIDS)


def deck(code):
    bits = [(code >> k) & 1 for k in range(3)]
    node_lets = "\n".join(f"let {node}_v = v(xe.{node})" for node in NODES)
    node_prints = " ".join(f"{node}_v" for node in NODES)
    vce = "\n".join(f"let vce{k} = v({c}) - v({e})"
                    for k, (c, e) in enumerate(DEVICES))
    vce_prints = " ".join(f"vce{k}" for k in range(len(DEVICES)))
    return f"""
.options {{aid}}

* supplies and references
Vcc   vcc  0   {{vcc}}
Vdd   vdd  0   {{vdd}}
Vmc   vcc  vcc_ctle  0
Vmd   vdd  vdd_ctle  0
Vml   vcc  vcc_la    0
Ictle vcc  ib  50u
Ila   vcc  il  50u
Vcm   vcm  0   1.75

* codes
Vc0   c0   0   {{{bits[0]}*vdd}}
Vc1   c1   0   {{{bits[1]}*vdd}}
Vc2   c2   0   {{{bits[2]}*vdd}}

* far-end driver, 50 ohm and 150 fF pad per side
Vsp   sp   0   dc 1.75 ac 0.5
Vsn   sn   0   dc 1.75 ac -0.5
Rsp   sp   padp  50
Rsn   sn   padn  50
Cfp   padp 0     150f
Cfn   padn 0     150f

* pads, CTLE and LA
XT    padp padn vcm vcc 0 rx_term
XE    padp padn cp cn c0 c1 c2 ib vcc_ctle vdd_ctle 0 ctle
XL    cp   cn  lp  ln  il  vcc_la  0  la

* Eight sampler inputs and their wiring, as one estimate. Real samplers hold
* a latch in every static clock state, and the operating point then fails
* to converge in most corners.
XWP   lp   0   cparasitic c=250f
XWN   ln   0   cparasitic c=250f

.control
op
let vcm_v = v(vcm)
{node_lets}
print vcm_v {node_prints}
{vce}
print {vce_prints}
let ctle_mw = 1000 * (v(vcc) * i(Vmc) + v(vdd) * i(Vmd))
let la_mw = 1000 * v(vcc) * i(Vml)
print ctle_mw la_mw
ac dec 40 1e6 4e10
let hr = real(v(cp) - v(cn))
let hi = imag(v(cp) - v(cn))
let lr = real(v(lp) - v(ln))
let li = imag(v(lp) - v(ln))
wrdata response.txt hr hi lr li
.endc
"""


# ----------------------------------------------------------------------------
# PRBS7 over the long channel
# ----------------------------------------------------------------------------
UI            = 100e-12
CHANNEL       = "long"
PRBS_CODE     = 4          # the code the link model picks for this channel
SETTLE_BITS   = 30
PRBS_BITS     = 127

# The LA's Nx=1 HBTs can stall the 2 ps step at ss, so a failed run is
# repeated at 1 ps.
PRBS_TRIES    = [{"{aid}": "rshunt=1e9", "{step}": "2p"},
                 {"{aid}": "rshunt=1e9", "{step}": "1p"},
                 {"{aid}": "rshunt=1e10", "{step}": "1p"}]


def prbs_bits(complement):
    bits = np.r_[prbs.preamble(SETTLE_BITS), prbs.prbs7(PRBS_BITS)]
    return 1 - bits if complement else bits


def prbs_deck(bits, stop):
    code = [(PRBS_CODE >> k) & 1 for k in range(3)]
    driver = "\n".join(lane.driver(bits))
    return f"""
.options {{aid}}

* supplies and references
Vcc   vcc  0   {{vcc}}
Vdd   vdd  0   {{vdd}}
Ictle vcc  ib  50u
Ila   vcc  il  50u
Vcm   vcm  0   1.75

* codes
Vc0   c0   0   {{{code[0]}*vdd}}
Vc1   c1   0   {{{code[1]}*vdd}}
Vc2   c2   0   {{{code[2]}*vdd}}

* far-end driver and channel
{driver}
Xch   drvp drvn padp padn channel_{CHANNEL}

* pads, CTLE and LA with the sampler inputs as one estimate
XT    padp padn vcm vcc 0 rx_term
XE    padp padn cp cn c0 c1 c2 ib vcc vdd 0 ctle
XL    cp   cn  lp  ln  il  vcc  0  la
XWP   lp   0   cparasitic c=250f
XWN   ln   0   cparasitic c=250f

.tran {{step}} {stop * 1e12:.1f}p
.control
run
wrdata prbs.txt v(cp)-v(cn) v(lp)-v(ln)
.endc
"""


def prbs_asymmetry(complement):
    """Slicing level at the CTLE output and skew at the LA output."""
    delay = channel.delay(CHANNEL)
    bits = prbs_bits(complement)
    stop = (bits.size + math.ceil(delay / UI) + 2) * UI
    name = "prbs_complement" if complement else "prbs"
    body = prbs_deck(bits, stop)
    include = [characterise.channel_file(f"channel_{CHANNEL}")]
    for attempt, replacements in enumerate(PRBS_TRIES):
        text = body
        for key, value in replacements.items():
            text = text.replace(key, value)
        try:
            folder, _ = spice.run(name, text, includes=include)
            break
        except spice.SimulationError:
            if attempt == len(PRBS_TRIES) - 1:
                raise
    table = spice.load_table(folder / "prbs.txt", ["ctle", "la"])
    starts = delay + np.arange(SETTLE_BITS, bits.size) * UI
    level = asymmetry.slicing_level(table["time"], table["ctle"], starts, UI)
    skew = asymmetry.edge_skew(table["time"], table["la"], starts[0], starts[-1] + UI, UI)
    return asymmetry.Asymmetry(level, skew), attempt


def main():
    boosts = []
    figures = {}
    retries = 0
    for code in CODES:
        folder, log, attempt = run(f"ctle_code{code}", deck(code))
        retries += attempt
        values = spice.measures(log)
        table = spice.load_table(folder / "response.txt", ["hr", "hi", "lr", "li"])
        freq = table["time"]
        ctle = table["hr"] + 1j * table["hi"]
        boost = response.boost_db(freq, ctle, BOOST_AT)
        boosts.append(boost)

        figures[f"code{code}_dc_gain_db"] = float(20 * math.log10(abs(ctle[0])))
        figures[f"code{code}_boost_db"] = boost
        for node in NODES:
            figures[f"code{code}_{node}_v"] = values[f"{node}_v"]
        figures[f"code{code}_vce_max_v"] = max(values[f"vce{k}"] for k in range(len(DEVICES)))

        if code == 0:
            la = (table["lr"] + 1j * table["li"]) / ctle
            figures["vcm_v"] = values["vcm_v"]
            figures["ctle_power_mw"] = values["ctle_mw"]
            figures["la_power_mw"] = values["la_mw"]
            figures["la_gain_db"] = float(20 * math.log10(abs(la[0])))
            figures["la_bandwidth_ghz"] = response.bandwidth_hz(freq, la) / 1e9

    figures.update(response.code_figures(boosts))

    # The complement's run separates the circuit's asymmetry from the pattern's
    pattern, attempt = prbs_asymmetry(complement=False)
    retries += attempt
    complement, attempt = prbs_asymmetry(complement=True)
    retries += attempt
    own = asymmetry.balanced(pattern, complement)
    figures["slicing_level_mv"] = 1e3 * own.level_v
    figures["edge_skew_ps"] = 1e12 * own.skew_s
    figures["pattern_slicing_level_mv"] = 1e3 * pattern.level_v
    figures["pattern_edge_skew_ps"] = 1e12 * pattern.skew_s

    figures["op_retries"] = retries
    figures["cpu_s"] = spice.cpu_seconds()
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"ctle: {error!r}", file=sys.stderr)
        sys.exit(1)
