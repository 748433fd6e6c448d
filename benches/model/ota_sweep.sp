Nevlin transconductor sweeps for the model
.include benches/lib/fixture.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xdut vdd 0 inp inn outp outn vtun cmc nbias pbias ptail pd nevlin_ota

* steered-load gate, set in the control section to the cell's rest point
vcmc cmc 0 dc 0.5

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

* Newton steps on vcmc until the held outputs carry no common-mode current at
* zero input, which is where the CMFB holds each cell in the filter
op
let start = v(pbias)
set cmc_value = "$&start"
repeat 6
  alter vcmc dc = $cmc_value
  op
  let icm_rest = i(eholdp) + i(eholdn)
  set icm_value = "$&icm_rest"
  let trial = $cmc_value + 1e-3
  alter vcmc dc = $&trial
  op
  let slope = (i(eholdp) + i(eholdn) - $icm_value) / 1e-3
  let next = $cmc_value - $icm_value / slope
  set cmc_value = "$&next"
end
alter vcmc dc = $cmc_value
op
let cmc_rest = v(cmc)
let icm_rest = i(eholdp) + i(eholdn)
print cmc_rest icm_rest
destroy all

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
