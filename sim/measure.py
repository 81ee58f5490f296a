# ==============================================================================
# measure.py  Raw files, logs, crossings and spectra of the benches
# ==============================================================================
"""Measures that several benches share, imported by each bench's tran.py."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.signal import periodogram


TRACK_HOLD        = 100e-9          # held value read this long after the sample opens
TRACK_STEPS       = 2               # samples of the full-scale step ahead of the tone
STATIC_GAIN_RANGE = (0.5, 1.2)      # the range units attenuate the held value by under 10 %


class MeasureError(Exception):
    """A run left nothing that can be judged."""


# ------------------------------------------------------------------------------
# Switch devices
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def transistors(cells, cell, path, nets):
    """Every MOS device below one instance: name, kind and its drain, gate, source and body traces.

    A net is named as ngspice saves it, v(path.node) inside and v(net) on a
    port; the ground net 0 is None. Capacitors and wire loads carry no
    junction or gate and are passed over.
    """
    if cell not in cells:
        raise MeasureError(f"subcircuit {cell} not in the netlist")
    ports, body = cells[cell]
    found = []

    def trace(node):
        net = nets[node] if node in nets else f"{path}.{node}"
        return None if net == "0" else f"v({net})"

    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in cells:
            inner = dict(zip(cells[model][0], [nets.get(node, f"{path}.{node}") for node in nodes]))
            if len(inner) != len(cells[model][0]):
                raise MeasureError(f"{path}.{words[0]}: port count differs from {model}")
            found += transistors(cells, model, f"{path}.{words[0]}", inner)
        elif "fet" in model:
            if len(nodes) != 4:
                raise MeasureError(f"{path}.{words[0]}: a MOS device needs four nodes")
            kind = "p" if "pfet" in model else "n"
            found.append((f"{path}.{words[0]}", kind, [trace(node) for node in nodes]))
        elif "cap_mim" not in model:
            raise MeasureError(f"{path}.{words[0]}: unknown device {model}")
    return found


def device_voltages(devices, waves, vdd):
    """Largest |Vgs|, |Vgd| or |Vds| less vdd, and the largest junction forward bias (V)."""
    stress, junction = -np.inf, -np.inf
    for name, kind, nodes in devices:
        try:
            drain, gate, source, body = np.broadcast_arrays(*(0.0 if node is None else waves[node]
                                                              for node in nodes))
        except KeyError as error:
            raise MeasureError(f"{name}: trace {error} not saved") from error
        across = np.maximum.reduce([np.abs(gate - source), np.abs(gate - drain), np.abs(drain - source)])
        stress = max(stress, np.max(across) - vdd)
        forward = (body - np.minimum(drain, source)) if kind == "n" else (np.maximum(drain, source) - body)
        junction = max(junction, np.max(forward))
    if not devices:
        raise MeasureError("no MOS device found in the switches")
    return {"stress_v": stress, "junction_v": junction}


# switch instances of the track, edges and switch decks, with the nets on their ports
SWITCHES = {"xswp": {"in": "inp", "out": "topp", "en": "en", "vdd": "vdd", "vss": "0"},
            "xswn": {"in": "inn", "out": "topn", "en": "en", "vdd": "vdd", "vss": "0"}}
SWITCH_CELL = "sample_switch"


def switch_devices(cells):
    """Every MOS device of both sample switches of a deck's netlist."""
    return [device for name, nets in SWITCHES.items() for device in transistors(cells, SWITCH_CELL, name, nets)]


def switch_traces(devices):
    """Traces that the device voltages need."""
    return sorted({node for _, _, nodes in devices for node in nodes if node is not None})


# ------------------------------------------------------------------------------
# Raw files and logs
# ------------------------------------------------------------------------------
def read_raw(path, names):
    """Time and the named traces of a transient raw file."""
    from spicelib import RawRead

    path = str(path)
    if not os.path.isfile(path):
        raise MeasureError(f"raw file missing: {path}")
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        time = np.abs(np.real(np.asarray(raw.get_axis())))
    except Exception as error:
        raise MeasureError(f"raw file unreadable: {path}: {error}") from error
    traces = {}
    for name in names:
        key = name.lower()
        if key not in available:
            raise MeasureError(f"trace {name} not in {path}")
        traces[name] = np.real(np.asarray(raw.get_trace(available[key]).get_wave(), dtype=complex))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"time axis of {path} is empty or not increasing")
    for name, wave in traces.items():
        if wave.size != time.size or not np.all(np.isfinite(wave)):
            raise MeasureError(f"trace {name} of {path} is garbled")
    return time, traces


