.include wrac_bias.spice
.include wrac_sample.spice
.include wrac_cmff.spice
.include wrac_out.spice

.subckt wrac vdd vss col vcm iref en gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp outp outn
xbias vdd vss iref en pb nb wrac_bias
xsample vdd vss col vcm gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp inp inn outp outn wrac_sample
xcmff vdd vss en inp inn o1p o1n x1 y2 pb nb wrac_cmff
xout vdd vss en o1p o1n outp outn x1 y2 nb wrac_out
.ends wrac
