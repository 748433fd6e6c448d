Nevlin filter response
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* unit differential stimulus
vdiff diff 0 dc 0 ac 1
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 300meg
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
