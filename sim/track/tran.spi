* PAMSAC track bench, sampled error of a near-Nyquist tone
* ==============================================================================
* tran.spi  Sample and range switches on the DAC load, full-scale tone
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The tone sits on bin 2039 of 4096 at 1 MS/s. Its samples walk the sine's
* phase by 18/4096 per conversion, so 228 conversions visit every phase once
* and the third and fifth harmonics fall one and two cycles away from the
* fundamental in the fit.
.param tone_frequency    = 497.802734375e3
.param tone_vpp          = 1.8
.param step_vpp          = 1.8
.param samples           = 228
.param conversion_cycles = 14
.param track_cycles      = 3
.param conversion        = {conversion_cycles/fclk}
.param track             = {track_cycles/fclk}
.param track_start       = 10n
.param track_end         = {track_start+track}
.param tone_start        = {2*conversion}
.param tone_delay        = 0                $ tone start after the step, set by the edges bench
.param stop              = {(samples+2)*conversion}

* supplies
vvdd   vdd    0      {vdd}
vvref  vrefs  0      {vref}
rref   vrefs  vref   {rref}

* inputs, a full-scale step over two conversions, then the tone
vstepp stepp  0      pwl(0 {vcm+step_vpp/4} {conversion} {vcm+step_vpp/4} {conversion+tedge} {vcm-step_vpp/4}
+                        {tone_start} {vcm-step_vpp/4} {tone_start+tedge} {vcm})
vstepn stepn  0      pwl(0 {vcm-step_vpp/4} {conversion} {vcm-step_vpp/4} {conversion+tedge} {vcm+step_vpp/4}
+                        {tone_start} {vcm+step_vpp/4} {tone_start+tedge} {vcm})
vtonep srcp   stepp  sin(0 {tone_vpp/4} {tone_frequency} {tone_start+tone_delay})
vtonen srcn   stepn  sin(0 {-tone_vpp/4} {tone_frequency} {tone_start+tone_delay})
rinp   srcp   inp    {rin}
rinn   srcn   inn    {rin}

* sample line, three clock cycles in every conversion
vtrack tracks 0      pulse(0 {vdd} {track_start} {tedge} {tedge} {track-tedge} {conversion})
rtrack tracks trackr {rclk}
xtrack     trackr 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1     $ drive of the controller's dfrtp_1
xsamplebuf sample 0 0 vdd vdd en     sky130_fd_sc_hd__clkbuf_4   $ as at the top level

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xswp   inp  topp en vdd 0     sample_switch
xswn   inn  topn en vdd 0     sample_switch
xcalp  topp vref 0  vdd 0     cal_switch
xcaln  topn vref 0  vdd 0     cal_switch

* range units and their timing, decisions at reset
xtiming  en  0 0 0 0 0 0 range uhp6 uhp5 uhp2 uhn6 uhn5 uhn2 vdd 0 range_timing
xrangep6 inp bhp6 range vdd 0  range_switch
xrangep5 inp bhp5 range vdd 0  range_switch
xrangep2 inp bhp2 range vdd 0  range_switch
xrangen6 inn bhn6 range vdd 0  range_switch
xrangen5 inn bhn5 range vdd 0  range_switch
xrangen2 inn bhn2 range vdd 0  range_switch

* arrays, the other bottom plates held at their reset levels
xdacp  topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 cap_dac
xdacn  topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 cap_dac
xdrvp  0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd uhp6 uhp5 uhp2
+      bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0 blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref 0 dac_driver
xdrvn  0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd uhn6 uhn5 uhn2
+      bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0 bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref 0 dac_driver

* comparator inputs as load, held in reset as while tracking (trim word 32)
xcmp   topp topn 0 vdd 0 0 0 0 0 cmpp cmpn vdd 0 comparator

* estimated wire loads, as at the top level
cw_sample sample 0  3f
cw_en     en     0  6f
cw_range  range  0  9f
cw_uhp6   uhp6   0  3f
cw_uhp5   uhp5   0  3f
cw_uhp2   uhp2   0  3f
cw_uhn6   uhn6   0  3f
cw_uhn5   uhn5   0  3f
cw_uhn2   uhn2   0  3f
cw_bhp6   bhp6   0  1f
cw_bhp5   bhp5   0  1f
cw_bhp2   bhp2   0  1f
cw_bhn6   bhn6   0  1f
cw_bhn5   bhn5   0  1f
cw_bhn2   bhn2   0  1f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam track_end  = {track_end}
.csparam conversion = {conversion}
.options reltol=1e-4 method=gear
.tran 1n {stop} 0 20n
.save v(topp) v(topn) v(en) v(srcp) v(srcn) v(inp) v(inn) v(vdd) v(range) v(xrangep6.enb) v(uhp6) v(uhn6)
.save v(xswp.enb) v(xswp.gate) v(xswp.xboost.top) v(xswp.xboost.bottom) v(xswp.xboost.pass)
.save v(xswp.xboost.hold) v(xswp.xboost.upper) v(xswp.xboost.lower)
.save v(xswn.enb) v(xswn.gate) v(xswn.xboost.top) v(xswn.xboost.bottom) v(xswn.xboost.pass)
.save v(xswn.xboost.hold) v(xswn.xboost.upper) v(xswn.xboost.lower)

.include tran.meas
.end
