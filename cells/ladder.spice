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
* midpoint takes about 50 fC when the switch opens. The 82 kohm source lets
* under a tenth of it through the filter, where it would drift vcm during
* integration.
XRDT avdd vcm_div avss rppd w=0.5u l=349u                                                        ; 181 kohm, 10 uA in all
XRDB vcm_div avss avss rppd w=0.5u l=285.6u                                                      ; 0.45 avdd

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
XNBY vcm  fast  vcm_div avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; well below the 82 kohm source
XPBY vcm  fastb vcm_div avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* fast divider
* Bypassing the filter alone leaves a 11 us time constant, so a 20 kohm
* divider joins vcm while fast is high (41 uA during reset only). Its
* switches sit on the vcm side and are scaled 9 to 11 like the resistors,
* so vcm does not step when fast falls.
XRFT avdd m1   avss rppd w=1u   l=170u                                                           ; 44 kohm
XRFB m2   avss avss rppd w=1u   l=139.5u                                                         ; 36 kohm
XNFT m1   fast vcm  avss sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; 2 percent of XRFT
XNFB m2   fast vcm  avss sg13_hv_nmos w=2.2u l=0.45u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

.ends ladder
