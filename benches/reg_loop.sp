Nevlin drain regulation, vtun to a regulated drain
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage
vzero zero 0 0
xdrive vcm inp inn zero 0 drive

* tuning source with 1 kOhm output resistance
vtunsource tunesource 0 dc 0.10 ac 1
rtun tunesource vtun 1k

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 3g
let h = v(xdut.xcore.xgm1.rp) / v(tunesource)
wrdata reg.txt h
.endc
.end
