Nevlin common-mode loop gains
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.include benches/lib/loop_break.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x loop broken, output loop closed
xrefx ibiasx reference
xfx vdd inpx innx outpx outnx vtun ibiasx pd vcmx dx gx co co filter_cmc
xbx dx gx injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* copy whose node x loads dx
xrefxc ibiasxc reference
xfxc vdd inpxc innxc outpxc outnxc vtun ibiasxc pd vcmxc dxc gxc coc coc filter_cmc
xlxc vdd outpxc outnxc vtun pd next_stage
xdxc vcmxc inpxc innxc zero 0 drive
xkx dx gxc dxc copy_link

* output loop broken, node x loop closed
xrefo ibiaso reference
xfo vdd inpo inno outpo outno vtun ibiaso pd vcmo cx cx do go filter_cmc
xbo do go injection loop_break
xlo vdd outpo outno vtun pd next_stage
xdo vcmo inpo inno zero 0 drive

* copy whose outputs load do
xrefoc ibiasoc reference
xfoc vdd inpoc innoc outpoc outnoc vtun ibiasoc pd vcmoc cxc cxc doc goc filter_cmc
xloc vdd outpoc outnoc vtun pd next_stage
xdoc vcmoc inpoc innoc zero 0 drive
xko do goc doc copy_link

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let loop = -v(dx) / v(gx)
wrdata loop_x.txt loop
let loop = -v(do) / v(go)
wrdata loop_out.txt loop
.endc
.end
