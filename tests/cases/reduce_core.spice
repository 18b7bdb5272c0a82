* Core for the netlist reduction tests, in the form Magic writes
.subckt core vdd vss in out
X1 vss vss vss vss sg13_hv_nmos ad=2.28p pd=12.38u as=0 ps=0 w=12u l=2u pre_layout=0
X2 out in mid vss sg13_hv_nmos ad=2p pd=10u as=3p ps=14u w=12u l=2u pre_layout=0
X3 mid in out vss sg13_hv_nmos ad=5p pd=20u as=7p ps=30u w=12u l=2u pre_layout=0
X4 out in mid vss sg13_hv_nmos ad=2.28p pd=12.38u as=0 ps=0 w=12u l=2u pre_layout=0
X5 out vdd mid vss sg13_hv_nmos ad=2p pd=10u as=3p ps=14u w=12u l=2u pre_layout=0
X6 out in mid vss sg13_hv_nmos ad=2p pd=10u as=3p ps=14u w=12u l=4u pre_layout=0
X7 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=3u l=2u pre_layout=0
X8 vss vss vss rppd l=23.2u w=0.5u b=0
X9 mid vss vss rppd l=23.2u w=0.5u b=0
X10 vdd in out vdd sg13_hv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.1u l=0.45u pre_layout=0
Cw0 out vss 1.5f
.ends
