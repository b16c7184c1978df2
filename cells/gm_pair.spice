* gm_pair
.subckt gm_pair inp inn out p sense vdd vss vcasc
* pair: one copy of the trim core's device a side, at I_p
xm1 sense inp p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 out inn p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror short and wide: V_sg 1.10 V at 4.7 uA, slow and cold (0.13 V under
* L = 0.85), is xm1's drain headroom at 1.71 V; 8 um2 for the ratio's spread
xm3 x sense vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* diode cascode: xm3 sits at xm4's V_SD (mirror within 1%), and its node leads as much as
* the output cascode's node lags
xm3c sense vcasc x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 oc sense vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output cascode (PSRR); short, so its node sits near 2 GHz
xm4c out vcasc oc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero on the mirror pole (F11): gate oxide in accumulation on x, over xm3c's gm,
* tracks the mirror's gate c over its gm at every corner; w=3.57 leaves the drawn
* unit 0.21 to 0.58 deg of lag at 10 MHz (budget 0.6), which offsets part of the
* nodes' loss; 0.1 um of w moves it about 0.09 deg
xcx x vdd x x sky130_fd_pr__pfet_01v8 w=3.57 l=4 ad=1.035 as=1.035 pd=7.72 ps=7.72
.ends gm_pair
