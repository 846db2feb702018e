* power: average supply power over two steady conversions at mid-scale
* ============================================================================
* power.sp   Supply power at mid-scale, 1 pF range
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_release = {24*tclk + 100n}
.param t_slot0   = {26*tclk}
.param cref_val  = 4p
.param cx_val    = {cref_val + 0.5 * 1p / 1.2}
.param stray     = 5p
.param t_from    = {t_slot0 + tconv}
.param t_to      = {t_slot0 + 3*tconv}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 {vddd}
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
ccx       cx_plate sum_plate {cx_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}

.csparam t_from = {t_from}
.csparam t_to = {t_to}
.option method=gear reltol=1e-3
.control
save v(xsources.avdd_src) v(xsources.dvdd_src) v(xsources.vref_src)
+ i(v.xsources.vavdd) i(v.xsources.vdvdd) i(v.xsources.vvref)
tran 20n $&t_to uic
let p_avdd = -v(xsources.avdd_src) * i(v.xsources.vavdd)
let p_dvdd = -v(xsources.dvdd_src) * i(v.xsources.vdvdd)
let p_vref = -v(xsources.vref_src) * i(v.xsources.vvref)
meas tran avdd_w avg p_avdd from=$&t_from to=$&t_to
meas tran dvdd_w avg p_dvdd from=$&t_from to=$&t_to
meas tran vref_w avg p_vref from=$&t_from to=$&t_to
let avdd_mw = avdd_w * 1e3
let dvdd_mw = dvdd_w * 1e3
let vref_uw = vref_w * 1e6
let total_mw = avdd_mw + dvdd_mw
echo "avdd_mw = $&avdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "vref_uw = $&vref_uw"
echo "total_mw = $&total_mw"
.endc
.end
