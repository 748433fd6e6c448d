Nevlin budget: one transconductor with its cmc line stepped
.include benches/lib/fixture.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xdut vdd 0 inp inn outp outn vtun cmc nbias pbias ptail pd nevlin_ota

* cmc moved off pbias, outputs held at vcm
vcmc cmc pbias dc 0
eholdp outp 0 vcm 0 1
eholdn outn 0 vcm 0 1

* differential input through 500 Ohm per side
vdiff diff 0 dc 0
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* input sweep with cmc below and above pbias
alter vcmc dc = -0.02
dc vdiff -0.32 0.32 0.004
let iout = (i(eholdp) - i(eholdn)) / 2
let icm = i(eholdp) + i(eholdn)
let vin = v(inp) - v(inn)
let step = v(cmc) - v(pbias)
wrdata cmc_low.txt iout icm vin step
destroy all
alter vcmc dc = 0.02
dc vdiff -0.32 0.32 0.004
let iout = (i(eholdp) - i(eholdn)) / 2
let icm = i(eholdp) + i(eholdn)
let vin = v(inp) - v(inn)
let step = v(cmc) - v(pbias)
wrdata cmc_high.txt iout icm vin step
.endc
.end
