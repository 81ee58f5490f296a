#!/usr/bin/env python3
# ==============================================================================
# sequence.py  Types the comparator decision-sequence testbench
# ==============================================================================
"""Write sim/sequence/tran.spi from the slot schedule below."""

import argparse
import pathlib

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# One slot is one controller clock period. A slot is idle, samples an input
# (differential in LSB), compares with the cal switches closed at a trim word,
# or compares the held sample moved by the DAC (move in LSB, P minus N).
BITS        = 9
RANGE_BITS  = (6, 5, 2)     # their pull-ups follow the decisions, as after the release
WORD        = 32
RULE        = "* " + "=" * 78
SECTION     = "* " + "-" * 78
OUTPUT      = pathlib.Path(__file__).with_name("tran.spi")


def schedule():
    slots = [("idle",)]

    # calibration, inputs tied to VREF
    # Words two steps either side of mid-scale, so that the drawn core's own
    # offset at word 32 (up to one step) does not decide them.
    for word in (34,) * 5 + (30,) * 5 + (34, 30, 34, 30):
        slots.append(("cal", word))

    # held zero, same sign repeated and alternating
    slots.append(("sample", 0.0))
    moves = []
    for size in (1, 2, 5, 10, 20):
        moves += [size] * 3 + [-size] * 3
    moves += [1, -1, 1, -1, 10, -10, 20, -20, 5, -5, 2, -2]
    for move in moves:
        slots.append(("move", move))

    # held zero, a search as the converter runs it
    slots.append(("sample", 0.0))
    for move in (-52, 192, 70, 9, -22, -7, 1, -3, -1, 52, -192, -70, -9, 22, 7, -1, 3, 1):
        slots.append(("move", move))

    # held half LSB above the threshold, smallest inputs of both signs
    slots.append(("sample", 0.5))
    for move in (0, 0, 0, -1, -1, -1, 0, -1, 0, -1, 10, 0, -10, -1, 20, 0, -20, -1):
        slots.append(("move", move))
    slots.append(("idle",))
    return slots


def expected(slots):
    """Expected outp per comparing slot, as (slot index, 0 or 1)."""
    table = []
    held = 0.0
    for index, slot in enumerate(slots):
        if slot[0] == "sample":
            held = slot[1]
        elif slot[0] == "cal":
            table.append((index, 1 if slot[1] < 32 else 0))
        elif slot[0] == "move":
            table.append((index, 1 if held + slot[1] > 0 else 0))
    return table


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def levels(slots):
    """Logic level of every driven line in every slot."""
    lines = {}

    def put(name, index, value):
        lines.setdefault(name, [None] * len(slots))[index] = value

    for index, slot in enumerate(slots):
        kind = slot[0]
        word = slot[1] if kind == "cal" else WORD
        move = slot[1] if kind == "move" else 0
        put("sen", index, 1 if kind == "sample" else 0)
        put("cen", index, 1 if kind == "cal" else 0)
        put("enb", index, 0 if kind in ("cal", "move") else 1)
        for bit in range(6):
            put(f"t{bit}", index, (word >> bit) & 1)
        for bit in range(BITS):
            weight = (abs(move) >> bit) & 1
            down = weight and move < 0
            up = weight and move > 0
            put(f"dph{bit}", index, 1 if down else 0)
            put(f"dnl{bit}", index, 0 if down else 1)
            put(f"dnh{bit}", index, 1 if up else 0)
            put(f"dpl{bit}", index, 0 if up else 1)
    return lines


