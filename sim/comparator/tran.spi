* comparator  decision delay of the comparator alone
* ==============================================================================
* tran.spi  Comparator decision delay at plus and minus 0.9 mV
* ==============================================================================

.param vin    = 0.9m
.param period = {1/fclk}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vss   vss  0    0

* ------------------------------------------------------------------------------
* Input through the source onto top-plate loads
* ------------------------------------------------------------------------------
* Decisions fire at periods 1 to 6 with alternating signs - + - + - +, so the
* SR latch moves at every one. The input changes mid reset phase. The control
* block centres the +-0.9 mV on the comparator's own threshold at this word,
* found first by a binary search of single decisions.
vsp   srcp 0    pwl(0 {vcm-vin/2}
+                   {1.75*period} {vcm-vin/2} {1.75*period+tedge} {vcm+vin/2}
+                   {2.75*period} {vcm+vin/2} {2.75*period+tedge} {vcm-vin/2}
+                   {3.75*period} {vcm-vin/2} {3.75*period+tedge} {vcm+vin/2}
+                   {4.75*period} {vcm+vin/2} {4.75*period+tedge} {vcm-vin/2}
+                   {5.75*period} {vcm-vin/2} {5.75*period+tedge} {vcm+vin/2})
vsn   srcn 0    pwl(0 {vcm+vin/2}
+                   {1.75*period} {vcm+vin/2} {1.75*period+tedge} {vcm-vin/2}
+                   {2.75*period} {vcm-vin/2} {2.75*period+tedge} {vcm+vin/2}
+                   {3.75*period} {vcm+vin/2} {3.75*period+tedge} {vcm-vin/2}
+                   {4.75*period} {vcm-vin/2} {4.75*period+tedge} {vcm+vin/2}
+                   {5.75*period} {vcm+vin/2} {5.75*period+tedge} {vcm-vin/2})
rsp   srcp inp  {rin}
rsn   srcn inn  {rin}

* Four 16 x 16 um MIM capacitors give each input about the 2.7 pF of a DAC side.
xcp1  inp  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp2  inp  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp3  inp  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcp4  inp  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn1  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn2  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn3  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn4  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Clock through a kit buffer
* ------------------------------------------------------------------------------
vclk  clksrc 0  pulse(0 {vdd} {period} {tedge} {tedge} {period/2-tedge} {period})
rclk  clksrc clka {rclk}
xbuf  clka vss vss vdd vdd clk  sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Trim word 32
* ------------------------------------------------------------------------------
vt5   tw5  0    {vdd}
vt4   tw4  0    0
rt5   tw5  t5   {rclk}
rt4   tw4  t4   {rclk}
rt3   tw4  t3   {rclk}
rt2   tw4  t2   {rclk}
rt1   tw4  t1   {rclk}
rt0   tw4  t0   {rclk}

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut  inp  inn  clk  t5   t4   t3   t2   t1   t0   outp outn vdd  vss  comparator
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
* Alternating decisions at the threshold plus and minus vin
* ------------------------------------------------------------------------------
let pl = vcm + (threshold - vin)/2
let ph = vcm + (threshold + vin)/2
let nl = vcm - (threshold - vin)/2
let nh = vcm - (threshold + vin)/2
let t1  = 1.75*period
let t2  = 2.75*period
let t3  = 3.75*period
let t4  = 4.75*period
let t5  = 5.75*period
let t1e = t1 + tedge
let t2e = t2 + tedge
let t3e = t3 + tedge
let t4e = t4 + tedge
let t5e = t5 + tedge
alter @vsp[pwl] = [ 0 $&pl $&t1 $&pl $&t1e $&ph $&t2 $&ph $&t2e $&pl $&t3 $&pl $&t3e $&ph $&t4 $&ph $&t4e $&pl $&t5 $&pl $&t5e $&ph ]
alter @vsn[pwl] = [ 0 $&nl $&t1 $&nl $&t1e $&nh $&t2 $&nh $&t2e $&nl $&t3 $&nl $&t3e $&nh $&t4 $&nh $&t4e $&nl $&t5 $&nl $&t5e $&nh ]
let tstop = 7*period
tran 20p $&tstop
.endc

.include tran.meas
.end
