Nevlin transconductor sweeps for the model
.include benches/lib/fixture.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xdut vdd 0 inp inn outp outn vtun pbias nbias pbias ptail pd nevlin_ota

* outputs held at vcm plus and minus half of vod
vodp offp 0 dc 0
vodn offn 0 dc 0
eholdp outp offp vcm 0 1
eholdn outn offn vcm 0 1

* differential input through 500 Ohm per side, common mode moved by vicm
vicm cmin vcm dc 0
vdiff diff 0 dc 0 ac 1
xdrive cmin inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* output current at five differential output voltages
foreach step 0 1 2 3 4
  let vod = -0.15 + 0.075 * $step
  let half = vod / 2
  alter vodp dc = half
  alter vodn dc = -half
  dc vdiff -0.32 0.32 0.004
  let iout = (i(eholdp) - i(eholdn)) / 2
  let icm = i(eholdp) + i(eholdn)
  wrdata sweep_vod{$step}.txt iout icm
  destroy all
end
alter vodp dc = 0
alter vodn dc = 0

* the same with the input common mode 25 mV below and above vcm
alter vicm dc = -0.025
dc vdiff -0.32 0.32 0.004
let iout = (i(eholdp) - i(eholdn)) / 2
let icm = i(eholdp) + i(eholdn)
wrdata sweep_icm_low.txt iout icm
destroy all
alter vicm dc = 0.025
dc vdiff -0.32 0.32 0.004
let iout = (i(eholdp) - i(eholdn)) / 2
let icm = i(eholdp) + i(eholdn)
wrdata sweep_icm_high.txt iout icm
destroy all
alter vicm dc = 0

* phase of Gm at the pole frequency, from the voltage at the input pins
ac lin 1 10.03meg 10.03meg
let gm = (i(eholdp) - i(eholdn)) / 2 / (v(inp) - v(inn))
let gm_phase_deg = 180 / pi * ph(gm)
print gm_phase_deg
.endc
.end
