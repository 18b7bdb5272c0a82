* comparator, extracted by Magic
.subckt comparator vdd vss clk inp inn d d_n
Cw0 drain_p vss 4e-15
Cw1 drain_n vss 4.x2e-15
Cw2 out_p vss 2e-15
Cw3 out_n vss 2e-15
.ends
