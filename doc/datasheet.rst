=================
PAMSAC datasheet
=================

1 Description
=============

PAMSAC is a 10-bit, 1 MS/s differential successive-approximation ADC for one baseband channel (I or Q)
of a low-IF receiver, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. The 1.8 Vpp differential input is
sampled on the top plates of two binary-weighted arrays of 1024 cap_mim_m3_1 half units each, through
LVT transmission gates. A dynamic NMOS-input preamplifier and a StrongARM latch take ten decisions, and
inverters supplied from the 0.9 V reference move the bottom plates. Every capacitor of the array is split
in two halves, one reset at VREF and one at ground, so the top plates keep their common mode through the
conversion and the comparator decides at the common mode at which it was trimmed.

The input is sampled on the whole top-plate capacitance, array and parasitic, while a bottom-plate step
moves the top plate by its share of that same total, so an array alone would span less than the 0.9 V
reference. The VREF halves of bits 6, 5 and 2 (100 half units a side) are therefore range units: while
tracking, their bottom plates follow their own side's input through a small transmission gate, and after
the sample they return to VREF. They hold no charge at the sampling instant, so the input is taken on the
total less their capacitance, which covers the parasitic at every corner and restores the full scale.
Their return is purely differential, because their reset level equals the input common mode.

At every reset release the controller ties both top plates to VREF and binary-searches a 6-bit trim word,
deciding each bit by a majority of five comparisons. The word switches MOS capacitors onto one preamplifier
output or the other, so the faster side is slowed until both outputs fall together. The controller is a
synchronous SystemVerilog design mapped onto sky130_fd_sc_hd cells.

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

3 Operation
===========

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

4 Characteristics
=================

The characteristics below come from the sign-off run of CI on a clean clone of commit fe4c6ec (2026-12-25).
The comparator is simulated from the netlist extracted from its layout. The switches, arrays, drivers and
range timing are schematics with estimated wire loads (60 fF on each top plate, 2 fF a net plus 1 fF a
fanout elsewhere), and the kit cells of the controller are simulated from their extracted layouts. The
whole-converter figures run every analog block as transistors and the controller as 298 kit cells.

.. list-table::
   :header-rows: 1
   :widths: 34 16 18 18 14

   * - Parameter
     - Condition
     - Value
     - Specification
     - Source
   * - DC error after gain fit, ten inputs within +-90% FS
     - tt
     - 0.68 LSB
     - at most 2 LSB
     - transistors
   * - DC error after gain fit, ten inputs within +-90% FS
     - tt, ss, ff
     - 0.68, 0.50, 0.60 LSB
     - at most 4 LSB
     - transistors
   * - Full scale, VREF over the fitted gain
     - tt, ss, ff
     - 0.929, 0.948, 0.907 V
     - project row at least 0.90 V
     - transistors
   * - Calibration time from reset release
     - tt
     - 2.32 us
     - at most 10 us
     - transistors
   * - Offset after the controller's calibration, +-10 mV on one input device
     - tt, ss, ff
     - 0.27, 0.10, -0.48 LSB
     - project row within 1.5 LSB
     - transistors
   * - Supply current, logic included, 1 MS/s
     - tt, 1.8 V
     - 35.6 uA
     - at most 150 uA
     - transistors
   * - Reference current, 1 MS/s
     - tt, 1.8 V
     - 3.18 uA
     - reported
     - transistors
   * - Comparator resolution of 0.9 mV beyond its threshold, DAC and trim loads
     - ss, 1.62 V, -40 C
     - 9.77 ns
     - at most 12 ns
     - extracted comparator
   * - The same, at each calibrated mismatch sample
     - ss, 1.62 V, -40 C
     - 9.70 ns worst of 20
     - project row at most 12 ns
     - extracted comparator
   * - Comparator input noise, estimate from .noise over the integration window
     - tt, ss, ff
     - 0.31, 0.24, 0.41 mV rms
     - at most 0.6 mV
     - extracted comparator, estimate
   * - Sampled-error harmonics, full-scale 497.8 kHz tone, input-referred
     - ss, 1.62 V, 85 C
     - 0.42 mV rms
     - project row at most 0.2 mV, missed
     - schematic switches
   * - Sampled gain error against the static gain, same tone
     - ss, 1.62 V, 85 C
     - -0.02 %
     - project row within 2 %
     - schematic switches
   * - Trim range (smaller side) and largest step
     - ss, -40 C and 85 C
     - 20.4 mV, 1.17 mV
     - at least 20 mV, at most 1.32 mV
     - extracted comparator

