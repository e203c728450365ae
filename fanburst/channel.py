# ============================================================================
# fanburst/channel.py : RLGC channels and their SPICE form
# ============================================================================
"""Differential channels of the link and their SPICE subcircuits.

Each channel is a 100 ohm differential stripline pair on a lossy laminate,
with skin loss (R rising as sqrt(f) above a corner) and dielectric loss
(a Djordjevic-Sarkar permittivity, so the loss tangent is nearly constant
and G rises with f). The long and 20 dB channels also pass a connector,
modelled as a short 85 ohm section. The trace length of each channel is
fitted so that the differential insertion loss at 5 GHz meets its target.
Channel names are short, long and 20db, with or without channel_ in front.

The SPICE form models each side of the pair as a single-ended 50 ohm path
carrying the differential S21, so the common mode passes through an equal
path, including the DC resistance of the line. The ports are matched, so
reflections at the line ends are not modelled, while the connector's
effect on S21 is kept.
"""
import argparse
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0
from skrf.vectorFitting import VectorFitting

LIGHT = 299792458.0
ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Laminate and geometry
# ----------------------------------------------------------------------------

Z_DIFF      = 100.0     # ohm, differential
EPS_R       = 4.0       # laminate permittivity at 1 GHz
TAN_DELTA   = 0.025     # loss tangent at 1 GHz
R_DC        = 20.0      # ohm/m, both traces of the pair
R_5GHZ      = 280.0     # ohm/m, both traces at 5 GHz, roughness included
Z_CONNECTOR = 85.0      # ohm, differential
L_CONNECTOR = 0.012     # m
F_LOSS      = 5e9       # Hz, frequency of the loss target

# Connector position, as a fraction of the trace length from the driver.
CONNECTOR_AT = 2.0 / 3.0


@dataclass(frozen=True)
class Spec:
    loss_db: float
    connector: bool
    about: str


CHANNELS = {
    "short": Spec(3.0,  False, "short channel to a module beside the ASIC"),
    "long":  Spec(16.0, True,  "long card channel through a connector"),
    "20db":  Spec(20.0, True,  "20 dB stretch channel through a connector"),
}

# ----------------------------------------------------------------------------
# Vector fit settings
# ----------------------------------------------------------------------------

FIT_START   = 1e6       # Hz
FIT_STOP    = 40e9      # Hz
FIT_POINTS  = 2000
POLES_REAL  = 2
POLES_PAIRS = 4

# The T line takes the phase delay at FIT_STOP less this margin, so the
# residual phase left to the rational fit stays causal.
DELAY_MARGIN = 20e-12

STATE_CAP = 1e-12       # F, state capacitors of the SPICE filters


def key(name):
    name = name.removeprefix("channel_")
    if name not in CHANNELS:
        raise KeyError(f"unknown channel {name!r}: use one of {sorted(CHANNELS)}")
    return name


