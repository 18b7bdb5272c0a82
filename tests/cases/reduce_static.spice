* A DAC core cut down to its mode inverter and one switch, for the netlist reduction tests
.subckt dac_core vdd vss out flat
X1 flat_n flat vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=0.5u l=1u pre_layout=0
X2 flat_n flat vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.45u pre_layout=0
X3 out flat_n vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=0.45u pre_layout=0
Cw0 flat out 0.4f
Cw1 flat_n vdd 1.0f
Cw2 flat flat_n 0.2f
Cw3 flat_n vss 3f
Cw4 out vdd 2f
.ends
