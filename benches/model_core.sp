* model_core: mid-scale reading on the 1 pF range, then 90% of full scale on the 0.25 pF range
* ============================================================================
* model_core.sp   Transistor readings for the readout model's comparison
* ============================================================================
* Run by the model bench, which puts the corner's header and block netlists
* after the title line and resolves $ROOT as signoff does for plain decks.
.include $ROOT/benches/havcap_rig.inc
.include $ROOT/benches/sensor.inc

.param tclk       = 312.5n
.param tconv      = {32*tclk}
.param t_release  = {24*tclk + 100n}
.param t_slot0    = {t_release - 100n + 2*tclk}
.param t_first    = {t_slot0 + tclk + 50n}
.param tedge      = 20n

* The first conversion after power-up or after the range and Cx change reads
* up to 0.08 mV away from the ones after it, so the second of each is read.
.param read_mid   = 1
.param read_fine  = 3
.param cref_val   = 4p
.param delta_mid  = {0.5 * 1p / 1.2}
.param delta_fine = {0.9 * 0.25p / 1.2}
.param stray      = 5p
.param t_to_fine  = {t_slot0 + read_mid*tconv + 16*tclk}
.param tstop      = {t_slot0 + read_fine*tconv + 27*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}

* fixed range
* 1 pF up to conversion read_mid, then 0.25 pF from the next slot 0
vfix    fix 0 {vddd}
vfix0   fix_range0 0 pwl(0 {vddd} {t_to_fine} {vddd} {t_to_fine + 2n} 0)
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Cx steps in slot 1 of conversion read_mid + 1, while the reset switch is
* closed.
.func steps(k) {k <= read_mid ? delta_mid * 1e15 : delta_fine * 1e15}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step=1f stray={stray}

.csparam tstop      = {tstop}
.csparam read_mid   = {read_mid}
.csparam read_fine  = {read_fine}
.csparam cref_val   = {cref_val}
.csparam delta_mid  = {delta_mid}
.csparam delta_fine = {delta_fine}
.csparam stray      = {stray}
.option method=gear reltol=1e-3
.control
let read_mid_conversion  = read_mid
let read_fine_conversion = read_fine
let cref_farad           = cref_val
let delta_mid_farad      = delta_mid
let delta_fine_farad     = delta_fine
let stray_farad          = stray
print read_mid_conversion read_fine_conversion cref_farad delta_mid_farad delta_fine_farad stray_farad > model_core_values.txt
set filetype=binary
save v(vout) v(vref) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
tran 20n $&tstop uic
write model_core.raw v(vout) v(vref) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
.endc
.end
