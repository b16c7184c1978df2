* gm_casc: the cascode gate level of a unit's two mirror outputs (gm_pair's vcasc).
* Ports: vcasc vbias vdd vss
* A level about 1.66 V under vdd (tt) that rides on vdd: the cascode (W=8, V_sg about 1.1 V
* with its body effect) leaves each mirror output about 0.49 V of V_SD and itself 0.23 V
* with the node at 1.08 V (operating point of the trimmed filter, tt, 1.8 V; 0.47 and 0.22 V
* at 1.71 V).
.subckt gm_casc vcasc vbias vdd vss
* Diode: pfet_01v8 W=0.42 L=8 at 1 uA: V_sg 1.66 V at tt. L=2 (1.27 V) left the mirror
* output 0.18 V and cut g_d 5%; L=4 (1.43 V) with a W=4 cascode let fc fall with the code
* at codes 14 and 15 in three of 30 mismatch samples.
xcb vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Its current: one vbias unit (nfet_01v8 W=1 L=2, 1 uA at tt).
xcs vcasc vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bypass to vdd (MIM 10 x 10 um, 0.2 pF) keeps vcasc on vdd at 10 MHz: on the worst PSRR
* sample the cascode alone gained 3 dB, with this bypass 11 dB (doc/design-notes.md,
* gm_cell 7).
xccb vcasc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends gm_casc
