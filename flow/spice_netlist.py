#!/usr/bin/env python3
# ==============================================================================
# spice_netlist.py  Type the sar_ctrl gate netlist as a SPICE subcircuit
# ==============================================================================
import json
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build/logic/sar_ctrl.json"
OUTPUT = ROOT / "build/logic/sar_ctrl.spice"
CELL_LIST = ROOT / "build/logic/cells.txt"
TOP = "sar_ctrl"
PREFIX = "sky130_fd_sc_hd__"

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# subcircuit port order, buses MSB first
PORTS = [
    ("clk", 1), ("rst_n", 1), ("cmp", 1), ("sample", 1), ("cal", 1), ("cmp_clk", 1),
    ("dac_p_hi", 9), ("dac_p_lo", 9), ("dac_n_hi", 9), ("dac_n_lo", 9),
    ("data", 10), ("done", 1), ("cal_done", 1), ("trim", 6),
]

# estimated wire load, fF
WIRE_PER_NET = 1.0
WIRE_PER_FANOUT = 1.0


class NetlistError(Exception):
    pass


def kit_subcircuits(path):
    """Port order and device count of every cell in the kit's SPICE."""
    ports, devices = {}, {}
    current = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            ports[current] = fields[2:]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith(("x", "m")):
            devices[current] += 1
    return ports, devices


def bit_name(name, index, width):
    base = name.replace(PREFIX, "")
    base = re.sub(r"[^A-Za-z0-9_]", "_", base).strip("_").lower()
    return base if width == 1 else f"{base}{index}"


def node_names(module):
    """One SPICE node name for every bit of the gate netlist."""
    names = {}
    port_bits = set()
    for name, width in PORTS:
        port = module["ports"].get(name)
        if port is None or len(port["bits"]) != width:
            raise NetlistError(f"port {name}[{width}] missing or of another width")
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name}[{index}] tied to constant {bit}")
            if bit in port_bits:
                raise NetlistError(f"port {name}[{index}] aliases another port")
            port_bits.add(bit)
            names[bit] = bit_name(name, index, width)
    if set(module["ports"]) != {name for name, _ in PORTS}:
        raise NetlistError("gate netlist has ports outside the interface")

    # shortest public name for each internal bit, else n<bit>
    candidates = defaultdict(list)
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        offset = net.get("offset", 0)
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                index = offset + (width - 1 - position if net.get("upto") else position)
                candidates[bit].append(bit_name(name, index, width))
    used = set(names.values())
    for bit in sorted(candidates):
        choice = min(candidates[bit], key=lambda text: (len(text), text))
        if choice in used or choice in ("vdd", "vss"):
            choice = f"{choice}_n{bit}"
        used.add(choice)
        names[bit] = choice
    for net in module["netnames"].values():
        for bit in net["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"
    return names


def main():
    if not NETLIST.is_file():
        raise NetlistError(f"no gate netlist {NETLIST}")
    if not KIT_SPICE.is_file():
        raise NetlistError(f"no kit netlist {KIT_SPICE}")
    kit_ports, kit_devices = kit_subcircuits(KIT_SPICE)
    design = json.loads(NETLIST.read_text())["modules"]
    module = design[TOP]
    names = node_names(module)

    # instances
    instances, fanout, kinds = [], defaultdict(int), defaultdict(int)
    transistors = 0
    used = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} of type {kind} is not a kit cell")
        directions = {pin: port["direction"] for pin, port in design[kind]["ports"].items()}
        driven = [cell["connections"][pin][0] for pin in sorted(cell["connections"])
                  if directions[pin] == "output"]
        if not driven or not isinstance(driven[0], int):
            raise NetlistError(f"{name}: no output net")
        instance = "x" + names[driven[0]]
        if instance in used:
            raise NetlistError(f"{name}: a second driver of {names[driven[0]]}")
        used.add(instance)
        nodes = []
        for pin in kit_ports[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and directions.get(pin) == "output":
                nodes.append(f"{instance[1:]}_open_{pin.lower()}")
                continue
            if bits is None:
                raise NetlistError(f"{name}: pin {pin} unconnected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"{name}: pin {pin} tied to {bit}, use conb_1")
            nodes.append(names[bit])
            if directions[pin] == "input":
                fanout[bit] += 1
        instances.append((kind, instance, f"{instance} {' '.join(nodes)} {kind}"))
        kinds[kind] += 1
        transistors += kit_devices[kind]

    # estimated wire loads
    loads = []
    for bit, node in sorted(names.items(), key=lambda item: item[1]):
        value = WIRE_PER_NET + WIRE_PER_FANOUT * fanout[bit]
        loads.append(f"cw_{node} {node} vss {value:g}f")

    pins = []
    for name, width in PORTS:
        pins += [bit_name(name, i, width) for i in reversed(range(width))]

    rule = "* " + "=" * 78
    lines = [
        rule,
        "* sar_ctrl.spice  SAR controller on sky130_fd_sc_hd cells",
        rule,
        "* Generated by flow/spice_netlist.py from the Yosys gate netlist",
        "* build/logic/sar_ctrl.json. Do not edit.",
        f"* {sum(kinds.values())} cells, {transistors} transistors",
        "",
        f".subckt {TOP} " + " ".join(pins) + " vdd vss",
        "",
        "* kit cells",
        *[line for _, _, line in sorted(instances)],
        "",
        "* estimated wire load, 1 fF a net and 1 fF a fanout",
        *loads,
        "",
        f".ends {TOP}",
        "",
    ]
    OUTPUT.write_text("\n".join(lines))
    CELL_LIST.write_text("".join(f"{kind}\n" for kind in sorted(kinds)))
    print(f"{OUTPUT.relative_to(ROOT)}: {sum(kinds.values())} cells, {transistors} transistors")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"spice_netlist.py: {error}")