def frequency(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.size == 0 or np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    return skrf.Frequency.from_f(freq, unit="Hz")


# ----------------------------------------------------------------------------
# Line equations
# ----------------------------------------------------------------------------

def permittivity(freq, eps_r=EPS_R, tan_delta=TAN_DELTA, f_ref=1e9):
    """Djordjevic-Sarkar wideband Debye permittivity, poles 1 kHz to 1 THz."""
    low, high = 3, 12
    omega1 = 2 * np.pi * 10.0 ** low
    omega2 = 2 * np.pi * 10.0 ** high

    def shape(f):
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        return np.log10((omega2 + 1j * omega) / (omega1 + 1j * omega)) / (high - low)

    ref = shape(f_ref)
    spread = -eps_r * tan_delta / ref.imag
    eps_inf = eps_r - spread * ref.real
    return eps_inf + spread * shape(freq)


def media(freq, z_diff=Z_DIFF):
    """Line medium of the pair, differential mode, ports at 100 ohm."""
    f = freq.f
    omega = 2 * np.pi * f
    corner = F_LOSS * (R_DC / R_5GHZ) ** 2 / 2
    inductance = z_diff * np.sqrt(EPS_R) / LIGHT
    capacitance = np.sqrt(EPS_R) / (z_diff * LIGHT)

    series = 1j * omega * inductance + R_DC * np.sqrt(1 + 1j * f / corner)
    shunt = 1j * omega * capacitance * permittivity(f) / EPS_R

    return DefinedGammaZ0(freq, z0_port=Z_DIFF, z0=np.sqrt(series / shunt),
                          gamma=np.sqrt(series * shunt))


def build(length, connector, freq):
    trace = media(freq)
    if not connector:
        return trace.line(length, "m")
    near = trace.line(length * CONNECTOR_AT, "m")
    far = trace.line(length * (1 - CONNECTOR_AT), "m")
    return near ** media(freq, Z_CONNECTOR).line(L_CONNECTOR, "m") ** far


# ----------------------------------------------------------------------------
# Length fit
# ----------------------------------------------------------------------------

_lengths = {}


def length(name):
    """Trace length in metres that meets the channel's loss at 5 GHz."""
    name = key(name)
    if name in _lengths:
        return _lengths[name]
    spec = CHANNELS[name]
    point = frequency([F_LOSS])

    def loss(metres):
        return -20 * np.log10(abs(build(metres, spec.connector, point).s[0, 1, 0]))

    short, long = 1e-3, 2.0
    if not loss(short) < spec.loss_db < loss(long):
        raise ValueError(f"{name}: {spec.loss_db} dB is out of the fitted range")
    for _ in range(60):
        middle = 0.5 * (short + long)
        if loss(middle) < spec.loss_db:
            short = middle
        else:
            long = middle
    _lengths[name] = 0.5 * (short + long)
    return _lengths[name]


def network(name, freq=None):
    """Differential-mode two-port of the channel, 100 ohm reference."""
    name = key(name)
    if freq is None:
        freq = np.linspace(FIT_START, FIT_STOP, FIT_POINTS)
    net = build(length(name), CHANNELS[name].connector, frequency(freq))
    net.name = f"channel_{name}"
    return net


def s21(name, freq):
    return network(name, freq).s[:, 1, 0]


def loss_db(name, freq=F_LOSS):
    return float(-20 * np.log10(abs(s21(name, [freq])[0])))


def dc_resistance(name):
    """Differential DC resistance of the whole channel, in ohm."""
    name = key(name)
    total = length(name) + (L_CONNECTOR if CHANNELS[name].connector else 0.0)
    return R_DC * total


def delay(name):
    """Delay of the T line behind the fitted filter, in seconds.

    The leading edge of a step arrives at this time and its middle some
    tens of ps later, after the dispersion of the fitted filter.
    """
    phase = np.unwrap(np.angle(s21(name, np.linspace(FIT_START, FIT_STOP, FIT_POINTS))))
    return float(-phase[-1] / (2 * np.pi * FIT_STOP) - DELAY_MARGIN)


# ----------------------------------------------------------------------------
# Vector fit
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    name: str
    delay: float
    r_side: float
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    rms_error: float
    max_error: float

    @property
    def order(self):
        return int(np.sum(np.where(self.poles.imag == 0, 1, 2)))

    def response(self, freq):
        """Filter response, without the series resistance and the delay."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            total += residue / (s - pole)
            if pole.imag != 0:
                total += np.conj(residue) / (s - np.conj(pole))
        return total

    def s21(self, freq):
        """S21 of the SPICE form in a 100 ohm differential system."""
        freq = np.asarray(freq, dtype=float)
        series = Z_DIFF / (Z_DIFF + self.r_side)
        return series * self.response(freq) * np.exp(-2j * np.pi * freq * self.delay)


def fit(name):
    name = key(name)
    freq = np.linspace(FIT_START, FIT_STOP, FIT_POINTS)
    tau = delay(name)

    # Series DC resistance, one side of the pair
    r_side = dc_resistance(name) / 2
    series = Z_DIFF / (Z_DIFF + r_side)
    target = s21(name, freq) / series * np.exp(2j * np.pi * freq * tau)

    one_port = skrf.Network(frequency=frequency(freq), s=target.reshape(-1, 1, 1), z0=Z_DIFF)
    fitter = VectorFitting(one_port)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_PAIRS,
                          init_pole_spacing="lin")

    result = Fit(name=name, delay=tau, r_side=r_side,
                 poles=np.asarray(fitter.poles), residues=np.asarray(fitter.residues[0]),
                 constant=float(np.real(fitter.constant_coeff[0])),
                 rms_error=0.0, max_error=0.0)
    if np.any(result.poles.real >= 0):
        raise RuntimeError(f"{name}: vector fit has an unstable pole")
    error = np.abs(result.response(freq) - target)
    result.rms_error = float(np.sqrt(np.mean(error ** 2)))
    result.max_error = float(error.max())

    # Passivity on a wide grid, the filter alone
    wide = np.linspace(0, 10 * FIT_STOP, 20001)
    peak = np.abs(result.response(wide)).max()
    if peak > 1.0:
        raise RuntimeError(f"{name}: fitted filter gain {peak:.4f} exceeds 1")
    return result


# ----------------------------------------------------------------------------
# SPICE form
# ----------------------------------------------------------------------------

# Coefficients are written to DIGITS significant figures. A fit's last digits
# differ from machine to machine, so committed and rebuilt subcircuits are
# compared number by number within RELATIVE, never as text.
DIGITS   = 10
RELATIVE = 1e-6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def filter_lines(tag, source, out, result):
    """State-space realisation of the fit from node source to node out.

    States are scaled to the input's level: a real pole p is an RC node
    with DC gain 1, a complex pair the two parts of |p| / (s - p).
    """
    cap = STATE_CAP
    lines = [f"Rs{tag} {out} 0 1",
             f"Gd{tag} 0 {out} {source} 0 {result.constant:.{DIGITS - 1}e}"]
    for index, (pole, residue) in enumerate(zip(result.poles, result.residues), 1):
        size = abs(pole)
        if pole.imag == 0:
            state = f"x{tag}{index}"
            lines += [f"C{state} {state} 0 {cap:g}",
                      f"R{state} {state} 0 {1 / (size * cap):.{DIGITS - 1}e}",
                      f"G{state} 0 {state} {source} 0 {size * cap:.{DIGITS - 1}e}",
                      f"Go{state} 0 {out} {state} 0 {residue.real / size:.{DIGITS - 1}e}"]
            continue
        real, imag = f"x{tag}{index}r", f"x{tag}{index}i"
        sigma, omega = pole.real, pole.imag
        lines += [f"C{real} {real} 0 {cap:g}",
                  f"R{real} {real} 0 {-1 / (sigma * cap):.{DIGITS - 1}e}",
                  f"G{real} 0 {real} {source} 0 {size * cap:.{DIGITS - 1}e}",
                  f"Gx{real} 0 {real} {imag} 0 {-omega * cap:.{DIGITS - 1}e}",
                  f"C{imag} {imag} 0 {cap:g}",
                  f"R{imag} {imag} 0 {-1 / (sigma * cap):.{DIGITS - 1}e}",
                  f"Gx{imag} 0 {imag} {real} 0 {omega * cap:.{DIGITS - 1}e}",
                  f"Go{real} 0 {out} {real} 0 {2 * residue.real / size:.{DIGITS - 1}e}",
                  f"Go{imag} 0 {out} {imag} 0 {-2 * residue.imag / size:.{DIGITS - 1}e}"]
    return lines


def side_lines(side, result):
    """One side of the pair: DC resistance, matched wave two-port, T line.

    The two-port has S11 = S22 = 0 and S21 = S12 = the fit. Each port is a
    50 ohm Thevenin source of twice the wave arriving from the other port.
    """
    port_in, port_out = f"in{side}", f"out{side}"
    a, mid = f"a{side}", f"m{side}"
    lines = [f"* side {side}",
             f"Rdc{side} {port_in} {a} {result.r_side:.6g}",
             f"R{side}1 {a} e{side}1 50",
             f"R{side}2 {mid} e{side}2 50",
             f"G{side}f1 0 u{side}f {a} 0 1",
             f"G{side}f2 0 u{side}f e{side}1 0 -0.5",
             f"Ru{side}f u{side}f 0 1",
             f"G{side}r1 0 u{side}r {mid} 0 1",
             f"G{side}r2 0 u{side}r e{side}2 0 -0.5",
             f"Ru{side}r u{side}r 0 1"]
    lines += filter_lines(f"{side}f", f"u{side}f", f"h{side}f", result)
    lines += filter_lines(f"{side}r", f"u{side}r", f"h{side}r", result)
    lines += [f"E{side}2 e{side}2 0 h{side}f 0 2",
              f"E{side}1 e{side}1 0 h{side}r 0 2",
              f"T{side} {mid} 0 {port_out} 0 Z0=50 TD={result.delay:.{DIGITS - 1}e} rel=10"]
    return lines


def subcircuit(name, result=None):
    name = key(name)
    result = result or fit(name)
    spec = CHANNELS[name]
    rule = "* " + "=" * 76
    lines = [rule,
             f"* channels/channel_{name}.sp : {spec.about}",
             rule,
             "* Generated by python3 -m fanburst.channel from fanburst/channel.py.",
             "* Edit the generator, not this file.",
             "*",
             f"* loss at 5 GHz     {loss_db(name):8.3f} dB",
             f"* trace length      {length(name) * 1e3:8.2f} mm",
             f"* T line delay      {result.delay * 1e12:8.2f} ps",
             f"* fit order         {result.order:8d}",
             f"* fit rms error     {result.rms_error:8.2e}",
             f"* coefficients      {DIGITS:8d} significant digits",
             "*",
             "* Each side is a 50 ohm path carrying the differential S21, so the",
             "* common mode passes through an equal path with the line's DC resistance.",
             f".subckt channel_{name} inp inn outp outn"]
    lines += side_lines("p", result)
    lines += side_lines("n", result)
    lines += [f".ends channel_{name}", ""]
    return "\n".join(lines)


def last_place(token):
    """One unit in the last printed digit of a number token."""
    mantissa, _, exponent = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def compare(committed, built, relative=RELATIVE):
    """Differences between two subcircuit texts, as a list of lines.

    Words must be equal. Numbers may differ by relative times their size,
    or by one unit in the last printed digit where rounding lands on either
    side.
    """
    old_lines, new_lines = committed.splitlines(), built.splitlines()
    if len(old_lines) != len(new_lines):
        return [f"{len(old_lines)} lines committed, {len(new_lines)} built"]
    found = []
    for number, (old, new) in enumerate(zip(old_lines, new_lines), 1):
        if NUMBER.sub("#", old) != NUMBER.sub("#", new):
            found.append(f"line {number}: {old!r} against {new!r}")
            continue
        for left, right in zip(NUMBER.findall(old), NUMBER.findall(new)):
            a, b = float(left), float(right)
            bound = max(relative * max(abs(a), abs(b)), last_place(left), last_place(right))
            if not abs(a - b) <= bound:
                found.append(f"line {number}: {left} against {right}")
    return found


def check(folder):
    """Differences of the committed subcircuits in folder from new fits."""
    found = []
    for name in CHANNELS:
        path = Path(folder) / spice_path(name).name
        if not path.exists():
            found.append(f"{path} is missing")
            continue
        found += [f"{path.name} {line}" for line in compare(path.read_text(), subcircuit(name, fit(name)))]
    return found


def spice_path(name):
    return ROOT / "channels" / f"channel_{key(name)}.sp"


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 20e9, 1000)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name in CHANNELS:
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(s21(name, freq))), label=f"channel_{name}")
        axes.plot([F_LOSS / 1e9], [-loss_db(name)], "ko", markersize=4)
        axes.annotate(f"{-loss_db(name):.1f} dB", (F_LOSS / 1e9, -loss_db(name)),
                      textcoords="offset points", xytext=(6, 4), fontsize=8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanburst.channel")
    parser.add_argument("--plot", action="store_true", help="write doc/channel_loss.png only")
    parser.add_argument("--out", default=str(ROOT / "channels"), help="folder for the subcircuits")
    parser.add_argument("--check", metavar="FOLDER",
                        help="compare the subcircuits in FOLDER with new fits, number by number")
    args = parser.parse_args(argv)

    if args.check:
        found = check(args.check)
        for line in found:
            print(line)
        print(f"channels: {len(found)} differences beyond {RELATIVE:g} relative")
        return 1 if found else 0

    if args.plot:
        target = ROOT / "doc" / "channel_loss.png"
        plot(target)
        print(f"wrote {target.relative_to(ROOT)}")
        return 0

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in CHANNELS:
        result = fit(name)
        (folder / spice_path(name).name).write_text(subcircuit(name, result))
        print(f"channel_{name}: loss {loss_db(name):.3f} dB, length {length(name) * 1e3:.1f} mm, "
              f"delay {result.delay * 1e9:.4f} ns, order {result.order}, "
              f"rms error {result.rms_error:.2e}, max error {result.max_error:.2e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
