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
TRACK_MARGIN      = 2e-9          # tracking error read this long before it opens
CODES             = 1024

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
    edges, static_gain, _, _, gain, residual = measure.held_tone(
        time, waves, parameters["samples"], parameters["tone_vpp"], parameters["tone_frequency"])

    lsb = 2 * parameters["vref"] / CODES
    step_edge = edges[measure.TRACK_STEPS - 1] - TRACK_MARGIN
    held = waves["v(topp)"] - waves["v(topn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    tracking = np.interp(step_edge, time, held) - np.interp(step_edge, time, source)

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
