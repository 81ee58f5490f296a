* ==============================================================================
* comparator.spice  Dynamic preamp, trim array, StrongARM and SR latch
* ==============================================================================

.subckt comparator inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss

* blocks
xpre  inp  inn  clk  xp   xn   vdd  vss                   preamp
xtrim xp   xn   t5   t4   t3   t2   t1   t0   vdd  vss    trim_array
xlat  xp   xn   clkb sp   sn   vdd  vss                   latch
xsr   sp   sn   outp outn vdd  vss                        sr_latch

* latch clock inverter
xm1   clkb clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives the latch tail and resets
xm2   clkb clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* wire estimate
cw1   xp   vss  68f                                                                                $ 2 fF net plus 66 fanouts, trim units counted
cw2   xn   vss  68f
cw3   clk  vss  7f                                                                                 $ 2 fF net plus five fanouts
cw4   clkb vss  9f                                                                                 $ 2 fF net plus seven fanouts
cw5   sp   vss  4f
cw6   sn   vss  4f
cw7   outp vss  5f                                                                                 $ 2 fF net plus three fanouts, one outside
cw8   outn vss  5f

.ends comparator
