* loop: amplifier phase margin, reset loop and 4 pF range
* ============================================================================
* loop.sp   Loop gain broken at the amplifier output
* ============================================================================
* Each case is a whole loop of the core's blocks. The loop is cut between the
* amplifier output (amp) and everything it drives (load) with a series
* voltage source and a shunt current source, for Tian's double injection.

.subckt loop_case params: cx=4p stray=5p reset=1 s0=1 s2=0 rbench=1e15 lbench=1e12
vavdd  avdd 0 {vdd}
vvref  vref 0 1.2

* controls, held
vrst   rst_h   0 {reset*vdd}
vrstb  rst_hb  0 {(1-reset)*vdd}
vs0    s0_h    0 {s0*vdd}
vs0b   s0_hb   0 {(1-s0)*vdd}
vs1    s1_h    0 0
vs1b   s1_hb   0 {vdd}
vs2    s2_h    0 {s2*vdd}
vs2b   s2_hb   0 {(1-s2)*vdd}
vexa   exa_h   0 {reset*vdd}
vexab  exa_hb  0 {(1-reset)*vdd}
vexb   exb_h   0 {(1-reset)*vdd}
vexbb  exb_hb  0 {reset*vdd}

* core blocks
* The comparators track vout (cs high), because their threshold nodes have
* no DC path with cs low. Ct then loads vout as well, which costs margin.
xbias    ibn ibp avdd 0 bias
xota     vcm sum amp rst_h rst_hb ibn ibp avdd 0 ota
xrst     sum load vcm_div rst_h rst_hb avdd 0 tg_rst
xbank    sum load s0_h s0_hb s1_h s1_hb s2_h s2_hb avdd 0 cf_bank
xladder  vref t_hi t_lo vcm vcm_div 0 avdd avdd 0 ladder
xcmp_hi  load t_hi avdd 0 0 avdd 0 q_hi avdd 0 comparator
xcmp_lo  load t_lo avdd 0 0 avdd 0 q_lo avdd 0 comparator
xexc_xa  vref   cx_drv exa_h exa_hb avdd 0 tg_exc
xexc_ra  cr_drv 0      exa_h exa_hb avdd 0 tg_exc
xexc_xb  cx_drv 0      exb_h exb_hb avdd 0 tg_exc
xexc_rb  vref   cr_drv exb_h exb_hb avdd 0 tg_exc
xwire_sum   sum  0 cparasitic c=60f
xwire_vout  load 0 cparasitic c=80f

* loop break
vbreak load amp dc 0 ac 0
ibreak 0 load dc 0 ac 0

* sensor, leads, load and bench resistor
* The inductor holds sum to vout at DC, where gmin stepping can overpower the
* resistor alone, and is open above 1 Hz.
rlead_cx  cx_drv cx_plate  30
rlead_cr  cr_drv cr_plate  30
rlead_sum sum    sum_plate 30
ccx       cx_plate sum_plate {cx}
ccref     cr_plate sum_plate 4p
cstray    sum_plate 0 {stray}
cload     load 0 5p
rbench    load sum {rbench}
lbench    load sum {lbench}
.ends loop_case

xreset_cref    loop_case cx=4p stray=5p reset=1 s0=1 s2=0
xreset_cref3p  loop_case cx=7p stray=5p reset=1 s0=1 s2=0
xrange4        loop_case cx=4p stray=0  reset=0 s0=0 s2=1 rbench=1g

* At -40 C the floating nodes (the reset-mode plate in the amplifier, the
* threshold plates) have no junction leakage left, so the operating point
* needs a 1e15 ohm shunt on every node (1.5 fA at 1.5 V).
.option rshunt=1e15

.control
op
let offset = v(xrange4.load) - v(xrange4.vcm)
echo "op_vout_minus_vcm = $&offset" > loop_op.txt

* voltage injection
alter @v.xreset_cref.vbreak[acmag]   = 1
alter @v.xreset_cref3p.vbreak[acmag] = 1
alter @v.xrange4.vbreak[acmag]       = 1
ac dec 40 100 1g
let tv1 = -v(xreset_cref.amp) / v(xreset_cref.load)
let tv2 = -v(xreset_cref3p.amp) / v(xreset_cref3p.load)
let tv3 = -v(xrange4.amp) / v(xrange4.load)

* current injection
alter @v.xreset_cref.vbreak[acmag]   = 0
alter @v.xreset_cref3p.vbreak[acmag] = 0
alter @v.xrange4.vbreak[acmag]       = 0
alter @i.xreset_cref.ibreak[acmag]   = 1
alter @i.xreset_cref3p.ibreak[acmag] = 1
alter @i.xrange4.ibreak[acmag]       = 1
ac dec 40 100 1g
let ix1 = i(v.xreset_cref.vbreak)
let ix2 = i(v.xreset_cref3p.vbreak)
let ix3 = i(v.xrange4.vbreak)

* injection results, combined in the post-processing
let tv1_re = real(ac1.tv1)
let tv1_im = imag(ac1.tv1)
let tv2_re = real(ac1.tv2)
let tv2_im = imag(ac1.tv2)
let tv3_re = real(ac1.tv3)
let tv3_im = imag(ac1.tv3)
let ix1_re = real(ix1)
let ix1_im = imag(ix1)
let ix2_re = real(ix2)
let ix2_im = imag(ix2)
let ix3_re = real(ix3)
let ix3_im = imag(ix3)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_ac.txt tv1_re tv1_im ix1_re ix1_im tv2_re tv2_im ix2_re ix2_im tv3_re tv3_im ix3_re ix3_im
.endc
.end
