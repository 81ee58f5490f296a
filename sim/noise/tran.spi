* noise  comparator input noise estimate from .noise
* ==============================================================================
* tran.spi  Comparator input noise over the preamp's integration window
* ==============================================================================
* sim/noise/tran.py puts the models, the cells and comparator_held, a copy of
* the simulated comparator with xp and xn brought out as ports, ahead of this
* text, and writes sim/noise/tran.meas in place of its include.
*
* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the noise density is taken from .noise
* at the operating point halfway through the integration window and weighted
* by the window, an integrator of length T (sinc^2 weight, noise bandwidth
* 1/2T). Left out: the latch's noise while it regenerates, divided by the
* preamp gain (here the latch only loads xp and xn), noise that changes over
* the window, and the noise of the held sample, the reference and the clock.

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
+     vss  vss  vss
+     bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1 bhp0
+     blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 blp0 vref vss  dac_driver
xdrvn vss  vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  vss  vss
+     bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1 bhn0
+     bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 bln0 vref vss  dac_driver

vclk  clksrc 0  pwl(0 0 {tfire} 0 {tfire+tedge} {vdd})
rclk  clksrc clka {rclk}
xbuf  clka vss  vss  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_2

xdut  inp  inn  clk  vdd  vss  vss  vss  vss  vss  outp outn vdd  vss  comparator
clp   outp vss  20f
cln   outn vss  20f

* ------------------------------------------------------------------------------
* Noise fixture: the comparator integrating, word 32
* ------------------------------------------------------------------------------
* The held sample has no source, so the inputs sit on noiseless DC sources.
* Inductors hold the preamp outputs at vmid for the operating point and leave
* them free at the frequencies of interest. Both are bench elements only.
* With clk held high the core's own inverter enables the latch, whose pair
* sees vmid. The operating point leaves the latch balanced on the schematic
* (yp = yn near 0.5 V) and decided on the extraction; balanced there by a
* .nodeset, the estimate moved by under 0.1% at tt. Each run prints the state.
vnp   nip  0    {vcm} ac 1
vnn   nin  0    {vcm}
xnoise nip nin  vdd  vdd  vss  vss  vss  vss  vss  noutp noutn vdd  vss  np  nn  comparator_held
cnp   noutp vss 20f
cnn   noutn vss 20f
vhold hold 0    {vmid}
lhp   np   hold 1e3
lhn   nn   hold 1e3

* KLU breaks .noise, so the deck keeps the Sparse solver
.option sparse

.csparam half  = {vdd/2}
.csparam tfire = {tfire}

.include tran.meas
.end
