# ==============================================================================
# tran.py  Block runs of one sample, then the converter model
# ==============================================================================
"""Command bench of the model figures: four block runs and the Python model."""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(ROOT / "model"))

import decks  # noqa: E402
import measure  # noqa: E402
from converter import SWITCHED, TRIM_BITS, Blocks, calibrate  # noqa: E402
import records  # noqa: E402

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
SIDES         = ("p", "n")
HALVES        = ("h", "l")
RANGE_BITS    = (6, 5, 2)
LOGIC_DELAY   = 2e-9          # register clock to driver input, taken off the high phase
CAL_DECK      = ROOT / "sim/cal/tran.spi"
TRACK_DECK    = ROOT / "sim/track/tran.spi"
NOISE_BENCH   = ROOT / "sim/noise/tran.py"
TRIAL_WORDS   = (33, 34, 36, 40, 48)      # word 32 plus one bit; bit 5 from word 0
TRACK_PHASES  = 11                        # sampling phases of the short track run
TRACK_STRIDE  = 2                         # tone cycles between samples, in elevenths
HARMONICS     = range(2, 6)
MODEL_SEED    = 7919                      # noise of the model, offset from the mismatch seed
RAMP_DECIMATION = 64                      # ramp points kept for the transfer plot


class BenchError(Exception):
    pass


def slot_of(side, bit, half):
    """Slot of one half in the DAC step run: P then N, bit 8 first, VREF half first."""
    return (0 if side == "p" else 2 * SWITCHED) + 2 * (SWITCHED - 1 - bit) + HALVES.index(half)


def driver_sources():
    """Sources of the driver inputs: each half swings in its own slot."""
    lines = ["* driver inputs, typed by sim/model/tran.py"]
    for side in SIDES:
        for bit in reversed(range(SWITCHED)):
            for half in HALVES:
                slot = slot_of(side, bit, half)
                if half == "h":
                    wave = f"pulse(0 {{vdd}} {{first+{slot}*slot}} {{tedge}} {{tedge}} {{hold}} 1)"
                else:
                    wave = f"pulse({{vdd}} 0 {{first+{slot}*slot}} {{tedge}} {{tedge}} {{hold}} 1)"
                nets = [f"d{side}{half}{bit}"]
                if half == "h" and bit in RANGE_BITS:
                    nets.append(f"u{side}{half}{bit}")
                for net in nets:
                    lines.append(f"v{net} s{net} 0 {wave}")
                    lines.append(f"r{net} s{net} {net} {{rclk}}")
    return lines


def circuit_lines(deck):
    """A bench deck's lines after its title, up to its measures."""
    lines = pathlib.Path(deck).read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".control"] or words[:1] == [".end"] or words[:2] == [".include", "tran.meas"]:
            return lines[:index]
    raise BenchError(f"{deck} has no measures to stop at")


def dac_deck(header, netlist):
    lines = circuit_lines(HERE / "tran.spi")
    return "\n".join(["* PAMSAC model bench, DAC steps", f".include {header}", f".include {netlist}",
                      *lines, *driver_sources(), f".include {HERE / 'tran.meas'}", ".end"]) + "\n"


def offset_deck(header, netlist):
    lines = measure.simulated_names(circuit_lines(CAL_DECK), netlist)
    return "\n".join(["* PAMSAC model bench, comparator offset and trim steps", f".include {header}",
                      f".include {netlist}", *lines, f".include {HERE / 'offset.meas'}", ".end"]) + "\n"


