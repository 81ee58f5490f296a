sar_ctrl gate netlist through reset, calibration and one conversion
* ==============================================================================
* gates.spi  Controller gate netlist in reset, calibration and conversion
* ==============================================================================
.include ../../build/logic/sar_ctrl.spice

.param period  = {1 / fclk}
.param release = 200n

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vss  vss 0 0

* bench constants for the control block, no part of the circuit
vperiod  period_value  0 {period}
vrelease release_value 0 {release}

vclk clk_source 0 pulse(0 {vdd} {period / 2} {tedge} {tedge} {period / 2 - tedge} {period})
rclk clk_source clk {rclk}

vrst rst_source 0 pwl(0 0 {release} 0 {release + tedge} {vdd})
rrst rst_source rst_n {rclk}

* Stands in for the SR latch: high two cycles in four, moving 8 ns after a
* falling clock edge, so that the search keeps some bits and drops others.
vcmp cmp_source 0 pulse(0 {vdd} {period + 8n} {tedge} {tedge} {2 * period - tedge} {4 * period})
rcmp cmp_source cmp {rclk}

* ------------------------------------------------------------------------------
* Controller and output loads
* ------------------------------------------------------------------------------
xcontrol clk rst_n cmp sample cal cmp_clk
+ dac_p_hi8 dac_p_hi7 dac_p_hi6 dac_p_hi5 dac_p_hi4 dac_p_hi3 dac_p_hi2 dac_p_hi1 dac_p_hi0
+ dac_p_lo8 dac_p_lo7 dac_p_lo6 dac_p_lo5 dac_p_lo4 dac_p_lo3 dac_p_lo2 dac_p_lo1 dac_p_lo0
+ dac_n_hi8 dac_n_hi7 dac_n_hi6 dac_n_hi5 dac_n_hi4 dac_n_hi3 dac_n_hi2 dac_n_hi1 dac_n_hi0
+ dac_n_lo8 dac_n_lo7 dac_n_lo6 dac_n_lo5 dac_n_lo4 dac_n_lo3 dac_n_lo2 dac_n_lo1 dac_n_lo0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ done cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0
+ vdd vss
+ sar_ctrl

