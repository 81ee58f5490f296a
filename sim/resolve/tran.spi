* resolve  comparator decision time at 0.9 mV
* ==============================================================================
* tran.spi  Comparator resolution time at plus and minus 0.9 mV
* ==============================================================================

.param vin    = 0.9m
.param period = {1/fclk}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vdda  vdda 0    {vdd}                                                         $ comparator supply, metered
vss   vss  0    0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
vvref refsrc 0  {vref}
rref  refsrc vref {rref}

* ------------------------------------------------------------------------------
* Input through the source onto the DAC top plates
* ------------------------------------------------------------------------------
* Decisions fire at periods 1 to 7 with signs - + + + - - -, so the run holds
* sign changes and repeats of both signs. The input changes mid reset phase.
* Drivers hold the bottom plates at their reset levels. The control block
* first finds the comparator's own threshold at this word and then centres the
* +-0.9 mV on it, because a residual offset of up to one trim step would
* otherwise decide the figure.
vsp   srcp 0    pwl(0 {vcm-vin/2}
+                   {1.5*period} {vcm-vin/2} {1.5*period+tedge} {vcm+vin/2}
+                   {4.5*period} {vcm+vin/2} {4.5*period+tedge} {vcm-vin/2})
vsn   srcn 0    pwl(0 {vcm+vin/2}
+                   {1.5*period} {vcm+vin/2} {1.5*period+tedge} {vcm-vin/2}
+                   {4.5*period} {vcm-vin/2} {4.5*period+tedge} {vcm+vin/2})
rsp   srcp inp  {rin}
rsn   srcn inn  {rin}

xdacp inp  bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+          blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  cap_dac
xdacn inn  bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+          bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref vss  cap_dac
xdrvp vss  vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  vss  vss
+     bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+     blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  dac_driver
xdrvn vss  vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  vss  vss
+     bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+     bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref vss  dac_driver

* ------------------------------------------------------------------------------
* Clock through a kit buffer
* ------------------------------------------------------------------------------
vclk  clksrc 0  pulse(0 {vdd} {period} {tedge} {tedge} {period/2-tedge} {period})
rclk  clksrc clka {rclk}
xbuf  clka vss vss vdd vdd clk  sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Trim word 32
* ------------------------------------------------------------------------------
* Word 32 leaves half a step of offset against outp = 1, as after calibration.
vt5   tw5  0    {vdd}
vt4   tw4  0    0
vt3   tw3  0    0
vt2   tw2  0    0
vt1   tw1  0    0
vt0   tw0  0    0
rt5   tw5  t5   {rclk}
rt4   tw4  t4   {rclk}
rt3   tw3  t3   {rclk}
rt2   tw2  t2   {rclk}
rt1   tw1  t1   {rclk}
rt0   tw0  t0   {rclk}

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut  inp  inn  clk  t5   t4   t3   t2   t1   t0   outp outn vdda vss  comparator
clp   outp vss  20f
cln   outn vss  20f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.csparam period = {period}
.csparam half   = {vdd/2}
.csparam vcm    = {vcm}
.csparam vin    = {vin}
.csparam tedge  = {tedge}

.control
* ------------------------------------------------------------------------------
* Threshold at this word
* ------------------------------------------------------------------------------
* One decision a run, at the first clock edge. The SR latch output is read
* late in the high phase, after the latch has set it.
let low   = -8m
let high  = 8m
let tread = 1.45*period
let step  = 0
while step lt 11
  let vtest = (low + high)/2
  let vp = vcm + vtest/2
  let vn = vcm - vtest/2
  alter @vsp[pwl] = [ 0 $&vp 1 $&vp ]
  alter @vsn[pwl] = [ 0 $&vn 1 $&vn ]
  tran 20p $&tread
  let vout = v(outp)[length(v(outp)) - 1]
  if vout gt half
    let high = vtest
  else
    let low = vtest
  end
  destroy all
  let step = step + 1
end
let threshold = (low + high)/2

* ------------------------------------------------------------------------------
* Decisions at the threshold plus and minus vin
* ------------------------------------------------------------------------------
let t1  = 1.5*period
let t1e = t1 + tedge
let t2  = 4.5*period
let t2e = t2 + tedge
let pl  = vcm + (threshold - vin)/2
let ph  = vcm + (threshold + vin)/2
let nl  = vcm - (threshold - vin)/2
let nh  = vcm - (threshold + vin)/2
alter @vsp[pwl] = [ 0 $&pl $&t1 $&pl $&t1e $&ph $&t2 $&ph $&t2e $&pl ]
alter @vsn[pwl] = [ 0 $&nl $&t1 $&nl $&t1e $&nh $&t2 $&nh $&t2e $&nl ]
let tstop = 8*period
tran 20p $&tstop
.endc

.include tran.meas
.end
