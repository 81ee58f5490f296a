# ==============================================================================
# test_adc.py  Measurement code of the whole-converter bench
# ==============================================================================
import pathlib

import numpy as np
import pytest

import adc_records
import measure
from conftest import load_bench

runner = load_bench("adc")
adc = runner.conversion
CASES = pathlib.Path(__file__).resolve().parent / "cases"
DEVICE = "@m.xdut.xcmp.xpre.xm1.msky130_fd_pr__nfet_01v8[delvto]"


# ------------------------------------------------------------------------------
# Gain fit and DC error
# ------------------------------------------------------------------------------
def test_ideal_ramp_has_no_error():
    codes = np.arange(51, 973, 37)
    x = codes - 511.5
    gain, error, _ = adc.fit_gain(codes, x)
    assert gain == pytest.approx(1.0, abs=1e-12)
    assert error == pytest.approx(0.0, abs=1e-9)      # a 512 reference would read 0.5


@pytest.mark.parametrize("offset", [1.5, -1.5])
def test_ramp_with_known_offset_and_gain(offset):
    x = np.linspace(-460, 460, 10)
    codes = 511.5 + 1.04 * x + offset
    gain, error, residual = adc.fit_gain(codes, x)
    assert gain == pytest.approx(1.04, abs=1e-12)     # offset is kept, not fitted
    assert error == pytest.approx(1.5, abs=1e-9)
    assert np.sign(residual[0]) == np.sign(offset)


def test_swapped_input_sign_shows_as_negative_gain():
    x = np.linspace(-460, 460, 10)
    gain, _, _ = adc.fit_gain(511.5 - x, x)
    assert gain == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    x = np.array([-300.0, -100.0, 100.0, 300.0])
    codes = 511.5 + x + np.array([0.25, -3.0, 1.0, 0.5])[::order]
    _, error, _ = adc.fit_gain(codes, x)
    assert error > 2.5


def test_mismatched_lengths_fail():
    with pytest.raises(measure.MeasureError):
        adc.fit_gain([1, 2, 3], [1, 2])


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def test_bus_value_reads_lsb_first():
    time = np.array([0.0, 1.0])
    bits = [np.array([1.8, 1.8]), np.array([0.0, 0.0]), np.array([1.8, 1.8])]
    assert adc.bus_value(time, bits, 0.5, 0.9)[0] == 5