* 20 fF on every output
cl_sample    sample    0 20f
cl_cal       cal       0 20f
cl_cmp_clk   cmp_clk   0 20f
cl_dac_p_hi8 dac_p_hi8 0 20f
cl_dac_p_hi7 dac_p_hi7 0 20f
cl_dac_p_hi6 dac_p_hi6 0 20f
cl_dac_p_hi5 dac_p_hi5 0 20f
cl_dac_p_hi4 dac_p_hi4 0 20f
cl_dac_p_hi3 dac_p_hi3 0 20f
cl_dac_p_hi2 dac_p_hi2 0 20f
cl_dac_p_hi1 dac_p_hi1 0 20f
cl_dac_p_hi0 dac_p_hi0 0 20f
cl_dac_p_lo8 dac_p_lo8 0 20f
cl_dac_p_lo7 dac_p_lo7 0 20f
cl_dac_p_lo6 dac_p_lo6 0 20f
cl_dac_p_lo5 dac_p_lo5 0 20f
cl_dac_p_lo4 dac_p_lo4 0 20f
cl_dac_p_lo3 dac_p_lo3 0 20f
cl_dac_p_lo2 dac_p_lo2 0 20f
cl_dac_p_lo1 dac_p_lo1 0 20f
cl_dac_p_lo0 dac_p_lo0 0 20f
cl_dac_n_hi8 dac_n_hi8 0 20f
cl_dac_n_hi7 dac_n_hi7 0 20f
cl_dac_n_hi6 dac_n_hi6 0 20f
cl_dac_n_hi5 dac_n_hi5 0 20f
cl_dac_n_hi4 dac_n_hi4 0 20f
cl_dac_n_hi3 dac_n_hi3 0 20f
cl_dac_n_hi2 dac_n_hi2 0 20f
cl_dac_n_hi1 dac_n_hi1 0 20f
cl_dac_n_hi0 dac_n_hi0 0 20f
cl_dac_n_lo8 dac_n_lo8 0 20f
cl_dac_n_lo7 dac_n_lo7 0 20f
cl_dac_n_lo6 dac_n_lo6 0 20f
cl_dac_n_lo5 dac_n_lo5 0 20f
cl_dac_n_lo4 dac_n_lo4 0 20f
cl_dac_n_lo3 dac_n_lo3 0 20f
cl_dac_n_lo2 dac_n_lo2 0 20f
cl_dac_n_lo1 dac_n_lo1 0 20f
cl_dac_n_lo0 dac_n_lo0 0 20f
cl_data9     data9     0 20f
cl_data8     data8     0 20f
cl_data7     data7     0 20f
cl_data6     data6     0 20f
cl_data5     data5     0 20f
cl_data4     data4     0 20f
cl_data3     data3     0 20f
cl_data2     data2     0 20f
cl_data1     data1     0 20f
cl_data0     data0     0 20f
cl_done      done      0 20f
cl_cal_done  cal_done  0 20f
cl_trim5     trim5     0 20f
cl_trim4     trim4     0 20f
cl_trim3     trim3     0 20f
cl_trim2     trim2     0 20f
cl_trim1     trim1     0 20f
cl_trim0     trim0     0 20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save vdd clk rst_n cmp cal_done done cmp_clk sample
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim5 trim4 trim3 trim2 trim1 trim0 i(vdd)
+ period_value release_value
tran 1n 3.7u
let supply_voltage = v(vdd)[0]
let half = supply_voltage / 2
let period = v(period_value)[0]
let release_time = v(release_value)[0]

* calibration time and trim word
meas tran cal_rise when v(cal_done)=$&half rise=1
let cal_time_us = (cal_rise - release_time) / 1u
let probe = cal_rise + 20n
meas tran t5 find v(trim5) at=$&probe
meas tran t4 find v(trim4) at=$&probe
meas tran t3 find v(trim3) at=$&probe
meas tran t2 find v(trim2) at=$&probe
meas tran t1 find v(trim1) at=$&probe
meas tran t0 find v(trim0) at=$&probe
let trim_code = 32 * (t5 gt half) + 16 * (t4 gt half) + 8 * (t3 gt half) + 4 * (t2 gt half) + 2 * (t1 gt half) + (t0 gt half)

* first code
meas tran done_rise when v(done)=$&half rise=1
let probe = done_rise + 20n
meas tran d9 find v(data9) at=$&probe
meas tran d8 find v(data8) at=$&probe
meas tran d7 find v(data7) at=$&probe
meas tran d6 find v(data6) at=$&probe
meas tran d5 find v(data5) at=$&probe
meas tran d4 find v(data4) at=$&probe
meas tran d3 find v(data3) at=$&probe
meas tran d2 find v(data2) at=$&probe
meas tran d1 find v(data1) at=$&probe
meas tran d0 find v(data0) at=$&probe
let first_code = 512 * (d9 gt half) + 256 * (d8 gt half) + 128 * (d7 gt half) + 64 * (d6 gt half) + 32 * (d5 gt half) + 16 * (d4 gt half) + 8 * (d3 gt half) + 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
let done_delay_us = (done_rise - cal_rise) / 1u

* supply current over the first conversion, without the clock input charge
let span_end = cal_rise + 14 * period
meas tran supply avg i(vdd) from=$&cal_rise to=$&span_end
let idd_ua = -supply / 1u

echo "cal_time_us = $&cal_time_us"
echo "trim_code = $&trim_code"
echo "first_code = $&first_code"
echo "done_delay_us = $&done_delay_us"
echo "idd_ua = $&idd_ua"
rusage time totaltime
.endc

.end
