* PAMSAC model bench, DAC steps on floating top plates
* ==============================================================================
* tran.spi  Array, drivers and top-plate loads, one half a slot
* ==============================================================================
* tran.py adds the driver sources, one half of one side a slot: the half's
* bottom plate swings by VREF at the slot's start and back after the hold.
* The last two slots inject a known charge into each top plate.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param release = 100n
.param first   = 200n
.param slot    = 160n
.param hold    = 80n
.param charge_slot = 36
.param charge  = 40f
.param inject  = 20n
.param stop    = {first+(charge_slot+2)*slot}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vvref  vrefs  0      {vref}
rref   vrefs  vref   {rref}

* inputs at the common mode, sample and range gates off
vinp   srcp   0      {vcm}
vinn   srcn   0      {vcm}
rinp   srcp   inp    {rin}
rinn   srcn   inn    {rin}

* cal switches hold both plates at VREF until the release
vcal   cals   0      pwl(0 {vdd} {release} {vdd} {release+tedge} 0)
rcal   cals   cal    {rclk}

* known charge into each plate in the last two slots
iqp    0      topp   pulse(0 {charge/inject} {first+charge_slot*slot} {tedge} {tedge} {inject-tedge} 1)
iqn    0      topn   pulse(0 {charge/inject} {first+(charge_slot+1)*slot} {tedge} {tedge} {inject-tedge} 1)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xswp   inp  topp 0   vdd 0  sample_switch
xswn   inn  topn 0   vdd 0  sample_switch
xcalp  topp vref cal vdd 0  cal_switch
xcaln  topn vref cal vdd 0  cal_switch

xrangep6 inp bhp6 0 vdd 0  range_switch
xrangep5 inp bhp5 0 vdd 0  range_switch
xrangep2 inp bhp2 0 vdd 0  range_switch
xrangen6 inn bhn6 0 vdd 0  range_switch
xrangen5 inn bhn5 0 vdd 0  range_switch
xrangen2 inn bhn2 0 vdd 0  range_switch

xdacp  topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 cap_dac
xdacn  topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 cap_dac
xdrvp  dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 dpl8 dpl7 dpl6 dpl5 dpl4 dpl3 dpl2 dpl1 dpl0 uph6 uph5 uph2
+      bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 dac_driver
xdrvn  dnh8 dnh7 dnh6 dnh5 dnh4 dnh3 dnh2 dnh1 dnh0 dnl8 dnl7 dnl6 dnl5 dnl4 dnl3 dnl2 dnl1 dnl0 unh6 unh5 unh2
+      bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 dac_driver

* comparator inputs as load, in reset at trim word 32
xcmp   topp topn 0 vdd 0 0 0 0 0 cmpp cmpn vdd 0 comparator

* estimated wire loads, as at the top level
cw_cal  cal  0  4f
cw_bhp6 bhp6 0  1f
cw_bhp5 bhp5 0  1f
cw_bhp2 bhp2 0  1f
cw_bhn6 bhn6 0  1f
cw_bhn5 bhn5 0  1f
cw_bhn2 bhn2 0  1f

.include tran.meas
.end
