Nevlin wake-up from power-down
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* +150 mV held
vdiff diff 0 0.15
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames
save outp outn vcm xdut.xcore.xp xdut.xcore.xn xdut.cmcx xdut.cmco xdut.xcore.pbias xdut.xcore.xhold.hold xdut.xcore.xhold.ready
tran 1n 4u 0 2n uic
let vdiff = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
let vcmref = v(vcm)
let vcmx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let vdiffx = v(xdut.xcore.xp) - v(xdut.xcore.xn)
let cmcx = v(xdut.cmcx)
let cmco = v(xdut.cmco)
let pbias = v(xdut.xcore.pbias)
let hold = v(xdut.xcore.xhold.hold)
let ready = v(xdut.xcore.xhold.ready)
wrdata wake.txt vdiff vcmout vcmref vdiffx vcmx cmcx cmco pbias hold ready
.endc
.end
