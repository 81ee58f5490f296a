==============================
PAMSAC design review findings
==============================

1 Findings on the plan
======================

The plan was worked through at its worst corners before design work, and the table below keeps each
finding that held, with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search ran in SAR[9:4] while the array saw the trim register (32), so every vote agreed and the
       word ended at 0 or 63, 7 to 14 LSB off.
     - serious
     - SAR[9:4] drives the array and TRIM during calibration, the trim register afterwards.
     - logic bench (comparator model reads the driven word); adc bench, trim word and dc_error
   * - R2
     - d0 is decided at the falling edge of cycle 12 and stored only at the edge that loads DATA, so the
       LSB was lost; the 30th vote raced the trim-register load in the same way.
     - serious
     - DATA loads {SAR[9:1], latch output}; each vote is formed from the stored count and the latch
       output at the same edge.
     - logic bench, odd codes and odd trim words; dc_error on transistors
   * - R3
     - A 1.8 Vpp tone exceeds the range of a top-plate-sampled array, 0.9 V x 511/512 / (1 + Cp/Ct).
     - serious
     - ENOB taken at -1 dBFS; Cp budgeted at 100 fF; the adc bench prints its fitted gain and range.
     - adc bench, adc_range row; enob row (model, not built yet)
   * - R4
     - A switch sized for 200 ohm injects up to 45 mV of channel charge and about 2 mV rms of harmonics
       at ss, 85 C.
     - serious
     - The switch is sized for Rs + Ron under 7 kohm at ss, -40 C and held to its sampled error.
     - track bench, track_harmonics and track_gain rows at ss, 85 C
   * - R5
     - A pfet_01v8 pull-up from 0.9 V has almost no overdrive at ss, -40 C, so bit 8 needs about 150 ns.
     - serious
     - LVT pull-ups with their n-well on VREF.
     - settle bench, dac_settling row at ss, -40 C; dc_error at ss
   * - R6
     - The sampled rows and the faults needed about 312 CPU-minutes.
     - serious
     - One comparison a trim step in the cal deck, faults aimed at one-corner rows.
     - CI wall time, recorded in the README
   * - R7
     - The whole-converter run was not timed and could pass signoff's 30 minutes a run.
     - serious
     - The controller was timed alone before the bench was fixed; the run time of each adc run is recorded.
     - adc bench CPU time in the README
   * - R8
     - A successive-approximation search leaves a one-sided residual of up to one step.
     - minor
     - Budget restated as 0.75 LSB; the limit of 1.5 LSB still holds.
     - offset_calibrated
   * - R9
     - Measuring codes against 512 + g Vin/LSB charges an ideal converter half an LSB.
     - minor
     - The reference is 511.5 + g Vin/LSB.
     - pytest, ramp with a known offset and gain
   * - R10
     - A 25 mV range at ss, -40 C and a 0.75 LSB step at ss, 85 C left 3% of margin over temperature.
     - minor
     - Range budget of 20 mV at ss, -40 C.
     - trim_in_range and offset_calibrated at both temperatures

2 Findings of a second reading
==============================

A second reading of the plan against the specification raised three further cases. Each was checked
against the design as built, and the table below keeps the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With no mismatch in the whole-converter bench the array balances near word 31, so trim bits
       wired to the array in the wrong order calibrate as well as correct ones and every row passes.
     - serious
     - Each of the two whole-converter runs shifts the threshold of the preamplifier's inp device, by
       +10 mV in one and -10 mV in the other, through calibration and conversion; the offset after the
       controller's own calibration is measured from the codes.
     - adc bench, adc_offset_trimmed row at every corner
   * - S2
     - The ENOB row names a full-scale tone, which the port table puts at 1.80 Vpp, while a top-plate
       sampled array clips above 0.9 V x 511/512 / (1 + Cp/Ct), so a 0 dBFS tone loses about 3 bits.
     - serious
     - Open. The model that judges ENOB is not built yet; its bench must use the full-scale tone, and
       the range must be restored (for example by sampling part of the array's bottom plates on the input).
     - listed in signoff/pending under the enob row
   * - S3
     - Two converters of an I/Q pair, each with its own reset synchroniser, can leave reset one clock apart
       when RST_N is released near a CLK edge, and then sample 71 ns apart until the next reset.
     - serious
     - The datasheet requires an I/Q pair to take RST_N from one shared synchroniser, released with setup
       and hold met at both converters; assertion stays asynchronous.
     - datasheet, port table
