* ==============================================================================
* trim_array.spice  Six-bit binary MOS capacitor offset trim
* ==============================================================================
* Each unit is an nfet whose gate sits on a preamp output and whose source and
* drain are tied to a control line. While the line is low the gate is above
* threshold through the whole integration, the channel forms and the unit adds
* its oxide capacitance. While the line is high the channel never forms and only
* the overlap remains. The extra capacitance slows that output, which shifts the
* decision like an input offset of about (dC/C) (Id/gm).
*
* Bit k has 2^k units on each output. The units on xp (the output that favours
* outp) are driven by the complement of the bit and those on xn by the bit
* itself, so raising the word loads xp and pushes the decision toward outp = 0.
* The two sides always differ by an odd number of units, never zero.
*
* The falling output drags its control lines along through the channel
* capacitance, which lowers the weight of a large group. Every line therefore
* has its own inverter, the same on both sides and sized with the group.

* ------------------------------------------------------------------------------
* Unit groups
* ------------------------------------------------------------------------------
* Every group is two copies of the one below, so each unit keeps its own
* mismatch draw.
.subckt trim_units_1 gate line vss
xm1   line gate line vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ step under 0.75 LSB at ss, 85 C, range over 20 mV at ss, -40 C, on the drawn core
.ends trim_units_1

.subckt trim_units_2 gate line vss
x1    gate line vss  trim_units_1
x2    gate line vss  trim_units_1
.ends trim_units_2

.subckt trim_units_4 gate line vss
x1    gate line vss  trim_units_2
x2    gate line vss  trim_units_2
.ends trim_units_4

.subckt trim_units_8 gate line vss
x1    gate line vss  trim_units_4
x2    gate line vss  trim_units_4
.ends trim_units_8

.subckt trim_units_16 gate line vss
x1    gate line vss  trim_units_8
x2    gate line vss  trim_units_8
.ends trim_units_16

.subckt trim_units_32 gate line vss
x1    gate line vss  trim_units_16
x2    gate line vss  trim_units_16
.ends trim_units_32

* ------------------------------------------------------------------------------
* Line drivers
* ------------------------------------------------------------------------------
.subckt trim_driver_small in out vdd vss
xm1   out  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm2   out  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
.ends trim_driver_small

.subckt trim_driver_large in out vdd vss
xm1   out  in   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ holds a group of 32 at its unit weight
xm2   out  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends trim_driver_large

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
.subckt trim_array xp xn t5 t4 t3 t2 t1 t0 vdd vss

* complement lines for xp
xc5   t5   c5   vdd  vss  trim_driver_large
xc4   t4   c4   vdd  vss  trim_driver_large
xc3   t3   c3   vdd  vss  trim_driver_small
xc2   t2   c2   vdd  vss  trim_driver_small
xc1   t1   c1   vdd  vss  trim_driver_small
xc0   t0   c0   vdd  vss  trim_driver_small

* true lines for xn
xd5   c5   d5   vdd  vss  trim_driver_large
xd4   c4   d4   vdd  vss  trim_driver_large
xd3   c3   d3   vdd  vss  trim_driver_small
xd2   c2   d2   vdd  vss  trim_driver_small
xd1   c1   d1   vdd  vss  trim_driver_small
xd0   c0   d0   vdd  vss  trim_driver_small

* xp side, loaded while the bit is high
xp5   xp   c5   vss  trim_units_32
xp4   xp   c4   vss  trim_units_16
xp3   xp   c3   vss  trim_units_8
xp2   xp   c2   vss  trim_units_4
xp1   xp   c1   vss  trim_units_2
xp0   xp   c0   vss  trim_units_1

* xn side, loaded while the bit is low
xn5   xn   d5   vss  trim_units_32
xn4   xn   d4   vss  trim_units_16
xn3   xn   d3   vss  trim_units_8
xn2   xn   d2   vss  trim_units_4
xn1   xn   d1   vss  trim_units_2
xn0   xn   d0   vss  trim_units_1

.ends trim_array
