WRAC output noise estimate at gain 2, from .noise in each phase plus sampled kT/C
.include channel_probe.spice
.param vdd=1.8
.param rst=1 amp=0 g0=1 g1=1 vshift=0
* Placeholders until the replica's figures replace them. Left in place, the 10 pF stray puts the
* held term far above the row.
.param held_cf=1p held_cu=0 held_inp=10p held_top=0 held_unit0=0 held_unit1=0
.options sparse

vsup vdd 0 {vdd}
xch vdd o1p o1p o1n o1n x1 x1 y2 y2 inp inn outp outn channel_probe

* SUMMING-NODE REPLICA
* A second sampler and stage 1, held at the channel's reset-phase operating point by noiseless
* followers, with p_rst open as it is when the charge is held. AC sources in series with the
* followers drive each node of the two summing islands (the OTA input, the top plate behind p_top
* and the two selected unit plates), the CF plates and the bank bottom plates. The currents into
* the island nodes give their capacitances at the corner. Stage 2 and the outputs are left out, so
* the outputs stay still and only the input stage's own nodes follow.
xisample vdd 0 icol ivcm igsel0 igsel1 0 0 0 0 0 vdd 0 iinp iinn ioutp ioutn wrac_sample
xicmff vdd 0 vdd iinp iinn io1p io1n ix1 iy2 ipb inb wrac_cmff
vigsel0 igsel0 0 {g0 * vdd}
vigsel1 igsel1 0 {g1 * vdd}
bicol icol 0 v = v(xch.col)
bivcm ivcm 0 v = v(xch.vcm)
bioutp ioutp 0 v = v(outp)
bioutn ioutn 0 v = v(outn)
bio1p io1p 0 v = v(o1p)
bio1n io1n 0 v = v(o1n)
bix1 ix1 0 v = v(x1)
biy2 iy2 0 v = v(y2)
bipb ipb 0 v = v(xch.pb)
binb inb 0 v = v(xch.nb)

* island nodes
biinp iinp_dc 0 v = v(inp)
biinn iinn_dc 0 v = v(inn)
bitopr itopr_dc 0 v = v(xch.xsample.top_r)
bitops itops_dc 0 v = v(xch.xsample.top_s)
biunitr0 iunitr0_dc 0 v = v(xch.xsample.unit_r0)
biunits0 iunits0_dc 0 v = v(xch.xsample.unit_s0)
biunitr1 iunitr1_dc 0 v = v(xch.xsample.unit_r1)
biunits1 iunits1_dc 0 v = v(xch.xsample.unit_s1)
viinp iinp iinp_dc dc 0 ac 1
viinn iinn iinn_dc dc 0 ac -1
vitopr xisample.top_r itopr_dc dc 0 ac 1
vitops xisample.top_s itops_dc dc 0 ac -1
viunitr0 xisample.unit_r0 iunitr0_dc dc 0 ac 1
viunits0 xisample.unit_s0 iunits0_dc dc 0 ac -1
viunitr1 xisample.unit_r1 iunitr1_dc dc 0 ac 1
viunits1 xisample.unit_s1 iunits1_dc dc 0 ac -1

* CF and bottom plates
bicfp icfp_dc 0 v = v(xch.xsample.cf_p)
bicfn icfn_dc 0 v = v(xch.xsample.cf_n)
bibotr ibotr_dc 0 v = v(xch.xsample.bot_r)
bibots ibots_dc 0 v = v(xch.xsample.bot_s)
vicfp xisample.cf_p icfp_dc dc 0 ac 1
vicfn xisample.cf_n icfn_dc dc 0 ac -1
vibotr xisample.bot_r ibotr_dc dc 0 ac 1
vibots xisample.bot_s ibots_dc dc 0 ac -1

