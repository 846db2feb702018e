* inl: end-point INL over nine Cx steps, 1 pF range
* ============================================================================
* inl.sp   Nine Cx steps across full scale, 1 pF range
* ============================================================================
.include $ROOT/benches/havcap_rig.inc
.include $ROOT/benches/sensor.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_release = {24*tclk + 100n}
.param t_slot0   = {26*tclk}
.param t_first   = {t_slot0 + tclk + 50n}
.param tedge     = 20n
.param cref_val  = 4p
.param cx_step   = {1p / 1.2 / 8}
.param stray     = 5p
.param tstop     = {t_slot0 + 8*tconv + 25*tclk + 100n}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 {vddd}
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Conversions 0 to 8 step Cx from Cref to Cref + 0.833 pF in eight equal
* steps, each taken while reset is closed.
.func steps(k) {k < 0 ? 0 : k <= 8 ? k : 8}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step={cx_step} stray={stray}

.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
tran 20n $&tstop uic
write inl.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
.endc
.end