def pwl(values, shift, scale, base=""):
    """PWL text holding each slot's value from its shift after the clock edge."""
    points = [f"0 {{{base}{values[0]}*{scale}}}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = f"{index}*period+{shift}"
            points.append(f"{{{start}}} {{{base}{values[index - 1]}*{scale}}}")
            points.append(f"{{{start}+tedge}} {{{base}{values[index]}*{scale}}}")
    return "pwl(" + " ".join(points) + ")"


def sample_pwl(values):
    """Sample enable, closed from 3 ns into its slot until 10 ns before the next."""
    points = ["0 0"]
    for index, value in enumerate(values):
        if value:
            close = f"{index}*period+3n"
            opening = f"{index + 1}*period-10n"
            points.append(f"{{{close}}} 0 {{{close}+tedge}} {{vdd}}")
            points.append(f"{{{opening}}} {{vdd}} {{{opening}+tedge}} 0")
    return "pwl(" + " ".join(points) + ")"


def input_pwl(slots, sign):
    held = [0.0]
    for slot in slots[1:]:
        held.append(slot[1] if slot[0] == "sample" else held[-1])
    return pwl(held, "1n", "lsb/2", base=f"vcm{sign}vthr/2{sign}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck():
    slots = schedule()
    table = expected(slots)
    lines_at = levels(slots)
    out = []
    add = out.append

    add("* sequence  comparator decisions on held top plates")
    add(RULE)
    add("* tran.spi  Comparator decision runs on floating top plates")
    add(RULE)
    add("* Generated by sim/sequence/sequence.py; edit the script, not this file.")
    add("")
    add(".param period = {1/fclk}")
    add(".param lsb    = {2*vref/1024}")
    add(".param vthr   = 0")
    add("")

    add(SECTION)
    add("* Supplies and reference")
    add(SECTION)
    add("vdd   vdd    0      {vdd}")
    add("vss   vss    0      0")
    add("vvref refsrc 0      {vref}")
    add("rref  refsrc vref   {rref}")
    add("")

    add(SECTION)
    add("* Input through the sample switches")
    add(SECTION)
    add(f"vsp   srcp   0      {input_pwl(slots, '+')}")
    add(f"vsn   srcn   0      {input_pwl(slots, '-')}")
    add("rsp   srcp   inp    {rin}")
    add("rsn   srcn   inn    {rin}")
    add("xswp  inp    topp   sen    vdd    vss    sample_switch")
    add("xswn  inn    topn   sen    vdd    vss    sample_switch")
    add("xcalp topp   vref   cen    vdd    vss    cal_switch")
    add("xcaln topn   vref   cen    vdd    vss    cal_switch")
    add("")

    add(SECTION)
    add("* Control lines at logic levels")
    add(SECTION)
    add("* Every line changes a few ns after the rising clock edge, as the")
    add("* controller's flip-flops do.")
    names = ["sen", "cen", "enb"] + [f"t{bit}" for bit in reversed(range(6))]
    for side in ("p", "n"):
        for half in ("h", "l"):
            names += [f"d{side}{half}{bit}" for bit in reversed(range(BITS))]
    for name in names:
        if name == "sen":
            text = sample_pwl(lines_at[name])
        else:
            text = pwl(lines_at[name], "1n" if name == "enb" else "3n", "vdd")
        add(f"v{name:<5} {name}s {' ' * (5 - len(name))}0      {text}")
        add(f"r{name:<5} {name}s {' ' * (5 - len(name))}{name:<6} {{rclk}}")
    add("")

    add(SECTION)
    add("* DAC")
    add(SECTION)
    for side in ("p", "n"):
        high = " ".join(f"bh{side}{bit}" for bit in reversed(range(BITS)))
        low = " ".join(f"bl{side}{bit}" for bit in reversed(range(BITS)))
        dhigh = " ".join(f"d{side}h{bit}" for bit in reversed(range(BITS)))
        dlow = " ".join(f"d{side}l{bit}" for bit in reversed(range(BITS)))
        pullup = " ".join(f"d{side}h{bit}" for bit in RANGE_BITS)
        add(f"xdac{side} top{side} {high}")
        add(f"+      {low} vref vss  cap_dac")
        add(f"xdrv{side} {dhigh}")
        add(f"+      {dlow}")
        add(f"+      {pullup}")
        add(f"+      {high}")
        add(f"+      {low} vref vss  dac_driver")
    add("")

    add(SECTION)
    add("* Comparator clock from a kit gate, as in the controller")
    add(SECTION)
    add("vclk  clks   0      pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})")
    add("rclk  clks   clkin  {rclk}")
    add("xgate clkin  enb    vss    vss    vdd    vdd    gclk   sky130_fd_sc_hd__nor2_1")
    add("xbuf  gclk   vss    vss    vdd    vdd    clk           sky130_fd_sc_hd__clkbuf_2")
    add("cwg   gclk   vss    3f                                                       $ wire estimate")
    add("cwc   clk    vss    3f")
    add("")

    add(SECTION)
    add("* Comparator and its loads")
    add(SECTION)
    add("xdut  topp   topn   clk    t5     t4     t3     t2     t1     t0")
    add("+     outp   outn   vdd    vss    comparator")
    for index in range(6):
        add(f"xload{index} outp  vss    vss    vdd    vdd    load{index}  sky130_fd_sc_hd__inv_1   $ controller inputs on cmp")
    add("cwp   outp   vss    10f                                                      $ controller and top-level wire estimate")
    add("cwn   outn   vss    2f")
    add("")
    add(".save v(clk) v(outp) v(xdut.sp) v(xdut.sn) v(topp) v(topn) v(xdut.xp) v(xdut.xn)")
    add("")

    add(SECTION)
    add("* Checks")
    add(SECTION)
    add(".csparam period = {period}")
    add(".csparam half   = {vdd/2}")
    add(".csparam swing  = {0.6*vdd}")
    add(".csparam lsb    = {2*vref/1024}")
    add("")
    add(".control")
    probe = next(index for index, slot in enumerate(slots) if slot[0] == "sample") + 1
    if slots[probe][0] != "move":
        raise SystemExit("the first sample must be followed by a move")
    add("* The held inputs are taken from the comparator's own threshold, so that")
    add("* the half-LSB inputs test the comparator and not its offset at this word.")
    add("* Each search run ends with the first decision on a held sample.")
    add("let low    = -4*lsb")
    add("let high   = 4*lsb")
    add(f"let tprobe = {probe + 1}*period")
    add("let step   = 0")
    add("while step lt 8")
    add("  let vtest = (low + high)/2")
    add("  alterparam vthr = $&vtest")
    add("  reset")
    add("  tran 100p $&tprobe")
    add("  if v(outp)[length(v(outp)) - 1] gt half")
    add("    let high = vtest")
    add("  else")
    add("    let low = vtest")
    add("  end")
    add("  destroy all")
    add("  let step = step + 1")
    add("end")
    add(f"let threshold = (low + high)/2 + {slots[probe][1]}*lsb")
    add("alterparam vthr = $&threshold")
    add("reset")
    add("")
    stop = len(slots)
    add(f"let tstop = {stop}*period")
    add("* Keep trtol at its default and the step at 100 ps or less. A decision rests")
    add("* on tens of ps between xp and xn, and with a 2 ns maximum step (worse with")
    add("* trtol=20) the truncation error flips decisions of up to several LSB.")
    add("tran 100p $&tstop")
    add("")
    add("* comparing slots and their expected outp")
    add("compose slot   values " + " ".join(str(index) for index, _ in table))
    add("compose expect values " + " ".join(str(value) for _, value in table))
    add("let sp     = v(xdut.sp)")
    add("let sn     = v(xdut.sn)")
    add("let lowest = (sp + sn - abs(sp - sn))/2")
    add("")
    add("* A failed meas keeps its old value, so each starts at -100 and is checked.")
    add("let wrong     = 0")
    add("let undecided = 0")
    add("let slowest   = 0")
    add("let previous  = -1")
    add("let count     = length(slot)")
    add("let i         = 0")
    add("while i lt count")
    add("  let k       = slot[i]")
    add("  let tfrom   = (k + 0.25)*period")
    add("  let tend    = (k + 1)*period")
    add("  let tclk    = -100")
    add("  let tlatch  = -100")
    add("  let vheld   = -100")
    add("  meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom to=$&tend")
    add("  if tclk lt 0")
    add("    echo \"sequence: no comparator clock in slot $&k\"")
    add("    quit 1")
    add("  end")
    add("  let tlate   = tclk + 15n")
    add("  meas tran tlatch when lowest=$&half fall=1 from=$&tclk to=$&tend")
    add("  meas tran vheld find v(outp) at=$&tend")
    add("  let vset    = -100")
    add("  let vreset  = -100")
    add("  let vlate   = -100")
    add("  meas tran vset   find sp at=$&tlate")
    add("  meas tran vreset find sn at=$&tlate")
    add("  meas tran vlate  find v(outp) at=$&tlate")
    add("  if (vheld lt -50) or (vset lt -50) or (vreset lt -50) or (vlate lt -50)")
    add("    echo \"sequence: a level was not found in slot $&k\"")
    add("    quit 1")
    add("  end")
    add("  let decision = vheld gt half")
    add("  let delay    = 1e9*(tlatch - tclk)")
    add("  let late     = (tlatch lt 0) or (abs(vset - vreset) lt swing) or ((vlate gt half) ne decision)")
    add("  if (previous ge 0) and (decision ne previous)")
    add("    let tout = -100")
    add("    meas tran tout when v(outp)=$&half cross=1 from=$&tclk to=$&tend")
    add("    if tout lt 0")
    add("      let late = 1")
    add("    else")
    add("      let delay = 1e9*(tout - tclk)")
    add("    end")
    add("  end")
    add("  if tlatch lt 0")
    add("    let delay = 1e9*(tend - tclk)")
    add("  end")
    add("  let want = expect[i]")
    add("  let miss = decision ne want")
    add("  echo \"slot $&k expect $&want decision $&decision delay_ns $&delay late $&late\"")
    add("  let wrong     = wrong + miss")
    add("  let undecided = undecided + late")
    add("  if delay gt slowest")
    add("    let slowest = delay")
    add("  end")
    add("  let previous = decision")
    add("  let i = i + 1")
    add("end")
    add("")
    add("let decisions  = count")
    add("let slowest_ns = slowest")
    add("let threshold_lsb = threshold/lsb")
    add("echo \"threshold_lsb = $&threshold_lsb\"")
    add("echo \"decisions = $&decisions\"")
    add("echo \"wrong = $&wrong\"")
    add("echo \"undecided = $&undecided\"")
    add("echo \"slowest_ns = $&slowest_ns\"")
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    arguments = parser.parse_args()
    arguments.output.write_text(deck())


if __name__ == "__main__":
    main()
