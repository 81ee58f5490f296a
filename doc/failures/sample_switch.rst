Sample switch
=============

1. Standard-threshold gate off at the common mode
-------------------------------------------------
A gate of nfet_01v8 and pfet_01v8 (4 and 8 um) measured 250 kohm at 0.9 V at
ss, 1.62 V, -40 C, because neither device has overdrive there. Both devices of
the gate were changed to the LVT flavours, which give 3 kohm at the same size.

2. Channel charge of a wide pfet
--------------------------------
A gate of 10 um nfet and 40 um pfet (L 0.35 um) settled easily but gave a gain
error of 2.24 % and 0.64 mV rms of harmonics at ss, 1.62 V, 85 C. The pfet's
channel charge, dumped on the top plate at turn-off, rose from 0 to 16 mV over
the input swing. The conductance was moved to the nfet, whose 0.15 um length
carries far less charge per siemens, giving 48 um nfet and 16 um pfet
(1.30 % and 0.31 mV).

3. Short record hides the harmonics
-----------------------------------
A 16-sample record read 0.02 mV of harmonics where 228 samples read 0.64 mV.
At 2039/4096 of the sample rate the samples advance the phase by 18/4096 per
conversion, so a short record sees a fraction of the sine and the fit absorbs
the third harmonic into the fundamental. The track bench takes 228 samples.

4. Wide gate with a dummy spoils the top-plate parasitic
--------------------------------------------------------
A 96 um nfet with a 48 um half-size dummy and a 24 um pfet met 0.2 mV and 1.25 %
at ss, 85 C, but put 176 fF on each top plate, because the dummy's channel is on
during the hold. That size was not kept.

5. Full-scale tone with range units
-----------------------------------
With the range units in place, the top-plate parasitic no longer sets the
full scale, so wider gates were tried again on the full-scale tone
(1.80 Vpp). The track bench now includes the range gates, their timing and
the drivers' return, and refers each held sample to the input through the
static gain of the same run. Every figure below comes from the schematic
with `signoff sim signoff/pamsac.toml track --corner ss --at temp=85`
(ss, 1.62 V, 85 C), on the committed bench or a copy of it that differs
only in the gate or in the cell driving en.

The gates tried are listed in the table below, with the inverter that makes
enb inside the switch.

===================================  ========  =========  ==============  ========  ===========
Gate (nfet, pfet, dummies, um)       en from   enb inv.   Harmonics (mV)  Gain (%)  Static gain
===================================  ========  =========  ==============  ========  ===========
48, 16                               buf_1     2, 4       0.468           -0.01     0.918
96, 24, 48 nfet dummy                buf_1     4, 8       0.365           0.00      0.920
96, 24                               buf_1     2, 4       0.453           0.02      0.928
96, 16                               buf_1     2, 4       0.429           0.01      0.924
96, 48                               buf_1     4, 8       0.787           0.07      0.938
64, 64                               buf_1     4, 8       1.038           0.11      0.941
96, 24, 48 nfet and 12 pfet dummies  buf_1     4, 8       0.293           -0.04     0.914
96, 16                               clkbuf_4  2, 4       0.296           -0.02     0.924
96, 24, 48 nfet and 12 pfet dummies  clkbuf_4  8, 16      0.370           -0.06     0.914
48, 16 (kept)                        clkbuf_4  4, 8       0.417           -0.02     0.918
===================================  ========  =========  ==============  ========  ===========

The harmonics rise with the pfet's width although the gate's resistance peak
falls (650 ohm at 48/16 and 125 ohm at 96/96 in a DC sweep of the bare gate
at the same corner), and they fall with dummies or a faster en edge. The
residue is therefore the channel charge released at turn-off and the
turn-off instant, which both change where each device crosses its threshold
over the swing, and not the on-resistance. The dummies cancel only for one
pair of en and enb edges, so the same gate read 0.293 mV from buf_1 and
0.370 mV from a clkbuf_4 with a larger inverter. The 96/16 row with clkbuf_4
fed the buffer straight from the bench's 50 ohm source.

No gate met 0.2 mV. The best, 0.293 mV, puts 273 fF of parasitic on each top
plate at ff, which needs about 160 range half units and raises the full
scale at ss to about 0.97 V by estimate, so it was not kept. The kept gate
is driven through a clkbuf_4 with its enable inverter doubled (0.417 mV,
gain error -0.02 %, tracking error 0.007 LSB).

