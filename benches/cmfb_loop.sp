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

* Hold a copy's node pair at its own vcm at DC only.
* The copy's steered loads hang on the driving side of a break, and its node
* pair has no CMFB of its own, so without this servo its common mode would
* rest on an open-loop gain. At AC the servo is open and the node pair moves
* as the filter's does, so the Miller charge of the loads reaches the break.
.subckt common_mode_servo copyp copyn vcm
berror error 0 v = (v(copyp) + v(copyn)) / 2 - v(vcm)
rfilter error filtered 1g
cfilter filtered 0 1
gservop copyp 0 filtered 0 10m
gservon copyn 0 filtered 0 10m
.ends common_mode_servo

vdd vdd 0 {vdd}
vtun vtun 0 0.11
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x loop broken, output loop closed
xrefx ibiasx reference
xfx vdd 0 inpx innx outpx outnx vtun ibiasx pd vcmx dx gx co co nevlin_biquad_core
xbx dx gx injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* copy whose node x loads drive dx
xrefxc ibiasxc reference
xfxc vdd 0 inpxc innxc outpxc outnxc vtun ibiasxc pd vcmxc openx dx coc coc nevlin_biquad_core
xlxc vdd outpxc outnxc vtun pd next_stage
xdxc vcmxc inpxc innxc zero 0 drive
xsx xfxc.xp xfxc.xn vcmxc common_mode_servo

* output loop broken, node x loop closed
xrefo ibiaso reference
xfo vdd 0 inpo inno outpo outno vtun ibiaso pd vcmo cx cx do go nevlin_biquad_core
xbo do go injection loop_break
xlo vdd outpo outno vtun pd next_stage
xdo vcmo inpo inno zero 0 drive

* copy whose outputs load drive do
xrefoc ibiasoc reference
xfoc vdd 0 inpoc innoc outpoc outnoc vtun ibiasoc pd vcmoc cxc cxc openo do nevlin_biquad_core
xloc vdd outpoc outnoc vtun pd next_stage
xdoc vcmoc inpoc innoc zero 0 drive
xso outpoc outnoc vcmoc common_mode_servo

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
