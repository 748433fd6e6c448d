Nevlin mismatch sample
.include spice/nevlin_biquad.spice
.include benches/lib/fixture.inc

vdd vdd 0 {vdd}
vtun vtun 0 0.10
vpd pd 0 0

* one transconductor with outputs held at vcm
xref1 ibias1 reference
xbias vdd 0 ibias1 pd vtun vcm1 nbias ptail pbias pdb nevlin_bias
xota vdd 0 gp gn op on vtun pbias nbias pbias ptail pd nevlin_ota
eholdp op 0 vcm1 0 1
eholdn on 0 vcm1 0 1
* The sweep is a slow ramp in a transient. A DC sweep re-solves the whole
* filter at each point and took nine minutes a sample at slow. The same
* transient lets the filter settle, so its offset does not rest on an
* operating point that may come from ngspice's transient fallback.
vsweep sweep 0 pwl(0 -0.32 4u 0.32)
xdrive1 vcm1 gp gn sweep 0 drive

* the filter with its input at vcm
xref2 ibias2 reference
xdut vdd 0 inp inn outp outn vtun ibias2 pd vcm nevlin_biquad
xload vdd outp outn vtun pd next_stage
vzero zero 0 0
xdrive2 vcm inp inn zero 0 drive

.control
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 2n
let vin = v(sweep)
let iout = (i(eholdp) - i(eholdn)) / 2
wrdata gm.txt vin iout

* take the filter's offset at the end, after 4 us of settling
let vdiff = v(outp) - v(outn)
meas tran voffset avg vdiff from=3.9u to=4u
.endc
.end
