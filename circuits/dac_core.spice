* dac core

.subckt dac_core vdd vss en en_n out flat
* Junction areas and perimeters come from the kit model (w, ng), so none are given here.

* ptat pair
XM1 pair_gate pair_gate vss vss sg13_hv_nmos w=48u l=2u ng=4 ; unit side, W/L 24 keeps 1 uA in weak inversion, 96 um2 for pair match
XM2A wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2B wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2C wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2D wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2E wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2F wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2G wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XM2H wide_drain pair_gate wide_source vss sg13_hv_nmos w=48u l=2u ng=4 ; 8x side, one of eight unit copies
XR1A wide_source run_1 vss rppd w=0.5u l=23.2u b=0 ; first of five straight 23.2 um runs, about 232 squares in all, Ut ln 8 over R sets about 0.95 uA
XR1B run_1 run_2 vss rppd w=0.5u l=23.2u b=0 ; second run, equal to the first so the runs match
XR1C run_2 run_3 vss rppd w=0.5u l=23.2u b=0 ; third run, equal to the first
XR1D run_3 run_4 vss rppd w=0.5u l=23.2u b=0 ; fourth run, equal to the first
XR1E run_4 r_ptat vss rppd w=0.5u l=23.2u b=0 ; fifth run, equal to the first; its low end is the PTAT mode's switch

* flat-mode resistor: rsil, whose TC of about +3,100 ppm/K follows Ut ln 8 (+3,330 ppm/K), so that
* Ut ln 8 over R is nearly flat. 40 equal runs of 110 um at 0.5 um, as the layout draws them: each run's
* two heads add about 18 Ohm, so the schematic carries them too. About 8,630 squares and 720 Ohm of heads
* give 61 kOhm at 27 C, near the rppd string's 60 kOhm.
XR2_1 wide_source flat_1 vss rsil w=0.5u l=110u b=0 ; first of 40 equal 110 um runs, 0.5 um wide as the rppd runs
XR2_2 flat_1 flat_2 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_3 flat_2 flat_3 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_4 flat_3 flat_4 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_5 flat_4 flat_5 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_6 flat_5 flat_6 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_7 flat_6 flat_7 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_8 flat_7 flat_8 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_9 flat_8 flat_9 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_10 flat_9 flat_10 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_11 flat_10 flat_11 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_12 flat_11 flat_12 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_13 flat_12 flat_13 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_14 flat_13 flat_14 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_15 flat_14 flat_15 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_16 flat_15 flat_16 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_17 flat_16 flat_17 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_18 flat_17 flat_18 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_19 flat_18 flat_19 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_20 flat_19 flat_20 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_21 flat_20 flat_21 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_22 flat_21 flat_22 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_23 flat_22 flat_23 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_24 flat_23 flat_24 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_25 flat_24 flat_25 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_26 flat_25 flat_26 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_27 flat_26 flat_27 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_28 flat_27 flat_28 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_29 flat_28 flat_29 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_30 flat_29 flat_30 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_31 flat_30 flat_31 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_32 flat_31 flat_32 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_33 flat_32 flat_33 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_34 flat_33 flat_34 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_35 flat_34 flat_35 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_36 flat_35 flat_36 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_37 flat_36 flat_37 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_38 flat_37 flat_38 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_39 flat_38 flat_39 vss rsil w=0.5u l=110u b=0 ; equal to the first
XR2_40 flat_39 r_flat vss rsil w=0.5u l=110u b=0 ; last run, its low end is the flat mode's switch

* mode select: each string's low end reaches vss through its own switch
XM21 r_ptat flat_n vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; PTAT mode switch, about 200 Ohm on, 0.35% of R, as the string's low end sits within 60 mV of vss; two fingers fit under the rppd runs
XM22 r_flat flat_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; flat mode switch, equal to XM21, its gate behind a second inverter
XM23 flat_n flat vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ; inverter for flat_n, weak NMOS against XM24 for a threshold of 0.60 to 0.66 vdd over the corners
XM24 flat_n flat vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; inverter pull-up: with the threshold above vdd/2, a pin held at vdd/2 through a high resistance leaves flat_n high, so XM25 pulls it low
XM25 flat flat_n vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ; weak half-latch pull-down: an open pin reads low (PTAT mode), a driven-high pin turns it off
* The switches' gates come from two inverters in a row, flat_n from the first and flat_b from the second,
* so that on a slow edge flat_b swings within a few tenths of a volt of flat and both switches overlap
* only while flat_n finishes its swing: driven straight from the pin, XM22 turned on a volt before XM21
* turned off, and a 100 us edge added 7% to the pulse's charge at fast_hot.
XM26 flat_b flat_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; second inverter, its input swings rail to rail, small
XM27 flat_b flat_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; second inverter's pull-up, twice the NMOS width

* nmos cascodes
XM3 ncas ncas pair_gate vss sg13_hv_nmos w=10u l=2u ng=1 ; stacked diode, its Vgs biases both cascodes
XM4 pbias ncas wide_drain vss sg13_hv_nmos w=10u l=2u ng=1 ; same density as XM3 so the wide drain sits at the pair gate voltage

* pmos mirror
XM5 mirror_a pbias vdd vdd sg13_hv_pmos w=5u l=22u ng=1 ; long L for flicker noise, four 110 um2 gates keep pbias near 1.5 pF
XM6 mirror_b pbias vdd vdd sg13_hv_pmos w=5u l=22u ng=1 ; matched to XM5
XM7 ncas pcas mirror_a vdd sg13_hv_pmos w=3u l=2u ng=1 ; cascode, low Vov leaves headroom at 3.0 V
XM8 pbias pcas mirror_b vdd sg13_hv_pmos w=3u l=2u ng=1 ; cascode matched to XM7

* pmos cascode bias
XM9 pcas pair_gate vss vss sg13_hv_nmos w=12u l=2u ng=1 ; quarter of the unit pair device, about 0.24 uA
XM10 pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=35u ng=1 ; weak diode, Vsg about 1.7 V leaves over 0.5 V on the mirror devices, small gate for a fast pcas

* output
XM11A mirror_out pbias vdd vdd sg13_hv_pmos w=5u l=22u ng=1 ; twice the unit mirror, 1.9 uA out
XM11B mirror_out pbias vdd vdd sg13_hv_pmos w=5u l=22u ng=1 ; twice the unit mirror, 1.9 uA out
XM12A out pcas mirror_out vdd sg13_hv_pmos w=3u l=2u ng=1 ; output cascode, same density as XM8
XM12B out pcas mirror_out vdd sg13_hv_pmos w=3u l=2u ng=1 ; output cascode, same density as XM8

* start-up
XM13 arm en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; arms the kick while off, minimum size
XC1 arm vdd cap_cmim w=8u l=8u ; about 100 fF, outweighs the arm node's load so a supply ramp arms the kick too
XM14 arm pair_gate vss vss sg13_hv_nmos w=12u l=2u ng=1 ; quarter of the unit device, disarms within a microsecond once the pair conducts
XM15 feed arm ncas vss sg13_hv_nmos w=0.5u l=10u ng=1 ; long L and source at ncas limit the kick into the pair
XM16 feed en_n vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; blocks the kick path while off, minimum size

* off switches
XM17 pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; minimum size, still lifts 1.5 pF to vdd within 100 ns
XM18 pcas en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; minimum size, turns the cascodes off
XM19 pair_gate en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, empties the pair gate
XM20 ncas en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, turns the nmos cascodes off

.ends
