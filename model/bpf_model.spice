* bpf_model
* needs pre_osdi build/model/gm_unit.osdi
.model gm_unit_m gm_unit

.subckt bpf_model inp inn outp outn cmbp cmlp vss
+ g1_gm4=47u a3_gm4=0 a5_gm4=0 tau_gm4=0 go_gm4=0 cout_gm4=0 cin_gm4=0 b2_gm4=0 taue_gm4=1.5u
+ g1_gm3=47u a3_gm3=0 a5_gm3=0 tau_gm3=0 go_gm3=0 cout_gm3=0 cin_gm3=0 b2_gm3=0 taue_gm3=1.5u
+ g1_gm1=47u a3_gm1=0 a5_gm1=0 tau_gm1=0 go_gm1=0 cout_gm1=0 cin_gm1=0 b2_gm1=0 taue_gm1=1.5u
+ g1_gm2=47u a3_gm2=0 a5_gm2=0 tau_gm2=0 go_gm2=0 cout_gm2=0 cin_gm2=0 b2_gm2=0 taue_gm2=1.5u
+ gl_bp=1u cl_bp=0.4p gl_lp=1u cl_lp=0.4p
* input cm sense of bpf (its midpoint drives gates only)
xrci1 inp vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=700
xrci2 inn vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=700
* gm4, input to bp, positive
ng4 inp inn outp outn cmbp gm_unit_m g1={g1_gm4} a3={a3_gm4} a5={a5_gm4} tau={tau_gm4}
+ go={go_gm4} cout={cout_gm4} cin={cin_gm4} b2={b2_gm4} taue={taue_gm4}
* gm3, damping: outputs crossed
ng3 outp outn outn outp cmbp gm_unit_m g1={g1_gm3} a3={a3_gm3} a5={a5_gm3} tau={tau_gm3}
+ go={go_gm3} cout={cout_gm3} cin={cin_gm3} b2={b2_gm3} taue={taue_gm3}
* gm2, lp to bp, negative: four units
ng2a lpp lpn outn outp cmbp gm_unit_m g1={g1_gm2} a3={a3_gm2} a5={a5_gm2} tau={tau_gm2}
+ go={go_gm2} cout={cout_gm2} cin={cin_gm2} b2={b2_gm2} taue={taue_gm2}
ng2b lpp lpn outn outp cmbp gm_unit_m g1={g1_gm2} a3={a3_gm2} a5={a5_gm2} tau={tau_gm2}
+ go={go_gm2} cout={cout_gm2} cin={cin_gm2} b2={b2_gm2} taue={taue_gm2}
ng2c lpp lpn outn outp cmbp gm_unit_m g1={g1_gm2} a3={a3_gm2} a5={a5_gm2} tau={tau_gm2}
+ go={go_gm2} cout={cout_gm2} cin={cin_gm2} b2={b2_gm2} taue={taue_gm2}
ng2d lpp lpn outn outp cmbp gm_unit_m g1={g1_gm2} a3={a3_gm2} a5={a5_gm2} tau={tau_gm2}
+ go={go_gm2} cout={cout_gm2} cin={cin_gm2} b2={b2_gm2} taue={taue_gm2}
* gm1, bp to lp, positive: four units
ng1a outp outn lpp lpn cmlp gm_unit_m g1={g1_gm1} a3={a3_gm1} a5={a5_gm1} tau={tau_gm1}
+ go={go_gm1} cout={cout_gm1} cin={cin_gm1} b2={b2_gm1} taue={taue_gm1}
ng1b outp outn lpp lpn cmlp gm_unit_m g1={g1_gm1} a3={a3_gm1} a5={a5_gm1} tau={tau_gm1}
+ go={go_gm1} cout={cout_gm1} cin={cin_gm1} b2={b2_gm1} taue={taue_gm1}
ng1c outp outn lpp lpn cmlp gm_unit_m g1={g1_gm1} a3={a3_gm1} a5={a5_gm1} tau={tau_gm1}
+ go={go_gm1} cout={cout_gm1} cin={cin_gm1} b2={b2_gm1} taue={taue_gm1}
ng1d outp outn lpp lpn cmlp gm_unit_m g1={g1_gm1} a3={a3_gm1} a5={a5_gm1} tau={tau_gm1}
+ go={go_gm1} cout={cout_gm1} cin={cin_gm1} b2={b2_gm1} taue={taue_gm1}
* each cmfb's load a side at fc, measured in the trimmed transistor filter
rlbp1 outp cmbp {1/gl_bp}
rlbp2 outn cmbp {1/gl_bp}
clbp1 outp cmbp {cl_bp}
clbp2 outn cmbp {cl_bp}
rllp1 lpp cmlp {1/gl_lp}
rllp2 lpn cmlp {1/gl_lp}
cllp1 lpp cmlp {cl_lp}
cllp2 lpn cmlp {cl_lp}
* 2.45 pF a node, as in bpf
.param cint_w = 35 cint_l = 35
xcbp1 outp vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xcbp2 outn vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xclp1 lpp vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
xclp2 lpn vss sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_l}
.ends bpf_model
