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
* benches/measure.tcl takes the step at 150 ns, the read instant at 197 ns and the settled value
* from the held run below.
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vd

* HELD AMPLIFY PHASE
* The same step again, stopped 1 ns before the read instant and continued with every phase and
* pixel control held at its level there, so that the output settles fully. measure.tcl takes the
* settled value from the end of this run. ngspice logs the stop as "Too many iterations without
* convergence", and the run then resumes to its end.
reset
stop when time > 196n
tran 0.1n 550n
alter @v.xtb.vu_amp[pulse] = [ 1 1 0 1n 1n 1u 2u ]
alter @v.xtb.vu_top[pulse] = [ 1 1 0 1n 1n 1u 2u ]
alter @v.xtb.vu_bottom[pulse] = [ 1 1 0 1n 1n 1u 2u ]
alter @v.xtb.vu_track[pulse] = [ 1 1 0 1n 1n 1u 2u ]
alter @v.xtb.vu_track_b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vu_rst[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vu_shr_e[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vu_shr[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vu_shs_e[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vu_shs[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @v.xtb.vrst[pulse] = [ 1 1 0 1n 1n 1u 2u ]
alter @v.xtb.vtx[pulse] = [ 0 0 0 1n 1n 1u 2u ]
delete all
resume
let vd = v(outp) - v(outn)
wrdata settle_hold.txt vd
.endc
.end
