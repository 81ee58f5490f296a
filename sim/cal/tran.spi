* cal  comparator trim search and offset before and after trim
* ==============================================================================
* tran.spi  Trim search and offset of one mismatch sample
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
* Each bit moves from the previous trial word to the new one at tword. A
* search step starts on its trial word instead, because the controller sets
* the word half a clock period ahead of the decision, about six time
* constants of the cal switches, while 5 ns leaves on the plates the kick of
* the trim lines that run beside the inputs. The residual search starts on
* the found word too, which the converter holds from then on.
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

.save v(clk) v(outp) v(xdut.sp) v(xdut.sn)
.ic   v(outp)=0 v(outn)={vdd}

.csparam half       = {vdd/2}
.csparam vhigh      = {vdd}
.csparam vcm        = {vcm}
.csparam tword      = {tword}
.csparam tword_end  = {tword+tedge}
.csparam topen      = {topen}
.csparam topen_end  = {topen+tedge}
.csparam tfire      = {tfire}
.csparam tstop      = {tfire+15n}
.csparam tlong      = {tfire+0.5/fclk}

.control
let pretrim_range         = 48e-3
let residual_range        = 12e-3
let search_steps_pretrim  = 11
let search_steps_residual = 9

* ------------------------------------------------------------------------------
* Phase 0 offset at word 32, phase 1 trim search, phase 2 offset at the result
* ------------------------------------------------------------------------------
* Word 32, the reset value of the trim register, is the untrimmed word. An
* offset outside a search range reads as that range's edge, which fails the
* limit rather than hiding it.
let word        = 32
let prev        = 32
let code        = 0
let offset_pre  = 0
let offset_post = 0
let phase       = 0
let runs        = 0
let undecided   = 0
let decide_max  = 0
while phase lt 3
  if phase eq 1
    let steps = 6
    let code = 0
  else
    if phase eq 0
      let steps = search_steps_pretrim
      let span  = pretrim_range
    else
      let steps = search_steps_residual
      let span  = residual_range
    end
    let low  = -span
    let high = span
  end
  let step = 0
  while step lt steps
    if phase eq 1
      let bit   = 2^(5 - step)
      let word  = code + bit
      let prev  = word
      let vtest = 0
      alter vcen dc = $&vhigh
      alter @vsen[pwl] = [ 0 0 $&topen 0 $&topen_end 0 ]
    else
      let vtest = (low + high)/2
      alter vcen dc = 0
      alter @vsen[pwl] = [ 0 $&vhigh $&topen $&vhigh $&topen_end 0 ]
    end
    let n5 = vhigh*(floor(word/32))
    let n4 = vhigh*(floor(word/16) - 2*floor(word/32))
    let n3 = vhigh*(floor(word/8)  - 2*floor(word/16))
    let n2 = vhigh*(floor(word/4)  - 2*floor(word/8))
    let n1 = vhigh*(floor(word/2)  - 2*floor(word/4))
    let n0 = vhigh*(word           - 2*floor(word/2))
    let p5 = vhigh*(floor(prev/32))
    let p4 = vhigh*(floor(prev/16) - 2*floor(prev/32))
    let p3 = vhigh*(floor(prev/8)  - 2*floor(prev/16))
    let p2 = vhigh*(floor(prev/4)  - 2*floor(prev/8))
    let p1 = vhigh*(floor(prev/2)  - 2*floor(prev/4))
    let p0 = vhigh*(prev           - 2*floor(prev/2))
    let vp = vcm + vtest/2
    let vn = vcm - vtest/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    alter @vt5[pwl] = [ 0 $&p5 $&tword $&p5 $&tword_end $&n5 ]
    alter @vt4[pwl] = [ 0 $&p4 $&tword $&p4 $&tword_end $&n4 ]
    alter @vt3[pwl] = [ 0 $&p3 $&tword $&p3 $&tword_end $&n3 ]
    alter @vt2[pwl] = [ 0 $&p2 $&tword $&p2 $&tword_end $&n2 ]
    alter @vt1[pwl] = [ 0 $&p1 $&tword $&p1 $&tword_end $&n1 ]
    alter @vt0[pwl] = [ 0 $&p0 $&tword $&p0 $&tword_end $&n0 ]
    tran 100p $&tstop
    let runs = runs + 1

    * decision, checked for a fired latch
    * An input within microvolts of the offset can leave the latch undecided at
    * the end of the short run. That run is repeated for the whole high phase
    * of the clock, and if still undecided the held output is read, as the
    * controller would.
    let vout = v(outp)[length(v(outp)) - 1]
    let vset = v(xdut.sp)[length(v(outp)) - 1]
    let vrst = v(xdut.sn)[length(v(outp)) - 1]
    if (vset gt half) and (vrst gt half)
      destroy all
      tran 100p $&tlong
      let vout = v(outp)[length(v(outp)) - 1]
      let vset = v(xdut.sp)[length(v(outp)) - 1]
      let vrst = v(xdut.sn)[length(v(outp)) - 1]
      if (vset gt half) and (vrst gt half)
        let undecided = undecided + 1
      end
    end
    let decision = vout gt half

    * Decision time from the clock edge to the first latch output low, the
    * whole run for a comparison left undecided. The first sample past each
    * crossing is taken, so no measure can fail.
    let lowest  = (v(xdut.sp) + v(xdut.sn) - abs(v(xdut.sp) - v(xdut.sn)))/2
    let clk_sel = time + 1e3*(v(clk) lt half)
    let set_sel = time + 1e3*(lowest gt half)
    let decide  = vecmin(set_sel) - vecmin(clk_sel)
    if vecmin(set_sel) gt 1
      let decide = time[length(time) - 1] - vecmin(clk_sel)
    end
    if decide gt decide_max
      let decide_max = decide
    end

    if phase eq 1
      if decision eq 1
        let code = word
      end
    else
      if decision eq 1
        let high = vtest
      else
        let low = vtest
      end
    end
    let prev = word
    destroy all
    let step = step + 1
  end
  if phase eq 0
    let offset_pre = (low + high)/2
    let word = 32
  end
  if phase eq 1
    let word = code
    let prev = code
  end
  if phase eq 2
    let offset_post = (low + high)/2
  end
  let phase = phase + 1
end

* ------------------------------------------------------------------------------
* Phase 3 runs at the trimmed threshold
* ------------------------------------------------------------------------------
* Held samples 0.9 mV above and below the offset just found, at the trim word
* and sampling set by the last run of phase 2. Both runs are kept for
* tran.meas, as the plots named in the variables above and below.
let overdrive = 0.9e-3
foreach sign 1 -1
  let vtest = offset_post + $sign*overdrive
  let vp = vcm + vtest/2
  let vn = vcm - vtest/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  tran 100p $&tlong
  let runs = runs + 1
  if $sign gt 0
    set above = $curplot
  else
    set below = $curplot
  end
end
.endc

.include tran.meas
.end
