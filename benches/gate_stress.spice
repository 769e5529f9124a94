WRAC gate-to-terminal voltages and boost-node junctions of the sampler's switches at the top of the reset sweep
.include channel_tb.spice
.param vdd=1.8 vpix=1.8
.param fd_reset=1.6 fd_full=0.45 fd_saturated=0.15
.options reltol=1e-4

vsup vdd 0 {vdd}
vvpix vpix 0 {vpix}
ven en 0 {vdd}
vg0 gsel0 0 {vdd}
vg1 gsel1 0 {vdd}
vrl rlevel 0 {fd_reset}

* PIXEL SEQUENCE
* Dark, full scale, dark, saturated, dark. The dark cycles close the column switches on the largest
* step from the crowbar level and boost the crowbar from the highest bottom level. The saturated
* pixel drives the outputs to the rails at gain 2, and the dark cycle after it starts from there.
vsl slevel 0 pwl(0 {fd_reset} 150n {fd_reset} 151n {fd_reset - fd_full} 350n {fd_reset - fd_full} 351n {fd_reset}
+ 550n {fd_reset} 551n {fd_saturated} 750n {fd_saturated} 751n {fd_reset})
xtb vdd vpix en gsel0 gsel1 rlevel slevel col outp outn channel_tb

.control
* The 10 ps step resolves the edges of the boost circuits, whose peaks last about 0.1 ns.
tran 10p 1000n 190n 10p

* SAMPLER NODES
foreach node amp boost_bar_bot boost_bar_ctl boost_bar_mid boost_bar_start boost_bar_top boost_r_bot boost_r_ctl
+ boost_r_start boost_r_top boost_s_bot boost_s_ctl boost_s_start boost_s_top bot_r bot_s cf_n cf_p cfr_off cfr_on
+ gate_bar gate_bar_off gate_r gate_r_off gate_s gate_s_off hold_bar hold_r hold_s join_bar join_bar_b off_bar off_r
+ off_s p_amp_b p_shr_b p_shr_e_b p_shs_b p_shs_e_b pump_bar pump_r pump_s
  let $node = v(xtb.xdut.xsample.$node)
end
foreach node p_rst p_shr p_shr_e p_shs p_shs_e vcm
  let $node = v(xtb.$node)
end
let inp = v(xtb.xdut.inp)
let inn = v(xtb.xdut.inn)

* GATE-TO-TERMINAL ENVELOPES
* Each group keeps the largest and the smallest gate-to-source and gate-to-drain voltage of its
* devices at every point. benches/measure.tcl judges the magnitude of both.
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2
let hi_r = gate_r - col
let lo_r = hi_r
foreach pair gate_r-bot_r pump_r-vdd pump_r-boost_r_top hold_r-boost_r_bot hold_r p_shr_b-boost_r_bot p_shr_b
+ boost_r_ctl-boost_r_top boost_r_ctl-gate_r gate_r-boost_r_top gate_r-boost_r_bot vdd-boost_r_ctl vdd-boost_r_start
+ p_shr-boost_r_start p_shr-boost_r_bot vdd-gate_r vdd-gate_r_off off_r-gate_r_off off_r p_shr_e-boost_r_bot
+ p_shr_e-col p_shr_e_b-boost_r_bot p_shr_e_b-col
  let hi_r = max2(hi_r, $pair)
  let lo_r = min2(lo_r, $pair)
end
let hi_s = gate_s - col
let lo_s = hi_s
foreach pair gate_s-bot_s pump_s-vdd pump_s-boost_s_top hold_s-boost_s_bot hold_s p_shs_b-boost_s_bot p_shs_b
+ boost_s_ctl-boost_s_top boost_s_ctl-gate_s gate_s-boost_s_top gate_s-boost_s_bot vdd-boost_s_ctl vdd-boost_s_start
+ p_shs-boost_s_start p_shs-boost_s_bot vdd-gate_s vdd-gate_s_off off_s-gate_s_off off_s p_shs_e-boost_s_bot
+ p_shs_e-col p_shs_e_b-boost_s_bot p_shs_e_b-col
  let hi_s = max2(hi_s, $pair)
  let lo_s = min2(lo_s, $pair)
end
let hi_bar = gate_bar - bot_r
let lo_bar = hi_bar
foreach pair gate_bar-bot_s pump_bar-vdd pump_bar-boost_bar_top hold_bar-boost_bar_bot hold_bar
+ p_amp_b-boost_bar_bot p_amp_b boost_bar_ctl-boost_bar_top boost_bar_ctl-gate_bar gate_bar-boost_bar_top
+ gate_bar-boost_bar_bot vdd-boost_bar_ctl vdd-boost_bar_start amp-boost_bar_start amp-boost_bar_bot vdd-gate_bar
+ vdd-gate_bar_off off_bar-gate_bar_off off_bar gate_bar-boost_bar_mid join_bar-boost_bar_bot join_bar-boost_bar_mid
+ join_bar_b-boost_bar_bot join_bar_b-boost_bar_mid
  let hi_bar = max2(hi_bar, $pair)
  let lo_bar = min2(lo_bar, $pair)
end
let hi_cf = cfr_on - cf_p
let lo_cf = hi_cf
foreach pair cfr_on-vcm cfr_off-cf_p cfr_off-vcm cfr_on-cf_n cfr_off-cf_n amp-cf_p amp-outp p_amp_b-cf_p
+ p_amp_b-outp amp-cf_n amp-outn p_amp_b-cf_n p_amp_b-outn
  let hi_cf = max2(hi_cf, $pair)
  let lo_cf = min2(lo_cf, $pair)
end
let hi_rst = p_rst - inp
let lo_rst = hi_rst
foreach pair p_rst-outp p_rst-inn p_rst-outn
  let hi_rst = max2(hi_rst, $pair)
  let lo_rst = min2(lo_rst, $pair)
end

* JUNCTIONS
* Forward bias of every junction on a boost node: n+ to the substrate, p+ to the boosted well of
* xpass and xctl_up, and p+ of the follower TGs to their vdd well. The bank and CF plates follow.
let fwd_r = -boost_r_top
foreach bias -boost_r_bot -boost_r_ctl -boost_r_start -gate_r -gate_r_off -pump_r gate_r-boost_r_top
+ boost_r_ctl-boost_r_top boost_r_bot-vdd
  let fwd_r = max2(fwd_r, $bias)
end
let fwd_s = -boost_s_top
foreach bias -boost_s_bot -boost_s_ctl -boost_s_start -gate_s -gate_s_off -pump_s gate_s-boost_s_top
+ boost_s_ctl-boost_s_top boost_s_bot-vdd
  let fwd_s = max2(fwd_s, $bias)
end
let fwd_bar = -boost_bar_top
foreach bias -boost_bar_bot -boost_bar_ctl -boost_bar_start -boost_bar_mid -gate_bar -gate_bar_off -pump_bar
+ gate_bar-boost_bar_top boost_bar_ctl-boost_bar_top boost_bar_bot-vdd boost_bar_mid-vdd
  let fwd_bar = max2(fwd_bar, $bias)
end
let fwd_plates = -bot_r
foreach bias -bot_s -cf_p -cf_n cf_p-vdd cf_n-vdd
  let fwd_plates = max2(fwd_plates, $bias)
end

* benches/measure.tcl takes the extremes from 200 ns on.
set wr_singlescale
set wr_vecnames
wrdata gate_stress_wave.txt hi_r lo_r hi_s lo_s hi_bar lo_bar hi_cf lo_cf hi_rst lo_rst fwd_r fwd_s fwd_bar fwd_plates
.endc
.end
