* cmfb: resistive-sense common-mode feedback for one integrating node pair (p, n).
* Ports: p n vcm vcmref vbias vdd vss (doc/blocks.md).
*   p, n    the integrating nodes (3 pF each to ground, 1.1 V common mode)
*   vcm     sense midpoint, (v(p)+v(n))/2; exported for the units' gates only (review F1)
*   vcmref  1.1 V reference, gate only
*   vbias   shared NMOS bias: nfet_01v8 W=1 L=2 at 1 uA; one gate here (the tail)
*
* Loop: the pair M1 (vcm) / M2 (vcmref) splits a 4 uA tail. M2's current, mirrored x2 by
* PMOS, sources into p and n; M1's current, turned round by MP3/MN3 and mirrored x2,
* sinks from p and n. vcm above vcmref: less source, more sink, the nodes fall.
* Both halves of the pair reach the output, so the CM transconductance per node is
* Gcm = 2 gm(M1) (about 75 uS; CM unity gain Gcm/(2 pi 3 pF), 3 to 4.5 MHz over corners).
* At balance 4 uA in and 4 uA out of each node; range +-8 uA of CM imbalance per node.
* Non-dominant poles: the PMOS mirror node d2 and the turnaround d1/d3, all above 30 MHz.
* Supply current at tt: tail 4 + turnaround 2 + outputs 2 x 4 = 14 uA (budget 15 uA).
* Matched devices are separate instances or scaled W in fingers of the unit width (no m):
* NMOS mirrors use the vbias unit (W=1 L=2 per finger at 1 uA), PMOS mirrors a 2/1 finger
* at 1 uA. Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58 nf.

.subckt cmfb p n vcm vcmref vbias vdd vss

* ---- CM sense: 2 x 650 kOhm res_high_po (2000 sq at 325 Ohm/sq), each in 4 legs ----
* 1/650k = 1.54 uS per node = 0.033 of a 47 uS Gm3 at tt (0.038 at res low; budget 0.04,
* limit 0.1). In the filter, against the unit's own Gm3 there: 0.040 (tt) to 0.049 (fast_hot),
* cmfb bench.
* w = 0.69 um: mismatch 2.06 %/sqrt(w l) = 0.07 % sigma per side (vcm error << 2 mV);
* poly-to-substrate parasitic about 0.1 pF per side, spread along the legs.
* Body terminal on vss (the substrate under the field oxide).
XRp1 p   sp1 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRp3 sp2 sp3 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRp4 sp3 vcm vss sky130_fd_pr__res_high_po w=0.69 l=345
XRn1 n   sn1 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=0.69 l=345
XRn4 sn3 vcm vss sky130_fd_pr__res_high_po w=0.69 l=345

* ---- MIM across each sense resistor (F5): 14 x 14 um = 0.39 pF ----
* Above 0.6 MHz the sense is a capacitive divider, so the midpoint's parasitics (M1's
* gate, the poly's) leave only a close pole-zero doublet (0.57/0.63 MHz), not a pole
* at 1 to 5 MHz. c1 (met3 bottom plate) on the node, c0 (capm top plate) on vcm.
* Each node sees 0.39 pF to vcm in its differential capacitance: count it in the node's C.
XCp vcm p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCn vcm n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- Tail: 4 fingers of the vbias unit = 4 uA; Vds 0.35 V at slow_cold ----
XMt  tl vbias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* ---- Pair: nfet_01v8 10/1 at 2 uA each, near weak inversion: the most gm per uA ----
* gm about 40 uS each; its offset (a few mV) is only a CM offset.
XM1  d1 vcm    tl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  d2 vcmref tl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- PMOS diodes, 2 fingers of 2/1 at 2 uA: Vsg 1.2 V at slow_cold leaves d2 at 0.5 V,
* the pair 0.15 V above its tail. L = 1 keeps the mirror node's gate area small. ----
XMP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---- Turnaround of M1's current: MP3 (1:1 of MP1) into the NMOS diode MN3 (2 units) ----
XMP3 d3 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* ---- Outputs: equal CM currents into p and n, each a x2 mirror (4 uA at balance) ----
* Sources (x2 of MP2) and sinks (x2 of MN3); Vds >= 0.6 V on every output device.
* Their conductance, about 0.45 uS per node, is 0.01 Gm3 (counted in the node's budget).
XMSp p d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=1 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMSn n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=1 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMKp p d3 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMKn n d3 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

.ends cmfb
