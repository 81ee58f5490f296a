Margin at the temperature and supply edges
==========================================

1 Attempt and take-back
-----------------------

The first attempt at the margin built a bootstrapped sample switch
(sections 7 to 11 of the note on the sample switch), a comparator routed
only as far as its pins with a low-threshold cross-coupled pair in its
latch (sections 5 to 7 of the note on the comparator's layout, and the note
on latch regeneration at 1.5 V) and a faster model bench (sections 2 and 3
of the note on the model bench), in commits 89ae522 to f955805. On
transistors it met its own figures: sampled-error harmonics of 0.024 mV at
ss, 1.62 V, 85 C and 0.123 mV at -40 C (schematic), resolution of 0.9 mV in
5.01 ns at ss, -40 C (extracted comparator) and no undecided comparison at
1.5 V in 40 of 40 cal runs.

In the CI run of commit 04d632e (booster and redraw) model_agreement read
1.27 LSB at ss, -40 C, sample 8, from the kick of the trim lines that run
beside the inputs (section 7 of the note on the comparator's layout, fixed
in commit f955805), and 1.24 LSB at ss, 85 C, sample 16. With the redraw
taken back (commit 283eaa2, booster on the comparator of the third landing)
the same sample read 1.80 LSB. The row had been met on the landed design, so
the design was returned to it in commit bcbc5a9. The take-back put the miss
down to a threshold with the top plates held by the cal switches lying about
2 mV from the threshold through the sample switches.

2 Cause: the model bench's step
-------------------------------

The miss came from the model bench, which the same attempt had changed. Its
offset run capped the transient step at 250 ps, and read every threshold of
sample 16 at ss, 1.62 V, 85 C about 1.65 mV high (0.94 LSB) against the cal
bench's 100 ps, so the model calibrated on thresholds that the transistors
never saw. With only that cap set to 100 ps, the model bench of commit
283eaa2 met model_agreement over the 20 samples at ss, 85 C (0.01 to 0.71
LSB), and held, floating and sampled top plates gave the same threshold
within -0.16 to +0.45 LSB (design review, section 7, findings M1 and M2).
The design was not at fault. The take-back read one row without rerunning
its sample on the bench of the last green landing, which would have shown
the bench as the cause.

3 Restoration
-------------

The design and benches of commit f955805 were restored whole, and the
model bench was finished as follows (note on the model bench, sections 4
to 7):

- every threshold search caps its step at 100 ps, and the offset run takes
  reltol 1e-4, which holds its thresholds to a 10 ps reference of the same
  die;
- a comparison whose early stop fires before the clock edge, or leaves three
  points or fewer, runs again over the whole high phase without stops;
- `make model-accept` compares the offset run's thresholds with that
  reference on three samples at each end of the slow corner.

4 Converter calibration against the cal deck
--------------------------------------------

The converter bench runs the controller's own five-vote search at a 2 ns
step, with reltol 1e-4, on two dies whose preamplifier inp device is shifted
by +10 and -10 mV. The cal deck, at its 100 ps step and with the same shifts
(`make cal-shifted`, sim/cal/shifted.py), was set beside it at tt. The
table below gives both trim words (extracted comparator, schematic switches
and arrays).

=============  ====================  ===========================
Shift          Converter bench       Cal deck
=============  ====================  ===========================
+10 mV         22                    22 (-0.45 mV at the word)
-10 mV         38                    38 (-1.29 mV at the word)
=============  ====================  ===========================

The converter words come from `signoff sim signoff/pamsac.toml adc --corner
tt` on the restored design (run0 and run1, read from their raw files). The
-1.29 mV left at word 38 is the search's one-sided residual (design review,
finding M5), and it is the 0.98 LSB offset of the -10 mV run.
