Nevlin transconductor under the test tone for the model
.include benches/lib/fixture.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear maxord=2

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xdut vdd 0 inp inn outp outn vtun cmc nbias pbias ptail pd nevlin_ota

* steered-load gate at the cell's rest point, found by the sweep deck
vcmc cmc 0 dc 0.5

* outputs held at vcm, each current read in its source
eholdp outp 0 vcm 0 1
eholdn outn 0 vcm 0 1

* 300 mVpp differential tone at 1 MHz through 500 Ohm per side
vdiff diff 0 dc 0 sin(0 0.15 1meg)
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* 4 us of settling and 8 periods
tran 0.5n 12u 0 0.5n
let iout = (i(eholdp) - i(eholdn)) / 2
let vin = v(inp) - v(inn)
let icm = i(eholdp) + i(eholdn)
wrdata ota_tone.txt iout vin icm
.endc
.end
