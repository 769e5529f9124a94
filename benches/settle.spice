WRAC settling and power, gain 2, full-scale step
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}
* Dark pixel first, then full scale, so the step starts from the previous cycle's level.
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 400n

* PIN RECORD
* The model bench replays these pins into the real-number model.
wrdata settle_pins.txt v(col) v(xtb.vcm) v(vdd) v(en) v(gsel0) v(gsel1) v(xtb.p_rst) v(xtb.p_shr_e) v(xtb.p_shr) v(xtb.p_shs_e) v(xtb.p_shs) v(xtb.p_top) v(xtb.p_amp) v(outp) v(outn)

* SETTLING AND POWER
* benches/measure.tcl takes the step at 300 ns, the final value at 396 ns and the mean supply power
* over 200 to 400 ns.
let vd = v(outp) - v(outn)
let psup = -v(vdd) * i(vsup)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vd psup
.endc
.end
