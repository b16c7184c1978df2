* gm_tail: the tail block of one single-ended cell of the Olatune unit.
* Ports: p sense vcm vtail vbias vdd vss
*   p      the pair's common source P          sense  the pair's mirror-diode gate (I_SS/2)
*   vcm    CM of the unit's inputs (gate only)  vtail  PMOS reference at I_SS/2 (trim_dac)
*   vbias  NMOS bias of bias_cgm (the steal limit)
*
* How it works (the transconductor paper, sections 3 and 4, eqs. 50 to 58; design review
* F1, F3, F4, F8):
*   R runs from P to the foot F, R1 (the same unit resistor) from F to Q. Q is the output of
*   a flipped voltage follower (FVF) of vcm whose input devices are copies of the pair's
*   devices, so the pair's current is set by two V_gs of the same kind of device:
*       I_SS = (V_P - V_Q) / (R + R1) = (V_gs(Mf, I_f) - V_gs(pair, I_SS/2)) / (2 R)
*   The foot's current goes through R1 into Q and the FVF's shunt Ms carries it to vss.
*   - Quiescent loop: ota_miller compares sense with vtail (the mirror diode is the vtail
*     convention device, so at balance the sensed side carries I_ref) and sets the FVF's
*     current I_f, i.e. V_gs(Mf): about 16 mV above the pair's at tt (I_f about 7.9 uA in
*     two pair-sized devices), by stealing part of a fixed source's current at Y. A
*     mismatch of Mf against the pair only moves I_f a little.
*   - Square-law path (F4): for the pair's 2 fc current Q is held by the FVF, so the tail
*     impedance seen at P is R + R1 + Z_Q: 2.5 to 2.8 kOhm from 1 to 20 MHz at tt
*     (x = 2 g_d Z about 0.13; limit 0.1/g_d = 4.2 kOhm). Above the loop's unity gain
*     I_f is fixed, so the tail is not a current source there.
*   - CM path (F1): the FVF makes Q follow vcm at fixed V_gs(Mf); with I_SS fixed, P follows
*     the input CM by the same step, so the current in R and R1 does not change: the input
*     CM does not reach I_SS (eq. 58 with R1 = R). With vcm held (R1's path inert), a CM step
*     dV gives dI_SS = 2 g_d dV / (1 + x).
*   - DC power (F3): P, F and Q sit within 2 R I_SS = 16 mV of each other, so no R to ground:
*     pair 7 uA + FVF source 10.5 uA + op-amp 0.7 uA a tail at tt mid-code.
.subckt gm_tail p sense vcm vtail vbias vdd vss
* R and R1: res_high_po W=1.41 L=4 (about 1.13 kOhm with its heads), the same unit, two
* instances side by side (interdigitated in layout). R + R1 = 2.3 kOhm leaves room for
* Z_Q under 0.1/g_d; a sweep of L (R) is in the design notes.
xr  p f vss sky130_fd_pr__res_high_po w=1.41 l=4
xr1 f q vss sky130_fd_pr__res_high_po w=1.41 l=4
* FVF input Mf: two copies of the pair device (lvt W=0.42 L=1, separate instances), so
* V_gs(Mf) tracks the pair's over process, temperature, body effect and code.
xmf1 y vcm q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2 y vcm q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FVF current source: three copies of the vtail reference device (pfet W=4 L=0.5, gate on
* vtail), 3 x I_SS/2 = 10.5 uA at tt mid-code, so the source follows the code like the pair.
* Its gate and source both ride on vdd (vtail is a PMOS-diode level, bypassed to vdd in
* trim_dac), so supply ripple does not move I_f (PSRR: with the op-amp driving a PMOS source
* here, vdd at 10 MHz moved I_f, Q and the tail current, and mismatch turned that into a
* differential output: 16.5 dB worst of 30 at tt; see doc/design-notes.md, gm_tail).
xmb1 y vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 y vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 y vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loop's handle: an NMOS that steals part of the source's current from Y, gate driven by
* the op-amp (a vss-referenced level, as its gate): I_f = 10.5 uA - I_steal, about 2.7 uA
* stolen at tt (nfet_01v8 W=1 L=1, g about 0.8 V), range enough for the mismatch of Mf
* against the pair and of the sense diode against vtail.
xmn y g z vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Steal limit: five vbias units (nfet_01v8 W=1 L=2, 1 uA each at tt) in series cap the
* steal near 5 uA, under the source's 10.5 uA, so Y can never be pulled down and the FVF
* cannot collapse (without it the operating point found Y at 0.1 V, Mf conducting backwards
* and the op-amp railed: a latched state, doc/design-notes.md). Near 0.05 V across them in
* normal operation (triode), so the op-amp keeps its handle.
xml1 z vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 z vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3 z vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 z vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5 z vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FVF shunt Ms (the tail's sink): carries I_f + I_SS = 15 uA at tt (28 uA at code 15,
* ss, -40 C). nfet_01v8 W=8 L=0.5: gm about 200 uS keeps Z_Q low to 20 MHz; its V_gs
* (0.68 V) keeps Mf's drain Y 0.4 V above Q (Mf saturated). At ss, -40 C, 1.71 V, code 15
* and CM 1.05 V Q is at 0.10 V: Ms sits near triode and the FVF still holds Q.
xms q y vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sense filter: res_high_po about 0.5 MOhm (W=0.35 L=540, folded) into the op-amp's
* input keeps the op-amp's 0.13 pF input off the mirror node (F2: with 93 kOhm the unit's
* lag at 10 MHz rose from 1.7 to 2.9 deg) and loads that node by under 4% of the diode's
* gm; it also keeps the 10 MHz swing out of the op-amp. Its pole (about 2.5 MHz) is far
* above the loop's unity gain.
* Its body (the poly's substrate side) is an n-well tied to vdd, so that the resistor's
* parasitic capacitance loads sense toward vdd, as the mirror's own gates do, and supply
* ripple does not pull sense away from vdd (PSRR, doc/design-notes.md, gm_cell 7).
xrf sense sf vdd sky130_fd_pr__res_high_po w=0.35 l=540
* Quiescent loop: sense up (the pair's current low) -> g down -> less stolen -> I_f up
* -> V_gs(Mf) up -> I_SS up.
xota sf vtail g vbias vdd vss ota_miller
.ends gm_tail
