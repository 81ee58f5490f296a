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


5 The edge rows on a short record
---------------------------------

The grading run of the landed commit 3302a0f took 7,170 s, within 30 s of the
two hours that a run may take. Three cuts were measured on single runs
(``signoff sim``, one corner, other runs beside them on the machine).

The switch_stress, switch_junction and break-before-make rows hold at every
corner, and each took a 228-sample track run of 24 to 45 minutes, though only
the harmonics and gain at ss need the long record. They moved to the edges
bench (sim/edges/tran.spi, typed by sim/edges/edges.py from the track deck
and measures), which keeps the full-scale step and places eight tone samples
so that all but the first fall within 2.5 degrees of a peak, the sign
alternating. At ss, -40 C on the same design the edges run took 117 CPU-s
and read switch_stress 0.0741 V, against 0.0754 V on the 228-sample run that
took 44.7 minutes of wall time (the worst edge there is a track start, on
xpassn and xpassg of both sides, which the short record repeats at every
sample). The track bench now runs only at ss, 85 C and ss, -40 C, which
removes two long runs.

The comparator held in reset is the top plates' load in the track deck and
in the model bench's short track run. Left out, the model's short track run
took 119 CPU-s instead of 165 CPU-s. That load is the converter's own, so it
stays.

Gear integration of the whole converter at tt (``method=gear`` beside the
bench's trapezoidal rule, one conversion after calibration, both runs side
by side) was slower: after the same 21 minutes it had simulated 1.72 us
against 2.11 us. It was not taken. The controller's 298 kit cells hold 2,614 of the
converter's roughly 3,200 transistors (counted in the netlists of that run),
so the converter runs' CPU time is mostly the controller's; a leaner
controller is the cut left to try.

Device bypass (``.option bypass=1``), which skips a transistor's evaluation
while none of its terminal voltages has moved by more than the tolerances,
was tried on one cal run at ss, -40 C (the CI run's own deck, rerun alone
beside the CI run): 119.9 CPU-s against 137.9, with the offsets before and
after trim and the trim word unchanged and the decision delay 4.794 ns
against 4.792 ns. Merging each bit half's unit capacitors of the extracted
array into one device saved about as much on the same run (119.6 CPU-s) and
was not taken, since sign-off extracts the array itself. Bypass was set for
every run of signoff/pamsac.toml.

6 Outcome
---------

`.ci/run` on a clean clone of commit 1469708, with the edges bench and
bypass, took 7,831 s, above the two hours within which a run must end. The
cal runs took 12 minutes (18 minutes in a run of commit 3bd1f5e without
bypass, stopped after 89 minutes with its converter runs unfinished), the
converter runs 54.4 to 59.4 CPU-minutes, each model run 280 to 563 CPU-s,
and the two long track runs, which start only after the 40 model runs, ended
last at about 43 CPU-minutes each. Bypass did not shorten the converter runs
beyond the machine's spread. The cuts left are a leaner controller, the
track record split into runs side by side, and fewer threshold-search runs
in the cal and model benches; none was made.


7 The track record in pieces
----------------------------

In the CI run of commit 1469708 the two long track runs started only after
the 40 model runs and ended last, at about 43 CPU-minutes each. The track
bench now runs its 228-sample record as four ngspice runs of 57 samples side
by side (sim/track/pieces.py, a command bench). Piece k delays its tone by
(2 - 57k) conversions modulo the tone's period, so that its third tone
sample has the phase of sample 57k of the single run; its first two tone
samples, taken while its tone starts, are dropped, and the tone is fitted on
the 228 samples of the four pieces together. A sample's tracking error is
gone within its three track cycles, so the pieces hold what the single run
holds. Both forms were run on the same netlist at ss (the single run by
``signoff sim signoff/pamsac.toml track --corner ss``, the pieces by hand on
that run's cells.spice and header, other runs beside them):

=====================  ================  ================  ===============
Condition              Figure            Single run        Four pieces
=====================  ================  ================  ===============
ss, 1.62 V, -40 C      track harmonics   0.0906 mV         0.0903 mV
ss, 1.62 V, -40 C      track gain error  -0.0242 %         -0.0241 %
ss, 1.62 V, 85 C       track harmonics   0.0222 mV         0.0230 mV
ss, 1.62 V, 85 C       track gain error  -0.0337 %         -0.0336 %
=====================  ================  ================  ===============

At -40 C the single run took 14.6 minutes of wall time, the pieces 5.1
minutes (18.7 CPU-minutes for the four); at 85 C the pieces took 6.4 minutes
(21.6 CPU-minutes). The 85 C harmonics, a tenth of their 0.2 mV limit, move
by 0.8 uV, within the reltol of 1e-4 on a 0.9 V tone.

A command bench names its cells, and sign-off writes the range timing's kit
cells twice into its cells.spice where they are named: extracted first, then
the kit's netlists that range_timing's schematic brings. ngspice keeps the
first definition and warns of the second, as it does in the converter and
model benches, so the track bench in CI simulates the range timing's kit
cells from their extraction, where the single-run deck and the edges deck
take the kit's netlists. In the CI run of commit b224943 the pieces read
0.0189 mV and 0.0896 mV of harmonics at 85 C and -40 C.

Three smaller changes went with the pieces. The six block configurations
run beside the converter's in .ci/run, each log printed whole once the
converter's run has ended. The project rows of the trim sweep and the
decision sequence, the longest single runs after the track pieces, come
first among the project rows, since sign-off starts the runs in the order of
the rows that need them. The test of the model bench's CPU accounting asked
a fixed sum to take more than 0.2 CPU-s, and it took 0.199 s on an idle
machine, which stopped a CI start in make check; its child now spins until
its own CPU time passes 0.5 s.

Stopping each search run once the SR latch holds its decision, as the model
bench's offset searches do, was tried on the cal bench and the trim sweep and
not taken. On the cal bench at ss (80 runs) it saved about 12 % of the CPU
time, but 15 of the 81 runs moved an offset by one to 23 search steps and 3
ended on another trim word. The stop conditions change ngspice's step
sequence from the start of a run: on sample 6 at ss, -40 C, word 31, the
same die's run with stops resolved the latch the other way at 0.87 mV from
that word's threshold, where the run without stops and the residual search
agree. The cal and trim benches keep their full-length runs, and the model
bench keeps the stops that its searches were accepted with against a 10 ps
reference (design failure note on the model bench).

8 Outcome
---------

`.ci/run` on a clean clone of commit b224943, with the track pieces and the
block configurations beside the converter's, was green in 3,772 s. The
converter runs started 8 minutes in, after the 80 cal runs, and ended 51
minutes in; the 41 model runs took 124 to 230 CPU-s each, against 280 to 563
in the run of commit 1469708; the track pieces ran from 38 to 53 minutes in,
and the trim sweeps and decision sequences, started after them, ended last,
61 minutes in.

`.ci/run` on a clean clone of commit 23ff775, with the trim and sequence rows
ahead of the other project rows, was green in 3,512 s, within the hour, with
the same figures. The converter runs took 33.9 to 37.7 CPU-minutes (8 to 45
minutes in), the model runs 94 to 228 CPU-s, the trim sweeps and decision
sequences about 8 to 10 CPU-minutes each (39 to 55 minutes in), and the
track pieces about 4 to 6 CPU-minutes each (46 to 57 minutes in); the
planted faults took 85 s at the end. The machine carried about 11 runs on 8
cores from the converter runs' start to the last pieces, so the hour holds
with 88 s to spare and a slower machine may not keep it. A run of commit
7d4fd6d, which changed documents and the pending list only, took 3,459 s
with the same figures.
