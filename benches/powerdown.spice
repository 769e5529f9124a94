WRAC power-down with the phases running, then the first conversions after en rises, gain 2
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}

* ENABLE
* Low for cycles 0 and 1, high 1 ns into cycle 2, so cycle 2 is the first full conversion.
ven en 0 pwl(0 0 401n 0 401.3n {vdd})

* Dark pixel in cycle 0, full scale from cycle 1 on.
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
save v(outp) v(outn) v(col) v(xtb.xdut.inp) v(xtb.xdut.inn) vsup#branch
save @m.xtb.xref.xdiode.msky130_fd_pr__pfet_01v8[id] @m.xtb.xref.xsource.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 800n

* OFF STATE AND FIRST CONVERSIONS
* benches/measure.tcl takes the means and extremes over cycle 1 and the errors of the two conversions
* after en rises. The bench reference keeps drawing its two 10 uA branches from vdd, so they are
* written apart and taken off the supply current. The OTA inputs float near vdd while off, and the
* phase edges can lift them above it.
let ref_branches = abs(@m.xtb.xref.xdiode.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtb.xref.xsource.msky130_fd_pr__pfet_01v8[id])
let isup = -i(vsup) - ref_branches
let ota_inp = v(xtb.xdut.inp)
let ota_inn = v(xtb.xdut.inn)
let outp = v(outp)
let outn = v(outn)
let col = v(col)
set wr_singlescale
set wr_vecnames
wrdata powerdown_wave.txt outp outn col ota_inp ota_inn isup ref_branches
.endc
.end
