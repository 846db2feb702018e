* model_core: reading at 90% of full scale, 0.25 pF range, 5 pF stray
* ============================================================================
* model_core.sp   Transistor reading for the readout model's comparison
* ============================================================================
* Run by the model bench, which puts the corner's header and block netlists
* after the title line and resolves $ROOT as signoff does for plain decks.
.include $ROOT/benches/havcap_rig.inc

.param tclk      = 312.5n
.param t_release = {64*tclk + 100n}
.param t_slot0   = {t_release - 100n + 2*tclk}

* The first conversion after power-up reads up to 0.08 mV below the fourth,
* and the second within 0.001 mV of it, so the second is read.
.param read      = 1
.param cref_val  = 4p
.param cx_delta  = {0.9 * 0.25p / 1.2}
.param stray     = 5p
.param tstop     = {t_slot0 + read*32*tclk + 27*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
ccx       cx_plate sum_plate {cref_val + cx_delta}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}

.csparam tstop    = {tstop}
.csparam read     = {read}
.csparam cref_val = {cref_val}
.csparam cx_delta = {cx_delta}
.csparam stray    = {stray}
.option method=gear reltol=1e-3
.control
let read_conversion = read
let cref_farad      = cref_val
let delta_farad     = cx_delta
let stray_farad     = stray
print read_conversion cref_farad delta_farad stray_farad > model_core_values.txt
set filetype=binary
save v(vout) v(vref) v(smpr) v(smps) v(range0) v(range1)
tran 5n $&tstop uic
write model_core.raw v(vout) v(vref) v(smpr) v(smps) v(range0) v(range1)
.endc
.end