ENOB, monotonicity and the agreement of the model with the transistors are not measured, because the model
is not built yet. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figure is an estimate from .noise. It holds the preamplifier outputs at their mid-window level with
the latch enabled, and leaves out the latch's own noise while it regenerates.

The DC error of the whole converter at the three corners is plotted below (doc/dc_error.png, drawn by
doc/figures.py from the same run).

.. image:: dc_error.png


5 Yield of the mismatch runs
============================

Every sampled row runs fixed-seed mismatch samples, 20 at each of its conditions. The cal bench runs the
six-bit search of the trim word, one comparison a step, and measures the offset through the sample switches
before and after the trim, on transistors with the extracted comparator. It then times the comparator and
checks its decisions at 0.9 mV either side of each sample's calibrated offset. Each row's sentence and table
below is the output of ``build/venv/bin/python doc/tables.py VALUES`` on the values.csv of the CI run of
commit fe4c6ec. Samples met counts the samples inside the row's limit, and the worst value is the sample
nearest to the limit or furthest beyond it.

The row offset_calibrated, "Comparator offset after start-up calibration, transistors", is held within -1.5 to
1.5 LSB. Its samples in this run are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Samples met
     - Worst
     - Offset before trim (LSB)
     - Offset after trim (LSB)
   * - ss, 1.62 V, -40 C
     - 20 of 20
     - -0.39 LSB
     - -4.73 to +3.32
     - -0.39 to +0.12
   * - ss, 1.62 V, 85 C
     - 20 of 20
     - -0.52 LSB
     - -4.92 to +3.24
     - -0.52 to +0.09

The row offset_pretrim, "Comparator offset before trim, reported beside the calibrated offset", is reported
with no limit. Its samples in this run are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Samples
     - Range
   * - ss, 1.62 V, -40 C
     - 20
     - -4.73 to +3.32 LSB
   * - ss, 1.62 V, 85 C
     - 20
     - -4.92 to +3.24 LSB

The row trim_in_range, "Final trim word, inside its range (not at either end)", is held within 1 to 62. Its
samples in this run are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Samples met
     - Worst
     - Offset before trim (LSB)
     - Offset after trim (LSB)
   * - ss, 1.62 V, -40 C
     - 20 of 20
     - 43
     - -4.73 to +3.32
     - -0.39 to +0.12
   * - ss, 1.62 V, 85 C
     - 20 of 20
     - 40
     - -4.92 to +3.24
     - -0.52 to +0.09

The row offset_calibrated_1v5, "Calibrated offset at 1.5 V, slow, transistors", is held within -1.5 to 1.5
LSB. It is not in this run. Sign-off says ``not measured: 1 of 40 runs gave no value: at ss temp=-40 vdd=1.5
sample 2, ngspice: exit code 1; see build/signoff/pamsac/spec/cal/ss_temp_-40_vdd_1.5_sample_2/run.log``.

The row trimmed_resolve, "Resolution of 0.9 mV either side of each sample's calibrated offset, extracted
comparator", is held to at most 12 ns. Its samples in this run are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Samples met
     - Worst
   * - ss, 1.62 V, -40 C
     - 20 of 20
     - 9.70 ns

The row trimmed_resolve_wrong, "Wrong or unresolved decisions at 0.9 mV either side of the calibrated offset,
extracted comparator", is held to at most 0. Its samples in this run are given below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Samples met
     - Worst
   * - ss, 1.62 V, -40 C
     - 20 of 20
     - 0
   * - ss, 1.62 V, 85 C
     - 20 of 20
     - 0

The row enob, "ENOB, full-scale near-Nyquist tone, worst mismatch sample, model", is held to at least 9 bit.
It is not in this run. Sign-off says ``there is no [[bench]] named model yet``.

