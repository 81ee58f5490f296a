* comparator whose preamp takes inn on the xp side: no device from inp to xp
.subckt preamp inp inn clk xp xn vdd vss
xm1   xp   inp  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2   xn   inn  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm3   tail clk  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends preamp

.subckt comparator inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss
xpre  inn  inp  clk  xp   xn   vdd  vss                   preamp
.ends comparator
