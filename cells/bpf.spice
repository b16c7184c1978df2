* bpf
.subckt bpf inp inn outp outn vcmo vcmref vtn vbias d3 d2 d1 d0 vdd vss
xbias vbias iref vdd vss bias_cgm
xdac d3 d2 d1 d0 iref vtn vdd vss trim_dac
xref vcmref vbias vdd vss cm_ref
* input cm sense, gates only (F1): 1.3 MOhm differential against the source's 1 kOhm
xrci1 inp vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=700
xrci2 inn vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=700
* gm4, input to bp, positive
xg4 inp inn outp outn vcm_in vtn vbias vdd vss gm_cell
* gm3, damping: outputs crossed
xg3 outp outn outn outp vcmo vtn vbias vdd vss gm_cell
* gm2, lp to bp, negative: four units
xg2a lpp lpn outn outp vcm_lp vtn vbias vdd vss gm_cell
xg2b lpp lpn outn outp vcm_lp vtn vbias vdd vss gm_cell
xg2c lpp lpn outn outp vcm_lp vtn vbias vdd vss gm_cell
xg2d lpp lpn outn outp vcm_lp vtn vbias vdd vss gm_cell
* gm1, bp to lp, positive: four units
xg1a outp outn lpp lpn vcmo vtn vbias vdd vss gm_cell
xg1b outp outn lpp lpn vcmo vtn vbias vdd vss gm_cell
xg1c outp outn lpp lpn vcmo vtn vbias vdd vss gm_cell
xg1d outp outn lpp lpn vcmo vtn vbias vdd vss gm_cell
xcmbp outp outn vcmo vcmref vbias vdd vss cmfb
xcmlp lpp lpn vcm_lp vcmref vbias vdd vss cmfb
* 2.45 pF a node; with the cmfb's sense mim, the units and the replica about 3 pF;
* no r_z: the units carry their own lead (gm_pair)
.param cint_w = 35 cint_l = 35
xcbp1 outp vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xcbp2 outn vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xclp1 lpp vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xclp2 lpn vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
.ends bpf
