WRAC gain and offset at gain 2, two CDS inputs
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_low=0.1 fd_high=0.42
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_low} 350n {fd_reset - fd_low} 351n {fd_reset - fd_high})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 600n
let vd = v(outp) - v(outn)

* CDS INPUTS AND OUTPUTS
meas tran reset_low find v(col) at=239.5n
meas tran signal_low find v(col) at=279.5n
meas tran out_low find vd at=396n
meas tran reset_high find v(col) at=439.5n
meas tran signal_high find v(col) at=479.5n
meas tran out_high find vd at=596n

* SLOPE AND INTERCEPT
let in_low = reset_low - signal_low
let in_high = reset_high - signal_high
let slope = (out_high - out_low) / (in_high - in_low)
let gain_error_pct = (slope / 2 - 1) * 100
let offset_mv = (out_low - slope * in_low) * 1e3
print gain_error_pct
print offset_mv
.endc
.end
