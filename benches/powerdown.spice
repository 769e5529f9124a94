WRAC power-down with the phases running, then the first conversions after en rises, gain 2
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.4 fd_full=0.45
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}

* ENABLE
* Low for cycles 0 and 1, high 1 ns into cycle 2, so cycle 2 is the first full conversion.
ven en 0 pwl(0 0 401n 0 401.3n {vdd})

* Dark pixel in cycle 0, full scale from cycle 1 on.
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
save v(outp) v(outn) v(col) v(xtb.xdut.inp) v(xtb.xdut.inn) vsup#branch
save @m.xtb.xref.xdiode.msky130_fd_pr__pfet_01v8[id] @m.xtb.xref.xsource.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 800n
let vd = v(outp) - v(outn)

* OFF STATE
* Cycle 1, with the phases and the ADC switches running. The bench reference keeps drawing its two
* 10 uA branches from vdd, so they are taken off the supply current.
let iref_branches = abs(@m.xtb.xref.xdiode.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtb.xref.xsource.msky130_fd_pr__pfet_01v8[id])
let isup = -i(vsup) - iref_branches
meas tran off_ref_a avg iref_branches from=200n to=400n
meas tran off_isup_a avg isup from=200n to=400n
let off_supply_ua = off_isup_a * 1e6
print off_supply_ua
meas tran off_outp_v avg v(outp) from=200n to=400n
meas tran off_outn_v avg v(outn) from=200n to=400n
meas tran off_outp_min_v min v(outp) from=200n to=400n
meas tran off_outp_max_v max v(outp) from=200n to=400n
meas tran off_outn_min_v min v(outn) from=200n to=400n
meas tran off_outn_max_v max v(outn) from=200n to=400n
let off_out_ripple_mv = max(off_outp_max_v - off_outp_min_v, off_outn_max_v - off_outn_min_v) * 1e3
print off_out_ripple_mv

* The OTA inputs float near vdd while off, and the phase edges can lift them above it.
meas tran off_inp_max_v max v(xtb.xdut.inp) from=200n to=400n
meas tran off_inn_max_v max v(xtb.xdut.inn) from=200n to=400n
let off_input_max_v = max(off_inp_max_v, off_inn_max_v)
print off_input_max_v

* FIRST CONVERSIONS AFTER EN RISES
* Error against gain 2 times the column CDS, in % of the 1 V full scale.
meas tran col_reset_1 find v(col) at=439.5n
meas tran col_signal_1 find v(col) at=479.5n
meas tran out_1 find vd at=596n
let first_err_pct_fs = abs(out_1 - 2 * (col_reset_1 - col_signal_1)) * 100
print first_err_pct_fs
meas tran col_reset_2 find v(col) at=639.5n
meas tran col_signal_2 find v(col) at=679.5n
meas tran out_2 find vd at=796n
let second_err_pct_fs = abs(out_2 - 2 * (col_reset_2 - col_signal_2)) * 100
print second_err_pct_fs

* WAKE-UP TIME
* From en rising to the ADC edge of the first conversion within 2 %FS, the bound of the function
* row. Nothing is printed when neither conversion gets there.
if first_err_pct_fs <= 2
  let wake_ns = (596n - 401n) * 1e9
  print wake_ns
else
  if second_err_pct_fs <= 2
    let wake_ns = (796n - 401n) * 1e9
    print wake_ns
  end
end
.endc
.end
