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

* OVER-RANGE CYCLE AND RECOVERY
* benches/measure.tcl takes the over-range output against gain 2 times the column CDS, with no
* clipping, and the change of the channel's error from the full-scale cycle before to the one after.
let outp = v(outp)
let outn = v(outn)
let col = v(col)
set wr_singlescale
set wr_vecnames
wrdata overrange_wave.txt outp outn col
.endc
.end
