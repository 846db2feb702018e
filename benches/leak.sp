* leak: zero-input droop from 4 to 40 us after the step, 1 pF range
* ============================================================================
* leak.sp   Summing-node leakage with a tenfold slower clock
* ============================================================================
.include $ROOT/benches/havcap_rig.inc

* Slots of 3.125 us give 50 us of integration from slot 13. The first
* conversion after reset is read.
.param tclk      = 3.125u
.param t_release = {4*tclk + 100n}
.param cref_val  = 4p
.param cx_val    = {cref_val}
.param stray     = 5p
.param tstop     = {(6 + 13)*tclk + 45u}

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

.csparam tstop    = {tstop}
.csparam cx_val   = {cx_val}
.csparam cref_val = {cref_val}
.csparam stray    = {stray}
.option method=gear reltol=1e-3
.control
let cx_farad    = cx_val
let cref_farad  = cref_val
let stray_farad = stray
print cx_farad cref_farad stray_farad > leak_values.txt
set filetype=binary
save v(vout) v(cx_plate)
tran 20n $&tstop uic
write leak.raw v(vout) v(cx_plate)
.endc
.end
