#!/usr/bin/env python3
# ==============================================================================
# tran.py  Sampled error and switch timing of the track bench
# ==============================================================================
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from measure import SWITCH_CELL, SWITCHES, device_voltages, subcircuits, switch_traces, transistors  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TRACK_MARGIN      = 2e-9          # tracking error read this long before it opens
CODES             = 1024

# break-before-make times that the deck prints in seconds
TIMES = ["sample_off", "range_start", "range_off", "drive_start", "gate_margin", "drive_margin",
         "release_off", "range_close", "release_margin"]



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
    figures = tone_figures(gain, residual)
    figures.update(step_figures(time, waves, edges, static_gain, parameters))
    return figures


def tone_figures(gain, residual):
    """Gain error (%) and harmonics (mV rms) of a fitted held tone."""
    return {"gain_error_pct": 100 * (gain - 1), "harm_mv": 1e3 * np.sqrt(np.mean(residual ** 2))}


def step_figures(time, waves, edges, static_gain, parameters):
    """Step settling (LSB), static gain and top-plate excursion (V) of a track run."""
    held = waves["v(topp)"] - waves["v(topn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    lsb = 2 * parameters["vref"] / CODES
    step_edge = edges[measure.TRACK_STEPS - 1] - TRACK_MARGIN
    tracking = np.interp(step_edge, time, held) - np.interp(step_edge, time, source)

    # Excursion from the first sample on, because until then the plates are
    # still charging from an operating point that no conversion sees.
    running = time >= edges[0]
    plates = np.concatenate([waves["v(topp)"][running], waves["v(topn)"][running]])
    return {
        "settle_lsb": abs(tracking) / lsb,
        "static_gain": static_gain,
        "top_excursion_v": max(plates.max() - parameters["vdd"], -plates.min()),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description="track bench post-processing")
    parser.add_argument("--edges", action="store_true",
                        help="the edges bench's short record: device voltages and timing only")
    parser.add_argument("--raw", type=pathlib.Path)
    parser.add_argument("--deck", type=pathlib.Path, default=folder / "run.sp")
    parser.add_argument("--log", type=pathlib.Path, default=folder / "run.log")
    parser.add_argument("--cells", type=pathlib.Path, default=folder / "cells.spice")
    arguments = parser.parse_args(argv)
    raw = arguments.raw or folder / ("edges.raw" if arguments.edges else "track.raw")
    try:
        parameters = measure.deck_parameters(arguments.deck, ("tone_frequency", "tone_vpp", "samples", "vref", "vdd"))
        cells = subcircuits(arguments.cells.read_text())
        devices = measure.switch_devices(cells)
        names = ["v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"]
        time, waves = measure.read_raw(raw, sorted(set(names + switch_traces(devices))))
        figures = timing_figures(measure.read_log(arguments.log))
        if not arguments.edges:
            figures.update(track_figures(time, waves, parameters))
        figures.update(device_voltages(devices, waves, parameters["vdd"]))
    except (measure.MeasureError, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
