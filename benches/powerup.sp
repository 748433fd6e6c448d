Nevlin start-up from a supply ramp
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vtun vtun 0 0.10
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* +150 mV held
vdiff diff 0 0.15
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn vcm
tran 1n 6u 0 2n uic
let vdiff = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
let vcmref = v(vcm)
wrdata powerup.txt vdiff vcmout vcmref
.endc
.end
