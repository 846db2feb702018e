* ============================================================================
* ota.spice   Integrator amplifier with switched reset-mode compensation
* ============================================================================
.subckt ota inp inn out rst rstb ibn ibp avdd avss

* bias inputs
* Every NMOS mirrored from ibn carries 8.3 kohm of rppd per 10 uA in its source,
* so the degenerated folding sinks keep their ratio to XNref.
XPref  ibp    ibp    avdd   avdd   sg13_hv_pmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; unit PMOS mirror, 10 uA leaves through ibp
XNref  ibn    ibn    sref   avss   sg13_hv_nmos w=20u  l=1u    ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  ; unit NMOS mirror, 10 uA enters through ibn
XRref  sref   avss   avss   rppd   w=2u   l=64u   b=0                                                     ; 8.3 kohm unit, 83 mV at 10 uA

* cascode gate bias
* Each gate comes from a replica of its cascode on top of a short stack. On the NMOS
* side most of the stack is rppd, so the folding nodes follow the degenerated sinks
* with little slope and XNcr keeps its headroom at fast_hot, where v1 is lowest.
XPbn   vbcn   ibp    avdd   avdd   sg13_hv_pmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 1x unit
XNbn   vbcn   vbcn   nstack avss   sg13_hv_nmos w=40u  l=0.5u  ng=4  as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u  ; replica of XNcl
XNbt   nstack vbcn   srep   avss   sg13_hv_nmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; in triode
XRrep  srep   avss   avss   rppd   w=2u   l=135u  b=0                                                     ; folding nodes at 0.23 to 0.38 V
XNbp   vbcp   ibn    sbp    avss   sg13_hv_nmos w=20u  l=1u    ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  ; 1x unit
XRbp   sbp    avss   avss   rppd   w=2u   l=64u   b=0                                                     ; 1x unit
XPbp   vbcp   vbcp   pstack avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; replica of XPcl
XPbt   pstack vbcp   avdd   avdd   sg13_hv_pmos w=3u   l=2.5u  ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u   ; keeps XPtl and XPtr saturated at 125 C

* input pair
XPtail tail   ibp    avdd   avdd   sg13_hv_pmos w=48u  l=1u    ng=4  as=12.72p ad=9.12p  ps=74.12u  pd=49.52u  ; 4.8x unit, 48 uA
XPinn  foldl  inn    tail   tail   sg13_hv_pmos w=160u l=0.5u  ng=16 as=33.4p  ad=30.4p  ps=186.7u  pd=166.1u  ; near weak inversion, gm1 sets the noise floor
XPinp  foldr  inp    tail   tail   sg13_hv_pmos w=160u l=0.5u  ng=16 as=33.4p  ad=30.4p  ps=186.7u  pd=166.1u  ; near weak inversion, gm1 sets the noise floor

* folded cascode
XNsl   foldl  ibn    sinkl  avss   sg13_hv_nmos w=80u  l=1u    ng=10 as=17.6p  ad=15.2p  ps=100.4u  pd=83.8u   ; 4x unit, 40 uA
XNsr   foldr  ibn    sinkr  avss   sg13_hv_nmos w=80u  l=1u    ng=10 as=17.6p  ad=15.2p  ps=100.4u  pd=83.8u   ; 4x unit, 40 uA
XRsl   sinkl  avss   avss   rppd   w=8u   l=64u   b=0                                                     ; 4x unit, cuts sink noise
XRsr   sinkr  avss   avss   rppd   w=8u   l=64u   b=0                                                     ; 4x unit, cuts sink noise
XNcl   mirror vbcn   foldl  avss   sg13_hv_nmos w=40u  l=0.5u  ng=4  as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u  ; wide for a low vdsat under v1
XNcr   v1     vbcn   foldr  avss   sg13_hv_nmos w=40u  l=0.5u  ng=4  as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u  ; wide for a low vdsat under v1
XPcl   mirror vbcp   topl   avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 10 uA per side
XPcr   v1     vbcp   topr   avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 10 uA per side
XPtl   topl   mirror avdd   avdd   sg13_hv_pmos w=5u   l=2u    ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  ; high Vsg leaves room for XPcl at fast_hot
XPtr   topr   mirror avdd   avdd   sg13_hv_pmos w=5u   l=2u    ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  ; high Vsg leaves room for XPcl at fast_hot

* second stage
XN2    out    v1     avss   avss   sg13_hv_nmos w=240u l=0.8u  ng=16 as=50.1p  ad=45.6p  ps=276.7u  pd=246.1u  ; gm2 >= 2 mS, l for 90 dB at fast_hot
XPload out    ibp    avdd   avdd   sg13_hv_pmos w=170u l=1u    ng=17 as=33.8p  ad=33.8p  ps=186.8u  pd=186.8u  ; 17x unit, 170 uA, saturated up to 2.5 V

* Miller follower
XNf    avdd   out    follow avss   sg13_hv_nmos w=60u  l=0.5u  ng=6  as=14.4p  ad=11.4p  ps=82.88u  pd=62.28u  ; gm about 1.9x gm1
XNfs   follow ibn    sfs    avss   sg13_hv_nmos w=100u l=1u    ng=10 as=22p    ad=19p    ps=124.4u  pd=103.8u  ; 5x unit, 50 uA
XRfs   sfs    avss   avss   rppd   w=10u  l=64u   b=0                                                     ; 5x unit

* compensation
* The follower's output resistance must stay well below 1/gm1, otherwise the
* gain flattens near 0 dB above the zero gmf/Cc and the crossover runs away.
XCc    v1     follow cap_cmim w=45.5u l=45.5u                                                  ; 3.1 pF, 18 MHz or more at slow_cold
XCrst  v1     plate  cap_cmim w=100u  l=100u                                                   ; 15 pF, 6 MHz or less at fast_hot

* reset-mode switch
* The switch sits on the follower side, so its charge lands on a low-impedance node.
* The plate floats while rst is low, and the half-size dummy takes back the channel charge.
XNsw   plate  rst    follow avss   sg13_hv_nmos w=20u  l=0.45u ng=1  as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u  ; on-resistance small beside 1/gmf
XNdum  plate  rstb   plate  avss   sg13_hv_nmos w=10u  l=0.45u ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; half of XNsw

.ends ota
