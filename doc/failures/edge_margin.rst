Margin at the temperature and supply edges
==========================================

1 Bootstrapped sample switch
----------------------------

The transmission gate gives 1.76 mV rms of sampled-error harmonics at ss,
1.62 V, -40 C, where the model's ENOB is 8.13 to 8.28 bits. A booster of
the nfet's gate was built and run (commits 89ae522 to 283eaa2, taken back
by commit bcbc5a9): a 20 by 20 um cap_mim_m3_1 charged to vdd while the
switch is open, a lift pfet and a charge pfet with their n-well on the
capacitor's top plate, and a release stack of three nfets, so that no
device holds more than vdd + 0.1 V. The gate became a 24 um LVT nfet beside
a 1 um LVT pfet. On the schematic it gave the figures below in the CI run of
commit 04d632e and in `signoff sim signoff/pamsac.toml track` runs at the
named corners. The ENOB row is the model's, from the CI run of commit
283eaa2.

=============================  ============  ============  ==========
Figure                         ss, -40 C     ss, 85 C      ff, 85 C
=============================  ============  ============  ==========
Sampled-error harmonics        0.123 mV      0.024 mV      0.017 mV
Gain error                     -0.018 %      -0.024 %      -0.027 %
Largest device voltage - vdd   0.053 V       0.049 V       0.060 V
Largest junction bias          0.146 V       0.157 V       0.238 V
Break-before-make margins      1.62 ns       1.52 ns       0.68 ns
Model ENOB, worst of 20        9.67 bit      9.59 bit      -
=============================  ============  ============  ==========

2 Why it is not in the design
-----------------------------

With the booster, the model bench's model_agreement row read 1.80 LSB at
ss, 85 C, sample 16, against its 1 LSB, in the CI run of commit 283eaa2
(the comparator of the third landing). The comparator's thresholds through
the sample switches cross zero between trim words 29 and 30 in that sample,
and the model's search ends on 28, while the transistors' search, whose
comparisons are taken with the cal switches holding the top plates, ends
on 31, where the offset through the sample switches is +1.13 LSB. The
threshold with the plates sampled through the boosted switches therefore
lies about 2 mV from the threshold with the plates held by the cal
switches, in that sample. The model takes its thresholds through the
sample switches only and has no term for that difference, which the
switches' mismatched turn-off charge is the first suspect of. The
converter's own calibration sees the same difference. The same run read
a trim range of 19.94 mV at ss, -40 C, against the project's 20 mV. The
design was therefore returned to the transmission gate. The next attempt
must let the model measure the threshold with the plates held, beside the
one through the sample switches, or make the two agree.

3 Comparator redraw
-------------------

A redraw of the comparator routed each net only as far as its pins,
cutting its wiring from 573 to 456 fF, and resolved 0.9 mV at ss, 1.62 V,
-40 C in 5.01 ns against 9.77 ns. Its latch's cross-coupled pfets, made LVT
devices of 1 by 0.35 um, lowered the pair's threshold sum at -40 C from
about 1.43 to 1.1 V and left no comparison undecided at 1.5 V in 40 of 40
cal runs. With its 5 um input pair (widened to hold the trim step at
1.23 mV) the model's calibration disagreed by 1.24 LSB at ss, 85 C, and the
redraw put the inputs beside the trim lines of bit 0, about 8 fF of
coupling, which kicked the plates by 4.7 mV at each move of that bit. It
was taken back as well.

4 Model bench run time
----------------------

Bracketed threshold searches (57 comparisons a run instead of 82), each
comparison stopped once the latch holds, and KLU brought a model run from
113 to 248 CPU-seconds a sample to about 80 s on the booster's design. The
changes were not carried over. They were verified on two samples only, a
near tie moved the transistors' search by one word at tt, and in the CI run
of commit 283eaa2 ten model runs at ss, -40 C stopped on an ngspice error
("indexing a scalar (outp)") where the early stop fired at once.
