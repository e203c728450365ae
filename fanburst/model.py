# ============================================================================
# fanburst/model.py : bit-by-bit link model, front end and phase
# ============================================================================
"""Bit-by-bit model of the receive front end, from driver to sampler inputs.

The far-end driver's open-circuit differential voltage x(t) is convolved
with the characterised responses of the front end:

    v_ctle(t)    = x(t) * h_ctle[code](t)
    v_lin(t)     = v_ctle(t) * h_la(t)
    v_sampler(t) = A tanh(v_lin(t) / A),   A = la swing / 2

Every response comes from transistor simulations at the corner being
modelled, so the model carries the corner's delays, gains and bandwidths.

Driver
------
Bit k is launched at t = k UI (UI = 100 ps). Its edge ramps linearly from
k UI to k UI + 25 ps, 0 to 100 %, between the open-circuit levels of
+400 mV and -400 mV differential (800 mVppd open circuit, 400 mVppd into
a matched load). Before t = 0 the driver holds the level of bit 0. The
transistor lane's driver must do the same for the waveforms to line up.

Characterisation
----------------
A plain dict, JSON-able (see to_json and load):

    {
      "corner": "tt",                      optional, printed only
      "ctle": {                            one entry for each CTLE code 0 to 7
        "0": {"freq": [...], "h_re": [...], "h_im": [...]},
        ...
      },
      "la": {"freq": [...], "h_re": [...], "h_im": [...],
             "swing_mvppd": 560.0},
      "sampler_offset_s": 6e-12,
      "clock_delay_s": [128 values],
      "code_delay_s": 2.05e-9,
    }

ctle[code]   AC transfer from the driver's open-circuit differential voltage
             (50 ohm per side and its 150 fF pad) through the channel,
             rx_term and the CTLE at that code, to the CTLE's differential
             output loaded by the real LA. The channel delay is in the phase.
la           AC transfer from the CTLE output to the LA output, loaded by the
             eight sampler data inputs and wiring, and the LA's limited
             output swing in mVppd.
sampler_offset_s
             decision instant of a data sampler relative to the differential
             zero crossing of its clock pins.
clock_delay_s[code]
             bench phase 0's differential crossing to the crossing at D0's
             clock pins (pi_d0's plus output) at interpolator code
             0 to 127, with f = 0.
code_delay_s
             word clock's rise that launches a code to that code at the
             interpolator's pins (the retiming bank's fall capture and its
             clock-to-pin delay).

Keys of ctle may be ints or strings. "h" may replace h_re and h_im with a
complex array when the dict is not going through JSON. Each sweep must
start at or below 50 MHz, reach at least 25 GHz, and be dense enough that
the phase moves less than 1 rad between points (a linear sweep of 2,000
points from 10 MHz to 40 GHz is enough for the long channel).

Times are absolute, from the driver's launch of bit 0. The eye of bit k
at the sampler inputs is centred at centre_s + k UI. The model assumes
random jitter of 0.01 UI rms and deterministic jitter of 0.05 UI peak to
peak beyond the channel (figures gives both). Neither is added to the
waveforms, so model and transistor eyes compare like for like.
"""
import argparse
import json
import sys
from dataclasses import dataclass

import numpy as np

from fanburst import eye, prbs

UI          = 100e-12
STEP        = UI / 64
PERIOD      = 4 * UI            # sampler clock period
CODES       = 128
CTLE_CODES  = 8

RJ_RMS_UI   = 0.01
DJ_PP_UI    = 0.05

DRIVER_PPD  = 0.8               # V, open circuit, differential
DRIVER_EDGE = 25e-12

TAIL        = 8e-9              # kept after the last bit
GUARD       = 32e-9             # zero padding against FFT wrap-around

SWEEP_START = 50e6              # Hz, sweeps must start at or below
SWEEP_STOP  = 25e9              # Hz, and reach at least
PHASE_STEP  = 1.0               # rad, largest phase move between points


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    freq: np.ndarray
    h: np.ndarray


