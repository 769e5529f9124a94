.subckt reference vdd vss out

* CHIP REFERENCE
* A PMOS mirror on vdd sources the 10 uA, so the pin sees a real compliance and not an ideal source.
iprogram diode vss 10u
xdiode  diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for output resistance
xsource out diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1, saturated up to about vdd - 0.2 V
.ends reference
