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

5 Net capacitance against the schematic
---------------------------------------

The table below compares the load of each comparator net. The device load
is the sum of the terminal capacitances of the schematic's devices on the
net (gate, and drain or source with its junction), read from an ngspice
operating point at ss, 1.62 V, -40 C with the clock low and trim word 32. The
estimate is the plan's wire load for a schematic, 2 fF and 1 fF more for each
device terminal on the net, which the schematic carried before the block was
drawn. The wiring columns add up every extracted capacitor that touches the
net (Magic, capacitance only, cap high): the landed layout, from the run
`signoff sim signoff/pamsac.toml cal --corner ss --at vdd=1.5 --at temp=-40`,
and the layout of attempt D in section 6.

===========  ===========  ==========  ==============  ==============
Net          Device load  Estimate    Wiring, landed  Wiring, now
===========  ===========  ==========  ==============  ==============
xp, xn       24.3 fF      68 fF       38.0 fF         32.0 fF
clk          5.6 fF       7 fF        23.2 fF         13.0 fF
clkb         5.9 fF       9 fF        36.0 fF         17.2 fF
ap, an       1.4 fF       5 fF        11.1 fF         4.7 fF
yp, yn       3.2 fF       9 fF        32.0 fF         16.1 fF
latch tail   2.4 fF       5 fF        5.8 fF          3.0 fF
sp, sn       2.5 fF       6 fF        18.0 fF         7.0 fF
preamp tail  6.1 fF       5 fF        8.4 fF          6.7 fF
outp, outn   2.8 fF       7 fF        20.9 fF         9.0 fF
inp, inn     2.9 fF       3 fF        6.5 fF          15.2 fF
all nets     --           --          573 fF          456 fF
===========  ===========  ==========  ==============  ==============

In the landed layout the regenerating nodes carried ten times their device
load. yp and yn ran through four rows, because the output inverters sat in
the SR latch rows, and each row's channels were tall with the twelve trim
lines of the drivers that shared the latch rows. yp and yn also faced each
other along 5.7 fF, which the latch sees twice. The preamplifier outputs were
the one net whose wiring stayed below the estimate, and the trim step rests
on their load.

6 Routing redrawn
-----------------

Each attempt below was drawn to a trial GDS, passed drc, lvs and pex through
a trial copy of signoff/comparator.toml, and was simulated through a trial
copy of signoff/pamsac.toml whose comparator layout key names that GDS
(extracted comparator). The resolution is the resolve testbench
(`signoff sim CONFIG resolve --corner ss`, 0.9 mV at ss, 1.62 V, -40 C), and
the trim figures come from `signoff sim CONFIG trim --corner ss --at temp=-40`
and `--at temp=85` with no mismatch. The word-32 threshold comes from the
resolve run or from single comparisons of the cal testbench circuit. The
landed figures are those of the CI run of commit 7526766. Every attempt
carries the low-threshold cross-coupled pfets described in Latch
regeneration at 1.5 V, section 2.

====  ===========================================  ======  =======  ========  ========  =========
Try   Change                                       Wiring  Resolve  Range     Step      Word 32
====  ===========================================  ======  =======  ========  ========  =========
--    landed layout, standard latch                573 fF  9.77 ns  20.40 mV  1.17 mV   --
A     clock and output inverters in the latch      622 fF  7.45 ns  --        --        -2.65 mV
      rows, rows 25.8 um wide
B     trim drivers in rows of their own beside     471 fF  --       20.32 mV  --        -2.66 mV
      the trim units, inputs and trim bits leave
      at the bottom and outputs at the top
C     latch input pair moved to the ends of the    456 fF  5.39 ns  24.54 mV  1.33 mV   +0.71 mV
      latch core
D     preamplifier input pair 5/0.5 um             456 fF  5.01 ns  22.96 mV  1.23 mV   +0.71 mV
====  ===========================================  ======  =======  ========  ========  =========

Attempt A still routed yp and yn through the tall channels of the trim
drivers, and the drivers widened the latch rows, so the wiring grew. Moving
the drivers out (B) halved the wiring of every latch net. The two ends of
the trim lines now lie below the preamplifier, the p drivers in a well of
their own at the bottom edge joined to the upper well's vdd by met2 straps
over the ring sides. Ports no longer leave at the nearer edge, because the
inputs would otherwise have left at the top past the outputs (0.53 fF from
outp to inp in a first drawing of B). In B the latch input pair shared one
diffusion at the centre of the core, so xp and xn packed onto different
track levels and met clkb unequally (1.18 fF against 0.63 fF), which moved
the threshold by about 3.4 mV. With the pair at the ends of the core (C) the
two nets share a level and the moving neighbours of xp and xn agree within
0.05 fF.

