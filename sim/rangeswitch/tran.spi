* rangeswitch  bit-6 range half following the input through its gate
* ==============================================================================
* tran.spi  Tracking lag of the bit-6 range half over the input range
* ==============================================================================

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* The input ramps from ground to the supply and back, about as fast as the
* full-scale near-Nyquist tone at its zero crossing.
.param tstart = 20n
.param tramp  = 1u
.param tstop  = {tstart+2*tramp}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vss   vss    0      0

* ------------------------------------------------------------------------------
* Input through the source
* ------------------------------------------------------------------------------
vin   srcin  0      pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tstart+2*tramp} 0)
rin   srcin  in     {rin}

* ------------------------------------------------------------------------------
* Enable through a kit buffer, held on
* ------------------------------------------------------------------------------
ven   ensrc  0      {vdd}
ren   ensrc  ena    {rclk}
xen   ena    vss vss vdd vdd en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test on the bit-6 VREF half
* ------------------------------------------------------------------------------
* The half's 64 units have their top plates on the top plate, which holds
* still while tracking, so they load the gate to ground.
xdut  in     out    en   vdd vss  range_switch
xbh6  vss    out    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 method=gear
.tran 0.1n {tstop} 0 0.5n
.save v(in) v(out)

.csparam tstart = {tstart}
.csparam tramp  = {tramp}

.include tran.meas
.end
