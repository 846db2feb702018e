* A finger whose length is missing
.subckt broken a b avss
X1 a b avss avss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=
X2 a b avss avss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
.ends broken
