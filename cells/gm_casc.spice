* gm_casc
.subckt gm_casc vcasc vbias vdd vss
* diode at 1 uA: l = 1.5 keeps the output cascode saturated at 85 C and 1.71 V
* with the node at 1.15 V (l = 2 left it 12 mV at slow_lowrc, and the gain at fc
* there 0.37 dB lower)
xcb vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs vcasc vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass to vdd (PSRR)
xccb vcasc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends gm_casc