C took 6 fF off xp and xn, and the largest step at ss, 85 C rose to 1.33 mV
against 1.32 mV. The preamplifier input pair was widened from 4 to 5 um (D),
which lowers its overdrive and so the input-referred weight of a unit, and
also lowers the offset sigma. The ranges of B and C were taken with a
bootstrapped sample switch that was then under trial, and every other figure
of this table with the landed transmission gate.

The layout kept is D, 21.7 x 101.2 um. It was simulated, extracted, with the
landed transmission gate as sample switch, and gave the figures below.

========================================  ===============================  ==========================
Row                                       Figure                           Condition
========================================  ===============================  ==========================
comparator_resolve (0.9 mV)               5.01 ns                          ss, 1.62 V, -40 C
decision_delay (signoff/comparator.toml)  5.02 ns, SIGNOFF PASS            ss
trim_range                                22.96 mV                         ss, -40 C
trim_step                                 1.23 mV                          ss, 85 C
trim_monotonic, smallest step             0.64, 1.08, 1.30 mV              ss -40 C, tt, ff
comparator_noise, estimate                0.30, 0.23, 0.41 mV              tt, ss, ff
sequence, wrong and undecided of 92       0, 0                             tt, ss, ff
offset_calibrated                         -0.89 to -0.04 LSB, 40 runs      ss, 1.62 V, -40 and 85 C
offset_pretrim                            -4.68 to +4.49 LSB               same
trim_in_range                             22 to 42                         same
trimmed_resolve                           4.93 ns, worst of 20             ss, 1.62 V, -40 C
trimmed_resolve_wrong                     0 of 40                          ss, 1.62 V, -40 and 85 C
offset_calibrated_1v5                     -1.00 to -0.07 LSB, 40 runs      ss, 1.5 V, -40 and 85 C
cal_offset_typical                        -0.60 LSB                        tt
========================================  ===============================  ==========================

The commands were `signoff sim CONFIG BENCH` with `--corner ss` (resolve),
`--corner ss --at temp=-40` and `--at temp=85`, `--corner tt --at temp=27`
and `--corner ff --at temp=85` (trim), `--corner tt,ss,ff`
(noise, sequence), `--corner ss --at temp=-40,85 --samples 20` and
`--corner ss --at vdd=1.5 --at temp=-40,85 --samples 20` (cal), and
`--corner tt --samples 0` (cal), where CONFIG is a copy of
signoff/pamsac.toml that differs only in the comparator layout key and in
taking the landed sample switch, and `signoff run signoff/comparator.toml`. With the trim_polarity fault applied
the nominal offset at tt came to -6.81 LSB, so that fault is still caught.

The step row holds at ss, 85 C only. At ff, 85 C the largest step is
1.70 mV, where the landed layout gives 1.55 mV on the same testbench
(`--corner ff --at temp=85`, extracted), so a calibrated offset there can
reach one step, about 1 LSB, against the limit of 1.5 LSB.

7 Trim lines beside the inputs
------------------------------

The redrawn comparator takes its inputs and its trim bits out at the same
edge, and the extraction couples inp 4.80 fF to the complement line of trim
bit 0 and 3.91 fF to t0, and inn 3.63 fF to the true line of bit 0 and
3.86 fF to t0. A move of bit 0 therefore kicks the top plates by about
4.7 mV differential, which the cal switches take away with a time constant
of about 5 ns. The cal testbench moved the trial word 5 ns before the
comparator clock, so each bit-0 trial was decided against part of that
kick. In the CI run of commit 04d632e the testbench's search ended on an
even word in 74 of its 80 runs (38 of 40 at 1.62 V), the calibrated offsets
at 1.62 V lay between -1.11 and -0.01 LSB, and the model, whose search reads
thresholds taken at a settled word, ended up to three words away, so
model_agreement read 1.27 LSB at ss, -40 C (sample 8) against its 1 LSB.

The controller moves the word at a rising edge and the comparator decides
at the next falling edge, half a clock period (35.7 ns) later, about six of
those time constants, so about 10 uV of the kick is left in the converter.
The search steps of the cal testbench and of the model bench's own
transistor search now start on their trial word, as the converter sees it.
The coupling stays in the drawing; moving the trim lines away from the
input lines is left to the next layout of the comparator.
