Nevlin budget: small-signal runs of the probed filter at its operating point
.include biquad_probe.spice
.include benches/lib/fixture.inc
.options reltol=1e-8 abstol=1e-15 vntol=1e-12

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

* test currents drawn from the nodes outside the core
ipr_inp inp 0 dc 0 ac 0
ipr_inn inn 0 dc 0 ac 0
ipr_outp outp 0 dc 0 ac 0
ipr_outn outn 0 dc 0 ac 0
ipr_cmcx cmcx 0 dc 0 ac 0
ipr_cmco cmco 0 dc 0 ac 0

* the tone source at rest
vdiff diff 0 dc 0 ac 0
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save records

* one excitation at a time, each at f, 2f and 3f
ac lin 3 1meg 3meg
.endc
.end
