* gm_tail
.subckt gm_tail p sense vcm vref vsrc vtn vdd vss
* R and R1, one unit each, side by side
xr p f vss sky130_fd_pr__res_high_po w=1.41 l=4
xr1 f q vss sky130_fd_pr__res_high_po w=1.41 l=4
* follower input: two copies of the pair device
xmf1 y vcm q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2 y vcm q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower source: 3 I_p from gm_ref's source diode, in moderate inversion: copies of
* the short mirror (weak inversion) turned vref's ripple into 2.8 times the unit's
* differential supply current
xmb1 y vsrc vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
xmb2 y vsrc vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
xmb3 y vsrc vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.85 ad=1.972 as=1.972 pd=14.18 ps=14.18
* steal, the loop's handle
xmn y g z vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steal cap 2 I_p, under the source's 3 I_p at every code, so y cannot be pulled down
xml1 z vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 z vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt, the tail's sink: wide for 50 mV of margin at cm 1.05 V, slow and cold
xms q y vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sense filter: 0.5 MOhm into the op-amp's 0.4 pF leaves about 2 fF on sense at 10 MHz;
* body on vdd like the mirror's gates (PSRR)
xrf sense sf vdd sky130_fd_pr__res_high_po w=0.35 l=540
xota sf vref g vdd vss ota_miller
.ends gm_tail
