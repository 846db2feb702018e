* model_reset: charge into sum as the reset switch opens, integrate state
* ============================================================================
* model_reset.sp   Reset switch opening with sum held at vcm
* ============================================================================
* Run by the model bench, which puts the corner's header, temperature and
* block netlists after the title line.
.param vcm    = {0.45*vdd}
.param tclk   = 312.5n
.param t_open = 200n
.param tstop  = {t_open + 23*tclk}

vavdd   avdd 0 {vdd}

* reset control
* rst_h falls as the shifter's output stage (about 2 kohm) pulls it down, and
* rst_driver turns the dummies on once the switches are off.
vrst    rst_drv 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 2n} 0)
rrst    rst_drv rst_h 2k
xdriver rst_h en enb avdd 0 rst_driver
cwire_en  en  0 40f
cwire_enb enb 0 40f

* The amplifier's reset-mode switch shares the gates, so it loads the driver
* as in the core. It runs as a follower of its own and does not touch sum.
xbias   ibn ibp avdd 0 bias
xamp    vcm_amp amp_out amp_out en enb ibn ibp avdd 0 ota
vamp    vcm_amp 0 {vcm}
camp    amp_out 0 5p

* integrator nodes held as the amplifier holds them
vsum    sum 0 {vcm}
vout    out 0 {vcm}
rdt     avdd vcm_div 44k
rdb     vcm_div 0 36k
xdut    sum out vcm_div en enb avdd 0 tg_rst

* Trapezoidal integration left a current of several uA in vsum, decaying over
* microseconds after the edge, so the deck integrates with gear as the core
* benches do.
.option rshunt=1e15 method=gear
.csparam tstop = {tstop}
.csparam t_open = {t_open}
.control
tran 0.5n $&tstop 0 5n
let sum_current = i(vsum)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_reset.txt sum_current v(en)
let opening = t_open
print opening > model_reset_values.txt
.endc
.end
