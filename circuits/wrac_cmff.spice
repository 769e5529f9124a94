.subckt wrac_cmff vdd vss en inp inn o1p o1n x1 y2 pb nb

* INPUT PAIR
* No tail: the input current is set by loop B through x1.
xinp zp inp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ 2.5 mS at 200 uA, keeps fu with CC at 5 pF
xinn zn inn vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ 2.5 mS at 200 uA, keeps fu with CC at 5 pF

* DIODE LOADS
xzp zp zp vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ gm/Id near 3.5, 0.29 of the input gm
xzn zn zn vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ gm/Id near 3.5, 0.29 of the input gm

* CMFF DETECTOR
xcmp cm1 zp vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ half copy
xcmn cm1 zn vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ half copy
* lvt keeps the diode's Vsg low enough for the copies to stay saturated at 1.62 V.
xcmdiode cm1 cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32 $ gm/Id near 3.8, L = 2 for output resistance

* CMFF PUSH AND PULL
* The push is drawn 6% under its diode. At B = 1 exactly it outran the pull at
* ff, and the input CM path through o1 and the drivers became positive feedback.
xpushp o1p cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51 l=2 nf=6 ad=7.395 as=9.86 pd=52.74 ps=70.32 $ 51/54 of the diode
xpushn o1n cm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51 l=2 nf=6 ad=7.395 as=9.86 pd=52.74 ps=70.32 $ 51/54 of the diode
xpullp o1p zp vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ B = 1 for the differential current
xpulln o1n zn vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ B = 1 for the differential current

* STAGE-1 CMFB
* Loop A's gain is set by the y2 pull current, so the pb push runs 80 uA. At 40 uA loop A
* crossed over near 1.6 MHz at ss_hot, and a 30% rise in stage current broke it there.
xpbp o1p pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA at high Vov, gm 0.15 of the input gm
xpbn o1n pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA at high Vov, gm 0.15 of the input gm
xy2p o1p y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the y2 diode, about 70 uA
xy2n o1n y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the y2 diode, about 70 uA

* X1 LINE FOR THE STAGE-2 LOADS
xx1p x1 zp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ quarter copy, saves 100 uA
xx1n x1 zn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ quarter copy, saves 100 uA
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
