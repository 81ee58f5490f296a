#!/usr/bin/env python3
# ==============================================================================
# area.py  Block areas, drawn and estimated, as an rst table
# ==============================================================================
"""Print the datasheet's area table: drawn blocks from sign-off, kit cells estimated."""

import argparse
import collections
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import measure  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_CELL = "sky130_fd_sc_hd__"

# ------------------------------------------------------------------------------
# Drawn blocks of design/pamsac.spice, each with its own sign-off
# ------------------------------------------------------------------------------
DRAWN_BLOCKS = (
    ("comparator",    "comparator with trim array"),
    ("cap_dac",       "DAC array sides"),
    ("dac_driver",    "DAC driver sides"),
    ("sample_switch", "sample switches with boosters"),
    ("cal_switch",    "calibration switches"),
    ("range_switch",  "range switches"),
)


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def subcircuits(folder):
    """Instances of every subcircuit of the folder's SPICE files, as (model, parameters)."""
    found = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for line in measure.logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                found[name] = []
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                model = [word for word in words if "=" not in word][-1]
                found[name].append((model, parameters))
    return found


def flatten(name, circuits):
    """Leaf devices and kit cells under one subcircuit."""
    if name not in circuits:
        raise AreaError(f"no subcircuit {name} in design/")
    leaves = []
    for model, parameters in circuits[name]:
        if model.startswith(("sky130_fd_pr__", KIT_CELL)):
            leaves.append((model, parameters))
        else:
            leaves.extend(flatten(model, circuits))
    return leaves


def top_instances(circuits):
    return collections.Counter(model for model, _ in circuits["pamsac"])


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def cell_sizes(path):
    if not path.is_file():
        raise AreaError(f"no kit LEF {path}")
    sizes = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            sizes[name] = float(words[1]) * float(words[3])
    return sizes


def cell_area(cells, sizes):
    missing = sorted(set(cells) - set(sizes))
    if missing:
        raise AreaError(f"not in the kit LEF: {', '.join(missing)}")
    return sum(sizes[cell] for cell in cells)


def logic_cells(verilog):
    if not verilog.is_file():
        raise AreaError(f"no gate netlist {verilog}, run make logic")
    return re.findall(rf"^\s*({KIT_CELL}\w+)\s+\S+\s*\(", verilog.read_text(), re.M)


# ------------------------------------------------------------------------------
# Sign-off and flow figures
# ------------------------------------------------------------------------------
def drawn_figures(report, block):
    """Area and device count of a drawn block from its sign-off report."""
    if not report.is_file():
        raise AreaError(f"no sign-off report {report}")
    figures = json.loads(report.read_text()).get("figures", {})
    key = f"{block}.area_um2"
    if key not in figures:
        raise AreaError(f"{report}: no figure {key}")
    return float(figures[key])


def flow_areas(work):
    """Die, core and cell areas of the placed and routed controller, or None without a flow run."""
    path = work / "logs/sky130hd/sar_ctrl/base/6_report.json"
    if not path.is_file():
        return None
    metrics = json.loads(path.read_text())
    keys = {
        "die":       "finish__design__die__area",
        "core":      "finish__design__core__area",
        "cells":     "finish__design__instance__area__stdcell",
        "instances": "finish__design__instance__count__stdcell",
    }
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise AreaError(f"{path}: missing {', '.join(missing)}")
    return {name: float(metrics[key]) for name, key in keys.items()}


def configured_utilisation():
    match = re.search(r"^export\s+CORE_UTILIZATION\s*=\s*(\d+)", (ROOT / "flow/config.mk").read_text(), re.M)
    if match is None:
        raise AreaError("flow/config.mk sets no CORE_UTILIZATION")
    return int(match.group(1)) / 100


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def rows(build):
    work = build / "flow"
    verilog = build / "logic/sar_ctrl.v"
    circuits = subcircuits(ROOT / "design")
    counts = top_instances(circuits)
    sizes = cell_sizes(CELL_LEF)
    table, notes = [], []

    # drawn blocks
    for block, label in DRAWN_BLOCKS:
        report = build / f"signoff/{block}/report.json"
        area = drawn_figures(report, block)
        count = counts[block]
        leaves = flatten(block, circuits)
        devices = sum(1 for model, _ in leaves if "fet_" in model)
        capacitors = sum(1 for model, _ in leaves if "cap_mim" in model)
        content = ", ".join(part for part in (f"{devices} transistors" if devices else "",
                                              f"{capacitors:,} cap_mim_m3_1" if capacitors else "") if part)
        table.append((f"{label}, {count} of {area:,.0f} um2", content + " each", count * area, "extracted layout"))
    notes.append("Each drawn block's area is sign-off's figure BLOCK.area_um2 in "
                 f"{shown(build / 'signoff')}/BLOCK/report.json, times its instances in design/pamsac.spice. "
                 "The N side's array and drivers are the P side's cells, to be placed mirrored about the "
                 "comparator's axis when the top level is drawn.")

    # kit cells outside the controller
    flow = flow_areas(work)
    utilisation = flow["cells"] / flow["core"] if flow else configured_utilisation()
    timing = [model for model, _ in flatten("range_timing", circuits)] * counts["range_timing"]
    buffers = [model for model in counts.elements() if model.startswith(KIT_CELL)]
    for label, cells in (("range timing", timing), ("clock and sample buffers", buffers)):
        table.append((label, f"{len(cells)} kit cells", cell_area(cells, sizes) / utilisation, "estimate"))
    source = "the placed controller's" if flow else "the flow's configured"
    notes.append(f"Kit cells outside the controller take their LEF areas over {source} utilisation "
                 f"of {utilisation:.0%}.")

    # controller
    cells = logic_cells(verilog)
    cells_area = cell_area(cells, sizes)
    if flow:
        table.append(("controller sar_ctrl", f"{len(cells)} kit cells", flow["die"], "placed and routed"))
        notes.append(f"The controller's {len(cells)} kit cells of {shown(verilog)} have {cells_area:,.0f} um2 "
                     f"of LEF area. The OpenROAD flow synthesises the same source itself and places "
                     f"{flow['instances']:.0f} instances with taps and buffers, {flow['cells']:,.0f} um2 of cells "
                     f"in a core of {flow['core']:,.0f} um2 and a die of {flow['die']:,.0f} um2 "
                     f"({shown(work)}), the die being the figure in the table.")
    else:
        table.append(("controller sar_ctrl", f"{len(cells)} kit cells", cells_area / utilisation, "estimate"))
        notes.append(f"No flow run is under {shown(work)}, so the controller is its {cells_area:,.0f} um2 "
                     f"of LEF area over the flow's configured utilisation of {utilisation:.0%}.")

    notes.append("The total leaves out the wiring between blocks and the floorplan.")
    return table, notes


def shown(path):
    """A path inside the build folder, named from the folder above it."""
    return next((str(path.relative_to(parent.parent)) for parent in path.parents if parent.name == "build"), str(path))


def render(table):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 30 14 22",
        "",
        "   * - Block",
        "     - Devices",
        "     - Area (um2)",
        "     - Source",
    ]
    for block, devices, area, source in table:
        lines += [f"   * - {block}", f"     - {devices}", f"     - {area:,.0f}", f"     - {source}"]
    total = sum(area for _, _, area, _ in table)
    lines += ["   * - total", "     -", f"     - {total:,.0f}", "     - sum of the rows"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build",
                        help="build folder of the run: its comparator sign-off, flow and gate netlist")
    arguments = parser.parse_args()
    try:
        table, notes = rows(arguments.build.resolve())
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    print(render(table))
    for note in notes:
        print()
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
