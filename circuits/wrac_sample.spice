.subckt wrac_sample vdd vss col vcm en gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp inp inn outp outn

* PHASE AND SELECT INVERTERS
* p_amp acts only while en is high, so with the channel off the crowbar and the CF output plates stay still.
xinv_rst_n   p_rst_b p_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the CF plate gate
xinv_rst_p   p_rst_b p_rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shre_n  p_shr_e_b p_shr_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp gate, sub-ns edge
xinv_shre_p  p_shr_e_b p_shr_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shr_n   p_shr_b p_shr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; boost precharge and gate discharge
xinv_shr_p   p_shr_b p_shr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shse_n  p_shs_e_b p_shs_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as p_shr_e
xinv_shse_p  p_shs_e_b p_shs_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as p_shr_e
xinv_shs_n   p_shs_b p_shs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as p_shr
xinv_shs_p   p_shs_b p_shs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as p_shr
xamp_b_na    p_amp_b p_amp amp_b_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; two in series, twice the inverter
xamp_b_nb    amp_b_mid en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; two in series, twice the inverter
xamp_b_pa    p_amp_b p_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; for 144 um of TG PMOS gate
xamp_b_pb    p_amp_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static
xamp_n       amp p_amp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; for 72 um of TG NMOS gate
xamp_p       amp p_amp_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 2:1 for equal edges
xinv_gs0_n   gsel0_b gsel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static select
xinv_gs0_p   gsel0_b gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static select
xinv_gs1_n   gsel1_b gsel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static select
xinv_gs1_p   gsel1_b gsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static select

* BOOST TIMING
xdly_r_pi       dly_r_p p_shr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_r_ps       p_shr_d vss dly_r_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_r_ns       p_shr_d vdd dly_r_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_r_ni       dly_r_n p_shr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_r_load     vss p_shr_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load, steadies the delayed phase
xhold_r_n       hold_r p_shr_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, lets the plate go slowly after the delay
xhold_r_p       hold_r p_shr_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; engages once the plate is down
xoff_r_na       off_r p_shr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; frees the gate at once when the phase rises
xoff_r_nb       off_r p_shr_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only holds
xoff_r_pb       off_r_mid p_shr_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_r_pa       off_r p_shr off_r_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_r_load     off_r vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; steadies the pump drive against the phase edges
xdly_s_pi       dly_s_p p_shs_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_s_ps       p_shs_d vss dly_s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_s_ns       p_shs_d vdd dly_s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_s_ni       dly_s_n p_shs_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_s_load     vss p_shs_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load, steadies the delayed phase
xhold_s_n       hold_s p_shs_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, lets the plate go slowly after the delay
xhold_s_p       hold_s p_shs_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; engages once the plate is down
xoff_s_na       off_s p_shs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; frees the gate at once when the phase rises
xoff_s_nb       off_s p_shs_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only holds
xoff_s_pb       off_s_mid p_shs_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_s_pa       off_s p_shs off_s_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_s_load     off_s vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; steadies the pump drive against the phase edges
xdly_bar_pi     dly_bar_p p_amp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_bar_ps     amp_d vss dly_bar_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_bar_ns     amp_d vdd dly_bar_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved, sets the delay
xdly_bar_ni     dly_bar_n p_amp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdly_bar_load   vss amp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load, steadies the delayed phase
xhold_bar_n     hold_bar amp_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, lets the plate go slowly after the delay
xhold_bar_p     hold_bar amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; engages once the plate is down
xoff_bar_na     off_bar amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; frees the gate at once when the phase rises
xoff_bar_nb     off_bar amp_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only holds
xoff_bar_pb     off_bar_mid amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_bar_pa     off_bar amp off_bar_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, lift the pump after the delay
xoff_bar_load     off_bar vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; steadies the pump drive against the phase edges

* CR BANK
xcr_base  top_r   bot_r sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcr_g0    unit_r0 bot_r sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcr_g1a   unit_r1 bot_r sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcr_g1b   unit_r1 bot_r sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit

* CS BANK
xcs_base  top_s   bot_s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcs_g0    unit_s0 bot_s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcs_g1a   unit_s1 bot_s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcs_g1b   unit_s1 bot_s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit

* FEEDBACK CAPACITORS
xcf_p0    inp cf_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcf_p1    inp cf_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcf_n0    inn cf_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit
xcf_n1    inn cf_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF unit

