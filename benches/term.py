#!/usr/bin/env python3
# ============================================================================
# benches/term.py : differential return loss of pad and termination
# ============================================================================
import sys

from fanburst import response, spice

CODES = range(8)
STOP = 5e9

# The kit's HBT model with self-heating sends ngspice's first Newton pass to
# NaN, and the gmin stepping that follows now and then reports a failed stage
# before it converges. Each deck is therefore tried with a short list of node
# shunts to ground, all far above any impedance in the cells.
AIDS = [{"{aid}": aid} for aid in ("rshunt=1e9", "rshunt=1e10", "rshunt=1e8", "rshunt=1e11")]


def run(name, body):
    return spice.run_first(name, body, AIDS)


def deck(code):
    bits = [(code >> k) & 1 for k in range(3)]
    return f"""
.options {{aid}}

* supplies and references
Vcc   vcc  0  {{vcc}}
Vdd   vdd  0  {{vdd}}
Iref  vcc  ib  50u
Vcm   vcm  0   1.75

* codes
Vc0   c0   0   {{{bits[0]}*vdd}}
Vc1   c1   0   {{{bits[1]}*vdd}}
Vc2   c2   0   {{{bits[2]}*vdd}}

* pads, CTLE and its LA load
XT    padp padn vcm vcc 0 rx_term
XE    padp padn cp cn c0 c1 c2 ib vcc vdd 0 ctle
Ila   vcc  il  50u
XL    cp   cn  lp  ln  il  vcc  0  la
XWP   lp   0   cparasitic c=250f
XWN   ln   0   cparasitic c=250f

* differential test current
Itest padn padp dc 0 ac 1

.control
ac lin 501 1e6 {STOP:g}
let zr = real(v(padp) - v(padn))
let zi = imag(v(padp) - v(padn))
wrdata impedance.txt zr zi
.endc
"""


def main():
    worst = None
    retries = 0
    for code in CODES:
        folder, _, attempt = run(f"term_code{code}", deck(code))
        retries += attempt
        table = spice.load_table(folder / "impedance.txt", ["zr", "zi"])
        loss = response.return_loss_db(table["time"], table["zr"] + 1j * table["zi"], stop=STOP)
        worst = loss if worst is None else min(worst, loss)

    spice.report({"return_loss_db": worst, "op_retries": retries,
                  "cpu_s": spice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"term: {error}", file=sys.stderr)
        sys.exit(1)
