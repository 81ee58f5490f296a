# ==============================================================================
# tran.py  Whole converter in ngspice runs side by side
# ==============================================================================
"""Command bench of the adc figures: runs side by side, one figure set."""

import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import conversion  # noqa: E402
import measure  # noqa: E402

ROOT = HERE.parents[1]

# Code centres from -90% to +90% of full scale, odd and even codes, split so
# that each run spans most of the range.
CODES = [51, 153, 256, 358, 460, 563, 665, 767, 870, 972]

# Each run shifts the threshold of the preamp's inp device, by +10 mV or
# -10 mV, through calibration and conversion alike. Without a real offset to
# trim, a miswired trim bus would still end at word 31 and convert as well as
# a good one.
# Two runs a corner: a run holds about 2.6 GB, mostly the per-instance models
# of the continuous kit models, so twelve runs of three corners side by side
# exceeded the machine's 24 GB and one was killed.
RUNS = [
    ([51, 256, 460, 665, 870],  0.010),
    ([153, 358, 563, 767, 972], -0.010),
]
MOST_CODES = 5

# The shifted device is found by its nets in the comparator at this instance,
# as an extraction renumbers it and may draw it as several fingers.
COMPARATOR = "xdut.xcmp"

PARENTS = ["build/logic/sar_ctrl.spice", "design/pamsac.spice"]

TOP_PLATES = ["v(xdut.topp)", "v(xdut.topn)"]
CPU_TIME   = re.compile(r"^Transient analysis time = (\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Input device of the comparator
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Ports and body lines of every subcircuit, continuations joined."""
    found, name = {}, None
    for line in measure.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def input_devices(cells, gate, drain):
    """Paths and widths of the comparator's nfets from gate to drain."""
    if "comparator" not in cells:
        raise measure.MeasureError("the netlist holds no comparator subcircuit")
    found = []

    def walk(cell, nets, path):
        for words in cells[cell][1]:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], [nets.get(node, ".".join(path + [node])) for node in nodes[:-1]]
            if model in cells:
                walk(model, dict(zip(cells[model][0], nodes)), path + [words[0]])
            elif model.startswith("sky130_fd_pr__nfet") and len(nodes) == 4:
                if nodes[1] == gate and drain in (nodes[0], nodes[2]):
                    width = re.search(r"(?:^|\s)w=([0-9.e+-]+)", " ".join(words))
                    found.append((".".join(path + [words[0], "m" + model]),
                                  float(width.group(1)) if width else 0.0))

    ports = cells["comparator"][0]
    walk("comparator", dict(zip(ports, ports)), [])
    return found


def offset_devices(text):
    """The @ paths of delvto on the preamp's inp device, each finger."""
    cells = subcircuits(text)
    plus = input_devices(cells, "inp", "xp")
    minus = input_devices(cells, "inn", "xn")
    if not plus:
        raise measure.MeasureError("the comparator has no nfet from inp to xp")
    widths = (sum(width for _, width in plus), sum(width for _, width in minus))
    if len(plus) != len(minus) or abs(widths[0] - widths[1]) > 0.01 * widths[1]:
        raise measure.MeasureError(
            f"the inp device has {len(plus)} fingers of {widths[0]:g} um in all, the inn device "
            f"{len(minus)} of {widths[1]:g} um")
    return [f"@m.{COMPARATOR}.{path}[delvto]" for path, _ in plus]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def deck_text(codes, header, netlist, offset, devices):
    stimulus = (HERE / "tran.spi").read_text().splitlines()
    if "set num_threads=1" not in stimulus:
        raise measure.MeasureError("tran.spi has no control block to shift the offset in")
    at = stimulus.index("set num_threads=1") + 1
    stimulus[at:at] = [line for device in devices
                       for line in (f"let shifted = {device} + {offset}", f"alter {device} = $&shifted")]
    if ".include tran.meas" not in stimulus:
        raise measure.MeasureError("tran.spi does not include tran.meas")
    at = stimulus.index(".include tran.meas")
    stimulus[at:at + 1] = (HERE / "tran.meas").read_text().splitlines()
    lines = [f"* PAMSAC whole converter, codes {' '.join(map(str, codes))}",
             f".include {header}", f".include {netlist}"]
    for parent in PARENTS:
        path = ROOT / parent
        if not path.is_file():
            raise measure.MeasureError(f"{parent} is missing; run make logic first")
        lines.append(f".include {path}")
    if not 1 <= len(codes) <= MOST_CODES:
        raise measure.MeasureError(f"a run takes 1 to {MOST_CODES} codes, not {len(codes)}")
    held = list(codes) + [codes[-1]] * (MOST_CODES - len(codes))
    lines += [f".param code{index} = {code}" for index, code in enumerate(held)]
    lines.append(f".param conversions = {len(codes)}")
    return "\n".join(lines + stimulus[1:]) + "\n"


