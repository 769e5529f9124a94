WRAC differential loop gain in the reset and amplify phases at every gain
.include channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0

vsup vdd 0 {vdd}
xch vdd o1p o1p_b o1n o1n_b x1 x1 y2 y2 inp inn outp outn channel_probe

* DIFFERENTIAL PROBE AT O1
vinjp o1p_b o1p dc 0 ac 0.5
vinjn o1n_b o1n dc 0 ac 0.5 180
iinjp 0 o1p_b dc 0 ac 0
iinjn 0 o1n_b dc 0 ac 0 180

.control
* benches/measure.tcl forms the loop gain from tv and ti and reads its margin, case by case.
set wr_singlescale
set wr_vecnames
compose code0 values 1 1 0
compose code1 values 1 0 0
foreach gain_case 0 1 2
  foreach phase_case 0 1
    if $phase_case = 0
      let g0 = code0[$gain_case]
      let g1 = code1[$gain_case]
      alterparam rst=1
      alterparam amp=0
      alterparam vshift=0
      alterparam g0=$&g0
      alterparam g1=$&g1
      reset
      op
      let shift = 0.9 - (v(inp) + v(inn)) / 2
      set shift_volts = "$&shift"
    else
      alterparam rst=0
      alterparam amp=1
      alterparam vshift=$shift_volts
      reset
    end

* Voltage injection, then current injection (Middlebrook's double injection).
    alter @vinjp[acmag] = 0.5
    alter @vinjn[acmag] = 0.5
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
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
    wrdata loop_{$gain_case}_{$phase_case}.txt tv ti
  end
end
.endc
.end
