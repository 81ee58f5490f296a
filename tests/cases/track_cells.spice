* ==============================================================================
* track_cells.spice  Switch netlist for the post-processing tests
* ==============================================================================
.subckt booster in gate en enb vdd vss
xcap  top  in   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlift gate in   top  top sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends booster

.subckt sample_switch in out en vdd vss
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xboost in gate en enb vdd vss booster
xswn  in  gate out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
cwire_en en vss 4f
.ends sample_switch
