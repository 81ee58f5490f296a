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
