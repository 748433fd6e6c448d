Nevlin distortion at 1 MHz
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear maxord=2
.param amplitude=0.15

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* load copies for the headroom
* Each copy sits beside the filter with its gate driven by a copy of the
* filter's own gate line and its drain at vcm, so its operating point gives
* the saturation voltage of that load at this corner without loading the line.
egate_fixed gate_fixed 0 xdut.xcore.pbias 0 1
egate_steered gate_steered 0 xdut.cmco 0 1
edrain drain 0 vcm 0 1
xcopy_fixed drain gate_fixed vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=3 ad=41.76 as=41.76 pd=288.58 ps=288.58
xcopy_steered drain gate_steered vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* 300 mVpp differential tone
vdiff diff 0 dc 0 sin(0 {amplitude} 1meg)
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn vdd @m.xcopy_fixed.msky130_fd_pr__pfet_01v8[vdsat] @m.xcopy_steered.msky130_fd_pr__pfet_01v8[vdsat]

* full swing, 1 us settling and 8 periods
tran 0.5n 9u 0 0.5n
let vout = v(outp) - v(outn)
wrdata thd_large.txt vout
meas tran out_peak max v(outp) from=1u to=9u
meas tran outn_peak max v(outn) from=1u to=9u

* small-signal check at 3 mVpp
alterparam amplitude=0.0015
reset
tran 0.5n 9u 0 0.5n
let vout = v(outp) - v(outn)
wrdata thd_small.txt vout

* load saturation voltages at rest
op
let vdsat_fixed = abs(@m.xcopy_fixed.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_steered = abs(@m.xcopy_steered.msky130_fd_pr__pfet_01v8[vdsat])
let supply = v(vdd)
print vdsat_fixed vdsat_steered supply
.endc
.end
