* dac core

.subckt dac_core vdd vss en en_n out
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
XR1E run_4 vss vss rppd w=0.5u l=23.2u b=0 ; fifth run, equal to the first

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
