# PAMSAC

PAMSAC is a 10-bit, 1 MS/s differential SAR ADC for the I or Q baseband of a low-IF receiver, built on
SKY130 at 1.8 V. The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array through
CMOS transmission gates whose nfet gates are bootstrapped, ten decisions of a dynamic preamplifier and a
StrongARM latch find the code, and inverters supplied from the reference move the bottom plates. At every
reset release the controller shorts the comparator inputs to the reference and binary-searches a 6-bit
word that switches MOS capacitance onto one preamplifier output or the other, trimming the comparator
offset. That capacitive trim array is the technique of this design. The VREF halves of bits 6, 5 and 2 are
range units: their bottom plates follow their own side's input while tracking and return to VREF after the
sample, so the array spans the full 1.8 Vpp input despite the top-plate parasitic. The comparator with its
trim array, the DAC array, its drivers and the sample, calibration and range switches are drawn (layout/),
and every bench simulates them from their extracted layouts. The range timing's kit cells, the clock
buffers and the controller's cells are simulated from the kit's own layouts; the top level is not drawn.

```
          1k                                                       VREF (0.9 V, 50 ohm)
 INP ---/\/\--- SWP --+-- top plate P ----+--------------------------+----------+
                      |   CDACP 512 Cu    |  DRVP (inverters) <------|          |
                    CALP <- VREF          |                          |          |
                      |                   v                          |          |
                      |             +-----------+   +---------+   +--+------+   |
                      |             |  PREAMP   |-->|STRONGARM|-->|SR latch |   |
                      |             | + TRIM x6 |   |  LATCH  |   +----+----+   |
                      |             +-----------+   +---------+        |        |
                    CALN <- VREF          ^                            v        |
                      |                   |                    +--------------+ |
 INN ---/\/\--- SWN --+-- top plate N ----+----------------    |  SAR_CTRL    |-+
          1k              CDACN 512 Cu    DRVN (inverters) <---| (hd cells)   |
                                                               +--------------+
 INP, INN ---> range gates ---> bottom plates of bits 6, 5, 2 (VREF halves) while tracking
 CLK (14 MHz, 50 ohm) ---> clock buffer ---> SAR_CTRL, comparator clock buffer
 RST_N, DATA[9:0], DONE, CAL_DONE, TRIM[5:0] <---> SAR_CTRL
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 23ff775 (2026-12-27), which ran `signoff
run` on the seven configurations in signoff/ (178 tests passed first). All seven ended in SIGNOFF PASS:
signoff/pamsac.toml with 44 of 44 specification items met and planted faults 3 of 3 caught, and the six
drawn blocks' configurations each with their own rows. Every converter bench simulates the netlists that
Magic extracts from the comparator, the array sides, their drivers and the sample, calibration and range
switches, as each run's cells.spice says ("cap_dac, extracted by Magic"). The range timing is kit cells with
estimated wires between them, not drawn, so signoff labels the converter rows "on the schematic". The model rows come
from the Python model (model/), whose bench takes every figure it converts with from block runs of the same
corner and mismatch sample on those netlists.

The table below is sign-off's results table of that run by row name, typed by `build/venv/bin/python
doc/tables.py --results --markdown VALUES` from the run's values.csv; section 5 of the datasheet
(doc/datasheet.rst) gives each row's full wording. The worst value is the one nearest its limit or furthest
beyond it.

| Row | Limit | Worst | Where | Status | Source |
| --- | --- | --- | --- | --- | --- |
| offset_calibrated | at least -1.5, at most 1.5 | -1.4267 LSB | ss temp=-40 sample 5 | met | extracted blocks |
| offset_pretrim | no limit | 0.44 LSB | ss temp=-40 sample 1 | measured (stretch) | extracted blocks |
| trim_in_range | at least 1, at most 62 | 44 | ss temp=-40 sample 11 | met | extracted blocks |
| offset_calibrated_1v5 | at least -1.5, at most 1.5 | -0.84 LSB | ss temp=85 vdd=1.5 sample 17 | met (stretch) | extracted blocks |
| calibration_time | at most 10 | 2.3232 us | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| dc_error_typical | at most 2 | 1.2377 LSB | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| dc_error | at most 4 | 1.2377 LSB | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| no_early_code | at most 0 | 0 | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| supply_current | at most 150 | 34.271 uA | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| reference_current | no limit | 3.1394 uA | tt | measured on the schematic (stretch) | transistors, extracted blocks, range timing from kit cells |
| comparator_resolve | at most 12 | 5.0024 ns | ss | met | extracted comparator, array and drivers |
| comparator_noise | at most 0.6 | 0.40554 mV | ff | met on the schematic | extracted comparator, array and drivers, estimate |
| enob | at least 9 | 9.5467 bit | ss temp=85 sample 14 | met on the schematic | model |
| enob_stretch | at least 9.3 | 9.5467 bit | ss temp=85 sample 14 | met on the schematic (stretch) | model |
| monotonic | at most 0 | 0 | ss temp=85 sample 1 | met on the schematic | model |
| model_agreement | at most 1 | 0.69547 LSB | ss temp=85 sample 8 | met on the schematic | model |
| logic_bench | at most 0 | 0 | tt | met | RTL in Icarus |
| logic_reset | at most 0 | 0 | tt | met | RTL in Icarus |
| setup_slack | at least 0 | 6.5736 ns | tt | met | OpenROAD flow |
| hold_slack | at least 0 | 0.1034 ns | tt | met | OpenROAD flow |
| route_violations | at most 0 | 0 | tt | met | OpenROAD flow |
| trim_range | at least 20 | 22.236 mV | ss | met | extracted blocks |
| trim_step | at most 1.32 | 1.2344 mV | ss temp=85 | met | extracted blocks |
| trim_monotonic | at least 0.05 | 0.60938 mV | ss | met | extracted blocks |
| comparator_decisions | at most 0 | 0 | tt | met | extracted blocks |
| comparator_undecided | at most 0 | 0 | tt | met | extracted blocks |
| track_harmonics | at most 0.2 | 0.018915 mV | ss temp=85 | met on the schematic | extracted blocks, range timing from kit cells |
| track_gain | at least -2, at most 2 | -0.032675 % | ss temp=85 | met on the schematic | extracted blocks, range timing from kit cells |
| track_harmonics_cold | at most 0.2 | 0.089643 mV | ss | met on the schematic | extracted blocks, range timing from kit cells |
| track_gain_cold | at least -2, at most 2 | -0.025871 % | ss | met on the schematic | extracted blocks, range timing from kit cells |
| switch_stress | at most 0.1 | 0.073927 V | ss | met on the schematic | extracted blocks, range timing from kit cells |
| switch_junction | at most 0.3 | 0.2222 V | ff | met on the schematic | extracted blocks, range timing from kit cells |
| break_before_make_gate | at least 0 | 0.7235 ns | ff | met on the schematic | extracted blocks, range timing from kit cells |
| break_before_make_drive | at least 0 | 0.6628 ns | ff | met on the schematic | extracted blocks, range timing from kit cells |
| track_top_excursion | at most 0.3 | -0.25059 V | ss temp=85 | met on the schematic | extracted blocks, range timing from kit cells |
| dac_settling | at most 0.1 | 0.00045511 LSB | ss | met | extracted blocks |
| adc_range | at least 0.9 | 0.94291 V | ff | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| adc_top_excursion | at most 0.3 | -0.2733 V | ss | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| adc_trim_in_range | at least 1, at most 62 | 17 | ss | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| adc_offset_trimmed | at least -1.5, at most 1.5 | 0.95943 LSB | tt | met on the schematic | transistors, extracted blocks, range timing from kit cells |
| trimmed_resolve | at most 12 | 5.1414 ns | ss temp=-40 sample 3 | met | extracted blocks |
| trimmed_resolve_wrong | at most 0 | 0 | ss temp=-40 sample 1 | met | extracted blocks |
| comparator_resolve_margin | at most 7 | 5.0024 ns | ss | met | extracted comparator, array and drivers |
| cal_undecided_1v5 | at most 0 | 0 | ss temp=-40 vdd=1.5 sample 1 | met | extracted blocks |
| cal_decision_1v5 | at most 12 | 8.68 ns | ss temp=-40 vdd=1.5 sample 4 | met | extracted blocks |
| cal_offset_typical | at least -1.5, at most 1.5 | -0.6 LSB | tt | met | extracted blocks |
| enob_cold | at least 9 | 9.6311 bit | ss temp=-40 sample 10 | met on the schematic | model |
| model_dnl | at most 1 | 0.19165 LSB | tt | met on the schematic | model |

The drawn blocks' own rows, each from its configuration in the same run and its extracted netlist, are
given below.

| Block | Row | Sign-off's line | Verdict |
| --- | --- | --- | --- |
| comparator | decision_delay | 5.015 ns (at most 12) at ss; 3 values from 2.3086 to 5.015 | pass |
| cap_dac | bit_weight_error | 0.0958646 LSB (at most 0.5) at tt | pass |
| dac_driver | driver_settling | 0.008903111 LSB (at most 0.1) at ss | pass |
| sample_switch | switch_harmonics | 0.062807 mV (at most 0.2) at ss temp=85 | pass |
| sample_switch | switch_stress | 0.0732965 V (at most 0.1) at ss; 3 values from 0.04927 to 0.073297 | pass |
| cal_switch | cal_residual | 0.3196022 % (at most 0.65) at ss | pass |
| range_switch | range_tracking | 0.8061639 ns (at most 1) at ss | pass |

The run is green. trimmed_resolve and trimmed_resolve_wrong, red in the CI run of commit 1469708 on two
samples at ss, -40 C, are met: the cal bench's residual search started on the last trial word instead of the
found one, and the trim lines' move turned its first decision (design failure note on trimmed resolution
with the drawn sample switch). The planted faults were all caught: majority_two by the logic bench,
trim_polarity by the nominal offset row, dac_bits_swapped by model_dnl on the extracted array, centroid_swap
by the comparator's lvs and array_unit_rewired by the array's lvs. CI took 3,512 s of wall time on 8 cores,
within the 60 minutes aimed at by 88 s (design failure note on CI time, sections 7 and 8): the converter
runs took 33.9 to 37.7 CPU-minutes each (two ngspice runs side by side), each model run 94 to 228
CPU-seconds, each trim sweep about 8.5 to 10.4 and each decision sequence about 8.1 to 9.2 CPU-minutes, and
each of the track bench's four pieces about 3.8 to 5.9 CPU-minutes (read once a minute while CI ran), on a
machine loaded to about 11 runs on 8 cores. The run
before it, of commit b224943 with the same figures, took 3,772 s, and the run after it, of commit 7d4fd6d
(these documents and the pending list), 3,459 s with the same figures. The runs of commits 4d16260 and
721c7a4 (two datasheet sentences) gave the same results table row by row but took 3,755 s (451 CPU-minutes)
and 4,613 s (586 CPU-minutes), over the hour on this machine. signoff/pending, which CI prints, holds
the range timing. The crossings run outside CI are in doc/crossings.rst, and the datasheet is
doc/datasheet.rst.

The drawn comparator (doc/comparator_layout.png, drawn by `doc/figures.py` from build/layout/comparator.gds) is shown below.

![comparator layout](doc/comparator_layout.png)

## Use

The make targets are:

| Command | What it does |
|---|---|
| `make typical` (also `slow`, `fast`) | synthesises the controller and runs every bench at that corner through `signoff sim`, the drawn blocks' own benches too |
| `make check` | builds everything from source (Python environment, controller netlist, layouts) and runs the pytest suite of the measurement code; `.ci/run` calls it, then `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the track bench at sf and fs and the converter at ss, 85 C, outside CI (doc/crossings.rst) |
| `make model-long` | runs the model bench at tt, ss, ff and ss at 85 C without mismatch, then its 2^16-point ramp and spectrum (model/long.py), outside CI |
| `make model-accept` | runs the model bench on three mismatch samples at ss, 1.62 V, 85 C and -40 C, then reruns each run's offset deck with a 10 ps step and prints both sets of thresholds (sim/model/accept.py), outside CI |
| `make cal-shifted` | runs the cal deck at tt on the converter bench's +10 and -10 mV shifted dies and prints their trim words (sim/cal/shifted.py), outside CI |
| `make temperature` | runs the track and model benches at ss, 1.62 V, 27 C (20 mismatch samples for the model), the middle point of the datasheet's sampled error and ENOB against temperature, outside CI |

