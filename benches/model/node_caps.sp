Nevlin node admittance of each block for the model
.include benches/lib/fixture.inc
.include biquad_capacitors.spice
.options reltol=1e-6 abstol=1e-15

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias

* each forced node pair sits at vcm plus and minus half of vdc, with a unit
* differential AC drive; the current of each forcing source gives the admittance
.param vdc=0

* steered-load gate of both cells at the rest point, found by the sweep deck
vcmc cmc 0 dc 0.5
ecm cm 0 vcm 0 1

* transconductor input: outputs held at vcm
vinp ainp cm dc {vdc/2} ac 0.5
vinn ainn cm dc {-vdc/2} ac -0.5
xain vdd 0 ainp ainn aholdp aholdn vtun cmc nbias pbias ptail pd nevlin_ota
eaholdp aholdp 0 vcm 0 1
eaholdn aholdn 0 vcm 0 1

* transconductor output: inputs held at vcm
voutp boutp cm dc {vdc/2} ac 0.5
voutn boutn cm dc {-vdc/2} ac -0.5
xbout vdd 0 cm cm boutp boutn vtun cmc nbias pbias ptail pd nevlin_ota

* CMFB sense input, with its drive output on a copy's steered loads
vcmfp ccmp cm dc {vdc/2} ac 0.5
vcmfn ccmn cm dc {-vdc/2} ac -0.5
xcmfb vdd 0 ccmp ccmn vcm ccmc nbias pbias pd pdb nevlin_cmfb
ccmc ccmc 0 1p

* next stage, the load of the output node
vloadp dloadp cm dc {vdc/2} ac 0.5
vloadn dloadn cm dc {-vdc/2} ac -0.5
xload vdd dloadp dloadn vtun pd next_stage

* the capacitors of the biquad netlist, on their own forced node pairs
vcapxp exp cm dc {vdc/2} ac 0.5
vcapxn exn cm dc {-vdc/2} ac -0.5
vcapop eop cm dc {vdc/2} ac 0.5
vcapon eon cm dc {-vdc/2} ac -0.5
xcaps exp exn eop eon 0 biquad_capacitors

.control
set wr_singlescale
set wr_vecnames
foreach step 0 1 2
  let offset = -0.15 + 0.15 * $step
  alterparam vdc = $&offset
  reset
  ac dec 10 1meg 40meg
  let yin = -(i(vinp) - i(vinn)) / 2
  let yout = -(i(voutp) - i(voutn)) / 2
  let ycmfb = -(i(vcmfp) - i(vcmfn)) / 2
  let yload = -(i(vloadp) - i(vloadn)) / 2
  let ycapx = -(i(vcapxp) - i(vcapxn)) / 2
  let ycapo = -(i(vcapop) - i(vcapon)) / 2
  wrdata node_caps{$step}.txt yin yout ycmfb yload ycapx ycapo
  destroy all
end
.endc
.end
