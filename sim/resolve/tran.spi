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
* The input flips sign between decisions, so every measured decision moves the
* SR latch. Drivers hold the bottom plates at their reset levels.
vsp   srcp 0    pwl(0 {vcm-vin/2} {1.5*period} {vcm-vin/2} {1.5*period+tedge} {vcm+vin/2}
+                   {2.5*period} {vcm+vin/2} {2.5*period+tedge} {vcm-vin/2})
vsn   srcn 0    pwl(0 {vcm+vin/2} {1.5*period} {vcm+vin/2} {1.5*period+tedge} {vcm-vin/2}
+                   {2.5*period} {vcm-vin/2} {2.5*period+tedge} {vcm+vin/2})
rsp   srcp inp  {rin}
rsn   srcn inn  {rin}

xdacp inp  bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+          blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  cap_dac
xdacn inn  bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+          bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref vss  cap_dac
xdrvp vss  vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+     blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  dac_driver
xdrvn vss  vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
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
* Measures
* ------------------------------------------------------------------------------
.csparam period = {period}
.csparam half   = {vdd/2}

.control
let tstop   = 4*period
let tfrom2  = 1.9*period
let tfrom3  = 2.9*period
let tcheck2 = 2.45*period
let tcheck3 = 3.45*period
tran 20p $&tstop

* A failed meas keeps its old value, so each starts at -1 and is checked.
let tclk2  = -1
let tclk3  = -1
let tpos_p = -1
let tpos_n = -1
let tneg_p = -1
let tneg_n = -1
let vpos   = -1
let vneg   = -1
let charge = -1
meas tran tclk2  when v(clk)=$&half  rise=2
meas tran tclk3  when v(clk)=$&half  rise=3
meas tran tpos_p when v(outp)=$&half rise=1 from=$&tfrom2
meas tran tpos_n when v(outn)=$&half fall=1 from=$&tfrom2
meas tran tneg_p when v(outp)=$&half fall=1 from=$&tfrom3
meas tran tneg_n when v(outn)=$&half rise=1 from=$&tfrom3
meas tran vpos   find v(outp) at=$&tcheck2
meas tran vneg   find v(outp) at=$&tcheck3
meas tran charge integ i(vdda) from=$&tfrom2 to=$&tfrom3

* decisions
let found = (tclk2 gt 0) and (tclk3 gt 0) and (tpos_p gt 0) and (tpos_n gt 0) and (tneg_p gt 0) and (tneg_n gt 0) and (charge ne -1)
let wrong = (vpos lt half) + (vneg gt half) + (vneg lt 0)
if found eq 0
  echo "resolve: an output edge was not found"
  quit 1
end
if wrong gt 0
  echo "wrong_decisions = $&wrong"
  quit 1
end

* figures
let delay_pos = tpos_p - tclk2
if tpos_n gt tpos_p
  let delay_pos = tpos_n - tclk2
end
let delay_neg = tneg_p - tclk3
if tneg_n gt tneg_p
  let delay_neg = tneg_n - tclk3
end
let delay_ns = 1e9*delay_pos
if delay_neg gt delay_pos
  let delay_ns = 1e9*delay_neg
end
let current_ua = -1e6*charge*10e6
echo "delay_ns = $&delay_ns"
echo "current_ua = $&current_ua"
.endc
.end
