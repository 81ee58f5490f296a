# ==============================================================================
# test_model.py  Converter model and its bench's measurement code
# ==============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from conftest import load_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sim"))

import converter  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402

bench = load_bench("model")
VREF = 0.9


# ------------------------------------------------------------------------------
# Arrays of known weights
# ------------------------------------------------------------------------------
def array(parasitic_units=100.0, units=None, left=0.0):
    """Blocks of an array with exact binary halves; 100 parasitic units give a 0.9 V range."""
    units = units or {bit: 2 ** bit for bit in range(9)}
    total = 2 * sum(units.values()) + 2 + parasitic_units
    step = {side: np.array([[VREF * units[bit] / total] * 2 for bit in range(9)]) for side in "pn"}
    return converter.Blocks(
        vref=VREF, step=step, left={side: np.full((9, 2), left) for side in "pn"},
        top_capacitance={"p": 2.7e-12, "n": 2.7e-12}, temperature_c=85.0, offset_word32=0.0,
        trim_step=1.2e-3 * 2.0 ** np.arange(6), noise_rms=0.0)


def swapped():
    units = {bit: 2 ** bit for bit in range(9)}
    units[6], units[7] = units[7], units[6]
    return array(units=units)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def test_ideal_array_has_no_missing_code():
    inputs, codes = records.ramp(array(), 0.0)
    assert records.missing_codes(codes) == 0
    assert records.falling_codes(codes) == 0
    dnl, inl = records.linearity(codes)
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


def test_ideal_array_enob_is_ten_bits():
    codes = records.tone(array(), 0.0, np.random.default_rng(3))
    enob = measure.enob_bits(measure.sinad_db(codes, records.TONE_BIN))
    assert enob == pytest.approx(10.0, abs=0.1)


def test_swapped_bits_give_large_dnl_and_no_falling_code():
    inputs, codes = records.ramp(swapped(), 0.0)
    dnl, _ = records.linearity(codes)
    assert np.max(np.abs(dnl)) > 30
    assert records.missing_codes(codes) > 100
    assert records.falling_codes(codes) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_input_sign_sets_the_code_half(sign):
    code = converter.convert(array(), np.array([sign * 0.3]), 0.0)[0]
    assert (code > 600) if sign > 0 else (code < 424)


def test_zero_input_is_the_middle_transition():
    codes = converter.convert(array(), np.array([-1e-5, 1e-5]), 0.0)
    assert list(codes) == [511, 512]


def test_feedthrough_moves_codes_as_an_input_shift():
    blocks = array()
    blocks.feedthrough = 1e-3
    inputs = np.linspace(-0.8, 0.8, 4001)
    moved = np.full((converter.BITS, inputs.size), 0.5)
    kept = 1 - blocks.range_share("p")          # the range halves' return scales the held input
    shifted = converter.convert(blocks, inputs + blocks.feedthrough * 0.5 / kept, 0.0)
    assert np.array_equal(converter.convert(blocks, inputs, 0.0, moved=moved), shifted)


def test_feedthrough_of_a_late_decision_only():
    blocks = array()
    blocks.feedthrough = 1e-3
    inputs = np.linspace(-0.8, 0.8, 4001)
    moved = np.zeros((converter.BITS, inputs.size))
    moved[-1] = 0.9
    codes = converter.convert(blocks, inputs, 0.0, moved=moved)
    plain = converter.convert(blocks, inputs, 0.0)
    assert np.all(np.abs(codes - plain) <= 1)
    assert np.any(codes != plain)


def test_tone_without_feedthrough_is_unchanged():
    blocks = array()
    codes = records.tone(blocks, 0.0, np.random.default_rng(3))
    phase = 2 * np.pi * records.TONE_BIN * np.arange(records.TONE_POINTS) / records.TONE_POINTS + 0.1
    plain = converter.convert(blocks, 0.9 * np.sin(phase), 0.0, rng=np.random.default_rng(3),
                              phase=np.mod(phase, 2 * np.pi))
    assert np.array_equal(codes, plain)


