* ============================================================================
* cf_bank.spice   Ranged feedback capacitor bank, 21 units
* ============================================================================
.subckt cf_bank sum out s0 s0b s1 s1b s2 s2b avdd avss

* unit capacitors
* The top plate (PLUS) faces sum, so the bottom plate shields sum from the
* substrate and its own parasitic lands on pK, which out drives when selected.
XC0     sum p0 cap_cmim w=12.86u l=12.86u ; 0.250 pF unit, square
XC1_0   sum p1 cap_cmim w=12.86u l=12.86u
XC1_1   sum p1 cap_cmim w=12.86u l=12.86u
XC1_2   sum p1 cap_cmim w=12.86u l=12.86u
XC1_3   sum p1 cap_cmim w=12.86u l=12.86u
XC2_0   sum p2 cap_cmim w=12.86u l=12.86u
XC2_1   sum p2 cap_cmim w=12.86u l=12.86u
XC2_2   sum p2 cap_cmim w=12.86u l=12.86u
XC2_3   sum p2 cap_cmim w=12.86u l=12.86u
XC2_4   sum p2 cap_cmim w=12.86u l=12.86u
XC2_5   sum p2 cap_cmim w=12.86u l=12.86u
XC2_6   sum p2 cap_cmim w=12.86u l=12.86u
XC2_7   sum p2 cap_cmim w=12.86u l=12.86u
XC2_8   sum p2 cap_cmim w=12.86u l=12.86u
XC2_9   sum p2 cap_cmim w=12.86u l=12.86u
XC2_10  sum p2 cap_cmim w=12.86u l=12.86u
XC2_11  sum p2 cap_cmim w=12.86u l=12.86u
XC2_12  sum p2 cap_cmim w=12.86u l=12.86u
XC2_13  sum p2 cap_cmim w=12.86u l=12.86u
XC2_14  sum p2 cap_cmim w=12.86u l=12.86u
XC2_15  sum p2 cap_cmim w=12.86u l=12.86u

* series switches
* PMOS widths are held down because an unselected group leaves its off PMOS on
* sum, and the n-well edge of that PMOS leaks about 5.7 pA/um into sum at 125 C.
XN0S p0 s0  out avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; low half of the swing
XP0S p0 s0b out avdd sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; pole with 0.25 pF above 70 MHz
XN1S p1 s1  out avss sg13_hv_nmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 4x XN0S
XP1S p1 s1b out avdd sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; pole with 1 pF above 35 MHz
XN2S p2 s2  out avss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p  ad=5.7p  ps=42.88u pd=32.28u ; 100 ohm at the reset level
XP2S p2 s2b out avdd sg13_hv_pmos w=8u  l=0.4u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 50 pA into sum at 125 C on the 1 pF range

* bypass switches
XN0B p0 s0b sum avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 1.4 kohm at vcm, only holds pK
XN1B p1 s1b sum avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XN2B p2 s2b sum avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends cf_bank
