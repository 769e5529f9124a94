WRAC stage-1 differential gain at 10 Hz, loaded by stage 2 and the ADC, at the reset-phase operating point
.include ../circuits/wrac_bias.spice
.include ../circuits/wrac_cmff.spice
.include ../circuits/wrac_out.spice
.include adc_load.spice
.param vdd=1.8

vsup vdd 0 {vdd}
ven en 0 {vdd}
iiref vdd iref 10u
xbias vdd 0 iref en pb nb wrac_bias
xcmff vdd 0 en inp inn o1p o1n x1 y2 pb nb wrac_cmff
xout vdd 0 en o1p o1n outp outn x1 y2 nb wrac_out
xadc outp outn 0 adc_caps

* RESET-PHASE DC POINT
* Each output returns to its own input through 1 MH, and 1 F holds the far end,
* so the loop sets the DC point as p_rst does and is open at 10 Hz.
lfbp outp fbp 1meg
lfbn outn fbn 1meg
cfbp fbp 0 1
cfbn fbn 0 1
vinp inp fbp dc 0 ac 0.5
vinn inn fbn dc 0 ac 0.5 180

.control
ac lin 1 10 10

* DIFFERENCES
* benches/measure.tcl takes the stage-1 gain from the input to o1 and the stage-2 gain from o1 to
* the output.
let in_diff = v(inp) - v(inn)
let o1_diff = v(o1p) - v(o1n)
let out_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata stage1_ac.txt in_diff o1_diff out_diff
.endc
.end
