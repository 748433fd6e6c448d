Nevlin common-mode impedance of node x and of the output
.include biquad_damping.spice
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
save xdut.xcore.xp xdut.xcore.xn outp outn

* 1 A into both nodes of a pair, one pair at a time
alter @i.xdut.xcore.ipr_xp[acmag] = 1
alter @i.xdut.xcore.ipr_xn[acmag] = 1
ac dec 40 100k 3g
let zcm = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
wrdata cm_x.txt zcm
destroy all
alter @i.xdut.xcore.ipr_xp[acmag] = 0
alter @i.xdut.xcore.ipr_xn[acmag] = 0

alter @i.xdut.xcore.ipr_outp[acmag] = 1
alter @i.xdut.xcore.ipr_outn[acmag] = 1
ac dec 40 100k 3g
let zcm = (v(outp) + v(outn)) / 2
wrdata cm_out.txt zcm
.endc
.end
