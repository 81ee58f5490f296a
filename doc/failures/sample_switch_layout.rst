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

3 Status
--------

The drawn switch was taken back from the converter's benches: the sample
switch is simulated from its schematic with its estimated wire loads again,
and its configuration of kind analog is out of signoff/ until the fix, since
LVS refuses the wire loads as ideal elements. The fix to try first slows
upper's fall against top's (a smaller xoffb, or upper loaded to match top),
then reruns the track bench at ss, -40 C on the extraction. The row is in
signoff/pending. No CI run was made on the taken-back state.