6. Sampled error at slow and cold
---------------------------------
The track bench is held at the ENOB condition (ss, 1.62 V, 85 C). Run at
ss, 1.62 V, -40 C (`signoff sim signoff/pamsac.toml track --corner ss --at
temp=-40`) the kept gate gives 1.76 mV rms of harmonics and a gain error of
-0.07 %, four times the figure at 85 C. In the CI run of commit a471988 the
model bench's short track run at the same corner reads 1.56 to 1.76 mV, and
its ENOB there is 8.13 to 8.28 bits over 20 mismatch samples, against 9.35 to
9.40 bits at 85 C. Both
devices of the gate have their highest thresholds when cold, so their
conductance and their turn-off instants move most with the input there. The
split between those two was not measured. The gate was not changed, because
any wider gate adds top-plate parasitic that the range units no longer cover
at ff (section 5). The specification's ENOB row is taken at 85 C and is met.
The stretch row enob_cold prints the ENOB at -40 C, and the datasheet states
it. A bootstrapped input switch, which holds the gate drive constant over the
input swing, is the fix.

7. Bootstrapped nfet gate
-------------------------
The gate of sections 1 to 6 had its nfet gate on the buffered enable, so its
overdrive, its channel charge and its turn-off instant all moved with the
input. The nfet's gate is now driven by a booster of its own (cell bootstrap),
and the gate keeps its pfet on the enable complement.

While the switch is open, the booster's capacitor (cap_mim_m3_1, 20 by 20
um) is charged to vdd between top and bottom, and the boosted gate is held
at vss. While it tracks, bottom is connected to the input and top to the
gate. Over the swing, the nfet's gate-source voltage then stays between 0.88
and 0.89 vdd at ff, 85 C (cap low) and between 0.90 and 0.92 vdd at ss, -40
C, read in the track bench's runs of section 11 as the mean of each track
phase's last 110 ns. The capacitor charges whenever en is low, so it is full
after reset and calibration, and the first conversion after CAL_DONE tracks
like every other: in the whole-converter run at tt the gate drive is 1.63 V
in both the first and the second track phase after CAL_DONE (datasheet,
section 3.2). The booster's nodes are listed in the table below.

=========  ===============================  ==================================
Node       Open (en low)                    Tracking (en high)
=========  ===============================  ==================================
gate       vss, through the release stack   top, through the lift pfet
top        vdd, through chgp                vin + vdd
bottom     vss, through chgn                vin, through the input nfet
pass       vdd                              bottom
hold       vdd                              vss, about 1 ns after en rises
=========  ===============================  ==================================

8. Device voltages in the booster
---------------------------------
Three faults of the first booster were found by reading every device's
terminal voltages over the track bench's run, on a copy of the bench with
a lumped top-plate load. Each one is fixed as below.

- The gate was released through one nfet with its gate on vdd above the
  enable device. That cascode holds vin + Vt while tracking and up to
  vin + vdd at the edge, beyond vdd + 0.1 V at high inputs. The release is
  now a stack of three: the upper device's gate rides on top, the middle
  one's on vdd, and the narrow enable device sets the fall, so each holds
  about vin at most.
- bottom was released with en, before the lift had charged the gate, so the
  gate's charge came from the parasitics of top and bottom, and bottom fell
  below vss with the n+ junctions on it forward-biased. bottom is now
  released by hold, which falls slowly (a weak nfet into a MOS load) and
  rises fast. chgn was widened to 4 um to hold bottom while the gate charges.
- The weak hold pull-down let the en edge kick hold below vss through the
  gate capacitance. The MOS load on hold (4 by 2 um) keeps it within the
  rails.

The track bench now flattens sample_switch and bootstrap from the run's
netlist and prints, over the whole run, the largest |Vgs|, |Vgd| or |Vds|
of every transistor of both switches less the corner's vdd (stress_v) and
the largest forward bias of any of their source or drain junctions
(junction_v). The capacitor is not a transistor and is left out.

9. Sizing record
----------------
Every figure below comes from the schematic with
`signoff sim signoff/pamsac.toml track --corner ss --at temp=85` and
`--at temp=-40` (ss, 1.62 V), run with the comparator netlist extracted
at the time.

=======================  ==============  ==============  ========  ========  ========
Gate (nfet, pfet, um)    Harm. 85 C      Harm. -40 C     Gain 85   Gain -40  stress_v
=======================  ==============  ==============  ========  ========  ========
48, 16, no booster       0.417 mV        1.76 mV         -0.02 %   -0.07 %   not read
32, 4                    0.076 mV        0.173 mV        -0.019 %  -0.015 %  0.055 V
24, 4                    0.088 mV        0.159 mV        -0.015 %  -0.014 %  0.049 V
24, 1 (kept)             0.024 mV        0.123 mV        -0.024 %  -0.018 %  0.053 V
=======================  ==============  ==============  ========  ========  ========

