* offset: zero-input reading of the first conversion, 1 pF range
* ============================================================================
* offset.sp   Zero-input error before trim, 1 pF range
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param t_release = {24*tclk + 100n}
.param cref_val  = 4p
.param stray     = 5p
.param tstop     = {26*tclk + 25*tclk + 100n}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 {vddd}
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
ccx       cx_plate sum_plate {cref_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}

.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1)
tran 20n $&tstop uic
write offset.raw v(vout) v(smpr) v(smps) v(range0) v(range1)
.endc
.end
