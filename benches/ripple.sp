* ripple: avdd to vout in the integrate state, 0.25 pF range, hold open
* ============================================================================
* ripple.sp   Supply ripple transfer with the vcm hold open
* ============================================================================
* The core's blocks are placed one by one, as in the loop bench. Every
* control that is high in the integrate state is avdd itself, because the
* shifters' outputs follow avdd and the gates of on switches couple it in.

.param cref_val = 4p
.param stray    = 5p

* supplies and reference
vavdd   avdd 0 dc {vdd} ac 1
vvref   vref_src 0 1.2
rvref   vref_src vref 10

* core blocks, integrate state, 0.25 pF range
* The comparators track vout (cs high), because their threshold nodes have
* no DC path with cs low.
xbias    ibn ibp avdd 0 bias
xota     vcm_hold sum vout 0 avdd ibn ibp avdd 0 ota
xrst     sum vout vcm_div 0 avdd avdd 0 tg_rst
xbank    sum vout avdd 0 0 avdd 0 avdd avdd 0 cf_bank
xladder  vref t_hi t_lo vcm vcm_div 0 avdd avdd 0 ladder
xhold    vcm vcm_hold 0 avdd avdd 0 vcm_hold
xcmp_hi  vout t_hi avdd 0 0 avdd 0 q_hi avdd 0 comparator
xcmp_lo  vout t_lo avdd 0 0 avdd 0 q_lo avdd 0 comparator
xexc_xa  vref   cx_drv 0    avdd avdd 0 tg_exc
xexc_ra  cr_drv 0      0    avdd avdd 0 tg_exc
xexc_xb  cx_drv 0      avdd 0    avdd 0 tg_exc
xexc_rb  vref   cr_drv avdd 0    avdd 0 tg_exc

* estimated wire loads
xwire_sum   sum      0 cparasitic c=60f
xwire_vout  vout     0 cparasitic c=80f
xwire_vcm   vcm      0 cparasitic c=40f
xwire_hold  vcm_hold 0 cparasitic c=20f

* sensor, leads and load
rlead_cx  cx_drv cx_plate  30
rlead_cr  cr_drv cr_plate  30
rlead_sum sum    sum_plate 30
ccx       cx_plate sum_plate {cref_val}
ccref     cr_plate sum_plate {cref_val}
cstray    sum_plate 0 {stray}
cload     vout 0 5p

* operating point
* The inductors hold the open hold and the integrator at their reset levels
* at DC and are open above 1 Hz. The 1 Gohm resistor is the noise bench's.
lhold     vcm vcm_hold 1e12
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
let offset = v(vout) - v(vcm)
echo "op_vout_minus_vcm = $&offset" > ripple_op.txt

* unit capacitor, avdd quiet
alter @vavdd[acmag] = 0
alter @vunit_out[acmag] = 1
ac lin 1 100k 100k
let cu_f = mag(i(vunit_sum)) / (2 * pi * 100k)
echo "cu_farad = $&cu_f" > ripple_unit.txt

* avdd to vout
alter @vunit_out[acmag] = 0
alter @vavdd[acmag] = 1
ac dec 100 1k 1meg
let gain = v(vout) / v(avdd)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple_ac.txt gain_re gain_im
.endc
.end
