* Nevlin common-mode feedback
.subckt nevlin_cmfb vdd vss inp inn vcm cmc nbias pbias pd pdb

* The sense pairs compare each node of the pair with vcm. Both sides of the pairs are used: the
* node-side current is folded into nr by a PMOS mirror and the vcm-side current is drawn from nr,
* so the two cancel at balance and the replica carries only its own small current. The gain from
* the node pair to the steered loads is then set by the sense pairs' transconductance and the ratio
* of the steered loads to the replica, not by the tail current, so the sense pairs can run at a
* large overdrive. A weak-inversion pair loses gain over the node x swing, and that loss times the
* static common-mode error made a 2f common-mode ripple at node x (design notes, Loads and
* common-mode control).

* tail bias from pbias, so the tails follow the triode current
xmpb nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ about 1/10 of the pbias diode at its length
xmnd nsink nsink vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, so the tails saturate at about 0.1 V

* sense pairs, each node against vcm
xmt1 sa nsink vss vss sky130_fd_pr__nfet_01v8 W=117 L=2 ad=33.93 as=33.93 pd=234.6 ps=234.6 $ 5.85 times the diode, about 22 uA
xmt2 sb nsink vss vss sky130_fd_pr__nfet_01v8 W=117 L=2 ad=33.93 as=33.93 pd=234.6 ps=234.6 $ as xmt1
xmap nm inp sa vss sky130_fd_pr__nfet_01v8 W=2.6 L=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ W/L 1.3 at about 11 uA: about 0.25 V of overdrive, so the gain holds over the node x swing
xmav nr vcm sa vss sky130_fd_pr__nfet_01v8 W=2.6 L=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ matches xmap
xmbp nm inn sb vss sky130_fd_pr__nfet_01v8 W=2.6 L=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ matches xmap
xmbv nr vcm sb vss sky130_fd_pr__nfet_01v8 W=2.6 L=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ matches xmap

* fold of the node-side current into nr
xmmd nm nm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short, so the mirror pole sits far above the loops; W=4 left too little headroom at ss, 1.62 V
xmmo nr nm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity mirror

* replica of the steered loads and the cmc followers
* The replica's gate has a follower of its own, so the replica loop sees only its light gate line and
* the main follower drives the steered loads outside any local loop. xmk draws the replica's
* balance current from nr.
xmr nr cmr vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one steered load, so it tracks them; a quarter of the steered width on cmc sets the loop gain
xmk nr nsink vss vss sky130_fd_pr__nfet_01v8 W=29 L=2 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ the replica's balance current from the tail mirror; width trimmed so node x sits within 4 mV of vcm at typical and slow (thd)
xmrf vdd nr cmr vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ xmsf's current density, so cmr sits at cmc; light load, so its pole stays far above the replica loop
xmrs cmr nbias vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=2 ad=11.136 as=11.136 pd=77.58 ps=77.58 $ 96 uA, 4/5 of xmss
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives the 96 um2 of steered gates on cmc
xmss cmc nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA follower sink, 24x the nbias promise
xcfp inp nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ common-mode feedforward into nr; the differential signal cancels at nr, the lead lifts the phase margin at fast, 0 C
xcfn inn nr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 $ as xcfp

* start-up detector on cmc
* A third-width copy of the replica is compared with a threshold of about 4.7 times its balance current. Near balance
* ex sits near vss and su at vdd, so the start-up sources carry no current and add no offset.
* Only when the CMFB runs near the end of its range does ex rise and pull su low.
xmxc ex cmc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of xmr; at half or full width the start-up path and the positive common-mode loop made a relaxation oscillation from the latched state (latch)
xmxt ex nthreshold vss vss sky130_fd_pr__nfet_01v8 W=45.4 L=2 ad=13.17 as=13.17 pd=91.38 ps=91.38 $ about 4.7 times the copy's balance current, so the sources stay off through every normal transient
xmxb nthreshold nthreshold vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmnd
xmxp nthreshold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8.6 L=3 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ copy of xmpb
xmsd su ex vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once ex is high
xmsp su pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4.3 L=3 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ about 1.9 uA pull-up, holds su at vdd at balance

* start-up sources
* Both sources draw from one limiter on pbias, which is off until pbias is up and then passes about
* one triode current for the pair. Unlimited sources threw a node pair to the supply when they fired,
* and the positive common-mode loop through gm2 and gm3 kept the two pairs swinging between the
* rails after wake-up at fast (wake).
xmus sus pbias vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ W/L 60, twice the pbias diode's, so about one triode current; twice that left the latch bench unsettled at typical
xmup inp su sus vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ short, so its gate and drain load the node pair little
xmun inn su sus vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as xmup

* power-down clamps
xmpc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the steered loads off
xmpm cmr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica off
xmpr nr pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines nr, so release starts from a known state
xmpq nm pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the fold mirror off
xmps su pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the start-up sources off
xmpe ex pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xmsd off, so su draws no current
.ends nevlin_cmfb
