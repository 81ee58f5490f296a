#!/usr/bin/env python3
# ==============================================================================
# tran.py  Sampled gain error and harmonics of the track bench
# ==============================================================================
import argparse
import os
import pathlib
import re
import sys

import numpy as np
from spicelib import RawRead

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
HOLD_DELAY        = 100e-9        # held value read this long after the switch opens
TRACK_MARGIN      = 2e-9          # tracking error read this long before it opens
STEP_SAMPLES      = 2             # conversions of the full-scale step ahead of the tone
CODES             = 1024
STATIC_GAIN_RANGE = (0.5, 1.2)    # the range units attenuate the held value by under 10 %


class BenchError(RuntimeError):
    """The run left nothing that can be judged."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def deck_parameters(deck, names):
    """Numeric .param values of the run's deck; every name must be present."""
    text = pathlib.Path(deck).read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{deck}: no numeric .param {name}")
        values[name] = float(match.group(1))
    return values


def read_waveforms(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        time = np.abs(np.real(raw.get_axis()))
        waves = {name: np.real(raw.get_wave(name)) for name in names}
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"{path}: unreadable raw file ({error})") from error
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time axis is empty or not increasing")
    for name, wave in waves.items():
        if wave.size != time.size or not np.all(np.isfinite(wave)):
            raise BenchError(f"{path}: trace {name} is garbled")
    return time, waves


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def falling_edges(time, signal, threshold):
    """Interpolated times at which signal falls through threshold."""
    above = signal >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def fit_tone(instants, values, frequency):
    """Least-squares sine of known frequency with offset; returns phasor, offset, residual."""
    phase = 2 * np.pi * frequency * np.asarray(instants)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    if len(values) <= basis.shape[1]:
        raise BenchError(f"{len(values)} samples cannot be fitted")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return complex(coefficients[0], coefficients[1]), coefficients[2], residual


def track_figures(time, waves, parameters):
    """Gain error (%), harmonics (mV rms), step settling (LSB) and top-plate excursion (V)."""
    enable = waves["v(en)"]
    held = waves["v(topp)"] - waves["v(topn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    if enable.max() - enable.min() < 0.5:
        raise BenchError("track enable never switches")
    threshold = 0.5 * (enable.max() + enable.min())
    edges = falling_edges(time, enable, threshold)
    edges = edges[edges + HOLD_DELAY <= time[-1]]

    expected = int(parameters["samples"]) + STEP_SAMPLES
    if edges.size != expected:
        raise BenchError(f"{edges.size} samples taken, {expected} expected")

    lsb = 2 * parameters["vref"] / CODES
    step_edge = edges[STEP_SAMPLES - 1] - TRACK_MARGIN
    tracking = np.interp(step_edge, time, held) - np.interp(step_edge, time, source)

    # The range units attenuate the held value by design, so every held sample
    # is divided by the static gain of the two step samples of the same run.
    # The gain error is then the tone's gain against the static gain, and the
    # harmonics are referred to the input.
    steps = edges[:STEP_SAMPLES]
    step_held = np.interp(steps + HOLD_DELAY, time, held)
    step_input = np.interp(steps, time, source)
    if abs(step_input[0] - step_input[-1]) < 0.5 * parameters["tone_vpp"]:
        raise BenchError("the step samples see no full-scale step")
    static_gain = (step_held[0] - step_held[-1]) / (step_input[0] - step_input[-1])
    if not STATIC_GAIN_RANGE[0] < static_gain < STATIC_GAIN_RANGE[1]:
        raise BenchError(f"static gain {static_gain:.4g} is outside {STATIC_GAIN_RANGE}")

    # The gain is the held phasor projected on the input's phasor at the same
    # instants, so an inverted tone reads -200 % and not 0 %.
    instants = edges[STEP_SAMPLES:]
    samples = np.interp(instants + HOLD_DELAY, time, held) / static_gain
    inputs = np.interp(instants, time, source)
    frequency = parameters["tone_frequency"]
    held_phasor, _, residual = fit_tone(instants, samples, frequency)
    input_phasor, _, _ = fit_tone(instants, inputs, frequency)
    ideal = parameters["tone_vpp"] / 2
    if abs(abs(input_phasor) / ideal - 1) > 0.01:
        raise BenchError(f"input tone is {abs(input_phasor):.4g} V, not {ideal:.4g} V")
    gain = (held_phasor * input_phasor.conjugate()).real / abs(input_phasor) ** 2

    # Excursion from the first sample on, because until then the plates are
    # still charging from an operating point that no conversion sees.
    running = time >= edges[0]
    plates = np.concatenate([waves["v(topp)"][running], waves["v(topn)"][running]])
    excursion = max(plates.max() - parameters["vdd"], -plates.min())
    return {
        "gain_error_pct": 100 * (gain - 1),
        "harm_mv": 1e3 * np.sqrt(np.mean(residual ** 2)),
        "settle_lsb": abs(tracking) / lsb,
        "static_gain": static_gain,
        "top_excursion_v": excursion,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description="track bench post-processing")
    parser.add_argument("--raw", type=pathlib.Path, default=folder / "track.raw")
    parser.add_argument("--deck", type=pathlib.Path, default=folder / "run.sp")
    arguments = parser.parse_args(argv)
    try:
        parameters = deck_parameters(arguments.deck, ("tone_frequency", "tone_vpp", "samples", "vref", "vdd"))
        time, waves = read_waveforms(arguments.raw, ("v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"))
        figures = track_figures(time, waves, parameters)
    except (BenchError, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