def test_decisions_follow_the_clock():
    delays = records.decision_delays()
    assert delays.size == converter.BITS
    assert delays[0] == pytest.approx(0.5 / 14e6)
    assert np.allclose(np.diff(delays), 1 / 14e6)


@pytest.mark.parametrize("coupling, expected", [("", 0.0), ("cw1 in out 2.4e-15\ncw2 out in 0.6f", 3e-15 / 3.003e-12)])
def test_feedthrough_share_counts_in_to_out(tmp_path, coupling, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sample_switch in out en vdd vss\nx1 in gate out vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15\n"
                       f"{coupling}\ncw3 in vss 9f\n.ends\n.subckt other in out\ncw4 in out 1p\n.ends\n")
    share = bench.feedthrough_share(netlist, {"p": 3e-12, "n": 2.9e-12})
    assert share == pytest.approx(expected * 3.003e-12 / 2.903e-12 if expected else 0.0, rel=1e-6)


def test_range_clips_at_the_ends():
    codes = converter.convert(array(), np.array([-0.95, 0.95]), 0.0)
    assert list(codes) == [0, 1023]


def test_range_units_widen_the_range():
    # without parasitic the range units leave 1.0 V of range; with 100 units 0.9 V
    narrow = converter.convert(array(100.0), np.array([0.85]), 0.0)[0]
    wide = converter.convert(array(0.0), np.array([0.85]), 0.0)[0]
    assert narrow == pytest.approx(511.5 + 0.85 / 0.9 * 512, abs=1)
    assert wide < narrow - 40


def test_threshold_shifts_the_transfer():
    lsb = 2 * VREF / 1024
    codes = converter.convert(array(), np.array([0.5 * lsb]), 2 * lsb)
    assert codes[0] in (509, 510)


def test_unsettled_steps_move_codes():
    inputs = np.linspace(-0.8, 0.8, 4001)
    settled = converter.convert(array(), inputs, 0.0)
    late = converter.convert(array(left=0.05), inputs, 0.0)
    assert np.count_nonzero(settled != late) > 100


def test_noise_only_with_a_generator():
    inputs = np.full(2000, 0.1 * 2 * VREF / 1024)
    quiet = converter.convert(array(), inputs, 0.0)
    blocks = array()
    blocks.noise_rms = 1e-3
    noisy = converter.convert(blocks, inputs, 0.0, rng=np.random.default_rng(1))
    assert np.ptp(quiet) == 0
    assert np.ptp(noisy) >= 2


def test_track_harmonic_appears_at_its_order():
    blocks = array()
    blocks.track_harmonics = np.array([[0.0, 0.0], [0.0, 2e-3], [0.0, 0.0], [0.0, 0.0]])
    codes = records.tone(blocks, 0.0, np.random.default_rng(5))
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    third = (3 * records.TONE_BIN) % records.TONE_POINTS
    third = min(third, records.TONE_POINTS - third)
    expected = 2e-3 / (2 * VREF / 1024) * records.TONE_POINTS / 2
    assert spectrum[third] == pytest.approx(expected, rel=0.2)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_word32, expected", [(-10e-3, 40), (5e-3, 27)])
def test_search_finds_the_last_word_below_zero(offset_word32, expected):
    blocks = array()
    blocks.offset_word32 = offset_word32
    blocks.trim_step = 1.2e-3 * 2.0 ** np.arange(6)
    code = converter.calibrate(blocks, np.random.default_rng(0), noisy=False)
    assert code == expected
    assert blocks.offset(code) < 0 <= blocks.offset(code + 1)


def test_offset_of_a_word_adds_its_bits():
    blocks = array()
    blocks.offset_word32 = 1e-3
    blocks.trim_step = np.array([1, 2, 4, 8, 16, 32]) * 1e-3
    assert blocks.offset(32) == pytest.approx(1e-3)
    assert blocks.offset(33) == pytest.approx(2e-3)
    assert blocks.offset(0) == pytest.approx(-31e-3)
    assert blocks.offset(63) == pytest.approx(32e-3)


