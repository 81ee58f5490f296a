#!/usr/bin/env python3
# ==============================================================================
# tran.py  Sampled error and switch timing of the track bench
# ==============================================================================
import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
HOLD_DELAY        = 100e-9        # held value read this long after the switch opens
TRACK_MARGIN      = 2e-9          # tracking error read this long before it opens
STEP_SAMPLES      = 2             # conversions of the full-scale step ahead of the tone
CODES             = 1024
STATIC_GAIN_RANGE = (0.5, 1.2)    # the range units attenuate the held value by under 10 %

# break-before-make times that the deck prints in seconds
TIMES = ["sample_off", "range_start", "range_off", "drive_start", "gate_margin", "drive_margin",
         "release_off", "range_close", "release_margin"]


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
            raise measure.MeasureError(f"{deck}: no numeric .param {name}")
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def timing_figures(text):
    """Break-before-make times of the first sample and the next track start, in ns."""
    printed = measure.log_figures(text, TIMES)
    return {f"{name}_ns": 1e9 * printed[name] for name in TIMES}


def track_figures(time, waves, parameters):
    """Gain error (%), harmonics (mV rms), step settling (LSB) and top-plate excursion (V)."""
    enable = waves["v(en)"]
    held = waves["v(topp)"] - waves["v(topn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    if enable.max() - enable.min() < 0.5:
        raise measure.MeasureError("track enable never switches")
    threshold = 0.5 * (enable.max() + enable.min())
    edges = measure.crossings(time, enable, threshold, rising=False)
    edges = edges[edges + HOLD_DELAY <= time[-1]]

    expected = int(parameters["samples"]) + STEP_SAMPLES
    if edges.size != expected:
        raise measure.MeasureError(f"{edges.size} samples taken, {expected} expected")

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
        raise measure.MeasureError("the step samples see no full-scale step")
    static_gain = (step_held[0] - step_held[-1]) / (step_input[0] - step_input[-1])
    if not STATIC_GAIN_RANGE[0] < static_gain < STATIC_GAIN_RANGE[1]:
        raise measure.MeasureError(f"static gain {static_gain:.4g} is outside {STATIC_GAIN_RANGE}")

    # The gain is the held phasor projected on the input's phasor at the same
    # instants, so an inverted tone reads -200 % and not 0 %.
    instants = edges[STEP_SAMPLES:]
    samples = np.interp(instants + HOLD_DELAY, time, held) / static_gain
    inputs = np.interp(instants, time, source)
    frequency = parameters["tone_frequency"]
    held_phasor, _, residual = measure.fit_sine(instants, samples, frequency)
    input_phasor, _, _ = measure.fit_sine(instants, inputs, frequency)
    ideal = parameters["tone_vpp"] / 2
    if abs(abs(input_phasor) / ideal - 1) > 0.01:
        raise measure.MeasureError(f"input tone is {abs(input_phasor):.4g} V, not {ideal:.4g} V")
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
    parser.add_argument("--log", type=pathlib.Path, default=folder / "run.log")
    arguments = parser.parse_args(argv)
    try:
        parameters = deck_parameters(arguments.deck, ("tone_frequency", "tone_vpp", "samples", "vref", "vdd"))
        time, waves = measure.read_raw(arguments.raw, ["v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"])
        figures = timing_figures(measure.read_log(arguments.log))
        figures.update(track_figures(time, waves, parameters))
    except (measure.MeasureError, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
