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
       Withdrawn at L1: the tone is full scale again and range units restore the range.
     - adc bench, adc_range row; enob row on the model's full-scale tone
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
     - Range units restore the range (L1), and the model bench converts the 1.80 Vpp tone with the
       weights and range of its own block runs.
     - enob and enob_stretch rows on the model; adc_range on transistors
   * - S3
     - Two converters of an I/Q pair, each with its own reset synchroniser, can leave reset one clock apart
       when RST_N is released near a CLK edge, and then sample 71 ns apart until the next reset.
     - serious
     - The datasheet requires an I/Q pair to take RST_N from one shared synchroniser, released with setup
       and hold met at both converters; assertion stays asynchronous.
     - datasheet, port table

3 Findings on the first landing
===============================

The first landing was run whole, its netlists were read, and one whole-converter run at tt was plotted. The
table below keeps each finding, with the fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The fitted full scale was 0.826 V at ff and at most 0.86 V, because the input is sampled on Ct + Cp
       while a bottom-plate step moves the top plate by VREF Ci / (Ct + Cp). A 1.8 Vpp tone clipped on
       every peak.
     - serious
     - Range units: the VREF halves of bits 6, 5 and 2 (100 half units a side) follow their own side's
       input through a small transmission gate while tracking and return to VREF after the sample.
     - adc_range (at least 0.90 V) at tt, ss and ff
   * - L2
     - The track bench drove a 1.6 Vpp tone, below full scale, where the gate's resistance kink is
       not reached.
     - serious
     - The track bench takes the 1.80 Vpp tone with the range units and their return, referred to the
       input through the static gain of the same run. A fourth sizing of the gate was recorded.
     - track_harmonics (missed, listed in signoff/pending) and track_gain at ss, 85 C; crossings at sf
       and fs in doc/crossings.rst
   * - L3
     - The noise bench built its own preamplifier, trim array and latch, so it would stay on the
       schematic once the comparator was drawn.
     - moderate
     - A command bench copies the simulated comparator from the run's netlist with xp and xn as ports
       and holds them there; the run's deck names the netlist it included.
     - comparator_noise on the extracted comparator at tt, ss and ff
   * - L4
     - The measures sat in .control blocks of the stimulus, and five of the nine benches had no Python step.
     - moderate
     - Every bench folder holds tran.spi, tran.meas and tran.py, and the shared measures live in sim/measure.py.
     - the structure of sim/; pytest of sim/measure.py
   * - L5
     - Twelve whole-converter runs shared the machine with the other benches and came near their
       time-out.
     - moderate
     - The CPU time of every converter run is printed (run_cpu_min) and the CI wall time recorded.
     - README, CI wall time and run_cpu_min
   * - L6
     - Range units on ground halves would pull both top plates down by about 40 mV, away from the
       common mode of the trim.
     - serious
     - Range units are taken from VREF halves only.
     - adc_offset_trimmed at tt, ss and ff
   * - L7
     - Range units counted against the typical MIM unit fall short at the cap-low corner.
     - serious
     - 100 half units, counted at ff, where the fitted full scale is lowest.
     - adc_range at ff
   * - L8
     - A range unit returning before the sample gate is off kicks the top plate through the closing
       switch.
     - serious
     - Kit delay cells order the edges: sample switches off, range gates off, then the drivers
       enabled; at the start of tracking the pull-ups are released before the range gates close.
     - track bench, which prints each margin; track_top_excursion and adc_top_excursion
   * - L9
     - A slip in the comparator schematic alone never reaches the extracted netlist, so trim_polarity
       would go uncaught.
     - serious
     - The fault patches the schematic and the layout script alike and reruns the script.
     - the faults check on cal_offset_typical
   * - L10
     - A DAC weight slip cannot make a successive-approximation code fall while its comparisons are
       noiseless, so a monotonicity row cannot catch bits 6 and 7 exchanged.
     - serious
     - The fault dac_bits_swapped retypes the array and is caught by the model's largest DNL at tt; the
       monotonic row reads the model's noise-free static transfer, and the bench says so.
     - faults check on model_dnl; monotonic row

4 Findings on the third landing and the plan beyond the specification
=====================================================================

