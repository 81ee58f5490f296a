* ==============================================================================
* latch.spice  PMOS-input StrongARM latch with output inverters
* ==============================================================================
* The input pair is driven by the falling preamp outputs, so it conducts only
* once they drop by a threshold and the preamp has integrated the input. The
* side whose gate falls first wins and its node (yp or yn) rises to vdd.
* Inverters turn the high-going decision into the active-low set and reset of
* the NAND SR latch.
.subckt latch xp xn clkb sp sn vdd vss

* tail switch
xm1   tail clkb vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ a switch, wide so the pair sets the current

* input pair
xm2   ap   xp   tail vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small gate load on the preamp
xm3   an   xn   tail vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small gate load on the preamp

* cross-coupled pair
xm4   yp   yn   ap   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ low threshold keeps gain at the trip point at 1.5 V, cold
xm5   yn   yp   an   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ low threshold keeps gain at the trip point at 1.5 V, cold
xm6   yp   yn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xm7   yn   yp   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* reset
xm8   yp   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm9   yn   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm10  ap   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ clears the stack, no memory
xm11  an   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ clears the stack, no memory

* output inverters
xm12  sp   yp   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm13  sp   yp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xm14  sn   yn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm15  sn   yn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

.ends latch
