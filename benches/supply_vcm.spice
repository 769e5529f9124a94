WRAC full-scale output at gain 2 with vcm off 0.9 V and with a supply step, against a nominal run
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.param step=0 step_at=349n
.options reltol=1e-4

* SUPPLY
* A 1 ns step of -step at step_at. The phase drivers and the ADC switches ride on vdd and step with it.
vsup vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 1n} {vdd - step})
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
* NOMINAL RUN
save v(outp) v(outn)
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran nominal_out_v find vd at=396n
meas tran nominal_cm_v find vc at=396n
setplot const
let nominal_out = tran1.nominal_out_v

* VCM 50 MV LOW
alter v.xtb.vvcm dc = 0.85
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran vcm_low_out_v find vd at=396n
meas tran vcm_low_cm_v find vc at=396n
let vcm_low_fs_mv = (vcm_low_out_v - nominal_out) * 1e3
print vcm_low_fs_mv

* VCM 50 MV HIGH
alter v.xtb.vvcm dc = 0.95
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran vcm_high_out_v find vd at=396n
meas tran vcm_high_cm_v find vc at=396n
let vcm_high_fs_mv = (vcm_high_out_v - nominal_out) * 1e3
print vcm_high_fs_mv

* SUPPLY STEP IN SAMPLING
* 60 ns into cycle 1, while CR holds the reset level and CS tracks the signal.
alterparam step=0.1
alterparam step_at=260n
reset
alter v.xtb.vvcm dc = 0.9
tran 0.1n 400n
let vd = v(outp) - v(outn)
meas tran step_sample_out_v find vd at=396n
let step_sample_mv = (step_sample_out_v - nominal_out) * 1e3
print step_sample_mv

* SUPPLY STEP IN AMPLIFY
alterparam step_at=349n
reset
alter v.xtb.vvcm dc = 0.9
tran 0.1n 400n
let vd = v(outp) - v(outn)
meas tran step_amp_out_v find vd at=396n
let step_amp_mv = (step_amp_out_v - nominal_out) * 1e3
print step_amp_mv
.endc
.end