* GAIN SELECT
* The select switches are placed on the top plates, not on the bottom node. After p_top the floating bottom node carries the sample, and a channel there adds voltage-dependent capacitance when the top plates move to V*.
* A deselected unit has its capm plate parked on vcm. Its met3 plate stays on the bottom node, where it only adds a quiet capacitance, and no supply-tied part touches the node that holds the sample.
xsel_r0_n  unit_r0 gsel0 top_r vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 0.5 pF unit, tau under 1 ns with the clamp
xsel_r0_p  unit_r0 gsel0_b top_r vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; carries vcm at ss
xpark_r0_n unit_r0 gsel0_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static, carries vcm at ss
xpark_r0_p unit_r0 gsel0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; settles the parked plate within the hold, drive set by vcm, not vdd
xsel_r1_n  unit_r1 gsel1 top_r vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; 1 pF unit, twice the 0.5 pF switch
xsel_r1_p  unit_r1 gsel1_b top_r vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; carries vcm at ss
xpark_r1_n unit_r1 gsel1_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static, carries vcm at ss
xpark_r1_p unit_r1 gsel1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; settles the parked plate within the hold, drive set by vcm, not vdd
xsel_s0_n  unit_s0 gsel0 top_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; matches CR
xsel_s0_p  unit_s0 gsel0_b top_s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; matches CR
xpark_s0_n unit_s0 gsel0_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xpark_s0_p unit_s0 gsel0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; matches CR
xsel_s1_n  unit_s1 gsel1 top_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; matches CR
xsel_s1_p  unit_s1 gsel1_b top_s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; matches CR
xpark_s1_n unit_s1 gsel1_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xpark_s1_p unit_s1 gsel1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; matches CR

* COLUMN SWITCHES
* Bootstrapped NMOS. The gate sits at col plus the stored supply while the switch is on, so the channel charge does not follow the column level, and the bank node sees only n+ junctions and a gate held at vss through the hold.
* At turn-on the top plate charges the gate while the hold-down still holds the bottom plate at vss, and it lets go only after the delayed phase. The slow follower then lifts the plate to col, so the gate never stands more than the stored supply above the bank node, which still holds the last crowbar level.
* The follower opens with the early phase 2 ns before the switch opens, so the capacitor no longer draws on the column, whose pixel drives it through 1 mS only. When the phase falls, xdrop lowers the plate with the gate still tied to the top, and xoff discharges the gate only after the delay, once the plate is down. No node then passes the boosted well or vss.
xcol_r        col gate_r bot_r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, its release scales with the stored supply
xboost_r      boost_r_top boost_r_bot sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 150 fF, 0.9 of vdd reaches the gate
xcharge_r_top   vdd pump_r boost_r_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS, so no p+ at vdd sits in the boosted well
xprime_r        vdd vdd pump_r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, keeps the pump a threshold below vdd
xpump_r          pump_r off_r sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; lifts the charge gate while the switch is off
xcharge_r_bot   boost_r_bot hold_r vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the plate until the gate is charged
xdrop_r         boost_r_bot p_shr_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, lowers the plate no faster than the gate follows
xpass_r         boost_r_top boost_r_ctl gate_r boost_r_top sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the gate
xctl_r_up       boost_r_ctl gate_r boost_r_top boost_r_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; opens xpass once xoff pulls the gate
xctl_r_down     boost_r_ctl gate_r boost_r_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds xpass on
xctl_r_cas      boost_r_ctl vdd boost_r_start vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the phase edge off the control node
xctl_r_start    boost_r_start p_shr boost_r_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the boost, small against its own edge
xoff_r_cas      gate_r vdd gate_r_off vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; keeps xoff below vdd
xoff_r          gate_r_off off_r vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; discharges the gate once the plate is down
xfollow_r_n     boost_r_bot p_shr_e col vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow, the boost lags the bank node
xfollow_r_p     boost_r_bot p_shr_e_b col vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow, the boost lags the bank node
xcol_s        col gate_s bot_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches CR
xboost_s      boost_s_top boost_s_bot sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; matches CR
xcharge_s_top   vdd pump_s boost_s_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xprime_s        vdd vdd pump_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches CR
xpump_s          pump_s off_s sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; matches CR
xcharge_s_bot   boost_s_bot hold_s vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xdrop_s         boost_s_bot p_shs_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches CR
xpass_s         boost_s_top boost_s_ctl gate_s boost_s_top sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches CR
xctl_s_up       boost_s_ctl gate_s boost_s_top boost_s_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches CR
xctl_s_down     boost_s_ctl gate_s boost_s_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches CR
xctl_s_cas      boost_s_ctl vdd boost_s_start vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xctl_s_start    boost_s_start p_shs boost_s_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches CR
xoff_s_cas      gate_s vdd gate_s_off vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches CR
xoff_s          gate_s_off off_s vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches CR
xfollow_s_n     boost_s_bot p_shs_e col vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches CR
xfollow_s_p     boost_s_bot p_shs_e_b col vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR

* TOP PLATE CLAMPS
* PMOS alone, because its channel charge follows vcm and not vdd.
xclamp_r  top_r p_shr_e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127 ; 350 ohm at ss, overlap 1.2 fF
xclamp_s  top_s p_shs_e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127 ; matches CR

* TOP PLATES TO OTA INPUTS
xtop_r    top_r p_top inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; in the p_amp loop, 60 ohm at V* = 0.39 V
xtop_s    top_s p_top inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; matches CR

* OTA RESET
xrst_p    inp p_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 300 ohm at V* = 0.39 V, its pole with the summing node trims the held noise
xrst_n    inn p_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches outp side

