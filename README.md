# PAMSAC

PAMSAC is a 10-bit, 1 MS/s differential SAR ADC for the I or Q baseband of a low-IF receiver, built on
SKY130 at 1.8 V. The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array through
CMOS transmission gates whose nfet gates are bootstrapped, ten decisions of a dynamic preamplifier and a StrongARM latch find the code, and
inverters supplied from the reference move the bottom plates. At every reset release the controller
shorts the comparator inputs to the reference and binary-searches a 6-bit word that switches MOS
capacitance onto one preamplifier output or the other, trimming the comparator offset. That capacitive
trim array is the technique of this design. The VREF halves of bits 6, 5 and 2 are range units: their bottom
plates follow their own side's input while tracking and return to VREF after the sample, so the array spans
the full 1.8 Vpp input despite the top-plate parasitic. The comparator with its trim array is drawn
(layout/comparator.py) and every bench simulates its extracted netlist.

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

The figures below come from `.ci/run` on a clean clone of commit e75d645 (2026-12-26), which ran
`signoff run` on signoff/comparator.toml (SIGNOFF PASS) and on signoff/pamsac.toml (SIGNOFF OPEN, 33 of 34
specification items met, the open one listed in signoff/pending). The comparator with its trim array is
drawn and extracted: every bench simulates the netlist that Magic extracts from build/layout/comparator.gds,
as each run's cells.spice shows ("comparator, extracted by Magic"). The sampling, calibration and range
switches, the arrays, their drivers and the range timing are still schematics with estimated wire loads,
and the controller's kit cells are simulated from their own extracted layouts, so signoff labels the
converter rows "on the schematic". The model rows come from the Python model (model/), whose bench takes
every figure it converts with from block runs of the same corner and mismatch sample.

Each row below gives the worst figure of that run, where it was found, and the netlist it came from.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Offset after calibration (offset_calibrated) | within 1.5 LSB | -0.52 to +0.12 LSB, 40 of 40 samples | ss, 1.62 V, -40 and 85 C | extracted comparator |
| Offset before trim (offset_pretrim) | reported | -4.92 to +3.32 LSB | same | extracted comparator |
| Final trim word (trim_in_range) | 1 to 62 | 23 to 43 | same | extracted comparator |
| Offset after calibration at 1.5 V (stretch) | within 1.5 LSB | not measured: 1 of 40 runs left four search comparisons unresolved | ss, 1.5 V | extracted comparator |
| Calibration time (calibration_time) | at most 10 us | 2.32 us | tt | whole converter |
| DC error, ten inputs (dc_error_typical) | at most 2 LSB | 0.68 LSB | tt | whole converter |
| DC error, ten inputs (dc_error) | at most 4 LSB | 0.68, 0.50, 0.60 LSB | tt, ss, ff | whole converter |
| Codes before CAL_DONE (no_early_code) | 0 | 0 | tt, ss, ff | whole converter |
| Supply current (supply_current) | at most 150 uA | 35.6 uA | tt, 1.8 V, 1 MS/s | whole converter |
| Reference current (reported) | reported | 3.18 uA | tt | whole converter |
| Comparator resolution of 0.9 mV (comparator_resolve) | at most 12 ns | 9.77 ns | ss, 1.62 V, -40 C | extracted comparator |
| Comparator input noise, estimate from .noise (comparator_noise) | at most 0.6 mV | 0.31, 0.24, 0.41 mV | tt, ss, ff | extracted comparator, estimate |
| ENOB, 1.80 Vpp tone on bin 2039 of 4096 (enob) | at least 9.0 bit | 9.35 bit, worst of 20 samples | ss, 1.62 V, 85 C | model |
| ENOB stretch (enob_stretch) | at least 9.3 bit | 9.35 bit, met | ss, 1.62 V, 85 C | model |
| Code decreases on the noise-free ramp (monotonic) | 0 | 0 in 20 samples | ss, 1.62 V, 85 C | model |
| Model against transistors, calibrated offset (model_agreement) | at most 1 LSB | 0.79 LSB, worst of 40 samples | ss, 1.62 V, -40 and 85 C | model and extracted comparator |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus | RTL |
| Setup slack, hold slack, route violations | 0, 0, 0 | 6.57 ns, 0.103 ns, 0 | slow and fast, 5% derate | OpenROAD flow |
| Full scale VREF / g (project, adc_range) | at least 0.90 V | 0.929, 0.948, 0.907 V | tt, ss, ff | whole converter |
| Offset after the controller's calibration, +-10 mV shifted (project) | within 1.5 LSB | 0.27, 0.10, -0.48 LSB | tt, ss, ff | whole converter |
| Trim word of the controller's own calibration (project) | 1 to 62 | 41, 47, 39 | tt, ss, ff | whole converter |
| Top plate beyond a rail (project) | at most 0.3 V | stays 0.31 V inside (converter), 0.26 V inside (track) | ss | whole converter, schematic track |
| Sampled-error harmonics, full-scale tone (project) | at most 0.2 mV | 0.418 mV, missed | ss, 85 C | schematic switches, extracted comparator load |
| Sampled gain error against the static gain (project) | within 2% | -0.025% | ss, 85 C | same |
| DAC bit-8 settling at 25 ns (project) | at most 0.1 LSB | 0.0003 LSB | ss, -40 C | schematic |
| Trim range, largest step, smallest step (project) | 20 mV, 1.32 mV, 0.05 mV | 20.4 mV, 1.17 mV, 0.36 mV | ss -40 C, ss 85 C, every corner | extracted comparator |
| Wrong and unresolved decisions of 92 (project) | 0, 0 | 0, 0 | tt, ss, ff | extracted comparator |
| Resolution at each calibrated offset (project, trimmed_resolve) | at most 12 ns | 9.70 ns worst of 20 samples | ss, 1.62 V, -40 C | extracted comparator |
| Wrong decisions at each calibrated offset (project) | 0 | 0 of 80 | ss, -40 and 85 C | extracted comparator |
| Offset after trim, nominal die (project) | within 1.5 LSB | -0.57 LSB | tt | extracted comparator |
| Largest DNL of the noise-free ramp (project, model_dnl) | at most 1 LSB | 0.014 LSB | tt | model, weights from the typed array |
| ENOB at slow and cold (stretch, enob_cold) | at least 9.0 bit | 8.13 bit, missed | ss, 1.62 V, -40 C | model |
| Comparator alone, decision delay (comparator.toml) | at most 12 ns | 9.76 ns | ss | extracted comparator |