def test_average_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0])
    assert adc.average(time, wave, 0.0, 3.0) == pytest.approx(4.0 / 3.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Whole records from an ngspice run
# ------------------------------------------------------------------------------
def _figures(run_ngspice, early=False):
    folder = run_ngspice(adc_records.deck("adc.raw", early=early))
    time, traces = measure.read_raw(str(folder / "adc.raw"), adc.TRACES)
    return adc.convert_records(time, traces, adc_records.VDD, adc_records.VREF)


def test_records_of_an_ideal_converter(run_ngspice):
    figures, codes, inputs = _figures(run_ngspice)
    assert list(codes) == adc_records.CODES
    assert inputs == pytest.approx(adc_records.INPUTS_LSB, abs=1e-6)
    assert figures["dc_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["cal_time_us"] == pytest.approx(0.9, abs=0.002)
    assert figures["early_codes"] == 0
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["trim_code"] == 37
    assert figures["conversions"] == 3


def test_early_strobe_and_code_are_counted(run_ngspice):
    figures, _, _ = _figures(run_ngspice, early=True)
    assert figures["early_codes"] == 3


# ------------------------------------------------------------------------------
# Two runs into one figure set
# ------------------------------------------------------------------------------
def _result(cal_time, trim, idd, codes, inputs):
    figures = {"cal_time_us": cal_time, "early_codes": 0, "idd_ua": idd, "iref_ua": 2.0,
               "trim_code": trim}
    return figures, np.asarray(codes), np.asarray(inputs, dtype=float)


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_the_worse_of_two_runs(order):
    first = _result(2.3, 30, 90.0, [112, 912], [-399.5, 400.5])
    second = _result(2.5, 40, 110.0, [512, 600], [0.5, 88.5 - 3.0])
    results = [first, second][::order]
    figures, codes, _ = runner.combine(results, 0.9)
    assert figures["cal_time_us"] == pytest.approx(2.5)
    assert figures["trim_code"] == 40
    assert figures["trim_spread"] == 10
    assert figures["idd_ua"] == pytest.approx(100.0)
    assert figures["dc_error_lsb"] > 2.5
    assert figures["conversions"] == 4
    assert abs(figures["offset_lsb"]) > 1.0


def test_offset_of_each_run_keeps_its_sign():
    x = np.array([-400.0, 400.0, -100.0, 100.0])
    up = _result(2.3, 20, 100.0, 511.5 + x[:2] + 1.0, x[:2])
    down = _result(2.3, 43, 100.0, 511.5 + x[2:] - 2.0, x[2:])
    figures, _, _ = runner.combine([up, down], 0.9)
    assert figures["offset_lsb"] == pytest.approx(-2.0, abs=1e-9)


def test_deck_shifts_the_offset_inside_its_control_block():
    text = runner.deck_text([1, 2, 3, 4, 5], "header.spice", "cells.spice", -0.01, [DEVICE])
    control = text[text.index(".control"):]
    assert "+ -0.01" in control and control.index("alter") < control.index("run")


def test_deck_writes_its_measures_after_the_run():
    text = runner.deck_text([1, 2, 3, 4, 5], "header.spice", "cells.spice", 0.01, [DEVICE])
    lines = text.splitlines()
    assert ".include tran.meas" not in lines
    assert lines.index("run") < lines.index("rusage totiter tranpoints trantime") < lines.index("write adc.raw")


def test_runs_shift_the_offset_both_ways_equally_often():
    offsets = [offset for _, offset in runner.RUNS]
    assert sorted(set(offsets)) == [-0.010, 0.010]
    assert offsets.count(0.010) == offsets.count(-0.010)


def test_runs_share_out_every_code_once_across_the_range():
    assert sorted(sum((codes for codes, _ in runner.RUNS), [])) == runner.CODES
    for codes, _ in runner.RUNS:
        assert 2 <= len(codes) <= runner.MOST_CODES
        assert min(codes) < 400 and max(codes) > 650


def test_short_run_holds_its_last_code():
    text = runner.deck_text([51, 460], "header.spice", "cells.spice", 0.01, [DEVICE])
    assert ".param code4 = 460" in text and ".param conversions = 2" in text


def test_too_many_codes_fail():
    with pytest.raises(measure.MeasureError):
        runner.deck_text(list(range(6)), "header.spice", "cells.spice", 0.01, [DEVICE])


# ------------------------------------------------------------------------------
# Offset device, top plates, run time
# ------------------------------------------------------------------------------
def test_schematic_offset_device():
    assert runner.offset_devices((CASES / "offset_schematic.spice").read_text()) == [DEVICE]


def test_extracted_offset_device_is_every_finger():
    devices = runner.offset_devices((CASES / "offset_extracted.spice").read_text())
    assert devices == [f"@m.xdut.xcmp.{name}.msky130_fd_pr__nfet_01v8[delvto]"
                       for name in ["x79", "x83", "x98", "x150"]]


def test_every_finger_is_shifted_in_the_deck():
    devices = runner.offset_devices((CASES / "offset_extracted.spice").read_text())
    text = runner.deck_text([51, 460], "header.spice", "cells.spice", 0.01, devices)
    assert all(f"alter {device} = $&shifted" in text for device in devices)


def test_missing_offset_device_fails():
    with pytest.raises(measure.MeasureError, match="no nfet from inp to xp"):
        runner.offset_devices((CASES / "offset_swapped.spice").read_text())


def test_unmatched_finger_count_fails():
    text = (CASES / "offset_extracted.spice").read_text().replace("X98 xpre_tail inp xp", "X98 xpre_tail inp xq")
    with pytest.raises(measure.MeasureError, match="3 fingers"):
        runner.offset_devices(text)


def test_top_excursion_takes_the_worse_rail():
    traces = {"v(xdut.topp)": np.array([0.9, 1.85, 0.9]), "v(xdut.topn)": np.array([0.9, -0.08, 0.9])}
    assert runner.top_excursion(traces, 1.8) == pytest.approx(0.08)
    inside = {name: np.array([0.5, 1.2]) for name in traces}
    assert runner.top_excursion(inside, 1.8) == pytest.approx(-0.5)


def test_cpu_minutes_of_a_run_log():
    log = "Total iterations = 44811\n\nTransient timepoints = 22405\n\nTransient analysis time = 1503.6\n"
    assert runner.cpu_minutes(log) == pytest.approx(25.06)
    with pytest.raises(measure.MeasureError):
        runner.cpu_minutes("Total iterations = 44811\n")


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_controller_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "PARENTS", ["build/logic/not_there.spice"])
    with pytest.raises(measure.MeasureError):
        runner.deck_text([1, 2, 3, 4, 5], "header.spice", "cells.spice", 0.01, [DEVICE])


def test_raw_without_a_trace_fails(run_ngspice):
    folder = run_ngspice(adc_records.deck("adc.raw"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(folder / "adc.raw"), ["v(not_there)"])


# ------------------------------------------------------------------------------
# Cal deck on the shifted dies
# ------------------------------------------------------------------------------
shifted = load_bench("cal", "shifted")


def test_shift_goes_first_in_the_control_block():
    deck = "* cal\nv1 a 0 1\n.control\nlet word = 32\n.endc\n.end\n"
    device = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto]"
    lines = shifted.shifted_deck(deck, [device], 0.01).splitlines()
    at = lines.index(".control")
    assert lines[at + 1] == f"let shifted = {device} + 0.01"
    assert lines[at + 2] == f"alter {device} = $&shifted"
    assert lines[at + 3] == "let word = 32"


def test_shift_without_a_control_block_fails():
    with pytest.raises(shifted.measure.MeasureError):
        shifted.shifted_deck("* cal\nv1 a 0 1\n.end\n", ["@m.xdut.xm1[delvto]"], 0.01)
