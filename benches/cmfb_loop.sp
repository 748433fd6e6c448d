Nevlin common-mode loop gains
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

* Break a loop between a CMFB output and its gates. The gates get the output
* through a 1e-9 Hz low-pass plus the injected signal, so the loop is closed
* at DC and open at AC. A 1 GH inductor was tried first and stalled the
* operating point.
.subckt loop_break drive gate injection
rfilter drive filtered 1g
cfilter filtered 0 1
ecopy gate injection filtered 0 1
.ends loop_break

* Load the driving side of a break with the steered loads of a copy of the
* filter. The copy's own CMFB holds its gates at DC through 1 GOhm, and the
* break's output drives them at AC through 1 F, so the copy's node pair moves
* as the filter's does and the Miller charge of the loads reaches the break.
.subckt copy_link drive copy_gate copy_drive
rdc copy_drive copy_gate 1g
cac drive copy_gate 1
.ends copy_link

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x loop broken, output loop closed
xrefx ibiasx reference
xfx vdd 0 inpx innx outpx outnx vtun ibiasx pd vcmx dx gx co co nevlin_biquad_core
xbx dx gx injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* copy whose node x loads dx
xrefxc ibiasxc reference
xfxc vdd 0 inpxc innxc outpxc outnxc vtun ibiasxc pd vcmxc dxc gxc coc coc nevlin_biquad_core
xlxc vdd outpxc outnxc vtun pd next_stage
xdxc vcmxc inpxc innxc zero 0 drive
xkx dx gxc dxc copy_link

* output loop broken, node x loop closed
xrefo ibiaso reference
xfo vdd 0 inpo inno outpo outno vtun ibiaso pd vcmo cx cx do go nevlin_biquad_core
xbo do go injection loop_break
xlo vdd outpo outno vtun pd next_stage
xdo vcmo inpo inno zero 0 drive

* copy whose outputs load do
xrefoc ibiasoc reference
xfoc vdd 0 inpoc innoc outpoc outnoc vtun ibiasoc pd vcmoc cxc cxc doc goc nevlin_biquad_core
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
