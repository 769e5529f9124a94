WRAC model transfer parameters, a dark cycle and a half-scale cycle at gain 2
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_half=0.22
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_half})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 400n
wrdata model_transfer.txt v(col) v(xtb.vcm) v(xtb.p_shr_e) v(xtb.p_shs_e) v(xtb.p_amp) v(outp) v(outn)
.endc
.end
