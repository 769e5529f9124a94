WRAC output common mode over the pixel reset-level sweep, every gain, full-scale signal
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}

* GAIN SEQUENCE
* Cycles 0 to 3 at gain 2, 4 to 6 at gain 1, 7 to 9 at gain 0.5.
vg0 g0_src 0 pwl(0 {vdd} 1401n {vdd} 1401.3n 0)
vg1 g1_src 0 pwl(0 {vdd} 801n {vdd} 801.3n 0)
rg0 g0_src gsel0 200
rg1 g1_src gsel1 200

* RESET LEVEL SEQUENCE
* 1.2, 1.4 and 1.6 V at each gain, changed while the reset transistor is off.
vrl rlevel 0 pwl(0 1.2 350n 1.2 351n 1.4 550n 1.4 551n 1.6
+ 750n 1.6 751n 1.2 950n 1.2 951n 1.4 1150n 1.4 1151n 1.6
+ 1350n 1.6 1351n 1.2 1550n 1.2 1551n 1.4 1750n 1.4 1751n 1.6)
bsl slevel 0 v = v(rlevel) - {fd_full}
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 2000n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
compose gains values 2 2 2 2 1 1 1 0.5 0.5 0.5

* READINGS EACH CYCLE
* benches/measure.tcl takes the CM error against vcm and the full-scale error of each cycle.
let gain_cycle = vector(9)
let cds_in_cycle = vector(9)
let out_cycle = vector(9)
let cm_cycle = vector(9)
let k = 1
while k < 10
  let t_reset = k * 200n + 39.5n
  let t_signal = k * 200n + 79.5n
  let t_out = k * 200n + 196n
  meas tran col_reset find v(col) at=$&t_reset
  meas tran col_signal find v(col) at=$&t_signal
  meas tran out find vd at=$&t_out
  meas tran out_cm find vc at=$&t_out
  let row = k - 1
  let gain_cycle[row] = gains[k]
  let cds_in_cycle[row] = col_reset - col_signal
  let out_cycle[row] = out
  let cm_cycle[row] = out_cm
  let k = k + 1
end

* TABLE
set tran_plot = $curplot
setplot new
compose cycle values 1 2 3 4 5 6 7 8 9
let gain = {$tran_plot}.gain_cycle
let cds_in = {$tran_plot}.cds_in_cycle
let out = {$tran_plot}.out_cycle
let out_cm = {$tran_plot}.cm_cycle
setscale cycle
set wr_singlescale
set wr_vecnames
wrdata cmsweep_cycles.txt gain cds_in out out_cm
.endc
.end
