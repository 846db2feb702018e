* ============================================================================
* cf_bank.spice   Ranged feedback capacitor bank, 21 units
* ============================================================================
.subckt cf_bank sum out s0 s0b s1 s1b s2 s2b avdd avss

* unit capacitors
* The bottom plate (MINUS) is the group's plate pK, so its parasitic sits on
* out while the group is deselected and on sum only while it is selected.
XC0     out p0 cap_cmim w=12.86u l=12.86u ; 0.250 pF unit, square
XC1_0   out p1 cap_cmim w=12.86u l=12.86u
XC1_1   out p1 cap_cmim w=12.86u l=12.86u
XC1_2   out p1 cap_cmim w=12.86u l=12.86u
XC1_3   out p1 cap_cmim w=12.86u l=12.86u
XC2_0   out p2 cap_cmim w=12.86u l=12.86u
XC2_1   out p2 cap_cmim w=12.86u l=12.86u
XC2_2   out p2 cap_cmim w=12.86u l=12.86u
XC2_3   out p2 cap_cmim w=12.86u l=12.86u
XC2_4   out p2 cap_cmim w=12.86u l=12.86u
XC2_5   out p2 cap_cmim w=12.86u l=12.86u
XC2_6   out p2 cap_cmim w=12.86u l=12.86u
XC2_7   out p2 cap_cmim w=12.86u l=12.86u
XC2_8   out p2 cap_cmim w=12.86u l=12.86u
XC2_9   out p2 cap_cmim w=12.86u l=12.86u
XC2_10  out p2 cap_cmim w=12.86u l=12.86u
XC2_11  out p2 cap_cmim w=12.86u l=12.86u
XC2_12  out p2 cap_cmim w=12.86u l=12.86u
XC2_13  out p2 cap_cmim w=12.86u l=12.86u
XC2_14  out p2 cap_cmim w=12.86u l=12.86u
XC2_15  out p2 cap_cmim w=12.86u l=12.86u

* series switches
* They join pK to sum, which stays at vcm, so NMOS alone serves the whole
* output swing and no PMOS junction touches sum through a deselected group.
XN0S p0 s0 sum avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; pole with 0.25 pF above 70 MHz
XN1S p1 s1 sum avss sg13_hv_nmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 4x XN0S
XN2S p2 s2 sum avss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p  ad=5.7p  ps=42.88u pd=32.28u ; 100 ohm at vcm

* bypass switches
* A deselected group's plate follows out, so the group holds no charge and
* adds nothing to sum. The PMOS keeps pK on out above the NMOS's range. It is
* the one PMOS junction on sum, through the selected group, so it is small.
XN0B p0 s0b out avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.4 kohm, only holds pK
XN1B p1 s1b out avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B p2 s2b out avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP0B p0 s0  out avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 pA into sum at 125 C
XP1B p1 s1  out avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2B p2 s2  out avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cf_bank
