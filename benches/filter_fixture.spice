* filter fixture
* code pins at the supply's levels
vd3 d3 0 dc {vdd*floor(code/8)}
vd2 d2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 dc {vdd*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd} ac {acdd}
* 1 kOhm differential source at the input cm
vsp sp 0 dc {vcm_in} ac {acin} sin({vcm_in} {amp/2} {fin})
vsn sn 0 dc {vcm_in} ac {acin} 180 sin({vcm_in} {-amp/2} {fin})
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn vcmo vcmref vtn vbias d3 d2 d1 d0 vdd 0 bpf
* next stage's replica on its own supply: the filter's current is the filter's alone
xrep outp outn rop ron vcmo vtn vbias vddr 0 gm_cell
vddr vddr 0 dc {vdd}
vrop rop 0 dc 1.1
vron ron 0 dc 1.1
clp outp 0 50f
cln outn 0 50f