The row enob_stretch, "ENOB stretch goal, model", is held to at least 9.3 bit. It is not in this run. Sign-off
says ``not measured: there is no [[bench]] named model yet``.

The row monotonic, "Code decreases over a slow full-scale ramp, worst mismatch sample, model", is held to at
most 0. It is not in this run. Sign-off says ``there is no [[bench]] named model yet``.

The row model_agreement, "Model against transistors, calibrated offset", is held to at most 1 LSB. It is not
in this run. Sign-off says ``there is no [[bench]] named model yet``.

At 1.5 V, 39 of the 40 runs completed. The run of sample 2 at -40 C left four search comparisons unresolved
and stopped, so sign-off records no value for that stretch row. The model rows wait for the model bench. The
search ends on the word below the offset, so the residual is one-sided. The offsets of both temperatures
before and after the trim are plotted below (doc/offset_trim.png, drawn by doc/figures.py from the same run),
with the specification's +-1.5 LSB dashed.

.. image:: offset_trim.png


6 Area
======

The comparator with its trim array is drawn by layout/comparator.py. Its area in the sign-off run of commit
fe4c6ec is 2,108 um2 (22.1 x 95.5 um), with 573 fF of extracted wiring. The preamplifier's input pair is
placed in common centroid with a dummy at both ends, the latch pairs are mirror symmetric, and each trim unit
on one preamplifier output has its twin at the mirrored place on the other. The other blocks are not drawn
yet.

The table below is the output of ``build/venv/bin/python doc/area.py --build BUILD`` on the build folder of
the CI run of commit fe4c6ec, with the netlists of design/ at that commit. Only the comparator's figure is
extracted from a layout. The controller's figure is the die of the OpenROAD flow's placed and routed layout,
and the other figures are estimates from the blocks' devices and kit cells.

.. list-table::
   :header-rows: 1
   :widths: 34 30 14 22

   * - Block
     - Devices
     - Area (um2)
     - Source
   * - comparator with trim array
     - 180 transistors
     - 2,108
     - extracted layout
   * - capacitor arrays, both sides
     - 2,048 cap_mim_m3_1 units
     - 12,596
     - estimate
   * - sample switches, 2 of them
     - 8 transistors
     - 1,019
     - estimate
   * - calibration switches, 2 of them
     - 8 transistors
     - 428
     - estimate
   * - range switches, 6 of them
     - 24 transistors
     - 1,002
     - estimate
   * - DAC drivers, 2 of them
     - 72 transistors
     - 1,485
     - estimate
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
     - 25,838
     - sum of the rows

The drawn comparator is 9.9 times the footprint of its 180 schematic transistors, and that factor, which
holds its guard rings, wells and wiring, is applied to the footprints of the switches and drivers. A
transistor's footprint is (W/n + 2 x 0.13 + 0.27) x (n L + (n + 1) x 0.29 + 0.27) um2, folded into
n = ceil(W / 4 um) fingers, with the kit's poly endcap (rule poly.8), a contacted source or drain of
0.29 um as the netlists' junction areas assume, and the diffusion spacing (difftap.3). The arrays' 2,048
units of 1 x 1 um (1,024 a side with the dummy pair) sit at a pitch of 2.48 um, the unit (capm.1) with
twice the 0.14 um met3 enclosure (capm.3) and the 1.2 um spacing between bottom plates (capm.2b) of the
kit's KLayout DRC deck, since neighbours in a common-centroid array belong to different bits. No routing
is added to them. Units on one shared plate could sit at 1.84 um (capm.2a), 6,934 um2 in all. The kit
cells outside the controller take their LEF areas over the placed controller's utilisation of 56%. The
controller's 298 kit cells of the simulated gate netlist have 2,407 um2 of LEF area. The flow synthesises
the same source itself and places 409 instances with taps and buffers, 3,561 um2 of cells in a core of
6,386 um2 and a die of 6,986 um2. The total leaves out the wiring between blocks and the floorplan.

The drawn comparator is shown below a quarter turn clockwise, with the trim array on the left and the
latch's p-channel rows in their n-well on the right (doc/comparator_layout.png, drawn by doc/figures.py
from build/layout/comparator.gds of the same run).

.. image:: comparator_layout.png
