WRAC stage-2 differential gain across the full-scale output swing
.include ../circuits/wrac_out.spice
.include adc_load.spice
.param vdd=1.8
.param vdiff=0

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en o1p o1n outp outn x1 y2 0 wrac_out
xadc outp outn 0 adc_caps

* X1 LINE
* A copy of the stage-1 x1 diode at 120 uA sets 480 uA in each load.
xx1diode x1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
ix1 x1 0 120u

* Y2 LOAD
xy2p o1p y2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xy2n o1n y2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DC SERVOS
* The o1 common mode holds the output common mode at 0.9 V and the o1
* difference holds outp - outn at vdiff. Both act through 1 Gohm into 1 F,
* so they set the operating point and are open in the ac run. Their outputs
* are bounded by tanh, since an unbounded servo sent o1 to -17 V in the
* operating-point search.
bcmerr cmerr 0 v = (v(outp) + v(outn)) / 2 - 0.9
rcm cmerr cmfilt 1g
ccm cmfilt 0 1
bdferr dferr 0 v = v(outp) - v(outn) - vdiff
rdf dferr dffilt 1g
cdf dffilt 0 1
bo1p o1p_dc 0 v = 0.6 + 0.3 * tanh(300 * v(cmfilt)) + 0.1 * tanh(300 * v(dffilt))
bo1n o1n_dc 0 v = 0.6 + 0.3 * tanh(300 * v(cmfilt)) - 0.1 * tanh(300 * v(dffilt))
vacp o1p o1p_dc dc 0 ac 0.5
vacn o1n o1n_dc dc 0 ac 0.5 180

.control
* benches/measure.tcl takes the gain of each swing and the droop of each full-scale swing against
* mid-swing.
set wr_singlescale
set wr_vecnames

* MID-SWING
alterparam vdiff=0
reset
op
print v(outp) v(outn) v(o1p) v(o1n)
ac lin 1 1k 1k
let in_diff = v(o1p) - v(o1n)
let out_diff = v(outp) - v(outn)
wrdata out_swing_mid.txt in_diff out_diff

* FULL SCALE, BOTH SIGNS
foreach swing 1 -1
  alterparam vdiff=$swing
  reset
  op
  print v(outp) v(outn)
  ac lin 1 1k 1k
  let in_diff = v(o1p) - v(o1n)
  let out_diff = v(outp) - v(outn)
  wrdata out_swing_{$swing}.txt in_diff out_diff
end
.endc
.end
