* Dummies shorted on every terminal, and one that is not
.subckt dummies tail plate g avss
X1 tail tail tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=0.13442n ps=1.1504m w=10u l=0.5u pre_layout=0
X2 plate g plate avss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X3 avss avss avss rppd l=5u w=2u
C1 tail tail 1e-15
C2 tail avss 1e-15
.ends dummies
