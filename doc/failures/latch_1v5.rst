Latch regeneration at 1.5 V
===========================

1 No gain at the trip point when slow and cold
----------------------------------------------

The latch is a PMOS-input StrongARM. Its input pair conducts once the falling
preamplifier outputs drop a threshold below vdd, and its cross-coupled
inverters (pfet over nfet, the pfet sources on ap and an) then regenerate
from the imbalance that the pair has left on yp and yn. Both preamplifier
outputs fall to vss within about 5 ns, so any imbalance left after that comes
from the cross-coupled pair alone.

At ss, 1.5 V, -40 C the cal testbench left up to four search comparisons of
each run undecided through the whole high phase of 35.7 ns. A run of
`signoff sim signoff/pamsac.toml cal --corner ss --at vdd=1.5 --at temp=-40 --samples 3`
(extracted comparator of the landed layout) left two, three and two on the
nominal die and samples 1 and 3, and four on sample 2, which failed.

The cause is the threshold sum of the cross-coupled pair. The thresholds
below were read from the kit's models as the gate voltage for 100 nA per um
of width at a drain voltage of 0.75 V (model, ss).

=========================  =======  =======  =======
Device                     -40 C    27 C     85 C
=========================  =======  =======  =======
nfet_01v8, L 0.15 um       0.65 V   0.59 V   0.53 V
pfet_01v8, L 0.15 um       0.78 V   0.59 V   0.43 V
pfet_01v8, L 0.35 um       0.98 V   0.83 V   0.71 V
pfet_01v8_lvt, L 0.35 um   0.45 V   0.31 V   0.19 V
=========================  =======  =======  =======

With pfet_01v8 over nfet_01v8 the two thresholds add to 1.43 V at -40 C, so
at 1.5 V both devices sit near or below threshold where yp equals yn, and
the loop gain there is that of two subthreshold devices. Single comparisons
of the cal testbench circuit at trim word 32, with the held input stepped
about the threshold (extracted landed layout, ss, 1.5 V, -40 C, no mismatch),
gave the decision times below, from the clock edge to the first latch output
low. They grow by about 5 ns for each decade of overdrive, so inputs within
microvolts of the threshold, which the trim search always reaches, outlast
the high phase.

=============  ========================  ==========================
Overdrive      Landed latch              Low-threshold cross pair
=============  ========================  ==========================
1 mV           11.5 ns                   7.8 ns
0.1 mV         23.2 to 28.7 ns           9.8 ns
10 uV          32.0 ns, one undecided    11.8 ns
1 uV           33.8 to 34.3 ns           13.7 ns
=============  ========================  ==========================

2 Low-threshold cross-coupled pfets
-----------------------------------

The cross-coupled pfets (xm4 and xm5) are now pfet_01v8_lvt, w 1 um and
l 0.35 um, the least length of that device. The threshold sum at -40 C falls
to about 1.1 V, so both inverters keep 0.4 V of overdrive at the trip point at
1.5 V. The second column of the table above comes from the landed extracted
netlist with only those two devices changed. The decision time now grows by
about 2 ns for each decade of overdrive, and a microvolt is decided in
13.7 ns. The input pair and the nfets keep the standard threshold, because
the input pair sets when the latch starts and the nfets are near their least
threshold already at L 0.15 um (nfet_01v8_lvt gives 0.60 V at -40 C).

The layout draws both devices in their own diffusions under one lvtn shape
at the centre of the latch pfet row. Each attempt below was simulated on its
own extracted layout through a trial configuration by
`signoff sim CONFIG cal --corner ss --at vdd=1.5 --at temp=-40 --samples N`.
The cal testbench now prints the number of undecided comparisons and the
slowest decision of the search (undecided, decision_ns) beside the offset.

The attempts are listed in the table below. A to D are the layout attempts
of Drawn comparator, section 6, and the runs count the nominal die with the
mismatch samples. A and B took a bootstrapped sample switch
then under trial, and the others the landed transmission gate.

=================================  ==========  ==========  =============  ===============
Layout                             Runs        Undecided   Slowest        Offset after
=================================  ==========  ==========  =============  ===============
landed, standard pfets, -40 C      4           2, 3, 4, 2  --             --
A, low-threshold pfets, -40 C      5           0           --             --
B, trim drivers moved, -40 C       5           0           --             --
C, input pair at core ends, -40 C  7           0           7.3 to 8.5 ns  --
D, kept, -40 C                     20 samples  0           5.5 to 8.4 ns  -0.71 to -0.07 LSB
D, kept, 85 C                      20 samples  0           3.8 to 5.6 ns  -1.00 to -0.12 LSB
=================================  ==========  ==========  =============  ===============

The kept layout (D) calibrates every sample at 1.5 V with no undecided
comparison, so offset_calibrated_1v5 is measured on 40 of 40 runs and lies
within -1.00 and -0.07 LSB against the limit of 1.5 LSB
(`signoff sim CONFIG cal --corner ss --at vdd=1.5 --at temp=-40,85 --samples 20`,
extracted comparator).
