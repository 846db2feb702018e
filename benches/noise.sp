* noise: input-referred noise from .noise, 0.25 pF range, 5 pF stray
* ============================================================================
* noise.sp   Output noise density in the integrate state
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/havcap_core.spice

.param cref_val = 4p
.param stray    = 5p

* supplies and reference
vavdd   avdd_src 0 {vdd}
ravdd   avdd_src avdd 0.5
vdvdd   dvdd 0 {vddd}
vvref   vref_src 0 dc 1.2 ac 1
rvref   vref_src vref 10

* integrate state, 0.25 pF range
* The comparators track vout (cs high), because their threshold nodes have
* no DC path with cs low.
vhigh   high 0 {vddd}
xbuf_rst   rst   0    dvdd 0 sg13g2_buf_1
xbuf_exa   exc_a 0    dvdd 0 sg13g2_buf_1
xbuf_exb   exc_b high dvdd 0 sg13g2_buf_1
xbuf_sel0  sel0  high dvdd 0 sg13g2_buf_1
xbuf_sel1  sel1  0    dvdd 0 sg13g2_buf_1
xbuf_sel2  sel2  0    dvdd 0 sg13g2_buf_1
xbuf_cs    cs    high dvdd 0 sg13g2_buf_1
xbuf_cth   cth   0    dvdd 0 sg13g2_buf_1
xbuf_cmp   cmp   0    dvdd 0 sg13g2_buf_1
xbuf_fast  fast  0    dvdd 0 sg13g2_buf_1
* The hold stays closed, which overstates vcm noise, as the held vcm is constant between samples.
xbuf_track track high dvdd 0 sg13g2_buf_1

xcore avdd 0 dvdd vref cx_drv cr_drv sum vout
+ rst exc_a exc_b sel0 sel1 sel2 cs cth cmp fast track hi lo havcap_core

* sensor, leads and load
rlead_cx  cx_drv cx_plate  30
rlead_cr  cr_drv cr_plate  30
rlead_sum sum    sum_plate 30
ccx       cx_plate sum_plate {cref_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}
cload     vout 0 5p

* The bench resistor gives the integrator a DC operating point. Its noise
* current, 4 fA/rtHz, is far below the amplifier's. The noiseless inductor
* beside it holds sum to vout where gmin stepping overpowers the resistor
* alone, and is open above 1 Hz.
rbench    vout sum 1g
lbench    vout sum 1e12

* unit capacitor
* One more bank, with the 0.25 pF capacitor selected, gives Cu at this corner
* from the AC current into its sum side.
xunit_bank unit_sum unit_out avdd 0 0 avdd 0 avdd avdd 0 cf_bank
vunit_sum  unit_sum 0 1.5
vunit_out  unit_out 0 dc 2.0 ac 0

* At -40 C the floating nodes (the reset-mode plate in the amplifier, the
* threshold plates) have no junction leakage left, so the operating point
* needs a 1e15 ohm shunt on every node (1.5 fA at 1.5 V).
.option rshunt=1e15

.control
op
let offset = v(vout) - v(xcore.vcm)
echo "op_vout_minus_vcm = $&offset" > noise_op.txt
alter @vunit_out[acmag] = 1
ac lin 1 100k 100k
let cu_f = mag(i(vunit_sum)) / (2 * pi * 100k)
echo "cu_farad = $&cu_f" > noise_unit.txt
alter @vunit_out[acmag] = 0
noise v(vout) vvref dec 50 1 1g
setplot noise1
set filetype=binary
write noise.raw onoise_spectrum
.endc
.end