* CF OUTPUT PLATES TO VCM
* The plates return to vcm as soon as p_top falls, with p_amp, and not only when p_rst rises 2 ns later. A plate left floating at a railed output took the charge of the opening xcfa and rose above vdd.
xcfr_on_na cfr_on p_rst_b cfr_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series
xcfr_on_nb cfr_mid p_top vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series
xcfr_on_pa cfr_on p_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives two 4 um NMOS gates
xcfr_on_pb cfr_on p_top vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives two 4 um NMOS gates
xcfr_off_n cfr_off cfr_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two 8 um PMOS gates
xcfr_off_p cfr_off cfr_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xcfr_p_n  cf_p cfr_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, its charge sets the output CM
xcfr_p_p  cf_p cfr_off vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 2.3 kohm at ss, 97 ns to settle
xcfr_n_n  cf_n cfr_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches outp side
xcfr_n_p  cf_n cfr_off vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; matches outp side

* CF OUTPUT PLATES TO OUTPUTS
xcfa_p_n  cf_p amp outp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; in the feedback path, 280 ohm worst at ss
xcfa_p_p  cf_p p_amp_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; outputs reach 1.4 V
xcfa_n_n  cf_n amp outn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; matches outp side
xcfa_n_p  cf_n p_amp_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; matches outp side

* CROWBAR
* Bootstrapped NMOS. It conducts with the bottom nodes anywhere up to 1.6 V, and it puts no supply-tied part on them. It is boosted from bot_s, the lower node, because the reset level is never below the signal level.
* It closes after p_rst has opened, so the charge it draws from the bottom nodes moves the output CM only.
* Its boost circuit follows the sequence of the column switches. The follower on bot_s reaches the bottom plate through xjoin, which closes only after the hold-down has let go, so bot_s is never drained to vss.
xbar       bot_r gate_bar bot_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 8 um, its turn-on charge moves the output CM
xboost_bar      boost_bar_top boost_bar_bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, about 0.85 of vdd reaches the gate
xcharge_bar_top vdd pump_bar boost_bar_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS, so no p+ at vdd sits in the boosted well
xprime_bar      vdd vdd pump_bar vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, keeps the pump a threshold below vdd
xpump_bar        pump_bar off_bar sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; lifts the charge gate while the switch is off
xcharge_bar_bot boost_bar_bot hold_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds the plate until the gate is charged
xdrop_bar       boost_bar_bot p_amp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, lowers the plate no faster than the gate follows
xpass_bar       boost_bar_top boost_bar_ctl gate_bar boost_bar_top sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; drives the gate
xctl_bar_up     boost_bar_ctl gate_bar boost_bar_top boost_bar_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; opens xpass once xoff pulls the gate
xctl_bar_down   boost_bar_ctl gate_bar boost_bar_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds xpass on
xctl_bar_cas    boost_bar_ctl vdd boost_bar_start vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the phase edge off the control node
xctl_bar_start  boost_bar_start amp boost_bar_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the boost, small against its own edge
xoff_bar_cas    gate_bar vdd gate_bar_off vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; keeps xoff below vdd
xoff_bar        gate_bar_off off_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; discharges the gate once the plate is down
xfollow_bar     boost_bar_mid gate_bar bot_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, its charge lands on the joined node
xjoin_bar_n     boost_bar_bot join_bar boost_bar_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; closes after the plate is released
xjoin_bar_p     boost_bar_bot join_bar_b boost_bar_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; closes after the plate is released
xjoin_bar_na    join_bar p_amp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; opens at once when the phase falls
xjoin_bar_nb    join_bar hold_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xjoin_bar_pb    join_bar_mid hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series
xjoin_bar_pa    join_bar p_amp_b join_bar_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series
xjoin_bar_bn    join_bar_b join_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xjoin_bar_bp    join_bar_b join_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum

* MIM MET3 PLATE STRAYS (estimated)
cst_r_base  bot_r vss 10f
cst_r_g0    bot_r vss 10f
cst_r_g1a   bot_r vss 10f
cst_r_g1b   bot_r vss 10f
cst_s_base  bot_s vss 10f
cst_s_g0    bot_s vss 10f
cst_s_g1a   bot_s vss 10f
cst_s_g1b   bot_s vss 10f
cst_cf_p0   cf_p  vss 10f
cst_cf_p1   cf_p  vss 10f
cst_cf_n0   cf_n  vss 10f
cst_cf_n1   cf_n  vss 10f

* WIRE LOADS (estimated)
cw_col    col     vss 15f
cw_vcm    vcm     vss 10f
cw_bot_r  bot_r   vss 8f
cw_bot_s  bot_s   vss 8f
cw_top_r  top_r   vss 4f
cw_top_s  top_s   vss 4f
cw_inp    inp     vss 4f
cw_inn    inn     vss 4f
cw_cf_p   cf_p    vss 4f
cw_cf_n   cf_n    vss 4f
cw_outp   outp    vss 8f
cw_outn   outn    vss 8f
cw_amp_b  p_amp_b vss 6f
cw_amp    amp     vss 6f
cst_boost_r   boost_r_bot   vss 3f
cst_boost_s   boost_s_bot   vss 3f
cst_boost_bar boost_bar_bot vss 4f
.ends wrac_sample
