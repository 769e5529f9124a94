WRAC rejection of a 1 MHz supply tone at every gain, against a quiet run of the same sample
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_mid=0.22 tone=0
.options reltol=1e-6

vsup vdd 0 dc {vdd} sin({vdd} {tone} 1meg)
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vrl rlevel 0 {fd_reset}
vsl slevel 0 {fd_reset - fd_mid}

* GAIN SEQUENCE
* Cycles 0 to 3 at gain 2, 4 and 5 at gain 1, 6 and 7 at gain 0.5. Each change comes 1 ns into a cycle,
* before the clamps and column switches close, so the cycle that follows is already valid. Cycles 0
* and 1 let the start-up and the tone's onset die out.
* The gain pins come from logic on the same supply, so their high level carries the tone too.
vg0 g0_unit 0 pwl(0 1 1201n 1 1201.3n 0)
vg1 g1_unit 0 pwl(0 1 801n 1 801.3n 0)
bg0 g0_src 0 v = v(vdd) * v(g0_unit)
bg1 g1_src 0 v = v(vdd) * v(g1_unit)
rg0 g0_src gsel0 200
rg1 g1_src gsel1 200
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
* QUIET RUN
* Vectors made before the first run stay in the const plot and can be read in both runs.
compose read_cycles values 2 3 4 5 6 7
tran 0.1n 1600n 0 0.03n
let vd = v(outp) - v(outn)
compose quiet values 0 0 0 0 0 0
let k = 0
while k < 6
  let t_out = read_cycles[k] * 200n + 196n
  meas tran out find vd at=$&t_out
  let quiet[k] = out
  let k = k + 1
end
setplot const
let quiet_out = tran1.quiet

* 50 MV TONE
let tone_volts = 0.05
alterparam tone=$&tone_volts
reset
tran 0.1n 1600n 0 0.03n
let vd = v(outp) - v(outn)
compose drift values 0 0 0 0 0 0
let k = 0
while k < 6
  let t_out = read_cycles[k] * 200n + 196n
  meas tran out find vd at=$&t_out
  let drift[k] = out - quiet_out[k]
  let k = k + 1
end

* READINGS
* A cycle lasts a fifth of the tone's period, so each reading falls 72 degrees later in the tone.
* benches/measure.tcl takes the readings in pairs, one pair a gain, and solves each pair for the
* error at the tone's worst phase.
set tone_plot = $curplot
setplot new
let cycle = const.read_cycles
let phase = cycle * 2 * pi * 0.2
let drift = {$tone_plot}.drift
let tone = const.tone_volts + 0 * cycle
setscale cycle
set wr_singlescale
set wr_vecnames
wrdata psrr_drift.txt phase drift tone
.endc
.end
