Trimmed resolution with the drawn sample switch
===============================================

1 Failure
---------

In the CI run of commit 1469708, the first with the extracted sample switch
in the cal bench, trimmed_resolve and trimmed_resolve_wrong failed at ss,
1.62 V, -40 C: on samples 9 and 19 of 20, one of the two runs 0.9 mV either
side of the calibrated offset gave the wrong decision, which the bench times
to the end of the high phase (34.7 ns, against 12 ns), while the other 18
decided within 5.14 ns. Every other row of that run was met, the 85 C runs
of the same rows too.

2 What was run
--------------

Sample 9's cal deck from that run was rerun alone three ways:

==============================================  ==========  ===============
Netlist                                         Trim word   Decision above
==============================================  ==========  ===============
as in CI (extracted switch, bypass)             28          34.7 ns (wrong)
extracted switch, no bypass                     28          34.7 ns (wrong)
schematic switch of commit 3302a0f, no bypass   25          4.75 ns
==============================================  ==========  ===============

Bypass is therefore not the cause. The schematic switch decides, but its
netlist draws the mismatch in another order (trim word 25, not 28), so it is
not the same die; these three runs did not isolate the cause, which a run
that printed every decision then showed (section 3).

3 Cause
-------

The cal bench's fault, not the design's. Each run of the bench moves the
trim lines from the previous run's word to its own at 1 ns, 5 ns before the
comparator fires, unless the step starts on its word; the trim search's
steps did, the residual search's first step did not. That step moved the
word from the last trial word (29 on sample 9) to the found one (28), and
the kick of the trim lines beside the inputs, not yet tracked out through
the 1 kOhm source and the sample switch when it opens at 3 ns, turned its
decision. The bisection then closed on the wrong edge of its bracket: sample
9 read a residual of -0.023 mV where the comparator's threshold at the held
word 28 lies at +0.914 mV, so both resolution runs, 0.9 mV either side of
the wrong value, fell on the same side of the threshold or within 0.02 mV of
it. A run of sample 9's deck that printed every decision showed the first
residual step deciding one at 0 V and every later one zero down to
-0.047 mV.

The model bench's offset search (sim/model/offset.meas) had the same first
step on each threshold search after the first; its widening of a search that
never leaves one edge of its bracket had hidden it at the cost of runs.

4 Fix
-----

The residual search starts on the found word, which the converter holds from
then on, and each of the model bench's threshold searches holds its word
from its first run. ``signoff sim signoff/pamsac.toml cal --corner ss
--samples 20`` after the fix (80 runs, schematic unchanged, extracted
blocks):

======================  ===================  ===========================
Row                     Before the fix       After the fix
======================  ===================  ===========================
trimmed_resolve         34.7 ns (sample 9)   5.14 ns (sample 3)
trimmed_resolve_wrong   1 (samples 9, 19)    0
offset_calibrated       -1.43 LSB            -1.43 LSB (sample 5, same)
======================  ===================  ===========================

Samples 9 and 19 now read residuals of +0.914 mV and +1.008 mV with the same
trim words (28 and 30) and resolve in 4.53 ns and 4.67 ns. No design was
changed.

5 Status
--------

Both rows are met in the CI runs of commits b224943 and 23ff775
(trimmed_resolve 5.14 ns at sample 3, trimmed_resolve_wrong 0 in 40 runs),
and they are off the pending list.
