WRAC common-mode loops A and B, each opened at its gate line, in the reset and amplify phases at every gain
.include channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0

vsup vdd 0 {vdd}
xch vdd o1p o1p o1n o1n x1 x1_b y2 y2_b inp inn outp outn channel_probe

* PROBES
* Loop A opens at y2, between the stage-2 detector diode and the stage-1 CMFB pull.
* Loop B opens at x1, between the stage-1 CM copy diode and the stage-2 loads.
vinja y2_b y2 dc 0 ac 0
iinja 0 y2_b dc 0 ac 0
vinjb x1_b x1 dc 0 ac 0
iinjb 0 x1_b dc 0 ac 0

.control
* benches/measure.tcl forms each loop gain from tv and ti and reads its margin and crossover.
set wr_singlescale
set wr_vecnames
compose code0 values 1 1 0
compose code1 values 1 0 0
foreach gain_case 0 1 2
  foreach phase_case 0 1
    if $phase_case = 0
      let g0 = code0[$gain_case]
      let g1 = code1[$gain_case]
      alterparam g0=$&g0
      alterparam g1=$&g1
      alterparam rst=1
      alterparam amp=0
      alterparam vshift=0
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
    foreach loop_case 1 2
      if $loop_case = 1
        set probe = a
        set forward = y2_b
        set return = y2
      else
        set probe = b
        set forward = x1_b
        set return = x1
      end
      alter @vinj{$probe}[acmag] = 1
      alter @iinj{$probe}[acmag] = 0
      ac dec 20 1k 10g
      set voltage_run = $curplot
      alter @vinj{$probe}[acmag] = 0
      alter @iinj{$probe}[acmag] = 1
      ac dec 20 1k 10g
      let tv = -{$voltage_run}.v({$return}) / {$voltage_run}.v({$forward})
      let iy = -i(vinj{$probe})
      let ti = -iy / (1 + iy)
      wrdata cmloop_{$gain_case}_{$phase_case}_{$probe}.txt tv ti
      alter @iinj{$probe}[acmag] = 0
    end
  end
end
.endc
.end