def response(entry, label):
    """Validated (freq, h) of one AC transfer."""
    if not isinstance(entry, dict) or "freq" not in entry:
        raise ValueError(f"{label}: needs freq and h (or h_re and h_im)")
    freq = np.asarray(entry["freq"], dtype=float)
    if "h" in entry:
        h = np.asarray(entry["h"], dtype=complex)
    elif "h_re" in entry and "h_im" in entry:
        h = np.asarray(entry["h_re"], dtype=float) + 1j * np.asarray(entry["h_im"], dtype=float)
    else:
        raise ValueError(f"{label}: needs h, or h_re and h_im")

    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 50:
        raise ValueError(f"{label}: freq and h must be equal 1-D arrays of 50 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError(f"{label}: non-finite values")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{label}: frequencies must rise from 0 or above")
    if freq[0] > SWEEP_START or freq[-1] < SWEEP_STOP:
        raise ValueError(f"{label}: sweep must cover {SWEEP_START:g} to {SWEEP_STOP:g} Hz")
    if np.any(h == 0):
        raise ValueError(f"{label}: zero response")
    step = np.abs(np.angle(h[1:] / h[:-1]))
    if step.max() > PHASE_STEP:
        raise ValueError(f"{label}: phase moves {step.max():.2f} rad between points, "
                         "the sweep is too coarse for the delay")
    return Response(freq, h)


def characterisation(data):
    """Check a characterisation dict and convert it to arrays."""
    missing = [name for name in ("ctle", "la", "sampler_offset_s", "clock_delay_s", "code_delay_s")
               if name not in data]
    if missing:
        raise ValueError(f"characterisation lacks {', '.join(missing)}")

    ctle = {}
    for code, entry in data["ctle"].items():
        ctle[int(code)] = response(entry, f"ctle[{code}]")
    if sorted(ctle) != list(range(CTLE_CODES)):
        raise ValueError(f"ctle must hold codes 0 to {CTLE_CODES - 1}, has {sorted(ctle)}")

    la = response(data["la"], "la")
    swing = float(data["la"].get("swing_mvppd", np.nan)) * 1e-3
    if not 0 < swing < 2.0:
        raise ValueError("la swing_mvppd must be a positive swing below 2000 mVppd")

    offset = float(data["sampler_offset_s"])
    if not abs(offset) < UI:
        raise ValueError("sampler_offset_s must be finite and within one UI")

    delays = np.asarray(data["clock_delay_s"], dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"clock_delay_s must hold {CODES} finite values")

    code_delay = float(data["code_delay_s"])
    if not 0 < code_delay < 32 * UI:
        raise ValueError("code_delay_s must be positive and within one word-clock period")

    return {"corner": str(data.get("corner", "")), "ctle": ctle, "la": la,
            "la_swing_v": swing, "sampler_offset_s": offset, "clock_delay_s": delays,
            "code_delay_s": code_delay}


def prepared(char):
    return char if isinstance(char.get("la"), Response) else characterisation(char)


def to_json(data):
    """The characterisation as JSON-able lists, complex split in two."""
    def split(entry):
        entry = dict(entry)
        if "h" in entry:
            h = np.asarray(entry.pop("h"), dtype=complex)
            entry["h_re"], entry["h_im"] = h.real.tolist(), h.imag.tolist()
        return {key: (np.asarray(value).tolist() if isinstance(value, (list, np.ndarray)) else value)
                for key, value in entry.items()}

    return {"corner": data.get("corner", ""),
            "ctle": {str(code): split(entry) for code, entry in data["ctle"].items()},
            "la": split(data["la"]),
            "sampler_offset_s": float(data["sampler_offset_s"]),
            "clock_delay_s": [float(value) for value in data["clock_delay_s"]],
            "code_delay_s": float(data["code_delay_s"])}


def load(path):
    with open(path) as handle:
        return characterisation(json.load(handle))


# ----------------------------------------------------------------------------
# Driver and linear responses
# ----------------------------------------------------------------------------

