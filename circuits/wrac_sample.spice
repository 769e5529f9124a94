.subckt wrac_sample vdd vss col vcm gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp inp inn outp outn

* PHASE AND SELECT INVERTERS
xinv_rst_n   p_rst_b p_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two 8 um PMOS gates
xinv_rst_p   p_rst_b p_rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shre_n  p_shr_e_b p_shr_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp gate, sub-ns edge
xinv_shre_p  p_shr_e_b p_shr_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2:1 for equal edges
xinv_shr_n   p_shr_b p_shr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; col PMOS and dummy gates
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
* A deselected unit has its top plate tied to its own bottom plate, so it holds no charge and draws none from CF.
xsel_r0_n  unit_r0 gsel0 top_r vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 0.5 pF unit, tau under 1 ns with the clamp
xsel_r0_p  unit_r0 gsel0_b top_r vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; carries vcm at ss
xtie_r0_n  unit_r0 gsel0_b bot_r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static short, small
xtie_r0_p  unit_r0 gsel0 bot_r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static short, its n-well couples vdd to bot_r
xsel_r1_n  unit_r1 gsel1 top_r vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; 1 pF unit, twice the 0.5 pF switch
xsel_r1_p  unit_r1 gsel1_b top_r vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; carries vcm at ss
xtie_r1_n  unit_r1 gsel1_b bot_r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static short, small
xtie_r1_p  unit_r1 gsel1 bot_r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static short, its n-well couples vdd to bot_r
xsel_s0_n  unit_s0 gsel0 top_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; matches CR
xsel_s0_p  unit_s0 gsel0_b top_s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; matches CR
xtie_s0_n  unit_s0 gsel0_b bot_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xtie_s0_p  unit_s0 gsel0 bot_s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR
xsel_s1_n  unit_s1 gsel1 top_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; matches CR
xsel_s1_p  unit_s1 gsel1_b top_s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; matches CR
xtie_s1_n  unit_s1 gsel1_b bot_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches CR
xtie_s1_p  unit_s1 gsel1 bot_s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches CR

* COLUMN SWITCHES
* The PMOS has its bank node on the four inner drain strips, so only half the n-well junction loads the floating bottom node. That junction couples vdd into the held sample.
xcol_r_n  col p_shr bot_r vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; 370 ohm worst at ss, 0.74 ns on 2 pF
xcol_r_p  bot_r p_shr_b col vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 ; alone above 0.9 V at ss
xcol_s_n  col p_shs bot_s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; matches CR
xcol_s_p  bot_s p_shs_b col vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 ; matches CR

* COLUMN SWITCH DUMMIES
* Each dummy turns on as its col switch turns off and takes back the signal-dependent part of the TG channel charge, because the floating bottom node holds the sample after p_top. The NMOS alone is used, since a PMOS dummy would be on in one bank and off in the other during p_top.
xdum_r    bot_r p_shr_b bot_r vss sky130_fd_pr__nfet_01v8_lvt w=18.5 l=0.35 nf=4 ad=5.37 as=5.37 pd=39.3 ps=39.3 ; centres the gain 2 error between ss_cold and ff_hot
xdum_s    bot_s p_shs_b bot_s vss sky130_fd_pr__nfet_01v8_lvt w=18.5 l=0.35 nf=4 ad=5.37 as=5.37 pd=39.3 ps=39.3 ; matches CR

* COLUMN SIDE DUMMIES
* The pixel's transfer pulse follows p_shr by 1.4 ns, so the column is still recovering from the CR switch's release when FD is isolated. The NMOS release scales with vdd, and this dummy takes it back on the column side. Without it a supply step moves the transferred signal level.
xcdum_r   col p_shr_b col vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; half the col NMOS, trimmed on the supply tone
xcdum_s   col p_shs_b col vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; matches CR

* TOP PLATE CLAMPS
* PMOS alone, because its channel charge follows vcm and not vdd.
xclamp_r  top_r p_shr_e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127 ; 350 ohm at ss, overlap 1.2 fF
xclamp_s  top_s p_shs_e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=127 ps=127 ; matches CR

* TOP PLATES TO OTA INPUTS
xtop_r    top_r p_top inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; in the p_amp loop, 60 ohm at V* = 0.39 V
xtop_s    top_s p_top inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 ; matches CR

* OTA RESET
xrst_p    inp p_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; 150 ohm at V* = 0.39 V, injection near 3 fC
xrst_n    inn p_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; matches outp side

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
* NMOS alone. A PMOS here puts its n-well junctions and its p_amp_b gate, both at vdd through the hold, on the floating bottom nodes. The channel charge drawn when the crowbar closes moves the output CM, so it stays small.
xbar_n    bot_r p_amp bot_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; 1.5 times the old NMOS, to make up for the PMOS half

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
.ends wrac_sample
