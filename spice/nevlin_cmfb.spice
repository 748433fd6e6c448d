* Nevlin common-mode feedback
.subckt nevlin_cmfb vdd vss inp inn vcm cmc nbias pbias pd pdb

* tail bias from pbias, so the balance current follows the triode current
xmpb nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ about 1/10 of a fixed load at its length; width trimmed on the drawn transconductor so the output common mode sits at vcm (wake and tune benches)
xmnd nsink nsink vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, so the tails saturate at about 0.1 V

* main pairs, each node against vcm
xmt1 sa nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the diode, 7.8 uA at typical
xmt2 sb nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the diode, 7.8 uA at typical
xmap vdd inp sa vss sky130_fd_pr__nfet_01v8 W=1.2 L=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow and long; W=1.2 lifts the crossover out of the lag of the positive common-mode loop
xmav nr vcm sa vss sky130_fd_pr__nfet_01v8 W=1.2 L=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xmap
xmbp vdd inn sb vss sky130_fd_pr__nfet_01v8 W=1.2 L=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xmap
xmbv nr vcm sb vss sky130_fd_pr__nfet_01v8 W=1.2 L=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xmap

* start-up helper
* The helper senses cmc, never the node pair, so it does not move with the differential signal. Near balance
* it is off. Far below vcm it mirrors the excess of a half-size replica copy over a fixed threshold into nr,
* a positive gain G of 0.50 to 0.58 that lifts the largest steered current to 2.7x to 3x nominal.
* The threshold device sits in triode and couples cmc to its gate, so it has a diode of its own. On nsink
* that path cost 10 degrees of CMFB margin.
xmxc ex cmc vdd vdd sky130_fd_pr__pfet_01v8 W=2.75 L=2 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ half of xmr, light on cmc
xmxt ex nthreshold vss vss sky130_fd_pr__nfet_01v8 W=27 L=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ threshold 1.35 times the balance current of xmr, in copy units
xmxb nthreshold nthreshold vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmnd
xmxp nthreshold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ copy of xmpb, since a half-width copy set the threshold 20% high
xmxd ex ex vss vss sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 9 um2, so mismatch moves G by about 0.02
xmxm nr ex vss vss sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unity mirror, G = 0.5 with the half-size copy

* replica of the steered loads and the cmc follower
xmr nr cmc vdd vdd sky130_fd_pr__pfet_01v8 W=5.64 L=2 ad=1.6356 as=1.6356 pd=11.86 ps=11.86 $ copy of the steered loads at about 5.5/30 of their width, trimmed so the output common mode sits near vcm (wake and tune)
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion for a low-impedance cmc. At W=10 the 120 uA sink left the replica and follower loop unstable.
xmss cmc nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA follower sink, 24x the nbias promise, for the 60 um2 steered gates on cmc
xcr nr vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ damps the replica and follower loop

* power-down clamps
xmpc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the steered loads off
xmpr nr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines nr, so release starts from a known state
.ends nevlin_cmfb
