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
