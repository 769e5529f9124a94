.subckt wrac_sample vdd vss col vcm gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp inp inn outp outn

* PHASE AND SELECT INVERTERS
xinv_rst_n   p_rst_b p_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two 8 um PMOS gates
xinv_rst_p   p_rst_b p_rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shre_n  p_shr_e_b p_shr_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp gate, sub-ns edge
xinv_shre_p  p_shr_e_b p_shr_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shr_n   p_shr_b p_shr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; boost precharge and gate discharge
xinv_shr_p   p_shr_b p_shr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shse_n  p_shs_e_b p_shs_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as p_shr_e
xinv_shse_p  p_shs_e_b p_shs_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as p_shr_e
xinv_shs_n   p_shs_b p_shs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as p_shr
xinv_shs_p   p_shs_b p_shs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as p_shr
xinv_amp_n   p_amp_b p_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; doubled for 144 um of TG PMOS gate
xinv_amp_p   p_amp_b p_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 2:1 for equal edges
xinv_gs0_n   gsel0_b gsel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static select
xinv_gs0_p   gsel0_b gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static select
xinv_gs1_n   gsel1_b gsel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static select
xinv_gs1_p   gsel1_b gsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static select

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
* The stored supply follows col through xfollow, which opens with the early phase 2 ns before the gate falls. The capacitor then no longer draws on the column while the gate discharges, since the pixel drives col through 1 mS only.
* At turn-on the bank node still holds the last crowbar level, up to 0.43 V below col. The gate rises to most of vdd first and the slow xfollow lifts it by the column level over a few ns, so the gate never stands more than the stored supply above the bank node.
xcol_r        col gate_r bot_r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, its release scales with the stored supply
xboost_r      boost_r_top boost_r_bot sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 150 fF, 0.9 of vdd reaches the gate
xcharge_r_top boost_r_top gate_r vdd boost_r_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on the boosted node
xcharge_r_bot boost_r_bot p_shr_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges the stored supply
xpass_r       boost_r_top boost_r_ctl gate_r boost_r_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the gate
xctl_r_up     boost_r_ctl gate_r boost_r_top boost_r_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the start device must win
xctl_r_down   boost_r_ctl gate_r boost_r_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds xpass at the stored supply
xctl_r_start  boost_r_ctl p_shr boost_r_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the boost
xoff_r_cas    gate_r vdd gate_r_off vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps xoff below vdd
xoff_r        gate_r_off p_shr_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outruns xpass at turn-off
xfollow_r_n   boost_r_bot p_shr_e col vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow, the boost lags the bank node
xfollow_r_p   boost_r_bot p_shr_e_b col vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow, the boost lags the bank node
xcol_s        col gate_s bot_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches CR
xboost_s      boost_s_top boost_s_bot sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; matches CR
xcharge_s_top boost_s_top gate_s vdd boost_s_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xcharge_s_bot boost_s_bot p_shs_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xpass_s       boost_s_top boost_s_ctl gate_s boost_s_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xctl_s_up     boost_s_ctl gate_s boost_s_top boost_s_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches CR
xctl_s_down   boost_s_ctl gate_s boost_s_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches CR
xctl_s_start  boost_s_ctl p_shs boost_s_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xoff_s_cas    gate_s vdd gate_s_off vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xoff_s        gate_s_off p_shs_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xfollow_s_n   boost_s_bot p_shs_e col vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches CR
xfollow_s_p   boost_s_bot p_shs_e_b col vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR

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
xcfr_p_n  cf_p p_rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, its charge sets the output CM
xcfr_p_p  cf_p p_rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 2.3 kohm at ss, 97 ns to settle
xcfr_n_n  cf_n p_rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches outp side
xcfr_n_p  cf_n p_rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; matches outp side

* CF OUTPUT PLATES TO OUTPUTS
xcfa_p_n  cf_p p_amp outp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; in the feedback path, 280 ohm worst at ss
xcfa_p_p  cf_p p_amp_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; outputs reach 1.4 V
xcfa_n_n  cf_n p_amp outn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; matches outp side
xcfa_n_p  cf_n p_amp_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; matches outp side

* CROWBAR
* Bootstrapped NMOS. It conducts with the bottom nodes anywhere up to 1.6 V, and it puts no supply-tied part on them. It is boosted from bot_s, the lower node, because the reset level is never below the signal level.
* It closes after p_rst has opened, so the charge it draws from the bottom nodes moves the output CM only.
xbar       bot_r gate_bar bot_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 8 um, its turn-on charge moves the output CM
xboost_bar      boost_bar_top boost_bar_bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, about 0.85 of vdd reaches the gate
xcharge_bar_top boost_bar_top gate_bar vdd boost_bar_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on the boosted node
xcharge_bar_bot boost_bar_bot p_amp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges the stored supply
xpass_bar       boost_bar_top boost_bar_ctl gate_bar boost_bar_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the gate
xctl_bar_up     boost_bar_ctl gate_bar boost_bar_top boost_bar_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the start device must win
xctl_bar_down   boost_bar_ctl gate_bar boost_bar_bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds xpass at the stored supply
xctl_bar_start  boost_bar_ctl p_amp boost_bar_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the boost
xoff_bar_cas    gate_bar vdd gate_bar_off vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps xoff below vdd
xoff_bar        gate_bar_off p_amp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outruns xpass at turn-off
xfollow_bar     boost_bar_bot gate_bar bot_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, its charge lands on the joined node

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
cst_boost_r   boost_r_bot   vss 3f
cst_boost_s   boost_s_bot   vss 3f
cst_boost_bar boost_bar_bot vss 4f
.ends wrac_sample