The third landing was run whole, and the plan's steps beyond the specification were read against it. The
table below keeps each finding with the fix that is now in the design. A first attempt at the fixes was
taken back on a bench fault and then restored (section 5, and the design failure note on the margin at the
temperature and supply edges).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ss, 1.62 V, -40 C the transmission gate gives 1.76 mV rms of sampled-error harmonics on the
       full-scale tone and the model's ENOB there is 8.13 to 8.28 bits; at 85 C it gives 0.417 mV.
     - serious
     - The nfet's gate is bootstrapped (design/bootstrap.spice, 24 um LVT nfet beside a 1 um LVT pfet).
     - track_harmonics and track_gain at ss, 85 C and -40 C; enob_cold binding at 9.0 bits; switch_stress
       and switch_junction at every corner
   * - K2
     - The drawn comparator resolves 0.9 mV in 9.77 ns at ss, 1.62 V, -40 C against 5.78 ns on its
       schematic, because met2 trunks run over most of its length (573 fF of wiring).
     - serious
     - Each net is routed only as far as its pins (456 fF of wiring); the net-by-net comparison is in the
       design failure note on the comparator's layout.
     - comparator_resolve_margin (7 ns) and comparator_resolve at ss, -40 C, extracted comparator
   * - K3
     - At ss, 1.5 V, -40 C the latch leaves up to four comparisons of a calibration run undecided, and
       one run of 40 exceeds the cal bench's bound of three.
     - serious (stretch row)
     - The latch's cross-coupled pfets are LVT devices, which lowers the pair's threshold sum at -40 C from
       about 1.43 to 1.1 V.
     - cal_undecided_1v5 and cal_decision_1v5 on 40 runs; offset_calibrated_1v5 (stretch)
   * - K4
     - CI takes 59 minutes on 8 cores, and a model run 113 to 248 CPU-seconds a sample against 60 s.
     - moderate
     - Bracketed threshold searches with early stops; the model run stays above 60 s at the step that its
       accuracy needs (P4), and its time is recorded.
     - CI wall time and the slowest converter and model runs in the README
   * - N2
     - A booster's fall is only about 1.4 times faster at ff than at ss while the kit's delay cells are
       about 2.5 times faster, so break-before-make can invert at ff.
     - serious
     - The release stack turns the nfet off 0.18 to 0.31 ns after the enable's fall, from the same edge
       that starts the range-gate chain, so the chain still starts at the buffered enable.
     - break_before_make_gate and break_before_make_drive at tt, ss and ff; the track crossing at sf and fs
   * - N5
     - The range halves' pull-up drains follow the input to 1.35 V over their n-well on VREF, 0.45 V of
       forward bias.
     - minor
     - Named as the one exception in the junction row (13 nA a side at ss, 85 C).
     - switch_junction (0.3 V for every other junction)
   * - N6
     - The trim unit is at its least width and its step at 1.17 of 1.32 mV, so xp and xn cannot lose
       more than about a fifth of their capacitance.
     - minor
     - The speed was recovered on the clock and latch nets, and the input pair was widened from 4 to 5 um to
       hold the step.
     - trim_step at ss, 85 C; trim_range at ss, -40 C

5 Findings on the attempt at the edge margin
============================================

The attempt was rerun from its commits, and the table below keeps each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model bench's offset run capped its step at 250 ps and read every threshold of one die about
       1.65 mV high, so model_agreement read 1.80 LSB and the design was taken back.
     - serious
     - The step is capped at 100 ps with reltol 1e-4, and the thresholds lie within 0.039 LSB of a 10 ps
       reference on three samples at each end of the slow corner.
     - model_agreement at ss, -40 and 85 C; `make model-accept` (design failure note on the model bench)
   * - M2
     - Held, floating and sampled top plates were suspected of different thresholds.
     - withdrawn
     - None; they agree within -0.16 to +0.45 LSB.
     - offset_calibrated, taken through the sample switches
   * - M3
     - Twenty samples do not tell the coverage of the trim range.
     - moderate
     - Not built: the 200-sample offset run belongs to the yield step of the plan.
     - none yet
   * - M4
     - A row that turns red was taken as a design fault without rerunning its sample on the last green
       bench.
     - serious (process)
     - Such a sample is rerun with the last green landing's bench beside the new one before a design is
       taken back.
     - the design failure note of each such case
   * - M5
     - The trim search returns the floor word, so the residual lies between minus one step and zero.
     - minor
     - None; within the specification.
     - offset_calibrated, adc_offset_trimmed
   * - P1
     - A bias that is always on cannot centre the search's residual.
     - serious (for M5)
     - Centring withdrawn.
     - none
   * - P2
     - 3.5 sigma of trim range is beyond a 6-bit array that keeps its step.
     - serious (for M3)
     - Not built: the trim range row at 3 sigma comes with the 200-sample run.
     - none yet
   * - P3
     - The faster bench failed with an ngspice error at ss, -40 C when its early stop fired at once, and
       the converter's own calibration had never been compared with the cal deck.
     - serious
     - A comparison stopped before the clock edge, or with three points or fewer, runs again without stops;
       the acceptance covers -40 and 85 C; the converter and the cal deck find words 22 and 38 alike on the
       +-10 mV shifted dies at tt.
     - pytest case of a stop at the first point; `make model-accept`; `make cal-shifted`
   * - P4
     - A 100 ps model bench would take CI past 60 minutes.
     - serious
     - Measured first: the kit's models load in about 2 s of a run, a lumped array would change the die,
       and 88 uV brackets would spend the acceptance's margin, so none was taken; the time is recorded.
     - CI wall time and the slowest model run in the README

6 Findings on the drawn array
=============================

The plan's step that draws the array, its drivers and the switches was read against the design before it was
drawn. The table below keeps the two findings on that step with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The dac_bits_swapped fault retypes only design/cap_dac.spice, but a drawn array is simulated from its
       extraction, so model_dnl would stay near its clean figure and the fault would go uncaught.
     - serious
     - The patch makes the same exchange of bits 6 and 7 in the array's layout script (the pairs of rows
       that hold them), and its build step reruns the netlist script and ``make layout``, so LVS still
       matches and the extracted weights carry the slip. A second planted fault draws one unit of bit 8 on
       bit 7's bottom plate in the layout script only.
     - faults check on model_dnl (pamsac.toml); lvs fault in cap_dac.toml
   * - N4
     - CI takes about an hour, the converter runs set its critical path, and the drawn array adds its
       extraction and coupling to every converter, model, cal and noise run.
     - serious
     - The array's extraction (2.2 s) and one converter run at ss with the extracted array (43.9 minutes,
       43.4 CPU-minutes, against 53.5 with the typed array) were timed alone before the blocks were listed
       (design failure note on CI time, section 4). CI with every block extracted took 5,550 s at commit
       dcff92b. The edge rows then moved to a short record and device bypass was set (same note, section
       5); CI took 7,831 s at commit 1469708, above the two hours a run may take. The track bench's long
       record then ran as four pieces side by side, the block configurations beside the converter's, and
       the longest project runs first (same note, sections 7 and 8): CI took 3,512 s at commit 23ff775,
       within the hour by 88 s.
     - CI wall time and the slowest runs in the README; signoff/pending
