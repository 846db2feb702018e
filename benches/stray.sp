* stray: reading change for 0 and 5 pF of stray, 1 pF range
* ============================================================================
* stray.sp   Stray capacitance on the summing node, 1 pF range
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param t_release = {24*tclk + 100n}
.param cref_val  = 4p
.param cx_val    = {cref_val + 0.9 * 1p / 1.2}
.param stray     = 0
.param tstop     = {26*tclk + 25*tclk + 100n}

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

.csparam tstop = {tstop}
* At reltol 1e-3 the 0 pF run at tt stopped with a collapsed time step at
* 1.6 us while avdd rose, so the bench runs at the reference accuracy.
.option method=gear reltol=1e-4
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1)
tran 20n $&tstop uic
write stray_0p.raw v(vout) v(smpr) v(smps) v(range0) v(range1)
alterparam stray = 5p
reset
tran 20n $&tstop uic
write stray_5p.raw v(vout) v(smpr) v(smps) v(range0) v(range1)
.endc
.end