def test_majority_outvotes_one_noisy_comparison():
    blocks = array()
    blocks.offset_word32 = -0.2e-3
    blocks.noise_rms = 0.1e-3
    codes = {converter.calibrate(blocks, np.random.default_rng(seed)) for seed in range(20)}
    assert codes <= {31, 32, 33}


# ------------------------------------------------------------------------------
# Bench measurement code
# ------------------------------------------------------------------------------
def offset_log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_offset_log_gives_each_trim_step():
    values = {"offset_w32": 2e-3, "offset_w33": 3.1e-3, "offset_w34": 4.4e-3, "offset_w36": 6.8e-3,
              "offset_w40": 11.6e-3, "offset_w48": 21.2e-3, "offset_w0": -36e-3, "trim_code": 26,
              "offset_trimmed": -0.3e-3, "undecided": 0, "widened": 0, "runs": 57}
    found, steps = bench.offset_figures(offset_log(values))
    assert steps == pytest.approx([1.1e-3, 2.4e-3, 4.8e-3, 9.6e-3, 19.2e-3, 38e-3])
    assert found["offset_trimmed"] == pytest.approx(-0.3e-3)


TOY_COMPARATOR = """* toy comparator with the cal bench's sources and nodes
.param vdd = 1.8
.param offset = {offset}
.param s0 = {s0} s1 = {s1} s2 = {s2} s3 = {s3} s4 = {s4} s5 = {s5}
vsp  inp 0 0.9
vsn  inn 0 0.9
vcen cen 0 0
vsen sen 0 pwl(0 0 3n 0 4n 0)
vt5  t5 0 pwl(0 1.8 1n 1.8 2n 1.8)
vt4  t4 0 pwl(0 0 1n 0 2n 0)
vt3  t3 0 pwl(0 0 1n 0 2n 0)
vt2  t2 0 pwl(0 0 1n 0 2n 0)
vt1  t1 0 pwl(0 0 1n 0 2n 0)
vt0  t0 0 pwl(0 0 1n 0 2n 0)
vclk clk 0 pwl(0 0 6n 0 7n 1.8)
vdip dip 0 pwl({dip})
xdut inp inn clk t5 t4 t3 t2 t1 t0 dip outp toy
.subckt toy inp inn clk t5 t4 t3 t2 t1 t0 dip outp
bth  th 0 v = offset + s0*v(t0)/vdd + s1*v(t1)/vdd + s2*v(t2)/vdd + s3*v(t3)/vdd + s4*v(t4)/vdd
+              + s5*(v(t5)/vdd - 1)
bon  on 0 v = 0.5*(1 + tanh((v(clk) - vdd/2)/0.05))*0.5*(1 + tanh((v(inp) - v(inn) - v(th))/1e-9))
boff off 0 v = 0.5*(1 + tanh((v(clk) - vdd/2)/0.05))*0.5*(1 - tanh((v(inp) - v(inn) - v(th))/1e-9))
bsp  sp 0 v = vdd*(1 - v(on))*(1 - v(dip))
bsn  sn 0 v = vdd*(1 - v(off))*(1 - v(dip))
bout out 0 v = vdd*v(on)
rout out outp 1k
cout outp 0 1p
.ends toy
.ic v(outp)=0
.csparam half      = 0.9
.csparam vhigh     = 1.8
.csparam vcm       = 0.9
.csparam tword     = 1n
.csparam tword_end = 2n
.csparam topen     = 3n
.csparam topen_end = 4n
.csparam tfire     = 6n
.csparam tstop     = 21n
.csparam tlong     = 41.7n
.include {meas}
.end
"""


NO_DIP           = "0 0"
DIP_AFTER_CLOCK  = "0 0 6.3n 0 6.4n 1 6.8n 1 6.9n 0"
DIP_AT_START     = "0 1 0.5n 1 0.6n 0"


