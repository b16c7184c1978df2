* gm_pair
.subckt gm_pair inp inn out p sense vdd vss vcasc
* pair: one copy of the trim core's device a side, at I_p
xm1 sense inp p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 out inn p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror at low overdrive (F9): V_sg 1.09 V at 3.5 uA; 5.8 um2 for the
* mirror ratio's spread (F13)
xm3 x sense vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
* diode cascode: xm3 sits at xm4's V_SD (mirror within 1%), and its node leads as much as
* the output cascode's node lags
xm3c sense vcasc x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 oc sense vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
* output cascode (PSRR); short, so its node sits near 2 GHz
xm4c out vcasc oc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero on the mirror pole (F11): gate oxide in accumulation on x, over xm3c's gm,
* tracks the mirror's gate c over its gm at every corner; w=3.5 leaves 0.3 deg of
* lag at 10 MHz (the budget), which offsets part of the nodes' loss
xcx x vdd x x sky130_fd_pr__pfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends gm_pair
