Nevlin inner CMFB loop, broken at one device terminal
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
xref ibias reference
xdut vdd 0 inp inn outp outn vtun ibias pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage

* input at rest around vcm
vdiff diff 0 dc 0
xdrive vcm inp inn diff 0 drive

.control
set wr_singlescale
set wr_vecnames

* node x CMFB, series then shunt injection
alter @v.xdut.xcore.xcmx.vlb_probe[acmag] = 1
ac dec 40 100k 10g
let vdriver = v(xdut.xcore.xcmx.BREAK_NET)
let vload = v(xdut.xcore.xcmx.lb_load)
wrdata local_x_voltage.txt vdriver vload
destroy all
alter @v.xdut.xcore.xcmx.vlb_probe[acmag] = 0
alter @i.xdut.xcore.xcmx.ilb_inject[acmag] = 1
ac dec 40 100k 10g
let iprobe = i(v.xdut.xcore.xcmx.vlb_probe)
wrdata local_x_current.txt iprobe
destroy all
alter @i.xdut.xcore.xcmx.ilb_inject[acmag] = 0

* output CMFB, the same two runs
alter @v.xdut.xcore.xcmo.vlb_probe[acmag] = 1
ac dec 40 100k 10g
let vdriver = v(xdut.xcore.xcmo.BREAK_NET)
let vload = v(xdut.xcore.xcmo.lb_load)
wrdata local_out_voltage.txt vdriver vload
destroy all
alter @v.xdut.xcore.xcmo.vlb_probe[acmag] = 0
alter @i.xdut.xcore.xcmo.ilb_inject[acmag] = 1
ac dec 40 100k 10g
let iprobe = i(v.xdut.xcore.xcmo.vlb_probe)
wrdata local_out_current.txt iprobe
.endc
.end
