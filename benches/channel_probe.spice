.include ../circuits/wrac_bias.spice
.include ../circuits/wrac_sample.spice
.include ../circuits/wrac_cmff.spice
.include ../circuits/wrac_out.spice
.include adc_load.spice
.include reference.spice

* Channel with static phases for small-signal benches. Each net between the OTA blocks comes out
* as a driving side (a) and a receiving side (b), so that a deck can open one loop there. The deck's
* parameters rst, amp, g0, g1 and vshift set the phase, the gain code and the amplify-phase DC point.
.subckt channel_probe vdd o1p_a o1p_b o1n_a o1n_b x1_a x1_b y2_a y2_b inp inn outp outn
xbias vdd 0 iref en pb nb wrac_bias
xsample vdd 0 col vcm gsel0 gsel1 p_rst low low low low p_top p_amp inp inn outp outn wrac_sample
xcmff vdd 0 en inp inn o1p_a o1n_a x1_a y2_b pb nb wrac_cmff
xout vdd 0 en o1p_b o1n_b outp outn x1_b y2_a nb wrac_out
xadc outp outn 0 adc_caps

* STATIC PHASES AND GAIN CODE
ven en 0 {vdd}
vg0 g0_src 0 {g0 * vdd}
vg1 g1_src 0 {g1 * vdd}
vrst rst_src 0 {rst * vdd}
vamp amp_src 0 {amp * vdd}
vtop top_src 0 {vdd}
rg0 g0_src gsel0 200
rg1 g1_src gsel1 200
rrst rst_src p_rst 200
ramp amp_src p_amp 200
rtop top_src p_top 200

* AMPLIFY-PHASE DC POINT
* CF holds vcm - V* in the amplify phase. A 1 MH path with that shift sets the same DC point, is
* open above 1 kHz (6 Gohm) and makes no noise. A resistive path of 10 Tohm left the DC point to the
* leakage of the open switches.
ldcp outp shiftp 1meg
ldcn outn shiftn 1meg
vdcp shiftp inp {vshift}
vdcn shiftn inn {vshift}

* FLOATING-NODE DC ANCHORS
* With the column switches open the bank bottom plates float, and an operating point left to the
* leakage of the open switches fell back to ngspice's transient start. Each floating node has 1 MH
* to the level that the transient shows in the same phase, which is open above 1 kHz.
* Bottom plates in both phases: V* + col - vcm, the sampled column level carried up with the tops.
* Crowbar boost top in the amplify phase: the bottom plates plus 0.85 vdd, the stored supply after
* its division by the gate load (vdd in the reset phase, where the precharge drives it).
banchor anchor 0 v = (v(inp) + v(inn)) / 2 + v(col) - v(vcm)
banchor_boost anchor_boost 0 v = {amp} * (v(anchor) + 0.85 * v(vdd)) + (1 - {amp}) * v(vdd)
lanchor_r xsample.bot_r anchor 1meg
lanchor_s xsample.bot_s anchor 1meg
lanchor_boost xsample.boost_bar_top anchor_boost 1meg

* CHIP SIDE
vlow low 0 0
vcol col 0 1.0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
cvcm vcm 0 1n
xref vdd 0 iref reference
.ends channel_probe
