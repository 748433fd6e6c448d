* Nevlin biquad

* wake-up hold
* Each node pair is shorted from power-down until both common modes have come up, so that gm1 cannot
* wind up C1 while gm3 is off. The short carries no common-mode current, so both CMFBs stay closed.
.subckt nevlin_hold vdd vss xp xn outp outn ptail nbias pdb

* node x short
xshort_xn xp hold xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L for the least capacitance; carries the short while the pair sits low, where the windup starts
xshort_xp xp hold_b xn vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries it at vcm, where the nfet has no overdrive at 1.62 V, and when the outputs rise toward vdd first; about 5 kOhm at vcm at slow

* output short
xshort_on outp hold outn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xshort_xn
xshort_op outp hold_b outn vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xshort_xp

* common-mode detector
* Both devices of a pair share drain and source, so their currents add and a differential swing
* cannot trip the detector. Node x sits on the upper pair because it comes up last.
xsense_load ready_b ptail vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 uA, 1/8 of the ptail promise, sets the trip point; off in power-down with ptail at vdd
xsense_reset ready_b pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ready_b high in power-down, L=0.35 for low leakage
xsense_xp ready_b xp sense_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest device, about 4 fF on the node, and in triode once tripped, so its gate charge is linear
xsense_xn ready_b xn sense_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsense_xp
xsense_op sense_mid outp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsense_xp
xsense_on sense_mid outn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsense_xp

* release delay
* Only the falling edge of delay is slow, so the shorts open about 0.12 us after the trip and close
* again at once. The common modes ring after they cross the trip point, and the output common mode
* drops by 0.15 V when node x comes up.
xready_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain inverter, L=0.35 for low leakage
xready_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xdelay_p delay ready vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xdelay_n delay ready starve vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xdelay_starve starve nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 uA, 1/4 of the nbias promise; off in power-down with nbias at vss
xdelay_cap vss delay vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MOS capacitor of about 0.14 pF, with the starved current about 0.12 us

* switch drive
xhold_b_p hold_b delay vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xhold_b_n hold_b delay vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xhold_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
xhold_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xready_p
.ends nevlin_hold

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
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 mult=1 $ 0.18 pF, trimmed with C2 on the drawn transconductors for a pole pair at 62.99 Mrad/s at typical (ac); the grounded MIMs and device parasitics make up the rest of C1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 mult=1 $ as xc1a, reversed so both nodes see the same bottom plate

* C2 as antiparallel halves
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mult=1 $ 0.36 pF; C2 over C1 centres the pole pair's Q between 1.264 at ss, 1.62 V, 85 C and 1.379 at ff, 1.98 V, 0 C, 1.337 at typical (ac)
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mult=1 $ as xc2a, reversed

* grounded common-mode capacitance for the CMFB loops
xcgxp xp vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 mult=1 $ 0.77 pF, holds the node x loop margin at 60 degrees at ff, 0 C with vcm on the L=1.60 diodes
xcgxn xn vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 mult=1 $ as xcgxp
xcgop outp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 $ 0.46 pF, the output loop has margin to spare
xcgon outn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 $ as xcgop

* wake-up hold
xhold vdd vss xp xn outp outn ptail nbias pdb nevlin_hold

* estimated wire loads, not extracted
cwxp xp vss 20f
cwxn xn vss 20f
cwop outp vss 20f
cwon outn vss 20f
.ends nevlin_biquad_core

.subckt nevlin_biquad vdd vss inp inn outp outn vtun ibias pd vcm
xcore vdd vss inp inn outp outn vtun ibias pd vcm cmcx cmcx cmco cmco nevlin_biquad_core
.ends nevlin_biquad
