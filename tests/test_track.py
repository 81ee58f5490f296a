# ==============================================================================
# test_track.py  Tests of the track bench post-processing
# ==============================================================================
import pathlib
import re

import numpy as np
import pytest

import measure
from conftest import load_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
tran = load_bench("track")

# ------------------------------------------------------------------------------
# Synthetic bench
# ------------------------------------------------------------------------------
FREQUENCY   = 497.802734375e3
AMPLITUDE   = 0.9
CONVERSION  = 1e-6
TRACK_START = 10e-9
TRACK_END   = 224e-9
SAMPLES     = 228
SUPPLY      = 1.8
ATTENUATION = 0.925
PARAMETERS  = {"tone_frequency": FREQUENCY, "tone_vpp": 2 * AMPLITUDE, "samples": SAMPLES, "vref": 0.9,
               "vdd": SUPPLY}


def source(time, delay=0.0):
    """Differential ideal input: full-scale step over two conversions, then the tone, delay later."""
    tone_start = 2 * CONVERSION
    step = np.where(time < CONVERSION, 0.9, -0.9)
    tone = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (time - tone_start - delay))
    return np.where(time < tone_start, step, np.where(time < tone_start + delay, 0.0, tone))


def bench(gain=0.0, third=0.0, fifth=0.0, offset=0.0, tracking=0.0, swap=False, attenuation=ATTENUATION,
          samples=SAMPLES, delay=0.0):
    """Waveforms of the track bench with a held value of known error, attenuated as by the range units."""
    points, enable, held, ideal = [], [], [], []
    for conversion in range(samples + 2):
        base = conversion * CONVERSION
        edge = base + TRACK_END
        if conversion < 2:
            value = attenuation * (source(np.array([edge]))[0] + tracking)
        elif edge < 2 * CONVERSION + delay:
            value = attenuation * offset
        else:
            phase = 2 * np.pi * FREQUENCY * (edge - 2 * CONVERSION - delay)
            value = attenuation * (AMPLITUDE * (1 + gain) * np.sin(phase) + third * np.sin(3 * phase)
                                   + fifth * np.sin(5 * phase) + offset)
        previous = held[-1] if held else 0.0
        lag = tracking if conversion < 2 else 0.0
        end = source(np.array([edge - 3e-9]), delay)[0] + lag
        for time, level, top in ((base, 0.0, previous),
                                 (base + TRACK_START - 0.5e-9, 0.0, previous),
                                 (base + TRACK_START + 0.5e-9, SUPPLY, None),
                                 (edge - 3e-9, SUPPLY, end),
                                 (edge - 0.5e-9, SUPPLY, end),
                                 (edge, SUPPLY / 2, value),
                                 (edge + 0.5e-9, 0.0, value),
                                 (base + CONVERSION - 1e-9, 0.0, value)):
            points.append(time)
            enable.append(level)
            held.append(source(np.array([time]), delay)[0] if top is None else top)
    time = np.array(points)
    ideal = source(time, delay)
    held = np.array(held)
    if swap:
        held = -held
    waves = {
        "v(en)": np.array(enable),
        "v(topp)": 0.9 + held / 2,
        "v(topn)": 0.9 - held / 2,
        "v(srcp)": 0.9 + ideal / 2,
        "v(srcn)": 0.9 - ideal / 2,
    }
    return time, waves


def with_switch_nodes(time, waves, boost=SUPPLY):
    """Adds the nodes of the test switch netlist, its gate boosted by boost while tracking."""
    waves = dict(waves)
    enable = waves["v(en)"]
    waves["v(vdd)"] = np.full_like(time, SUPPLY)
    for side, source in (("p", "v(srcp)"), ("n", "v(srcn)")):
        switch = f"xsw{side}"
        waves[f"v(in{side})"] = waves[source]
        waves[f"v({switch}.enb)"] = SUPPLY - enable
        waves[f"v({switch}.gate)"] = waves[source] + boost * enable / SUPPLY
        waves[f"v({switch}.xboost.top)"] = waves[source] + boost
    return waves


