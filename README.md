# PAMSAC

PAMSAC is a 10-bit, 1 MS/s differential SAR ADC for the I or Q baseband of a low-IF receiver, built on
SKY130 at 1.8 V. The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array through
CMOS transmission gates, ten decisions of a dynamic preamplifier and a StrongARM latch find the code, and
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

The figures below come from `signoff run signoff/pamsac.toml` on commit 205da75 (2026-12-25, 48 minutes
on 8 cores), on the schematic with estimated wire loads; the logic and flow rows come from Icarus and the
OpenROAD flow of the same run. No block is drawn yet, so no figure is from an extracted layout, and the model
rows are not built. The full table is build/signoff/pamsac/spec/table.md of that run.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Offset after calibration (offset_calibrated) | within 1.5 LSB | -0.63 to +0.04 LSB, 40 of 40 samples | ss, 1.62 V, -40 and 85 C, 20 samples each | schematic |
| Offset before trim (offset_pretrim) | reported | -4.31 to +6.81 LSB | same | schematic |
| Final trim word (trim_in_range) | 1 to 62 | 15 to 42 | same | schematic |
| Offset after calibration at 1.5 V (stretch) | within 1.5 LSB | -0.57 to +0.01 LSB, 40 of 40 samples | ss, 1.5 V, -40 and 85 C | schematic |
| Calibration time (calibration_time) | at most 10 us | 2.32 us | tt | schematic, whole converter |
| DC error, ten inputs (dc_error_typical) | at most 2 LSB | 0.83 LSB | tt | schematic, whole converter |
| DC error, ten inputs (dc_error) | at most 4 LSB | 0.90 LSB worst | tt, ss, ff | schematic, whole converter |
| Codes before CAL_DONE (no_early_code) | 0 | 0 | tt, ss, ff | schematic, whole converter |
| Supply current (supply_current) | at most 150 uA | 34.1 uA | tt, 1.8 V, 1 MS/s | schematic, whole converter |
| Reference current (reported) | reported | 3.1 uA | tt | schematic, whole converter |
| Comparator resolution of 0.9 mV (comparator_resolve) | at most 12 ns | 5.78 ns | ss, 1.62 V, -40 C | schematic (row asks for extracted) |
| Comparator input noise, estimate from .noise (comparator_noise) | at most 0.6 mV | 0.39 mV worst | ff | schematic estimate (row asks for extracted) |
| ENOB, monotonicity, model agreement | 9.0 bit, 0, 1 LSB | not measured | | model not built |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus | RTL |
| Setup slack, hold slack, route violations | 0, 0, 0 | 6.57 ns, 0.103 ns, 0 | slow and fast, 5% derate | OpenROAD flow |
| Sampled-error harmonics (project) | at most 0.2 mV | 0.307 mV, missed | ss, 85 C | schematic |
| Sampled gain error (project) | within 2% | 1.29% | ss, 85 C | schematic |
| DAC bit-8 settling at 25 ns (project) | at most 0.1 LSB | 0.0002 LSB | ss, -40 C | schematic |
| Input range from the fitted gain (project) | at least 0.84 V | 0.826 V at ff, missed | tt, ss, ff | schematic, whole converter |
| Trim word of the controller's own calibration (project) | 1 to 62 | 17 to 24, the word farthest from mid-scale at each corner | tt, ss, ff | schematic, whole converter |
| Offset after the controller's calibration, +-10 mV shifted (project) | within 1.5 LSB | 0.77 LSB worst | tt, ss, ff | schematic, whole converter |
| Trim range, step, smallest step (project) | 20 mV, 1.32 mV, 0.05 mV | 22.6 mV, 1.17 mV, 0.70 mV | ss -40 C, ss 85 C, every corner | schematic |
| Wrong and unresolved decisions of 92 (project) | 0, 0 | 0, 0 | tt, ss, ff | schematic |
| Offset after trim, nominal die (project) | within 1.5 LSB | -0.31 LSB | tt | schematic |

The whole-converter bench runs four ngspice runs side by side at each corner, each with its own reset and
calibration and two or three of the ten inputs; one run took 19 to 26 CPU-minutes. `.ci/run` on a clean
clone of commit 205da75 took 2,515 s (42 minutes) on 8 cores and ended in SIGNOFF OPEN with the same
figures; later commits change only documents and the pending rows under the project's own keys. The rows
still open are listed in signoff/pending, which CI prints. The plots doc/dc_error.png and
doc/offset_trim.png are drawn by doc/figures.py from the same run.

## Use

The two commands are:

| Command | What it does |
|---|---|
| `make typical` (also `slow`, `fast`) | synthesises the controller and runs every bench at that corner through `signoff sim` |
| `make check` | builds everything from source (Python environment, controller netlist, comparator layout) and runs the pytest suite of the measurement code; `.ci/run` calls it, then `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the track bench at sf and fs and the converter at ss, 85 C, outside CI (doc/crossings.rst) |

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
| rtl/ | `sar_ctrl.sv`, the controller |
| flow/ | synthesis onto sky130_fd_sc_hd (`synth.py`, which types the SPICE netlist) and the OpenROAD flow (`run.sh`) |
| sim/BENCH/ | stimulus deck, measurements and Python post-processing of each bench; sim/crossings/ adds the skewed corners |
| signoff/ | the locked limits, `pamsac.toml`, `comparator.toml` (the drawn comparator, kind analog), `pending` |
| tests/ | pytest of the measurement code, with its inputs in `tests/cases/`; planted faults in `tests/faults/` |
| doc/ | datasheet, design review table, design failure notes |
