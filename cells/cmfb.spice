.subckt cmfb p n vcm vcmref vbias vdd vss

* sense: 2 x 1.3 MOhm, 4 legs a side; narrow, so a quarter of the body capacitance
* of 0.69 um at twice the r: less real load at 10 MHz (gain at fc)
XRp1 p   sp1 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRp3 sp2 sp3 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRp4 sp3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=350
XRn1 n   sn1 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=0.35 l=350
XRn4 sn3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=350
* sense mim, 0.39 pF (F5): a capacitive divider above 0.6 MHz, no sense pole in the loop
XCp vcm p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCn vcm n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* fast path: pair at 2 uA a side, gm about 40 uS each
XMt  tl vbias vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM1  d1 vcm tl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* M2's gate is the slow path's output, not vcmref
XM2  d2 vs  tl vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pmos diodes 2/1 fingers: V_sg 1.2 V at slow_cold leaves the pair 0.15 V
XMP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* turnaround of M1's current
XMP3 d3 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* outputs: x2 mirrors, 4 uA in and 4 uA out of each node at balance
XMSp p d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=1 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMSn n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=1 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMKp p d3 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMKn n d3 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* slow path: an integrator of vcmref - vcm drives M2's gate; 44 dB more dc gain, 0.3 uA
XMt2 ts vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa  da vcmref ts vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb  vs vcm    ts vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPa da da vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPb vs da vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* integrating mim to vss, 2 pF: 0.2 MHz unity, a doublet far below the 3.5 MHz crossover
* (to vcmref it made a positive loop through the reference)
XCs vs vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends cmfb
