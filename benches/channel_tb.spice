.include ../circuits/wrac.spice
.include pixel4t.spice
.include adc_load.spice
.include reference.spice

* Bench around one channel: pixel, ADC load, vcm and iref as the chip gives them.
* Phase drivers are the timing generator's buffers, so their high level rides on vdd.
.subckt channel_tb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn params: fast=0
xdut vdd 0 col vcm iref en gsel0 gsel1 p_rst p_shr_e p_shr p_shs_e p_shs p_top p_amp outp outn wrac
xpixel vpix 0 col rst tx sel rlevel slevel nbias pixel4t
xadc vdd 0 outp outn adc_track adc_track_b adc_bottom adc_load

* VCM REFERENCE
* Worst source allowed on the pin: 50 ohm with 1 nF of decoupling.
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
cvcm vcm 0 1n

* REFERENCE CURRENT
xref vdd 0 iref reference

* PIXEL CONTROL
* Pixel gates are boosted to 3.3 V, and the column sink mirrors 15 uA.
vsel sel 0 3.3
inbias vpix nbias 15u
vrst rst_u 0 pulse(1 0 {fast ? 0.2n : 0.5n} 0.3n 0.3n {fast ? 94n : 189n} {fast ? 100n : 200n})
vtx tx_u 0 pulse(0 1 {fast ? 19.4n : 41.4n} 0.3n 0.3n 1.3n {fast ? 100n : 200n})
brst rst 0 v = 3.3 * v(rst_u)
btx tx 0 v = 3.3 * v(tx_u)

* PHASES
* Unit pulses, scaled to the supply and driven through 200 ohm.
vu_rst u_rst 0 pulse(1 0 {fast ? 47n : 97n} 0.3n 0.3n {fast ? 52.7n : 102.7n} {fast ? 100n : 200n})
vu_shr_e u_shr_e 0 pulse(0 1 {fast ? 1n : 2n} 0.3n 0.3n {fast ? 15.7n : 35.7n} {fast ? 100n : 200n})
vu_shr u_shr 0 pulse(0 1 {fast ? 1n : 2n} 0.3n 0.3n {fast ? 16.7n : 37.7n} {fast ? 100n : 200n})
vu_shs_e u_shs_e 0 pulse(0 1 {fast ? 21n : 44n} 0.3n 0.3n {fast ? 15.7n : 33.7n} {fast ? 100n : 200n})
vu_shs u_shs 0 pulse(0 1 {fast ? 21n : 44n} 0.3n 0.3n {fast ? 16.7n : 35.7n} {fast ? 100n : 200n})
vu_top u_top 0 pulse(0 1 {fast ? 40n : 82n} 0.3n 0.3n {fast ? 58.7n : 115.7n} {fast ? 100n : 200n})
vu_amp u_amp 0 pulse(0 1 {fast ? 50n : 100n} 0.3n 0.3n {fast ? 48.7n : 97.7n} {fast ? 100n : 200n})
xd_rst vdd u_rst p_rst phase_driver
xd_shr_e vdd u_shr_e p_shr_e phase_driver
xd_shr vdd u_shr p_shr phase_driver
xd_shs_e vdd u_shs_e p_shs_e phase_driver
xd_shs vdd u_shs p_shs phase_driver
xd_top vdd u_top p_top phase_driver
xd_amp vdd u_amp p_amp phase_driver

* ADC SAMPLING
* The ADC's sampling edge (its bottom-plate switch) opens 2 ns before p_top and p_amp fall, and its
* track switch 1 ns later. The held charge is then the output at that edge, which is where the
* benches read the output, and the later edges cannot reach it.
vu_bottom u_bottom 0 pulse(0 1 {fast ? 0.25n : 0.5n} 0.3n 0.3n {fast ? 96.45n : 195.2n} {fast ? 100n : 200n})
vu_track u_track 0 pulse(0 1 {fast ? 0.25n : 0.5n} 0.3n 0.3n {fast ? 97.45n : 196.2n} {fast ? 100n : 200n})
vu_track_b u_track_b 0 pulse(1 0 {fast ? 0.25n : 0.5n} 0.3n 0.3n {fast ? 97.45n : 196.2n} {fast ? 100n : 200n})
xd_bottom vdd u_bottom adc_bottom phase_driver
xd_track vdd u_track adc_track phase_driver
xd_track_b vdd u_track_b adc_track_b phase_driver
.ends channel_tb

.subckt phase_driver vdd unit out
bdrive drive 0 v = v(vdd) * v(unit)
rdrive drive out 200
.ends phase_driver
