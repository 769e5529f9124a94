.subckt wrac_out vdd vss en o1p o1n outp outn x1 y2 nb

* DRIVERS
xdrvp outp o1p vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 360 uA at tt, gm near 4.3 mS
xdrvn outn o1n vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 360 uA at tt, gm near 4.3 mS

* LOADS
xloadp outp x1 vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46 $ 1.3 uA/um, Vdsat near 0.16 V at ss_hot
xloadn outn x1 vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46 $ 1.3 uA/um, Vdsat near 0.16 V at ss_hot

* STAGE-2 CM DETECTOR
xdetp cm2 o1p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one driver finger
xdetn cm2 o1n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one driver finger
xcm2diode cm2 cm2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ low Vsg keeps the detector saturated at 1.62 V
xy2src y2 cm2 vdd vdd sky130_fd_pr__pfet_01v8 w=24.8 l=1 nf=6 ad=3.596 as=4.795 pd=26.54 ps=35.38 $ ratio 0.62, with the y2 diode it sets the driver current
xy2diode y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the stage-1 CMFB pull, same L

* MILLER CC AND RZ
* Each CC is twelve 0.5 pF units (6 pF), sized for the noise held when p_rst
* opens. At 7 pF the settling passed 80 ns at ss_hot. The met3 plate is on the output, which keeps the larger plate stray
* off o1.
xccp1 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp2 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp3 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp4 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp5 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp6 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp7 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp8 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp9 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp10 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp11 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp12 ccp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn1 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn2 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn3 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn4 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn5 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn6 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn7 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn8 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn9 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn10 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn11 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn12 ccn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrzp ccp o1p vss sky130_fd_pr__res_high_po_2p85 l=2.75 $ 456 ohm at tt, zero near the p_rst second pole
xrzn ccn o1n vss sky130_fd_pr__res_high_po_2p85 l=2.75 $ 456 ohm at tt, zero near the p_rst second pole

* POWER-DOWN
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xupcm2 cm2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xdny2 y2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line

.ends wrac_out
