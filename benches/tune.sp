Nevlin pole frequency at the ends of the vtun range
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.param vtune=0.07

vdd vdd 0 {vdd}
vtun vtun 0 {vtune}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage
vdiff diff 0 dc 0 ac 1
xdrive vcm inp inn diff 0 drive

* knee copy of one triode finger
* The copy sits beside the filter with its gate 150 mV below the filter's own
* vcm and its drain at vtun, the low-side device at full swing, so its
* saturation voltage less vtun is the knee margin at each end of the range.
eknee_gate knee_gate 0 vcm 0 1
vknee_swing knee_gate knee_input 0.15
xknee vtun knee_input 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94

.control
set wr_singlescale
set wr_vecnames

* lowest vtun, with the output common mode against vcm
op
let cm_low_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let knee_low_mv = 1000 * (@m.xknee.msky130_fd_pr__nfet_01v8[vdsat] - v(vtun))
let vcm_low_v = v(vcm)
print cm_low_mv knee_low_mv vcm_low_v
ac dec 40 100k 300meg
let h = v(outp) - v(outn)
wrdata tune_low.txt h

* highest vtun, stepped from the low-end solution because a fresh
* operating point at 0.16 V needs ngspice's transient fallback
alter vtun dc=0.13
op
alter vtun dc=0.16
op
let cm_high_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let knee_high_mv = 1000 * (@m.xknee.msky130_fd_pr__nfet_01v8[vdsat] - v(vtun))
let overdrive_high_v = v(vcm) - @m.xknee.msky130_fd_pr__nfet_01v8[vth]
let knee_rule_high_mv = 1000 * (overdrive_high_v - 0.15 - 1.3 * v(vtun) - 0.1)
print cm_high_mv knee_high_mv overdrive_high_v knee_rule_high_mv
ac dec 40 100k 300meg
let h = v(outp) - v(outn)
wrdata tune_high.txt h
.endc
.end
