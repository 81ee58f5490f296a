# ==============================================================================
# figures.py  Datasheet plots from a sign-off run
# ==============================================================================
"""Draws doc/dc_error.png and doc/offset_trim.png from build/signoff/pamsac/spec."""

import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "build/signoff/pamsac/spec"
LINE = re.compile(r"^# input\s+(-?[\d.]+) LSB\s+code\s+(\d+)$")


def conversions(corner):
    log = SPEC / "adc" / corner / "command.log"
    pairs = [LINE.match(line) for line in log.read_text().splitlines()]
    pairs = [(float(m.group(1)), int(m.group(2))) for m in pairs if m]
    if len(pairs) != 10:
        raise SystemExit(f"{log}: expected ten conversions, found {len(pairs)}")
    x, codes = map(np.array, zip(*pairs))
    gain = np.dot(x, codes - 511.5) / np.dot(x, x)
    return x, codes - (511.5 + gain * x)


def offsets(row):
    with open(SPEC / "values.csv") as table:
        values = [float(entry["value"]) for entry in csv.DictReader(table) if entry["row"] == row]
    if not values:
        raise SystemExit(f"values.csv has no row {row}")
    return np.array(values)


def main():
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner, marker in (("tt", "o"), ("ss", "s"), ("ff", "^")):
        x, error = conversions(corner)
        axis.plot(x, error, marker=marker, label=corner)
    axis.axhline(2, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (LSB)")
    axis.set_ylabel("code error after gain fit (LSB)")
    axis.set_title("DC error, whole converter, schematic")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dc_error.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    bins = np.arange(-5, 7.5, 0.25)
    axis.hist(offsets("offset_pretrim"), bins=bins, alpha=0.6, label="before trim")
    axis.hist(offsets("offset_calibrated"), bins=bins, alpha=0.8, label="after trim")
    axis.set_xlabel("comparator offset (LSB)")
    axis.set_ylabel("samples")
    axis.set_title("Offset, ss 1.62 V, -40 and 85 C, 20 samples each, schematic")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/offset_trim.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
