* ============================================================================
* ladder.spice   Threshold taps on vref and filtered vcm
* ============================================================================

.subckt ladder vref t_hi t_lo vcm vcm_div fast fastb avdd avss

* tap string
* Tap factor (Ct + Cp)/Ct = 1.000, because the comparator matches Cp on its
* vin side, so the taps are exactly 0.75 and 0.125 of vref.
XRT1 vref n1   avss rppd w=1u   l=80u                                                            ; 20.6 kohm unit, 7.3 uA
XRT2 n1   t_hi avss rppd w=1u   l=80u
XRT3 t_hi n3   avss rppd w=1u   l=80u
XRT4 n3   n4   avss rppd w=1u   l=80u
XRT5 n4   n5   avss rppd w=1u   l=80u
XRT6 n5   n6   avss rppd w=1u   l=80u
XRT7 n6   t_lo avss rppd w=1u   l=80u
XRT8 t_lo avss avss rppd w=1u   l=80u

* vcm divider
* The reset switch clamps its midpoint here rather than on vcm, because the
* midpoint takes about 50 fC when the switch opens. The 20 kohm source lets
* 2% of it through the filter, where it would drift vcm during integration.
* The same divider charges the filter through the bypass during reset, so vcm
* takes no step when fast falls; a second, faster divider left one of 2 mV.
XRDT avdd vcm_div avss rppd w=1u   l=170.9u                                                        ; 44 kohm, 41 uA, 0.45 avdd
XRDB vcm_div avss avss rppd w=1u   l=139.5u                                                        ; 36 kohm

* vcm filter
XRF  vcm_div vcm  avss rppd w=0.5u l=1772u                                                          ; 0.9 Mohm, R C2 1.44e-15
XCF1 vcm  avss cap_cmim w=57.7u l=57.7u                                                          ; 8 x 5 pF
XCF2 vcm  avss cap_cmim w=57.7u l=57.7u
XCF3 vcm  avss cap_cmim w=57.7u l=57.7u
XCF4 vcm  avss cap_cmim w=57.7u l=57.7u
XCF5 vcm  avss cap_cmim w=57.7u l=57.7u
XCF6 vcm  avss cap_cmim w=57.7u l=57.7u
XCF7 vcm  avss cap_cmim w=57.7u l=57.7u
XCF8 vcm  avss cap_cmim w=57.7u l=57.7u

* filter bypass
XNBY vcm  fast  vcm_div avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; 1.4 kohm, 0.9 us with the filter
XPBY vcm  fastb vcm_div avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; takes back XNBY's charge

.ends ladder
