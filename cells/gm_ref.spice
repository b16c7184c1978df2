* gm_ref
.subckt gm_ref vref vsrc vtn vcasc vdd vss
* two copies of the cascoded sense diode at I_p each, common-centroid with the sense diodes
xr1 r1 vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1c vref vcasc r1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 r2 vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2c vref vcasc r2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies of the trim diode; the op-amps' 2 pF of PMOS gate holds vref on vdd
xn1 vref vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vref vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the follower sources' diode at I_p
xr3 vsrc vsrc vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
xn3 vsrc vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gm_ref
