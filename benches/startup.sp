* startup: bias start-up after a 10 us supply ramp, first reading, vref current
* ============================================================================
* startup.sp   Power-up from avdd at zero
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_ramp    = 10u
.param t_dvdd    = 25u
.param t_release = {96*tclk + 100n}
.param cref_val  = 4p
.param cx_val    = {cref_val + 0.5 * 1p / 1.2}
.param stray     = 5p
.param tstop     = {t_release + 2*tclk + tconv + 25*tclk + 100n}
.param t_first   = 6u
.param t_settled = 4u

* supplies: avdd ramps first, dvdd stays absent until t_dvdd
vavdd   avdd_src 0 pwl(0 0 {t_ramp} {vdd})
ravdd   avdd_src avdd 0.5
cavdd   avdd 0 1n
vdvdd   dvdd_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd+0.2u} {vddd})
rdvdd   dvdd_src dvdd 0.5
cdvdd   dvdd 0 1n
vvref   vref_src 0 pwl(0 0 1u 1.2)
rvref   vref_src vref 10
cvref   vref 0 100p
bclk    clk_src 0 v = {vddd} * 0.5 * (1 + sin(6.283185307 * time / tclk))
rclk    clk_src clk 50
cclk    clk 0 2p
vrst_n  rst_n 0 pwl(0 {vddd} 2n {vddd} 4n 0 {t_release} 0 {t_release+2n} {vddd})
vfix    fix 0 {vddd}
vfix0   fix_range0 0 {vddd}
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
ccx       cx_plate sum_plate {cx_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}

* bias currents
* A second bias block and amplifier on the same avdd, with a probe in each
* bias line, since the core's own bias lines have no probe.
xbias_probe  ibn_bias ibp_bias avdd 0 bias
vprobe_ibn   ibn_bias ibn_ota 0
vprobe_ibp   ibp_bias ibp_ota 0
xota_probe   vcm_probe out_probe out_probe 0 avdd ibn_ota ibp_ota avdd 0 ota
xladder_probe vref t_hi_probe t_lo_probe vcm_probe vcm_div_probe 0 avdd avdd 0 ladder
cout_probe   out_probe 0 5p

* unit capacitor
xunit_bank unit_sum unit_out avdd 0 0 avdd 0 avdd avdd 0 cf_bank
vunit_sum  unit_sum 0 1.5
vunit_out  unit_out 0 pwl(0 1.5 12u 1.5 13u 2.5)

.csparam tstop = {tstop}
.csparam t_dvdd = {t_dvdd}
.csparam t_release = {t_release}
.csparam t_first = {t_first}
.csparam t_settled = {t_settled}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1) i(vprobe_ibn) i(vprobe_ibp)
+ i(vvref) i(vunit_sum) v(xrig.xcore.exa_h) v(xrig.xcore.exb_h)
tran 20n $&tstop uic

* excitation drives while dvdd is absent
* The vref peak is taken once cvref has charged.
meas tran exa_peak max v(xrig.xcore.exa_h) from=0 to=$&t_dvdd
meas tran exb_peak max v(xrig.xcore.exb_h) from=0 to=$&t_dvdd
meas tran vref_peak_a min i(vvref) from=2u to=$&t_dvdd
let drive_peak = max(exa_peak, exb_peak)
let vref_peak_ua = -vref_peak_a * 1e6
meas tran unit_charge integ i(vunit_sum) from=11u to=15u
meas tran vref_a avg i(vvref) from=20u to=$&t_dvdd
let cu = abs(unit_charge)
let vref_ua = -vref_a * 1e6
echo "cu_farad = $&cu" > startup_values.txt
echo "release_s = $&t_release" >> startup_values.txt
echo "vref_ua_no_dvdd = $&vref_ua" >> startup_values.txt
echo "exc_drive_peak_v = $&drive_peak" >> startup_values.txt
echo "vref_peak_ua_no_dvdd = $&vref_peak_ua" >> startup_values.txt
write startup.raw v(vout) v(smpr) v(smps) v(range0) v(range1) i(vprobe_ibn) i(vprobe_ibp)

* vref first
* A second power-up with avdd and dvdd held at zero. The reference current
* includes the probe ladder's, since it sits on the same vref.
alter @vavdd[pwl] = [ 0 0 10u 0 ]
alter @vdvdd[pwl] = [ 0 0 40u 0 ]
alter @vunit_sum[dc] = 0
alter @vunit_out[pwl] = [ 0 0 13u 0 ]
tran 20n $&t_first uic
meas tran vref_first_a avg i(vvref) from=$&t_settled to=$&t_first
let vref_first_ua = -vref_first_a * 1e6
echo "vref_first_ua = $&vref_first_ua" >> startup_values.txt
.endc
.end
