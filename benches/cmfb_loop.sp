Nevlin common-mode loop gains
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

* Load the driving side of a break with the real steered-load gates: two
* transconductors biased as in the filter, with inputs and outputs at vcm.
.subckt steered_gates vdd cmc vtun pd
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xota1 vdd 0 vcm vcm hold hold vtun cmc nbias pbias ptail pd pdb nevlin_ota
xota2 vdd 0 vcm vcm hold hold vtun cmc nbias pbias ptail pd pdb nevlin_ota
ehold hold 0 vcm 0 1
.ends steered_gates

* Break a loop between a CMFB output and its gates. The gates get the output
* through a 1e-9 Hz low-pass plus the injected signal, so the loop is closed
* at DC and open at AC. A 1 GH inductor was tried first and stalled the
* operating point.
.subckt loop_break drive gate vdd vtun pd injection
rfilter drive filtered 1g
cfilter filtered 0 1
ecopy gate injection filtered 0 1
xreplica vdd drive vtun pd steered_gates
.ends loop_break

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x loop broken, output loop closed
xrefx ibiasx reference
xfx vdd 0 inpx innx outpx outnx vtun ibiasx pd vcmx dx gx co co nevlin_biquad_core
xbx dx gx vdd vtun pd injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* output loop broken, node x loop closed
xrefo ibiaso reference
xfo vdd 0 inpo inno outpo outno vtun ibiaso pd vcmo cx cx do go nevlin_biquad_core
xbo do go vdd vtun pd injection loop_break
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
