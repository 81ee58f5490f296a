* ==============================================================================
* range_timing.spice  Break-before-make timing of the range units
* ==============================================================================
.subckt range_timing sample dp6 dp5 dp2 dn6 dn5 dn2 range up6 up5 up2 un6 un5 un2 vdd vss

* ------------------------------------------------------------------------------
* Range gate enable
* ------------------------------------------------------------------------------
* Follows sample a delay later on both edges, so the sample switches are off
* before the range gates open and the pull-ups are off before they close.
xgatedelay1  sample      vss vss vdd vdd gatedelay1  sky130_fd_sc_hd__clkdlybuf4s50_1
xgatedelay2  gatedelay1  vss vss vdd vdd gatedelay2  sky130_fd_sc_hd__clkdlybuf4s50_1
xgatedelay3  gatedelay2  vss vss vdd vdd gatedelay3  sky130_fd_sc_hd__clkdlybuf4s50_1   $ 1.8 ns past the sample switches' turn-off at ss, -40 C
xgatebuf     gatedelay3  vss vss vdd vdd range       sky130_fd_sc_hd__buf_2             $ six range gates, about 70 fF

* ------------------------------------------------------------------------------
* Driver release
* ------------------------------------------------------------------------------
* Rises with sample at once and falls a delay after the range gates open.
xdrivedelay1 range       vss vss vdd vdd drivedelay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdrivedelay2 drivedelay1 vss vss vdd vdd drivedelay2 sky130_fd_sc_hd__clkdlybuf4s50_1   $ 1.6 ns past the range gates' turn-off at ss, -40 C
xrelease     sample drivedelay2 vss vss vdd vdd release sky130_fd_sc_hd__or2_1

* ------------------------------------------------------------------------------
* Pull-up gates of the range halves
* ------------------------------------------------------------------------------
* A pull-up is off while its pull-down is on or while the drivers are released.
xup6 dp6 release vss vss vdd vdd up6 sky130_fd_sc_hd__or2_1
xup5 dp5 release vss vss vdd vdd up5 sky130_fd_sc_hd__or2_1
xup2 dp2 release vss vss vdd vdd up2 sky130_fd_sc_hd__or2_1
xun6 dn6 release vss vss vdd vdd un6 sky130_fd_sc_hd__or2_1
xun5 dn5 release vss vss vdd vdd un5 sky130_fd_sc_hd__or2_1
xun2 dn2 release vss vss vdd vdd un2 sky130_fd_sc_hd__or2_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwire_gatedelay1  gatedelay1  vss 3f
cwire_gatedelay2  gatedelay2  vss 3f
cwire_gatedelay3  gatedelay3  vss 3f
cwire_drivedelay1 drivedelay1 vss 3f
cwire_drivedelay2 drivedelay2 vss 3f
cwire_release     release     vss 8f
.ends range_timing
