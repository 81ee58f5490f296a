* trim  offset of the comparator at every trim word
* ==============================================================================
* sweep.spi  Trim range, step and monotonicity
* ==============================================================================

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* One comparison a run. The control loop alters the sources between runs and
* never reparses, which keeps the mismatch sample.
.param tword    = 1n
.param topen    = 3n
.param tfire    = 6n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vss   vss  0    0
vvref refsrc 0  {vref}
rref  refsrc vref {rref}

* ------------------------------------------------------------------------------
* Input through the sample switches
* ------------------------------------------------------------------------------
vsp   srcp 0    {vcm}
vsn   srcn 0    {vcm}
rsp   srcp inp  {rin}
rsn   srcn inn  {rin}

* While sampling, the switches open at topen and the comparator fires on the
* held sample. Otherwise the cal switches hold both plates at VREF.
vsen  sensrc 0  pwl(0 0 {topen} 0 {topen+tedge} 0)
rsen  sensrc sen {rclk}
vcen  censrc 0  {vdd}
rcen  censrc cen {rclk}

xswp  inp  topp sen  vdd  vss  sample_switch
xswn  inn  topn sen  vdd  vss  sample_switch

* A run that starts tracking from the operating point leaves the boosters'
* capacitors floating, so each starts charged to vdd as after a hold.
.ic v(xswp.xboost.top)={vcm+vdd} v(xswn.xboost.top)={vcm+vdd}
xcalp topp vref cen  vdd  vss  cal_switch
xcaln topn vref cen  vdd  vss  cal_switch

* ------------------------------------------------------------------------------
* DAC at its reset levels
* ------------------------------------------------------------------------------
xdacp topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+          blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  cap_dac
xdacn topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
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
* Trim word
* ------------------------------------------------------------------------------
* Each bit moves from the previous trial word to the new one at tword.
vt5   tw5  0    pwl(0 {vdd} {tword} {vdd} {tword+tedge} {vdd})
vt4   tw4  0    pwl(0 0 {tword} 0 {tword+tedge} 0)
vt3   tw3  0    pwl(0 0 {tword} 0 {tword+tedge} 0)
vt2   tw2  0    pwl(0 0 {tword} 0 {tword+tedge} 0)
vt1   tw1  0    pwl(0 0 {tword} 0 {tword+tedge} 0)
vt0   tw0  0    pwl(0 0 {tword} 0 {tword+tedge} 0)
rt5   tw5  t5   {rclk}
rt4   tw4  t4   {rclk}
rt3   tw3  t3   {rclk}
rt2   tw2  t2   {rclk}
rt1   tw1  t1   {rclk}
rt0   tw0  t0   {rclk}

* ------------------------------------------------------------------------------
* Comparator clock through a kit buffer
* ------------------------------------------------------------------------------
vclk  clksrc 0  pwl(0 0 {tfire} 0 {tfire+tedge} {vdd})
rclk  clksrc clka {rclk}
xbuf  clka vss  vss  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut  topp topn clk  t5   t4   t3   t2   t1   t0   outp outn vdd  vss  comparator
clp   outp vss  20f
cln   outn vss  20f

.save v(outp)

.csparam half       = {vdd/2}
.csparam vhigh      = {vdd}
.csparam vcm        = {vcm}
.csparam tword      = {tword}
.csparam tword_end  = {tword+tedge}
.csparam topen      = {topen}
.csparam topen_end  = {topen+tedge}
.csparam tstop      = {tfire+15n}

.control
let offset = vector(64)

* ------------------------------------------------------------------------------
* Word 0 over the full span, then each word in a window above the last
* ------------------------------------------------------------------------------
* A window that misses the offset leaves it at one edge, which shows up as a
* step of zero or a step at the window size.
alter vcen dc = 0
alter @vsen[pwl] = [ 0 $&vhigh $&topen $&vhigh $&topen_end 0 ]
let word = 0
while word lt 64
  if word eq 0
    let low   = -80e-3
    let high  = 80e-3
    let steps = 13
  else
    let low   = offset[word - 1] - 1e-3
    let high  = offset[word - 1] + 3e-3
    let steps = 7
  end
  let n5 = vhigh*(floor(word/32))
  let n4 = vhigh*(floor(word/16) - 2*floor(word/32))
  let n3 = vhigh*(floor(word/8)  - 2*floor(word/16))
  let n2 = vhigh*(floor(word/4)  - 2*floor(word/8))
  let n1 = vhigh*(floor(word/2)  - 2*floor(word/4))
  let n0 = vhigh*(word           - 2*floor(word/2))
  alter @vt5[pwl] = [ 0 $&n5 $&tword $&n5 $&tword_end $&n5 ]
  alter @vt4[pwl] = [ 0 $&n4 $&tword $&n4 $&tword_end $&n4 ]
  alter @vt3[pwl] = [ 0 $&n3 $&tword $&n3 $&tword_end $&n3 ]
  alter @vt2[pwl] = [ 0 $&n2 $&tword $&n2 $&tword_end $&n2 ]
  alter @vt1[pwl] = [ 0 $&n1 $&tword $&n1 $&tword_end $&n1 ]
  alter @vt0[pwl] = [ 0 $&n0 $&tword $&n0 $&tword_end $&n0 ]
  let step = 0
  while step lt steps
    let vtest = (low + high)/2
    let vp = vcm + vtest/2
    let vn = vcm - vtest/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran 100p $&tstop
    let vout = v(outp)[length(v(outp)) - 1]
    if vout gt half
      let high = vtest
    else
      let low = vtest
    end
    let step = step + 1
  end
  let offset[word] = (low + high)/2
  let shown = 1e3*offset[word]
  echo "word $&word offset_mv $&shown"
  destroy all
  let word = word + 1
end
.endc

.include sweep.meas
.end
