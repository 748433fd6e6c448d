Nevlin second harmonic at 5 MHz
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
vdiff diff 0 dc 0 sin(0 {amplitude} 5meg)
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn

* 1 us settling and 8 periods, 2000 steps a period as at 1 MHz
tran 0.1n 2.6u 0 0.1n
let vout = v(outp) - v(outn)
wrdata thd_5mhz.txt vout
.endc
.end
