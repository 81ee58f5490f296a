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

.ends comparator
