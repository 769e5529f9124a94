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
let vd = v(outp) - v(outn)
meas tran vfinal find vd at=197n
let tol = 1e-3 * abs(vfinal)
let verr = abs(vd - vfinal)
meas tran tsettled when verr=$&tol cross=last from=150n to=197n
let settle_ns = (tsettled - 150n) * 1e9
print settle_ns

.endc
.end