The 24, 4 row was run from a copy of the configuration that differs only
in the pfet's width. On the lumped-load copy of the bench, a 24 or 16 um
nfet also read fewer harmonics than 32 or 48 um, a faster release (a 4 um
enable device) read more harmonics and more stress, and a 24 by 24 um
capacitor gained nothing. The residue is the pfet's channel charge, whose
share moves with the input, and the nfet's own, so both devices were made
small. The kept gate tracks the full-scale step to 0.008 LSB at ss, 85 C.

10. Break before make
---------------------
The range gates are still timed from the buffered enable through the kit
delay cells of range_timing, because a port from the booster would change
every deck that instantiates sample_switch. The release stack turns the
nfet off 0.31 ns after the enable's fall at ss, 85 C and 0.18 ns at ff,
against 1.86 and 0.92 ns to the range gates' first move, because it is
driven from the same edge through one inverter. The chain's margin
therefore holds at every corner of section 11. The track bench reads the nfet as off once its gate is within 10 %
of the supply of its own input, and prints the smaller margin of its first
two samples, which take the full-scale step at each extreme.

11. Results at the corners
--------------------------
The kept gate gives the figures below on the schematic, from
`signoff sim signoff/pamsac.toml track --corner C` (with `--at temp=85` or
`--at temp=-40` at ss) and
`signoff sim sim/crossings.toml track --corner sf,fs`. The track rows hold
the bench at 85 C unless the temperature is given. The margins are in ns
and the device voltages in V.

=============  =========  ========  ===========  ============  ========  ==========  ==========
Corner         Harmonics  Gain      Gate margin  Drive margin  stress_v  junction_v  settle_lsb
=============  =========  ========  ===========  ============  ========  ==========  ==========
tt, 85 C       0.095 mV   -0.032 %  1.01         0.96          0.056     0.194       0.010
ss, 85 C       0.024 mV   -0.024 %  1.55         1.52          0.049     0.157       0.008
ss, -40 C      0.123 mV   -0.018 %  1.69         1.62          0.053     0.146       0.001
ff, 85 C       0.017 mV   -0.027 %  0.74         0.68          0.060     0.238       0.025
sf, 85 C       0.059 mV   -0.023 %  1.32         1.27          0.042     0.167       0.008
fs, 85 C       0.034 mV   -0.018 %  1.24         1.13          0.057     0.189       0.090
=============  =========  ========  ===========  ============  ========  ==========  ==========

The largest junction bias is on chgp, whose n-well on top dips below vdd
while the lift charges the gate at the start of tracking. The range halves' pull-up
drains follow the input to 1.35 V over their n-well on VREF, outside these
devices, and pass 6.3, 3.6 and 3.3 nA (bits 6, 5 and 2, 13 nA a side) at
that input, from a DC operating point of the three pull-ups at ss, 85 C
(12 nA at ff, 85 C).

12. Top-plate parasitic
-----------------------
A .ac run of the bare switches in hold at ff, 85 C with the top plate at
0.9 V gives 14.4 fF of top-plate capacitance for the kept gate against
33.9 fF for the gate of section 5 (15.9 and 36.5 fF at 0.45 V), so the
range units cover the parasitic with some 20 fF more to spare than before.
By the arrays' unit capacitance at cap low, that raises the full scale at
ff from 0.907 V to about 0.916 V. The track bench's static gain is 0.904 at
every corner of section 11.

13. Floating booster in the single-comparison testbenches
-------------------------------------------------------
The cal and trim testbenches start each comparison from an operating point
with the sample switches tracking, and open them 3 ns later. In that
operating point the booster's capacitor has no DC path, so its charge, and
with it the boosted gate, was set by leakage and differed from run to run.
The trim sweep at ss, 85 C on the extracted comparator then read a largest
step of 2.52 mV and a smallest of -0.08 mV
(`signoff sim signoff/pamsac.toml trim --corner ss --at temp=85 --samples 0`),
where the transmission gate without a booster gave 1.23 mV and no negative
step. Forcing both plates of the capacitor (top at vcm + vdd, bottom at vcm)
held the bottom plate against the input and left the top plates short of
the input when the switch opened, which read 1.67 mV. Both testbenches now
start the capacitor's top plate at vcm + vdd by an initial condition and
leave the bottom plate to the input device, as after a hold phase. The same
run then gives a largest step of 1.20 mV and a smallest of 1.05 mV. The
converter itself never tracks from an operating point, because the sample
line is low through reset.
