* ota_miller
.subckt ota_miller inp inn out vdd vss
* pseudo-differential inputs at the sense diode's V_sg, 72 um2 each (offset);
* l = 3 so that they carry about 0.13 uA at the short mirror's V_sg
xm1 a inn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 d inp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 d d vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 a d vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage: copies of xm3 and xm1, so a sits at d's level
xm5a out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5b out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6a out inn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6b out inn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* cc 0.7 pF: unity gain 54 to 66 kHz at the five corners
xcc a out sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ota_miller
