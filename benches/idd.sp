Nevlin supply current, active and powered down
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 pwl(0 0 2.5u 0 2.501u {vdd})
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad

* next stage on its own supply, so vdd feeds the biquad alone
vddload vddload 0 {vdd}
xload vddload outp outn vtun pd next_stage

* +150 mV held
vdiff diff 0 0.15
xdrive vcm inp inn diff 0 drive

.control
tran 2n 5u 0 5n
meas tran iactive avg i(vdd) from=1.5u to=2.5u
meas tran idown avg i(vdd) from=4u to=5u
let idd_ma = -iactive * 1e3
let ipd_ua = -idown * 1e6
print idd_ma ipd_ua
.endc
.end
