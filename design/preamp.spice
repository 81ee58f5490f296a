* ==============================================================================
* preamp.spice  NMOS-input dynamic integrating preamplifier
* ==============================================================================
* Both outputs are precharged to vdd while clk is low. On the rising edge the
* tail switch closes and each output is discharged by its input device, so the
* difference grows with the input until the latch pair turns on. The output on
* the inp side (xp) falls faster when inp is above inn.
.subckt preamp inp inn clk xp xn vdd vss

* input pair
xm1   xp   inp  tail vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ sigma(Vos) near 3.6 mV; less overdrive keeps the trim step
xm2   xn   inn  tail vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ sigma(Vos) near 3.6 mV; less overdrive keeps the trim step

* tail switch
xm3   tail clk  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ a switch, wide so the pair sets the current

* precharge
xm4   xp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ restores 90 fF well within the low phase
xm5   xn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ restores 90 fF well within the low phase

.ends preamp
