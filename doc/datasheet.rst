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

The characteristics below come from the sign-off run of commit 205da75 (2026-12-25). Every figure is from
the schematic with estimated wire loads (60 fF on each top plate, 2 fF a net plus 1 fF a fanout elsewhere),
with the kit cells of the controller simulated from their extracted layouts. No block is drawn yet. The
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
     - 0.83 LSB
     - at most 2 LSB
     - schematic
   * - DC error after gain fit, ten inputs within +-90% FS
     - tt, ss, ff
     - 0.90 LSB worst (ss)
     - at most 4 LSB
     - schematic
   * - Fitted gain, codes per ideal LSB
     - tt, ss, ff
     - 1.063, 1.044, 1.087
     -
     - schematic
   * - Input range (0.9 V x 511/512 / gain)
     - tt, ss, ff
     - 0.845, 0.861, 0.826 V
     - project row at least 0.84 V, missed at ff
     - schematic
   * - Calibration time from reset release
     - tt
     - 2.32 us
     - at most 10 us
     - schematic
   * - Offset after the controller's calibration, +-10 mV on one input device
     - tt, ss, ff
     - 0.43, 0.77, 0.54 LSB
     - project row within 1.5 LSB
     - schematic
   * - Supply current, logic included, 1 MS/s
     - tt, 1.8 V
     - 34.1 uA
     - at most 150 uA
     - schematic
   * - Reference current, 1 MS/s
     - tt, 1.8 V
     - 3.1 uA
     - reported
     - schematic
   * - Comparator resolution of 0.9 mV, DAC and trim loads
     - ss, 1.62 V, -40 C
     - 5.78 ns
     - at most 12 ns (extracted)
     - schematic
   * - Comparator input noise, estimate from .noise over the integration window
     - tt, ss, ff
     - 0.29, 0.22, 0.39 mV rms
     - at most 0.6 mV (extracted)
     - schematic estimate
   * - Sampled-error harmonics, -1 dBFS 497.8 kHz tone
     - ss, 1.62 V, 85 C
     - 0.31 mV rms
     - project row at most 0.2 mV, missed
     - schematic
   * - Sampled gain error, same tone
     - ss, 1.62 V, 85 C
     - 1.29 %
     - project row within 2 %
     - schematic
   * - Trim range (smaller side) and largest step
     - ss, -40 C and 85 C
     - 22.6 mV, 1.17 mV
     - at least 20 mV, at most 1.32 mV
     - schematic

The resolution and noise rows of the specification are to be held on the extracted comparator, which is
not drawn yet. ENOB, monotonicity and the agreement of the model with the transistors are not measured,
because the model is not built yet. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figure is an estimate from .noise.

The DC error of the whole converter at the three corners is plotted below (doc/dc_error.png, drawn by
doc/figures.py from the same run).

.. image:: dc_error.png


5 Calibration yield
===================

The cal bench runs the six-bit search of the trim word on 20 fixed-seed mismatch samples at each
condition, one comparison a step, and measures the offset through the sample switches before and after the
trim. Its results in the sign-off run of commit 205da75 (schematic) are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Condition
     - Offset before trim
     - Offset after trim
     - Samples within 1.5 LSB
   * - ss, 1.62 V, -40 and 85 C
     - -4.31 to +6.81 LSB
     - -0.63 to +0.04 LSB
     - 40 of 40
   * - ss, 1.5 V, -40 and 85 C (stretch)
     - -4.33 to +6.79 LSB
     - -0.57 to +0.01 LSB
     - 40 of 40

The final words lay between 15 and 42, inside the range of 1 to 62. The search ends on the word below the
offset, so the residual is one-sided (doc/offset_trim.png).

.. image:: offset_trim.png


6 Area
======

No block is drawn yet, so no area is measured. The capacitor arrays hold 2,048 cap_mim_m3_1 units of
1 x 1 um, and the placed and routed controller of the OpenROAD flow occupies a die of 6,986 um2 at 40%
utilisation (2,663 um2 of cells). The area of the converter will be given with the drawn layout.

