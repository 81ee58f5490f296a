* PAMSAC switch bench, sampled error of the sample switch alone
* ==============================================================================
* tran.spi  Sample switch pair on the top-plate load, short full-scale tone
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The tone makes 15 cycles in 31 conversions (483.9 kHz), the nearest to the
* track bench's 497.8 kHz that a record this short samples coherently. The 31
* samples visit evenly spaced phases, and no harmonic below the 30th folds
* onto the fundamental or onto DC in the fit. At 497.8 kHz a short record
* sees a sliver of the sine, and the fit absorbs the harmonics.
.param tone_cycles       = 15
.param samples           = 31
.param tone_vpp          = 1.8
.param step_vpp          = 1.8
.param conversion_cycles = 14
.param track_cycles      = 3
.param conversion        = {conversion_cycles/fclk}
.param track             = {track_cycles/fclk}
.param tone_frequency    = {tone_cycles/(samples*conversion)}
.param track_start       = 10n
.param tone_start        = {2*conversion}
.param stop              = {(samples+2)*conversion}

* supplies
vvdd   vdd    0      {vdd}

* inputs, a full-scale step over two conversions, then the tone
vstepp stepp  0      pwl(0 {vcm+step_vpp/4} {conversion} {vcm+step_vpp/4} {conversion+tedge} {vcm-step_vpp/4}
+                        {tone_start} {vcm-step_vpp/4} {tone_start+tedge} {vcm})
vstepn stepn  0      pwl(0 {vcm-step_vpp/4} {conversion} {vcm-step_vpp/4} {conversion+tedge} {vcm+step_vpp/4}
+                        {tone_start} {vcm+step_vpp/4} {tone_start+tedge} {vcm})
vtonep srcp   stepp  sin(0 {tone_vpp/4} {tone_frequency} {tone_start})
vtonen srcn   stepn  sin(0 {-tone_vpp/4} {tone_frequency} {tone_start})
rinp   srcp   inp    {rin}
rinn   srcn   inn    {rin}

* sample line, three clock cycles in every conversion
vtrack tracks 0      pulse(0 {vdd} {track_start} {tedge} {tedge} {track-tedge} {conversion})
rtrack tracks trackr {rclk}
xtrack     trackr 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1     $ drive of the controller's dfrtp_1
xsamplebuf sample 0 0 vdd vdd en     sky130_fd_sc_hd__clkbuf_4   $ as at the top level
cw_en      en     0  6f                                         $ top-level wire estimate

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xswp   inp  topp en vdd 0     sample_switch
xswn   inn  topn en vdd 0     sample_switch

* Four 16 x 16 um MIM capacitors give each top plate the 1024 units of a DAC side.
xcp1   topp 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp2   topp 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp3   topp 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp4   topp 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn1   topn 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn2   topn 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn3   topn 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn4   topn 0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* comparator input stand-in, two 4/0.5 gates per side with the channel at ground
xloadp1 0 topp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp2 0 topp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn1 0 topn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn2 0 topn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The held value depends on the step near the sampling edge. A 1 ns cap moves
* the figure by about 1 %, so 5 ns is kept.
.param max_step = 5n
.options reltol=1e-4 method=gear
.tran 1n {stop} 0 {max_step}
.save v(topp) v(topn) v(en) v(srcp) v(srcn) v(inp) v(inn) v(vdd)
.save v(xswp.enb) v(xswp.gate) v(xswp.xboost.top) v(xswp.xboost.bottom) v(xswp.xboost.pass)
.save v(xswp.xboost.hold) v(xswp.xboost.upper) v(xswp.xboost.lower)
.save v(xswn.enb) v(xswn.gate) v(xswn.xboost.top) v(xswn.xboost.bottom) v(xswn.xboost.pass)
.save v(xswn.xboost.hold) v(xswn.xboost.upper) v(xswn.xboost.lower)

.include tran.meas
.end
