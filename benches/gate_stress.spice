WRAC largest gate-to-terminal voltage of the boosted switches at the top of the reset sweep
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.6 fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full} 350n {fd_reset - fd_full} 351n {fd_reset})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
* A full-scale cycle, then a dark one, which closes the column switches on the largest step from the
* crowbar level and boosts the crowbar from the highest bottom level.
tran 0.05n 600n 0 0.05n
let gate_col_r = v(xtb.xdut.xsample.gate_r) - v(col)
let gate_bank_r = v(xtb.xdut.xsample.gate_r) - v(xtb.xdut.xsample.bot_r)
let gate_col_s = v(xtb.xdut.xsample.gate_s) - v(col)
let gate_bank_s = v(xtb.xdut.xsample.gate_s) - v(xtb.xdut.xsample.bot_s)
let gate_bar_r = v(xtb.xdut.xsample.gate_bar) - v(xtb.xdut.xsample.bot_r)
let gate_bar_s = v(xtb.xdut.xsample.gate_bar) - v(xtb.xdut.xsample.bot_s)

* EVERY TERMINAL OF EACH SWITCH
* benches/measure.tcl takes the peak of each from 200 ns on.
set wr_singlescale
set wr_vecnames
wrdata gate_stress_wave.txt gate_col_r gate_bank_r gate_col_s gate_bank_s gate_bar_r gate_bar_s
.endc
.end
