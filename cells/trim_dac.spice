* trim_dac: 4-bit binary-weighted tail-current reference with temperature correction.
* Ports: d3 d2 d1 d0 iref vtail vdd vss   (d3 = MSB; static CMOS levels)
*  iref : 1 uA at tt sourced by bias_cgm (nfet_01v8 constant-gm copy) into MIR here.
*  vtail: gate of XMO, pfet_01v8 W=4 L=0.5 diode (source vdd), carrying the per-side tail
*         current I_SS/2 = I_ref_dac (21 + c)/(14 + 15 - c): 3.36 uA at code 7, 3.64 uA at
*         code 8 (tt), 1.92 .. 6.74 uA over the codes.
*
* 1. Temperature-corrected reference I_ref_dac:
*    g_d of the lvt pair goes as sqrt(beta_lvt I). The nfet_01v8 constant-gm current alone
*    (moderate inversion, -10 % at -40 C, +6 % at 85 C) leaves g_d +14 % / -10 % (simulated).
*    An lvt beta multiplier (ML1, ML2, RL) at about the pair's current density tracks
*    beta_lvt better (I_L -24 % / +19 %); the current that holds g_d is -30 % / +31 %.
*    Subtracting a share of iref (lower TC) steepens the difference:
*    I_ref_dac = A_L I_L - B iref, B iref about 14 % of A_L I_L (2.64 uA at mid-code, tt).
*    Left over: a curvature (g_d peaks near 27 C), about -1.8 % at both -40 and 85 C at tt.
* 2. Ratio DAC: the same bits add units to the output mirror and remove them from the
*    input diode: I_out/I_in = (A + c)/(A + 15 - c). fc goes as the square root, so
*    ln fc is nearly linear in c (a plain current DAC steps 6.9 % .. 2.4 %). A_out = 21,
*    A_in = 14 (not equal): g_d goes as I^0.54 at code 0 and I^0.46 at code 15 (stand-in),
*    so the current steps grow with the code to keep the fc steps even: 4.0 .. 4.5 % at tt,
*    fc span x1.86 (stand-in g_d). Segments are identical unit devices
*    (W=1 L=4, the same bin): scaled-W segments in moderate inversion mis-ratio by 10s of %.
.subckt trim_dac d3 d2 d1 d0 iref vtail vdd vss
* --- code inverters (static, no current at CMOS levels) ---
XI0n d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0p d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1n d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1p d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2n d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2p d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3n d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3p d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- iref input: NMOS diode, 1 uA at tt ---
XMIR iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- lvt constant-gm core, 3.45 uA a branch at tt: ML1 W=0.42 L=2 (about twice the
*     density of the pair's W=0.42 L=1 at 3.5 uA); ML2 = 4 x ML1 (K = 4, four instances);
*     RL (50 um, about 47 kOhm) sets gm(ML1) = 2(1 - 1/sqrt K)/RL. RL was chosen in a sweep
*     (30 .. 130 um, L = 1, 2, 8) for the least curvature of g_d over temperature.
*     PMOS mirror: units W=4 L=2 (four a side, Vsg about 1.1 V). ---
XML1 gl gl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML20 vpl gl nsl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML21 vpl gl nsl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML22 vpl gl nsl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML23 vpl gl nsl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRL nsl vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XMQ20 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ21 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ22 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ23 vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ10 gl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ11 gl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ12 gl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ13 gl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: a small copy of iref (about 0.05 uA) drawn from the core's PMOS diode: no
* zero-current state once bias_cgm runs; it shifts the core current by about 2 %.
XMNS vpl iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- I_ref_dac into the ratio-DAC input node dn: A_L I_L (PMOS copy, W=18: 3.07 uA) less
*     B iref (W=1 L=4 against MIR's W=2 L=4: 0.43 uA); the ratio B iref/A_L I_L sets the
*     balance of the drift at -40 and 85 C ---
XMQ3 dn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.6 ps=36.6
XMB dn iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- ratio DAC, input side: diode at dn; fixed part A_in = 14 unit devices
*     (A_out = 21 on the output side) behind an always-on switch (matches the bits' drop);
*     bit k segment = 2^k units, ON when d_k = 0; switches W=1 L=0.15 ---
XSFi dn vdd nfi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi0 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi1 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi2 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi3 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi4 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi5 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi6 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi7 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi8 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi9 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi10 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi11 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi12 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFi13 nfi dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3i dn d3b n3i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i0 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i1 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i2 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i3 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i4 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i5 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i6 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3i7 n3i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2i dn d2b n2i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2i0 n2i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2i1 n2i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2i2 n2i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2i3 n2i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1i dn d1b n1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1i0 n1i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1i1 n1i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0i dn d0b n0i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0i0 n0i dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- output side: the vtail diode (the convention device) and the mirror segments,
*     bit k segment ON when d_k = 1 ---
XMO vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtail bypass to vdd: MIM 30 x 30 um (1.8 pF). The 22 tails' gates hang on vtail; without it
* vtail lags vdd at 10 MHz (the diode's 1/gm into their gate capacitance) and picks up the
* units' signal, so supply ripple and crosstalk reach every tail's source (PSRR).
XCvt vtail vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSFo vtail vdd nfo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo0 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo1 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo2 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo3 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo4 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo5 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo6 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo7 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo8 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo9 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo10 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo11 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo12 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo13 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo14 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo15 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo16 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo17 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo18 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo19 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFo20 nfo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3o vtail d3 n3o vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o0 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o1 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o2 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o3 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o4 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o5 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o6 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3o7 n3o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2o vtail d2 n2o vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2o0 n2o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2o1 n2o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2o2 n2o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2o3 n2o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1o vtail d1 n1o vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1o0 n1o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1o1 n1o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0o vtail d0 n0o vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0o0 n0o dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_dac
