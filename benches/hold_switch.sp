Nevlin wake-up hold in normal operation
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xhold vdd 0 xp xn outp outn ptail nbias pdb nevlin_hold

* both pairs 150 mV apart around vcm plus a shift
ebuffer centre 0 vcm 0 1
vshift level centre dc 0
vxp xp level dc 0.075 ac 1
vxn xn level dc -0.075
vop outp level dc 0.075
von outn level dc -0.075

* half supply for the trip point
vhalf half 0 {vdd / 2}

* gmin alone passes 0.15 pA at 150 mV, more than the switches leak
.option gmin=1e-18

.control
save vxp#branch vxn#branch vop#branch von#branch xhold.ready vcm level half

* leakage across the open switches, and all that leaves one node
op
let leak_x_pa = (i(vxn) - i(vxp)) / 2 * 1e12
let leak_out_pa = (i(von) - i(vop)) / 2 * 1e12
let node_xp_pa = -i(vxp) * 1e12
let ready_v = v(xhold.ready)
print leak_x_pa leak_out_pa node_xp_pa ready_v

* capacitance that the hold adds to xp
ac lin 1 10meg 10meg
let cap_x_ff = abs(imag(i(vxp))) / (2 * pi * 10e6) * 1e15
print cap_x_ff

* common level at which the detector trips, and its distance below vcm
dc vshift -1.0 0 0.002
meas dc trip_v find v(level) when v(xhold.ready)=v(half) rise=1
meas dc vcm_v find v(vcm) at=0
let trip_margin_mv = (vcm_v - trip_v) * 1e3
print trip_v trip_margin_mv
.endc
.end
