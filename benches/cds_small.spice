WRAC small and full-scale CDS at both ends of the pixel reset-level sweep, every gain
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_low=1.2 fd_high=1.6 fd_small=4m fd_full=0.45
* Tighter than the other benches, because 2% of the small step at gain 0.5 is only 40 uV at the output.
.options reltol=1e-5

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}

* GAIN SEQUENCE
* Cycles 0 to 8 at gain 2, 9 to 16 at gain 1, 17 to 24 at gain 0.5.
vg0 g0_src 0 pwl(0 {vdd} 3401n {vdd} 3401.3n 0)
vg1 g1_src 0 pwl(0 {vdd} 1801n {vdd} 1801.3n 0)
rg0 g0_src gsel0 200
rg1 g1_src gsel1 200

* RESET LEVEL SEQUENCE
* Low and high end at each gain, changed while the reset transistor is off.
vrl rlevel 0 pwl(0 {fd_low} 950n {fd_low} 951n {fd_high} 1750n {fd_high} 1751n {fd_low}
+ 2550n {fd_low} 2551n {fd_high} 3350n {fd_high} 3351n {fd_low} 4150n {fd_low} 4151n {fd_high})

* PIXEL SEQUENCE
* Full scale, two dark cycles and the small step in turn at each reset level and gain, from cycle 1 on.
* The small step is read against the second dark cycle, so both follow a dark cycle and the lag of
* the full-scale one drops out.
vstep step 0 pwl(0 0 150n 0 151n {fd_full} 350n {fd_full} 351n 0 750n 0 751n {fd_small}
+ 950n {fd_small} 951n {fd_full} 1150n {fd_full} 1151n 0 1550n 0 1551n {fd_small}
+ 1750n {fd_small} 1751n {fd_full} 1950n {fd_full} 1951n 0 2350n 0 2351n {fd_small}
+ 2550n {fd_small} 2551n {fd_full} 2750n {fd_full} 2751n 0 3150n 0 3151n {fd_small}
+ 3350n {fd_small} 3351n {fd_full} 3550n {fd_full} 3551n 0 3950n 0 3951n {fd_small}
+ 4150n {fd_small} 4151n {fd_full} 4350n {fd_full} 4351n 0 4750n 0 4751n {fd_small})
bsl slevel 0 v = v(rlevel) - v(step)
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 5000n
let vd = v(outp) - v(outn)
compose gains values 2 2 1 1 0.5 0.5

* READINGS EACH CASE
* benches/measure.tcl reads the small step against the dark cycle just before it, so the offset
* cancels, and takes the full-scale error of the first cycle.
let gain_case = vector(6)
let full_in_case = vector(6)
let full_out_case = vector(6)
let dark_in_case = vector(6)
let dark_out_case = vector(6)
let small_in_case = vector(6)
let small_out_case = vector(6)
let case = 0
while case < 6
  let k = 1 + 4 * case
  let t_reset = k * 200n + 39.5n
  let t_signal = k * 200n + 79.5n
  let t_out = k * 200n + 196n
  meas tran full_reset find v(col) at=$&t_reset
  meas tran full_signal find v(col) at=$&t_signal
  meas tran full_out find vd at=$&t_out

  let t_reset = t_reset + 400n
  let t_signal = t_signal + 400n
  let t_out = t_out + 400n
  meas tran dark_reset find v(col) at=$&t_reset
  meas tran dark_signal find v(col) at=$&t_signal
  meas tran dark_out find vd at=$&t_out

  let t_reset = t_reset + 200n
  let t_signal = t_signal + 200n
  let t_out = t_out + 200n
  meas tran small_reset find v(col) at=$&t_reset
  meas tran small_signal find v(col) at=$&t_signal
  meas tran small_out find vd at=$&t_out

  let gain_case[case] = gains[case]
  let full_in_case[case] = full_reset - full_signal
  let full_out_case[case] = full_out
  let dark_in_case[case] = dark_reset - dark_signal
  let dark_out_case[case] = dark_out
  let small_in_case[case] = small_reset - small_signal
  let small_out_case[case] = small_out
  let case = case + 1
end

* TABLE
set tran_plot = $curplot
setplot new
compose case values 0 1 2 3 4 5
let gain = {$tran_plot}.gain_case
let full_in = {$tran_plot}.full_in_case
let full_out = {$tran_plot}.full_out_case
let dark_in = {$tran_plot}.dark_in_case
let dark_out = {$tran_plot}.dark_out_case
let small_in = {$tran_plot}.small_in_case
let small_out = {$tran_plot}.small_out_case
setscale case
set wr_singlescale
set wr_vecnames
wrdata cds_small_cases.txt gain full_in full_out dark_in dark_out small_in small_out
.endc
.end
