#!/usr/bin/env python3
# ==============================================================================
# area.py  Block areas, drawn and estimated, as an rst table
# ==============================================================================
"""Print the datasheet's area table: the drawn comparator from sign-off, the other blocks estimated."""

import argparse
import collections
import json
import math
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
# Kit rules (um), from the kit's KLayout DRC decks
# ------------------------------------------------------------------------------
CAPM_WIDTH       = 1.0     # capm.1, the unit is drawn at the minimum
CAPM_SPACE       = 0.84    # capm.2a, units on one bottom plate
PLATE_SPACE      = 1.2     # capm.2b, between met3 bottom plates
PLATE_ENCLOSURE  = 0.14    # capm.3, met3 around capm
ENDCAP           = 0.13    # poly.8
SOURCE_DRAIN     = 0.29    # contacted source or drain, as the netlists' ad = 0.29 w
DIFF_SPACE       = 0.27    # difftap.3
FINGER_WIDTH     = 4.0     # widest finger assumed when folding a device

# ------------------------------------------------------------------------------
# Blocks of design/pamsac.spice
# ------------------------------------------------------------------------------
TRANSISTOR_BLOCKS = (
    ("sample_switch", "sample switches"),
    ("cal_switch",    "calibration switches"),
    ("range_switch",  "range switches"),
    ("dac_driver",    "DAC drivers"),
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
# Footprints
# ------------------------------------------------------------------------------
def device_footprint(parameters):
    """Folded device with its endcaps, contacted diffusions and half a diffusion space around."""
    width, length = float(parameters["w"]), float(parameters["l"])
    fingers = math.ceil(width / FINGER_WIDTH)
    across = width / fingers + 2 * ENDCAP + DIFF_SPACE
    along = fingers * length + (fingers + 1) * SOURCE_DRAIN + DIFF_SPACE
    return across * along


def transistors(leaves):
    return [parameters for model, parameters in leaves if "fet_" in model]


def capacitors_of(leaves):
    return [parameters for model, parameters in leaves if "cap_mim" in model]


def capacitor_footprint(parameters):
    """MIM capacitor with its capm.3 enclosure and half the capm.2b spacing around."""
    margin = 2 * PLATE_ENCLOSURE + PLATE_SPACE
    return (float(parameters["w"]) + margin) * (float(parameters["l"]) + margin)


def capacitor_units(leaves):
    units = [parameters for model, parameters in leaves if "cap_mim" in model]
    sizes = {(float(p["w"]), float(p["l"])) for p in units}
    if sizes != {(CAPM_WIDTH, CAPM_WIDTH)}:
        raise AreaError(f"cap_dac units of {sorted(sizes)} um, the estimate assumes 1 x 1 um")
    return len(units)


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
def drawn_area(report):
    if not report.is_file():
        raise AreaError(f"no sign-off report {report}")
    figures = json.loads(report.read_text()).get("figures", {})
    if "comparator.area_um2" not in figures:
        raise AreaError(f"{report}: no figure comparator.area_um2")
    return float(figures["comparator.area_um2"])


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
    report = build / "signoff/comparator/report.json"
    work = build / "flow"
    verilog = build / "logic/sar_ctrl.v"
    circuits = subcircuits(ROOT / "design")
    counts = top_instances(circuits)
    sizes = cell_sizes(CELL_LEF)
    table, notes = [], []

    # drawn comparator
    leaves = flatten("comparator", circuits)
    comparator = drawn_area(report)
    drawn_footprint = sum(device_footprint(p) for p in transistors(leaves))
    overhead = comparator / drawn_footprint
    table.append(("comparator with trim array", f"{len(transistors(leaves))} transistors",
                  comparator, "extracted layout"))
    notes.append(f"The comparator's area is sign-off's figure comparator.area_um2 in "
                 f"{shown(report)}. Its {len(transistors(leaves))} schematic transistors "
                 f"have {drawn_footprint:,.0f} um2 of device footprint, so its drawn area is "
                 f"{overhead:.1f} times its footprint, the factor applied to the other transistor blocks.")

    # capacitor arrays
    units = counts["cap_dac"] * capacitor_units(flatten("cap_dac", circuits))
    pitch = CAPM_WIDTH + 2 * PLATE_ENCLOSURE + PLATE_SPACE
    table.append(("capacitor arrays, both sides", f"{units:,} cap_mim_m3_1 units", units * pitch ** 2, "estimate"))
    notes.append(f"The arrays are {units:,} units of {CAPM_WIDTH:g} x {CAPM_WIDTH:g} um at a pitch of {pitch:.2f} um, "
                 f"the unit plus twice the capm.3 enclosure of {PLATE_ENCLOSURE} um plus the capm.2b spacing of "
                 f"{PLATE_SPACE} um between bottom plates, since neighbours of a common-centroid array belong to "
                 f"different bits. Units sharing one plate could sit at {CAPM_WIDTH + CAPM_SPACE:.2f} um (capm.2a), "
                 f"{units * (CAPM_WIDTH + CAPM_SPACE) ** 2:,.0f} um2 in all. No routing is added.")

    # switches and drivers
    for block, label in TRANSISTOR_BLOCKS:
        leaves = flatten(block, circuits)
        devices = transistors(leaves) * counts[block]
        capacitors = capacitors_of(leaves) * counts[block]
        footprint = sum(device_footprint(p) for p in devices)
        plates = sum(capacitor_footprint(p) for p in capacitors)
        content = f"{len(devices)} transistors"
        if capacitors:
            content += f" and {len(capacitors)} cap_mim_m3_1"
        table.append((f"{label}, {counts[block]} of them", content, footprint * overhead + plates, "estimate"))
    notes.append(f"A transistor's footprint is (W/n + 2 x {ENDCAP} + {DIFF_SPACE}) x "
                 f"(n L + (n + 1) x {SOURCE_DRAIN} + {DIFF_SPACE}) um2, with n = ceil(W / {FINGER_WIDTH:g} um) "
                 f"fingers, the poly.8 endcap, a contacted source or drain of {SOURCE_DRAIN} um and the "
                 f"difftap.3 spacing, and each transistor block is its footprint times {overhead:.1f}. "
                 f"A block's MIM capacitors (the boosters' own) add their plates with the capm.3 enclosure "
                 f"and the capm.2b spacing.")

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
