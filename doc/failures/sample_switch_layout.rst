Sample switch layout
====================

1 Failure
---------

The sample switch and its booster are drawn as one cell (layout/sample_switch.py).
Its own configuration passed alone (DRC, LVS, extraction, and 0.085 mV of
sampled-error harmonics on a 31-sample record at ss, 85 C). With the extracted
switch in the converter's track bench, the CI run of commit dcff92b met every
row but switch_stress, which read 0.118 V at ss, 1.62 V, -40 C against its
0.1 V limit (0.062, 0.051 and 0.057 V at tt, ff and ss, 85 C). The CI run of
commit 918d4a6, with the same track bench on the schematic switch, read at
most 0.060 V.

2 Cause
-------

The track bench's deck and measures are the same as at commit 918d4a6, so the
change is the design's. The worst device is xoffa, the upper device of the
gate release, whose gate sits on the boosted net top and whose drain is the
stack's middle node upper. At the edge that opens the switch, upper is pulled
down before top falls, and top to upper reaches 1.74 V at the positive input
peak. Both sides of the pair give the same figure at their own peaks. The
extracted top net carries about 10 fF against the 6 fF that its schematic
estimated, so top falls later than upper at the slow corner. Not yet checked
by a run: how the extracted capacitance of upper compares with its 4 fF
estimate.

3 Fix
-----

The switch bench (sim/switch) was given the track bench's device-voltage
measure, and on the extracted pair at ss, 1.62 V, -40 C it read 0.116 V, the
same failure as the converter's track bench. The extraction explains the
race: upper carries 2.6 fF against its 4 fF estimate and top 10.3 fF to
ground and 2.6 fF to vdd against 6 fF, so upper falls sooner and top later
than on the schematic. At the worst edge enb rises, upper falls from 2.12 V
to 0.49 V in 0.2 ns while top is still at 2.17 V, because bottom (and top
with it) waits for hold, which rose to 1 V only 0.5 ns after the edge.

Four variants were tried by editing the widths in the extracted netlist of
a switch bench run, each the same 31-sample run at ss, -40 C.

=============================================  =============
Change                                         switch_stress
=============================================  =============
none (first drawing)                           0.116 V
xholdp 2 to 4 um (hold rises twice as fast)    0.076 V
xchgn 4 to 6 um (bottom pulled harder)         0.111 V
both                                           0.074 V
xoffa 4 to 8 um (less overdrive on upper)      0.079 V
=============================================  =============

The wider xholdp was taken: it releases bottom, and top with it, before the
release stack pulls upper down, and adds only a second finger beside the
inverter's. It is drawn as two fingers of 2 um on one shared hold drain
(layout/sample_switch.py) and typed as 4 um in design/bootstrap.spice.

4 Status
--------

With xholdp at 4 um the sample switch's own configuration passed (DRC, LVS,
extraction, switch_harmonics 0.063 mV at ss, 85 C, and a new row,
switch_stress, 0.073 V at worst over tt, ss and ff on the switch bench). The
converter's benches take the extracted switch again: the edges bench read
0.074 V at ss, -40 C alone, and switch_stress read 0.074 V at worst (ss, -40 C) in the CI run of
commit 1469708. This was the second attempt.
