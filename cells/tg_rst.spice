* ============================================================================
* tg_rst.spice   Integrator reset switch with a clamped midpoint
* ============================================================================
.subckt tg_rst sum out vcm en enb avdd avss

* sum side
* No PMOS here, because every um of off PMOS on sum leaks into it at 125 C.
* The dummy is 3/4 of XNS, not 1/2, because XNO opens at the same instant and
* leaves mid floating, so most of the XNS channel charge goes to sum.
XNS  mid en  sum avss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 125 ohm at vcm slow_cold
XNSD sum enb sum avss sg13_hv_nmos w=18u l=0.45u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u ; 3/4 of XNS

* out side
XNO mid en  out avss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 125 ohm at vcm slow_cold
XPO mid enb out avdd sg13_hv_pmos w=4u  l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; little use at vcm, leaks into vcm when open

* midpoint clamp
XNC mid enb vcm avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 1.4 kohm, to the unfiltered vcm, which absorbs the opening charge

.ends tg_rst
