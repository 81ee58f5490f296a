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

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TRACK_MARGIN      = 2e-9          # tracking error read this long before it opens
CODES             = 1024

# break-before-make times that the deck prints in seconds
TIMES = ["sample_off", "range_start", "range_off", "drive_start", "gate_margin", "drive_margin",
         "release_off", "range_close", "release_margin"]

# switch instances of the deck, with the nets on their ports
SWITCHES = {"xswp": {"in": "inp", "out": "topp", "en": "en", "vdd": "vdd", "vss": "0"},
            "xswn": {"in": "inn", "out": "topn", "en": "en", "vdd": "vdd", "vss": "0"}}
SWITCH_CELL = "sample_switch"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist."""
    cells, name = {}, None
    for line in measure.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def transistors(cells, cell, path, nets):
    """Every MOS device below one instance: name, kind and its drain, gate, source and body traces.

    A net is named as ngspice saves it, v(path.node) inside and v(net) on a
    port; the ground net 0 is None. Capacitors and wire loads carry no
    junction or gate and are passed over.
    """
    if cell not in cells:
        raise measure.MeasureError(f"subcircuit {cell} not in the netlist")
    ports, body = cells[cell]
    found = []

    def trace(node):
        net = nets[node] if node in nets else f"{path}.{node}"
        return None if net == "0" else f"v({net})"

    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in cells:
            inner = dict(zip(cells[model][0], [nets.get(node, f"{path}.{node}") for node in nodes]))
            if len(inner) != len(cells[model][0]):
                raise measure.MeasureError(f"{path}.{words[0]}: port count differs from {model}")
            found += transistors(cells, model, f"{path}.{words[0]}", inner)
        elif "fet" in model:
            if len(nodes) != 4:
                raise measure.MeasureError(f"{path}.{words[0]}: a MOS device needs four nodes")
            kind = "p" if "pfet" in model else "n"
            found.append((f"{path}.{words[0]}", kind, [trace(node) for node in nodes]))
        elif "cap_mim" not in model:
            raise measure.MeasureError(f"{path}.{words[0]}: unknown device {model}")
    return found


def device_voltages(devices, waves, vdd):
    """Largest |Vgs|, |Vgd| or |Vds| less vdd, and the largest junction forward bias (V)."""
    stress, junction = -np.inf, -np.inf
    for name, kind, nodes in devices:
        try:
            drain, gate, source, body = np.broadcast_arrays(*(0.0 if node is None else waves[node]
                                                              for node in nodes))
        except KeyError as error:
            raise measure.MeasureError(f"{name}: trace {error} not saved") from error
        across = np.maximum.reduce([np.abs(gate - source), np.abs(gate - drain), np.abs(drain - source)])
        stress = max(stress, np.max(across) - vdd)
        forward = (body - np.minimum(drain, source)) if kind == "n" else (np.maximum(drain, source) - body)
        junction = max(junction, np.max(forward))
    if not devices:
        raise measure.MeasureError("no MOS device found in the switches")
    return {"stress_v": stress, "junction_v": junction}


def switch_traces(devices):
    """Traces that the device voltages need."""
    return sorted({node for _, _, nodes in devices for node in nodes if node is not None})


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
    parser.add_argument("--cells", type=pathlib.Path, default=folder / "cells.spice")
    arguments = parser.parse_args(argv)
    try:
        parameters = measure.deck_parameters(arguments.deck, ("tone_frequency", "tone_vpp", "samples", "vref", "vdd"))
        cells = subcircuits(arguments.cells.read_text())
        devices = [device for name, nets in SWITCHES.items()
                   for device in transistors(cells, SWITCH_CELL, name, nets)]
        names = ["v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"]
        time, waves = measure.read_raw(arguments.raw, sorted(set(names + switch_traces(devices))))
        figures = timing_figures(measure.read_log(arguments.log))
        figures.update(track_figures(time, waves, parameters))
        figures.update(device_voltages(devices, waves, parameters["vdd"]))
    except (measure.MeasureError, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
