WRAC demo, four pixels through the channel at gain 2 after a settling cycle, typical corner
.lib sky130.lib.spice tt
.include ../benches/channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.temp 27
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}

* PIXELS
* Cycle 0 settles the bench. Cycles 1 to 4 carry 0, 1/3, 2/3 and all of full scale.
vsl slevel 0 pwl(0 {fd_reset} 350n {fd_reset} 351n {fd_reset - fd_full / 3}
+ 550n {fd_reset - fd_full / 3} 551n {fd_reset - 2 * fd_full / 3}
+ 750n {fd_reset - 2 * fd_full / 3} 751n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
tran 0.1n 1000n
let vd = v(outp) - v(outn)
echo "pixel  col_reset_V  col_signal_V  cds_V  output_V  ideal_V"
foreach pixel 1 2 3 4
  let t_reset = $pixel * 200n + 39.5n
  let t_signal = $pixel * 200n + 79.5n
  let t_out = $pixel * 200n + 196n
  meas tran col_reset find v(col) at=$&t_reset
  meas tran col_signal find v(col) at=$&t_signal
  meas tran out find vd at=$&t_out
  let cds = col_reset - col_signal
  let ideal = 2 * cds
  echo "$pixel  $&col_reset  $&col_signal  $&cds  $&out  $&ideal"
end
linearize v(col) v(outp) v(outn)
wrdata cycle.txt v(col) v(outp) v(outn)
.endc
.end