def simulate(run_dir, header, netlist):
    """Starts every run, waits for all, and returns their folders."""
    devices = offset_devices(pathlib.Path(netlist).read_text())
    return measure.run_side_by_side(
        (pathlib.Path(run_dir) / f"run{index}", deck_text(codes, header, netlist, offset, devices))
        for index, (codes, offset) in enumerate(RUNS))


# ------------------------------------------------------------------------------
# Figures of all runs
# ------------------------------------------------------------------------------
def top_excursion(traces, vdd):
    """How far either top plate leaves the rails, negative while inside them."""
    return max(max(float(np.max(traces[name])) - vdd, -float(np.min(traces[name])))
               for name in TOP_PLATES)


def cpu_minutes(text):
    """CPU time of a run's transient, from its rusage line."""
    found = CPU_TIME.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the run log holds {len(found)} transient times, not one")
    return float(found[0]) / 60


def combine(results, vref):
    """One figure set from the figures, codes and inputs of every run."""
    figures = [result[0] for result in results]
    codes = np.concatenate([result[1] for result in results])
    inputs = np.concatenate([result[2] for result in results])
    gain, dc_error, residual = conversion.fit_gain(codes, inputs)
    trims = [figure["trim_code"] for figure in figures]
    start = np.cumsum([0] + [result[1].size for result in results])
    offsets = [float(np.mean(residual[first:last])) for first, last in zip(start[:-1], start[1:])]
    return {
        "cal_time_us":   max(figure["cal_time_us"] for figure in figures),
        "dc_error_lsb":  dc_error,
        "early_codes":   sum(figure["early_codes"] for figure in figures),
        "idd_ua":        float(np.mean([figure["idd_ua"] for figure in figures])),
        "iref_ua":       float(np.mean([figure["iref_ua"] for figure in figures])),
        "trim_code":     max(trims, key=lambda word: abs(word - 31.5)),
        "trim_spread":   max(trims) - min(trims),
        "offset_lsb":    max(offsets, key=abs),
        "gain":          gain,
        "range_v":       vref * 511 / 512 / gain,
        "conversions":   int(codes.size),
    }, codes, inputs


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    try:
        folders = simulate(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        results, excursions, minutes = [], [], []
        for folder in folders:
            time, traces = measure.read_raw(str(folder / "adc.raw"), conversion.TRACES + TOP_PLATES)
            results.append(conversion.convert_records(time, traces, vdd, vref))
            excursions.append(top_excursion(traces, vdd))
            minutes.append(cpu_minutes((folder / "run.log").read_text(errors="replace")))
        figures, codes, inputs = combine(results, vref)
        figures["top_excursion_v"] = max(excursions)
        figures["run_cpu_min"] = max(minutes)
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        return 1
    for folder, result, (_, offset) in zip(folders, results, RUNS):
        print(f"# {folder.name}: inp shifted {1e3 * offset:+.0f} mV, trim word {result[0]['trim_code']:.0f}")
    for code, x in sorted(zip(codes, inputs), key=lambda pair: pair[1]):
        print(f"# input {x:9.2f} LSB  code {code:4d}")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
