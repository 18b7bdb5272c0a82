* Core with two resistor runs and a dummy run whose bodies signoff's extraction leaves as nets of
* their own, in the form it writes, for the netlist reduction tests
.subckt core vdd vss in out sense
X1 out in mid vss sg13_hv_nmos ad=2p pd=10u as=3p ps=14u w=12u l=2u pre_layout=0
X2 mid top vss rsil l=110u w=0.5u b=0
X3 top low vss rsil l=110u w=0.5u b=0
X4 vss vss vss rsil l=110u w=0.5u b=0
X5 low vss vss sg13_hv_nmos ad=2p pd=10u as=3p ps=14u w=1u l=1u pre_layout=0
Cw0 body_a vss 11.1f
Cw1 body_b vss 11.1f
Cw2 body_a body_b 1.47f
Cw3 mid body_a 0.02f
Cw4 top body_a 0.02f
Cw5 top body_b 0.02f
Cw6 low body_b 0.02f
Cw7 mid body_b 0.004f
Cw8 body_c vss 14f
Cw9 body_c body_a 1.2f
Cw10 mid top 0.3f
Cw11 sense vss 0.5f
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
Rfloat2 body_c 0 1e15
.ends
