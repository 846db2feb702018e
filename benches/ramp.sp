* ramp: Cx ramp at 100 kHz on transistors, wrong conversions
* ============================================================================
* ramp.sp   Cx ramp through all three ranges
* ============================================================================
.include $ROOT/benches/havcap_rig.inc
.include $ROOT/benches/sensor.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_release = {64*tclk + 100n}
.param t_slot0   = {66*tclk}
.param t_first   = {t_slot0 + tclk + 50n}
.param tedge     = 20n
.param cref_val  = 4p
.param cx_step   = 30f
.param stray     = 5p
.param tstop     = {t_slot0 + 203*tconv + 12*tclk}

* supplies, clock and reset
xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 0
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Cx steps by 30 fF in slot 1 of each conversion, while the reset switch is
* closed.
.func steps(k) {k < 3 ? 0 : k <= 102 ? k - 2 : k <= 202 ? 202 - k : 0}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step={cx_step} stray={stray}

* unit capacitor
* One more bank, with the 0.25 pF capacitor selected, gives Cu at this corner.
xunit_bank unit_sum unit_out avdd 0 0 avdd 0 avdd avdd 0 cf_bank
vunit_sum  unit_sum 0 pwl(0 0 5u 1.5)
vunit_out  unit_out 0 pwl(0 0 5u 1.5 8u 1.5 9u 2.5)

.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value) i(vunit_sum)
tran 50n $&tstop uic
meas tran unit_charge integ i(vunit_sum) from=7.5u to=11u
let cu = abs(unit_charge) / 1.0
echo "cu_ff = $&cu"
let cu_f = cu
write ramp.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
echo "cu_farad = $&cu_f" > ramp_unit.txt
.endc
.end