def track_deck(header, netlist):
    lines = circuit_lines(TRACK_DECK)
    lines = [line for line in lines if not re.match(r"^\.(tran|save|options)\b", line.lower())]
    lines = decks.set_parameter(lines, "samples", TRACK_PHASES)
    lines = decks.set_parameter(lines, "conversion_cycles", f"{{{TRACK_STRIDE}*fclk/({TRACK_PHASES}*tone_frequency)}}")

    # Keep reltol at 1e-4 and the cap at 20 ns. With the booster, 2e-4 moves
    # the harmonics by 0.013 mV at ss -40 C, and a 50 ns cap saves no time.
    control = [".options reltol=1e-4 method=gear klu",
               ".tran 1n {stop} 0 20n",
               ".save v(topp) v(topn) v(en) v(srcp) v(srcn)",
               ".control", "run", "set filetype=binary",
               "write model_track.raw v(topp) v(topn) v(en) v(srcp) v(srcn)", ".endc"]
    return "\n".join(["* PAMSAC model bench, short track run", f".include {header}", f".include {netlist}",
                      *lines, *control, ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Figures of the block runs
# ------------------------------------------------------------------------------
def dac_figures(folder, fclk, tedge, charge=40e-15):
    """Settled steps, unsettled shares and top-plate capacitance of both sides."""
    deck = (HERE / "tran.spi").read_text()
    timing = {}
    for name in ("first", "slot", "hold", "inject", "charge_slot"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)(n?)\s*$", deck, re.MULTILINE)
        if not match:
            raise BenchError(f"tran.spi has no numeric .param {name}")
        timing[name] = float(match.group(1)) * (1e-9 if match.group(2) else 1)
    times, traces = measure.read_raw(folder / "model_dac.raw", ["v(topp)", "v(topn)"])

    def at(side, when):
        return float(np.interp(when, times, traces[f"v(top{side})"]))

    decide = 0.5 / fclk - LOGIC_DELAY
    step, left, capacitance = {}, {}, {}
    for side in SIDES:
        step[side], left[side] = np.zeros((SWITCHED, 2)), np.zeros((SWITCHED, 2))
        for bit in range(SWITCHED):
            for column, half in enumerate(HALVES):
                start = timing["first"] + slot_of(side, bit, half) * timing["slot"]
                before = at(side, start - 1e-9)
                settled = at(side, start + tedge / 2 + decide)
                final = at(side, start + timing["hold"] - 1e-9)
                moved = final - before
                if (half == "h") != (moved < 0) or abs(moved) < 1e-4:
                    raise BenchError(f"half {half}{bit} of side {side} moved its plate by {moved:.3g} V")
                step[side][bit, column] = abs(moved)
                left[side][bit, column] = (final - settled) / moved
        start = timing["first"] + (timing["charge_slot"] + SIDES.index(side)) * timing["slot"]
        jump = at(side, start + timing["inject"] + 5e-9) - at(side, start - 1e-9)
        if jump <= 0:
            raise BenchError(f"the charge into top plate {side} moved it by {jump:.3g} V")
        capacitance[side] = charge / jump
    return step, left, capacitance


def feedthrough_share(netlist, capacitance):
    """Largest share of the input's change that the open sample switch couples onto a held top plate.

    Counts the capacitors that the simulated sample_switch holds from its in
    port to its out port: an extraction's coupling, none on the schematic.
    The devices' own capacitance across the open channel is not counted.
    """
    cells = measure.subcircuits(pathlib.Path(netlist).read_text())
    if "sample_switch" not in cells:
        raise BenchError(f"{netlist} holds no sample_switch")
    coupling = sum(measure.spice_number(words[3]) for words in cells["sample_switch"][1]
                   if words[0].lower().startswith("c") and {words[1].lower(), words[2].lower()} == {"in", "out"})
    return max(coupling / (capacitance[side] + coupling) for side in SIDES)


def offset_figures(text):
    names = [f"offset_w{word}" for word in (32, *TRIAL_WORDS, 0)] + ["trim_code", "offset_trimmed",
                                                                    "undecided", "widened", "runs"]
    found = measure.log_figures(text, names)
    steps = np.array([found[f"offset_w{word}"] - found["offset_w32"] for word in TRIAL_WORDS]
                     + [found["offset_w32"] - found["offset_w0"]])
    if steps.size != TRIM_BITS:
        raise BenchError("the offset run gives no step for every trim bit")
    return found, steps


def track_figures(folder, vpp, frequency):
    """Sampled gain error and harmonics of the short track run, input-referred."""
    times, waves = measure.read_raw(folder / "model_track.raw", ["v(en)", "v(topp)", "v(topn)",
                                                                 "v(srcp)", "v(srcn)"])
    _, static_gain, instants, input_phasor, gain, residual = measure.held_tone(
        times, waves, TRACK_PHASES, vpp, frequency)
    phase = tone_phase(input_phasor, instants, frequency)
    basis = np.column_stack([function(order * phase) for order in HARMONICS for function in (np.cos, np.sin)])
    coefficients, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return {"gain_error": gain - 1,
            "harmonics": coefficients.reshape(-1, 2),
            "harm_mv": 1e3 * float(np.sqrt(np.mean(residual ** 2))),
            "static_gain": static_gain}


def tone_phase(phasor, instants, frequency):
    """Phase of a fitted tone at each instant, the tone being |phasor| sin(phase)."""
    return np.angle(phasor * np.exp(1j * 2 * np.pi * frequency * np.asarray(instants)))


def noise_figure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(NOISE_BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "noise.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the noise run failed: {result.stderr.strip()}")
    return measure.log_figures(result.stdout, ["vn_estimate_mv"])["vn_estimate_mv"] * 1e-3


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_figures(blocks, transistor, seed):
    """Calibration, static transfer and tone of the model; figures and records."""
    rng = np.random.default_rng(MODEL_SEED + seed)
    lsb = blocks.lsb()
    code = calibrate(blocks, rng)
    threshold = float(blocks.offset(code))
    ramp_inputs, ramp_codes = records.ramp(blocks, threshold)
    dnl, inl = records.linearity(ramp_codes)
    tone_codes = records.tone(blocks, threshold, rng)
    sinad = measure.sinad_db(tone_codes, records.TONE_BIN)
    transfer = np.polyfit(ramp_inputs[(ramp_codes > 0) & (ramp_codes < 1023)],
                          ramp_codes[(ramp_codes > 0) & (ramp_codes < 1023)], 1)
    figures = {
        "enob_bits":             measure.enob_bits(sinad),
        "sinad_db":              sinad,
        "nonmonotonic_codes":    records.falling_codes(ramp_codes),
        "missing_codes":         records.missing_codes(ramp_codes),
        "dnl_max_lsb":           float(np.max(np.abs(dnl))),
        "inl_max_lsb":           float(np.max(np.abs(inl))),
        "range_v":               512 / transfer[0],
        "trim_code_model":       code,
        "offset_model_lsb":      threshold / lsb,
        "offset_delta_lsb":      abs(threshold - transistor["offset_trimmed"]) / lsb,
    }
    record = {"tone_codes": tone_codes, "dnl": dnl, "inl": inl,
              "ramp_inputs": ramp_inputs[::RAMP_DECIMATION], "ramp_codes": ramp_codes[::RAMP_DECIMATION]}
    return figures, record


def main():
    started = time.process_time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ["SIGNOFF_VREF"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    tedge = float(os.environ["SIGNOFF_TEDGE"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    cpu = {}
    try:
        timed(cpu, "dac", measure.run_ngspice, folder, "dac", dac_deck(header, netlist))
        offset_log = timed(cpu, "offset", measure.run_ngspice, folder, "offset", offset_deck(header, netlist))
        timed(cpu, "track", measure.run_ngspice, folder, "track", track_deck(header, netlist))
        noise = timed(cpu, "noise", noise_figure, folder / "noise")

        step, left, capacitance = dac_figures(folder, fclk, tedge)
        transistor, trim_steps = offset_figures(offset_log)
        track = track_figures(folder, records.TONE_VPP, records.TONE_BIN / records.TONE_POINTS * 1e6)
        blocks = Blocks(vref=vref, step=step, left=left, top_capacitance=capacitance,
                        temperature_c=temperature, offset_word32=transistor["offset_w32"],
                        trim_step=trim_steps, noise_rms=noise, track_gain_error=track["gain_error"],
                        track_harmonics=track["harmonics"],
                        feedthrough=feedthrough_share(netlist, capacitance))
        figures, record = model_figures(blocks, transistor, seed)
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    lsb = blocks.lsb()
    figures.update({
        "trim_code":              int(transistor["trim_code"]),
        "offset_pretrim_lsb":     transistor["offset_w32"] / lsb,
        "offset_trimmed_lsb":     transistor["offset_trimmed"] / lsb,
        "trim_step_max_mv":       1e3 * float(np.max(trim_steps / 2 ** np.arange(TRIM_BITS))),
        "noise_mv":               1e3 * noise,
        "track_harm_mv":          track["harm_mv"],
        "track_gain_error_pct":   100 * track["gain_error"],
        "settle_left_max_lsb":    float(max(np.max(np.abs(left[side] * step[side])) for side in SIDES) / lsb),
        "top_capacitance_pf":     1e12 * float(max(capacitance.values())),
        "feedthrough_ppm":        1e6 * blocks.feedthrough,
        "run_cpu_s":              time.process_time() - started + children_cpu_seconds(),
    })
    (folder / "model.json").write_text(json.dumps({
        "figures": figures,
        "blocks": {"step": {side: step[side].tolist() for side in SIDES},
                   "left": {side: left[side].tolist() for side in SIDES},
                   "top_capacitance": capacitance, "offset_word32": transistor["offset_w32"],
                   "trim_step": trim_steps.tolist(), "noise_rms": noise,
                   "track_gain_error": track["gain_error"], "track_harmonics": track["harmonics"].tolist(),
                   "feedthrough": blocks.feedthrough,
                   "vref": vref, "temperature_c": temperature}}, indent=1))
    np.savez_compressed(folder / "model_records.npz", **record)
    for line in (folder / "noise" / "noise.out").read_text().splitlines():
        if line.startswith("# netlist"):
            print(line)
    print(f"# monotonic, missing codes, DNL and INL on the noise-free static transfer, a "
          f"{records.RAMP_POINTS}-point ramp over +-{records.RAMP_SPAN} V")
    print(f"# ENOB on {records.TONE_POINTS} conversions of a {records.TONE_VPP} Vpp tone on bin "
          f"{records.TONE_BIN}, with comparator noise, kT/C and the track's sampled error")
    cpu["python"] = time.process_time() - started
    print("# CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()))
    measure.print_figures(figures)
    return 0


def timed(cpu, name, run, *arguments):
    """run(*arguments), with the CPU seconds of the processes that it ran kept in cpu[name]."""
    before = children_cpu_seconds()
    result = run(*arguments)
    cpu[name] = children_cpu_seconds() - before
    return result


def children_cpu_seconds():
    """CPU time of the finished ngspice and noise runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
