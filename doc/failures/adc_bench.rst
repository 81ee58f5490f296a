Whole-converter bench
=====================

1. Run time past the limit of one run
-------------------------------------
The first deck simulated reset, calibration and ten conversions (12.7 us) in one
ngspice run with a 0.2 ns print step. The step also bounds the largest internal
step, and 1.5 us took more than 12 CPU-minutes at tt, because the model
evaluation of about 3,300 transistors sets the cost of every iteration. A 2 ns
step and KLU brought a run of 7.8 us to 11.5 CPU-minutes, but only with
loosened tolerances, which flipped comparator decisions (see the note on
comparator decisions). At reltol=1e-4 two runs of five inputs each did not
finish within 30 minutes at tt. The bench now starts four runs side by side,
each with its own reset and calibration and two or three of the ten inputs.

2. A converter without offset cannot show a miswired trim bus
-------------------------------------------------------------
With no mismatch the array balances near word 31 or 32, and trim bits wired in
the wrong order still end there. Each run now shifts the threshold of the
preamplifier's inp device (+10 mV in two runs, -10 mV in the other two) for its
whole length, and the offset left after the controller's own calibration is a
figure of its own.

3. Decision errors on the comparator schematic
----------------------------------------------
A converter run at ff with the range units in place and the comparator still
simulated from its schematic (wire estimates already removed, extraction not
yet listed) gave a DC error of 3.60 LSB and a calibrated offset of 1.73 LSB.
In that run the held top-plate difference followed the input within 1e-4 of
its gain at every sample, so the error came from the decisions and not from
the range units. The same bench on the extracted comparator gives 0.60 LSB
and -0.48 LSB at ff. The schematic comparator was not examined further,
because no sign-off bench simulates it now.

4. Runs killed for memory
-------------------------
With the range units, the drawn comparator and the four runs a corner, the
first whole sign-off run started twelve converter runs at once, each holding
about 2.6 GB (a 300 ns run of the same deck peaked at 2.59 GB, so the size is
the circuit and its per-instance models, not the stored waveforms). The
machine's 24 GB ran out and the kernel killed one run at ff, which fails the
converter rows at that corner. The bench now runs two runs a corner, five
inputs each, so six runs hold about 16 GB, and its time-out was raised to
90 minutes for the longer runs.
