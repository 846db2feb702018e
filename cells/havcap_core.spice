* ============================================================================
* havcap_core.spice   Havcap readout top level
* ============================================================================
.subckt havcap_core avdd avss dvdd vref cx_drv cr_drv sum vout
+ rst exc_a exc_b sel0 sel1 sel2 cs cth cmp fast track hi lo

* logic controls to 3.3 V
xup_rst   rst   rst_h   rst_hb   dvdd avdd avss level_up
xup_exa   exc_a exa_h   exa_hb   dvdd avdd avss level_up
xup_exb   exc_b exb_h   exb_hb   dvdd avdd avss level_up
xup_sel0  sel0  s0_h    s0_hb    dvdd avdd avss level_up
xup_sel1  sel1  s1_h    s1_hb    dvdd avdd avss level_up
xup_sel2  sel2  s2_h    s2_hb    dvdd avdd avss level_up
xup_cs    cs    cs_h    cs_hb    dvdd avdd avss level_up
xup_cth   cth   cth_h   cth_hb   dvdd avdd avss level_up
xup_cmp   cmp   cmp_h   cmp_hb   dvdd avdd avss level_up
xup_fast  fast  fast_h  fast_hb  dvdd avdd avss level_up
xup_track track track_h track_hb dvdd avdd avss level_up

* excitation
xexc_xa  vref   cx_drv exa_h exa_hb avdd avss tg_exc
xexc_ra  cr_drv avss   exa_h exa_hb avdd avss tg_exc
xexc_xb  cx_drv avss   exb_h exb_hb avdd avss tg_exc
xexc_rb  vref   cr_drv exb_h exb_hb avdd avss tg_exc

* integrator
xbias    ibn ibp avdd avss bias
* The reset switch and the amplifier's reset mode take their gates from one
* driver, so every dummy turns on after its switch has turned off.
xrdrv    rst_h rst_en rst_enb avdd avss rst_driver
xota     vcm_hold sum vout rst_en rst_enb ibn ibp avdd avss ota
xrst     sum vout vcm_div rst_en rst_enb avdd avss tg_rst
xbank    sum vout s0_h s0_hb s1_h s1_hb s2_h s2_hb avdd avss cf_bank

* references
* The amplifier's + input sees vcm only while the integrator is in reset, so
* supply ripple on vcm cannot reach the reading between the two samples. The
* hold's dummy matches the avdd coupling that the reset switch's dummy puts
* on sum, so the ripple left on avdd reaches both inputs alike.
xladder  vref t_hi t_lo vcm vcm_div fast_h fast_hb avdd avss ladder
xhold    vcm vcm_hold track_h track_hb avdd avss vcm_hold

* range comparators
xcmp_hi  vout t_hi cs_h cs_hb cth_h cth_hb cmp_h q_hi avdd avss comparator
xcmp_lo  vout t_lo cs_h cs_hb cth_h cth_hb cmp_h q_lo avdd avss comparator
xdn_hi   q_hi hi dvdd avss level_dn
xdn_lo   q_lo lo dvdd avss level_dn

* estimated wire loads
* sum runs from its pad past the amplifier, reset switch and bank (about 300 um).
* Each 3.3 V control runs from its shifter across the macro to its switches.
xwire_sum     sum     avss cparasitic c=60f
xwire_vout    vout    avss cparasitic c=80f
xwire_vcm     vcm     avss cparasitic c=40f
xwire_hold    vcm_hold avss cparasitic c=20f
xwire_thi     t_hi    avss cparasitic c=30f
xwire_tlo     t_lo    avss cparasitic c=30f
xwire_rst_en  rst_en  avss cparasitic c=40f
xwire_rst_enb rst_enb avss cparasitic c=40f
xwire_exa_h   exa_h   avss cparasitic c=30f
xwire_exa_hb  exa_hb  avss cparasitic c=30f
xwire_exb_h   exb_h   avss cparasitic c=30f
xwire_exb_hb  exb_hb  avss cparasitic c=30f
xwire_s0_h    s0_h    avss cparasitic c=30f
xwire_s0_hb   s0_hb   avss cparasitic c=30f
xwire_s1_h    s1_h    avss cparasitic c=30f
xwire_s1_hb   s1_hb   avss cparasitic c=30f
xwire_s2_h    s2_h    avss cparasitic c=30f
xwire_s2_hb   s2_hb   avss cparasitic c=30f
xwire_cs_h    cs_h    avss cparasitic c=30f
xwire_cs_hb   cs_hb   avss cparasitic c=30f
xwire_cth_h   cth_h   avss cparasitic c=30f
xwire_cth_hb  cth_hb  avss cparasitic c=30f
xwire_cmp_h   cmp_h   avss cparasitic c=30f
xwire_cmp_hb  cmp_hb  avss cparasitic c=30f
xwire_fast_h  fast_h  avss cparasitic c=30f
xwire_fast_hb fast_hb avss cparasitic c=30f
xwire_trk_h   track_h  avss cparasitic c=30f
xwire_trk_hb  track_hb avss cparasitic c=30f

.ends havcap_core
