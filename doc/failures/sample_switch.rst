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
