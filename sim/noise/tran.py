# ==============================================================================
# tran.py  Comparator noise estimate on the simulated core
# ==============================================================================
"""Command bench of the noise figures: window transient, then .noise."""

import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402

HELD = "comparator_held"
FIGURES = ["window_ns", "vn_estimate_mv"]

# latch nets that the control block reads, by its variable
LATCH_NETS = {"dut_ap": ("xdut", "ap"), "dut_an": ("xdut", "an"),
              "held_yp": ("xnoise", "yp"), "held_yn": ("xnoise", "yn")}

# a latch node within this share of vdd of the other counts as balanced
BALANCED = 0.1

FORMS = {"xlat_": "flat, as extracted", "xlat.": "hierarchical, as the schematic"}


# ------------------------------------------------------------------------------
# Comparator of the simulated netlist
# ------------------------------------------------------------------------------
def comparator_lines(text):
    """The lines of .subckt comparator through its .ends."""
    lines = measure.logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", "comparator"]]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist holds {len(starts)} comparator subcircuits, not one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise measure.MeasureError("the comparator subcircuit has no .ends")


def held_text(lines, source):
    """comparator_held: the comparator with its preamp outputs as ports."""
    ports = lines[0].split()[2:]
    nets = {token.lower() for line in lines[1:-1] for token in line.split()[1:]}
    for net in ("xp", "xn"):
        if net in (port.lower() for port in ports):
            raise measure.MeasureError(f"{net} is already a comparator port")
        if net not in nets:
            raise measure.MeasureError(f"the comparator has no net {net}")
    return "\n".join([f"* {HELD}, typed by sim/noise/tran.py from {source}",
                      f".subckt {HELD} {' '.join(ports)} xp xn",
                      *lines[1:-1],
                      f".ends {HELD}"]) + "\n"


def latch_prefix(lines):
    """How the netlist names a latch net: xlat.NET (schematic) or xlat_NET."""
    flat = {token.lower() for line in lines[1:-1] for token in line.split()[1:]}
    if {"xlat_ap", "xlat_an", "xlat_yp", "xlat_yn"} <= flat:
        return "xlat_"
    if any(line.split()[0].lower() == "xlat" and line.split()[-1].lower() == "latch"
           for line in lines[1:-1]):
        return "xlat."
    raise measure.MeasureError("the comparator holds neither the latch instance xlat nor its nets xlat_*")


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------
def deck_text(header, netlist, held, prefix):
    stimulus = (HERE / "tran.spi").read_text().splitlines()
    control = (HERE / "tran.meas").read_text().splitlines()
    if "set num_threads=1" not in control:
        raise measure.MeasureError("tran.meas has no control block to set the latch nets in")
    at = control.index("set num_threads=1") + 1
    control[at:at] = [f"set {name} = {instance}.{prefix}{net}"
                      for name, (instance, net) in LATCH_NETS.items()]
    if ".include tran.meas" not in stimulus:
        raise measure.MeasureError("tran.spi does not include tran.meas")
    at = stimulus.index(".include tran.meas")
    stimulus[at:at + 1] = control
    lines = [stimulus[0],
             f"* netlist: {netlist}, comparator {FORMS[prefix]}",
             f".include {header}", f".include {netlist}", f".include {held}"]
    return "\n".join(lines + stimulus[1:]) + "\n"


def read_log(text):
    """Figures and the latch state that the run echoed."""
    figures = measure.log_figures(text, FIGURES)
    state = re.findall(r"^latch_state yp (\S+) yn (\S+) sp (\S+) sn (\S+)\s*$", text, re.MULTILINE)
    if len(state) != 1:
        raise measure.MeasureError("the run printed no latch state")
    return figures, dict(zip(["yp", "yn", "sp", "sn"], map(float, state[0])))


def latch_words(state, vdd):
    if abs(state["yp"] - state["yn"]) < BALANCED * vdd:
        side = "balanced between its two states"
    else:
        side = "decided, yp high" if state["yp"] > state["yn"] else "decided, yn high"
    values = ", ".join(f"{net} {value:.3f} V" for net, value in state.items())
    return f"latch at the operating point: {side} ({values})"


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        lines = comparator_lines(pathlib.Path(netlist).read_text())
        prefix = latch_prefix(lines)
        held = run_dir / "held.spice"
        held.write_text(held_text(lines, netlist))
        text = deck_text(os.environ["SIGNOFF_HEADER"], netlist, held, prefix)
        figures, state = read_log(measure.run_ngspice(run_dir, "run", text))
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# netlist {netlist}, comparator {FORMS[prefix]}")
    print(f"# {latch_words(state, vdd)}")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
