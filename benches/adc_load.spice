.subckt adc_load outp outn vss

* SAMPLING CAPACITORS
xload_p0 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit, met3 plate on vss
xload_p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n0 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
.ends adc_load
