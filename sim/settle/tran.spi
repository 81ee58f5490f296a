* PAMSAC settle bench, bit-8 half of the DAC
* ==============================================================================
* tran.spi  Bit-8 half switching on both sides, residual at 25 ns
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param track_cycles   = 3
.param track          = {track_cycles/fclk}
.param track_start    = 10n
.param switch_time    = {track_start+track+1/(2*fclk)}
.param stop           = {switch_time+600n}

* supplies
vvdd   vdd    0      {vdd}
vvref  vrefs  0      {vref}
rref   vrefs  vref   {rref}

* inputs held at the common mode
vinp   srcp   0      {vcm}
vinn   srcn   0      {vcm}
rinp   srcp   inp    {rin}
rinn   srcn   inn    {rin}

* track enable
vtrack tracks 0      pulse(0 {vdd} {track_start} {tedge} {tedge} {track-tedge} 1)
rtrack tracks trackr {rclk}
xtrack trackr 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* decision P higher: bit-8 VREF half of P falls, ground half of N rises
vdecp  decps  0      pwl(0 0 {switch_time} 0 {switch_time+tedge} {vdd})
vdecn  decns  0      pwl(0 {vdd} {switch_time} {vdd} {switch_time+tedge} 0)
rdecp  decps  decpr  {rclk}
rdecn  decns  decnr  {rclk}
xdecp  decpr 0 0 vdd vdd dhp8 sky130_fd_sc_hd__buf_2
xdecn  decnr 0 0 vdd vdd dln8 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xswp   inp  topp en vdd 0     sample_switch
xswn   inn  topn en vdd 0     sample_switch
xcalp  topp vref 0  vdd 0     cal_switch
xcaln  topn vref 0  vdd 0     cal_switch

* arrays, every other bottom plate static at its reset level
xdacp  topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 cap_dac
xdacn  topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 cap_dac
xdrvp  dhp8 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0
+      bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 dac_driver
xdrvn  0 0 0 0 0 0 0 0 0 dln8 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0
+      bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 dac_driver

* comparator input stand-in, two 4/0.5 gates per side with the channel at ground
xloadp1 0 topp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp2 0 topp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn1 0 topn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn2 0 topn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options reltol=1e-5 method=gear
.tran 0.1n {stop} 0 2n
.save v(topp) v(topn) v(dhp8) v(dln8) v(en) v(vdd)

.include tran.meas
.end
