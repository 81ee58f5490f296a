# ==============================================================================
# figures.py  Datasheet plots from a sign-off run
# ==============================================================================
"""Draw the datasheet's PNGs from a sign-off run's spec folder and the comparator layout."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import PathPatch  # noqa: E402
from matplotlib.path import Path  # noqa: E402

import tables  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import measure  # noqa: E402

DOC = ROOT / "doc"
LINE = re.compile(r"^# input\s+(-?[\d.]+) LSB\s+code\s+(\d+)$")
DPI = 100
OFFSET_LIMIT = 1.5

# ------------------------------------------------------------------------------
# Layout drawing
# ------------------------------------------------------------------------------
# klayout.db lives in the EDA interpreter and matplotlib in the project's
# environment, so the EDA interpreter only hands over each layer's polygons.
POLYGON_DUMP = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dump = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    region = db.Region(top.begin_shapes_rec(index)).merged()
    dump[f"{info.layer}/{info.datatype}"] = [
        [[[point.x * layout.dbu, point.y * layout.dbu] for point in polygon.each_point_hull()]]
        + [[[point.x * layout.dbu, point.y * layout.dbu] for point in polygon.each_point_hole(hole)]
           for hole in range(polygon.holes())]
        for polygon in region.each()]
json.dump(dump, sys.stdout)
"""

# layer, colour, opacity, bottom up
LAYER_STYLE = (
    ("64/20", "#d8d0a0", 0.5),    # nwell
    ("65/20", "#2e9e3e", 0.7),    # diff
    ("65/44", "#6b8e23", 0.7),    # tap
    ("66/20", "#d0302a", 0.7),    # poly
    ("67/20", "#7a4fb0", 0.45),   # li
    ("68/20", "#2f6fd0", 0.4),    # met1
    ("69/20", "#d08a20", 0.45),   # met2
)


# ------------------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------------------
def conversions(spec, corner):
    log = spec / "adc" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"no converter log {log}")
    pairs = [LINE.match(line) for line in log.read_text().splitlines()]
    pairs = [(float(m.group(1)), int(m.group(2))) for m in pairs if m]
    if len(pairs) != 10:
        raise SystemExit(f"{log}: expected ten conversions, found {len(pairs)}")
    x, codes = map(np.array, zip(*pairs))
    gain = np.dot(x, codes - 511.5) / np.dot(x, x)
    return x, codes - (511.5 + gain * x)