def log_figures(text, names):
    """Values printed once each as "name = number" in a run log."""
    if any(line.lstrip().startswith("Error") for line in text.splitlines()):
        raise MeasureError("ngspice reported an error")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the log prints {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise MeasureError(f"{name} = {found[0]} is not a number") from error
    return figures


def log_series(text, name):
    """Every value printed as "name = number" in a run log, in order."""
    if any(line.lstrip().startswith("Error") for line in text.splitlines()):
        raise MeasureError("ngspice reported an error")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise MeasureError(f"a value of {name} is not a number") from error


def without_failed_measures(text, names):
    """The log less the error lines of the named measures, which a search may fail."""
    failed = re.compile(r"^\s*Error:\s*measure\s+(\S+)")
    expected = {name.lower() for name in names}
    kept = []
    for line in text.splitlines():
        match = failed.match(line)
        if not (match and match.group(1).lower() in expected):
            kept.append(line)
    return "\n".join(kept) + "\n"


def read_log(path):
    """Text of a run log."""
    path = str(path)
    if not os.path.isfile(path):
        raise MeasureError(f"run log missing: {path}")
    return pathlib.Path(path).read_text(errors="replace")


def deck_parameters(deck, names):
    """Numeric .param values of the run's deck; every name must be present."""
    text = pathlib.Path(deck).read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{deck}: no numeric .param {name}")
        values[name] = float(match.group(1))
    return values


def corner_value(name):
    """A corner value that signoff passes to every script, SIGNOFF_VREF for vref."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise MeasureError(f"{key} is not set")
    try:
        return float(os.environ[key])
    except ValueError as error:
        raise MeasureError(f"{key} = {os.environ[key]} is not a number") from error


def decision_figures(text, decisions):
    """Threshold (mV) and the slowest of the timed decisions (ns) of a comparator deck."""
    delays = log_series(text, "delay")
    if len(delays) != decisions:
        raise MeasureError(f"the log times {len(delays)} decisions, not {decisions}")
    threshold = log_figures(text, ["threshold"])["threshold"]
    return {"threshold_mv": 1e3 * threshold, "delay_ns": 1e9 * max(delays)}


def post_step(bench, compute, log="run.log", options=(), argv=None):
    """Post step of a deck bench: prints compute(log text, arguments), returns 1 on a failure.

    options holds (flags, keywords) pairs of further arguments for the parser.
    """
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description=f"{bench} bench post-processing")
    parser.add_argument("--log", type=pathlib.Path, default=folder / log)
    parser.add_argument("--deck", type=pathlib.Path, default=folder / "run.sp")
    for flags, keywords in options:
        parser.add_argument(*flags, **keywords)
    arguments = parser.parse_args(argv)
    try:
        figures = compute(read_log(arguments.log), arguments)
    except (MeasureError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def run_ngspice(folder, name, text, environment=None):
    """Writes NAME.sp in folder, runs it there into NAME.log, and returns the log's text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise MeasureError(f"ngspice exited with {code} in the {name} run")
    return (folder / f"{name}.log").read_text(errors="replace")


def run_side_by_side(decks):
    """Writes each deck as run.sp in its folder, runs all side by side into
    run.log, and returns the folders; an exit code or an error line fails."""
    folders, processes = [], []
    for folder, text in decks:
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        processes.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT), log))
        folders.append(folder)
    failed = []
    for (process, log), folder in zip(processes, folders):
        if process.wait() != 0:
            failed.append(folder.name)
        log.close()
    for folder in folders:
        text = (folder / "run.log").read_text(errors="replace")
        if any(line.lstrip().startswith("Error") for line in text.splitlines()):
            failed.append(f"{folder.name} (error in log)")
    if failed:
        raise MeasureError(f"ngspice failed in {', '.join(failed)}")
    return folders


def rerun_environment(run):
    """The environment of a signoff run's deck rerun by hand: its spice/ start-up folder."""
    for parent in pathlib.Path(run).resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return dict(os.environ, SPICE_USERINIT_DIR=str(parent / "spice"))
    raise MeasureError(f"no spice/.spiceinit above {run}")