def driver(bits, step=STEP, tail=TAIL):
    """Open-circuit differential voltage of the far-end driver."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    levels = np.where(bits == 1, DRIVER_PPD / 2, -DRIVER_PPD / 2)
    time = np.arange(int(round((bits.size * UI + tail) / step)) + 1) * step

    index = np.minimum((time // UI).astype(int), bits.size - 1)
    previous = levels[np.maximum(index - 1, 0)]
    ramp = np.clip((time - index * UI) / DRIVER_EDGE, 0.0, 1.0)
    value = previous + (levels[index] - previous) * ramp
    value[time >= bits.size * UI] = levels[-1]
    return time, value


def bulk_delay(resp):
    """Slope of the unwrapped phase, in seconds, weighted by magnitude so
    that the floor of a lossy channel at the top of the sweep hardly counts."""
    phase = np.unwrap(np.angle(resp.h))
    omega = 2 * np.pi * resp.freq
    weight = np.abs(resp.h) / np.abs(resp.h).max()
    slope = np.polyfit(omega, phase, 1, w=weight)[0]
    return float(-slope)


def on_grid(resp, freq):
    """Response at FFT frequencies: the bulk delay is taken out before the
    real and imaginary parts are interpolated, and put back after. Above the
    sweep the response is tapered to zero over its last tenth."""
    delay = bulk_delay(resp)
    flat = resp.h * np.exp(2j * np.pi * resp.freq * delay)
    known_f, known_h = resp.freq, flat
    if known_f[0] > 0:
        dc = abs(flat[0]) * np.sign(flat[0].real)
        known_f = np.concatenate([[0.0], known_f])
        known_h = np.concatenate([[dc], known_h])

    top = known_f[-1]
    inside = freq <= top
    values = np.zeros(freq.size, dtype=complex)
    values[inside] = (np.interp(freq[inside], known_f, known_h.real)
                      + 1j * np.interp(freq[inside], known_f, known_h.imag))
    taper = np.clip((top - freq) / (0.1 * top), 0.0, 1.0)
    values *= 0.5 - 0.5 * np.cos(np.pi * taper)
    values[0] = values[0].real
    return values * np.exp(-2j * np.pi * freq * delay)


def dc_gain(resp):
    return float(on_grid(resp, np.array([0.0]))[0].real)


def convolve(time, value, responses):
    """value filtered by the product of responses, with its level at t = 0
    carried as DC so the start is in steady state."""
    step = time[1] - time[0]
    count = 1 << int(np.ceil(np.log2(time.size + GUARD / step)))
    freq = np.fft.rfftfreq(count, step)

    transfer = np.ones(freq.size, dtype=complex)
    gain = 1.0
    for resp in responses:
        transfer *= on_grid(resp, freq)
        gain *= dc_gain(resp)

    start = value[0]
    padded = np.zeros(count)
    padded[:time.size] = value - start
    output = np.fft.irfft(np.fft.rfft(padded) * transfer, count)[:time.size]
    return output + start * gain


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

@dataclass
class Prediction:
    time: np.ndarray
    driver: np.ndarray
    ctle: np.ndarray
    sampler: np.ndarray


def limit(value, swing_v):
    amplitude = swing_v / 2
    return amplitude * np.tanh(value / amplitude)


def predict(char, code, bits, tail=TAIL):
    """Driver, CTLE output and sampler input waveforms (differential, V)."""
    char = prepared(char)
    if code not in char["ctle"]:
        raise ValueError(f"no CTLE code {code}")
    time, source = driver(bits, tail=tail)
    ctle = convolve(time, source, [char["ctle"][code]])
    linear = convolve(time, source, [char["ctle"][code], char["la"]])
    return Prediction(time, source, ctle, limit(linear, char["la_swing_v"]))


def arrival(char, code, at_sampler):
    """Time from a driver edge's start to its middle's arrival, roughly."""
    delay = bulk_delay(char["ctle"][code])
    if at_sampler:
        delay += bulk_delay(char["la"])
    return delay + DRIVER_EDGE / 2


def default_bits():
    """Three PRBS7 periods, with eyes taken over the last two."""
    return np.tile(prbs.prbs7(127), 3), 127


def period_starts(char, code, count, first, at_sampler):
    """Bit boundaries at the CTLE output or samplers for bits first..count-1."""
    return np.arange(first, count) * UI + arrival(char, code, at_sampler)


# ----------------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------------

def ctle_eye(char, code, bits, first=0, last=None):
    """Model eye at the CTLE output over bits first to last - 1 (to the end
    when last is None)."""
    char = prepared(char)
    bits = np.asarray(bits)
    wave = predict(char, code, bits)
    last = bits.size if last is None else last
    starts = period_starts(char, code, last, first, at_sampler=False)
    return eye.measure(wave.time, wave.ctle, starts)


def choose_ctle(char, bits=None, first=None):
    """CTLE code with the widest eye at the CTLE output.

    Returns (code, {code: Eye}). Equal widths go to the larger height,
    then to the lower code.
    """
    char = prepared(char)
    if bits is None:
        bits, first = default_bits()
    eyes = {code: ctle_eye(char, code, bits, first or 0) for code in sorted(char["ctle"])}
    best = max(eyes, key=lambda code: (round(eyes[code].width_ui, 4), eyes[code].height_mv, -code))
    return best, eyes


def centre(char, code, bits=None, first=None, threshold=0.0):
    """Eye centre at the sampler inputs for bit 0, in s from its launch.

    The folded eye gives the centre within a UI. The whole number of UI is
    the one whose decisions reproduce the bits sent, and a centre with any
    bit wrong is refused.
    """
    char = prepared(char)
    if bits is None:
        bits, first = default_bits()
    bits = np.asarray(bits)
    first = first or 0
    wave = predict(char, code, bits)
    starts = period_starts(char, code, bits.size, first, at_sampler=True)
    offset = eye.centre(wave.time, wave.sampler, starts, threshold)

    best = None
    for shift in (-1, 0, 1):
        instants = starts + offset + shift * UI
        keep = (instants >= wave.time[0]) & (instants <= wave.time[-1])
        decided = (np.interp(instants[keep], wave.time, wave.sampler) > threshold).astype(int)
        errors = int(np.count_nonzero(decided != bits[first:][keep]))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best[0] > 0:
        raise ValueError(f"CTLE code {code}: {best[0]} bits wrong at the eye centre")
    return float(starts[0] - first * UI + offset + best[1] * UI)


def decision_instants(char, phase0_s):
    """D0's decision instant for every interpolator code, in s."""
    char = prepared(char)
    return phase0_s + char["clock_delay_s"] + char["sampler_offset_s"]