def write_raw(path, time, waves):
    """Binary raw file in the layout ngspice writes."""
    names = list(waves)
    header = ["Title: track bench test case", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {time.size}",
              "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    rows = np.column_stack([time] + [waves[name] for name in names]).astype("<f8")
    pathlib.Path(path).write_bytes(("\n".join(header) + "\n").encode() + rows.tobytes())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_ideal_sampler():
    figures = tran.track_figures(*bench(), PARAMETERS)
    assert abs(figures["gain_error_pct"]) < 0.01
    assert figures["harm_mv"] < 0.005
    assert figures["settle_lsb"] < 0.01


@pytest.mark.parametrize("gain", [0.015, -0.015])
def test_gain_sign(gain):
    figures = tran.track_figures(*bench(gain=gain), PARAMETERS)
    assert figures["gain_error_pct"] == pytest.approx(100 * gain, abs=0.01)


def test_harmonics_known():
    third, fifth = 0.3e-3, 0.1e-3
    figures = tran.track_figures(*bench(third=third, fifth=fifth), PARAMETERS)
    expected = 1e3 * np.sqrt((third ** 2 + fifth ** 2) / 2)
    assert figures["harm_mv"] == pytest.approx(expected, rel=0.05)


def test_harmonics_scale():
    single = tran.track_figures(*bench(third=0.2e-3), PARAMETERS)["harm_mv"]
    double = tran.track_figures(*bench(third=0.4e-3), PARAMETERS)["harm_mv"]
    assert double / single == pytest.approx(2, rel=0.02)


def test_offset_is_not_harmonic():
    figures = tran.track_figures(*bench(offset=5e-3), PARAMETERS)
    assert figures["harm_mv"] < 0.005


def test_swapped_sides():
    with pytest.raises(measure.MeasureError):
        tran.track_figures(*bench(swap=True), PARAMETERS)


@pytest.mark.parametrize("attenuation", [0.90, 0.95])
def test_static_gain_removed(attenuation):
    figures = tran.track_figures(*bench(attenuation=attenuation), PARAMETERS)
    assert figures["static_gain"] == pytest.approx(attenuation, rel=1e-4)
    assert abs(figures["gain_error_pct"]) < 0.01


def test_harmonics_input_referred():
    third = 0.3e-3
    figures = tran.track_figures(*bench(third=third, attenuation=0.8), PARAMETERS)
    assert figures["harm_mv"] == pytest.approx(1e3 * third / np.sqrt(2), rel=0.05)


def test_static_gain_implausible():
    with pytest.raises(measure.MeasureError):
        tran.track_figures(*bench(attenuation=0.3), PARAMETERS)


def test_no_step():
    time, waves = bench()
    for name in ("v(srcp)", "v(srcn)"):
        waves[name] = np.where(time < 2 * CONVERSION, 0.9, waves[name])
    with pytest.raises(measure.MeasureError):
        tran.track_figures(time, waves, PARAMETERS)


def test_excursion_known():
    time, waves = bench()
    inside = tran.track_figures(time, waves, PARAMETERS)["top_excursion_v"]
    assert inside == pytest.approx(-0.45, abs=0.01)
    for name, spike in (("v(topp)", 1.9), ("v(topn)", -0.05)):
        bumped = dict(waves)
        bumped[name] = waves[name].copy()
        bumped[name][len(time) // 2] = spike
        figure = tran.track_figures(time, bumped, PARAMETERS)["top_excursion_v"]
        assert figure == pytest.approx(0.1 if spike > 1 else 0.05, abs=1e-9)


def test_excursion_ignores_operating_point():
    time, waves = bench()
    waves["v(topp)"] = waves["v(topp)"].copy()
    waves["v(topp)"][0] = -0.3
    figure = tran.track_figures(time, waves, PARAMETERS)["top_excursion_v"]
    assert figure == pytest.approx(-0.45, abs=0.01)


def test_settle_known():
    lsb = 1.8 / 1024
    figures = tran.track_figures(*bench(tracking=-0.25 * lsb), PARAMETERS)
    assert figures["settle_lsb"] == pytest.approx(0.25, rel=0.01)


def test_missing_conversions():
    time, waves = bench()
    keep = time < 100e-6
    with pytest.raises(measure.MeasureError):
        tran.track_figures(time[keep], {name: wave[keep] for name, wave in waves.items()}, PARAMETERS)


def test_wrong_tone():
    time, waves = bench()
    waves["v(srcp)"] = 0.9 + (waves["v(srcp)"] - 0.9) / 2
    waves["v(srcn)"] = 0.9 + (waves["v(srcn)"] - 0.9) / 2
    with pytest.raises(measure.MeasureError):
        tran.track_figures(time, waves, PARAMETERS)


def test_enable_stuck():
    time, waves = bench()
    waves["v(en)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        tran.track_figures(time, waves, PARAMETERS)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def run_files(raw, deck=CASES / "track_run.sp", log=CASES / "track_run.log", cells=CASES / "track_cells.spice"):
    return ["--raw", str(raw), "--deck", str(deck), "--log", str(log), "--cells", str(cells)]


def write_bench(path, **errors):
    time, waves = bench(**errors)
    write_raw(path, time, with_switch_nodes(time, waves))


def test_raw_round_trip(tmp_path, capsys):
    path = tmp_path / "track.raw"
    write_bench(path, gain=0.01, third=0.3e-3)
    assert tran.main(run_files(path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["harm_mv"]) == pytest.approx(0.3 / np.sqrt(2), rel=0.05)
    assert float(printed["sample_off_ns"]) == pytest.approx(1.13)
    assert float(printed["gate_margin_ns"]) == pytest.approx(-0.25)
    assert float(printed["release_margin_ns"]) == pytest.approx(2.5)
    assert float(printed["stress_v"]) == pytest.approx(0.0, abs=0.005)
    assert float(printed["junction_v"]) == pytest.approx(0.0, abs=1e-6)


def test_missing_raw(tmp_path):
    assert tran.main(run_files(tmp_path / "none.raw")) == 1


def test_garbled_raw():
    assert tran.main(run_files(CASES / "track_garbled.raw")) == 1


def test_missing_parameter(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param tone_vpp = 1.6\n")
    path = tmp_path / "track.raw"
    write_bench(path)
    assert tran.main(run_files(path, deck=deck)) == 1


@pytest.mark.parametrize("cut", ["missing", "doubled"])
def test_timing_log_missing_or_doubled(tmp_path, cut):
    lines = (CASES / "track_run.log").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("range_off")] if cut == "missing" else lines + lines[-1:]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    path = tmp_path / "track.raw"
    write_bench(path)
    assert tran.main(run_files(path, log=log)) == 1


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------
def switch_devices():
    cells = tran.subcircuits((CASES / "track_cells.spice").read_text())
    return [device for name, nets in tran.SWITCHES.items()
            for device in tran.transistors(cells, tran.SWITCH_CELL, name, nets)]


def test_devices_flattened():
    devices = {name: nodes for name, _, nodes in switch_devices()}
    assert sorted(devices) == ["xswn.xboost.xlift", "xswn.xinvn", "xswn.xswn",
                               "xswp.xboost.xlift", "xswp.xinvn", "xswp.xswn"]
    assert devices["xswp.xswn"] == ["v(inp)", "v(xswp.gate)", "v(topp)", None]
    assert devices["xswn.xboost.xlift"] == ["v(xswn.gate)", "v(inn)", "v(xswn.xboost.top)",
                                            "v(xswn.xboost.top)"]


@pytest.mark.parametrize("boost, stress", [(SUPPLY, 0.0), (SUPPLY + 0.25, 0.25)])
def test_stress_known(boost, stress):
    time, waves = bench()
    figures = tran.device_voltages(switch_devices(), with_switch_nodes(time, waves, boost), SUPPLY)
    assert figures["stress_v"] == pytest.approx(stress, abs=0.005)


def test_junction_known():
    time, waves = bench()
    waves = with_switch_nodes(time, waves)
    waves["v(xswp.enb)"] = waves["v(xswp.enb)"].copy()
    waves["v(xswp.enb)"][len(time) // 2] = -0.2
    assert tran.device_voltages(switch_devices(), waves, SUPPLY)["junction_v"] == pytest.approx(0.2, abs=1e-6)
    waves["v(xswp.xboost.top)"] = waves["v(xswp.xboost.top)"] - 0.4
    assert tran.device_voltages(switch_devices(), waves, SUPPLY)["junction_v"] > 0.3


def test_stress_trace_missing():
    time, waves = bench()
    waves = with_switch_nodes(time, waves)
    del waves["v(xswn.xboost.top)"]
    with pytest.raises(measure.MeasureError):
        tran.device_voltages(switch_devices(), waves, SUPPLY)


@pytest.mark.parametrize("text", ["", ".subckt sample_switch in out en vdd vss\nxr in out rnone\n.ends\n",
                                  ".subckt sample_switch in out en vdd vss\nxm in en out sky130_fd_pr__nfet_01v8\n.ends\n"])
def test_switch_netlist_garbled(text):
    with pytest.raises(measure.MeasureError):
        tran.transistors(tran.subcircuits(text), tran.SWITCH_CELL, "xswp", tran.SWITCHES["xswp"])


def test_missing_cells(tmp_path):
    path = tmp_path / "track.raw"
    write_bench(path)
    assert tran.main(run_files(path, cells=tmp_path / "none.spice")) == 1


def test_edges_mode(tmp_path, capsys):
    path = tmp_path / "edges.raw"
    write_bench(path, gain=0.01)
    assert tran.main(["--edges"] + run_files(path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "harm_mv" not in printed and "gain_error_pct" not in printed
    assert float(printed["gate_margin_ns"]) == pytest.approx(-0.25)
    assert float(printed["stress_v"]) == pytest.approx(0.0, abs=0.005)


def test_edges_samples_on_peaks():
    deck = ROOT / "sim" / "edges" / "tran.spi"
    text = deck.read_text()
    assert "Generated by sim/edges/edges.py" in text
    assert ".include tran.meas" not in text
    fclk = 14e6
    frequency = 497.802734375e3
    conversion = 14 / fclk
    track_end = 10e-9 + 3 / fclk
    delay = track_end + 4 * conversion - 7 / (4 * frequency)
    samples = int(re.search(r"^\.param samples\s*=\s*(\d+)", text, re.MULTILINE).group(1))
    opens = [k * conversion + track_end for k in range(samples + 2)]
    tone = [np.sin(2 * np.pi * frequency * (t - 2 * conversion - delay)) if t > 2 * conversion + delay else 0.0
            for t in opens]
    assert tone[2] == 0.0
    assert all(abs(value) > np.cos(np.radians(2.5)) for value in tone[3:])
    assert all(np.sign(tone[k]) != np.sign(tone[k + 1]) for k in range(3, len(tone) - 1))
    assert re.search(r"^\.param tone_delay\s*=\s*\{track_end \+ 4\*conversion - 7/\(4\*tone_frequency\)\}", text,
                     re.MULTILINE)


# ------------------------------------------------------------------------------
# Long record in pieces
# ------------------------------------------------------------------------------
pieces = load_bench("track", "pieces")
RECORD = {"samples": SAMPLES, "tone_frequency": FREQUENCY, "tone_vpp": 2 * AMPLITUDE, "conversion_cycles": 14}


def piece_folders(tmp_path, **errors):
    """Raw files of the four pieces, each with the tone delay that pieces.py sets."""
    per_piece = SAMPLES // pieces.PIECES
    folders = []
    for piece in range(pieces.PIECES):
        folder = tmp_path / f"piece{piece}"
        folder.mkdir()
        delay = pieces.delay(piece, per_piece, CONVERSION, FREQUENCY)
        time, waves = bench(samples=per_piece + pieces.LEAD, delay=delay, **errors)
        write_raw(folder / "track.raw", time, with_switch_nodes(time, waves))
        (folder / "run.log").write_text((CASES / "track_run.log").read_text())
        folders.append(folder)
    return folders


def test_record_of_the_track_deck():
    values = pieces.record()
    assert values["samples"] == SAMPLES and values["tone_frequency"] == FREQUENCY


def test_piece_delays_within_a_tone_period():
    per_piece = SAMPLES // pieces.PIECES
    delays = [pieces.delay(piece, per_piece, CONVERSION, FREQUENCY) for piece in range(pieces.PIECES)]
    assert all(0 <= delay < 1 / FREQUENCY for delay in delays)


@pytest.mark.parametrize("errors", [{}, {"third": 0.3e-3}, {"gain": 0.01, "fifth": 0.2e-3}])
def test_pieces_read_as_one_record(tmp_path, errors):
    cells = measure.subcircuits((CASES / "track_cells.spice").read_text())
    found = pieces.figures(piece_folders(tmp_path, **errors), RECORD, CONVERSION, 0.9, SUPPLY, cells)
    whole = tran.track_figures(*bench(**errors), PARAMETERS)
    for name in ("harm_mv", "gain_error_pct", "static_gain"):
        assert found[name] == pytest.approx(whole[name], rel=1e-6, abs=1e-9)


def test_piece_with_a_missing_sample_fails(tmp_path):
    folders = piece_folders(tmp_path)
    time, waves = bench(samples=SAMPLES // pieces.PIECES + pieces.LEAD - 1)
    write_raw(folders[2] / "track.raw", time, with_switch_nodes(time, waves))
    cells = measure.subcircuits((CASES / "track_cells.spice").read_text())
    with pytest.raises(measure.MeasureError):
        pieces.figures(folders, RECORD, CONVERSION, 0.9, SUPPLY, cells)


# ------------------------------------------------------------------------------
# Switch bench: the same device voltages on the switch pair alone
# ------------------------------------------------------------------------------
switch = load_bench("switch")


def switch_deck(path):
    path.write_text("* switch bench parameters for the post-processing tests\n.param vdd=1.8\n"
                    f".param tone_cycles = {FREQUENCY * SAMPLES * CONVERSION!r}\n.param samples = {SAMPLES}\n"
                    ".param tone_vpp = 1.8\n.param conversion_cycles = 14\n")
    return path


def test_switch_stress(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "14e6")
    raw = tmp_path / "switch.raw"
    time, waves = bench()
    write_raw(raw, time, with_switch_nodes(time, waves, boost=1.9))
    arguments = ["--raw", str(raw), "--deck", str(switch_deck(tmp_path / "run.sp")),
                 "--cells", str(CASES / "track_cells.spice")]
    assert switch.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stress_v"]) == pytest.approx(0.1, abs=0.005)
    assert float(printed["harm_mv"]) == pytest.approx(0.0, abs=0.01)


def test_switch_trace_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "14e6")
    raw = tmp_path / "switch.raw"
    time, waves = bench()
    write_raw(raw, time, waves)
    arguments = ["--raw", str(raw), "--deck", str(switch_deck(tmp_path / "run.sp")),
                 "--cells", str(CASES / "track_cells.spice")]
    assert switch.main(arguments) == 1
