* coupling: capacitance from vout to sum outside the selected feedback units
* ============================================================================
* coupling.sp   Reset switch and feedback bank, open and deselected
* ============================================================================
.param vcm_val = {0.45*vdd}
.param f_test  = 1meg
.param rdrv    = 2k

vavdd   avdd 0 {vdd}

* integrator nodes
* The amplifier holds sum at vcm, so its source carries the coupled current.
vsum    sum  0 dc {vcm_val} ac 0
vout    vout 0 dc {vcm_val + 0.5} ac 1
rdt     avdd vcm_div 44k
rdb     vcm_div 0    36k

* controls through the shifters' output stages: reset open, every group off
vlow    low_src  0 0
vhigh   high_src 0 {vdd}
rrst    low_src  rst_h  {rdrv}
rrstb   high_src rst_hb {rdrv}
rs0     low_src  s0_h   {rdrv}
rs0b    high_src s0_hb  {rdrv}
rs1     low_src  s1_h   {rdrv}
rs1b    high_src s1_hb  {rdrv}
rs2     low_src  s2_h   {rdrv}
rs2b    high_src s2_hb  {rdrv}

xrst    sum vout vcm_div rst_h rst_hb avdd 0 tg_rst
xbank   sum vout s0_h s0_hb s1_h s1_hb s2_h s2_hb avdd 0 cf_bank

.csparam f_test = {f_test}
.control
ac lin 1 $&f_test $&f_test
let coupling_ff = 1e15 * imag(i(vsum) / v(vout)) / (2 * pi * f_test)
echo "coupling_ff = $&coupling_ff"
.endc
.end
