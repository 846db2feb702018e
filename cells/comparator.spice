* ============================================================================
* comparator.spice   Threshold comparator, preamplified StrongARM with SR output
* ============================================================================

.subckt comparator vin vtap cs csb cth cthb clk q avdd avss

* threshold capacitors
* The vin side has its own capacitor equal to Ct, shorted while cs is high,
* so both gates carry the same Cp. The cs injection and the preamplifier
* turn-on are then common mode, and the threshold is the reset level plus
* vtap. Tap factor (Ct + Cp)/Ct = 1.000 for this reason.
XCT  thr  bot  cap_cmim w=25.8u l=25.8u                                                          ; Ct 1.0 pF, gates see 0.92 of vin
XCV  inp  vin  cap_cmim w=25.8u l=25.8u                                                          ; equal to Ct
XWT  thr  avss cparasitic c=5f
XWV  inp  avss cparasitic c=5f

* bottom plate switches
XNB  bot  cthb avss avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; series Cp only, settles in ns
XNT  bot  cth  vtap avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* reset level sampling
XNST thr  cs   vin  avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; 1 pF follows vout in ns
XPST thr  csb  vin  avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNSV inp  cs   vin  avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; mirrors XNST
XPSV inp  csb  vin  avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* preamplifier
* It draws current only while cth is high (slots 26 and 27). The cascodes
* keep the latch kickback off thr, whose bottom plate sits on the
* high-impedance tap while vin is driven.
XP1  d1   inp  ps   avss sg13_hv_nmos w=32u  l=1u    ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 32 um2 for 1.75 mV, wide for gm/I
XP2  d2   thr  ps   avss sg13_hv_nmos w=32u  l=1u    ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XC1  on1  cth  d1   avss sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   ; headroom at 3.0 V
XC2  on2  cth  d2   avss sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u
XRS  ps   avss avss rppd w=0.5u l=315u                                                           ; 160 kohm, 5 to 10 uA
XRL1 ld   on1  avss rppd w=1u   l=387u                                                           ; 100 kohm, 0.5 V drop at 3.0 V
XRL2 ld   on2  avss rppd w=1u   l=387u

* preamplifier load supply
* The latch input gates hang on the 100 kohm loads, and their channels
* would carry them above avdd as the precharge lifts tail. So the loads are
* supplied only while cth is high, the outputs fall through them to avss
* once cth falls, and cmp stays high until they are there.
XPL  ld   cthb avdd avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; 20 mV at 10 uA
XNL  ld   cthb avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; outputs fall in 5 ns, no kick on the latch

* latch input pair
XM1  x1   on2  tail avss sg13_hv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; 5 mV sigma, divided by preamp gain
XM2  x2   on1  tail avss sg13_hv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XM0  tail ck   avss avss sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; weak tail, longer integration

* latch
XM3  o1   o2   x1   avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; small gate, so the precharge lifts o1 and o2 little
XM4  o2   o1   x2   avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM5  o1   o2   avdd avdd sg13_hv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XM6  o2   o1   avdd avdd sg13_hv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* latch clock
* Edges of a few ns, so the precharge devices pass little of the clock to
* x and o as they turn off, and lift the losing side slowly enough for the
* winning side's gate to stay near avdd.
XRC  clk  ck   avss rppd w=1u   l=387u                                                           ; 100 kohm into about 20 fF, 2 ns edges

* precharge
XR1  o1   ck   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; resets within a slot
XR2  o2   ck   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XR3  x1   ck   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XR4  x2   ck   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* output inverters
* The latch outputs drive only these equal inverters, because a load that
* follows the SR state becomes an offset that follows the last decision.
XI1N i1   o1   avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum load on o1 and o2
XI1P i1   o1   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XI2N i2   o2   avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XI2P i2   o2   avdd avdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* SR latch
* Ratioed, so no node floats between stacked devices, where a gate edge
* would lift it above avdd.
XS1N q1   i2   avss avss sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; set, beats XK1P, slow to limit the kick on q2
XS2N q2   i1   avss avss sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; reset, beats XK2P
XK1N q1   q2   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XK1P q1   q2   avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; weak keeper
XK2N q2   q1   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XK2P q2   q1   avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* power-up preset
* The weak keepers left the latch near its balance point while avdd ramped,
* and its late flip stopped a mismatch run with a collapsed time step. These
* capacitors start it with q low, and the first decision sets it.
XCQ1 q1   avss cap_cmim w=3.7u l=3.7u                                                            ; 20 fF, about twice q1's other load
XCQ2 q2   avdd cap_cmim w=3.7u l=3.7u                                                            ; 20 fF, about twice q2's other load

* output buffer
XONA q    q2   avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; drives level_dn
XOPA q    q2   avdd avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XONB qd   q1   avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; equal load on q1
XOPB qd   q1   avdd avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends comparator
