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

.control
set wr_singlescale
set wr_vecnames

* lowest vtun, with the output common mode against vcm
op
let cm_low_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print cm_low_mv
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
print cm_high_mv
ac dec 40 100k 300meg
let h = v(outp) - v(outn)
wrdata tune_high.txt h
.endc
.end
