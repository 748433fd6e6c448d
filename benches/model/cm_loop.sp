Nevlin common-mode admittance of each node pair for the model
.include benches/lib/fixture.inc
.include biquad_capacitors.spice
.options reltol=1e-6 abstol=1e-15

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
ecm cm 0 vcm 0 1

* node x: gm1 and gm2 outputs, gm3 input and its CMFB, inputs and outputs
* that leave the node held at vcm
xgm1 vdd 0 cm cm xp xn vtun cmcx nbias pbias ptail pd nevlin_ota
xgm2 vdd 0 cm cm xn xp vtun cmcx nbias pbias ptail pd nevlin_ota
xgm3 vdd 0 xp xn cm cm vtun pbias nbias pbias ptail pd nevlin_ota
xcmx vdd 0 xp xn vcm cmcx nbias pbias pd pdb nevlin_cmfb

* output: gm3 and gm4 outputs, gm2 and gm4 inputs, its CMFB and the next stage
xgm3o vdd 0 cm cm outp outn vtun cmco nbias pbias ptail pd nevlin_ota
xgm4o vdd 0 cm cm outn outp vtun cmco nbias pbias ptail pd nevlin_ota
xgm2i vdd 0 outp outn cm cm vtun pbias nbias pbias ptail pd nevlin_ota
xgm4i vdd 0 outp outn cm cm vtun pbias nbias pbias ptail pd nevlin_ota
xcmo vdd 0 outp outn vcm cmco nbias pbias pd pdb nevlin_cmfb
xload vdd outp outn vtun pd next_stage
xcaps xp xn outp outn 0 biquad_capacitors

* both nodes of each pair at vcm with a common unit AC drive
vxp xp cm dc 0 ac 1
vxn xn cm dc 0 ac 1
vop outp cm dc 0 ac 1
von outn cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 40meg
let ycmx = -(i(vxp) + i(vxn))
let ycmo = -(i(vop) + i(von))
wrdata cm_loop.txt ycmx ycmo
.endc
.end
