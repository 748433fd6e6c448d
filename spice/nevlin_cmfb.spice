* Nevlin common-mode feedback
.subckt nevlin_cmfb vdd vss inp inn vcm cmc nbias pbias pd pdb

* tail bias from pbias, so the balance current follows the triode current
xmpb nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.8 L=3 ad=2.842 as=2.842 pd=20.18 ps=20.18 $ about 1/10 of a fixed load at its length; width trimmed so the output common mode sits at vcm (wake bench)
xmnd nsink nsink vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, so the tails saturate at about 0.1 V

* main pairs, each node against vcm
xmt1 sa nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the diode, 7.8 uA at typical
xmt2 sb nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the diode, 7.8 uA at typical
xmap vdd inp sa vss sky130_fd_pr__nfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long to hold the loop gain near 400 uS per side
xmav nr vcm sa vss sky130_fd_pr__nfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmap
xmbp vdd inn sb vss sky130_fd_pr__nfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmap
xmbv nr vcm sb vss sky130_fd_pr__nfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmap

* Start-up helper. The vcm device conducts only when both nodes sit about
* 0.13 V below vcm, so it adds its tail current to nr at start-up and stays off under
* normal differential swing.
xmt3 sh nsink vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 1.5x the diode, 6.0 uA at typical
xmhp vdd inp sh vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, takes the tail while either node is near vcm
xmhn vdd inn sh vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xmhp
xmhv nr vcm sh vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32x narrower than xmhp plus xmhn, sets the offset

* replica of the steered loads and the cmc follower
xmr nr cmc vdd vdd sky130_fd_pr__pfet_01v8 W=3.85 L=1.4 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 $ copy of the steered loads at 3.85/21 of their width
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for a low-impedance cmc
xmss cmc nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA follower sink, 4x the nbias promise
xcr nr vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 $ damps the replica and follower loop

* power-down clamps
xmpc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the steered loads off
xmpr nr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines nr, so release starts from a known state
.ends nevlin_cmfb
