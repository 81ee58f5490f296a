Trimmed resolution with the drawn sample switch
===============================================

1 Failure
---------

In the CI run of commit 1469708, the first with the extracted sample switch
in the cal bench, trimmed_resolve and trimmed_resolve_wrong failed at ss,
1.62 V, -40 C: samples 9 and 19 of 20 made no decision within the high phase
at 0.9 mV either side of their calibrated offsets (34.7 ns, the phase's end,
against 12 ns), while the other 18 decided within 5.14 ns. Every other row
of that run was met, the 85 C runs of the same rows too.

2 What was run
--------------

Sample 9's cal deck from that run was rerun alone three ways:

==============================================  ==========  ===============
Netlist                                         Trim word   Decision above
==============================================  ==========  ===============
as in CI (extracted switch, bypass)             28          34.7 ns (none)
extracted switch, no bypass                     28          34.7 ns (none)
schematic switch of commit 3302a0f, no bypass   25          4.75 ns
==============================================  ==========  ===============

Bypass is therefore not the cause. The schematic switch decides, but its
netlist draws the mismatch in another order (trim word 25, not 28), so it is
not the same die, and the cause is not isolated yet.

3 Status
--------

Both rows are listed in signoff/pending. The next step is to rerun both
samples on the extracted switch with the booster's schematic sizes at commit
3302a0f (hold pull-up 2 um), and with the comparator's calibrated offset held
at the value of the failing die, to tell the switch's kick on the plates from
a die whose offset lands at a trim step's edge; the drawn switch is taken
back if it is the switch.
