* ==============================================================================
* bootstrap.spice  Gate booster of the sample switch's nfet
* ==============================================================================
.subckt bootstrap in gate en enb vdd vss

* boost capacitor
xcap   top    bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.79 pF at cap low, seven times the boosted node

* bottom release
* hold falls slowly, so bottom stays at vss until the lift has charged the
* gate, and rises fast, so bottom follows the gate down at the sampling edge.
xholdn hold   en    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42    $ slow fall, about 1 ns
xholdp hold   en    vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ bottom, and top with it, falls before the release pulls upper down
xholdc vss    hold  vss    vss sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 60 fF, keeps the en edge from kicking hold below vss

* charge to vdd while open
xchgn  bottom hold  vss    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ holds bottom at vss while the lift charges the gate
xchgp  top    gate  vdd    top sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ n-well on top; recharges top in a few ns

* place between input and gate while tracking
xlift  gate   pass  top    top sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ n-well on top; gate up within 1 ns
xinput bottom gate  in     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ bottom to the input within 1 ns

* lift gate, at bottom while tracking and at vdd while open
xpassn pass   en    bottom vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ drives only the lift's gate
xpassg pass   gate  bottom vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ follows bottom above vdd - Vt
xpassp pass   en    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ drives only the lift's gate

* gate release
* The upper device's gate rides on top and the middle one's on vdd, so none
* of the three holds more than about vin. A single cascode on vdd would hold
* vin + Vt while tracking and vin + vdd at the edge.
xoffa  gate   top   upper  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ twice the enable device, off the current limit
xoffb  upper  vdd   lower  vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ small overdrive keeps lower near vdd - Vt
xoffn  lower  enb   vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ sets the fall, 0.34 ns to off at ss
.ends bootstrap
