* calswitch  top plates held at VREF through the cal switches
* ==============================================================================
* tran.spi  Differential kick on the top plates and its residual
* ==============================================================================

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* The kick comes at a rising clock edge, as a trim word move does, and the
* comparator decides at the next falling edge, half a clock period later.
.param tkick    = 20n
.param tdecide  = {tkick+0.5/fclk}
.param tstop    = {tdecide+5n}
.param ccouple  = 4.8f

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vss   vss    0      0
vvref refsrc 0      {vref}
rref  refsrc vref   {rref}

* ------------------------------------------------------------------------------
* Enable through a kit buffer, held on
* ------------------------------------------------------------------------------
vcen  censrc 0      {vdd}
rcen  censrc cena   {rclk}
xcen  cena   vss vss vdd vdd cen  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test on one DAC side each
* ------------------------------------------------------------------------------
xcalp topp   vref   cen  vdd vss  cal_switch
xcaln topn   vref   cen  vdd vss  cal_switch

* 1024 half units of 1 x 1 um with their bottom plates at ground
xdacp topp   vss    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1024
xdacn topn   vss    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1024

* ------------------------------------------------------------------------------
* Kick from two opposite lines beside the inputs
* ------------------------------------------------------------------------------
* The coupling is that of a trim bit-0 line to an input in the drawn
* comparator. Both lines move at tkick, one up and one down.
vkup  kupsrc 0      pwl(0 0 {tkick} 0 {tkick+tedge} {vdd})
vkdn  kdnsrc 0      pwl(0 {vdd} {tkick} {vdd} {tkick+tedge} 0)
rkup  kupsrc kupa   {rclk}
rkdn  kdnsrc kdna   {rclk}
xkup  kupa   vss vss vdd vdd kup  sky130_fd_sc_hd__buf_2
xkdn  kdna   vss vss vdd vdd kdn  sky130_fd_sc_hd__buf_2
ckp   kup    topp   {ccouple}
ckn   kdn    topn   {ccouple}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The residual is a few microvolts on 0.9 V, far below what the default
* tolerances resolve, so both are tightened and the step capped.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 method=gear
.tran 10p {tstop} 0 50p
.save v(topp) v(topn) v(kup) v(vdd)

.csparam tkick   = {tkick}
.csparam tdecide = {tdecide}

.include tran.meas
.end