def simulated_names(lines, netlist):
    """The deck's lines with nets inside a drawn cell named as its extraction names them.

    An extracted cell is flat, and signoff names a net n of its schematic's
    instance x1 x1_n, so v(xswp.xboost.top) becomes v(xswp.xboost_top) where
    the simulated sample_switch holds no instance xboost.
    """
    inner, cell = {}, None
    for line in logical_lines(pathlib.Path(netlist).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt":
            cell = words[1]
            inner[cell] = set()
        elif words[0] == ".ends":
            cell = None
        elif cell is not None and words[0].startswith("x"):
            inner[cell].add(words[0])
    placed = {}
    for line in lines:
        words = line.split("$")[0].lower().split()
        if words and words[0].startswith("x"):
            placed[words[0]] = [word for word in words if "=" not in word][-1]

    def renamed(match):
        path = match.group(1).split(".")
        if len(path) > 2 and path[1] not in inner.get(placed.get(path[0]), {path[1]}):
            return f"v({path[0]}.{'_'.join(path[1:])})"
        return match.group(0)

    return [re.sub(r"v\(([^)]+)\)", renamed, line) for line in lines]


def print_figures(figures):
    """Figures as "name = value" lines, six digits as ngspice echoes them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix, 2.4f or 2.4e-15; letters after the suffix are a unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in the given direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Sine fit and spectrum
# ------------------------------------------------------------------------------
def fit_sine(instants, values, frequency):
    """Least-squares sine of known frequency with offset: phasor, offset and residual."""
    phase = 2 * np.pi * frequency * np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    if values.size != phase.size or values.size <= basis.shape[1]:
        raise MeasureError(f"{values.size} samples cannot be fitted")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return complex(coefficients[0], coefficients[1]), float(coefficients[2]), residual


def held_tone(time, waves, samples, tone_vpp, frequency):
    """Held tone of a track run, referred to the input through the run's static gain.

    The run takes TRACK_STEPS samples of a full-scale step and then samples of
    the tone. Returns the sampling edges, the static gain, the tone's instants,
    the input tone's phasor, the held tone's gain against the static gain and
    the residual of its fit.
    """
    edges, static_gain, instants, held, source = held_samples(time, waves, samples, tone_vpp)
    input_phasor, gain, residual = tone_gain(instants, held, source, tone_vpp, frequency)
    return edges, static_gain, instants, input_phasor, gain, residual


def held_samples(time, waves, samples, tone_vpp):
    """Sampling edges, static gain, and the tone's instants, held values over the
    static gain and inputs of a track run."""
    enable = waves["v(en)"]
    held = waves["v(topp)"] - waves["v(topn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    if enable.max() - enable.min() < 0.5:
        raise MeasureError("track enable never switches")
    threshold = 0.5 * (enable.max() + enable.min())
    edges = crossings(time, enable, threshold, rising=False)
    edges = edges[edges + TRACK_HOLD <= time[-1]]
    expected = int(samples) + TRACK_STEPS
    if edges.size != expected:
        raise MeasureError(f"{edges.size} samples taken, {expected} expected")

    # The range units attenuate the held value by design, so every held sample
    # is divided by the static gain of the step samples of the same run.
    steps = edges[:TRACK_STEPS]
    step_held = np.interp(steps + TRACK_HOLD, time, held)
    step_input = np.interp(steps, time, source)
    if abs(step_input[0] - step_input[-1]) < 0.5 * tone_vpp:
        raise MeasureError("the step samples see no full-scale step")
    static_gain = (step_held[0] - step_held[-1]) / (step_input[0] - step_input[-1])
    if not STATIC_GAIN_RANGE[0] < static_gain < STATIC_GAIN_RANGE[1]:
        raise MeasureError(f"static gain {static_gain:.4g} is outside {STATIC_GAIN_RANGE}")
    instants = edges[TRACK_STEPS:]
    return (edges, static_gain, instants, np.interp(instants + TRACK_HOLD, time, held) / static_gain,
            np.interp(instants, time, source))


def tone_gain(instants, held, source, tone_vpp, frequency):
    """Input tone's phasor, held tone's gain against it, and the held fit's residual.

    The gain is the held phasor projected on the input's phasor at the same
    instants, so an inverted tone reads -200 % and not 0 %.
    """
    held_phasor, _, residual = fit_sine(instants, held, frequency)
    input_phasor, _, _ = fit_sine(instants, source, frequency)
    if abs(abs(input_phasor) / (tone_vpp / 2) - 1) > 0.01:
        raise MeasureError(f"input tone is {abs(input_phasor):.4g} V, not {tone_vpp / 2:.4g} V")
    gain = (held_phasor * input_phasor.conjugate()).real / abs(input_phasor) ** 2
    return input_phasor, gain, residual


def sinad_db(record, signal_bin):
    """SINAD of a coherently sampled record, no window, against the signal itself."""
    record = np.asarray(record, dtype=float)
    size = record.size
    if size < 8 or not 0 < signal_bin < size // 2:
        raise MeasureError(f"bin {signal_bin} of a {size}-point record is no tone")
    _, power = periodogram(record, window="boxcar", detrend="constant", scaling="spectrum")
    signal = power[signal_bin]
    rest = np.sum(power[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record holds no signal or no error")
    return float(10 * np.log10(signal / rest))


def enob_bits(sinad):
    """Effective number of bits of a SINAD in dB."""
    return (sinad - 1.76) / 6.02
