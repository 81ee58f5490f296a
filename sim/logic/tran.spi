sar_ctrl gate netlist through reset, calibration and one conversion
* ==============================================================================
* tran.spi  Controller gate netlist in reset, calibration and conversion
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
.endc

.include tran.meas
.end