def sampled(spec, row):
    """A sampled row's values grouped by condition, from the run's values.csv."""
    try:
        _, corners = tables.configuration(ROOT / "signoff/pamsac.toml")
        values = tables.read_values(spec / "values.csv")
        grouped = tables.by_condition(values.get(row, []), corners)
    except tables.TableError as error:
        raise SystemExit(f"figures.py: {error}") from None
    if not grouped:
        raise SystemExit(f"{spec / 'values.csv'} has no row {row}")
    return grouped


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def dc_error(spec, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    for corner, marker in (("tt", "o"), ("ss", "s"), ("ff", "^")):
        x, error = conversions(spec, corner)
        axis.plot(x, error, marker=marker, label=corner)
    axis.axhline(2, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (LSB)")
    axis.set_ylabel("code error after gain fit (LSB)")
    axis.set_title("DC error, whole converter, transistors")
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def offset_trim(spec, output):
    before = sampled(spec, "offset_pretrim")
    after = sampled(spec, "offset_calibrated")
    conditions = sorted(set(before) | set(after), key=lambda key: key.temp)
    labels = [f"{key.temp:g} C" for key in conditions]
    every = np.concatenate([np.array(group[key]) for group in (before, after) for key in group])
    bins = np.arange(np.floor(min(every.min(), -OFFSET_LIMIT) * 4) / 4 - 0.25,
                     np.ceil(max(every.max(), OFFSET_LIMIT) * 4) / 4 + 0.5, 0.25)

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    axis.hist([before.get(key, []) for key in conditions], bins=bins, stacked=True, alpha=0.6,
              color=plt.cm.Blues(np.linspace(0.35, 0.75, len(conditions))),
              label=[f"before trim, {label}" for label in labels])
    axis.hist([after.get(key, []) for key in conditions], bins=bins, stacked=True, alpha=0.9,
              color=plt.cm.Oranges(np.linspace(0.35, 0.75, len(conditions))),
              label=[f"after trim, {label}" for label in labels])
    for edge in (-OFFSET_LIMIT, OFFSET_LIMIT):
        axis.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    axis.text(OFFSET_LIMIT, axis.get_ylim()[1] * 0.97, " specification", fontsize=7, va="top")
    counts = sorted({len(group[key]) for group in (before, after) for key in group})
    corner = conditions[0]
    axis.set_xlabel("comparator offset (LSB)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset, {corner.corner} {corner.vdd:g} V, "
                   f"{' or '.join(str(count) for count in counts)} samples a temperature, transistors",
                   fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def comparator_layout(gds, output):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if not gds.is_file():
        raise SystemExit(f"no layout {gds}, run make layout")
    result = subprocess.run([python, "-c", POLYGON_DUMP, str(gds)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{python} could not read {gds}:\n{result.stderr}")
    layers = json.loads(result.stdout)
    missing = [layer for layer, _, _ in LAYER_STYLE if layer not in layers]
    if missing:
        raise SystemExit(f"{gds}: no shapes on {', '.join(missing)}")

    # a quarter turn clockwise, so the cell's bottom row sits on the left
    def turned(ring):
        return [(y, -x) for x, y in ring]

    figure, axis = plt.subplots(figsize=(9.0, 3.0), dpi=DPI)
    for layer, colour, opacity in LAYER_STYLE:
        for polygon in layers[layer]:
            rings = [turned(ring) for ring in polygon]
            vertices = [point for ring in rings for point in ring + ring[:1]]
            codes = [code for ring in rings
                     for code in [Path.MOVETO] + [Path.LINETO] * (len(ring) - 1) + [Path.CLOSEPOLY]]
            axis.add_patch(PathPatch(Path(vertices, codes), facecolor=colour, edgecolor="none", alpha=opacity))
    axis.autoscale_view()
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_yticks([])
    axis.set_title("Comparator and trim array, a quarter turn clockwise: p drivers, trim array with n drivers, "
                   "preamplifier, latch n and p rows from the left", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def worst_model_run(spec, folder_glob="ss_temp_85_sample_*"):
    """Run folder and figures of the model sample with the lowest ENOB."""
    runs = []
    for folder in sorted((spec / "model").glob(folder_glob)):
        stored = folder / "model.json"
        if stored.is_file():
            runs.append((json.loads(stored.read_text())["figures"]["enob_bits"], folder))
    if not runs:
        raise SystemExit(f"{spec / 'model'} holds no model run {folder_glob}")
    enob, folder = min(runs)
    return folder, json.loads((folder / "model.json").read_text())["figures"], len(runs)


def model_linearity(spec, output):
    folder, figures, count = worst_model_run(spec)
    stored = np.load(folder / "model_records.npz")
    codes = np.arange(1, 1 + stored["dnl"].size)
    figure, (transfer, upper, lower) = plt.subplots(3, 1, figsize=(5.5, 6.0), dpi=DPI)
    transfer.plot(stored["ramp_inputs"], stored["ramp_codes"], linewidth=0.8)
    transfer.set_xlabel("differential input (V)")
    transfer.set_ylabel("code")
    upper.plot(codes, stored["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, stored["inl"], linewidth=0.6, color="tab:orange")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    transfer.set_title(f"Noise-free ramp, lowest-ENOB of {count} samples ({folder.name}), model", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def model_spectrum(spec, output):
    folder, figures, count = worst_model_run(spec)
    codes = np.load(folder / "model_records.npz")["tone_codes"].astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(power.size) / codes.size * 1e3
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    axis.plot(frequency, power_db, linewidth=0.5)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz) at 1 MS/s")
    axis.set_ylabel("power against the tone (dB)")
    axis.set_title(f"1.80 Vpp, bin 2039 of 4096, {folder.name}\n"
                   f"SINAD {figures['sinad_db']:.1f} dB, ENOB {figures['enob_bits']:.2f} bit, model", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# plots drawn from the run's spec folder
FIRST_TRACES = ("v(cal_done)", "v(xdut.sample)", "v(srcp)", "v(xdut.topp)", "v(xdut.xsamplep.gate)",
                "v(xdut.xsamplep.xboost_top)", "v(xdut.xsamplep.xboost_bottom)")


def first_conversion(spec, output, before=0.4e-6, after=1.2e-6):
    """Booster nodes of side P around CAL_DONE, whole converter at tt."""
    raw = spec / "adc" / "tt" / "run0" / "adc.raw"
    try:
        time, traces = measure.read_raw(raw, list(FIRST_TRACES))
    except measure.MeasureError as error:
        raise SystemExit(f"figures.py: {error}") from None
    level = 0.5 * float(np.max(traces["v(cal_done)"]))
    rises = measure.crossings(time, traces["v(cal_done)"], level)
    if rises.size != 1:
        raise SystemExit(f"{raw}: expected one rise of cal_done, found {rises.size}")
    start = rises[0]
    shown = (time > start - before) & (time < start + after)
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6.5, 4.6), dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 3]})
    micro = 1e6 * (time[shown] - start)
    for name, label in (("v(cal_done)", "CAL_DONE"), ("v(xdut.sample)", "sample")):
        logic.plot(micro, traces[name][shown], linewidth=0.9, label=label)
    for name, label in (("v(xdut.xsamplep.gate)", "boosted gate"),
                        ("v(xdut.xsamplep.xboost_top)", "booster top"),
                        ("v(xdut.xsamplep.xboost_bottom)", "booster bottom"),
                        ("v(srcp)", "input P"), ("v(xdut.topp)", "top plate P")):
        analog.plot(micro, traces[name][shown], linewidth=0.9, label=label)
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center left")
    logic.set_title("First conversion after calibration, whole converter, tt, run0")
    analog.set_xlabel("time from CAL_DONE (us)")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=3, loc="upper center")
    analog.set_ylim(-0.2, 2.9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


RUN_PLOTS = (
    ("first_conversion.png", first_conversion),
    ("dc_error.png",        dc_error),
    ("offset_trim.png",     offset_trim),
    ("model_linearity.png", model_linearity),
    ("model_spectrum.png",  model_spectrum),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", type=pathlib.Path, default=ROOT / "build/signoff/pamsac/spec",
                        help="spec folder of a sign-off run of signoff/pamsac.toml")
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build/layout/comparator.gds")
    arguments = parser.parse_args()

    for name, plot in RUN_PLOTS:
        plot(arguments.spec, DOC / name)
    comparator_layout(arguments.gds, DOC / "comparator_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
