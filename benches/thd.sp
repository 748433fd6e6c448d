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

* 300 mVpp differential tone
vdiff diff 0 dc 0 sin(0 {amplitude} 1meg)
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn

* full swing, 1 us settling and 8 periods
tran 0.5n 9u 0 0.5n
let vout = v(outp) - v(outn)
wrdata thd_large.txt vout

* small-signal check at 3 mVpp
alterparam amplitude=0.0015
reset
tran 0.5n 9u 0 0.5n
let vout = v(outp) - v(outn)
wrdata thd_small.txt vout
.endc
.end
