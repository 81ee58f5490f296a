Drawn comparator
================

1 Output lines beside the inputs
--------------------------------

The first drawn comparator (48.4 x 100.2 um) ran every net that left its row
on its own side trunk, and the SR latch outputs ran beside the inputs: 1.41 fF
from outp to inp and 1.40 fF from outn to inn in the extracted netlist. The
inputs are the floating top plates while a conversion runs, so every change of
the held decision moved the held difference by about 1.8 V x 2.8 fF / 2.9 pF,
one LSB, toward the previous decision. The decision-sequence bench on that
extraction gave 4 wrong decisions of 92 at tt (a held +1 LSB after a decision
of 0, and a held +0.5 LSB after a decision of 0). The block was drawn again
with the trunks over the rows in mirrored slots and each port leaving at the
nearer edge. The outputs now couple less than 0.01 fF into either input, and
the same bench gives no wrong decision at tt, ss and ff.

2 Wiring set the comparator speed
---------------------------------

The first drawn version carried 848 fF of wiring, 45 fF on clk and 44 fF on
the internal latch clock, and comparator_resolve rose from 5.8 ns on the
schematic to 9.3 ns at ss, 1.62 V, -40 C. The compact version is about
22 x 94 um with 575 fF of wiring, and xp and xn are balanced within 0.03 fF.

3 Trim step on the drawn core
-----------------------------

The extracted preamplifier outputs carry about 36 fF of wiring, where the
schematic's estimate was 68 fF, so each trim unit weighs more. With the
0.42/0.23 um unit the largest step was 1.58 mV at ss, 85 C against 1.32 mV
(0.75 LSB), while the range at ss, -40 C was 29.0 mV. The range and the step
scale together with the unit, so the unit length was cut. The trim bench at
ss gave the figures below (extracted comparator, no mismatch).

=============  ===============  ==============
Unit length    Range at -40 C   Step at 85 C
=============  ===============  ==============
0.23 um        28.96 mV         1.578 mV
0.19 um        22.38 mV         1.297 mV
0.18 um        20.40 mV         1.172 mV
=============  ===============  ==============

A length of 0.185 um, between the two, puts the gate edges off the 5 nm grid
in the layout script, which centres each gate on its finger. The unit is
0.18 um, because the step sets the residual after calibration, while a
20 mV range still covers the largest pre-trim offset of the earlier mismatch
runs (12 mV, schematic) with margin.

4 Fixed trim word in the delay benches
--------------------------------------

The resolve bench and the comparator's own bench applied +-0.9 mV around zero
at trim word 32. The drawn core's threshold at that word lies about 1 mV off
zero (a balanced layout leaves up to half a trim step), so one sign was
decided wrongly in every period and no delay was measured. Both benches now
find the comparator's threshold at the word by a binary search of single
decisions, and apply the 0.9 mV either side of it. The decision-sequence bench
takes its held inputs from the same kind of search and compares at words 34
and 30, two steps either side of mid-scale.
