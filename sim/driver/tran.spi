* PAMSAC driver bench, every bit half of one DAC side
* ==============================================================================
* tran.spi  Every bit half stepped down and up onto its MIM units
* ==============================================================================

.param window    = 200n
.param fall_time = 10n
.param rise_time = {fall_time+window}
.param stop      = {rise_time+window}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vvref  vrefs  0      {vref}
rref   vrefs  vref   {rref}
vtop   top    0      {vcm}

* ------------------------------------------------------------------------------
* Inputs through kit buffers
* ------------------------------------------------------------------------------
* Every half falls at fall_time and rises again at rise_time, all at once, so
* that vref and vss carry the sum of the charging currents.
vstep  steps  0      pwl(0 0 {fall_time} 0 {fall_time+tedge} {vdd} {rise_time} {vdd} {rise_time+tedge} 0)
rstep  steps  stepr  {rclk}
xbdh8  stepr 0 0 vdd vdd dh8  sky130_fd_sc_hd__buf_2
xbdh7  stepr 0 0 vdd vdd dh7  sky130_fd_sc_hd__buf_2
xbdh6  stepr 0 0 vdd vdd dh6  sky130_fd_sc_hd__buf_2
xbdh5  stepr 0 0 vdd vdd dh5  sky130_fd_sc_hd__buf_2
xbdh4  stepr 0 0 vdd vdd dh4  sky130_fd_sc_hd__buf_2
xbdh3  stepr 0 0 vdd vdd dh3  sky130_fd_sc_hd__buf_2
xbdh2  stepr 0 0 vdd vdd dh2  sky130_fd_sc_hd__buf_2
xbdh1  stepr 0 0 vdd vdd dh1  sky130_fd_sc_hd__buf_2
xbdh0  stepr 0 0 vdd vdd dh0  sky130_fd_sc_hd__buf_2
xbdl8  stepr 0 0 vdd vdd dl8  sky130_fd_sc_hd__buf_2
xbdl7  stepr 0 0 vdd vdd dl7  sky130_fd_sc_hd__buf_2
xbdl6  stepr 0 0 vdd vdd dl6  sky130_fd_sc_hd__buf_2
xbdl5  stepr 0 0 vdd vdd dl5  sky130_fd_sc_hd__buf_2
xbdl4  stepr 0 0 vdd vdd dl4  sky130_fd_sc_hd__buf_2
xbdl3  stepr 0 0 vdd vdd dl3  sky130_fd_sc_hd__buf_2
xbdl2  stepr 0 0 vdd vdd dl2  sky130_fd_sc_hd__buf_2
xbdl1  stepr 0 0 vdd vdd dl1  sky130_fd_sc_hd__buf_2
xbdl0  stepr 0 0 vdd vdd dl0  sky130_fd_sc_hd__buf_2
xbuh6  stepr 0 0 vdd vdd uh6  sky130_fd_sc_hd__buf_2
xbuh5  stepr 0 0 vdd vdd uh5  sky130_fd_sc_hd__buf_2
xbuh2  stepr 0 0 vdd vdd uh2  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdrv   dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 uh6 uh5 uh2
+      bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 vref 0 dac_driver

* bit j half: 2^j units of 1 x 1 um, top plates on a static node
xcbh8  top bh8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256
xcbh7  top bh7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128
xcbh6  top bh6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64
xcbh5  top bh5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xcbh4  top bh4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xcbh3  top bh3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xcbh2  top bh2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcbh1  top bh1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcbh0  top bh0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xcbl8  top bl8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256
xcbl7  top bl7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128
xcbl6  top bl6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64
xcbl5  top bl5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xcbl4  top bl4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xcbl3  top bl3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xcbl2  top bl2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcbl1  top bl1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcbl0  top bl0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options reltol=1e-5 method=gear
.tran 0.1n {stop} 0 20p
.save v(vdd) v(vrefs)
+      v(dh8) v(dh7) v(dh6) v(dh5) v(dh4) v(dh3) v(dh2) v(dh1) v(dh0)
+      v(dl8) v(dl7) v(dl6) v(dl5) v(dl4) v(dl3) v(dl2) v(dl1) v(dl0) v(uh6) v(uh5) v(uh2)
+      v(bh8) v(bh7) v(bh6) v(bh5) v(bh4) v(bh3) v(bh2) v(bh1) v(bh0)
+      v(bl8) v(bl7) v(bl6) v(bl5) v(bl4) v(bl3) v(bl2) v(bl1) v(bl0)

.include tran.meas
.end
