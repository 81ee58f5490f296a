Comparator decisions in the converter transient
================================================

1. Wrong and unresolved decisions from the solver settings
----------------------------------------------------------

In the first whole-converter transient (schematic, tt) the SR latch stayed
stale at trim word 32 with shorted inputs, calibration ended at word 41, and
inputs of +10 LSB were decided wrongly after a decision of the other sign, so
the DC error came to 14 LSB. That deck ran with ``trtol=20`` and a 2 ns
maximum step. A decision rests on tens of ps between the preamplifier
outputs, and the truncation error of such steps outweighed the input.

The decision-sequence testbench (sim/sequence: sample and cal switches, both
DAC sides with their drivers, a clock from a kit NOR gate and the controller's
load on outp) reproduces the failure from these settings alone. The table
below gives wrong and unresolved decisions out of 92 (schematic).

===============================  ======  ======  =======  ======
Solver settings                  tt      ss -40  ss 85    ff
===============================  ======  ======  =======  ======
trtol=20, 2 ns step              25, 54  18, 0   46, 21   31, 51
default, 2 ns step               8, 0    9, 0    17, 0    27, 3
default, 0.5 ns step             --      --      --       48, 0
reltol=3e-4, 2 ns step           0, 0    0, 0    0, 0     3, 0
reltol=1e-4, 2 ns step           0, 0    0, 0    0, 0     0, 0
default, 100 ps step             0, 0    0, 0    0, 0     0, 0
===============================  ======  ======  =======  ======

With accurate settings no memory of the previous decision was found in the
latch, the preamplifier or the floating top plates, so the comparator was left
unchanged. The whole-converter bench runs at reltol=1e-4 with a 2 ns step, and
the sequence bench at the default tolerances with a 100 ps step.
