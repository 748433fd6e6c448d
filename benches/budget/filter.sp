Nevlin budget: the filter under the tone with every block port probed
.include biquad_probe.spice
.include benches/lib/fixture.inc
.options reltol=1e-8 abstol=1e-15 vntol=1e-12 method=gear maxord=2
.param amplitude=0.15

vdd vdd 0 {vdd}
.param vtun_dc=0.10
vtun vtun 0 {vtun_dc}
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm cmcx cmcx cmco cmco nevlin_biquad_probe

* next stage behind its own probes
vpr_load_inp outp pin_load_inp dc 0 ac 0
vpr_load_inn outn pin_load_inn dc 0 ac 0
xload vdd pin_load_inp pin_load_inn vtun pd next_stage

* differential tone through 500 Ohm per side
vdiff diff 0 dc 0 sin(0 {amplitude} 1meg)
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save records

* 1 us settling and 8 periods
tran 0.5n 9u 0 0.5n
wrdata budget_tran.txt records
.endc
.end
