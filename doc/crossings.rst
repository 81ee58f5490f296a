=======================
PAMSAC corner crossings
=======================

1 Runs
======

The benches below were run once outside CI, at crossings of the specification's ranges that the three
sign-off corners do not reach. ``make crossings`` repeats them. The skewed corners are defined in
sim/crossings.toml, which includes signoff/pamsac.toml and adds sf and fs at 1.62 V, 85 C.

2 Results
=========

The figures are listed below with the command that made each, run on the design of commit fe4c6ec, which
design/ and rtl/ keep unchanged up to commit 709edbb, whose benches made the last two rows. The track bench runs on the schematic of the
switches and array; the converter bench on the extracted comparator and the schematic of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 26 34 22 18

   * - Case
     - Command
     - Figure
     - Outcome
   * - Sampled error, gate's N and P balance
     - ``signoff sim sim/crossings.toml track --corner sf,fs --out build/crossings/track``
     - harmonics 0.247 mV (sf), 0.277 mV (fs); gain error -0.006 %, +0.001 %; top plates 0.25 V inside
       the rails; break-before-make margins at least 1.13 ns
     - harmonics above 0.2 mV, as at ss (0.417 mV); listed in signoff/pending under track_harmonics
   * - Full scale at the ENOB condition
     - ``signoff sim signoff/pamsac.toml adc --corner ss --at temp=85 --out build/crossings/adc_ss_hot``
     - full scale 0.944 V (fitted gain 0.951), against 0.90 V
     - met; the same run gives dc_error 0.52 LSB and a calibrated offset of 0.51 LSB
   * - Comparator resolution at ss, 1.62 V, -40 C for the worst calibrated sample
     - a row of CI: trimmed_resolve in signoff/pamsac.toml, on all 20 mismatch samples of the cal bench
     - 9.70 ns for the slowest of 20 samples (8.48 ns for the fastest), no wrong or unresolved decision
     - met against 12 ns in the CI runs of commits fe4c6ec and 709edbb

   * - Sampled error at slow and cold, outside the track bench's ENOB condition
     - ``signoff sim signoff/pamsac.toml track --corner ss --at temp=-40 --out build/signoff/lead_track_cold``
     - harmonics 1.76 mV, gain error -0.07 %, top plates 0.26 V inside the rails
     - four times the figure at 85 C; the model's ENOB there is about 8.2 bits (section 3)
   * - Controller gate netlist alone, extracted kit cells, no analog block
     - ``signoff sim sim/crossings.toml gates --corner tt --out build/signoff/lead_gates``
     - calibration done 2.34 us after reset release, trim word 38 and first code 204 for the deck's fixed
       comparator pattern, first DONE 0.93 us after CAL_DONE, supply current 25.1 uA
     - runs; the figures depend on the deck's comparator pattern and gate nothing

The resolution case is kept as a project row rather than a one-off run. The cal bench times two held
samples 0.9 mV either side of each sample's own calibrated offset on the extracted comparator, so the worst
calibrated sample is the worst of the row.

3 Temperature and the sampled error
===================================

The model bench runs at ss, 1.62 V, -40 C for the model_agreement row, and its short track run there reads
1.56 to 1.76 mV of harmonics over 20 samples in the CI run of commit a471988, close to the track bench's
1.76 mV at the same corner. The ENOB row of the
specification is taken at 85 C. The stretch row enob_cold prints the model's ENOB at -40 C in CI, and
the design failure note on the sample switch (section 6) keeps the finding.
