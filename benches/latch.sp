Nevlin start-up from the latched state
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* +150 mV held
vdiff diff 0 0.15
xdrive vcm inp inn diff 0 drive

* latched state: node x low, outputs high
.nodeset v(xdut.xcore.xp)=0.15 v(xdut.xcore.xn)=0.15 v(outp)=1.05 v(outn)=1.05
.ic v(xdut.xcore.xp)=0.15 v(xdut.xcore.xn)=0.15 v(outp)=1.05 v(outn)=1.05

.control
set wr_singlescale
set wr_vecnames
save outp outn vcm xdut.xcore.xp xdut.xcore.xn

* operating point from the latched guess
op
let vdiff = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
let vcmx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let vcmref = v(vcm)
wrdata latch_op.txt vdiff vcmout vcmx vcmref
destroy all

* release from the latched state
* no uic, so the operating point holds the .ic nodes and the transient lets them go
tran 1n 3u 0 2n
let vdiff = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
let vcmx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let vcmref = v(vcm)
wrdata latch.txt vdiff vcmout vcmx vcmref
.endc
.end
