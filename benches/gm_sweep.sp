Nevlin transconductor DC sweep
.include spice/nevlin_bias.spice
.include benches/lib/fixture.inc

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

* differential sweep through 500 Ohm per side
vdiff diff 0 dc 0 ac 1
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.32 0.32 0.004
let iout = (i(eholdp) - i(eholdn)) / 2
wrdata gm.txt iout

* phase of Gm at the pole frequency, from the voltage at the input pins
ac lin 1 10.03meg 10.03meg
let gm = (i(eholdp) - i(eholdn)) / 2 / (v(inp) - v(inn))
let gm_phase_deg = 180 / pi * ph(gm)
print gm_phase_deg
.endc
.end
