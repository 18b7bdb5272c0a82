* Clocked comparator

.subckt comparator vdd vss clk inp inn d d_n
* Junction areas and perimeters come from the kit model (w, ng).

* clock sharpening
* The reset switches must release within a fraction of a nanosecond of each other: over a slow clk
* edge their threshold mismatch alone gave about 3 mV of offset sigma.
XMclockbp clock_b clk vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 ; narrow, limits crowbar current on the slow clk edge
XMclockbn clock_b clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; narrow, limits crowbar current on the slow clk edge
XMclockp clock clock_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; drives tail switch and reset gates in about a nanosecond
XMclockn clock clock_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; drives tail switch and reset gates in about a nanosecond

* tail
XMswitch source clock vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum length, light load on the sharpened clock
XMtail tail vss source vdd sg13_hv_pmos w=0.5u l=10u ng=1 ; long, starves the pair into moderate inversion for a high gm/Id

* input pair
XMinp drain_p inp tail tail sg13_hv_pmos w=16u l=1.25u ng=1 ; 20 um2 for offset and 1/f noise
XMinn drain_n inn tail tail sg13_hv_pmos w=16u l=1.25u ng=1 ; 20 um2 for offset and 1/f noise

* regenerative latch
XMlatchp out_p out_n drain_p drain_p sg13_hv_pmos w=2u l=1u ng=1 ; 2 um2, bulk on source so it engages while the pair has gain
XMlatchn out_n out_p drain_n drain_n sg13_hv_pmos w=2u l=1u ng=1 ; 2 um2, bulk on source so it engages while the pair has gain
XMregp out_p out_n vss vss sg13_hv_nmos w=2u l=1u ng=1 ; 2 um2, switches on last, least offset weight
XMregn out_n out_p vss vss sg13_hv_nmos w=2u l=1u ng=1 ; 2 um2, switches on last, least offset weight

* reset while clk is high
XMresetop out_p clock vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum, only clears node charge
XMreseton out_n clock vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum, only clears node charge
XMresetdp drain_p clock vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum, only clears node charge
XMresetdn drain_n clock vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum, only clears node charge

* NOR set-reset latch, holds through the reset
XMnorpa mid_p out_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; wide series pair lifts the input threshold
XMnorpb hold_p hold_n mid_p vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; wide series pair lifts the input threshold
XMnorna hold_p out_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; narrow, keeps the threshold above the latch common mode
XMnornb hold_p hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; narrow, keeps the threshold above the latch common mode
XMnorpc mid_n out_p vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; wide series pair lifts the input threshold
XMnorpd hold_n hold_p mid_n vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; wide series pair lifts the input threshold
XMnornc hold_n out_p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; narrow, keeps the threshold above the latch common mode
XMnornd hold_n hold_p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; narrow, keeps the threshold above the latch common mode

* output buffers
XMbufdp d hold_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum-length, drives about 10 fF of flip-flop input
XMbufdn d hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum-length, drives about 10 fF of flip-flop input
XMbufnp d_n hold_p vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum-length, drives about 10 fF of flip-flop input
XMbufnn d_n hold_p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum-length, drives about 10 fF of flip-flop input
.ends comparator