The project needs the sign-off tool `signoff`, installed on the machine, which runs the benches at the
typical, slow and fast corners with fixed-seed mismatch and holds each figure to the specification. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints. The other tools are ngspice, Yosys (with read_slang), Icarus Verilog,
Magic, Netgen, KLayout and the OpenROAD flow scripts with the sky130hd platform, and the SKY130 kit under
`$PDK_ROOT`. Python packages are installed into `build/venv` from `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, `pamsac.spice` on top; `cap_dac.spice` and `dac_driver.spice` are generated by the scripts beside them |
| layout/ | a klayout.db script for each drawn block or pair of like blocks (`comparator.py`, `cap_dac.py`, `dac_driver.py`, `sample_switch.py`, and `tgate.py` for the cal and range switches), each writing build/layout/BLOCK.gds and its picture in doc/ (`--png` or `--png-dir`) |
| model/ | the converter model (`converter.py`, `records.py`) and its long records (`long.py`) |
| rtl/ | `sar_ctrl.sv`, the controller |
| flow/ | synthesis onto sky130_fd_sc_hd (`synth.py`, which types the SPICE netlist) and the OpenROAD flow (`run.sh`) |
| sim/BENCH/ | each bench's `tran.spi` (stimulus, which includes the measures), `tran.meas` (measures) and `tran.py` (post-processing), all sharing `sim/measure.py` and `sim/decks.py`; `sim/edges/tran.spi` is typed by `sim/edges/edges.py` from the track deck, and `sim/track/pieces.py` runs the track deck's record as four runs side by side; `sim/crossings.toml` adds the skewed corners; `sim/model/accept.py` and `sim/cal/shifted.py` set the model's and the converter's searches beside the cal deck's, outside CI |
| signoff/ | the locked limits, `pamsac.toml`, one configuration of kind analog a drawn block (`comparator.toml`, `cap_dac.toml`, `dac_driver.toml`, `sample_switch.toml`, `cal_switch.toml`, `range_switch.toml`), `pending` |
| tests/ | pytest of the measurement code, with its inputs in `tests/cases/`; planted faults in `tests/faults/` |
| doc/ | datasheet, design review table, design failure notes, and the scripts that draw its plots and tables (`figures.py`, `tables.py`, `area.py`) |
