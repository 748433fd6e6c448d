Nevlin replica and follower loop gains
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc
.include benches/lib/loop_break.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0
vzero zero 0 0
vinject injection 0 dc 0 ac 1

* node x CMFB open at its follower gate, both outer loops closed
xrefx ibiasx reference
xfx vdd inpx innx outpx outnx vtun ibiasx pd vcmx nrx followx filter_follow_x
xbx nrx followx injection loop_break
xlx vdd outpx outnx vtun pd next_stage
xdx vcmx inpx innx zero 0 drive

* copy whose follower gate loads nrx
xrefxc ibiasxc reference
xfxc vdd inpxc innxc outpxc outnxc vtun ibiasxc pd vcmxc nrxc followxc filter_follow_x
xlxc vdd outpxc outnxc vtun pd next_stage
xdxc vcmxc inpxc innxc zero 0 drive
xkx nrx followxc nrxc copy_link

* output CMFB open at its follower gate
xrefo ibiaso reference
xfo vdd inpo inno outpo outno vtun ibiaso pd vcmo nro followo filter_follow_out
xbo nro followo injection loop_break
xlo vdd outpo outno vtun pd next_stage
xdo vcmo inpo inno zero 0 drive

* copy whose follower gate loads nro
xrefoc ibiasoc reference
xfoc vdd inpoc innoc outpoc outnoc vtun ibiasoc pd vcmoc nroc followoc filter_follow_out
xloc vdd outpoc outnoc vtun pd next_stage
xdoc vcmoc inpoc innoc zero 0 drive
xko nro followoc nroc copy_link

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let loop = -v(nrx) / v(followx)
wrdata local_x.txt loop
let loop = -v(nro) / v(followo)
wrdata local_out.txt loop
.endc
.end
