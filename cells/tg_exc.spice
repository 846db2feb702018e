* ============================================================================
* tg_exc.spice   Excitation transmission gate for the sensor plates
* ============================================================================
.subckt tg_exc a b en enb avdd avss

* pass devices
XN a en  b avss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.3 kohm at 1.2 V slow_cold, plate tau 1.3 ns
XP a enb b avdd sg13_hv_pmos w=4u l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; conducts only if vref rises above about 1.5 V

.ends tg_exc
