=================
PAMSAC datasheet
=================

1 Description
=============

PAMSAC is a 10-bit, 1 MS/s differential successive-approximation ADC for one baseband channel (I or Q) of
a low-IF receiver, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. The 1.8 Vpp differential input is sampled
on the top plates of two binary-weighted arrays of 1024 cap_mim_m3_1 half units each, through LVT
transmission gates whose nfet gates are bootstrapped. A dynamic NMOS-input preamplifier and a StrongARM
latch take ten decisions, and inverters supplied from the 0.9 V reference move the bottom plates. Every
capacitor of the array is split in two halves, one reset at VREF and one at ground, so the top plates keep
their common mode through the conversion and the comparator decides at the common mode at which it was
trimmed.

The input is sampled on the whole top-plate capacitance, array and parasitic, while a bottom-plate step
moves the top plate by its share of that same total, so an array alone would span less than the 0.9 V
reference. The VREF halves of bits 6, 5 and 2 (100 half units a side) are therefore range units: while
tracking, their bottom plates follow their own side's input through a small transmission gate, and after
the sample they return to VREF. They hold no charge at the sampling instant, so the input is taken on the
total less their capacitance, which covers the parasitic at every corner and restores the full scale.
Their return is purely differential, because their reset level equals the input common mode.

Each sample switch is a 24 um LVT nfet beside a 1 um LVT pfet. The nfet's gate is driven by a booster of
its own: a 20 by 20 um MIM capacitor is charged to the supply while the switch is open, and placed between
the input and the gate while it tracks, so the gate stays about 0.9 vdd above the input over the whole
swing. The capacitor charges whenever the sample line is low, through reset and calibration too, so the
first conversion after CAL_DONE tracks like every other. Every device of the switch and its booster is
held to the supply plus 0.1 V between any two terminals (row switch_stress).

At every reset release the controller ties both top plates to VREF and binary-searches a 6-bit trim word,
deciding each bit by a majority of five comparisons. The word switches MOS capacitors onto one preamplifier
output or the other, so the faster side is slowed until both outputs fall together. The controller is a
synchronous SystemVerilog design mapped onto sky130_fd_sc_hd cells.

The blocks and their connections are shown below.

::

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

2 Ports
=======

The ports of the subcircuit ``pamsac`` in design/pamsac.spice are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VREF
     - input
     - 0.9 V reference, also the supply of the DAC drivers
   * - INP, INN
     - input
     - differential input, 1.8 Vpp full scale, common mode 0.9 V, driven through 1 kohm per side
   * - CLK
     - input
     - 14 MHz clock, 1 ns edges
   * - RST_N
     - input
     - reset, active low, asserted asynchronously; calibration starts at its release
   * - DATA[9:0]
     - output
     - code, offset binary, 511 to 512 transition at zero input, valid while DONE is high
   * - DONE
     - output
     - one-cycle strobe per code, never before CAL_DONE
   * - CAL_DONE
     - output
     - high from the end of calibration until the next reset
   * - TRIM[5:0]
     - output
     - trim word on the array: the trial word during calibration, the result after it, 32 in reset

The two converters of an I/Q pair must take RST_N from one synchroniser shared by both, whose release meets
setup and hold to CLK at both converters. Each converter fixes its sampling phase by the CLK edge at which
its own reset synchroniser releases, so a release near a CLK edge could otherwise start the two converters
one clock (71 ns) apart and keep them so until the next reset.

3 Timing
========

3.1 Conversion
--------------

The controller works on the rising edge of CLK. The comparator clock is the inverted CLK gated by a
registered enable, so the comparator fires at the falling edge and its SR latch holds the decision until the
next rising edge stores it. One conversion takes the 14 cycles below, one after the other without a gap.
The order at the end of tracking is set by kit delay cells (about 2 ns a step at ss, -40 C, against
turn-off times under 0.5 ns). At the start of tracking the range units' pull-ups are released before the
range gates close.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Action
   * - 0 to 2
     - sample switches on, range units' bottom plates on their own side's input, the other bottom plates
       at their reset levels (track, 214 ns)
   * - 3
     - sample switches open at the rising edge, then the range gates, then the range units' drivers
       return them to VREF; MSB decision at the falling edge
   * - 4 to 12
     - each rising edge stores the last decision and switches one capacitor pair, next decision at the falling edge
   * - 13
     - DATA loads {SAR[9:1], latch output}, DONE is high, bottom plates return to their reset levels

3.2 Calibration
---------------

