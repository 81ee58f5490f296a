* ==============================================================================
* sample_switch.spice  Bootstrapped LVT transmission gate onto the DAC top plate
* ==============================================================================
.subckt sample_switch in out en vdd vss

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the booster's release
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ enb edge as fast as the buffered en

* nfet gate booster
xboost in gate en enb vdd vss bootstrap

* transmission gate
xswn in gate out vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ tracks the step to 0.01 LSB with a third less junction than 32 um
xswp in enb  out vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ the nfet carries the whole swing; 4 um read more harmonics
.ends sample_switch
