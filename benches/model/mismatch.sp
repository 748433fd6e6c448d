Nevlin transconductor mismatch sample for the model
.include benches/lib/fixture.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xdut vdd 0 inp inn outp outn vtun pbias nbias pbias ptail pd nevlin_ota

* outputs held at vcm, each current read in its source
eholdp outp 0 vcm 0 1
eholdn outn 0 vcm 0 1

* differential input through 500 Ohm per side
vdiff diff 0 dc 0
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* output current at -10, 0 and +10 mV
dc vdiff -0.01 0.01 0.01
let iout = (i(eholdp) - i(eholdn)) / 2
wrdata mismatch.txt iout
.endc
.end
