WRAC output noise density at gain 2 in the amplify phase
.include ../../benches/channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0
.options sparse

vsup vdd 0 {vdd}
xch vdd o1p o1p o1n o1n x1 x1 y2 y2 inp inn outp outn channel_probe

* Input source for .noise alone.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.control
* RESET PHASE DC POINT
op
let shift = 0.9 - (v(inp) + v(inn)) / 2
set shift_volts = "$&shift"

* AMPLIFY PHASE
alterparam rst=0
alterparam amp=1
alterparam vshift=$shift_volts
reset
noise v(outp, outn) vnoise_in dec 20 1k 10g
let amplify_uv = onoise_total * 1e6
print amplify_uv

* SPECTRUM
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
