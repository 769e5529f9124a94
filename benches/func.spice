WRAC function over eight cycles, every gain, dark and full scale alternating
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vrl rlevel 0 {fd_reset}

* GAIN SEQUENCE
* Cycles 0 to 2 at gain 2, 3 and 4 at gain 1, 5 and 6 at gain 0.5, 7 and 8 at gain 2.
* Gain pins change 1 ns into a cycle, after the previous output was taken.
vg0 g0_src 0 pwl(0 {vdd} 1001n {vdd} 1001.3n 0 1401n 0 1401.3n {vdd})
vg1 g1_src 0 pwl(0 {vdd} 601n {vdd} 601.3n 0 1401n 0 1401.3n {vdd})
rg0 g0_src gsel0 200
rg1 g1_src gsel1 200

* PIXEL SEQUENCE
* Full scale in the even cycles from 2 on, dark otherwise.
vsl slevel 0 pwl(0 {fd_reset} 350n {fd_reset} 351n {fd_reset - fd_full}
+ 550n {fd_reset - fd_full} 551n {fd_reset} 750n {fd_reset} 751n {fd_reset - fd_full}
+ 950n {fd_reset - fd_full} 951n {fd_reset} 1150n {fd_reset} 1151n {fd_reset - fd_full}
+ 1350n {fd_reset - fd_full} 1351n {fd_reset} 1550n {fd_reset} 1551n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 1800n
let vd = v(outp) - v(outn)
compose gains values 2 2 2 1 1 0.5 0.5 2 2

* READINGS EACH CYCLE
* benches/measure.tcl takes the full-scale error of each cycle.
let gain_cycle = vector(8)
let cds_in_cycle = vector(8)
let out_cycle = vector(8)
let k = 1
while k < 9
  let t_reset = k * 200n + 39.5n
  let t_signal = k * 200n + 79.5n
  let t_out = k * 200n + 196n
  meas tran col_reset find v(col) at=$&t_reset
  meas tran col_signal find v(col) at=$&t_signal
  meas tran out find vd at=$&t_out
  let row = k - 1
  let gain_cycle[row] = gains[k]
  let cds_in_cycle[row] = col_reset - col_signal
  let out_cycle[row] = out
  let k = k + 1
end

* TABLE
set tran_plot = $curplot
setplot new
compose cycle values 1 2 3 4 5 6 7 8
let gain = {$tran_plot}.gain_cycle
let cds_in = {$tran_plot}.cds_in_cycle
let out = {$tran_plot}.out_cycle
setscale cycle
set wr_singlescale
set wr_vecnames
wrdata func_cycles.txt gain cds_in out
.endc
.end