After a two-stage reset synchroniser the calibration switches tie both top plates to VREF. The search runs
in SAR[9:4], which drives the trim array and TRIM until CAL_DONE, with five comparisons a bit and 30 in
all. CAL_DONE rises at the 33rd rising edge after the release of RST_N, and the first conversion starts at
the same edge. A higher trim word loads the preamplifier output on the inp side and so moves the decision
toward a low code bit.

The first conversion after calibration is plotted below from the whole-converter run at tt of the CI run
named in section 5 (doc/first_conversion.png, drawn by doc/figures.py from run0's raw file). The booster's
capacitor sits at 1.8 V while the cal switches hold the top plates at VREF. At the edge that raises
CAL_DONE the sample line rises, the booster's top and the nfet's gate jump to 2.13 V over the 0.50 V input
(1.63 V of gate drive) and top plate P follows the input. When the sample opens
214 ns later the gate falls to ground, the capacitor recharges to 1.8 V and the search moves top plate P
back toward VREF. The second track phase lifts the gate to 2.30 V over a 0.68 V input, the same 1.63 V
of drive, so the first conversion after CAL_DONE tracks like every later one.

.. image:: first_conversion.png

4 Operating conditions
======================

Every figure of this datasheet is taken at the conditions below, which are the corner parameters that
every bench reads. The converter's transient figures are taken with reltol 1e-4 and a 2 ns step cap. At
ngspice's default reltol of 1e-3 the truncation error flips the comparator's decisions by several LSB, so
a simulation of these netlists at that step cap needs reltol 1e-4 or less (design failure note on
comparator decisions in the converter transient, section 1).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Value
     - Corners
   * - Supply VDD
     - 1.62 V (ss), 1.8 V (tt), 1.98 V (ff); 1.5 V for the stretch row
     - ss, tt, ff
   * - Temperature
     - -40 C (ss), 27 C (tt), 85 C (ff); both -40 and 85 C where a row names them
     - ss, tt, ff
   * - Process, resistors and capacitors
     - slow with both high, typical, fast with both low
     - ss, tt, ff
   * - Reference VREF
     - 0.9 V through 50 ohm
     - every corner
   * - Input
     - 1.8 Vpp differential full scale, common mode 0.9 V, 1 kohm a side
     - every corner
   * - Clock
     - 14 MHz, 1 ns edges, 50 ohm source, 14 cycles a conversion (1 MS/s)
     - every corner
   * - Output load
     - 20 fF on each digital output
     - every corner
   * - Mismatch
     - 20 fixed-seed samples at each condition of a sampled row
     - ss

5 Characteristics
=================

The table below is sign-off's own results table (spec/table.md) of the CI run of commit 23ff775
(2026-12-27), typed as reStructuredText by ``build/venv/bin/python doc/tables.py --results VALUES``, with
the netlist behind each row added. The comparator, the array sides, their drivers and the sample, cal and
range switches are simulated from the netlists that Magic extracts from their layouts (capacitance only) in
every row that holds them, and the controller's kit cells from their own extracted layouts. Sign-off still
calls every converter row "on the schematic" because the range timing is kit cells with estimated wires
between them, and the wiring between blocks keeps its estimated loads, as the top level is not drawn. Rows
marked model come from the Python model with its block figures taken on those netlists (section 6). The
worst value is the one nearest its limit or furthest beyond it, and its place names the corner,
temperature and mismatch sample. Every binding row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Source
   * - offset_calibrated: Comparator offset after start-up calibration, transistors
     - at least -1.5, at most 1.5
     - -1.4267 LSB
     - ss temp=-40 sample 5
     - met
     - extracted blocks
   * - offset_pretrim: Comparator offset before trim, reported beside the calibrated offset
     - no limit
     - 0.44 LSB
     - ss temp=-40 sample 1
     - measured (stretch)
     - extracted blocks
   * - trim_in_range: Final trim word, inside its range (not at either end)
     - at least 1, at most 62
     - 44
     - ss temp=-40 sample 11
     - met
     - extracted blocks
   * - offset_calibrated_1v5: Calibrated offset at 1.5 V, slow, transistors
     - at least -1.5, at most 1.5
     - -0.84 LSB
     - ss temp=85 vdd=1.5 sample 17
     - met (stretch)
     - extracted blocks
   * - calibration_time: Calibration time from reset release, transistors
     - at most 10
     - 2.3232 us
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - dc_error_typical: Ten DC inputs within +-90% FS, error after best-fit gain, typical, transistors
     - at most 2
     - 1.2377 LSB
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - dc_error: Ten DC inputs within +-90% FS, error after best-fit gain, transistors
     - at most 4
     - 1.2377 LSB
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - no_early_code: Done strobes or code changes before calibration is done, transistors
     - at most 0
     - 0
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - supply_current: Supply current at 1 MS/s, logic included, transistors
     - at most 150
     - 34.271 uA
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - reference_current: Reference current at 1 MS/s, reported beside the supply current
     - no limit
     - 3.1394 uA
     - tt
     - measured on the schematic (stretch)
     - transistors, extracted blocks, range timing from kit cells
   * - comparator_resolve: Comparator resolves 0.9 mV, loaded by DAC and trim array, extracted
     - at most 12
     - 5.0024 ns
     - ss
     - met
     - extracted comparator, array and drivers
   * - comparator_noise: Comparator input noise, rms, estimated from .noise, extracted
     - at most 0.6
     - 0.40554 mV
     - ff
     - met on the schematic
     - extracted comparator, array and drivers, estimate
   * - enob: ENOB, full-scale near-Nyquist tone, worst mismatch sample, model
     - at least 9
     - 9.5467 bit
     - ss temp=85 sample 14
     - met on the schematic
     - model
   * - enob_stretch: ENOB stretch goal, model
     - at least 9.3
     - 9.5467 bit
     - ss temp=85 sample 14
     - met on the schematic (stretch)
     - model
   * - monotonic: Code decreases over a slow full-scale ramp, worst mismatch sample, model
     - at most 0
     - 0
     - ss temp=85 sample 1
     - met on the schematic
     - model
   * - model_agreement: Model against transistors, calibrated offset
     - at most 1
     - 0.69547 LSB
     - ss temp=85 sample 8
     - met on the schematic
     - model
   * - logic_bench: Self-checking controller bench, failures
     - at most 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - logic_reset: Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - setup_slack: Worst setup slack, slow and fast corners, 5% derate
     - at least 0
     - 6.5736 ns
     - tt
     - met
     - OpenROAD flow
   * - hold_slack: Worst hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.1034 ns
     - tt
     - met
     - OpenROAD flow
   * - route_violations: Routing and DRC violations after the stock flow
     - at most 0
     - 0
     - tt
     - met
     - OpenROAD flow
   * - trim_range: Trim range, the smaller side of the 64-word sweep, extracted comparator
     - at least 20
     - 22.236 mV
     - ss
     - met
     - extracted blocks
   * - trim_step: Largest trim step, extracted comparator
     - at most 1.32
     - 1.2344 mV
     - ss temp=85
     - met
     - extracted blocks
   * - trim_monotonic: Smallest trim step, every step positive, extracted comparator
     - at least 0.05
     - 0.60938 mV
     - ss
     - met
     - extracted blocks
   * - comparator_decisions: Wrong decisions of 92 in the SAR order on floating plates, extracted comparator
     - at most 0
     - 0
     - tt
     - met
     - extracted blocks
   * - comparator_undecided: Decisions of 92 not resolved within 15 ns, extracted comparator
     - at most 0
     - 0
     - tt
     - met
     - extracted blocks
   * - track_harmonics: Sampled-error harmonics, full-scale 497.8 kHz tone, rms, input-referred, extracted sample switches and array
     - at most 0.2
     - 0.018915 mV
     - ss temp=85
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - track_gain: Sampled gain error against the static gain, full-scale 497.8 kHz tone, extracted sample switches and array
     - at least -2, at most 2
     - -0.032675 %
     - ss temp=85
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - track_harmonics_cold: Sampled-error harmonics, full-scale 497.8 kHz tone, rms, input-referred, slow, 1.62 V, -40 C, extracted sample switches and array
     - at most 0.2
     - 0.089643 mV
     - ss
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - track_gain_cold: Sampled gain error against the static gain, full-scale 497.8 kHz tone, slow, 1.62 V, -40 C, extracted sample switches and array
     - at least -2, at most 2
     - -0.025871 %
     - ss
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - switch_stress: Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device of the sample switches and their boosters, less the corner's vdd, full-scale step and tone peaks at every sampling edge, extracted
     - at most 0.1
     - 0.073927 V
     - ss
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - switch_junction: Largest forward bias of a junction of the sample switches and their boosters, full-scale step and tone peaks at every sampling edge, extracted; not counted are the range halves' pull-up drains, 0.45 V over their VREF n-well at a 1.35 V input peak, 13 nA a side at ss, 85 C
     - at most 0.3
     - 0.2222 V
     - ff
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - break_before_make_gate: Range gates start to open after the boosted sample switch is off, smaller of the two input extremes, extracted sample switches, kit cells of the range timing
     - at least 0
     - 0.7235 ns
     - ff
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - break_before_make_drive: Range drivers enabled after the range gates are off, smaller of the two input extremes, extracted sample switches, kit cells of the range timing
     - at least 0
     - 0.6628 ns
     - ff
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - track_top_excursion: Largest swing of a top plate beyond either rail, full-scale tone with the range units' return, extracted sample switches and array
     - at most 0.3
     - -0.25059 V
     - ss temp=85
     - met on the schematic
     - extracted blocks, range timing from kit cells
   * - dac_settling: Bit-8 half settled within 25 ns, extracted array and drivers
     - at most 0.1
     - 0.00045511 LSB
     - ss
     - met
     - extracted blocks
   * - adc_range: Full scale VREF over the fitted gain, transistors
     - at least 0.9
     - 0.94291 V
     - ff
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - adc_top_excursion: Largest swing of a top plate beyond either rail, inputs to +-90% FS, transistors
     - at most 0.3
     - -0.2733 V
     - ss
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - adc_trim_in_range: Trim word found by the controller's own calibration, transistors
     - at least 1, at most 62
     - 17
     - ss
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - adc_offset_trimmed: Converter offset after its own calibration, +-10 mV shifted on one input device, transistors
     - at least -1.5, at most 1.5
     - 0.95943 LSB
     - tt
     - met on the schematic
     - transistors, extracted blocks, range timing from kit cells
   * - trimmed_resolve: Resolution of 0.9 mV either side of each sample's calibrated offset, extracted comparator
     - at most 12
     - 5.1414 ns
     - ss temp=-40 sample 3
     - met
     - extracted blocks
   * - trimmed_resolve_wrong: Wrong or unresolved decisions at 0.9 mV either side of the calibrated offset, extracted comparator
     - at most 0
     - 0
     - ss temp=-40 sample 1
     - met
     - extracted blocks
   * - comparator_resolve_margin: Comparator resolves 0.9 mV, loaded by DAC and trim array, with 40% of the 12 ns kept as margin, extracted comparator
     - at most 7
     - 5.0024 ns
     - ss
     - met
     - extracted comparator, array and drivers
   * - cal_undecided_1v5: Trim search comparisons left undecided through the whole high phase at 1.5 V, extracted comparator
     - at most 0
     - 0
     - ss temp=-40 vdd=1.5 sample 1
     - met
     - extracted blocks
   * - cal_decision_1v5: Slowest trim search decision at 1.5 V, clock edge to latch output, extracted comparator
     - at most 12
     - 8.68 ns
     - ss temp=-40 vdd=1.5 sample 4
     - met
     - extracted blocks
   * - cal_offset_typical: Comparator offset after the trim search, nominal die, extracted comparator
     - at least -1.5, at most 1.5
     - -0.6 LSB
     - tt
     - met
     - extracted blocks
   * - enob_cold: ENOB, full-scale near-Nyquist tone, worst mismatch sample, slow, 1.62 V, -40 C, model
     - at least 9
     - 9.6311 bit
     - ss temp=-40 sample 10
     - met on the schematic
     - model
   * - model_dnl: Largest DNL of the model's noise-free ramp, DAC weights from the extracted array and its drivers, model
     - at most 1
     - 0.19165 LSB
     - tt
     - met on the schematic
     - model

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an
estimate from .noise. It holds the preamplifier outputs at their mid-window level with the latch enabled,
and leaves out the latch's own noise while it regenerates.

The DC error of the whole converter at the three corners is plotted below (doc/dc_error.png, drawn by
doc/figures.py from the same run).

.. image:: dc_error.png

5.1 Sampled error and ENOB against temperature
----------------------------------------------

The sample switches' sampled error and the model's ENOB at ss, 1.62 V are given below at both ends of the
temperature range and at 27 C. The -40 and 85 C figures are rows of the CI run of commit 918d4a6; the
27 C figures come from ``make temperature`` (``signoff sim signoff/pamsac.toml track model --corner ss --at
temp=27``), run once outside CI on the same design. The harmonics and gain error are the track bench's, on
the schematic switches with the extracted comparator as load, and the ENOB is the model's worst of 20
mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Temperature
     - Sampled-error harmonics, rms
     - Sampled gain error
     - ENOB, worst of 20 samples
   * - -40 C
     - 0.123 mV
     - -0.018 %
     - 9.68 bit
   * - 27 C
     - 0.061 mV
     - -0.021 %
     - 9.65 bit
   * - 85 C
     - 0.024 mV
     - -0.025 %
     - 9.59 bit

The harmonics are largest when cold, where the thresholds of both devices of the gate are highest. The ENOB changes by less than 0.1 bit over the range, where the
transmission gate without a booster gave 8.13 bits at -40 C.

6 Converter model
=================

The model (model/converter.py) converts with the figures that its bench measures on transistors at the same
corner and mismatch sample, so that ENOB, linearity and calibration can be taken over records far longer
than a whole-converter transient. One run of the model bench (sim/model/tran.py) makes four block runs
through the same header and netlists as every other bench, with the comparator extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Block run
     - Circuit
     - Figures taken
   * - DAC steps (tran.spi)
     - both arrays as extracted with their drivers, switches off, comparator inputs as load; each half of
       each side swings by VREF in its own slot, then a known charge enters each plate
     - settled top-plate step of every half, its unsettled share 33.7 ns after the edge, top-plate
       capacitance, and with it the share of the sample switch's input-to-output capacitance
   * - Offset and trim (offset.meas on the cal bench's circuit)
     - switches, arrays, drivers and comparator; threshold searches through the sample switches
     - threshold at words 32, 33, 34, 36, 40, 48 and 0 (so each trim bit's step about word 32), and the
       transistors' own six-bit search with one comparison a step and its calibrated offset
   * - Track (the track bench's circuit)
     - sample and range switches, timing, arrays and comparator load on the 1.80 Vpp 497.8 kHz tone, sampled
       every 2/11 of its period after two full-scale steps
     - static gain, gain error of the tone and its harmonics 2 to 5, referred to the input
   * - Noise (the noise bench)
     - .noise of the extracted comparator at its integration operating point
     - input noise, an estimate

Each side samples its input on its whole top plate. The range halves then return from the input to VREF,
which adds (VREF - Vin) times their share of the plate to it, and each decision lowers one VREF half on the
side found higher and raises one ground half on the other, by the measured steps. A comparison says the
plus side is higher when the plate difference, less the unsettled part of the last step and plus a
Gaussian draw of the comparator noise, exceeds the comparator's threshold at the trim word. kT/C noise of
each plate's measured capacitance is added at the sampling instant, and the track's gain error and
harmonics at the tone's phase are added to the input. While the switch is open its input-to-output
capacitance (the extraction's coupling, counted by the bench in the simulated sample_switch) couples its
share of the input's change onto the held plate, taken at each decision from the MSB's half cycle after the
sample to the last one nine cycles later. Calibration runs the controller's search on the
model, a bit kept on three of five noisy votes with the plates at VREF, and the threshold at any trim word
is the threshold at word 32 plus the steps of the bits that differ from it.

The bench prints the ENOB of 4,096 conversions of the full-scale tone on bin 2039 (SINAD of the codes with
no window and no normalisation to full scale), the code decreases, missing codes, largest DNL and INL of
the noise-free static transfer on a 2^20-point ramp over +-1.05 V, and the distance between the model's
calibrated threshold and the transistors' (offset_delta_lsb). A successive-approximation code cannot fall
for a rising input while its comparisons are noiseless, whatever its weights, so the monotonic row is read
on that noise-free transfer; a weight slip shows in DNL and ENOB instead, which the fault dac_bits_swapped
(bits 6 and 7 exchanged where the array is typed) tests through the model_dnl row.

6.1 Results
-----------

The model rows of the CI run of commit 23ff775 are summarised below, read from each run's model.json. Each condition runs 20 fixed-seed
mismatch samples, and each sample takes its block figures from its own runs on the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss, 1.62 V, 85 C
     - ss, 1.62 V, -40 C
     - tt, no mismatch
   * - ENOB, 1.80 Vpp tone on bin 2039 of 4096
     - 9.55 to 9.61 bit
     - 9.63 to 9.70 bit
     - 9.58 bit
   * - Code decreases on the noise-free ramp
     - 0
     - 0
     - 0
   * - Model against transistors, calibrated offset
     - 0.01 to 0.70 LSB
     - 0.01 to 0.60 LSB
     - 0.57 LSB
   * - Largest DNL, noise-free ramp
     - 0.32 LSB (no missing code)
     - 0.32 LSB (no missing code)
     - 0.192 LSB
   * - Largest INL, noise-free ramp
     - 0.25 LSB
     - 0.26 LSB
     - 0.244 LSB
   * - Full scale of the model's transfer
     - 0.965 V
     - 0.965 V
     - 0.956 V
   * - Comparator noise, estimate (noise run)
     - 0.33 to 0.34 mV
     - 0.22 to 0.23 mV
     - 0.30 mV
   * - Sampled-error harmonics (short track run)
     - 0.015 to 0.042 mV
     - 0.083 to 0.113 mV
     - 0.156 mV
   * - Input-to-output share of the sample switch
     - 636 ppm
     - 636 ppm
     - 811 ppm

The specification's ENOB row (9.0 bit) and its stretch (9.3 bit) are met at 85 C, and the project row
enob_cold (9.0 bit) at -40 C. The two offsets differ where the model's five noisy votes end one trim word
away from the transistors' noiseless search, by about one trim step. Each model run took 94 to 228
CPU-seconds (its run_cpu_s figure), above the 60 s planned, on a machine loaded to about 11 runs on 8
cores. Split by block run, the means over the 40 sampled runs were 18 s for the DAC steps, 53 s for the
offset and trim searches, 61 s for the short track run and 25 s for the noise estimate. The searches keep
a 100 ps step with reltol 1e-4, which holds their thresholds within 0.04 LSB of a 10 ps reference on the
same die (``make model-accept``, design failure note on the model bench; that check was run on the typed
array and schematic switches, not on this run's extracted blocks).

The transfer with its DNL and INL, and the spectrum, of the sample with the lowest ENOB at 85 C are plotted
below (doc/model_linearity.png and doc/model_spectrum.png, drawn by doc/figures.py from the same run).

.. image:: model_linearity.png

.. image:: model_spectrum.png

6.2 Long records
----------------

Records too long for CI are taken outside it by ``make model-long``, which runs the model bench at tt, ss and
ff and at ss, 1.62 V, 85 C without mismatch, then model/long.py on each run's block figures: a noisy ramp
of 2^16 conversions over +-1.05 V (64 a code, with comparator noise and kT/C, read from its code histogram)
and a spectrum of 2^16 conversions of the 1.80 Vpp tone on bin 32603 (497.5 kHz). The results of that
command on commit dd09ded's design and benches are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, -40 C
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, 85 C
   * - ENOB, 2^16-point spectrum
     - 9.66 bit
     - 9.71 bit
     - 9.62 bit
     - 9.54 bit
   * - Largest DNL, noisy ramp histogram
     - 0.24 LSB
     - 0.17 LSB
     - 0.23 LSB
     - 0.25 LSB
   * - Largest INL, noisy ramp histogram
     - 0.15 LSB
     - 0.13 LSB
     - 0.17 LSB
     - 0.22 LSB
   * - Missing codes
     - 0
     - 0
     - 0
     - 0

The histogram's DNL holds the spread of 64 noisy conversions a code, which the noise-free transfer of CI
(0.009 to 0.014 LSB without mismatch at the same runs) does not.

7 Yield of the mismatch runs
============================

Every sampled row runs 20 fixed-seed mismatch samples at each of its conditions. The cal bench runs the
six-bit search of the trim word, one comparison a step, and measures the offset through the sample switches
before and after the trim on transistors with the extracted comparator. It then times the comparator and
checks its decisions at 0.9 mV either side of each sample's calibrated offset. The model bench converts
with each sample's own block figures. The table below is the output of ``build/venv/bin/python
doc/tables.py VALUES`` on the values.csv of the CI run of commit 23ff775. Samples met counts the samples
inside the row's limit, and the worst value is the sample nearest the limit or furthest beyond it.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Samples met
     - Worst
     - Offset before trim (LSB)
     - Offset after trim (LSB)
   * - offset_calibrated
     - ss, 1.62 V, -40 C
     - 20 of 20
     - -1.43 LSB
     - -5.48 to +5.88
     - -1.43 to +0.60
   * - offset_calibrated
     - ss, 1.62 V, 85 C
     - 20 of 20
     - -0.68 LSB
     - -4.71 to +6.39
     - -0.68 to +0.20
   * - offset_pretrim (reported)
     - ss, 1.62 V, -40 C
     - 20 run
     - -5.48 to +5.88 LSB
     - 
     - 
   * - offset_pretrim (reported)
     - ss, 1.62 V, 85 C
     - 20 run
     - -4.71 to +6.39 LSB
     - 
     - 
   * - trim_in_range
     - ss, 1.62 V, -40 C
     - 20 of 20
     - 44
     - -5.48 to +5.88
     - -1.43 to +0.60
   * - trim_in_range
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 22
     - -4.71 to +6.39
     - -0.68 to +0.20
   * - offset_calibrated_1v5 (stretch)
     - ss, 1.5 V, -40 C
     - 20 of 20
     - -0.63 LSB
     - not in this run
     - -0.63 to +0.12
   * - offset_calibrated_1v5 (stretch)
     - ss, 1.5 V, 85 C
     - 20 of 20
     - -0.84 LSB
     - not in this run
     - -0.84 to +0.15
   * - trimmed_resolve
     - ss, 1.62 V, -40 C
     - 20 of 20
     - 5.14 ns
     - 
     - 
   * - trimmed_resolve_wrong
     - ss, 1.62 V, -40 C
     - 20 of 20
     - 0
     - 
     - 
   * - trimmed_resolve_wrong
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 0
     - 
     - 
   * - enob
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 9.55 bit
     - 
     - 
   * - enob_stretch (stretch)
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 9.55 bit
     - 
     - 
   * - enob_cold
     - ss, 1.62 V, -40 C
     - 20 of 20
     - 9.63 bit
     - 
     - 
   * - monotonic
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 0
     - 
     - 
   * - model_agreement
     - ss, 1.62 V, -40 C
     - 20 of 20
     - 0.60 LSB
     - 
     - 
   * - model_agreement
     - ss, 1.62 V, 85 C
     - 20 of 20
     - 0.70 LSB
     - 
     - 

The search ends on the word below the offset, so the residual is one-sided. The offsets of both temperatures
before and after the trim are plotted below (doc/offset_trim.png, drawn by doc/figures.py from the same
run), with the specification's +-1.5 LSB dashed.

.. image:: offset_trim.png

8 Stretch rows
==============

The rows below are printed by sign-off and gate nothing. Their figures in the CI run of commit 23ff775 are
given below.
enob_cold, a stretch row before the sample switch was bootstrapped, is now a binding project row
(section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Goal
     - Outcome
   * - enob_stretch
     - at least 9.3 bit at ss, 1.62 V, 85 C
     - met, 9.55 bit in the worst of 20 samples (model)
   * - offset_calibrated_1v5
     - within 1.5 LSB at ss, 1.5 V, -40 and 85 C
     - met, -0.84 to +0.15 LSB in 40 of 40 runs (transistors, extracted blocks)
   * - offset_pretrim, reference_current
     - reported
     - -5.48 to +6.39 LSB (transistors, extracted blocks); 3.14 uA at tt (transistors)

9 Layout and area
=================

Every analog block is drawn by a short klayout.db script in layout/. The array sides, their drivers and the
sample, cal and range switches are each checked by a configuration of kind analog of their own (DRC in the
kit's KLayout deck and Magic's rules, LVS by Magic and Netgen, extraction), and are simulated from Magic's
extracted netlist, capacitance only, in every bench that holds them, as the comparator is. The sample switch
was first taken back to its schematic, when its extraction read 0.118 V on switch_stress at ss, -40 C in the
CI run of commit dcff92b; with its hold pull-up widened from 2 to 4 um it reads 0.073 V on its own bench
(design failure note on the sample switch's layout). The range timing and the clock and sample buffers are
kit cells, with estimated wires between the range timing's cells. The buffers are simulated from the kit's
own layouts, extracted, in every bench; the range timing's cells are too in the converter, model and track
benches, which name them, and from the kit's netlists in the edges bench, whose deck names only
range_timing. The top level is not drawn yet, so the wiring between blocks keeps its estimated loads in
design/pamsac.spice.

The array side (layout/cap_dac.py) holds its 1,024 half units in 32 rows of 32 at a pitch of 2.5 by 3.0 um,
with the capm gaps of 1.5 um that keep each bottom plate 1.34 um from its neighbours' capm. Rows k and 31 - k
hold the same net, so bits 8 to 6 fill whole pairs of rows with their centroid at the centre. Bit 5 takes
one side of one row and the other side of the mirrored row, and bits 4 to 0 and the two terminations fill
the two centre rows in runs mirrored through the centre, with the single units of bit 0 and the
terminations on the four centre places. A ring of 132 dummy units, both plates on the ring's metal 3,
surrounds the array. The top plates are joined by metal 4 strips over each row of capm and a spine beside
the last column. Each bottom plate drops through a via2 to a metal 2 track in the gap below its row, which
runs under no top-plate wiring to a metal 3 bit line beside the array. The bit lines leave the array's
bottom edge in the order of the drivers' outputs. The N side is the same cell.

The drivers (layout/dac_driver.py) stand one column a bit half in that order, the pull-ups in an n-well on
VREF and the pull-downs in a ptap ring. The sample switch and its booster (layout/sample_switch.py) are one
cell, with the pfets that ride on the boosted net in an n-well of their own under the 20 by 20 um
capacitor. The cal and range switches (layout/tgate.py) are transmission gates with their enable
inverters, the LVT devices drawn in wide fingers because the kit's LVT models raise a narrow finger's
threshold.

The table below gives each drawn block's own rows from its configuration in the CI run of commit 23ff775.
Each figure comes from the block's extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 42 14 10 12

   * - Block
     - Row
     - Limit
     - Figure
     - Corner
   * - comparator
     - decision_delay: decision delay at +-0.9 mV through 1 kohm onto 2.7 pF
     - at most 12 ns
     - 5.02 ns
     - ss, -40 C
   * - cap_dac
     - bit_weight_error: largest bit-weight error, VREF half on one side and ground half on the other
     - at most 0.5 LSB
     - 0.096 LSB
     - tt
   * - dac_driver
     - driver_settling: largest residual of any bit half 25 ns after its input edge, array's MIM loads
     - at most 0.1 LSB
     - 0.0089 LSB
     - ss, -40 C
   * - sample_switch
     - switch_harmonics: sampled-error harmonics of the pair on the top-plate load, 31 samples of a 483.9 kHz full-scale tone
     - at most 0.2 mV
     - 0.063 mV
     - ss, 85 C
   * - sample_switch
     - switch_stress: largest |Vgs|, |Vgd| or |Vds| of the pair and its boosters less vdd, 31 samples of a 483.9 kHz full-scale tone
     - at most 0.1 V
     - 0.073 V
     - ss, -40 C
   * - cal_switch
     - cal_residual: differential top-plate kick left half a clock period later
     - at most 0.65%
     - 0.32%
     - ss, -40 C
   * - range_switch
     - range_tracking: largest time constant of the bit-6 range half behind its input
     - at most 1 ns
     - 0.81 ns
     - ss, -40 C

The array row sets the bit weights' systematic error against the model_dnl budget of 1 LSB, half of it
left to mismatch. The extracted array couples 0.19 fF a unit from the top-plate strips to each unit's own
plate, the same for every unit, and 51 fF from the top plate to the substrate, so the top plate passes
97.8% of a bottom-plate step at tt (array bench, the same run). The sample switch's fingers put 2.4 fF
between its input and its output, 636 ppm of the 3.85 pF top plate (model bench, CI run of commit
1469708). Held through a conversion, that coupling moves each top plate by that share of its input's change,
up to about 0.6 LSB by the last decision on the specification's near-Nyquist tone. The model takes it at
every decision (section 6). On the block figures that the same run stored for its worst ENOB sample at ss,
85 C (sample 6), model/records.py gave an ENOB of 9.55 bit with the coupling, as the run printed, 9.63 bit
without it and 9.43 bit with three times it.

The table below is the output of ``build/venv/bin/python doc/area.py --build BUILD`` on the build folder of
the CI run of commit 23ff775. Drawn blocks take sign-off's area figures, and the controller takes the die of
the OpenROAD flow's placed and routed layout where the flow ran.

.. list-table::
   :header-rows: 1
   :widths: 34 30 14 22

   * - Block
     - Devices
     - Area (um2)
     - Source
   * - comparator with trim array, 1 of 2,256 um2
     - 180 transistors each
     - 2,256
     - extracted layout
   * - DAC array sides, 2 of 11,761 um2
     - 1,024 cap_mim_m3_1 each
     - 23,521
     - extracted layout
   * - DAC driver sides, 2 of 738 um2
     - 36 transistors each
     - 1,476
     - extracted layout
   * - sample switches with boosters, 2 of 955 um2
     - 17 transistors, 1 cap_mim_m3_1 each
     - 1,910
     - extracted layout
   * - calibration switches, 2 of 137 um2
     - 4 transistors each
     - 273
     - extracted layout
   * - range switches, 6 of 111 um2
     - 4 transistors each
     - 665
     - extracted layout
   * - range timing
     - 13 kit cells
     - 177
     - estimate
   * - clock and sample buffers
     - 3 kit cells
     - 36
     - estimate
   * - controller sar_ctrl
     - 298 kit cells
     - 6,986
     - placed and routed
   * - total
     -
     - 37,302
     - sum of the rows

Each drawn block's area is sign-off's figure BLOCK.area_um2 in build/signoff/BLOCK/report.json, times its instances in design/pamsac.spice. The N side's array and drivers are the P side's cells, to be placed mirrored about the comparator's axis when the top level is drawn.

Kit cells outside the controller take their LEF areas over the placed controller's utilisation of 56%.

The controller's 298 kit cells of build/logic/sar_ctrl.v have 2,407 um2 of LEF area. The OpenROAD flow synthesises the same source itself and places 409 instances with taps and buffers, 3,561 um2 of cells in a core of 6,386 um2 and a die of 6,986 um2 (build/flow), the die being the figure in the table.

The total leaves out the wiring between blocks and the floorplan.

The drawn blocks are shown below, each from its own script's ``--png`` picture of the same build: the
comparator (doc/comparator_layout.png, drawn by doc/figures.py a quarter turn clockwise), an array side,
the driver side, the sample switch with its booster, and the cal and range switches.

.. image:: comparator_layout.png

.. image:: cap_dac_layout.png
   :width: 45%

.. image:: dac_driver_layout.png
   :width: 45%

.. image:: sample_switch_layout.png
   :width: 20%

.. image:: cal_switch_layout.png
   :width: 12%

.. image:: range_switch_layout.png
   :width: 12%
