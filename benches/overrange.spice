WRAC over-range pixel at gain 2 and the in-range conversion after it
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45 fd_over=0.7
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}

* PIXEL SEQUENCE
* Dark, full scale, over range, full scale. The last cycle repeats the second, so any memory of the
* overload shows as the difference between their outputs.
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full}
+ 350n {fd_reset - fd_full} 351n {fd_reset - fd_over} 550n {fd_reset - fd_over} 551n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
save v(outp) v(outn) v(col)
tran 0.1n 800n
let vd = v(outp) - v(outn)

* OVER-RANGE CYCLE
* The ideal output is gain 2 times the column CDS, with no clipping.
meas tran col_reset_over find v(col) at=439.5n
meas tran col_signal_over find v(col) at=479.5n
let over_ideal_v = 2 * (col_reset_over - col_signal_over)
print over_ideal_v
meas tran over_out_v find vd at=596n
meas tran over_outp_v find v(outp) at=596n
meas tran over_outn_v find v(outn) at=596n

* RECOVERY
* The bench pixel itself settles a few mV differently after the overload, so the memory is taken as the
* change of the channel's own error (output less gain 2 times the column CDS), not of the output.
meas tran col_reset_before find v(col) at=239.5n
meas tran col_signal_before find v(col) at=279.5n
meas tran out_before find vd at=396n
meas tran col_reset_after find v(col) at=639.5n
meas tran col_signal_after find v(col) at=679.5n
meas tran out_after find vd at=796n
let error_before = out_before - 2 * (col_reset_before - col_signal_before)
let error_after = out_after - 2 * (col_reset_after - col_signal_after)
let before_err_pct_fs = abs(error_before) * 100
let after_err_pct_fs = abs(error_after) * 100
let memory_mv = (error_after - error_before) * 1e3
print before_err_pct_fs
print after_err_pct_fs
print memory_mv
.endc
.end
