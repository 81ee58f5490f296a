* ==============================================================================
* pamsac.spice  PAMSAC top level, 10-bit SAR ADC
* ==============================================================================
* Needs design/comparator.spice and build/logic/sar_ctrl.spice included ahead
* of it; the leaf blocks and kit cells come from the configuration.

.subckt pamsac vdd vss vref inp inn clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ done cal_done trim5 trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Clock input buffer
* ------------------------------------------------------------------------------
xclkbuf  clk vss vss vdd vdd clk_core  sky130_fd_sc_hd__clkbuf_4  $ drives the controller's 40-odd clock pins

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk_core rst_n cmp sample cal cmp_clk
+ dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0
+ dpl8 dpl7 dpl6 dpl5 dpl4 dpl3 dpl2 dpl1 dpl0
+ dnh8 dnh7 dnh6 dnh5 dnh4 dnh3 dnh2 dnh1 dnh0
+ dnl8 dnl7 dnl6 dnl5 dnl4 dnl3 dnl2 dnl1 dnl0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ done cal_done trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
+ sar_ctrl

* ------------------------------------------------------------------------------
* Sampling and calibration switches
* ------------------------------------------------------------------------------
xsamplebuf sample vss vss vdd vdd sample_drive  sky130_fd_sc_hd__clkbuf_4   $ a slow en edge lets the sampling instant follow the input
xsamplep   inp  topp sample_drive vdd vss  sample_switch
xsamplen   inn  topn sample_drive vdd vss  sample_switch
xcalp      topp vref cal          vdd vss  cal_switch
xcaln      topn vref cal          vdd vss  cal_switch

* ------------------------------------------------------------------------------
* Range units
* ------------------------------------------------------------------------------
* The VREF halves of bits 6, 5 and 2 follow their own side's input while
* tracking. After the sample switches open, the range gates open and the
* drivers take the halves back to VREF, in that order.
xtiming sample_drive dph6 dph5 dph2 dnh6 dnh5 dnh2 range
+       uph6 uph5 uph2 unh6 unh5 unh2 vdd vss range_timing
xrangep6   inp  bhp6 range        vdd vss  range_switch
xrangep5   inp  bhp5 range        vdd vss  range_switch
xrangep2   inp  bhp2 range        vdd vss  range_switch
xrangen6   inn  bhn6 range        vdd vss  range_switch
xrangen5   inn  bhn5 range        vdd vss  range_switch
xrangen2   inn  bhn2 range        vdd vss  range_switch

* ------------------------------------------------------------------------------
* Capacitor DAC, P side
* ------------------------------------------------------------------------------
xdacp topp
+ bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+ blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0
+ vref vss cap_dac
xdrvp dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0
+ dpl8 dpl7 dpl6 dpl5 dpl4 dpl3 dpl2 dpl1 dpl0
+ uph6 uph5 uph2
+ bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+ blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0
+ vref vss dac_driver

* ------------------------------------------------------------------------------
* Capacitor DAC, N side
* ------------------------------------------------------------------------------
xdacn topn
+ bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+ bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0
+ vref vss cap_dac
xdrvn dnh8 dnh7 dnh6 dnh5 dnh4 dnh3 dnh2 dnh1 dnh0
+ dnl8 dnl7 dnl6 dnl5 dnl4 dnl3 dnl2 dnl1 dnl0
+ unh6 unh5 unh2
+ bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+ bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0
+ vref vss dac_driver

