* Nevlin transconductor
.subckt nevlin_ota vdd vss inp inn outp outn vtun cmc nbias pbias ptail pd

* triode input pair
* The device on inp pulls its current from outn, so a positive input drives current into outp.
xmtp1 rp inp vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ four fingers give beta*vtun = 180 uS (Gm 90 uS) at vtun 0.10 V, 30 um2 per side for matching
xmtp2 rp inp vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtp3 rp inp vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtp4 rp inp vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtn1 rn inn vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtn2 rn inn vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtn3 rn inn vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1
xmtn4 rn inn vss vss sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmtp1

* gate-drain neutralization
* Each MOS capacitor returns the opposite input to the regulated drain. It cancels the triode device's
* gate-to-drain current, which alone lags Gm by 2 degrees at 10 MHz.
xmzp1 rp inn rp vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ one per triode finger, half its gate area matches its Cgd at vds = vtun and tracks it over corners
xmzp2 rp inn rp vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzp3 rp inn rp vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzp4 rp inn rp vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzn1 rn inp rn vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzn2 rn inp rn vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzn3 rn inp rn vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1
xmzn4 rn inp rn vss sky130_fd_pr__nfet_01v8 W=3.68 L=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94 $ as xmzp1

* cascodes
xmcp outn gp rp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion gives the most gm for 78 uA, short L keeps its gate light
xmcn outp gn rn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmcp

* regulation amplifier for rp
* The input pair's well sits on its tail node. With the well on vdd the tail has 20 mV to spare at slow.
xmapt tp ptail vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 9 x the ptail promise, about 39 uA
xmap1 gp rp tp tp sky130_fd_pr__pfet_01v8 W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 300 um2 for offset, which loads rp with about 1.5 pF
xmap2 mp vtun tp tp sky130_fd_pr__pfet_01v8 W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ as xmap1
xmap3 mp mp vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long mirror, low gm and large area for offset, pole below 10 MHz
xmap4 gp mp vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmap3
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ 0.2 pF with the drawn wiring on gp, the dominant pole of the regulation loop; at 4.2 um the loop rang near 100 MHz and set the common-mode damping at 0.3 (cm_damping)
xcfp gp inp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1 $ about 50 fF feedforward, see below; scaled with the gp capacitor so Q sits at 1.326 at typical (ac)
xmsgp gp pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the cascode gate in power-down

* regulation amplifier for rn
xmant tn ptail vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as xmapt
xman1 gn rn tn tn sky130_fd_pr__pfet_01v8 W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ as xmap1
xman2 mn vtun tn tn sky130_fd_pr__pfet_01v8 W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ as xmap1
xman3 mn mn vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmap3
xman4 gn mn vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmap3
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ as xcgp
xcfn gn inn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1 $ as xcfp
xmsgn gn pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsgp

* vtun decoupling
* The amplifiers give the vtun pin a negative input conductance from about 1 to 300 MHz (-185 uS at
* 100 MHz), and without this capacitor a 10 kOhm vtun source peaks 7.5 dB to the regulated node.
xcvt vtun vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 mult=1 $ 2.2 pF for the 300 um2 amplifier inputs; 1.5 pF left 1.25 dB of peaking at typical with the 10 um gp capacitors, 1 pF 0.95 dB with 4.2 um ones (reg_loop)

* Gm feedforward
* xcfp and xcfn move each cascode gate with its own input by about gm/gm_cascode, so the regulated node
* barely moves at 10 MHz. Without them the loop alone lagged Gm by 1.4 to 2.1 degrees, measured with
* 100 um2 amplifier inputs.

* output loads
xmlpf outp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ fixed part, 1.6 times the pbias diode at its length, so 80% of the triode current tracks over corners and temperature
xmlps outp cmc vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ steered part, 20% of the current; 24 um2 keeps the cmc pole well above the CMFB loops, start-up has its own path in the CMFB
xmlnf outn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xmlpf
xmlns outn cmc vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmlps

* output pull-downs
xmsop outp pd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds outp at vss in power-down, L=0.5 for low leakage when off
xmson outn pd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmsop

* source followers
xmfp vdd inp fp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain about 0.83 with its body on vss
xmfn vdd inn fn vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmfp
xmkp fp nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, the nbias promise, off in power-down
xmkn fn nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmkp

* subthreshold pair tail
* Four long devices in series copy ptail at about 1/200, 25 nA, the tail that the DC sweep settled.
xms1 sm1 ptail vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest and longest binned pfet
xms2 sm2 ptail sm1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xms1
xms3 sm3 ptail sm2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xms1
xms4 st ptail sm3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xms1

* subthreshold pair
* Each drain feeds the regulated node of the triode device on its own input, so its tanh adds to Gm
* and its compressive cubic offsets the expansive term of the triode pair at fast.
xmup rp fp st vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deep weak inversion at 12 nA, small drain capacitance on rp
xmun rn fn st vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmup
.ends nevlin_ota
