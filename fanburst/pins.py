# ============================================================================
# fanburst/pins.py : charge-equivalent loads of the deserialiser clock pins
# ============================================================================
import math

from fanburst import spice

PIN_START  = 1.2e-9          # the cell's rails and flops have settled
PIN_RAMP   = 50e-12
PIN_HOLD   = 1e-9
PIN_SOURCE = 50              # ohm
LOWEST     = 0.1e-15
HIGHEST    = 100e-15


def capacitance(charge, current_before, current_after, window, swing):
    """Charge taken by a pin over a swing, less its DC current, as farads.

    The DC part is the mean of the currents before and after the ramp over
    the integration window.
    """
    values = (charge, current_before, current_after, window, swing)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("pin charge figures must be finite numbers")
    if window <= 0 or swing <= 0:
        raise ValueError("window and swing must be positive")
    return abs(charge - 0.5 * (current_before + current_after) * window) / swing


def deser_deck():
    """Deck that ramps the ck pin of one deser cell and the wck pin of
    another from 0 to vdd, with every other input held low."""
    begin, end = PIN_START, PIN_START + PIN_HOLD
    lines = ["Vdd    vdd    0      {vdd}"]
    for pin in ("ck", "wck"):
        lines += [f"V{pin}   {pin}_s  0      PWL(0 0 {begin:g} 0 {begin + PIN_RAMP:g} {{vdd}})",
                  f"R{pin}   {pin}_s  {pin}_p {PIN_SOURCE}",
                  f".meas tran q_{pin} integ i(V{pin}) from={begin - 20e-12:g} to={end:g}",
                  f".meas tran i0_{pin} find i(V{pin}) at={begin - 20e-12:g}",
                  f".meas tran i1_{pin} find i(V{pin}) at={end:g}"]
    lines += ["Xck    0 ck_p 0 ck_q0 ck_q1 ck_q2 ck_q3 vdd 0 deser",
              "Xwck   0 0 wck_p wck_q0 wck_q1 wck_q2 wck_q3 vdd 0 deser",
              f".tran 5p {end + 20e-12:g} 0 10p"]
    return "\n".join(lines)


def deser_loads(name, temp, vdd):
    """Farads on the ck and wck pins of one deser cell at this corner."""
    _, log = spice.run(name, deser_deck(), temp=temp)
    values = spice.measures(log)
    window = PIN_HOLD + 20e-12
    loads = {}
    for pin in ("ck", "wck"):
        keys = [f"q_{pin}", f"i0_{pin}", f"i1_{pin}"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise spice.SimulationError(f"pin loads: no value for {', '.join(missing)}")
        farads = capacitance(values[f"q_{pin}"], values[f"i0_{pin}"], values[f"i1_{pin}"],
                             window, vdd)
        if not LOWEST < farads < HIGHEST:
            raise spice.SimulationError(f"{pin} pin charge of {farads:g} F is out of range")
        loads[pin] = farads
    return loads
