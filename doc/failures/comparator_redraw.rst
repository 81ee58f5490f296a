Comparator redraw taken back
============================

1 What the redraw met
---------------------

A redraw of the comparator (commit 48b9d1d) routed each net only as far as
its pins, moved the latch clock and output inverters into the latch rows
and the trim drivers into rows of their own, made the latch's cross-coupled
pfets LVT devices of 1 by 0.35 um, and widened the preamplifier's input pair
from 4 to 5 um to hold the trim step. Its wiring fell from 573 to 456 fF (the
latch clock from 36 to 17 fF). On its extraction the resolution of 0.9 mV at
ss, 1.62 V, -40 C fell from 9.77 to 5.01 ns, and at ss, 1.5 V the cal
testbench left no comparison undecided in 40 of 40 runs, with calibrated
offsets of -1.00 to -0.07 LSB. The LVT cross-coupled pair lowers the pair's
threshold sum at -40 C from about 1.43 V to about 1.1 V, which is what the
latch lacked at 1.5 V.

2 Why it was taken back
-----------------------

In the CI run of commit f955805's parent and in a 40-sample run of the
model bench on f955805 (`signoff sim signoff/pamsac.toml model --corner ss
--at temp=-40,85 --samples 20`), model_agreement read 1.24 LSB at ss, 85 C,
sample 16, against its 1 LSB. The thresholds through the sample switches
there cross zero between trim words 38 and 39, and the model's search ends
on 38, while the transistors' search, whose comparisons are taken with the
cal switches holding the top plates, ends on 40, where the offset through
the sample switches is +0.83 LSB. The comparator's threshold with the
plates held therefore lies about 1.5 mV from its threshold with the plates
floating in that sample. The same shift shows in the whole converter, whose
offset after its own calibration rose from 0.27 to 0.98 LSB at tt. The
wider input pair's larger gate charge, kicked onto held and floating plates
differently, is the first suspect. The model takes its thresholds with the
plates floating and has no term for the difference.

The comparator of the third landing was restored, so the margin figures of
section 1 are not in this landing. The next attempt must either keep the
input pair's gate charge, or let the model measure the threshold with the
plates held, beside the one with the plates floating.

3 Input lines beside the trim lines
-----------------------------------

The redraw took its inputs and its trim bits out at the same edge, and its
extraction coupled inp 4.80 fF to the complement line of trim bit 0 and
3.91 fF to t0, and inn 3.63 fF to the true line of bit 0 and 3.86 fF to
t0. A move of bit 0 kicked the top plates by about 4.7 mV differential,
which the cal switches take away with a time constant of about 5 ns. The
cal testbench moved the trial word 5 ns before the comparator clock, and
its search ended on an even word in 74 of its 80 runs. The controller
moves the word half a clock period (35.7 ns) before the decision, so the
search steps of the cal testbench and of the model bench now start on their
trial word. A redraw must keep the trim lines away from the inputs.
