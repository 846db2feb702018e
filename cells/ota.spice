*=======================================================================
* ota.spice
* Integrator amplifier with switched reset-mode compensation
*=======================================================================
.subckt ota inp inn out rst rstb ibn ibp avdd avss

* bias inputs
XPref  ibp    ibp    avdd   avdd   sg13_hv_pmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; unit PMOS mirror, 10 uA leaves through ibp
XNref  ibn    ibn    avss   avss   sg13_hv_nmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; unit NMOS mirror, 10 uA enters through ibn

* cascode gate bias
* Each gate comes from a replica of its cascode on top of a long device in triode,
* so the current sources below the cascodes keep their headroom at every corner.
XPbn   vbcn   ibp    avdd   avdd   sg13_hv_pmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 1x unit
XNbn   vbcn   vbcn   nstack avss   sg13_hv_nmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; replica of XNcl
XNbt   nstack vbcn   avss   avss   sg13_hv_nmos w=3u   l=2u    ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u   ; folding nodes at 0.2 to 0.4 V
XNbp   vbcp   ibn    avss   avss   sg13_hv_nmos w=10u  l=1u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 1x unit
XPbp   vbcp   vbcp   pstack avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; replica of XPcl
XPbt   pstack vbcp   avdd   avdd   sg13_hv_pmos w=3u   l=1.75u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u   ; 0.35 to 0.6 V across XPtl and XPtr

* input pair
XPtail tail   ibp    avdd   avdd   sg13_hv_pmos w=48u  l=1u    ng=4  as=12.72p ad=9.12p  ps=74.12u  pd=49.52u  ; 4.8x unit, 48 uA
XPinn  foldl  inn    tail   tail   sg13_hv_pmos w=80u  l=0.5u  ng=8  as=18.2p  ad=15.2p  ps=103.6u  pd=83.04u  ; gm1 >= 250 uS at slow_cold
XPinp  foldr  inp    tail   tail   sg13_hv_pmos w=80u  l=0.5u  ng=8  as=18.2p  ad=15.2p  ps=103.6u  pd=83.04u  ; gm1 >= 250 uS at slow_cold

* folded cascode
XNsl   foldl  ibn    avss   avss   sg13_hv_nmos w=40u  l=1u    ng=5  as=8.8p   ad=8.8p   ps=50.2u   pd=50.2u   ; 4x unit, 40 uA
XNsr   foldr  ibn    avss   avss   sg13_hv_nmos w=40u  l=1u    ng=5  as=8.8p   ad=8.8p   ps=50.2u   pd=50.2u   ; 4x unit, 40 uA
XNcl   mirror vbcn   foldl  avss   sg13_hv_nmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; short for a high folding pole
XNcr   v1     vbcn   foldr  avss   sg13_hv_nmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; short for a high folding pole
XPcl   mirror vbcp   topl   avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 10 uA per side
XPcr   v1     vbcp   topr   avdd   sg13_hv_pmos w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; 10 uA per side
XPtl   topl   mirror avdd   avdd   sg13_hv_pmos w=5u   l=2u    ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  ; high Vsg leaves room for XPcl at fast_hot
XPtr   topr   mirror avdd   avdd   sg13_hv_pmos w=5u   l=2u    ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  ; high Vsg leaves room for XPcl at fast_hot

* second stage
XN2    out    v1     avss   avss   sg13_hv_nmos w=240u l=0.8u  ng=16 as=50.1p  ad=45.6p  ps=276.7u  pd=246.1u  ; gm2 >= 2 mS, l for 90 dB at fast_hot
XPload out    ibp    avdd   avdd   sg13_hv_pmos w=170u l=1u    ng=17 as=33.8p  ad=33.8p  ps=186.8u  pd=186.8u  ; 17x unit, 170 uA, saturated up to 2.5 V

* Miller follower
XNf    avdd   out    follow avss   sg13_hv_nmos w=60u  l=0.5u  ng=6  as=14.4p  ad=11.4p  ps=82.88u  pd=62.28u  ; gm about 2.4x gm1
XNfs   follow ibn    avss   avss   sg13_hv_nmos w=50u  l=1u    ng=5  as=11p    ad=11p    ps=62.2u   pd=62.2u   ; 5x unit, 50 uA

* compensation
* The follower's output resistance must stay well below 1/gm1, otherwise the
* gain flattens near 0 dB above the zero gmf/Cc and the crossover runs away.
XCc    v1     follow cap_cmim w=41u l=41u                                                    ; 2.52 pF, 2.27 pF at cap_bcs
XCrst  v1     plate  cap_cmim w=88u l=88u                                                    ; 11.6 pF, 6 MHz or less at fast_hot

* reset-mode switch
* The switch sits on the follower side, so its charge lands on a low-impedance node.
* The plate floats while rst is low, and the half-size dummy takes back the channel charge.
XNsw   plate  rst    follow avss   sg13_hv_nmos w=20u  l=0.45u ng=1  as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u  ; on-resistance small beside 1/gmf
XNdum  plate  rstb   plate  avss   sg13_hv_nmos w=10u  l=0.45u ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; half of XNsw

.ends ota
