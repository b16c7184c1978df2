* gm_pair: the input pair of one single-ended cell of the Olatune unit.
* Ports: inp inn out p sense vdd vss vcasc
*   inp, inn  gates of the pair (signal CM 1.1 V)
*   out       output: the cell pushes g_d (v_inp - v_inn) into it (mirror side)
*   p         common source of the pair (the tail block hangs R from here)
*   sense     gate of the PMOS mirror = the diode carrying the inp-side current, I_SS/2
*             in the mean. The diode is the vtail convention device (pfet W=4 L=0.5 at
*             I_SS/2), so the tail loop compares sense with vtail directly.
*   vcasc     gate of the output cascode: a level about 1.43 V under vdd that rides on vdd
*             (made once per unit in gm_cell)
* g_d = 23.6 uS at I_SS = 7 uA (V_ov about 0.3 V). Reference: the transconductor paper,
* section 2 (Fig. 1) and section 3 (Fig. 2).
.subckt gm_pair inp inn out p sense vdd vss vcasc
* Pair: nfet_01v8_lvt, long L = 1 um keeps it near square law and its g_ds low; W = 0.42
* puts 3.5 uA at V_gs about 0.8 V (V_ov about 0.25 to 0.3 V): gm about 24 uS each.
* Scaled W, separate instances (never m).
xm1 sense inp p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 out   inn p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mirror load: pfet_01v8 W=4 L=0.5 at 3.5 uA: V_sg 1.05 V, V_ov about 0.08 V (F9: low
* overdrive keeps the pair's drain high), gm 47 uS over about 30 fF: mirror pole near
* 250 MHz (F2 asks >= 150 MHz). The diode is on the inp side, so out gets +g_d v_id.
xm3 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 oc    sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output cascode (PSRR, node conductance): the mirror output's drain sat on the integrating
* node, so supply ripple changed its V_SD and, through its output conductance, the cell's
* output current (1.27 uA/V at 10 MHz, a CM current that the cells' mismatch turns
* differential). The cascode holds xm4's drain about 0.49 V under vdd (vcasc's diode's V_sg
* less its own) and about halves the cell's output conductance. W=8 L=0.5 (V_sg about 1.06 V
* at 3.5 uA, lower than the mirror's so that the stack fits): its node adds a pole near
* 400 MHz (the unit's lag went from 1.55 to about 1.9 deg, cell_thd, tt). It keeps 0.22 V
* of V_SD at 1.71 V with the node at 1.02 V (tt): a 250 mV peak input takes 0.125 V of it.
xm4c out  vcasc oc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gm_pair
