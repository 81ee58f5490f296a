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

The figures are listed below with the command that made each. The track rows were run on the design of
commit dd09ded (bootstrapped sample switches, redrawn comparator) on the schematic of the switches and array
with the extracted comparator as load. The converter row was run on the design of commit fe4c6ec, before
the booster and the comparator's redraw, and was not run again on the present design. The gates row holds
for any commit whose rtl/ is unchanged since commit 709edbb.

.. list-table::
   :header-rows: 1
   :widths: 26 34 22 18

   * - Case
     - Command
     - Figure
     - Outcome
   * - Sampled error and break-before-make, gate's N and P balance, 1.62 V, 85 C
     - ``signoff sim sim/crossings.toml track --corner sf,fs --out build/crossings/track``
     - harmonics 0.059 mV (sf), 0.034 mV (fs); gain error -0.024 %, -0.018 %; margins from the switch's
       turn-off to the range gates 1.32 and 1.24 ns, from the range gates to the drivers 1.27 and 1.13 ns;
       device voltages 0.042 and 0.057 V over vdd, junction bias 0.167 and 0.189 V; top plates 0.26 V
       inside the rails
     - met against the project rows of tt, ss and ff (0.2 mV, 2 %, 0 ns, 0.1 V, 0.3 V)
   * - Sampled error at ss, 1.62 V, 27 C, between the two temperatures of CI
     - ``make temperature``
     - harmonics 0.061 mV, gain error -0.021 %; model ENOB 9.65 to 9.71 bit over 20 samples
     - met; datasheet section 5.1
   * - Full scale at the ENOB condition
     - ``signoff sim signoff/pamsac.toml adc --corner ss --at temp=85 --out build/crossings/adc_ss_hot``
     - full scale 0.944 V (fitted gain 0.951), against 0.90 V
     - met on commit fe4c6ec; the same run gives dc_error 0.52 LSB and a calibrated offset of 0.51 LSB
   * - Comparator resolution at ss, 1.62 V, -40 C for the worst calibrated sample
     - a row of CI: trimmed_resolve in signoff/pamsac.toml, on all 20 mismatch samples of the cal bench
     - 5.02 ns for the slowest of 20 samples (4.70 ns for the fastest), no wrong or unresolved decision
     - met against 12 ns in the CI run of commit 918d4a6
   * - Controller gate netlist alone, extracted kit cells, no analog block
     - ``signoff sim sim/crossings.toml gates --corner tt --out build/crossings/gates``
     - calibration done 2.34 us after reset release, trim word 38 and first code 204 for the deck's fixed
       comparator pattern, first DONE 0.93 us after CAL_DONE, supply current 25.1 uA
     - runs; the figures depend on the deck's comparator pattern and gate nothing

The resolution case is kept as a project row rather than a one-off run. The cal bench times two held
samples 0.9 mV either side of each sample's own calibrated offset on the extracted comparator, so the worst
calibrated sample is the worst of the row. The track crossing also ran at sf and fs at -40 C, where its
runs were stopped unfinished to free the machine for CI; no figure of them is given.
