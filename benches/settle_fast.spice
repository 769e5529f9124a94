WRAC settling at 10 MS/s, gain 2, full-scale step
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
* Dark pixel first, then full scale.
vsl slevel 0 pwl(0 {fd_reset} 75n {fd_reset} 76n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb fast=1

.control
tran 0.1n 200n

* SETTLING
* benches/measure.tcl takes the step at 150 ns and the final value at 197 ns.
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vd

.endc
.end
