* Nevlin common-mode feedback
.subckt nevlin_cmfb vdd vss inp inn vcm cmc nbias pbias pd pdb

* tail bias from pbias, so the balance current follows the triode current
xmpb nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ about 1/10 of the pbias diode at its length
xmnd nsink nsink vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, so the tails saturate at about 0.1 V

* sense pairs, each node against vcm
xmt1 sa nsink vss vss sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ four times the diode, 15 uA at typical
xmt2 sb nsink vss vss sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmt1
xmap vdd inp sa vss sky130_fd_pr__nfet_01v8 W=16 L=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short and wide for weak inversion, the most gm/I for the 20% steered share, 12 um2 of gate on each node
xmav nr vcm sa vss sky130_fd_pr__nfet_01v8 W=16 L=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmap
xmbp vdd inn sb vss sky130_fd_pr__nfet_01v8 W=16 L=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmap
xmbv nr vcm sb vss sky130_fd_pr__nfet_01v8 W=16 L=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmap

* replica of the steered loads and the cmc followers
* The replica's gate has a follower of its own, so the replica loop sees only its light gate line and the
* main follower drives the steered loads outside any local loop. xmpn supplies part of the vcm-side
* current, so the replica carries less than the sense devices and the gain from the node pair to the
* steered loads rises by that ratio.
xmr nr cmr vdd vdd sky130_fd_pr__pfet_01v8 W=14.8 L=2 ad=4.292 as=4.292 pd=30.18 ps=30.18 $ at the steered loads' length, so it tracks them; width trimmed so node x sits within 14 mV and the outputs within 4 mV of vcm at typical (latch)
xmpn nr pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5.7 L=3 ad=1.653 as=1.653 pd=12.58 ps=12.58 $ 2.5 uA, a sixth of the vcm-side current; a third slowed nr and cost 6 degrees at fast, 0 C
xmrf vdd nr cmr vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ xmsf's current density, so cmr sits at cmc; light load, so its pole stays far above the replica loop
xmrs cmr nbias vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=2 ad=11.136 as=11.136 pd=77.58 ps=77.58 $ 96 uA, 4/5 of xmss
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives the 115 um2 of gate on cmc, pole near 450 MHz at typical
xmss cmc nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA follower sink, 24x the nbias promise; more current does not fit under the 1.8 mA row (1.66 mA at typical)
xcfp inp nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ common-mode feedforward into nr; the differential signal cancels at nr, the lead lifts the outer phase margin at fast, 0 C
xcfn inn nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ as xcfp

* start-up detector on cmc
* A half copy of the replica is compared with a threshold of 1.7 times its balance current. Near balance
* ex sits within 60 mV of vss and su at vdd, so the start-up sources carry no current and add no offset.
* Only when the CMFB runs near the end of its range does ex rise and pull su low.
xmxc ex cmc vdd vdd sky130_fd_pr__pfet_01v8 W=7.4 L=2 ad=2.146 as=2.146 pd=15.38 ps=15.38 $ half of xmr
xmxt ex nthreshold vss vss sky130_fd_pr__nfet_01v8 W=56.8 L=2 ad=16.472 as=16.472 pd=114.18 ps=114.18 $ 10.6 uA, 1.7 times the copy's balance current, below the 2.4 times that the tails allow
xmxb nthreshold nthreshold vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmnd
xmxp nthreshold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ copy of xmpb
xmsd su ex vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once ex is high
xmsp su pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4.3 L=3 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ about 1.9 uA pull-up, holds su at vdd at balance

* start-up sources
xmup inp su vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ more than one triode current at slow with su at vss; short, so its gate and drain load the node pair little
xmun inn su vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmup

* power-down clamps
xmpc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the steered loads off
xmpm cmr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica off
xmpr nr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines nr, so release starts from a known state
xmps su pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the start-up sources off
xmpe ex pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xmsd off, so su draws no current
.ends nevlin_cmfb
