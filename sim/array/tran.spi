* PAMSAC array bench, bit weights of one DAC side
* ==============================================================================
* tran.spi  Top-plate step of every bottom-plate net in turn
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param first = 20n
.param slot  = 10n
.param t0  = {first+0*slot}
.param t1  = {first+1*slot}
.param t2  = {first+2*slot}
.param t3  = {first+3*slot}
.param t4  = {first+4*slot}
.param t5  = {first+5*slot}
.param t6  = {first+6*slot}
.param t7  = {first+7*slot}
.param t8  = {first+8*slot}
.param t9  = {first+9*slot}
.param t10 = {first+10*slot}
.param t11 = {first+11*slot}
.param t12 = {first+12*slot}
.param t13 = {first+13*slot}
.param t14 = {first+14*slot}
.param t15 = {first+15*slot}
.param t16 = {first+16*slot}
.param t17 = {first+17*slot}
.param t18 = {first+18*slot}
.param stop  = {first+19*slot}

* ------------------------------------------------------------------------------
* Supplies and top-plate reset
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vvcm   cm     0      {vcm}
vreset resets 0      pwl(0 {vdd} 10n {vdd} {10n+tedge} 0)
rreset resets reset  {rclk}
xreset cm reset top 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bottom plates, each stepped from 0 to VREF in its own slot
* ------------------------------------------------------------------------------
vs_bh8   s_bh8   0 pwl(0 0 {t0} 0 {t0+tedge} {vref})
rs_bh8   s_bh8   d_bh8   {rref}
vs_bh7   s_bh7   0 pwl(0 0 {t1} 0 {t1+tedge} {vref})
rs_bh7   s_bh7   d_bh7   {rref}
vs_bh6   s_bh6   0 pwl(0 0 {t2} 0 {t2+tedge} {vref})
rs_bh6   s_bh6   d_bh6   {rref}
vs_bh5   s_bh5   0 pwl(0 0 {t3} 0 {t3+tedge} {vref})
rs_bh5   s_bh5   d_bh5   {rref}
vs_bh4   s_bh4   0 pwl(0 0 {t4} 0 {t4+tedge} {vref})
rs_bh4   s_bh4   d_bh4   {rref}
vs_bh3   s_bh3   0 pwl(0 0 {t5} 0 {t5+tedge} {vref})
rs_bh3   s_bh3   d_bh3   {rref}
vs_bh2   s_bh2   0 pwl(0 0 {t6} 0 {t6+tedge} {vref})
rs_bh2   s_bh2   d_bh2   {rref}
vs_bh1   s_bh1   0 pwl(0 0 {t7} 0 {t7+tedge} {vref})
rs_bh1   s_bh1   d_bh1   {rref}
vs_bh0   s_bh0   0 pwl(0 0 {t8} 0 {t8+tedge} {vref})
rs_bh0   s_bh0   d_bh0   {rref}
vs_bl8   s_bl8   0 pwl(0 0 {t9} 0 {t9+tedge} {vref})
rs_bl8   s_bl8   d_bl8   {rref}
vs_bl7   s_bl7   0 pwl(0 0 {t10} 0 {t10+tedge} {vref})
rs_bl7   s_bl7   d_bl7   {rref}
vs_bl6   s_bl6   0 pwl(0 0 {t11} 0 {t11+tedge} {vref})
rs_bl6   s_bl6   d_bl6   {rref}
vs_bl5   s_bl5   0 pwl(0 0 {t12} 0 {t12+tedge} {vref})
rs_bl5   s_bl5   d_bl5   {rref}
vs_bl4   s_bl4   0 pwl(0 0 {t13} 0 {t13+tedge} {vref})
rs_bl4   s_bl4   d_bl4   {rref}
vs_bl3   s_bl3   0 pwl(0 0 {t14} 0 {t14+tedge} {vref})
rs_bl3   s_bl3   d_bl3   {rref}
vs_bl2   s_bl2   0 pwl(0 0 {t15} 0 {t15+tedge} {vref})
rs_bl2   s_bl2   d_bl2   {rref}
vs_bl1   s_bl1   0 pwl(0 0 {t16} 0 {t16+tedge} {vref})
rs_bl1   s_bl1   d_bl1   {rref}
vs_bl0   s_bl0   0 pwl(0 0 {t17} 0 {t17+tedge} {vref})
rs_bl0   s_bl0   d_bl0   {rref}
vs_vref  s_vref  0 pwl(0 0 {t18} 0 {t18+tedge} {vref})
rs_vref  s_vref  d_vref  {rref}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdac   top d_bh8 d_bh7 d_bh6 d_bh5 d_bh4 d_bh3 d_bh2 d_bh1 d_bh0 d_bl8 d_bl7 d_bl6 d_bl5 d_bl4 d_bl3 d_bl2 d_bl1 d_bl0
+      d_vref 0 cap_dac

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
.tran 0.05n {stop} 0 0.5n
.save v(top)

.include tran.meas
.end
