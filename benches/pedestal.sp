* pedestal: reset level after the reset switch opens, ten conversions, fixed range
* ============================================================================
* pedestal.sp   Reset pedestal and zero-input readings at the 3.2 MHz clock
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk        = 312.5n
.param t_release   = {64*tclk + 100n}
.param fixed_range = 0
.param cref_val    = 4p
.param stray       = 5p
.param tstop       = {66*tclk + 10*32*tclk + 27*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 {fixed_range == 1 ? vddd : 0}
vfix1   fix_range1 0 {fixed_range == 2 ? vddd : 0}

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
save v(vout) v(smpr) v(smps) v(range0) v(range1) v(xrig.rst)
tran 5n $&tstop uic
write pedestal.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(xrig.rst)
.endc
.end
