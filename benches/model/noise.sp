Nevlin output noise for the model
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.options sparse

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* input at vcm through the 500 Ohm per side of the source
vdiff diff 0 dc 0 ac 1
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* differential output noise density, 20 points a decade
noise v(outp, outn) vdiff dec 20 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
