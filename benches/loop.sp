* loop: amplifier phase margin, reset loop and 4 pF range
* ============================================================================
* loop.sp   Loop gain broken at the amplifier output
* ============================================================================
* Each case is a whole loop of the core's blocks. The loop is cut between the
* amplifier output (amp) and everything it drives (load) with a series
* voltage source and a shunt current source, for Tian's double injection.

.subckt loop_case params: cx=4p stray=5p reset=1 s0=1 s2=0 rbench=1e15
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
rlead_cx  cx_drv cx_plate  30
rlead_cr  cr_drv cr_plate  30
rlead_sum sum    sum_plate 30
ccx       cx_plate sum_plate {cx}
ccref     cr_plate sum_plate 4p
cstray    sum_plate 0 {stray}
cload     load 0 5p
rbench    load sum {rbench}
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
let ti1 = -ix1 / (1 - ix1)
let ti2 = -ix2 / (1 - ix2)
let ti3 = -ix3 / (1 - ix3)
let t1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3 * ti3 - 1) / (ac1.tv3 + ti3 + 2)

* margins
let mag1 = mag(t1)
let mag2 = mag(t2)
let mag3 = mag(t3)
let phase1 = cph(t1) * 180 / pi
let phase2 = cph(t2) * 180 / pi
let phase3 = cph(t3) * 180 / pi
meas ac f1 when mag1=1 fall=last
meas ac f2 when mag2=1 fall=last
meas ac f3 when mag3=1 fall=last
meas ac p1 find phase1 at=f1
meas ac p2 find phase2 at=f2
meas ac p3 find phase3 at=f3
meas ac dc1 find mag1 at=1k
meas ac dc3 find mag3 at=1k
let pm1 = 180 + p1
let pm2 = 180 + p2
let pm3 = 180 + p3
let f1_mhz = f1 / 1e6
let f2_mhz = f2 / 1e6
let f3_mhz = f3 / 1e6
echo "pm_reset_cref_deg = $&pm1" > loop_margins.txt
echo "pm_reset_cref3p_deg = $&pm2" >> loop_margins.txt
echo "pm_range4_deg = $&pm3" >> loop_margins.txt
echo "crossover_reset_cref_mhz = $&f1_mhz" >> loop_margins.txt
echo "crossover_reset_cref3p_mhz = $&f2_mhz" >> loop_margins.txt
echo "crossover_range4_mhz = $&f3_mhz" >> loop_margins.txt
.endc
.end
