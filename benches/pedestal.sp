* pedestal: reset level after the reset switch opens, seven conversions over the three ranges
* ============================================================================
* pedestal.sp   Reset pedestal and zero-input readings at the 3.2 MHz clock
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_release = {24*tclk + 100n}
.param t_slot0   = {26*tclk}
.param cref_val  = 4p
.param stray     = 5p
.param t_to_1p   = {t_slot0 + 2*tconv + 16*tclk}
.param t_to_4p   = {t_slot0 + 4*tconv + 16*tclk}
.param tstop     = {t_slot0 + 6*tconv + 25*tclk + 100n}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}

* fixed range
* Conversions 0 to 2 run on 0.25 pF, 3 and 4 on 1 pF and 5 and 6 on 4 pF. The
* code changes in mid-conversion, and the range follows at the next slot 0.
vfix    fix 0 {vddd}
vfix0   fix_range0 0 pwl(0 0 {t_to_1p} 0 {t_to_1p + 2n} {vddd} {t_to_4p} {vddd} {t_to_4p + 2n} 0)
vfix1   fix_range1 0 pwl(0 0 {t_to_4p} 0 {t_to_4p + 2n} {vddd})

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
tran 20n $&tstop uic
write pedestal.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(xrig.rst)
.endc
.end