def choose_phase(char, centre_s, phase0_s):
    """Interpolator code whose D0 decision falls nearest the eye centre of
    bits 4n, so Ds samples bit 4n + s. Returns (code, error in s), the
    error being decision instant less eye centre."""
    instants = decision_instants(char, phase0_s)
    error = (instants - centre_s + PERIOD / 2) % PERIOD - PERIOD / 2
    code = int(np.argmin(np.abs(error)))
    return code, float(error[code])


def figures():
    return {"rj_rms_ui": RJ_RMS_UI, "dj_pp_ui": DJ_PP_UI}


# ----------------------------------------------------------------------------
# Stand-in characterisation
# ----------------------------------------------------------------------------

def synthetic(channel_name="long"):
    """Characterisation built from the channel and ideal block responses.

    For unit tests and behavioural runs only: the CTLE is one zero and two
    poles with about 2.5 dB more peaking a code, the LA a 20 dB single pole
    at 7 GHz with 560 mVppd swing, and the clock path a linear 400 ps ramp.
    """
    from fanburst import channel

    freq = np.linspace(10e6, 40e9, 2000)
    s = 2j * np.pi * freq
    pad = 1 / (1 + s * 25.0 * 150e-15)
    line = 0.5 * channel.s21(channel_name, freq) * pad ** 2

    ctle = {}
    for code in range(CTLE_CODES):
        zero = 2 * np.pi * 1.2e9
        pole = zero * 10 ** (2.5 * code / 20)
        shape = (1 + s / zero) / (1 + s / pole) / (1 + s / (2 * np.pi * 18e9))
        ctle[code] = {"freq": freq, "h": line * shape}

    la = {"freq": freq, "h": 10.0 / (1 + s / (2 * np.pi * 7e9)) * np.exp(-s * 20e-12),
          "swing_mvppd": 560.0}
    delays = 60e-12 + np.arange(CODES) * PERIOD / CODES

    # half a word to the bank's capture and its typical 0.45 ns to the pins
    code_delay = 2.05e-9
    return {"corner": "synthetic", "ctle": ctle, "la": la,
            "sampler_offset_s": 6e-12, "clock_delay_s": delays, "code_delay_s": code_delay}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanburst.model")
    parser.add_argument("characterisation", nargs="?",
                        help="JSON file, or the synthetic stand-in when left out")
    parser.add_argument("--channel", default="long", help="channel of the synthetic stand-in")
    parser.add_argument("--phase0", type=float, default=0.0,
                        help="bench phase 0 crossing, s after the launch of bit 0")
    args = parser.parse_args(argv)

    char = load(args.characterisation) if args.characterisation else characterisation(synthetic(args.channel))
    code, eyes = choose_ctle(char)
    for each, result in eyes.items():
        print(f"ctle_eye_width_ui_c{each} = {result.width_ui:.4f}")
        print(f"ctle_eye_height_mv_c{each} = {result.height_mv:.2f}")
    print(f"ctle_code = {code}")
    middle = centre(char, code)
    phase, error = choose_phase(char, middle, args.phase0)
    print(f"eye_centre_s = {middle:.6e}")
    print(f"pi_code = {phase}")
    print(f"phase_error_ui = {error / UI:.4f}")
    for name, value in figures().items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
