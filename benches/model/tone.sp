Nevlin distortion at one tone and amplitude
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear maxord=2
.param amplitude=0.15 tone=1meg

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* differential tone through 500 Ohm per side
vdiff diff 0 dc 0 sin(0 {amplitude} {tone})
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn

* the runner sets the step and stop time for 1 us of settling and whole periods
tran 0.5n 9u 0 0.5n
let vout = v(outp) - v(outn)
wrdata tone.txt vout
.endc
.end
