* ota_miller: the two-stage Miller op-amp of a tail's quiescent-current loop.
* Ports: inp inn out vbias vdd vss.   out = -A (v_inp - v_inn): inp up drives out down
* (the loop's sign: the output sets a PMOS current source). About 0.7 uA at tt.
* Use: inp = the sensed mirror diode's gate, inn = vtail (a PMOS-diode reference: the
* second stage's load copies it, so inn must be such a reference).
* Its inputs are PMOS-diode levels (vdd - 1.05 V at tt, down to 0.5 V at ss, -40 C, 1.71 V
* and code 15): a tail-fed NMOS pair has no headroom there (its tail node fell to 11 mV in
* the first cut) and a PMOS pair none above. So the first stage is pseudo-differential:
* two equal PMOS with sources at vdd turn inp and inn into currents, an NMOS mirror
* subtracts them at a. The CM of the inputs cancels by matching; the stage is biased by
* its inputs (I_ref/32 each), so its current follows the code. vbias is not used in this
* cut (kept in the port list of doc/blocks.md).
.subckt ota_miller inp inn out vbias vdd vss
* First stage: pfet W=2 L=8 at about 0.11 uA each (I_ref/32): gm1 about 3 uS, small enough
* for a 1.5 pF Cc; 16 um2 each for matching (an input offset of 1 mV moves I_SS by 1.3%).
* inp's device feeds the mirror's diode d, inn's device the output node a.
xm1 a   inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d   inp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d   d   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 a   d   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Second stage: NMOS common source, four copies of xm3 (separate instances: a wider single
* device falls in another model bin) against four copies of xm1 as load (gate at inn):
* 0.44 uA, and a sits at the level of d, so the first stage has no systematic offset.
* inp up -> less current mirrored into a -> a up -> out down.
xm5a out a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b out a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c out a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5d out a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6a out inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b out inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c out inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6d out inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor Cc = 0.5 pF (MIM 15.8 x 15.8 um) sets the loop's unity gain: 36 kHz at
* tt, 38 kHz at slow_cold (tail_loop; target 20 to 200 kHz at every corner). It was 1.5 pF
* (65 kHz) while the op-amp drove a PMOS source; through the steal NMOS the loop has about
* a fifth of that gain. The 1 pF MIM at out (to vss: the steal NMOS's gate is a
* vss-referenced level) puts the output pole near 2 MHz, so that the loop gain keeps
* falling past the Miller zero gm2/Cc: below -40 dB at 20 MHz.
xcc a out sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ota_miller
