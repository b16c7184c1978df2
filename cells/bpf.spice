* bpf: Olatune, the trimmed 10 MHz, Q 4 fully differential gm-C bandpass (second order).
*
* C s v_lp = Gm1 v_bp ;  C s v_bp = Gm4 v_in - Gm3 v_bp - Gm2 v_lp
* w0 = sqrt(Gm1 Gm2)/C, Q = sqrt(Gm1 Gm2)/Gm3, peak gain Gm4/Gm3 (doc/blocks.md,
* architecture.md). Gm1 = Gm2 = 4 units, Gm3 = Gm4 = 1 unit, every unit one gm_cell
* (Gm_unit = 47 uS at tt), C = 3 pF per node to ground: w0 = 4 Gm_unit / C = 2 pi 10 MHz.
* Signs are made by crossing output wires (a positive unit pushes g_d (v_inp - v_inn) into
* outp). The BP node pair is the output.
*
* Children (gm_cell, cmfb, bias_cgm, trim_dac) are not included here: a deck includes them
* (signoff supplies the listed ones), so that no subcircuit is defined twice.
*
* Ports: inp inn   filter input (gates only; the source sets its 1.1 V CM)
*        outp outn BP output (the next stage's inputs)
*        vcmo      CM sense of the BP node pair, for the next stage's units (gates only)
*        vcmref vtail vbias  the filter's own bias nets, exported for the next stage
*        d3..d0    trim code, static CMOS levels, d3 the MSB
.subckt bpf inp inn outp outn vcmo vcmref vtail vbias d3 d2 d1 d0 vdd vss

* ---- bias, CM reference and the trim DAC (one each) ----
Xbias vbias iref vcmref vdd vss bias_cgm
Xdac d3 d2 d1 d0 iref vtail vdd vss trim_dac

* ---- input CM sense for Gm4's R1 path (F1: vcm_in is gate-only) ----
* 2 x 650 kOhm res_high_po (2000 squares each, 0.35 um wide): the source sees 1.3 MOhm
* differential, against its 1 kOhm: no measurable loading.
XRci1 inp vcm_in vss sky130_fd_pr__res_high_po W=0.35 L=700
XRci2 inn vcm_in vss sky130_fd_pr__res_high_po W=0.35 L=700

* ---- Gm4: input to BP node, positive (1 unit) ----
XG4 inp inn outp outn vcm_in vtail vbias vdd vss gm_cell

* ---- Gm3: damping, BP node onto itself, negative (1 unit): outputs crossed ----
XG3 outp outn outn outp vcmo vtail vbias vdd vss gm_cell

* ---- Gm2: LP node to BP node, negative (4 units): outputs crossed ----
XG2a lpp lpn outn outp vcm_lp vtail vbias vdd vss gm_cell
XG2b lpp lpn outn outp vcm_lp vtail vbias vdd vss gm_cell
XG2c lpp lpn outn outp vcm_lp vtail vbias vdd vss gm_cell
XG2d lpp lpn outn outp vcm_lp vtail vbias vdd vss gm_cell

* ---- Gm1: BP node to LP node, positive (4 units) ----
XG1a outp outn lpp lpn vcmo vtail vbias vdd vss gm_cell
XG1b outp outn lpp lpn vcmo vtail vbias vdd vss gm_cell
XG1c outp outn lpp lpn vcmo vtail vbias vdd vss gm_cell
XG1d outp outn lpp lpn vcmo vtail vbias vdd vss gm_cell

* ---- common-mode feedback, one per node pair, holding each node at vcmref ----
Xcmbp outp outn vcmo vcmref vbias vdd vss cmfb
Xcmlp lpp lpn vcm_lp vcmref vbias vdd vss cmfb

* ---- integrating capacitors (F2) ----
* C per node to ground: 35 x 35 um MIM (2 fF/um^2) = 2.45 pF, plus the CMFB's 0.39 pF sense
* MIM (to vcm, an AC ground for the differential signal), the units' drains and gates and the
* next stage's replica: about 3 pF per node, which puts tt at mid-code (trim, tt: code 8,
* 10.03 MHz; code 9, 10.44 MHz).
* R_z in series with each MIM (F2): the units' lag (about 1.9 deg at 10 MHz with the mirror
* cascode, cell_thd, tt) now outweighs the nodes' loss, and the gain at fc rose to +1.4 dB at
* fast_hot; a lead w R_z C of about 0.4 deg brings it back toward 0 dB. res_high_po W=10 L=1:
* about 34 Ohm of head and 40 Ohm of body, 74 Ohm (doc/design-notes.md, bpf 2).
.param cint_w = 35 cint_l = 35
XCbp1 outp zbp1 sky130_fd_pr__cap_mim_m3_1 W={cint_w} L={cint_l}
XCbp2 outn zbp2 sky130_fd_pr__cap_mim_m3_1 W={cint_w} L={cint_l}
XClp1 lpp zlp1 sky130_fd_pr__cap_mim_m3_1 W={cint_w} L={cint_l}
XClp2 lpn zlp2 sky130_fd_pr__cap_mim_m3_1 W={cint_w} L={cint_l}
XRzbp1 zbp1 vss vss sky130_fd_pr__res_high_po W=10 L=1
XRzbp2 zbp2 vss vss sky130_fd_pr__res_high_po W=10 L=1
XRzlp1 zlp1 vss vss sky130_fd_pr__res_high_po W=10 L=1
XRzlp2 zlp2 vss vss sky130_fd_pr__res_high_po W=10 L=1
.ends bpf
