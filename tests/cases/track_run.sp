* track bench parameters for the post-processing tests
.param vdd=1.8
.param vref=0.9
.param tone_frequency    = 497.802734375e3
.param tone_vpp          = 1.8
.param samples           = 228
