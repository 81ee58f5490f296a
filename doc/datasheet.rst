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

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Action
   * - 0 to 2
     - sample switches on, bottom plates at their reset levels (track, 214 ns)
   * - 3
     - switches open at the rising edge, MSB decision at the falling edge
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

CHARACTERISTICS

5 Calibration yield
===================

YIELD

6 Area
======

AREA
