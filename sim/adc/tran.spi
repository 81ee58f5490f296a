* PAMSAC whole converter: reset, calibration, DC conversions
* ==============================================================================
* tran.spi  Whole converter, calibration and DC conversions
* ==============================================================================
* Stimulus of one of the runs that sim/adc/tran.py starts side by side. The
* script puts the models, the cells, the controller and the top level ahead of
* this text, the input codes code0 to code4 and their number, conversions, and
* writes tran.meas in place of its include.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param tclk    = {1/fclk}
.param trel    = {4*tclk}                  $ reset release, mid low phase
.param ecal    = 36                        $ clock edge that ends calibration
.param tconv0  = {(ecal + 0.5)*tclk}       $ start of the first conversion
.param tstep   = {14*tclk}
.param tstop   = {tconv0 + conversions*tstep + 1.2*tclk}
.param lsb     = {2*vref/1024}
.param x0      = {(code0 - 511.5)*lsb}
.param x1      = {(code1 - 511.5)*lsb}
.param x2      = {(code2 - 511.5)*lsb}
.param x3      = {(code3 - 511.5)*lsb}
.param x4      = {(code4 - 511.5)*lsb}


* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd  vdd   0  {vdd}
vref vrefs 0  {vref}
rref vrefs vref_pin {rref}

vclk clks 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk - tedge} {tclk})
rclk clks clk_pin {rclk}
vrst rsts 0 pwl(0 0 {trel} 0 {trel + tedge} {vdd})
rrst rsts rst_n {rclk}

* each input steps in the output cycle of the conversion before it
vinp srcp 0 pwl(0 {vcm + x0/2}
+ {tconv0 + 1*tstep - 0.5*tclk} {vcm + x0/2} {tconv0 + 1*tstep - 0.5*tclk + tedge} {vcm + x1/2}
+ {tconv0 + 2*tstep - 0.5*tclk} {vcm + x1/2} {tconv0 + 2*tstep - 0.5*tclk + tedge} {vcm + x2/2}
+ {tconv0 + 3*tstep - 0.5*tclk} {vcm + x2/2} {tconv0 + 3*tstep - 0.5*tclk + tedge} {vcm + x3/2}
+ {tconv0 + 4*tstep - 0.5*tclk} {vcm + x3/2} {tconv0 + 4*tstep - 0.5*tclk + tedge} {vcm + x4/2})
vinn srcn 0 pwl(0 {vcm - x0/2}
+ {tconv0 + 1*tstep - 0.5*tclk} {vcm - x0/2} {tconv0 + 1*tstep - 0.5*tclk + tedge} {vcm - x1/2}
+ {tconv0 + 2*tstep - 0.5*tclk} {vcm - x1/2} {tconv0 + 2*tstep - 0.5*tclk + tedge} {vcm - x2/2}
+ {tconv0 + 3*tstep - 0.5*tclk} {vcm - x2/2} {tconv0 + 3*tstep - 0.5*tclk + tedge} {vcm - x3/2}
+ {tconv0 + 4*tstep - 0.5*tclk} {vcm - x3/2} {tconv0 + 4*tstep - 0.5*tclk + tedge} {vcm - x4/2})
rinp srcp inp {rin}
rinn srcn inn {rin}

* ------------------------------------------------------------------------------
* Converter and output loads
* ------------------------------------------------------------------------------
xdut vdd 0 vref_pin inp inn clk_pin rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ done cal_done trim5 trim4 trim3 trim2 trim1 trim0
+ pamsac

cl_data9 data9    0 20f
cl_data8 data8    0 20f
cl_data7 data7    0 20f
cl_data6 data6    0 20f
cl_data5 data5    0 20f
cl_data4 data4    0 20f
cl_data3 data3    0 20f
cl_data2 data2    0 20f
cl_data1 data1    0 20f
cl_data0 data0    0 20f
cl_done  done     0 20f
cl_cal   cal_done 0 20f
cl_trim5 trim5    0 20f
cl_trim4 trim4    0 20f
cl_trim3 trim3    0 20f
cl_trim2 trim2    0 20f
cl_trim1 trim1    0 20f
cl_trim0 trim0    0 20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A decision rests on tens of ps between the preamp outputs. With the default
* reltol the truncation error flips decisions of several LSB, at a 0.5 ns step
* as well as at 2 ns, and reltol=1e-4 cures it at a 2 ns step. The 2 ns step
* bounds the largest internal step (a 0.2 ns step ran four times slower), and
* KLU halves the time of the controller's cells.
.option klu reltol=1e-4 abstol=1e-10 vntol=1e-5
.tran 2n {tstop}

.control
set num_threads=1
* booster nets under the names of the extracted switch
save v(rst_n) v(done) v(cal_done) v(xdut.sample) v(srcp) v(srcn) i(vdd) i(vref)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.topp) v(xdut.topn) v(xdut.cmp) v(xdut.cmp_clk_buf)
+ v(xdut.xsamplep.gate) v(xdut.xsamplep.xboost_top) v(xdut.xsamplep.xboost_bottom) v(xdut.range)
run
.endc

.include tran.meas
.end
