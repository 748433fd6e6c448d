* Nevlin bias generator
.subckt nevlin_bias vdd vss ibias pd vtun vcm nbias ptail pbias pdb

* power-down inverter
xinverter_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates of all blocks, L=0.35 for low leakage
xinverter_n pdb pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pdb low in power-down, L=0.35 for low leakage

* reference diode
xreference1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device, two carry the 10 uA reference
xreference2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device, two carry the 10 uA reference

* ptail diode and its sink
* Eight diodes take 40 uA so that ptail slews off vdd in about 90 ns after release.
* The sinks hang on the live reference node, so ptail starts the moment pd falls. The series switch
* keeps the clamped ptail line from drawing current in power-down.
xtail_diode1 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode2 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode3 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode4 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode5 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode6 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode7 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_diode8 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail promise device at 5 uA
xtail_switch ptail pdb sink vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series switch, about 18 mV drop at 40 uA
xsink1 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink2 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink3 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink4 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink5 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink6 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink7 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xsink8 sink ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a reference device, 5 uA each
xclamp_ptail ptail pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamps ptail to vdd in power-down

* nbias diode
* nbias gets its own diode instead of a switch to the reference diode. Charging 2 pF from the 10 uA
* reference pulled the reference node down and stalled ptail for 120 ns after release.
xnbias_source1 nbias ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xnbias_source2 nbias ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xnbias_source3 nbias ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xnbias_source4 nbias ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xnbias_diode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device at 5 uA
xnbias_diode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device at 5 uA
xnbias_diode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device at 5 uA
xnbias_diode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias promise device at 5 uA
xclamp_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps nbias to vss in power-down

* vcm replica
* Minimum-width diodes are used because they follow the triode threshold over the corners within
* about 15 mV, where a W=2 diode misses fast by about 50 mV. L trims vcm at typical.
* The overdrive at fixed current still rises with temperature, from 0.39 V at ss, 0 C to 0.50 V at
* ss, 85 C, so vcm is set by the hot corner's load headroom and the cold corners' knee margin.
xvcm_source1 vcm ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xvcm_source2 vcm ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xvcm_source3 vcm ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xvcm_source4 vcm ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 5 uA each
xvcm_diode1 vcm vcm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 uA each; 86 mV more load margin at ss, 1.62 V, 85 C than L=1.88, and the knee rule kept at the retuned vtun at ff, 0 C
xvcm_diode2 vcm vcm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xvcm_diode1
xvcm_diode3 vcm vcm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xvcm_diode1
xvcm_diode4 vcm vcm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xvcm_diode1
xclamp_vcm vcm pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vcm to vss in power-down

* replica triode branch
* Each half of the stack repeats the transconductor's triode fingers, so it carries half a triode
* current with the same narrow-width loss.
xtriode_upper1 replica vcm midpoint vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ upper half of the replica stack, one finger of the triode device
xtriode_upper2 replica vcm midpoint vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_upper1
xtriode_upper3 replica vcm midpoint vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_upper1
xtriode_upper4 replica vcm midpoint vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_upper1
xtriode_lower1 midpoint vcm vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ lower half, the stack acts as L=4
xtriode_lower2 midpoint vcm vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_lower1
xtriode_lower3 midpoint vcm vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_lower1
xtriode_lower4 midpoint vcm vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xtriode_lower1
xcascode pbias regulate replica vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, keeps the amplifier output near its mirror voltage
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=90 L=3 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ same size as one fixed load, carries half a triode current
xclamp_pbias pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamps pbias to vdd in power-down
xclamp_replica replica pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica drain at vss instead of letting it float negative

* drain regulation amplifier
* The input pair has its body on its own source, which gives the tail 0.35 V at slow with vtun 0.15 V.
xtail1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 10 uA tail in total
xtail2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ptail copy, 10 uA tail in total
xinput_vtun mirror vtun tail tail sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for headroom, 20 um2 for offset
xinput_replica regulate replica tail tail sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinput_vtun
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, L=2 for gain
xmirror_out regulate mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load output
xcompensation regulate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ 0.2 pF dominant pole, 78 degrees or more of margin
xclamp_regulate regulate pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the cascode off in power-down
.ends nevlin_bias
