* Delay stage with its MIM capacitor, in the form Magic writes
.subckt stage vdd vss in out
X0 out in vss vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u pre_layout=0
X1 out in vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X2 out vss cap_cmim l=10u w=10u
Cw0 out vss 3.2f
.ends stage
