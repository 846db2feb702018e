* ============================================================================
* tg_rst.spice   Integrator reset switch with a clamped midpoint
* ============================================================================
.subckt tg_rst sum out vcm en enb avdd avss

* sum side
* The PMOS is 1 um with no dummy, because every off PMOS junction on sum leaks
* about 5 pA per um of gate edge into it at 125 C, and a dummy adds two edges.
* At vcm it hardly conducts at slow_cold, so the NMOS sets the resistance,
* and its charge is a few tenths of a femtocoulomb. The dummy is 3/4 of its
* switch, not 1/2, because XNO opens at the same instant and leaves mid
* floating, so most of the channel charge goes to sum.
XNS  mid en  sum avss sg13_hv_nmos w=44u  l=0.45u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u ; 130 ohm at vcm, ss 3 V 125 C
XNSD sum enb sum avss sg13_hv_nmos w=33u  l=0.45u ng=3 as=7.92p  ad=7.92p ps=45.44u pd=45.44u ; 3/4 of XNS
XPS  mid enb sum avdd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p ps=2.68u  pd=2.68u  ; 5 pA into sum at 125 C

* out side
XNO mid en  out avss sg13_hv_nmos w=44u l=0.45u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u ; 130 ohm at vcm, ss 3 V 125 C
XPO mid enb out avdd sg13_hv_pmos w=4u  l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; little use at vcm, leaks into vcm when open

* midpoint clamp
XNC mid enb vcm avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 1.4 kohm, to the unfiltered vcm, which absorbs the opening charge

.ends tg_rst
