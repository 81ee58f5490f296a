# ==============================================================================
# test_measure.py  Shared measures and the benches' post steps
# ==============================================================================
import os
import pathlib

import numpy as np
import pytest

import measure
from conftest import load_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"

POINTS     = 4096
TONE_BIN   = 2039
FULL_SCALE = 511.5                 # amplitude in LSB of a 10-bit full-scale sine


def quantised_sine(noise_rms=0.0, seed=7):
    """Full-scale 10-bit sine on bin 2039 of 4096, noise added before quantising."""
    # The noise is scaled to exactly its power, and the codes are not clipped to
    # 0 to 1023, since clipping the noise at the peaks would lower the error.
    phase = 2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS + 0.4
    noise = np.zeros(POINTS)
    if noise_rms:
        noise = np.random.default_rng(seed).normal(0.0, 1.0, POINTS)
        noise -= np.mean(noise)
        noise *= noise_rms / np.sqrt(np.mean(noise ** 2))
    return np.round(511.5 + FULL_SCALE * np.sin(phase) + noise)


def expected_sinad(noise_rms):
    return 10 * np.log10((FULL_SCALE ** 2 / 2) / (1 / 12 + noise_rms ** 2))


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def test_ideal_quantiser_is_ten_bits():
    sinad = measure.sinad_db(quantised_sine(), TONE_BIN)
    assert sinad == pytest.approx(expected_sinad(0.0), abs=0.1)
    assert measure.enob_bits(sinad) == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("noise_rms", [2.0, 4.0])
def test_sinad_of_known_noise(noise_rms):
    sinad = measure.sinad_db(quantised_sine(noise_rms), TONE_BIN)
    assert sinad == pytest.approx(expected_sinad(noise_rms), abs=0.1)
    enob = (expected_sinad(noise_rms) - 1.76) / 6.02
    assert measure.enob_bits(sinad) == pytest.approx(enob, abs=0.1 / 6.02)


def test_sinad_of_half_amplitude():
    record = np.round(511.5 + 0.5 * (quantised_sine() - 511.5))
    full = measure.sinad_db(quantised_sine(), TONE_BIN)
    assert measure.sinad_db(record, TONE_BIN) < full - 5.0


@pytest.mark.parametrize("points, error_cycles, error_power", [
    (POINTS, POINTS // 2, 1e-4),
    (POINTS, 5, 0.5e-4),
    (POINTS + 1, 5, 0.5e-4),
])
def test_sinad_counts_each_error_bin_once(points, error_cycles, error_power):
    # A unit tone has power 1/2 and an error of 0.01 has 0.5e-4, except at the
    # Nyquist frequency of an even record, where it has 1e-4.
    n = np.arange(points)
    error = 0.01 * np.cos(2 * np.pi * error_cycles * n / points)
    record = 3.0 + np.sin(2 * np.pi * 101 * n / points) + error
    assert measure.sinad_db(record, 101) == pytest.approx(10 * np.log10(0.5 / error_power), abs=1e-6)


def test_sinad_needs_the_tone_bin():
    with pytest.raises(measure.MeasureError):
        measure.sinad_db(quantised_sine(), POINTS // 2)
    assert measure.sinad_db(quantised_sine(0.3), TONE_BIN - 1) < 0


# ------------------------------------------------------------------------------
# Sine fit and crossings
# ------------------------------------------------------------------------------
def test_fit_known_sine():
    instants = np.arange(228) * 1e-6
    frequency = 497.802734375e3
    phase = 2 * np.pi * frequency * instants
    values = 0.5 * np.sin(phase + 0.3) + 1e-3 * np.sin(3 * phase) + 0.02
    phasor, offset, residual = measure.fit_sine(instants, values, frequency)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-3)
    assert offset == pytest.approx(0.02, abs=1e-4)
    assert np.sqrt(np.mean(residual ** 2)) == pytest.approx(1e-3 / np.sqrt(2), rel=0.05)


def test_fit_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.fit_sine([0.0, 1e-6, 2e-6], [0.0, 0.1, 0.2], 1e5)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.crossings(time, wave, 0.5) == pytest.approx([1.005], abs=0.006)
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([3.0], abs=0.006)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.4, 1.2])
    assert measure.crossings(time, wave, 0.6) == pytest.approx([1.25])
    assert measure.crossings(time, -wave, -0.6, rising=False) == pytest.approx([1.25])


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_raw(tmp_path / "none.raw", ["v(out)"])


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "noise.raw").write_bytes(os.urandom(4096))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "noise.raw", ["v(out)"])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(CASES / "track_garbled.raw", ["v(en)"])


