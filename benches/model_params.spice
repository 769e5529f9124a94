WRAC model parameters from the small-signal channel at gain 2
.include channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0

vsup vdd 0 dc {vdd} ac 0
xch vdd o1p o1p_b o1n o1n_b x1 x1_b y2 y2 inp inn outp outn channel_probe

* DIFFERENTIAL PROBE AT O1
vinjp o1p_b o1p dc 0 ac 0
vinjn o1n_b o1n dc 0 ac 0 180
iinjp 0 o1p_b dc 0 ac 0
iinjn 0 o1n_b dc 0 ac 0 180

* LOOP B PROBE AT X1
vinjb x1_b x1 dc 0 ac 0
iinjb 0 x1_b dc 0 ac 0

* ONE BANK UNIT
* Its admittance gives the unit capacitance at this corner for the model's kT/C.
vunit unit 0 dc 0 ac 0
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
* RESET PHASE
op
let reset_cm = (v(inp) + v(inn)) / 2
let shift = 0.9 - reset_cm
set shift_volts = "$&shift"
print reset_cm

foreach phase_case 0 1
  if $phase_case = 1
    alterparam rst=0
    alterparam amp=1
    alterparam vshift=$shift_volts
    reset
  end

* Differential loop, voltage then current injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  ac dec 20 1k 10g
  set voltage_run = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  ac dec 20 1k 10g
  let tv = -({$voltage_run}.v(o1p) - {$voltage_run}.v(o1n)) / ({$voltage_run}.v(o1p_b) - {$voltage_run}.v(o1n_b))
  let iy = i(vinjn) - i(vinjp)
  let ti = -iy / (1 + iy)
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_deg = cph(loop_gain) * 180 / pi
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  if $phase_case = 0
    wrdata model_reset_loop.txt loop_mag loop_deg
    alter @vunit[acmag] = 1
    ac lin 1 1meg 1meg
    let unit_cap = mag(i(vunit)) / (2 * pi * 1meg)
    print unit_cap
    alter @vunit[acmag] = 0
  else
    wrdata model_loop.txt loop_mag loop_deg
  end
end

* LOOP B IN THE AMPLIFY PHASE
alter @vinjb[acmag] = 1
ac dec 20 1k 10g
set voltage_run = $curplot
alter @vinjb[acmag] = 0
alter @iinjb[acmag] = 1
ac dec 20 1k 10g
let tv = -{$voltage_run}.v(x1) / {$voltage_run}.v(x1_b)
let iy = -i(vinjb)
let ti = -iy / (1 + iy)
let cm_gain = (tv * ti - 1) / (tv + ti + 2)
let cm_mag = mag(cm_gain)
meas ac cm_unity_hz when cm_mag=1 fall=1
alter @iinjb[acmag] = 0

* SUPPLY COUPLING AT 1 MHZ
alter @vsup[acmag] = 1
ac lin 1 1meg 1meg
let supply_diff = mag(v(outp) - v(outn))
let supply_cm = mag(v(outp) + v(outn)) / 2
print supply_diff supply_cm
.endc
.end
