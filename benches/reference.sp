* reference: readings at the sign-off solver setting against reltol 1e-4
* ============================================================================
* reference.sp   Solver reference over twelve autoranged conversions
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
.param cx_step   = 30f
.param stray     = 5p
.param tstop     = {t_slot0 + 12*tconv + 27*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 0
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Cx - Cref of 0, 90, 210, 840 and 90 fF takes the range from 4 pF down to
* 0.25 pF, up through every range and down again, with every reading
* inside 115% of full scale.
.func steps(k) {k < 2 ? 0 : k < 3 ? 3 : k < 5 ? 7 : k < 8 ? 28 : 3}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step={cx_step} stray={stray}

* The same transient runs twice from power-up, at the rig's setting and at
* reltol 1e-4. The logic model is reset by the rst_n edge of each run.
.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
tran 5n $&tstop uic
write reference_coarse.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
option reltol=1e-4
tran 5n $&tstop uic
write reference_fine.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
.endc
.end
