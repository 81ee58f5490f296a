#!/usr/bin/env python3
# ==============================================================================
# tran.py  Sampled error and device voltages of the switch bench
# ==============================================================================
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

TRACES = ["v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"]


def switch_figures(time, waves, parameters, fclk):
    """Harmonics (mV rms), gain error (%) and static gain, as the track bench reads them."""
    conversion = parameters["conversion_cycles"] / fclk
    frequency = parameters["tone_cycles"] / (parameters["samples"] * conversion)
    _, static_gain, _, _, gain, residual = measure.held_tone(
        time, waves, parameters["samples"], parameters["tone_vpp"], frequency)
    return {
        "harm_mv": 1e3 * np.sqrt(np.mean(residual ** 2)),
        "gain_error_pct": 100 * (gain - 1),
        "static_gain": static_gain,
    }


def main(argv=None):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description="switch bench post-processing")
    parser.add_argument("--raw", type=pathlib.Path, default=folder / "switch.raw")
    parser.add_argument("--deck", type=pathlib.Path, default=folder / "run.sp")
    parser.add_argument("--cells", type=pathlib.Path, default=folder / "cells.spice")
    arguments = parser.parse_args(argv)
    try:
        parameters = measure.deck_parameters(arguments.deck,
                                             ("tone_cycles", "samples", "tone_vpp", "conversion_cycles", "vdd"))
        cells = measure.subcircuits(arguments.cells.read_text())
        devices = measure.switch_devices(cells)
        time, waves = measure.read_raw(arguments.raw, sorted(set(TRACES + measure.switch_traces(devices))))
        figures = switch_figures(time, waves, parameters, measure.corner_value("fclk"))
        figures.update(measure.device_voltages(devices, waves, parameters["vdd"]))
    except (measure.MeasureError, OSError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
