* ==============================================================================
* sample_switch.spice  LVT transmission gate onto the DAC top plate
* ==============================================================================
.subckt sample_switch in out en vdd vss

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ enb edge as fast as the buffered en

* transmission gate
xswn in en out vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ carries below 1 V; twice as wide gained 0.04 mV
xswp in enb out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ carries above 1 V; wider only adds charge

* estimated wire loads
cwire_en en vss 5f
cwire_enb enb vss 4f
.ends sample_switch
