CI time
=======

1 Above the hour
----------------

`.ci/run` on a clean clone of commit dd09ded (booster, redrawn comparator,
model bench at a 100 ps step) was green in 4,365 s of wall time on 8 cores,
against the 60 minutes aimed at, where the third landing took 3,523 s. The
table below gives each bench's share, read from the run folders of that run
(wall time of each run on the loaded machine, summed over its runs).

==========  =====  ==================  ===============================
Bench       Runs   Sum of run times    Longest run
==========  =====  ==================  ===============================
adc         3      6 ngspice runs      49.6 CPU-minutes (ss)
track       5      115 min             24 min
model       40     113 CPU-minutes     260 CPU-seconds
cal         81     38 min              42 s
trim        5      37 min              9 min
sequence    3      20 min              7 min
resolve     1      5 min               5 min
==========  =====  ==================  ===============================

sign-off starts the runs in the order of the rows that need them, the
locked rows first. The converter runs therefore start after the 80 cal
runs, about 10 minutes into CI, and end about 60 minutes in. The track and
trim runs, which only project rows need, start after the 40 model runs and
end last. The machine was loaded to about 11 runs on 8 cores throughout.

2 Changes tried
---------------

The cold rows of the track bench (track_harmonics_cold, track_gain_cold) and
the trim range row were taken at ss with -40 C named again, which is the
slow corner's own temperature, so sign-off ran a second track run and a
second trim run identical to the slow corner's (their figures agreed to the
last digit). These rows now share the slow corner's runs, which removes one
track run and one trim run.

KLU was measured on the decks that do not use it, each pair of runs side by
side on the same die, and was not taken, because it saved little. The trim,
sequence and cal figures of each pair were equal to the printed digit, and
the track harmonics differed by 0.03 %.

==========================  ===========  ===========
Deck                        Sparse       KLU
==========================  ===========  ===========
track, ss, 85 C             771 s        728 s
trim, ss, 85 C              375 s        335 s
sequence, tt                449 s        398 s
cal, ss, 85 C, sample 1     31.5 s       27.5 s
==========================  ===========  ===========

3 Outcome
---------

`.ci/run` on a clean clone of commit 918d4a6, with the shared runs, was
green in 4,635 s, the converter runs taking 47.4 to 53.5 CPU-minutes and
the model runs 134 to 246 CPU-seconds. The two runs differ by more than the
one track and one trim run saved, so the machine's load sets a spread of
several minutes between runs of one design. CI stays above the hour. The
track bench's 228-sample record is needed only for the harmonics at ss;
the stress, junction and break-before-make rows at tt and ff could be read
from a shorter record that still reaches both input peaks in the track and
hold phases, which is the next step to try.

4 The drawn array, drivers and switches
---------------------------------------

The array's extraction and one converter run at ss were timed alone before
the array was listed in signoff/pamsac.toml. ``signoff extract`` took 2.2 s
of wall time for one array side (1,156 capm units with the dummy ring, 231
coupling capacitors), and 1.7 to 2.1 s for each of the other drawn blocks.
The converter run at ss with the extracted array and the extracted
comparator (``signoff sim signoff/pamsac.toml adc --corner ss``, the other
blocks still schematic) took 43.9 minutes of wall time with its two
ngspice runs side by side, 2,590 and 2,601 s of transient time each
(43.4 CPU-minutes, the figure that the bench prints), on a machine that
carried four or five other runs. The converter runs of the CI run of commit
918d4a6 took 47.4 to 53.5 CPU-minutes with the typed array, so the
extracted array adds no time that shows above the machine's load. The
extracted blocks were then listed.

The CI run of commit dcff92b, with every drawn block extracted and the track
bench's time-out raised to 60 minutes a run, took 5,550 s of wall time. Its
first attempt at commit 1a33671 took 4,340 s but is no measure of it: the
model runs failed at once on an initial condition inside the flat extracted
sample switch, and the track runs stopped at the default 30 minutes.