def test_raw_of_a_run(run_ngspice):
    folder = run_ngspice("* ramp\nv1 a 0 pwl(0 0 1u 1)\nr1 a 0 1k\n.tran 10n 1u\n"
                         ".control\nrun\nwrite ramp.raw v(a)\n.endc\n.end\n")
    time, traces = measure.read_raw(folder / "ramp.raw", ["v(a)"])
    assert time[-1] == pytest.approx(1e-6)
    assert np.interp(0.25e-6, time, traces["v(a)"]) == pytest.approx(0.25, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="not in"):
        measure.read_raw(folder / "ramp.raw", ["v(b)"])


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def test_log_figures_read_each_once():
    text = "tclk                =  1.000000e-09\ndelay_ns = 4.9354\noffset = -2.5e-03\n"
    assert measure.log_figures(text, ["delay_ns", "offset"]) == {"delay_ns": 4.9354, "offset": -2.5e-3}


@pytest.mark.parametrize("text", ["other = 1\n", "delay_ns = 4.9\ndelay_ns = 5.1\n", "delay_ns = nan!\n",
                                  "delay_ns = 4.9\nError: no such vector xdut.sp\n"])
def test_log_missing_doubled_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.log_figures(text, ["delay_ns"])


def test_log_series_keeps_order_and_sign():
    text = "delay = 4.1e-09\nx = 1\ndelay = -2.0e-09\n"
    assert measure.log_series(text, "delay") == [4.1e-9, -2.0e-9]
    with pytest.raises(measure.MeasureError):
        measure.log_series(text, "slowest")


