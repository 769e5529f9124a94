.subckt adc_load vdd vss outp outn track track_b bottom

* SAMPLING CAPACITORS
* Bottom-plate sampled: the met3 plates go to vss through their own switch, which opens first, so
* the held charge does not depend on the output level when the top switches open.
xload_p0 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_p3 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n0 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xload_n3 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit

* TRACK SWITCHES
xtrack_p_n outp track topp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; 0.3 ns on 2 pF at ss_cold
xtrack_p_p outp track_b topp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 ; carries outp up to 1.4 V
xtrack_n_n outn track topn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; matches outp side
xtrack_n_p outn track_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 ; matches outp side

* BOTTOM-PLATE SWITCHES
xbottom_p botp bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; charge set by vdd alone, equal on both sides
xbottom_n botn bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; matches outp side
.ends adc_load

* The small-signal benches load the OTA with the sampling capacitors alone. The track switch would add
* its own kT/C, which belongs to the ADC's noise budget, and its on-resistance only adds a zero.
.subckt adc_caps outp outn vss
xcap_p0 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_n0 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcap_n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
.ends adc_caps
