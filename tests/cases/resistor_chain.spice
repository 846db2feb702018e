* Three rppd pieces in series, and a pair whose joint drives a gate
.subckt chain a b g avss
X1 a m1 avss rppd l=32u w=2u
X2 m2 m1 avss rppd l=32u w=2u
X3 m2 avss avss rppd l=32u w=2u
C1 m1 avss 3e-15
C2 m1 m2 1.2e-15
X4 b m3 avss rppd l=10u w=2u
X5 m3 avss avss rppd l=10u w=2u
X6 g m3 avss avss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
.ends chain