def test_expected_measure_failures_are_dropped():
    text = ("Error: measure  tset  when(WHEN) : out of interval\n"
            " meas tran tset when lowest=0.9 fall=1 from=7e-09 failed!\n"
            "offset_post = 1.0e-03\n")
    kept = measure.without_failed_measures(text, ["tset", "tout"])
    assert measure.log_figures(kept, ["offset_post"]) == {"offset_post": 1.0e-3}
    with pytest.raises(measure.MeasureError):
        measure.log_figures(measure.without_failed_measures(text, ["tout"]), ["offset_post"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_log(tmp_path / "run.log")


def test_corner_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    assert measure.corner_value("vref") == 0.9
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(measure.MeasureError):
        measure.corner_value("vref")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_logical_lines_join_and_drop_comments():
    text = ("* title\n.subckt Cell a b\n+ c $ ports\n\n  * note\nXm1 a b c sky130_fd_pr__nfet_01v8\n"
            "+  w=1 l=0.15\n.ends\n")
    assert measure.logical_lines(text) == [".subckt Cell a b c",
                                           "Xm1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"]


# ------------------------------------------------------------------------------
# Post steps of the deck benches
# ------------------------------------------------------------------------------
def post(bench, log_text, tmp_path, capsys, *arguments):
    """Exit status and printed figures of a bench's tran.py on a log."""
    log = tmp_path / "run.log"
    if log_text is not None:
        log.write_text(log_text)
    status = load_bench(bench).main(["--log", str(log), *arguments])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed


def delays_log(delays, threshold):
    return "".join(f"delay = {delay!r}\n" for delay in delays) + f"threshold = {threshold!r}\n"


def test_comparator_takes_the_slowest(tmp_path, capsys):
    status, printed = post("comparator", delays_log([4.1e-9, 4.9e-9, 4.2e-9, 4.3e-9, 4.0e-9], -1.2e-3),
                           tmp_path, capsys)
    assert status == 0
    assert printed == {"threshold_mv": pytest.approx(-1.2), "delay_ns": pytest.approx(4.9)}


def test_resolve_needs_every_decision(tmp_path, capsys):
    status, _ = post("resolve", delays_log([4.1e-9] * 5, 1e-3), tmp_path, capsys)
    assert status == 1
    status, printed = post("resolve", delays_log([4.1e-9] * 5 + [6.0e-9], 1e-3), tmp_path, capsys)
    assert status == 0 and printed["delay_ns"] == pytest.approx(6.0)


@pytest.mark.parametrize("bench", ["comparator", "resolve", "settle", "cal", "sequence"])
def test_post_fails_on_missing_log(bench, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    arguments = ["--deck", str(tmp_path / "run.sp")] if bench == "sequence" else []
    (tmp_path / "run.sp").write_text("compose slot   values 1 2\n")
    assert post(bench, None, tmp_path, capsys, *arguments)[0] == 1


def test_settle_in_lsb_of_the_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    lsb = 1.8 / 1024
    status, printed = post("settle", f"settle_error = {0.05 * lsb!r}\nsettle_step = 0.2\n", tmp_path, capsys)
    assert status == 0
    assert printed == {"error_lsb": pytest.approx(0.05), "step_mv": pytest.approx(200.0)}
    assert post("settle", "settle_error = 1e-5\n", tmp_path, capsys)[0] == 1


def cal_log(pre, post_offset, above, below):
    return ("Error: measure  tset  when(WHEN) : out of interval\n"
            f"offset_pre = {pre!r}\noffset_post = {post_offset!r}\n"
            f"delay_above = {above!r}\ndelay_below = {below!r}\ndecide_max = 1.32e-08\n"
            "trim_code = 41\nundecided = 1\n")


@pytest.mark.parametrize("order", [1, -1])
def test_cal_offsets_in_lsb_and_slower_side(order, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    lsb = 1.8 / 1024
    above, below = [9.7e-9, 8.5e-9][::order]
    status, printed = post("cal", cal_log(-4.9 * lsb, 0.52 * lsb, above, below), tmp_path, capsys)
    assert status == 0
    assert printed == {"offset_pretrim_lsb": pytest.approx(-4.9), "offset_lsb": pytest.approx(0.52),
                       "resolve_ns": pytest.approx(9.7), "undecided": 1, "decision_ns": pytest.approx(13.2)}


def test_cal_needs_the_search_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    text = cal_log(0.0, 0.0, 1e-9, 1e-9)
    assert post("cal", text.replace("undecided = 1\n", ""), tmp_path, capsys)[0] == 1
    assert post("cal", text.replace("decide_max", "decide"), tmp_path, capsys)[0] == 1


def test_cal_fails_on_an_unexpected_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    text = cal_log(0.0, 0.0, 1e-9, 1e-9).replace("measure  tset", "measure  tclk")
    assert post("cal", text, tmp_path, capsys)[0] == 1


def test_trim_sweep(tmp_path, capsys):
    offsets = -20e-3 + 0.7e-3 * np.arange(64)
    offsets[40] += 0.3e-3
    text = "".join(f"word_offset = {float(value)!r}\n" for value in offsets)
    status, printed = post("cal", text, tmp_path, capsys, "--sweep")
    assert status == 0
    assert printed["range_mv"] == pytest.approx(20.0)
    assert printed["step_max_mv"] == pytest.approx(1.0)
    assert printed["step_min_mv"] == pytest.approx(0.4)
    assert printed["step_mean_mv"] == pytest.approx(0.7)
    assert post("cal", text.split("\n", 1)[1], tmp_path, capsys, "--sweep")[0] == 1


def sequence_log(rows):
    lines = []
    for slot, expect, decision, late, delay in rows:
        lines += [f"slot {slot} expect {expect} decision {decision} late {late}", f"delay = {delay!r}"]
    return "\n".join(lines + ["threshold = -7.415771484375e-04", "lsb = 1.7578125e-03"]) + "\n"


def test_sequence_counts_wrong_and_late(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("compose slot   values 1 2 4\n")
    rows = [(1, 0, 0, 0, 4.0e-9), (2, 1, 0, 1, 15e-9), (4, 1, 1, 0, 5.0e-9)]
    status, printed = post("sequence", sequence_log(rows), tmp_path, capsys, "--deck", str(deck))
    assert status == 0
    assert printed == {"threshold_lsb": pytest.approx(-0.421875, abs=1e-6), "decisions": 3, "wrong": 1,
                       "undecided": 1, "slowest_ns": pytest.approx(15.0)}
    status, _ = post("sequence", sequence_log(rows[:2]), tmp_path, capsys, "--deck", str(deck))
    assert status == 1


def test_logic_log(tmp_path, capsys):
    good = "case zero offset\nfailures = 0\nreset_unknowns = 0\n"
    assert post("logic", good, tmp_path, capsys) == (0, {"failures": 0, "reset_unknowns": 0})
    failed = "case zero offset\nFAIL at 10.0 ns: code 3\nfailures = 1\nreset_unknowns = 0\n"
    assert post("logic", failed, tmp_path, capsys) == (0, {"failures": 1, "reset_unknowns": 0})
    for text in ("case zero offset\nFAIL at 10.0 ns: code 3\nfailures = 0\nreset_unknowns = 0\n",
                 "case zero offset\nfailures = 0\n", "failures = 0\nfailures = 0\nreset_unknowns = 0\n"):
        assert post("logic", text, tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("text, value", [("2.38823e-15", 2.38823e-15), ("3f", 3e-15), ("1.5p", 1.5e-12),
                                         ("2meg", 2e6), ("4.7uF", 4.7e-6), ("10", 10.0)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_an_expression():
    with pytest.raises(measure.MeasureError):
        measure.spice_number("{cw}")
