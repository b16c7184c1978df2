.subckt cm_ref vcmref vbias vdd vss

* ptat core: M2 eight units of M1, near weak inversion; 40/4 as its offset reaches vcmref x5.3
XM1  na na vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2a d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2b d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2c d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2d d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2e d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2f d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2g d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2h d2 na s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode: M2's drain held near 0.24 V whatever vdd (its drain rode on vdd: 27 mV/V at vcmref)
XMC2 nb vbias d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R0: two units, I_P = V_S/R0, 0.9 uA at 27 C
XR01 s  r01 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR02 r01 vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5

* pmos mirror: long L, V_ov about 0.18 V, for matching (L = 32 has no model)
XP1  na nb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2  nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* output current 2 I_P
XP3a x  nb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3b x  nb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up: su low while the core is off, so XSU feeds na
XSC  su nb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSK  su vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU  na su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat: pfet diode in its own well, V_sg about 0.93 V, -1.5 mV/K at 0.7 uA
XPD  vss vss y y sky130_fd_pr__pfet_01v8 w=66 l=2 ad=19.14 as=19.14 pd=132.58 ps=132.58
* R2: seven units of ptat drop above the diode; with Rd it sets the slope to zero
XR21 x   r21 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR22 r21 r22 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR23 r22 r23 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR24 r23 r24 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR25 r24 r25 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR26 r25 r26 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XR27 r26 y   vss sky130_fd_pr__res_high_po w=0.35 l=37.5
* Rd: 26 units from x to vss; x = 0.79 V_sg + 0.21 (2 I_P Rd), 1.10 V
XRd01 x rd01 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd02 rd01 rd02 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd03 rd02 rd03 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd04 rd03 rd04 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd05 rd04 rd05 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd06 rd05 rd06 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd07 rd06 rd07 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd08 rd07 rd08 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd09 rd08 rd09 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd10 rd09 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd12 rd11 rd12 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd13 rd12 rd13 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd14 rd13 rd14 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd15 rd14 rd15 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd16 rd15 rd16 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd17 rd16 rd17 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd18 rd17 rd18 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd19 rd18 rd19 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd20 rd19 rd20 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd21 rd20 rd21 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd22 rd21 rd22 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd23 rd22 rd23 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd24 rd23 rd24 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd25 rd24 rd25 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRd26 rd25 vss  vss sky130_fd_pr__res_high_po w=0.35 l=37.5

* output filter: 0.58 MOhm, 2 pF, 140 kHz
XRf1 x   rf1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRf4 rf3 vcmref vss sky130_fd_pr__res_high_po w=0.35 l=150
XCf  vcmref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends cm_ref