* ------------------------------------------------------------------------------
* Comparator with trim array
* ------------------------------------------------------------------------------
xcmpbuf  cmp_clk vss vss vdd vdd cmp_clk_buf  sky130_fd_sc_hd__clkbuf_2  $ the controller's nor2_1 is too weak for the comparator clock
xcmp topp topn cmp_clk_buf trim5 trim4 trim3 trim2 trim1 trim0 cmp cmpb vdd vss
+ comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Top plates carry theirs inside cap_dac. Here 2 fF a net plus 1 fF a fanout.
cw_clk_core  clk_core  vss  3f
cw_cmp_clk   cmp_clk   vss  3f
cw_cmp_buf   cmp_clk_buf vss 3f
cw_cmp       cmp       vss  3f
cw_cmpb      cmpb      vss  2f
cw_sample    sample    vss  3f
cw_drive     sample_drive vss 6f
cw_range     range     vss  9f
cw_cal       cal       vss  4f
cw_trim5     trim5     vss  3f
cw_trim4     trim4     vss  3f
cw_trim3     trim3     vss  3f
cw_trim2     trim2     vss  3f
cw_trim1     trim1     vss  3f
cw_trim0     trim0     vss  3f
cw_dph8 dph8 vss 3f
cw_dph7 dph7 vss 3f
cw_dph6 dph6 vss 4f
cw_dph5 dph5 vss 4f
cw_dph4 dph4 vss 3f
cw_dph3 dph3 vss 3f
cw_dph2 dph2 vss 4f
cw_dph1 dph1 vss 3f
cw_dph0 dph0 vss 3f
cw_dpl8 dpl8 vss 3f
cw_dpl7 dpl7 vss 3f
cw_dpl6 dpl6 vss 3f
cw_dpl5 dpl5 vss 3f
cw_dpl4 dpl4 vss 3f
cw_dpl3 dpl3 vss 3f
cw_dpl2 dpl2 vss 3f
cw_dpl1 dpl1 vss 3f
cw_dpl0 dpl0 vss 3f
cw_dnh8 dnh8 vss 3f
cw_dnh7 dnh7 vss 3f
cw_dnh6 dnh6 vss 4f
cw_dnh5 dnh5 vss 4f
cw_dnh4 dnh4 vss 3f
cw_dnh3 dnh3 vss 3f
cw_dnh2 dnh2 vss 4f
cw_dnh1 dnh1 vss 3f
cw_dnh0 dnh0 vss 3f
cw_dnl8 dnl8 vss 3f
cw_dnl7 dnl7 vss 3f
cw_dnl6 dnl6 vss 3f
cw_dnl5 dnl5 vss 3f
cw_dnl4 dnl4 vss 3f
cw_dnl3 dnl3 vss 3f
cw_dnl2 dnl2 vss 3f
cw_dnl1 dnl1 vss 3f
cw_dnl0 dnl0 vss 3f
cw_bhp8 bhp8 vss 3f
cw_bhp7 bhp7 vss 3f
cw_bhp6 bhp6 vss 4f
cw_bhp5 bhp5 vss 4f
cw_bhp4 bhp4 vss 3f
cw_bhp3 bhp3 vss 3f
cw_bhp2 bhp2 vss 4f
cw_bhp1 bhp1 vss 3f
cw_bhp0 bhp0 vss 3f
cw_blp8 blp8 vss 3f
cw_blp7 blp7 vss 3f
cw_blp6 blp6 vss 3f
cw_blp5 blp5 vss 3f
cw_blp4 blp4 vss 3f
cw_blp3 blp3 vss 3f
cw_blp2 blp2 vss 3f
cw_blp1 blp1 vss 3f
cw_blp0 blp0 vss 3f
cw_bhn8 bhn8 vss 3f
cw_bhn7 bhn7 vss 3f
cw_bhn6 bhn6 vss 4f
cw_bhn5 bhn5 vss 4f
cw_bhn4 bhn4 vss 3f
cw_bhn3 bhn3 vss 3f
cw_bhn2 bhn2 vss 4f
cw_bhn1 bhn1 vss 3f
cw_bhn0 bhn0 vss 3f
cw_bln8 bln8 vss 3f
cw_bln7 bln7 vss 3f
cw_bln6 bln6 vss 3f
cw_bln5 bln5 vss 3f
cw_bln4 bln4 vss 3f
cw_bln3 bln3 vss 3f
cw_bln2 bln2 vss 3f
cw_bln1 bln1 vss 3f
cw_bln0 bln0 vss 3f
cw_uph6 uph6 vss 3f
cw_uph5 uph5 vss 3f
cw_uph2 uph2 vss 3f
cw_unh6 unh6 vss 3f
cw_unh5 unh5 vss 3f
cw_unh2 unh2 vss 3f
.ends pamsac
