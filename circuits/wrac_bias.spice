.subckt wrac_bias vdd vss iref en pb nb

* ENABLE INVERTER
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static

* REFERENCE DIODE
* In power-down the series switch opens and iref is diverted to vss, so the pin stays near ground
* instead of rising to the reference's compliance.
xswref iref en nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV drop at 10 uA
xdivert iref enb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 10 uA while off
xdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.9 of a mirror finger, every mirror 11% above iref for settling at ss_hot

* PB LINE
xmirror pb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ 44 uA, ratio 4.4
xpbdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half the stage-1 pb push, which then carries 89 uA

* POWER-DOWN CLAMPS
xpbup pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xnbdown nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line

* WIRE LOAD
cwpb pb vss 10f $ estimated wire load
cwnb nb vss 5f $ estimated wire load
.ends wrac_bias
