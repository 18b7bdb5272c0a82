* Retimer with return-to-zero enable

.subckt retimer vdd vss clk reset_n d q en en_n
* Junction areas and perimeters come from the kit model (w, ng); none are given here.

* local clocks
XM1 clk_n clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1                ; squares up the 50 ns input edge
XM2 clk_n clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1                ; twice the NMOS for the weaker hv hole mobility
XM3 clk_p clk_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1              ; drives five clock gates and the delay chain
XM4 clk_p clk_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1              ; twice the NMOS for a balanced edge

* reset inverter
XM5 reset reset_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          ; drives two NOR inputs only
XM6 reset reset_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1            ; twice the NMOS

* master latch, open while clk is low
XM7 d clk_n master vss sg13_hv_nmos w=0.5u l=0.45u ng=1             ; small pass device, one gate load at 1 kHz
XM8 d clk_p master vdd sg13_hv_pmos w=0.5u l=0.45u ng=1             ; passes the high level in full
XM9 master_n master hold_m1 vss sg13_hv_nmos w=1u l=0.45u ng=1      ; two in series, doubled
XM10 hold_m1 reset_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; two in series, doubled
XM11 master_n master vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1         ; parallel pull-up
XM12 master_n reset_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1        ; forces master_n high in reset
XM13 hold_p1 master_n vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1      ; keeper, small: only holds the node
XM14 master clk_n hold_p1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1      ; keeper switch, on while clk is high
XM15 master clk_p hold_n1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1      ; keeper switch, on while clk is high
XM16 hold_n1 master_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1      ; keeper, small: only holds the node

* slave latch, open while clk is high
XM17 master_n clk_p slave_n vss sg13_hv_nmos w=0.5u l=0.45u ng=1    ; small pass device, two gate loads
XM18 master_n clk_n slave_n vdd sg13_hv_pmos w=0.5u l=0.45u ng=1    ; passes the high level in full
XM19 slave slave_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1         ; parallel pull-down
XM20 slave reset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1           ; forces slave low in reset
XM21 slave reset hold_m2 vdd sg13_hv_pmos w=2u l=0.45u ng=1         ; two in series, four times the NMOS
XM22 hold_m2 slave_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1         ; two in series, four times the NMOS
XM23 hold_p2 slave vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1         ; keeper, small: only holds the node
XM24 slave_n clk_p hold_p2 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1     ; keeper switch, on while clk is low
XM25 slave_n clk_n hold_n2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1     ; keeper switch, on while clk is low
XM26 hold_n2 slave vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1         ; keeper, small: only holds the node

* output gate
* A copy of the slave NOR drives q, so the wire to the down-shifter never loads the storage node.
XM27 q slave_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1               ; q wire, shifter and NAND gate: about 15 fF
XM28 q reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1                 ; clears q in reset
XM29 q reset q_mid vdd sg13_hv_pmos w=4u l=0.45u ng=1               ; two in series, four times the NMOS
XM30 q_mid slave_n vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1           ; two in series, four times the NMOS

* clock delay chain
* Only the rising edge is delayed: each stage has one long-L device on the slow side and a short one on
* the fast side, so en falls with clk while its rise waits for q to settle.
XM31 delay_a clk_p vss vss sg13_hv_nmos w=0.5u l=20u ng=1           ; weak pull-down, about 7 uA: slow fall
XM32 delay_a clk_p vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1           ; strong pull-up: fast reset when clk falls
XC1 delay_a vss cap_cmim w=10u l=10u                                ; about 150 fF sets the first delay
XM33 delay_b delay_a vss vss sg13_hv_nmos w=2u l=0.45u ng=1         ; strong pull-down: fast reset when clk falls
XM34 delay_b delay_a vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1         ; weak pull-up, about 2 uA: slow rise, low crowbar
XM35 delay_c delay_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1          ; long L limits crowbar on the slow input ramp
XM36 delay_c delay_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1            ; long L limits crowbar on the slow input ramp
XM37 clk_delayed delay_c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; one NAND input
XM38 clk_delayed delay_c vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1     ; twice the NMOS

* enable gate
XM39 en_n q gate_m1 vss sg13_hv_nmos w=2u l=0.45u ng=1              ; three in series, tripled for about 50 fF
XM40 gate_m1 clk_delayed gate_m2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ; three in series, tripled
XM41 gate_m2 reset_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1         ; keeps en low in reset whatever q does
XM42 en_n q vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1                ; single pull-up, about 50 fF
XM43 en_n clk_delayed vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1      ; single pull-up, about 50 fF
XM44 en_n reset_n vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1          ; single pull-up, about 50 fF
XM45 en en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1                 ; DAC off switches, about 50 fF
XM46 en en_n vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1               ; matches the NMOS edge into 50 fF
.ends