The planted faults were all caught: majority_two by the logic bench, trim_polarity by the nominal offset
row, dac_bits_swapped (bits 6 and 7 exchanged where design/cap_dac.py types the array) by model_dnl, and
centroid_swap by the comparator's lvs. The track bench's harmonics stay above the project's 0.2 mV after
four recorded sizings of the sample switch (doc/failures/sample_switch.rst). At -40 C the same switches give
about 1.7 mV, and the model's ENOB there is about 8.2 bits, outside the specification's ENOB condition
(section 6 of the same note). CI took 3,523 s (59 minutes) of wall time on 8 cores; the slowest converter run of
each corner (five inputs, one calibration) took 42.9, 46.5 and 40.4 CPU-minutes at tt, ss and ff, inside its 90-minute
time-out, and each model run took 113 to 248 CPU-seconds. Both were slower than alone, on a machine loaded
to about 11 runs on 8 cores. The rows still open are listed in signoff/pending, which CI prints. The crossings run outside
CI are in doc/crossings.rst, and the datasheet is doc/datasheet.rst.

The drawn comparator (doc/comparator_layout.png, drawn by `doc/figures.py` from build/layout/comparator.gds) is shown below.

![comparator layout](doc/comparator_layout.png)

## Use

The make targets are:

| Command | What it does |
|---|---|
| `make typical` (also `slow`, `fast`) | synthesises the controller and runs every bench at that corner through `signoff sim` |
| `make check` | builds everything from source (Python environment, controller netlist, comparator layout) and runs the pytest suite of the measurement code; `.ci/run` calls it, then `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the track bench at sf and fs and the converter at ss, 85 C, outside CI (doc/crossings.rst) |
| `make model-long` | runs the model bench at tt, ss, ff and ss at 85 C without mismatch, then its 2^16-point ramp and spectrum (model/long.py), outside CI |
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
| layout/ | `comparator.py`, which draws the comparator with klayout.db into build/layout/comparator.gds |
| model/ | the converter model (`converter.py`, `records.py`) and its long records (`long.py`) |
| rtl/ | `sar_ctrl.sv`, the controller |
| flow/ | synthesis onto sky130_fd_sc_hd (`synth.py`, which types the SPICE netlist) and the OpenROAD flow (`run.sh`) |
| sim/BENCH/ | each bench's `tran.spi` (stimulus, which includes the measures), `tran.meas` (measures) and `tran.py` (post-processing), all sharing `sim/measure.py`; `sim/crossings.toml` adds the skewed corners |
| signoff/ | the locked limits, `pamsac.toml`, `comparator.toml` (the drawn comparator, kind analog), `pending` |
| tests/ | pytest of the measurement code, with its inputs in `tests/cases/`; planted faults in `tests/faults/` |
| doc/ | datasheet, design review table, design failure notes, and the scripts that draw its plots and tables (`figures.py`, `tables.py`, `area.py`) |
