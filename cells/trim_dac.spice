.subckt trim_dac d3 d2 d1 d0 iref vtn vdd vss
* bit inverters, for the landing segments only
XI0n d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0p d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1n d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1p d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2n d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2p d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3n d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3p d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* core: the pair device itself, two copies, against R(code): g_d = c / R; eight
* copies a side for K = 8 (with K = 4 and one copy, a few mV of mismatch between
* the sides tilted g_d by up to 47 % at -40 C)
XM1a g1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1b g1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM23 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM25 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM29 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM210 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM211 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM212 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM213 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM214 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM215 m2 g1 nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cascode: m2 held off vdd (without it g_d moved 1.3 % per 90 mV)
XMC2 pg vnc m2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* cascode gate: weak lvt diodes stacked on nr, so m2 rides R's drop at every code
XNCa vnc vnc nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCb vnc vnc nr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pmos mirror, 1:1 units; l = 2 for the unequal v_sd of XP1 and XP4
XP2a pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP2b pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP2c pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP2d pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP1a g1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP1b g1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP1c g1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP1d g1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP4a vnc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP4b vnc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* output: half the core current (one pair device's share) into the vtn diode
XP3a vtn pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XP3b vtn pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XN vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.2 pF: vtn held to vss at 10 MHz, where the units' copies sit
XCvt vtn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* start-up: weak pull-up on su (about 0.3 uA), released once g1 runs
XSU su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN su g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* R(code), series part: 422 ohm a code, segment k shorted when d_k = 1
XRS3 nr s3 vss sky130_fd_pr__res_high_po w=1.41 l=14.11
XSS3 nr d3 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRS2 s3 s2 vss sky130_fd_pr__res_high_po w=1.41 l=6.78
XSS2 s3 d2 s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRS1 s2 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.11
XSS1 s2 d1 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRS0 s1 np vss sky130_fd_pr__res_high_po w=1.41 l=1.28
XSS0 s1 d0 np vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* parallel part: 7.3 kOhm, and 80.0 kOhm / 2^k added when d_k = 1; with the
* series part, near-equal steps in ln g_d
XRP np iref vss sky130_fd_pr__res_high_po w=0.35 l=6.86
XRP0 np pp0 vss sky130_fd_pr__res_high_po w=0.35 l=85.14
XSP0 pp0 d0 iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 np pp1 vss sky130_fd_pr__res_high_po w=0.35 l=42.08
XSP1 pp1 d1 iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 np pp2 vss sky130_fd_pr__res_high_po w=0.35 l=20.55
XSP2 pp2 d2 iref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP3 np pp3 vss sky130_fd_pr__res_high_po w=0.35 l=9.78
XSP3 pp3 d3 iref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* landing resistor of iref: 4.8 kOhm at code 0 to 6.0 kOhm at 15; iref times it,
* against R's drop, is the temperature term, and its rise with the code keeps that
* term alike over the codes; segment k shorted when d_k = 0
XRC3 iref c3 vss sky130_fd_pr__res_high_po w=2.85 l=5.68
XSC3 iref d3b c3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRC2 c3 c2 vss sky130_fd_pr__res_high_po w=2.85 l=2.87
XSC2 c3 d2b c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRC1 c2 c1 vss sky130_fd_pr__res_high_po w=2.85 l=1.46
XSC1 c2 d1b c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRC0 c1 c0 vss sky130_fd_pr__res_high_po w=2.85 l=0.76
XSC0 c1 d0b c0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRC c0 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.81
.ends trim_dac
