WRAC start-up from en rising and from a supply ramp, every node at 0 V, held in reset
.include ../circuits/wrac.spice
.include adc_load.spice
.include reference.spice
.param vdd=1.8 ramp=0

* SUPPLY AND ENABLE
* ramp=0: supply present, en rises at 50 ns. ramp=1: supply ramps from 50 to 150 ns with en tied high.
vsup vdd 0 pwl(0 {ramp ? 0 : vdd} 50n {ramp ? 0 : vdd} 150n {vdd})
ven_u en_u 0 pwl(0 {ramp} 50n {ramp} 50.3n 1)
ben en_drive 0 v = v(vdd) * v(en_u)
ren en_drive en 200

* RESET PHASE HELD
brst rst_drive 0 v = v(vdd)
rrst rst_drive p_rst 200
rtop rst_drive p_top 200
vlow low 0 0
rshr_e low p_shr_e 200
rshr low p_shr 200
rshs_e low p_shs_e 200
rshs low p_shs 200
rpamp low p_amp 200
rg0 rst_drive gsel0 200
rg1 rst_drive gsel1 200

* CHIP SIDE
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
cvcm vcm 0 1n
xref vdd 0 iref reference
vcol col 0 1.0

xdut vdd 0 col vcm iref en gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp outp outn wrac
xadc vdd 0 outp outn rst_drive 0 rst_drive adc_load

.control
* benches/measure.tcl reads the start-up time, the idle current and the iref pin in power-down.
set wr_singlescale
set wr_vecnames
foreach case 0 1
  if $case = 1
    alterparam ramp=1
    reset
  end
  tran 0.2n 1.5u uic
  let vc = (v(outp) + v(outn)) / 2
  let isup = -i(vsup)
  let iref = v(iref)
  wrdata startup_{$case}.txt vc isup iref
end
.endc
.end
