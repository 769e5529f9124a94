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
* benches/measure.tcl reads each run's output at the ADC edge (396 ns) against the nominal run's.
set wr_singlescale
set wr_vecnames

* NOMINAL RUN
save v(outp) v(outn)
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata supply_vcm_nominal.txt vd vc

* VCM 50 MV LOW
alter v.xtb.vvcm dc = 0.85
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata supply_vcm_vcm_low.txt vd vc

* VCM 50 MV HIGH
alter v.xtb.vvcm dc = 0.95
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata supply_vcm_vcm_high.txt vd vc

* SUPPLY STEP IN SAMPLING
* 60 ns into cycle 1, while CR holds the reset level and CS tracks the signal.
alterparam step=0.1
alterparam step_at=260n
reset
alter v.xtb.vvcm dc = 0.9
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata supply_vcm_step_sample.txt vd vc

* SUPPLY STEP IN AMPLIFY
alterparam step_at=349n
reset
alter v.xtb.vvcm dc = 0.9
tran 0.1n 400n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata supply_vcm_step_amp.txt vd vc
.endc
.end
