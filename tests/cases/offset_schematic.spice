* comparator and preamp as the schematic names them, for the device finder
.subckt preamp inp inn clk xp xn vdd vss
xm1   xp   inp  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sigma(Vos) near 4 mV
xm2   xn   inn  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm3   tail clk  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm4   xp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xm5   xn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
.ends preamp

.subckt comparator inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss
xpre  inp  inn  clk  xp   xn   vdd  vss                   preamp
xtrim xp   xn   t5   t4   t3   t2   t1   t0   vdd  vss    trim_array
xlat  xp   xn   clkb sp   sn   vdd  vss                   latch
xsr   sp   sn   outp outn vdd  vss                        sr_latch
xm1   clkb clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2   clkb clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends comparator
