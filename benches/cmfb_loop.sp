Nevlin common-mode loop gains
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

* four steered-load gates, kept on the driving side of a break
.subckt steered_gates vdd cmc
xg1 vdd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
xg2 vdd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
xg3 vdd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
xg4 vdd cmc vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
.ends steered_gates

* Break a loop between a CMFB output and its gates. The gates get the output
* through a 1e-9 Hz low-pass plus the injected signal, so the loop is closed
* at DC and open at AC. A 1 GH inductor was tried first and stalled the
* operating point.
.subckt loop_break drive gate vdd injection
rfilter drive filtered 1g
cfilter filtered 0 1
ecopy gate injection filtered 0 1
xreplica vdd drive steered_gates
.ends loop_break

vdd vdd 0 {vdd}
vtun vtun 0 0.11
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x loop broken, output loop closed
xrefx ibiasx reference
xfx vdd 0 inpx innx outpx outnx vtun ibiasx pd vcmx dx gx co co nevlin_biquad_core
xbx dx gx vdd injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* output loop broken, node x loop closed
xrefo ibiaso reference
xfo vdd 0 inpo inno outpo outno vtun ibiaso pd vcmo cx cx do go nevlin_biquad_core
xbo do go vdd injection loop_break
xlo vdd outpo outno vtun pd next_stage
xdo vcmo inpo inno zero 0 drive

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
