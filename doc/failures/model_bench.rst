Model bench run time
====================

1 Threshold searches set the run time
-------------------------------------
A model run took 113 to 248 CPU-seconds a mismatch sample in the CI run of
commit e75d645, against the 60 s planned. Split by block run at ss, 85 C on
the landed design, the offset run took 54 to 59 s (82 comparisons of about
236 time points each, with the step held to 100 ps), the short track run 33
to 40 s, the DAC step run 20 to 23 s, the noise estimate 8 to 9 s and the
Python model about 1 s, of which the 2^20-point ramp is 0.22 s.

2 Bracketed searches and early stops
------------------------------------
The offset run now searches word 32 first, then word 0, then bits 4 to 0,
each centred where the larger bits predict and ending on a bracket no wider
than before (31 to 55 uV). A search that never leaves one edge of its
bracket repeats on a bracket twice as wide, up to three times, and the run
prints how often (widened). Each comparison ends once the SR latch holds its
decision, and a comparison left undecided, or stopped with both latch sides
low, runs again over the whole high phase. The step is held to 250 ps, and
the offset, DAC and track runs use KLU. The offset run then takes 57
comparisons in 14 to 16 s.

The figures before and after on one design, from
`signoff sim signoff/pamsac.toml model -j 1 --corner tt --samples 0` and
`--corner ss --at temp=85 --samples 2`, agree as follows: ENOB within
0.007 bit, thresholds within 0.25 mV (the spread of the old bench between
a 50 ps and a 100 ps step), DAC weights within 3e-6 LSB and the track
harmonics within 2e-6 mV. At tt the transistors' own trim search ended on
word 33 where the old bench gave 32. The threshold there sits within the
simulator's resolution of zero, and the old bench's search run alone with
its own settings, and with 25 and 50 ps steps, also gives 33.

3 Looser tolerances move the figures
------------------------------------
With the bootstrapped sample switch the track run takes 31 to 42 s of a
model run of 79 to 92 s. The candidates below were each run against the
same design at tt and at ss, -40 C, and only the first was kept.

===============================  ===================  ==========================================
Change                           CPU-s saved          Figures moved
===============================  ===================  ==========================================
DAC run reltol 3e-5 (kept)       3 to 5               steps within 8e-6 LSB
DAC run reltol 1e-4              5 to 6               settling residue 0.0036 to 0.0093 LSB
Track run reltol 2e-4            9 at ss, -40 C       harmonics by 0.0135 mV, gain by 0.0045 %
Track run step cap 50 ns         none                 harmonics by 0.0017 mV
===============================  ===================  ==========================================

The track run spends its steps at the opening of the track phase and at
the sampling edge, 2,465 of its 8,164 time points are rejected on truncation
error, and loading the device models takes 29 of its 39 s. A model run stays
at about 70 to 80 CPU-seconds a sample on the loaded machine, above the
planned 60 s, after the three attempts above. The whole-converter run, not
the model, sets CI's critical path.

4 Step cap and tolerance of the threshold searches
--------------------------------------------------
The offset run of sections 2 and 3 capped its step at 250 ps, which read
every threshold of one die about 1.65 mV high (0.94 LSB) against the cal
bench's 100 ps, so the model's calibration disagreed with the transistors'
search on the booster's design and the design was taken back (failure note
on the edge margin). The cap is now 100 ps, as in every other threshold
search.

At 100 ps the run still read the thresholds of sample 2 at ss, 1.62 V, 85 C
0.10 to 0.15 LSB high against a 25 ps reference of the same die. The
threshold at word 32 of that die, read with single searches of a copy of
the offset run, moved with the step cap and the tolerance as in the table
below (schematic switches, extracted comparator). Early stops and KLU moved
it by less than 1 uV.

==========  ===========  ===============
Step cap    reltol       Word 32 (mV)
==========  ===========  ===============
100 ps      1e-3         1.263
50 ps       1e-3         0.981
25 ps       1e-3         1.064
10 ps       1e-3         1.052
25 ps       1e-4         1.058
100 ps      3e-4         1.093
100 ps      1e-4         1.087
==========  ===========  ===============

reltol 3e-4 left word 48 of the same die 0.054 LSB from the 25 ps
reference, so the offset run takes reltol 1e-4, which costs about 8
CPU-seconds a sample (36 to 44 s on average over eight runs of each).

The 25 ps reference is not exact either. At ss, 1.62 V, -40 C, sample 1,
word 32 read -2.101 mV at 25 ps and -2.153 and -2.147 mV at 10 ps (reltol
1e-3 and 1e-4), and -2.183 mV at 100 ps with reltol 1e-4. The acceptance
below is therefore taken against a 10 ps reference.

5 Early stop before the clock edge
----------------------------------
In the CI run of commit 283eaa2 ten model runs at ss, -40 C stopped on an
ngspice error ("indexing a scalar (outp)"), because a stop condition held at
the first time point and left a plot of one point. A comparison whose plot
has three points or fewer, or ends before the comparator clock's edge, is
now repeated over the whole high phase without stops, like an undecided
one. The toy comparator of the pytest suite pulls both latch sides low from
the first point to exercise it; the bench before the change fails that case.

6 Acceptance against a 10 ps reference
--------------------------------------
`make model-accept` runs the model bench at ss, 1.62 V, 85 C and -40 C on
three mismatch samples each, then reruns each run's own offset deck (same
circuit, seed and corner) with the cal bench's method: no stops, KLU off,
default tolerance, a 10 ps cap and brackets closed eight times further
(sim/model/accept.py). Over the seven thresholds and the offset at the
found word, the largest difference was 0.039 LSB, against a bound of 0.05
LSB, and every trim word was equal. The table below gives the largest
difference of each run (schematic switches and arrays, extracted
comparator).

==========================  ===============  ================
Run                         Largest (LSB)    Trim word
==========================  ===============  ================
ss, 85 C, sample 1          0.038            34, 34
ss, 85 C, sample 2          0.028            31, 31
ss, 85 C, sample 3          0.018            35, 35
ss, -40 C, sample 1         0.022            35, 35
ss, -40 C, sample 2         0.039            29, 29
ss, -40 C, sample 3         0.028            35, 35
==========================  ===============  ================

7 Run time
----------
A model run took 110 to 260 CPU-seconds a sample in the CI run of commit
dd09ded, on a machine loaded to about 11 runs on 8 cores. Over its 40
sampled runs the means were 19 s for the DAC run, 45 s for the offset run,
61 s for the short track run and 44 s for the noise estimate. Three
speed-ups were planned and measured before they were tried:

- One ngspice process for the DAC and offset runs. Reading the kit's models
  and the netlist and evaluating every instance takes 2.1 CPU-seconds of the
  track run (its deck stopped at 2 ns), so one process would save about 2 s.
  Not done.
- A lumped load in place of the array in the offset run. The array's 2,048
  cap_mim_m3_1 units draw their mismatch ahead of the comparator, so without
  them the comparator would be another die than the cal bench's, and the
  thresholds could no longer be compared on the same die. Not done.
- Brackets closed to 88 uV rather than 31 to 55 uV. That saves 8 of 57
  comparisons but leaves up to 44 uV of the 88 uV acceptance to the bracket
  alone, where the worst run of section 6 already differs by 69 uV with
  the present brackets. Not done.

The model run stays above the planned 60 s after these measurements, and the
accuracy of section 4 is kept.
