* Nevlin biquad

* The CMFB outputs (drive) and the steered-load gates (gate) are separate
* ports here, so the loop bench can break each common-mode loop.
.subckt nevlin_biquad_core vdd vss inp inn outp outn vtun ibias pd vcm
+ cmcx_drive cmcx_gate cmco_drive cmco_gate

* bias lines
xbias vdd vss ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias

* integrator into node x, with feedback from the output
xgm1 vdd vss inp inn xp xn vtun cmcx_gate nbias pbias ptail pd nevlin_ota
xgm2 vdd vss outp outn xn xp vtun cmcx_gate nbias pbias ptail pd nevlin_ota

* second integrator and damping
xgm3 vdd vss xp xn outp outn vtun cmco_gate nbias pbias ptail pd nevlin_ota
xgm4 vdd vss outp outn outn outp vtun cmco_gate nbias pbias ptail pd nevlin_ota

* common-mode feedback, one per node pair
xcmx vdd vss xp xn vcm cmcx_drive nbias pbias pd pdb nevlin_cmfb
xcmo vdd vss outp outn vcm cmco_drive nbias pbias pd pdb nevlin_cmfb

* C1 as antiparallel halves, sized with the node's parasitics
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 mult=1 $ 0.21 pF, trimmed with C2 on the drawn transconductors for 63.0 Mrad/s at typical (ac bench); the grounded MIMs and device parasitics make up the rest of C1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 mult=1 $ as xc1a, reversed so both nodes see the same bottom plate

* C2 as antiparallel halves
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 mult=1 $ 0.26 pF; C2 over C1 trimmed on the mirrored transconductor for Q 1.345 at typical, which centres the Q spread over the corners at 0 and 85 C (ac)
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 mult=1 $ as xc2a, reversed

* grounded common-mode capacitance for the CMFB loops
xcgxp xp vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 mult=1 $ 0.56 pF, smaller by the drain capacitance that the larger fixed loads add, which keeps the pole and the common-mode capacitance
xcgxn xn vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 mult=1 $ as xcgxp
xcgop outp vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 mult=1 $ 0.36 pF, as xcgxp
xcgon outn vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 mult=1 $ as xcgop

* estimated wire loads, not extracted
cwxp xp vss 20f
cwxn xn vss 20f
cwop outp vss 20f
cwon outn vss 20f
.ends nevlin_biquad_core

.subckt nevlin_biquad vdd vss inp inn outp outn vtun ibias pd vcm
xcore vdd vss inp inn outp outn vtun ibias pd vcm cmcx cmcx cmco cmco nevlin_biquad_core
.ends nevlin_biquad
