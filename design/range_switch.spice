* ==============================================================================
* range_switch.spice  LVT transmission gate onto a range half's bottom plate
* ==============================================================================
.subckt range_switch in out en vdd vss

* enable complement
xinvn enb en  vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinvp enb en  vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* transmission gate
* Its charge is dumped on the bottom plate, which the driver then resets, so
* only its resistance over the swing reaches the sample.
xswn  in  en  out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 3 kohm peak at ss, -40 C, under 1 ns on bit 6
xswp  in  enb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ carries above 1 V at the shortest LVT length
.ends range_switch
