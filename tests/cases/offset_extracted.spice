* flat comparator as an extraction names it, four fingers a side, for the device finder
.subckt comparator inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss
X0 xpre_tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X2 xn inn xpre_tail vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X5 xpre_tail inn xn vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X16 xpre_tail inn xn vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X27 xpre_tail xpre_tail xpre_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=2.26 ps=20.52 w=1 l=0.5
X79 xp inp xpre_tail vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X83 xpre_tail inp xp vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X98 xpre_tail inp xp vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X124 vdd clk xp vdd sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.12 as=0.2436 ps=2.26 w=0.84 l=0.15
X143 xn inn xpre_tail vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X145 xlat_tail xp xlat_ap vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X150 xp inp
+ xpre_tail vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X151 xtrim_c5 xp xtrim_c5 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.23
Cw321 xlat_ap xp 1.0885e-16
Cw365 xp xpre_tail 1.76915e-15
.ends
