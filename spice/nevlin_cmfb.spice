* Nevlin common-mode feedback
.subckt nevlin_cmfb vdd vss inp inn vcm cmc nbias pbias pd pdb

* tail bias from pbias, so the balance current follows the triode current
xmpb nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ about 1/10 of the pbias diode at its length
xmnd nsink nsink vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, so the tails saturate at about 0.1 V

* sense pairs, each node against vcm
xmt1 sa nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the diode, 7.5 uA at typical
xmt2 sb nsink vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmt1
xmap vdd inp sa vss sky130_fd_pr__nfet_01v8 W=8 L=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short and wide for weak inversion, the most gm/I for the 20% steered share, 6 um2 of gate on each node
xmav nr vcm sa vss sky130_fd_pr__nfet_01v8 W=8 L=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmap
xmbp vdd inn sb vss sky130_fd_pr__nfet_01v8 W=8 L=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmap
xmbv nr vcm sb vss sky130_fd_pr__nfet_01v8 W=8 L=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmap

* replica of the steered loads and the cmc follower
* xmpn supplies part of the vcm-side current, so the replica carries less than the sense devices and
* the gain from the node pair to the steered loads rises by that ratio.
xmr nr cmc vdd vdd sky130_fd_pr__pfet_01v8 W=6.7 L=2 ad=1.943 as=1.943 pd=14.58 ps=14.58 $ at the steered loads' length, so it tracks them; width trimmed so both node pairs sit within 2 mV of vcm at typical
xmpn nr pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2.85 L=3 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ 1.2 uA, a sixth of the vcm-side current; more slowed nr and cost phase margin
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives the 115 um2 of gate on cmc with the cmc pole well above the replica loop
xmss cmc nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA follower sink, 24x the nbias promise; twice the current left xmr in triode at 85 C
xcfp inp nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ common-mode feedforward into nr; the differential signal cancels at nr, the lead lifts the outer phase margin at fast, 0 C
xcfn inn nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ as xcfp

* start-up detector on cmc
* A half copy of the replica is compared with a threshold of 1.7 times its balance current. Near balance
* ex sits within 60 mV of vss and su at vdd, so the start-up sources carry no current and add no offset.
* Only when the CMFB runs near the end of its range does ex rise and pull su low.
xmxc ex cmc vdd vdd sky130_fd_pr__pfet_01v8 W=3.35 L=2 ad=0.9715 as=0.9715 pd=7.28 ps=7.28 $ half of xmr
xmxt ex nthreshold vss vss sky130_fd_pr__nfet_01v8 W=28.4 L=2 ad=8.236 as=8.236 pd=57.38 ps=57.38 $ 5.3 uA, 1.7 times the copy's balance current, below the 2.4 times that the tails allow
xmxb nthreshold nthreshold vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmnd
xmxp nthreshold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ copy of xmpb
xmsd su ex vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once ex is high
xmsp su pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4.3 L=3 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ about 1.9 uA pull-up, holds su at vdd at balance

* start-up sources
xmup inp su vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ more than one triode current at slow with su at vss; short, so its gate and drain load the node pair little
xmun inn su vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmup

* power-down clamps
xmpc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the steered loads off
xmpr nr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines nr, so release starts from a known state
xmps su pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the start-up sources off
xmpe ex pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xmsd off, so su draws no current
.ends nevlin_cmfb
