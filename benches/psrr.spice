WRAC rejection of a 1 MHz supply tone at every gain, against a quiet run of the same sample
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_mid=0.22 tone=0
.param g0=1 g1=1
.options reltol=1e-6

vsup vdd 0 dc {vdd} sin({vdd} {tone} 1meg)
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {g0 * vdd}
vg1 gsel1 0 {g1 * vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 {fd_reset - fd_mid}
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
* Gain codes 2, 1 and 0.5.
compose code0 values 1 1 0
compose code1 values 1 0 0
foreach gain_case 0 1 2
  let g0 = code0[$gain_case]
  let g1 = code1[$gain_case]
  alterparam g0=$&g0
  alterparam g1=$&g1

* QUIET RUN
  alterparam tone=0
  reset
  tran 0.1n 1200n 0 0.03n
  set quiet_run = $curplot
  let vd = v(outp) - v(outn)
  compose quiet values 0 0 0 0 0
  let k = 1
  while k < 6
    let t_out = k * 200n + 196n
    let out = 1e3
    meas tran out find vd at=$&t_out
    let quiet[k - 1] = out
    let k = k + 1
  end

* 50 MV TONE
* Five cycles span one period of the tone, so every phase of it meets the two sampling instants.
* A failed measurement leaves out at 1 kV, with opposite signs in the two runs, so the figure fails.
  alterparam tone=0.05
  reset
  tran 0.1n 1200n 0 0.03n
  let quiet_out = {$quiet_run}.quiet
  let vd = v(outp) - v(outn)
  let worst = 0
  let k = 1
  while k < 6
    let t_out = k * 200n + 196n
    let out = -1e3
    meas tran out find vd at=$&t_out
    let drift = abs(out - quiet_out[k - 1])
    if drift > worst
      let worst = drift
    end
    let k = k + 1
  end
  let psrr_db = 20 * log10(0.05 / worst)
  print psrr_db
end
.endc
.end
