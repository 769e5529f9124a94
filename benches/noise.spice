WRAC output noise estimate at gain 2, from .noise in each phase plus sampled kT/C
.include channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0
.options sparse

vsup vdd 0 {vdd}
xch vdd o1p o1p o1n o1n x1 x1 y2 y2 inp inn outp outn channel_probe

* HELD CHARGE PROBE
* When p_rst opens, each summing node keeps (CF + CP) v(in) - CF v(cf plate) plus the charge of every
* bank unit, C (v(unit top) - v(bottom)). In the amplify phase the crowbar is a virtual ground for the
* difference, so that charge over CF is the output error. The bottom plates float in reset and follow
* the top plates, so the bank term takes both plates of each unit. Nominal units at gain 2: four
* 0.5 pF units per bank, CF = 1 pF and CP = 0.3 pF.
bheld held 0 v = 1.3 * (v(inp) - v(inn)) - (v(xch.xsample.cf_p) - v(xch.xsample.cf_n))
+ + 0.5 * (v(xch.xsample.top_r) + v(xch.xsample.unit_r0) + 2 * v(xch.xsample.unit_r1) - 4 * v(xch.xsample.bot_r))
+ - 0.5 * (v(xch.xsample.top_s) + v(xch.xsample.unit_s0) + 2 * v(xch.xsample.unit_s1) - 4 * v(xch.xsample.bot_s))
rheld held 0 1k noisy=0

* Input source for .noise alone.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

* Circuit temperature for the kT/C terms.
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k noisy=0

.control
* RESET PHASE
* Noise held when p_rst opens: the OTA's own, the reset switch's and the CF plate switch's.
op
let kt = 1.380649e-23 * v(kelvin)
set kt_value = "$&kt"
let shift = 0.9 - (v(inp) + v(inn)) / 2
set shift_volts = "$&shift"
noise v(held) vnoise_in dec 20 1k 10g
let held_v = onoise_total
set held_value = "$&held_v"

* AMPLIFY PHASE
alterparam rst=0
alterparam amp=1
alterparam vshift=$shift_volts
reset
noise v(outp, outn) vnoise_in dec 20 1k 10g
set amplify_plot = $curplot

* PARTS OF THE SUM
* benches/measure.tcl adds the sampled kT/C of the banks, with nominal units (C = 2 pF per bank at
* gain 2, CF = 1 pF), to the two .noise integrals.
setplot new
compose kt values $kt_value
let bank_c = 2p + 0 * kt
let feedback_c = 1p + 0 * kt
let held_v = $held_value + 0 * kt
let amplify_v = {$amplify_plot}.onoise_total
setscale kt
set wr_singlescale
set wr_vecnames
wrdata noise_parts.txt bank_c feedback_c held_v amplify_v
echo "noise_uv is an estimate from .noise in the reset and amplify phases plus sampled kT/C"
.endc
.end
