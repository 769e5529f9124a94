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

* POINTS FOR THE SLOPE AND INTERCEPT
* benches/measure.tcl fits the line through the two points. A table needs a plot whose scale has
* its length, hence the new plot.
set tran_plot = $curplot
setplot new
let cds_in = vector(2)
let out = vector(2)
let cds_in[0] = {$tran_plot}.reset_low - {$tran_plot}.signal_low
let cds_in[1] = {$tran_plot}.reset_high - {$tran_plot}.signal_high
let out[0] = {$tran_plot}.out_low
let out[1] = {$tran_plot}.out_high
setscale cds_in
set wr_singlescale
set wr_vecnames
wrdata gain_points.txt out
.endc
.end
