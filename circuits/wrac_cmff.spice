.subckt wrac_cmff vdd vss en inp inn o1p o1n x1 y2 pb nb

* INPUT PAIR
* No tail: the input current is set by loop B through x1.
xinp zp inp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 3 mS at 240 uA near weak inversion, where 180 um gave about the same gm and 0.1 pF more on the summing node
xinn zn inn vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 3 mS at 240 uA near weak inversion, where 180 um gave about the same gm and 0.1 pF more on the summing node

* DIODE LOADS
xzp zp zp vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36 $ gm/Id near 3.7, 0.3 of the input gm, 2.25 times the area of 8.4/1 for less flicker
xzn zn zn vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36 $ gm/Id near 3.7, 0.3 of the input gm, 2.25 times the area of 8.4/1 for less flicker

* CMFF DETECTOR
xcmp cm1 zp vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=1.5 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter copy, half the current of a half copy
xcmn cm1 zn vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=1.5 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter copy, half the current of a half copy
* lvt keeps the diode's Vsg low enough for the copies to stay saturated at 1.62 V.
xcmdiode cm1 cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=2 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32 $ half width for the quarter copies, L = 2 for output resistance

* CMFF PUSH AND PULL
* The push is drawn 6% under its diode. At B = 1 exactly it outran the pull at
* ff, and the input CM path through o1 and the drivers became positive feedback.
xpushp o1p cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51 l=2 nf=6 ad=7.395 as=9.86 pd=52.74 ps=70.32 $ 51/27 of the diode, 0.944 of the pull
xpushn o1n cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51 l=2 nf=6 ad=7.395 as=9.86 pd=52.74 ps=70.32 $ 51/27 of the diode, 0.944 of the pull
xpullp o1p zp vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36 $ B = 1 for the differential current
xpulln o1n zn vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1.5 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36 $ B = 1 for the differential current

* STAGE-1 CMFB
* Loop A's gain is set by the y2 pull current, so the pb push runs 80 uA. At 40 uA loop A
* crossed over near 1.6 MHz at ss_hot, and a 30% rise in stage current broke it there.
xpbp o1p pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA at high Vov, gm 0.15 of the input gm
xpbn o1n pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA at high Vov, gm 0.15 of the input gm
xy2p o1p y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the y2 diode, about 56 uA, L = 4 for a lower gm and less noise in o1
xy2n o1n y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the y2 diode, about 56 uA, L = 4 for a lower gm and less noise in o1

* X1 LINE FOR THE STAGE-2 LOADS
* The x1 copies set the stage-1 current against the drivers. With a 0.18 copy loop A found no
* crossover at ss_hot.
xx1p x1 zp vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=1.5 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ 0.2 copy, puts 240 uA in each input against 360 uA in each driver
xx1n x1 zn vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=1.5 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ 0.2 copy, puts 240 uA in each input against 360 uA in each driver
xx1diode x1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 18 fingers against 72 in each load

* POWER-DOWN
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xupinp inp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small and long, for little load and leakage on the summing node
xupinn inn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small and long, for little load and leakage on the summing node
xupcm1 cm1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xupx1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xdno1p o1p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xdno1n o1n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line

.ends wrac_cmff