* HELD CHARGE PROBE
* When p_rst opens, each summing island keeps CF (v(in) - v(cf plate)), the charge of every bank
* unit, CU (v(unit top) - v(bottom)), and the charge on its own strays, each at its node's voltage.
* In the amplify phase the crowbar is a virtual ground for the difference, so that charge over CF
* is the output error. The bottom plates float in reset and follow the top plates, so the bank term
* takes both plates of each unit. Charge moved between nodes of one island, as by the p_top and
* select switches, leaves the sum unchanged.
bheld held 0 v = ((held_cf + held_inp) * (v(inp) - v(inn)) - held_cf * (v(xch.xsample.cf_p) - v(xch.xsample.cf_n))
+ + held_top * (v(xch.xsample.top_r) - v(xch.xsample.top_s))
+ + held_unit0 * (v(xch.xsample.unit_r0) - v(xch.xsample.unit_s0))
+ + held_unit1 * (v(xch.xsample.unit_r1) - v(xch.xsample.unit_s1))
+ + held_cu * (v(xch.xsample.top_r) + v(xch.xsample.unit_r0) + 2 * v(xch.xsample.unit_r1) - 4 * v(xch.xsample.bot_r))
+ - held_cu * (v(xch.xsample.top_s) + v(xch.xsample.unit_s0) + 2 * v(xch.xsample.unit_s1) - 4 * v(xch.xsample.bot_s))) / held_cf
rheld held 0 1k noisy=0

* Input source for .noise alone.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

* Circuit temperature for the kT/C terms.
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k noisy=0

.control
* RESET PHASE DC POINT
op
let kt = 1.380649e-23 * v(kelvin)
set kt_value = "$&kt"
let shift = 0.9 - (v(inp) + v(inn)) / 2
set shift_volts = "$&shift"

* SUMMING-NODE CAPACITANCES
* Read at 1 MHz, where they are quasi-static. With every node of both islands, the CF plates and
* the bottom plates moved together, CF and the bank carry no current and each island source sees
* its node's strays alone. They are taken differentially, so the coupling between the two islands
* counts twice.
ac lin 1 1meg 1meg
let input_c = -imag(viinp#branch) / (2 * pi * frequency)
let top_c = -imag(vitopr#branch) / (2 * pi * frequency)
let unit0_c = -imag(viunitr0#branch) / (2 * pi * frequency)
let unit1_c = -imag(viunitr1#branch) / (2 * pi * frequency)
set input_value = "$&input_c"
set top_value = "$&top_c"
set unit0_value = "$&unit0_c"
set unit1_value = "$&unit1_c"

* CF alone, then the bank alone, each as the current into the whole island.
alter @viinp[acmag] = 0
alter @viinn[acmag] = 0
alter @vitopr[acmag] = 0
alter @vitops[acmag] = 0
alter @viunitr0[acmag] = 0
alter @viunits0[acmag] = 0
alter @viunitr1[acmag] = 0
alter @viunits1[acmag] = 0
alter @vibotr[acmag] = 0
alter @vibots[acmag] = 0
ac lin 1 1meg 1meg
let feedback_c = imag(viinp#branch + vitopr#branch + viunitr0#branch + viunitr1#branch) / (2 * pi * frequency)
set feedback_value = "$&feedback_c"
alter @vicfp[acmag] = 0
alter @vicfn[acmag] = 0
alter @vibotr[acmag] = 1
alter @vibots[acmag] = -1
ac lin 1 1meg 1meg
let bank_c = imag(viinp#branch + vitopr#branch + viunitr0#branch + viunitr1#branch) / (2 * pi * frequency)
set bank_value = "$&bank_c"

* RESET PHASE
* Noise held when p_rst opens: the OTA's own, the reset switch's and the CF plate switch's.
* A bank has four equal units at gain 2.
let unit_c = bank_c / 4
set unit_value = "$&unit_c"
alterparam held_cf = $feedback_value
alterparam held_cu = $unit_value
alterparam held_inp = $input_value
alterparam held_top = $top_value
alterparam held_unit0 = $unit0_value
alterparam held_unit1 = $unit1_value
reset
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
* benches/measure.tcl adds the sampled kT/C of the banks to the two .noise integrals.
setplot new
compose kt values $kt_value
let bank_c = $bank_value + 0 * kt
let feedback_c = $feedback_value + 0 * kt
let input_c = $input_value + 0 * kt
let top_c = $top_value + $unit0_value + $unit1_value + 0 * kt
let held_v = $held_value + 0 * kt
let amplify_v = {$amplify_plot}.onoise_total
setscale kt
set wr_singlescale
set wr_vecnames
wrdata noise_parts.txt bank_c feedback_c input_c top_c held_v amplify_v
echo "noise_uv is an estimate from .noise in the reset and amplify phases plus sampled kT/C"
.endc
.end
