#!/usr/bin/env python3
# ==============================================================================
# pieces.py  Long track record in four runs side by side
# ==============================================================================
"""Command bench of the track figures: the 228-sample record of tran.spi in pieces."""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import decks  # noqa: E402
import measure  # noqa: E402
import tran  # noqa: E402

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
# Piece k takes tone samples 57k to 57k+56 of the record. Its tone starts
# late by the delay that gives its third tone sample the phase of sample 57k,
# so the first two, taken while its tone starts, are dropped. A sample's
# tracking error is gone within its three track cycles (time constant about
# 8 ns), so a piece's samples hold what the same samples of one run hold.
DECK      = HERE / "tran.spi"
MEASURES  = HERE / "tran.meas"
PIECES    = 4
LEAD      = 2                     # tone samples dropped at the start of a piece
TRACES    = ["v(en)", "v(topp)", "v(topn)", "v(srcp)", "v(srcn)"]


class PieceError(Exception):
    pass


def record():
    """Tone samples of the whole record, tone frequency and Vpp, conversion cycles."""
    lines = DECK.read_text().splitlines()
    values = {name: float(decks.parameter(lines, name))
              for name in ("samples", "tone_frequency", "tone_vpp", "conversion_cycles")}
    if values["samples"] % PIECES:
        raise PieceError(f"{values['samples']:g} samples do not split into {PIECES} pieces")
    return values


def delay(piece, per_piece, conversion, frequency):
    """Tone delay of a piece: its sample LEAD has the phase of sample piece*per_piece."""
    return (-(piece * per_piece - LEAD) * conversion) % (1 / frequency)


def piece_deck(header, netlist, tone_delay, samples):
    """The track deck and its measures on one piece's record, with the corner's
    header and cells, probes named as the simulated cells name their nets."""
    lines = DECK.read_text().splitlines()[1:]
    lines = decks.set_parameter(lines, "samples", samples)
    lines = decks.set_parameter(lines, "tone_delay", repr(tone_delay))
    include = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".include", "tran.meas"]]
    if len(include) != 1:
        raise PieceError("the track deck includes tran.meas other than once")
    lines[include[0]:include[0] + 1] = MEASURES.read_text().splitlines()
    lines = measure.simulated_names(lines, netlist)
    return "\n".join(["* PAMSAC track bench, one piece of the long record", f".include {header}",
                      f".include {netlist}", *lines]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(folder, header, netlist, values, conversion):
    """Every piece's deck, run side by side; the pieces' folders."""
    per_piece = int(values["samples"]) // PIECES
    return measure.run_side_by_side(
        (folder / f"piece{piece}",
         piece_deck(header, netlist, delay(piece, per_piece, conversion, values["tone_frequency"]),
                    per_piece + LEAD))
        for piece in range(PIECES))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(folders, values, conversion, vref, vdd, cells):
    """The track bench's figures over the pieces: the tone fitted on all their
    samples, the worst step, excursion and device voltages of any piece, and
    the first piece's switch timing."""
    per_piece = int(values["samples"]) // PIECES
    devices = measure.switch_devices(cells)
    names = sorted(set(TRACES + measure.switch_traces(devices)))
    parameters = {"vref": vref, "vdd": vdd}
    instants, held, source, worst = [], [], [], {}
    for piece, where in enumerate(folders):
        time, waves = measure.read_raw(where / "track.raw", names)
        edges, static_gain, times, held_values, inputs = measure.held_samples(time, waves, per_piece + LEAD,
                                                                    values["tone_vpp"])
        instants.append(times[LEAD:] + (piece * per_piece - LEAD) * conversion)
        held.append(held_values[LEAD:])
        source.append(inputs[LEAD:])
        own = tran.step_figures(time, waves, edges, static_gain, parameters)
        own.update(measure.device_voltages(devices, waves, vdd))
        for name, value in own.items():
            worst[name] = max(worst.get(name, -np.inf), value)
    instants, held, source = (np.concatenate(part) for part in (instants, held, source))
    if instants.size != int(values["samples"]) or np.any(np.diff(instants) <= 0):
        raise PieceError("the pieces' tone samples do not make the record")
    _, gain, residual = measure.tone_gain(instants, held, source, values["tone_vpp"], values["tone_frequency"])
    result = tran.timing_figures(measure.read_log(folders[0] / "run.log"))
    result.update(tran.tone_figures(gain, residual))
    result.update(worst)
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        values = record()
        conversion = values["conversion_cycles"] / measure.corner_value("fclk")
        folders = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], values,
                           conversion)
        cells = measure.subcircuits(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        found = figures(folders, values, conversion, measure.corner_value("vref"),
                        measure.corner_value("vdd"), cells)
    except (PieceError, measure.MeasureError, decks.DeckError, OSError, ValueError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
