* noise  comparator input noise estimate from .noise
* ==============================================================================
* noise.spi  Preamp input noise over its integration window
* ==============================================================================
* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the preamp noise density is taken from
* .noise at the operating point halfway through the integration window and
* weighted by the window, an integrator of length T (sinc^2 weight, noise
* bandwidth 1/2T). The latch noise, divided by the preamp gain, is left out.

.param vmid  = 1.2
.param tfire = 5n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vss   vss  0    0
vvref refsrc 0  {vref}
rref  refsrc vref {rref}

* ------------------------------------------------------------------------------
* Window: one decision of the loaded comparator at zero input
* ------------------------------------------------------------------------------
vsp   srcp 0    {vcm}
vsn   srcn 0    {vcm}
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

vclk  clksrc 0  pwl(0 0 {tfire} 0 {tfire+tedge} {vdd})
rclk  clksrc clka {rclk}
xbuf  clka vss  vss  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_2

xdut  inp  inn  clk  vdd  vss  vss  vss  vss  vss  outp outn vdd  vss  comparator
clp   outp vss  20f
cln   outn vss  20f

* ------------------------------------------------------------------------------
* Noise fixture: preamp integrating, loads of the comparator, word 32
* ------------------------------------------------------------------------------
* The held sample has no source, so the inputs sit on noiseless DC sources.
* Inductors hold the outputs at vmid for the operating point and leave them
* free at the frequencies of interest. Both are bench elements only.
vnp   nip  0    {vcm} ac 1
vnn   nin  0    {vcm}
xnpre nip  nin  vdd  np   nn   vdd  vss                   preamp
xntrm np   nn   vdd  vss  vss  vss  vss  vss  vdd  vss    trim_array
xnlat np   nn   vdd  nsp  nsn  vdd  vss                   latch
cnwp  np   vss  68f                                                            $ wire estimate as in the comparator
cnwn  nn   vss  68f
vhold hold 0    {vmid}
lhp   np   hold 1e3
lhn   nn   hold 1e3

.csparam half  = {vdd/2}
.csparam tfire = {tfire}

.control
* window from the clock edge to the latch pair conducting
* The window ends once ap + an reach 0.2 V. That is the shortest choice, so
* the estimate errs on the noisy side.
tran 20p 25n
let tclk  = -1
let tpair = -1
let vmean = -1
meas tran tclk  when v(clk)=$&half rise=1
let pair = v(xdut.xlat.ap) + v(xdut.xlat.an)
meas tran tpair when pair=0.2 rise=1
if (tclk lt 0) or (tpair lt 0)
  echo "noise: the integration window was not found"
  quit 1
end
let window = tpair - tclk
let tmid   = tclk + window/2
let xmean  = (v(xdut.xp) + v(xdut.xn))/2
meas tran vmean find xmean at=$&tmid
if vmean lt 0
  echo "noise: the mid-window level was not found"
  quit 1
end

* density at mid-window
set window = $&window
alterparam vmid = $&vmean
reset
noise v(np,nn) vnp dec 40 1k 100G
setplot noise1
let f     = frequency
let x     = pi*f*$window
let dens  = inoise_spectrum^2 * (sin(x)/x)^2
let count = length(f)
let area  = 0.5*(dens[1,count-1] + dens[0,count-2])*(f[1,count-1] - f[0,count-2])
let vn_estimate_mv = 1e3*sqrt(mean(area)*(count-1))
let window_ns = 1e9*$window
echo "window_ns = $&window_ns"
echo "vn_estimate_mv = $&vn_estimate_mv"
.endc
.end
