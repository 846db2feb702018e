* settle: settling to 0.1% of full scale, 0.25 pF range, 5 pF stray
* ============================================================================
* settle.sp   Integration step response on the 0.25 pF range
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

* The clock runs four times slower, so integration lasts 16.25 us.
.param tclk      = 1.25u
.param t_release = {6*tclk + 100n}
.param cref_val  = 4p
.param cx_val    = {cref_val + 0.9 * 0.25p / 1.2}
.param stray     = 5p
.param tstop     = {(8 + 28)*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
ccx       cx_plate sum_plate {cx_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}

.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(cx_plate)
tran 5n $&tstop uic
write settle.raw v(vout) v(cx_plate)
.endc
.end
