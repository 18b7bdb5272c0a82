* comparator, extracted by Magic
.subckt comparator vdd vss clk inp inn d d_n
X0 drain_n out_p out_n drain_n sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 out_p out_n vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw0 drain_p vss 4e-15
Cw1 drain_p tail 1.5f
Cw2 drain_n vss 4.25e-15
Cw3 drain_n tail 1.5e-15
Cw4 drain_p drain_n 0.5e-15
Cw5 out_p vss 2e-15
Cw6 out_n vss 3e-15
Cw7 out_p out_n 1e-15
Cw8 out_p clock 0.2e-15
Cw9 tail vss 9e-15
Cw10 out_p vss 0.3f
.ends
* a second cell with the same net names must not count
.subckt other vdd vss
Cw0 drain_p vss 7e-15
.ends
