Comparator memory
=================

1 Wrong and unresolved decisions inside the converter
-----------------------------------------------------

In the whole-converter transient (schematic, tt) the SR latch stayed stale at
trim word 32 with shorted inputs, and inputs of +10 LSB were decided wrongly
after a decision of one sign. That deck ran with ``trtol=20`` and a 2 ns
maximum step. The preamp integrates and the latch regenerates within about
3 ns, so a single step could span the whole decision and the truncation error
outweighed the input.

The decision-sequence testbench (sample and cal switches, both DAC sides with
their drivers, a clock from a kit NOR gate and the controller's load on outp)
reproduces the failure from these settings alone. The table below gives the
wrong and unresolved decisions out of 92 (schematic).

=========================  ======  ======  =======  ======
Solver settings            tt      ss -40  ss 85    ff
=========================  ======  ======  =======  ======
trtol=20, 2 ns step        25, 54  18, 0   46, 21   31, 51
default trtol, 2 ns step   8, 0    9, 0    17, 0    27, 3
default trtol, 100 ps      0, 0    0, 0    0, 0     0, 0
=========================  ======  ======  =======  ======

No memory in the latch, the preamp or the floating top plates was found, so
the comparator was left unchanged. A transient that contains the comparator
must keep the default ``trtol`` and a step of at most 100 ps while the
comparator clock is high.
