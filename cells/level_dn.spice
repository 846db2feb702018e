* ============================================================================
* level_dn.spice   3.3 V to 1.2 V comparator output shifter
* ============================================================================

.subckt level_dn in out dvdd avss

* input inverter
XN1  mid  in   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, 10 fF load
XP1  mid  in   dvdd dvdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off while in is above dvdd

* output inverter
XN2  out  mid  avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2  out  mid  dvdd dvdd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_dn