@pytest.mark.parametrize("offset_word32, steps, dip, widened", [
    (4.6e-3, [1.14e-3, 2.13e-3, 4.39e-3, 8.6e-3, 17e-3, 34.06e-3], NO_DIP, False),
    (4.6e-3, [1.14e-3, 2.13e-3, 4.39e-3, 8.6e-3, 17e-3, 34.06e-3], DIP_AFTER_CLOCK, False),
    (4.6e-3, [1.14e-3, 2.13e-3, 4.39e-3, 8.6e-3, 17e-3, 34.06e-3], DIP_AT_START, False),
    (30e-3, [0.8e-3, 3e-3, 4.4e-3, 8.6e-3, 17e-3, 8e-3], NO_DIP, True),
])
def test_offset_search_finds_each_threshold(tmp_path, offset_word32, steps, dip, widened):
    # A dip after the clock edge pulls both latch sides low before the output
    # moves, and one from the start fires the stop at the first point, so every run
    # stops early and must be repeated whole. The fourth comparator lies
    # outside every first bracket: beyond 24 mV at word 32, bit 5 under
    # 10 mV, and bits 4, 1 and 0 far from half the next.
    values = {f"s{bit}": step for bit, step in enumerate(steps)}
    deck = TOY_COMPARATOR.format(offset=offset_word32, dip=dip, meas=bench.HERE / "offset.meas", **values)
    found, measured = bench.offset_figures(measure.run_ngspice(tmp_path, "offset", deck))
    blocks = array()
    blocks.offset_word32 = offset_word32
    blocks.trim_step = np.array(steps)
    for word in (32, *bench.TRIAL_WORDS, 0):
        assert found[f"offset_w{word}"] == pytest.approx(blocks.offset(word), abs=30e-6)
    assert measured == pytest.approx(steps, abs=60e-6)
    code = converter.calibrate(blocks, np.random.default_rng(0), noisy=False)
    assert found["trim_code"] == code
    assert found["offset_trimmed"] == pytest.approx(blocks.offset(code), abs=30e-6)
    assert found["undecided"] == 0
    assert (found["widened"] > 0) == widened
    assert (found["runs"] > 57) == widened


def test_offset_log_missing_a_word_fails():
    with pytest.raises(measure.MeasureError):
        bench.offset_figures(offset_log({"offset_w32": 2e-3, "trim_code": 26}))


@pytest.mark.parametrize("garble", ["widened = 0\n", "runs = 57\n"])
def test_offset_log_without_its_counts_fails(garble):
    values = {f"offset_w{word}": 1e-3 for word in (32, 33, 34, 36, 40, 48, 0)}
    values.update({"trim_code": 26, "offset_trimmed": -0.3e-3, "undecided": 0, "widened": 0, "runs": 57})
    with pytest.raises(measure.MeasureError):
        bench.offset_figures(offset_log(values).replace(garble, ""))


def test_every_half_has_its_own_slot():
    slots = [bench.slot_of(side, bit, half) for side in "pn" for bit in range(9) for half in "hl"]
    assert sorted(slots) == list(range(36))


def test_range_halves_get_both_gates():
    lines = bench.driver_sources()
    for net in ("dph6", "uph6", "dnh2", "unh2", "dpl6"):
        assert any(line.startswith(f"v{net} ") for line in lines)
    assert not any(line.startswith("vuph7 ") for line in lines)


@pytest.mark.parametrize("start", [0.0, 0.7, -2.0])
def test_tone_phase_puts_the_tone_on_a_sine(start):
    frequency = records.TONE_BIN / records.TONE_POINTS * 1e6
    instants = np.arange(11) * 2 / (11 * frequency) + 1.2e-6
    tone = 0.9 * np.sin(2 * np.pi * frequency * instants + start)
    phasor, _, _ = measure.fit_sine(instants, tone, frequency)
    phase = bench.tone_phase(phasor, instants, frequency)
    assert np.max(np.abs(0.9 * np.sin(phase) - tone)) < 1e-9


