.subckt pixel4t vpix vss col rst tx sel rlevel slevel nbias

* RESET AND TRANSFER
* The transfer gate pulls the floating diffusion to slevel, which stands in for the photodiode charge dump.
xreset    rlevel rst fd vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.65 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, gate boosted to 3.3 V
xtransfer slevel tx fd vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.65 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, gate boosted to 3.3 V
cfd       fd vss 5f ; floating diffusion

* FOLLOWER AND ROW SELECT
* Select is placed on the drain side, so col is fd minus the follower's own Vgs.
xselect   vpix sel drain vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.65 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 ; wide, drops about 15 mV at 150 uA
xfollower drain fd col vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.65 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 ; gm over 1.5 mS, Vgs under 0.3 V at fd 1.2 V
* Note that the native device has a much lower threshold below L = 0.6 um (a separate model bin), so L stays at 0.65 um.

* COLUMN CURRENT SINK
* nbias is a mirror input. 15 uA into the pin gives 150 uA in the column.
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/10 of the sink
xbias_sink  col nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 ; long L, saturated down to col 0.35 V

* COLUMN LINE
ccol      col vss 1p ; plain capacitor for the column wire
.ends pixel4t