def test_timed_keeps_the_cpu_of_its_own_run():
    cpu = {}
    # the child spins until its own CPU time passes 0.5 s, on any machine
    busy = [sys.executable, "-c", "import time\nwhile time.process_time() < 0.5: pass"]
    result = bench.timed(cpu, "busy", subprocess.run, busy)
    bench.timed(cpu, "idle", subprocess.run, [sys.executable, "-c", "pass"])
    assert result.returncode == 0
    assert cpu["busy"] >= 0.5
    assert cpu["idle"] < cpu["busy"] / 2


def test_missing_dac_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.dac_figures(tmp_path, 14e6, 1e-9)


def test_circuit_lines_stop_at_the_measures(tmp_path):
    deck = tmp_path / "tran.spi"
    deck.write_text("title\nv1 a 0 1\n.include tran.meas\n.end\n")
    assert bench.circuit_lines(deck) == ["v1 a 0 1"]
    deck.write_text("title\nv1 a 0 1\n")
    with pytest.raises(bench.BenchError):
        bench.circuit_lines(deck)


# ------------------------------------------------------------------------------
# Acceptance of the offset run against a fine-step reference
# ------------------------------------------------------------------------------
accept = load_bench("model", "accept")


def test_reference_has_no_stops_and_a_fine_step():
    text = accept.reference_measures((bench.HERE / "offset.meas").read_text())
    words = [line.split() for line in text.splitlines()]
    assert not any(line[:2] == ["stop", "when"] for line in words)
    assert not any(line[:1] == [".options"] for line in words)
    assert ["let", "tmax", "=", "10e-12"] in words
    assert ["compose", "trial_steps", "values", "13", "13", "10", "9", "8", "7", "7"] in words
    assert ["let", "residual_steps", "=", "8"] in words


def test_reference_without_a_step_line_fails():
    with pytest.raises(measure.MeasureError):
        accept.reference_measures("let tmax = 100e-12\n")


def test_reference_finds_the_toy_thresholds(tmp_path):
    # a run folder as signoff leaves it: its offset deck, and spice/ above it
    steps = [1.14e-3, 2.13e-3, 4.39e-3, 8.6e-3, 17e-3, 34.06e-3]
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    run = tmp_path / "spec" / "model" / "ss_sample_1"
    run.mkdir(parents=True)
    values = {f"s{bit}": step for bit, step in enumerate(steps)}
    (run / "offset.sp").write_text(TOY_COMPARATOR.format(offset=4.6e-3, dip=DIP_AT_START,
                                                         meas=bench.HERE / "offset.meas", **values))
    found = accept.thresholds(accept.reference_run(run))
    assert "let tmax      = 10e-12" in (run / "reference.meas").read_text()
    blocks = array()
    blocks.offset_word32 = 4.6e-3
    blocks.trim_step = np.array(steps)
    for word in accept.WORDS:
        assert found[f"offset_w{word}"] == pytest.approx(blocks.offset(word), abs=8e-6)


def test_reference_without_spice_folder_fails(tmp_path):
    (tmp_path / "offset.sp").write_text(f"* deck\n.include {bench.HERE / 'offset.meas'}\n.end\n")
    with pytest.raises(measure.MeasureError):
        accept.reference_run(tmp_path)


# ------------------------------------------------------------------------------
# Probes into drawn cells
# ------------------------------------------------------------------------------
DECK_LINES = ["xswp inp topp en vdd vss sample_switch   $ booster inside",
              ".ic v(xswp.xboost.top)={vcm+vdd} v(topp)={vcm}"]
SCHEMATIC = """.subckt sample_switch in out en vdd vss
xboost in gate en enb vdd vss bootstrap
.ends
"""
EXTRACTED = """.subckt sample_switch in out en vdd vss
X0 xboost_top xboost_bottom sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends
"""


@pytest.mark.parametrize("netlist, expected", [
    (SCHEMATIC, ".ic v(xswp.xboost.top)={vcm+vdd} v(topp)={vcm}"),
    (EXTRACTED, ".ic v(xswp.xboost_top)={vcm+vdd} v(topp)={vcm}"),
])
def test_initial_conditions_follow_the_simulated_netlist(tmp_path, netlist, expected):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    assert measure.simulated_names(DECK_LINES, path)[1] == expected
