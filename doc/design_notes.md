# Design notes

Each entry is a design failure met while building Nevlin, with its cause and fix. Figures are ngspice runs; each names the deck or bench that gave it. The index below gives one line for each section.

| Section | What it records |
|---|---|
| Kit and simulator | model loading, parameter names and the PMOS threshold |
| Transconductor | the triode pair's sign, the regulation loops, the subthreshold tail, offset and output resistance |
| Filter | the CMFB balance current, the loop bench's operating point and the grounded capacitors |
| Bias generator | the wake-up chain, the replicas, vcm tracking and the replica loop |
| Common-mode feedback | the CMFB's headroom, its start-up pair, the follower loop and the node x loop |
| Supply crossings | rows missed at the crossings of supply, temperature and passives on the first circuit |
| Layout | DRC fixes, the cascode-gate lag of the wiring, the mirror redraw and its pair symmetry |
| Output resistance, tuning reach and triode fingers | Q at slow and 85 C, the tuning reach, the fingered triode devices and the offset |
| Start-up, distortion and CMFB margin | the start-up helper's distortion, what sets the THD and the CMFB margin with free drains |
| Offset with the sensing start-up | the offset sigma and its attempts |
| Filter on the drawn transconductor | the cascode-gate lag, the output common mode and the pole with the extraction |
| Crossings and retuning on the drawn transconductor | the crossings, the retuned vtun and the Monte Carlo run |
| CMFB loop margins | the outer gain margin and the local loop, with the attempts |
| Planted circuit faults | the bias-block faults and the margin by which each is caught |
| Python model | the model, its block runs and its attempts at the THD agreement |
| Load headroom at the low supply | the loads' margin, THD against it and the resize attempts |
| Wake-up overshoot | the mechanism of the output peak after power-down release |
| Harmonic budget | where the filter's distortion is made, before and after each change |
| Wake-up hold | the shorts that keep node x from winding up, their release and their cost in normal operation |
| Operating point | vcm, the knee at the top of the vtun range, and the trade between load margin and knee |
| Loads and common-mode control | two redesigns of the loads and their control, what each found (the 2f ripple of weak-inversion sensing, the regulation loop's ring, start-up and latched states) and why neither was merged |
| Q of the pole pair | the ac fit that folded excess phase into Q, the pole-pair extractor and the C1 and C2 retrim |

## Kit and simulator

**Models failed to load in a plain ngspice run.** The kit's combined models need `set ngbehavior=hsa`. Without it every MOSFET instance stopped on an undefined `swx_nrds`. Fix: the start-up file sets the compatibility mode (signoff writes it for its own runs).

**A deck parameter named `ln` broke the model expressions.** `ln` is the natural logarithm in ngspice, so `l=ln` was read as a function. Fix: sizes are named `wsz` and `lsz` in sweep decks.

**pfet_01v8 has a threshold near 1 V.** A W=48 L=3 device needs Vsg of 1.41 V for 75 uA at typical and 1.45 V at slow (raw sweep of the device alone). A PMOS cascode on the loads does not fit at slow (1.62 V), so each load is a single device, and a PMOS-input amplifier at vtun has its pair's source near 1.3 V.

## Transconductor

**The bare pair changes sign across the corners.** The bare triode pair (`triode_pair` bench, drains at 0.11 V, vcm at threshold plus 0.46 V) is compressive at typical (a3/a1 = -0.00011 /V^2) and slow (-0.0147 /V^2) and expansive at fast (+0.0277 /V^2), with knee margins of 162 mV or more. The fitted theta is 0.210 /V at typical, 0.206 at slow and 0.251 at fast. The knee's compression nearly cancels the mobility term at typical, which the plan did not expect. With theta from the fit, eq. (15) of the reference paper (Section III) asks for a 12 nA subthreshold tail, a triode-to-subthreshold W/L ratio of 3.3 in the paper's terms. Fix: the sweep settled the tail at 25 nA (ratio 1.6), chosen to minimize the worst corner, and the pair is connected so that its tanh adds to Gm and cancels the expansive term at fast. The compensated transconductor reads -0.12%, -0.50% and +0.55% of Gm deviation at typical, slow and fast (`gm_sweep`).

**Gate-drain capacitance lagged Gm.** The triode device's gate-to-drain capacitance (95 fF at L=2) alone lagged Gm by 1.98 degrees at 10.03 MHz, three times the 0.65 degree budget. Fix: on each regulated node a MOS capacitor of half the triode gate area, gated by the opposite input. The residual is a lead of 0.02 to 0.03 degrees at the three corners (raw transconductor AC deck, outputs held at vcm).

**Regulation loop oscillated, then was too slow.** The first sizes (120 um2 amplifier inputs, a W=4 L=2 mirror, no gate capacitance) rang by 0.8 V after a 5 mV vtun step and had a negative Middlebrook phase margin, while the AC peaking from vtun read only 6 dB. The mirror's pole-zero doublet sat at 20 to 200 MHz and the regulated node's pole near 400 MHz, from 0.5 pF of amplifier input gate. A W=16 L=16 mirror and 80 fF on the cascode gate give 60 degrees, but only at a 60 MHz crossover, which alone lags Gm by 1.4 to 2.1 degrees. The 250 MHz crossover of the plan cannot be reached with offset-sized inputs. Fix: a 25 fF capacitor from each input to its own cascode gate moves the gate by about gm/gm_cascode, so the regulated node barely moves at 10 MHz. The lag is now +0.01, +0.27 and -0.41 degrees (lead positive) at typical, slow and fast.

**Negative conductance at the vtun pin.** The regulation amplifiers give vtun a negative input conductance (-185 uS at 100 MHz), and a 10 kOhm vtun source peaked 7.5 dB to the regulated node. Fix: a 1 pF MIM from vtun to vss in each transconductor, which holds the peaking under 0.7 dB for any source from 100 Ohm to 1 MOhm.

**Amplifier tail headroom at slow.** With the input pair's well on vdd the tail had 20 mV of drain-source margin at slow. Fix: the well sits on the tail node, 75 mV.

**Subthreshold tail.** A 25 nA copy of ptail needs four W=0.42 L=20 devices in series, because the pfet bins end at L=20. The tail node is slow, so after release the compensation term (0.1% of Gm) takes about 1.2 us to appear. The differential output current is within 0.06% of its final value at 1 us.

**Offset over budget.** Sensitivity runs with the kit's threshold mismatch put the input-referred sigma at 5.5 mV against 2.8 mV: 3.8 mV from the regulation amplifier inputs (gain 3.25) and 3.5 mV from the W=15 L=1 steered loads lead it. The kit's Monte Carlo gave 5.0 mV at typical (40 seeds) and 6.1 mV at slow (30 seeds) for one transconductor. In the filter, `signoff sim signoff/nevlin.toml mc --corner slow` (50 seeds) gave an output offset sigma of 7.0 mV and a yield of 0.86 against 0.94. Three attempts were recorded with the same command:

| Attempt | Change | Output offset sigma (mV) | Yield | Other rows |
|---|---|---|---|---|
| 1 | steered loads W=30 L=2 (4x area), CMFB copy device W=5.5 L=2 | 6.1 | 0.92 | both CMFB loops unstable (negative margin at every corner), wake-up never settled: rejected |
| 2 | regulation amplifier inputs W=100 L=2 (200 um2) | 5.9 | 0.94 | regulation peaking 0.68 dB at typical, 0.49 dB at fast; Q 1.341 at typical |
| 3 | attempt 2 with steered loads W=21 L=1.4 (2x area), CMFB copy device W=3.85 L=1.4 | 5.2 | 0.96 | CMFB margin 61.5 to 65.7 degrees; wake-up 0.65 to 0.74 us |

Fix: attempt 3 is the circuit. The row is met with two samples to spare, so the offset remains the block's weakest figure.

**Output resistance.** The loads set each output to 275 to 500 kOhm against the 3 MOhm of the Q budget, since there is no room for a PMOS cascode at slow. The Q loss is absorbed at typical by the C2/C1 ratio. This no longer held at slow and 85 C, and the larger fixed loads below replace it.

## Filter

**CMFB balance current did not follow the triode current.** With the CMFB tails copied from ptail, the nominal steered current was fixed by the reference while the triode current moves with the corner. The output common mode settled 17 mV above vcm at typical and 45 mV above at fast (wake bench). Fix: the CMFB tail now mirrors pbias, which follows the triode current, and its width was trimmed to W=2.72. The final common mode is within a few mV of vcm at the three corners.

**The loop bench found the wrong operating point.** The two positive common-mode loops give the filter more than one DC solution. With the CMFB loop broken by a 1 GH inductor and a 1 F capacitor, gmin and source stepping failed and the pseudo-transient fallback stalled with node x at 1.75 V and cmc at 0 V, so the loop gain read 1e-5. Fix: the break feeds the gates through a voltage-controlled copy of the CMFB output behind a 1e-9 Hz low-pass, and the operating point converges by gmin stepping.

**Grounded capacitors left too little C1.** The 26x26 um grounded MIMs that the behavioural loop deck wanted at node x put 0.68 pF differential on node x, which with about 0.33 pF of transistor parasitics left only 0.06 pF for the drawn C1. In the real filter the node x loop has margin to spare, so the grounded MIMs are 18x18 um at node x and 15x15 um at the output, with 66 degrees at node x (cmfb_loop at typical).

## Bias generator

**Slow wake-up chain.** The first cut switched nbias onto the reference diode and fed ptail from nbias, so each line waited for the one before it. At typical nbias took 226 ns, ptail 434 ns, vcm 486 ns and pbias 802 ns to settle within 1%. Moving the ptail sinks onto the reference node alone did not help, because on release the nbias switch shared charge from the reference node into the 2 pF line and pulled it to 0.13 V. Fix: nbias has its own diode fed from ptail, and the ptail sinks, with a series switch, hang on the reference node, which no line loads. pbias now wakes in 352 ns at typical (bias wake deck, capacitive loads).

**Quarter-size replica lost current to the narrow-width effect.** An nfet W=3.4 L=2 carried 0.947, 0.929 and 0.970 of a quarter of a W=13.5 device at typical, slow and fast, and the load ratio came out 0.926, 0.906 and 0.949. Fix: the replica is two full-width W=13.7 L=2 devices in series (half of one triode device) into a PMOS diode the size of one load. The load now carries 0.994 to 1.012 of half a triode current over vtun 0.08 to 0.15 V at all three corners.

**vcm did not track the threshold.** A W=2 L=2 diode centred at typical missed fast by +48 mV and slow by -20 mV. Fix: four minimum-width diodes (W=0.42 L=1.88), found by a sweep of diode sizes, track within 11 mV at the three corners.

**Replica drain error from a narrow cascode.** With a W=4 L=1 cascode the amplifier output sat 0.15 V above its mirror node and the replica drain settled 1.3 mV below vtun. Fix: a W=20 L=0.5 cascode, 0.46 mV.

**Replica loop margin.** Without compensation the replica loop had 37 to 47 degrees of phase margin at typical and slow. Fix: a 0.2 pF MIM at the amplifier output gives 78 degrees or more at every corner.

**Floating replica drain in power-down.** The replica drain fell to -0.2 V as the cascode gate was clamped. Fix: a clamp on pd holds it at vss.

## Common-mode feedback

**cmc driven straight from the pair drains ran out of headroom.** At slow, cmc must sit at 0.27 V and reach 0.13 V for the start-up current, below the pair's source node near 0.34 V. Fix: a replica of the steered loads and an NMOS follower drive cmc, so the summing node stays a Vgs above cmc.

**A PMOS diode on the input-side drains held the range.** Mirroring the input-side current into the summing node held that node near 0.45 V at slow, so at +0.2 V the input devices had 9 mV across them and 28 uA per load remained at +0.3 V. Fix: those drains go to vdd, and a start-up helper pair widens the range instead.

**Degeneration devices added lag.** W=0.5 L=4 to 6 degeneration devices put a channel pole near 50 to 60 MHz and 8 degrees of lag at 10 MHz. Fix: narrow, long input devices (W=1 L=1.5) set the transconductance instead.

**Tails mirrored from nbias lacked headroom.** Their Vdsat was about 0.19 V. Fix: the tails run from a wide weak-inversion diode fed by ptail, so they saturate near 0.1 V.

**A pair alone doubles the steered current at most.** After power-down release node x can latch low unless the steered loads give more than one triode current beyond nominal. A fully switched pair gives 2x. Fix: a helper pair whose vcm device is 32 times narrower adds current only when both nodes sit about 0.13 V below vcm. In the first version, with a 7.5 uA helper tail, the steered load reached 2.27x to 2.46x at -0.3 V over the three corners (CMFB DC deck, behavioural transconductors). The tails now follow pbias and the helper carries 6.0 uA at typical, so the start-up is judged in the filter instead: the wake-up and power-up benches start with both node pairs at vss and settle to +150 mV and vcm at every corner. This helper pair was later found to set the THD and was replaced by one that senses cmc (section Start-up, distortion and CMFB margin).

**Local loop of the cmc follower.** Wide input devices (W=20) on the summing node slowed the local loop to about 90 MHz, and with only 8 fF on that node it peaked near 150 MHz with 3 dB of gain margin. Fix: narrow inputs and an 18 fF MIM on the summing node. The later 60 uA follower sinks moved this resonance again (section Start-up, distortion and CMFB margin).

**Copy device sized by current ratio.** The narrow copy device has a lower threshold than the steered loads, so the loads carried 36 uA instead of 45. Fix: the copy width was trimmed by simulation to W=2.75 L=1.

**Node x loop margin with 0.5 pF grounded caps.** With 15x15 um MIMs at each node the node x loop crossed near 70 MHz with 43 degrees and 2 to 3 dB of gain margin (behavioural loop deck). Fix: grounded MIMs of 26x26 um at node x and 22x22 um at the output give 62 to 65 degrees at node x and over 90 at the output.

## Supply crossings

`make crossings` runs the shortest benches at fast and hot with a 1.62 V supply and at slow and cold with 1.98 V. Every block kept working there. The pole frequency row is judged at typical alone, because the tuning loop moves vtun at the other corners, so its values here only show where the pole moves. The crossings of passives against transistors have not been run yet.

| Bench | Figure | fast, 85 C, 1.62 V | slow, 0 C, 1.98 V |
|---|---|---|---|
| gm_sweep | Gm (uS) | 69.3 | 103.1 |
| gm_sweep | Gm deviation (%) | 0.54 | 0.50 |
| gm_sweep | Gm phase at 10.03 MHz (deg) | -0.57 | +0.04 |
| ac | pole (Mrad/s) | 53.2 | 65.7 |
| ac | Q | 1.374 | 1.312 |
| ac | DC gain (dB) | -0.25 | -0.17 |
| wake | wake-up (us) | 0.74 | 0.64 |
| cmfb_loop | lower phase margin (deg) | 65.6 | 62.3 |
| reg_loop | peaking (dB) | 0.52 | 0.49 |

## Layout

One transconductor is drawn by `layout/nevlin_ota.py`, a klayout.db script that `make layout` runs into `build/layout/nevlin_ota.gds`. It reads every device, its nets, W and L from `spice/nevlin_ota.spice` and places it by its instance name (xmtp also takes xmtp1, xmtp2 and so on), so the netlist and the layout cannot differ. A device that has no place, a size it cannot read or a missing file stops it with an error. Devices sit in five rows of fingers, each row drawn in its own cell before the whole is flattened. Every row is drawn as two mirror images about one vertical axis, the same for all rows. The script lists the left half of each row, from its outer end to the axis, as pairs of a p device and its n partner. It draws that half, then draws the right half in reverse order from the n partners, each finger turned so that its source and drain change sides. The paired nets are taken from those device pairs (inp with inn, outp with outn, rp with rn, gp with gn, tp with tn, mp with mn, fp with fn), and a partner whose size or other nets differ stops the script with an error.

| Row | Left half, outer end first | On the axis |
|---|---|---|
| tail | none | xms1 to xms4 in one diffusion, the series nodes shared |
| loads | xmlpf/xmlnf, xmlps/xmlns, xmapt/xmant, a dummy, xmup/xmun | a diffusion break |
| triode | xmfp, xmkp, xmsgp, xmsop, xmcp/xmcn, a dummy, xmtp/xmtn, xmzp/xmzn | a diffusion break |
| amplifiers | xcfp, xcgp, xmap1/xmap2 in the well on tp | the gap between the wells on tp and tn |
| mirrors | xmap3/xmap4 | xcvt |

A p device and its n partner in one group (xmlpf/xmlnf, for example) form a common centroid across the axis, ABBA in the left half and BAAB in the right. Each half is balanced on its own, so a pair nested inside another (xmzp/xmzn inside xmtp/xmtn) keeps its centroid on the axis too. This needs a multiple of four fingers a side, so xmapt and xmant are drawn as four 9 um fingers, xmcp and xmcn as eight 5 um fingers and xmup and xmun as four 0.5 um fingers. Two p devices of one group (xmap1/xmap2, xmap3/xmap4) are interleaved ABBA in the left half, AB for a single finger each, and their n partners mirror them on the right.

Each finger's source and drain are taken up by a met1 stripe to a met2 track in the channel above the row, and each gate down from a contacted head to a track in the channel below. A track carries a net left of the axis and its partner right of it at the same height, so both see the same neighbours at the same distances. Unpaired nets (vdd, vss, pbias, cmc, ptail, nbias, pd, vtun, st) run across the axis on a track of their own. A pair with contacts on both sides of the axis takes two adjacent tracks and changes sides at the axis, one net on a 1.7 um met3 bridge over its partner's met2 jog. These bridges are the only drawn difference between the halves. A net with tracks in more than one channel is joined by a met3 spine placed left of the axis over its own tracks, 2 um or more from the axis and 1.4 um from every MIM, and its partner's spine is the mirror image. Unpaired nets get a spine on each side. The triode pair's contacts are 1 um wide, and its drains, sources and every bulk run on 0.8 um tracks and 1 um spines. Every well island has a tap strip above and below its diffusion, and the N taps are wired to their well's net. Ports are labelled on met1 in the top cell, and a port that reaches no device stops the script.

To check that the script follows a fingered netlist, xmtp and xmtn were split into four W=3.26 instances each in a copy of the netlist. That copy was drawn by the same script and passed Magic DRC, the kit's KLayout deck and netgen LVS (`signoff run --only drc,lvs` on a configuration pointing at the copy, 11748 um2).

Results of `signoff run signoff/nevlin_ota.toml -j 2` on commit c5fa060, the mirrored layout, extracted with capacitance only:

| Check | Result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, the kit's deck | no error |
| netgen LVS | 51 devices and 26 nets match |
| Gm deviation, typical / slow / fast | 0.112 / 0.306 / 0.787 % (limit 1.5 %) |
| Gm at zero input, typical / slow / fast | 89.98 / 101.72 / 70.55 uS |
| area | 19329 um2 (159.0 x 121.6 um) |
| wiring capacitance | 1298 fF over all nets, 81.8 fF on outp, 81.5 fF on outn, 74.5 fF on gp, 74.4 fF on gn |
| pair symmetry (`make symmetry`) | 76 pairs compared, none missed, largest difference 0.12 fF |
| planted fault (crossed centroid drains) | caught by LVS |

`make symmetry` runs `scripts/symmetry.py` on the netlist that `signoff run signoff/nevlin_ota.toml` leaves in `build/signoff/nevlin_ota/netlists/nevlin_ota.spice`, and `make signoff` runs it after the sign-off runs. That netlist carries the schematic's name for every net, internal ones included (rp, tp, mp, st). Magic's own flat netlist names internal nets by position (a_2120_n8318#) and the ports by label (label4x), so the check refuses any such name, because it has no known partner. It sums the capacitors of the nevlin_ota subcircuit for each unordered pair of nets and for each net to ground (vss and the substrate). Each coupling C(a, b) is then compared with C(a', b') under the swap of inp/inn, outp/outn, rp/rn, gp/gn, tp/tn, mp/mn and fp/fn, and each paired net's capacitance to ground with its partner's. A pair passes within 1 fF or 2% of the larger value. The table lists every compared pair and the target fails on any miss. A stale or missing netlist fails the target too.

The largest differences before and after the mirrored redraw (`python3 scripts/symmetry.py NETLIST`, on the extraction of `signoff run signoff/nevlin_ota.toml` on commit b80e73e and on commit c5fa060):

| Pair | Mirror | Before (fF) | Before, result | After (fF) | After, result |
|---|---|---|---|---|---|
| outp-vdd | outn-vdd | 20.26 / 9.12 | miss | 20.42 / 20.31 | pass |
| rp-ground | rn-ground | 29.92 / 21.47 | miss | 23.12 / 23.11 | pass |
| mp-ground | mn-ground | 24.60 / 18.72 | miss | 25.18 / 25.20 | pass |
| gp-inp | gn-inn | 5.92 / 1.71 | miss | 1.86 / 1.81 | pass |
| inp-ground | inn-ground | 16.05 / 12.58 | miss | 13.63 / 13.55 | pass |
| outp-rp | outn-rn | 4.67 / 8.13 | miss | 0.00 / 0.00 | pass |
| all pairs | | 79 compared | 20 missed | 76 compared | none missed |

The second harmonic of the filter at 5 MHz, 300 mVpp, with four drawn transconductors, from `signoff sim corners/harmonics.toml thd_5mhz --corner CORNER` (`make harmonics` runs it at typical, slow and fast), before the redraw on commit b80e73e with the bench added and after it on commit c5fa060:

| Corner | H2 before (dB) | H3 before (dB) | H2 after (dB) | H3 after (dB) |
|---|---|---|---|---|
| slow | -74.0 | -69.2 | -100.2 | -69.9 |
| fast | -67.7 | -64.2 | -96.0 | -63.9 |

At typical `make harmonics` on commit a2f29f0 read -98.6 dB of H2 and -68.3 dB of H3. The bench settles for 1 us and reads 8 periods at a 0.1 ns step. Halving the step left H2 at slow at -100.24 dB. The filter moved from 63.24 Mrad/s and Q 1.352 to 62.96 Mrad/s and Q 1.363 at typical (`signoff sim signoff/nevlin.toml ac --corner typical` on the same two commits), with C1 and C2 as they are.

Results of `signoff run signoff/nevlin_ota.toml -j 2` on commit 9371d1c, the first compact layout before the mirrored redraw, extracted with capacitance only:

| Check | Result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, the kit's deck | no error |
| netgen LVS | 39 devices and 13 ports match |
| Gm deviation, typical / slow / fast | 0.082 / 0.464 / 0.585 % (limit 1.5 %) |
| Gm at zero input, typical / slow / fast | 89.81 / 102.37 / 69.18 uS |
| Gm phase at 10.03 MHz, typical / slow / fast | -0.55 / -0.31 / -0.91 degrees |
| area | 11388 um2 (96.5 x 118.0 um) |
| wiring capacitance | 870 fF over all nets, 66 fF on gp, 56 fF on gn, 82 fF on rp, 78 fF on rn |
| planted fault (crossed centroid drains) | caught by LVS |

The schematic reads -0.24, +0.005 and -0.53 degrees with 90.40, 103.49 and 69.17 uS in the same bench (`signoff sim signoff/nevlin_ota.toml gm_sweep --corner CORNER --schematic`).

**Diffusion too far from a tap.** With one tap strip above each row, the 16 um mirror fingers and 20 um amplifier fingers left diffusion more than 15 um from a tap, and Magic reported 30 LU.3 and 6 LU.2 errors (`signoff run signoff/nevlin_ota.toml --only drc,lvs`). Fix: a second strip below the gate heads, joined to the first at both ends of the island.

**Two via2 arrays merged into a bar.** A spine placed over its own net's MIM stub put its via2 array on top of the stub's, and the KLayout deck reported six via2.1a_b errors (via2 longer than 0.2 um). Fix: spines keep 0.3 um from every MIM stripe, whatever its net.

**First placement was large.** One row for each group, dummies on every matched group and spines along the right edge gave 31530 um2 and 1715 fF of wiring capacitance, because every track crossed the cell to reach its spine. Fix: dummies only on the two common-centroid groups, wells shared by bulk within a row, spines over their own tracks and the MIMs at the ends of the two tallest rows.

**Wiring on the cascode gates lags Gm.** The first compact layout lagged Gm by 0.89, 0.63 and 1.34 degrees at typical, slow and fast, against 0.24, 0.00 and 0.53 on the schematic. The extracted netlist with the capacitors on gp and gn removed read 0.26 degrees at typical, while removing those on rp and rn, inp and inn, mp and mn or tp and tn each moved it by under 0.12 degrees. The 60 to 70 fF of wiring on each cascode gate sits beside the 80 fF of xcgp, so the feed-forward of xcfp moves the gate less than the schematic assumed. Reordering the rows (triode row under the loads) and the ABBA order cut the lag to the figures in the table. Fix, not made because the netlist is not part of the layout: in a copy of the netlist with xcgp and xcgn at w = l = 4.2 the drawn transconductor reads -0.21, +0.03 and -0.54 degrees (3.4 gives -0.11, +0.14 and -0.42), the schematic's figures, with the same Gm deviation. The regulation loop's peaking and margin were not run with that change.

| Filter with four drawn transconductors (`ac`) | Pole, typical (Mrad/s) | Q, typical | Pole, fast (Mrad/s) | Q, fast |
|---|---|---|---|---|
| as drawn | 57.68 | 1.334 | 48.21 | 1.377 |
| xcgp and xcgn at 4.2 um | 58.04 | 1.299 | 48.54 | 1.343 |

These come from a copy of `signoff/nevlin.toml` outside the project that gives nevlin_ota its layout key, with C1 and C2 as they are (`signoff sim COPY ac --corner CORNER`). The lag raises Q by about 0.035 at both corners, which a C2/C1 trim can also absorb, and the pole falls about 8% below 63.0 Mrad/s until C1 and C2 are trimmed for the drawn parasitics.

**The drawn halves carried unequal wiring.** In the compact layout every net had one met2 track per channel in order of first contact and one spine placed by its own tracks, and the ABBA groups put the p fingers at the ends and the n fingers in the middle. The extraction on commit b80e73e missed 20 of 79 pairs by more than 1 fF and 2% (`python3 scripts/symmetry.py` on the sign-off netlist), with 20.3 fF from outp to vdd against 9.1 fF from outn, and 29.9 fF from rp to ground against 21.5 fF from rn. Equal totals would not have been enough, since gp coupled 5.9 fF to inp and gn only 1.7 fF to inn. The filter showed a second harmonic of -67.7 dB at fast and -74.0 dB at slow at 5 MHz, 300 mVpp (`thd_5mhz`). Fix: the mirrored placement and routing described above, which leave no pair beyond 0.12 fF and bring the second harmonic to -96.0 and -100.2 dB.

**The first bridges at the axis were long.** A pair that changes sides first crossed at the innermost contact of the net, so the partner's met2 ran on from there to the axis and the bridge spanned the same distance on met3. Outp then carried about 65 um more met3 and outn 65 um more met2 than its partner, and 156 um2 of met2 had no mirror image (an XOR of the layout with its reflection, before any extraction). Fix: both nets run on met2 to within 0.47 um of the axis, and only a 1.7 um bridge and a 0.34 um jog remain unmirrored.

**The planted layout fault stopped applying.** The redraw rewrote the ABBA ordering that `tests/faults/crossed_centroid_drains.patch` edits, so its two hunks were rejected and the fault check of `signoff run signoff/nevlin_ota.toml` failed. A patch that crossed the drains on the left half alone would stop the script at its mirror check, which sign-off counts as a crash, not a catch. Fix: the patch now crosses the drains of the second finger pair of every ABBA sequence on the left half and lets the mirrored finger take its drain from the finger it mirrors, and LVS catches it.

## Output resistance, tuning reach and triode fingers

These entries cover the misses at slow and 85 C, the tuning reach over temperature, the offset budget and the fingered triode device. Every figure comes from `signoff sim signoff/nevlin.toml BENCH --corner CORNER [--at temp=T]` on the schematic, with the bench and condition named beside it. Load and sensitivity figures come from plain ngspice decks built on the kit header that signoff writes.

**Q and DC gain fell at slow and 85 C.** At ss, 1.62 V, 85 C vcm sits at 1.09 V, so each load has 0.53 V across it against a Vdsat of 0.26 V. A W=30 L=2 fixed load then has 1.26 uS and the W=21 L=1.4 steered load 1.71 uS at 36 uA, twice their conductance at typical. With Gm down to 65 uS, Q read 1.179 and the DC gain -0.457 dB (`ac --corner slow --at temp=85`). Fix: the fixed loads and the pbias diode are W=90 L=3. At W/L 30 their Vdsat falls to 0.19 V, and at slow and 85 C each has 0.75 uS. The CMFB tail copy (xmpb) follows at L=3 and was trimmed to W=9.8 for the output common mode (`wake` and `tune` common-mode figures). Q at slow and 85 C is now 1.233 and the DC gain -0.363 dB.

**Steered loads moved under the cascode starved it.** The steered loads were tried on the regulated nodes, where their conductance is divided by the cascode's loop gain. The output conductance at slow and 85 C fell from 3.0 to 0.81 uS per output, but the cascode then carried the triode current less half of it. At -150 mV per side it kept under 10 uA, and the Gm deviation read 53% at typical (`gm_sweep`). With the fixed loads at 3/4 of the current and the steered part at 1/4 on the regulated node, the filter found a latched operating point (`ac` at typical read -30.9 dB, `cmfb_loop` had no loop gain). Fix: none, the steered loads stay on the outputs.

**Moving current from the steered to the fixed loads cost CMFB margin.** With a W=60 L=3 pbias diode (fixed loads at 3/4 of the triode current) and the CMFB tails halved, Q at slow and 85 C rose only from 1.236 to 1.248, while the lower CMFB margin fell to 60.5 degrees at typical and the node x loop latched at ff, 0 C (`cmfb_loop`). Fix: rejected.

**The feedforward capacitors set the Q spread over temperature.** The cascode's gm falls with temperature, so the lead from xcfp and xcfn grows at 85 C and lowers Q there. With the fixed loads enlarged and C1 and C2 not yet retrimmed, the two ends of the Q spread over the corners at 0 and 85 C (`ac`) were:

| xcfp, xcfn (um) | Q at ss, 85 C | Q at ff, 0 C | Q spread | Gm phase at 10.03 MHz, typical / slow / fast (deg) |
|---|---|---|---|---|
| 3.4 x 3.4 | 1.198 | 1.409 | 1.176 | -0.26 / +0.01 / -0.59 |
| 3.0 x 3.0 | 1.239 | 1.434 | 1.157 | not run |
| 2.6 x 2.6 | 1.275 | 1.456 | 1.142 | -0.89 / -0.67 / -1.28 |

The Q window of the specification spans 1.174, so 3.4 um leaves no room. Fix: 2.6 um (about 15 fF). The Gm lag at typical and fast now exceeds the 0.65 degree budget of the plan. The extra Q is absorbed by C2/C1, and what the budget protects, Q at every corner, holds with about 1.5% to spare at both ends.

**Tuning reach at slow and 85 C.** At vtun 0.16 V the pole reached only 60.6 Mrad/s at ss, 85 C, and at ff, 0 C it sits at 83.2 Mrad/s at nominal vtun, so the range must span a factor of about 2.0. Fix: the triode device is widened by 10% and nominal vtun moves to 0.10 V, so the range of 0.07 to 0.16 V reaches from 0.7 to 1.6 times nominal. The knee rule (overdrive - 150 mV at least 1.3 vtun + 0.1 V) asks for 0.458 V of overdrive at 0.16 V, which the 0.46 V of the bias block still gives. The `triode_pair` bench at 0.10 V prints knee margins of 177, 169 and 192 mV at typical, slow and fast. The cost is the offset gain of the regulation amplifiers, (Vov - vtun)/vtun, which rises from 3.2 to 3.6. The passives crossings need no separate run for the reach, because the slow corner already has its capacitors high and the fast corner low, which are the binding cases for the top and bottom of the range.

**Fingered triode devices.** The triode device is drawn as four fingers of W=3.68 L=2 per side (xmtp1 to xmtp4, xmtn1 to xmtn4), each with a neutralization finger of W=3.68 L=1 (xmzp1 to xmzp4, xmzn1 to xmzn4). Four fingers carry less than one device of the same total width, so the width was set by `gm_sweep` for 90.0 uS at vtun 0.10 V at typical. The bias replica (xtriode_upper1 to 4 over xtriode_lower1 to 4) and the `triode_pair` bench use the same fingers, so the narrow-width loss is shared. The 1.5% width allowance of the old replica is dropped, and the CMFB tail trim covers the residual. SPICE cannot share the size between these files, so `tests/test_triode_fingers.py` reads all three and fails when the finger width, length or count differ, or when a side has an odd count or unequal fingers.

**Regulation loop peaking with larger amplifier inputs.** At W=150 L=2 (300 um2) each amplifier input adds about 0.5 pF to the vtun pin and the regulated node, and the peaking rose from 0.51 to 0.95 dB at typical (`reg_loop`). Fix: the vtun decoupling MIM grows from 1 to 1.5 pF (27.2 um square), 0.02 dB.

**Results.** The table gives the figures of the resized circuit at the locked corners, at 0 and 85 C and at the supply crossings, at nominal vtun (0.10 V) and at the ends of the range (`ac`, `tune` and `cmfb_loop` with `--at temp=0`, `--at temp=85` or `--at vdd=...`). The `ac` rows other than typical and the `cmfb_loop` rows at typical, 85 C and fast ran before the last CMFB tail trim (W=9.4 instead of 9.8), which moves only the common mode.

| Condition | Q | DC gain (dB) | Pole at 0.10 V (Mrad/s) | Pole at 0.16 V | Pole at 0.07 V | CMFB margin (deg) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.346 | -0.134 | 62.93 | 100.4 | 44.5 | 64.3 |
| tt, 1.8 V, 0 C | 1.359 | -0.124 | 73.8 | 116.4 | 52.1 | 61.9 |
| tt, 1.8 V, 85 C | 1.321 | -0.186 | 47.5 | 74.5 | 34.6 | 67.6 |
| ss, 1.62 V, 0 C | 1.288 | -0.219 | 65.6 | 104.7 | 46.1 | 62.7 |
| ss, 1.62 V, 85 C | 1.233 | -0.363 | 42.0 | 66.0 | 30.6 | 68.5 |
| ss, 1.98 V, 0 C | 1.308 | -0.125 | 65.3 | not run | not run | not run |
| ff, 1.98 V, 85 C | 1.393 | -0.123 | 53.8 | 84.5 | 39.0 | 67.2 |
| ff, 1.98 V, 0 C | 1.406 | -0.083 | 83.3 | 133.3 | 58.8 | 61.0 |
| ff, 1.62 V, 85 C | 1.378 | -0.198 | 53.9 | 84.9 | 38.9 | not run |

The output common mode stays within 7 mV of vcm at both ends of the range wherever `tune` ran. At typical, slow and fast the other benches read:

| Bench | Figure | typical | slow | fast |
|---|---|---|---|---|
| gm_sweep | Gm deviation (%) | 0.107 | 0.309 | 0.781 |
| gm_sweep | Gm phase at 10.03 MHz (deg) | -0.98 | -0.77 | -1.39 |
| reg_loop | peaking (dB) | 0.02 | 0.00 | 0.00 |
| thd | THD at 1 MHz, 300 mVpp (dB) | -74.3 | -75.4 | -70.1 |
| wake | wake-up (us) | 0.84 | 0.78 | 0.87 |
| powerup | settling (us) | 0.46 | 0.50 | 0.39 |
| idd | active current (mA) | 1.163 | | 1.065 |

**Offset.** Sensitivity runs at slow (1 mV in series with one gate of gm1, filter operating point) give these gains to the output: regulation amplifier input 3.38, its mirror 1.06, fixed load 1.93, steered load 1.42, one triode finger 0.24, cascode, follower and subthreshold pair under 0.01. With the kit's matching constants (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, over the root of the gate area) the predicted output sigma is 5.35 mV for the 200 um2 inputs and 4.87 mV for the 300 um2 inputs. The amplifier inputs (44%) and the steered loads (40%) lead. The Monte Carlo has read about 1.2 times the prediction in both runs. Attempts with `signoff sim signoff/nevlin.toml mc --corner slow -j 2` (50 seeds), numbered after the three earlier ones:

| Attempt | Change | Output offset sigma (mV) | Yield | Other rows |
|---|---|---|---|---|
| 4 | fixed loads W=90 L=3, four triode fingers, vtun 0.10 V | 6.39 | 0.88 | Q 1.236 to 1.410 over the corners at 0 and 85 C |
| 5 | attempt 4 with amplifier inputs W=150 L=2 (300 um2), vtun decoupling 1.5 pF | 5.76 | 0.92 | reg_loop peaking under 0.02 dB |
| 6 | attempt 5 with the CMFB tail copy retrimmed to W=9.8 (the circuit as committed) | 5.79 | 0.90 | five samples between 10.0 and 11.1 mV |

The plan's 4 mV needs about half of the present variance. The steered loads cannot grow, because their gate capacitance sits on cmc (attempt 1), and a lower steered share lost CMFB margin (above). Larger amplifier inputs load the regulated node and the vtun pin further. The Monte Carlo yield row is missed.

## Start-up, distortion and CMFB margin

**The start-up helper set the THD.** The helper pair of R9 had its gates on the node pair (xmhp, xmhn), so it switched fully with the differential swing and loaded both node pairs with a non-linear gate charge and current. THD at typical, 300 mVpp, was -84.9, -75.3 and -57.2 dB at 0.1, 1 and 5 MHz (review R12). Fix: the helper now senses cmc alone. A half-size copy of the replica load (xmxc) carries half the steered current of the replica, a threshold sink (xmxt, on its own diode xmxb fed by xmxp from pbias) takes about 1.35 times half the balance current away from it, and only the excess is mirrored into nr (xmxd, xmxm). Near balance the copy is below the threshold and the mirror carries under 0.05 nA. Far below vcm the positive gain G of the branch raises the steered current by 1/(1 - G). Since cmc carries only the common mode, nothing in the helper moves with the differential signal.

The helper is characterized by a DC sweep of one CMFB: the bias block, one steered load on cmc with its drain at 0.75 V, and both inputs swept together from vcm - 0.5 V to vcm + 0.2 V. G is the slope of the mirror current against the replica current where the mirror is on. The sweep is a scratch deck on the kit header that signoff writes, not a bench of `signoff/nevlin.toml`.

| Condition | Largest steered current (x nominal) | At vcm - 0.2 V | Largest G | Turn-on below vcm (mV) |
|---|---|---|---|---|
| typical | 2.85 | 2.43 | 0.52 | 65 |
| slow | 2.73 | 2.31 | 0.50 | 75 |
| fast | 2.99 | 2.54 | 0.54 | 45 |
| slow, 85 C | 2.84 | 2.31 | 0.51 | 65 |
| fast, 0 C | 2.86 | 2.53 | 0.53 | 60 |
| fast, 1.62 V | 2.94 | 2.51 | 0.53 | 50 |
| slow, 1.98 V | 2.80 | 2.35 | 0.51 | 75 |

Six mismatch samples at fast (the kit's mismatch switch on, seeds 1 to 6) put G between 0.53 and 0.58, so the branch stays far from latching. The old helper reached 2.27x to 2.46x at vcm - 0.3 V. With the helper removed altogether, the wake-up bench still settled at typical, slow, fast, slow at 85 C, fast at 0 C and fast at 1.62 V, and an operating point started from the latched guess of R9 (node x at 0.15 V, outputs at 1.05 V) returned to balance at slow. The latch was therefore not reached in the present circuit, and the helper is kept as margin for changes of the load currents.

Two versions failed on the way. With the threshold device on nsink, the tail diode, the device sat in triode and coupled cmc to its gate, and through the tails that path cost 10 degrees of CMFB margin (52.8 against 62.9 degrees at typical). With a half-width copy of xmpb feeding its own diode, the threshold came out 20% high and the largest steered current fell to 2.38x at slow. The threshold diode and its source are now full copies of xmnd and xmpb.

An input common-mode step of +100 mV and then -100 mV (scratch deck, +150 mV held) settles at typical and slow. The differential output settles to 1% within 90 ns of each step, and the output common mode moves by at most 29 mV and returns to within 0.1 mV of its earlier value.

**What sets the THD now.** The figures come from scratch copies of `benches/thd.sp` at typical, 300 mVpp, with the tone changed and whole periods (2 periods with 1 ns steps at 0.1 MHz, 8 periods with 0.5 ns steps at 5 MHz). The 1 MHz figures of the present circuit come from `signoff sim signoff/nevlin.toml thd`.

| Circuit | 0.1 MHz | 1 MHz | 5 MHz |
|---|---|---|---|
| helper on the node pair (review R12) | -84.9 dB | -75.3 dB | -57.2 dB |
| helper on cmc, first sizes | not run | -93.3 dB | -67.6 dB |
| present circuit | -98.9 dB | -90.9 dB | -71.1 dB |

Every figure is set by the third harmonic (H2 below -190 dBc). The ideal-transconductor model of R16 gives -99 dB at 1 MHz, so the static Gm curve accounts for most of the low-frequency figure, and the rise with frequency points at a dynamic mechanism. Each suspect was then taken out of a copy of the present circuit and the 5 MHz THD compared with -71.1 dB:

| Suspect taken out | 5 MHz THD | Fundamental (mV) |
|---|---|---|
| none | -71.1 dB | 171.5 |
| CMFB sense gates driven by the ideal mean of the node pair | -77.3 dB | 171.4 |
| sense pairs at a quarter of their area (W=0.6 L=0.75) | -66.0 dB | 171.3 |
| follower gates driven by ideal copies of the inputs | -70.9 dB | 171.2 |
| neutralization gates driven by ideal copies | -72.9 dB | 167.9 |
| triode gates driven by ideal copies | -72.2 dB | 164.6 |

The common-mode path is the largest part at 5 MHz. The triode pair's output carries a common-mode current at twice the tone, which the CMFB suppresses only with its loop gain at that frequency, and the sense pairs add their own even-order term because their two drains sit at different voltages (vdd and nr). The common-mode ripple then mixes with the differential swing through the dependence of Gm on the input common mode (the theta term). Smaller sense devices made it worse, and the CMFB changes below moved the 5 MHz figure from -67.6 to -71.1 dB, so this is a property of the common-mode loop, not of the sense gate charge. With ideal sensing the 1 MHz figure is -90.4 dB, no better, so at 1 MHz the remainder sits in the transconductor itself. A behavioural model must carry the common-mode transconductance of each cell, the Gm sensitivity to the input common mode and the CMFB's common-mode gain against frequency, each taken from an AC run of the block at the same corner. The output-voltage dependence, the regulation loops, the power-down switches and the MIMs were not taken out one at a time.

The 1 MHz THD of the present circuit at the other corners and crossings (`signoff sim signoff/nevlin.toml thd --corner slow,fast`, and the crossings with `--at`):

| Condition | THD at 1 MHz | Before (review) |
|---|---|---|
| slow | -75.3 dB | -73.9 dB |
| fast | -90.0 dB | -71.7 dB |
| slow, 85 C | -65.1 dB | -65.5 dB |
| fast, 0 C | -90.5 dB | not run |
| fast, 1.62 V | -86.9 dB | not run |
| slow, 1.98 V | -85.6 dB | not run |

**Slow corners at 1.62 V are set by supply headroom.** At slow and 85 C, ideal sensing in the CMFB (-65.1 dB) and ideal copies on every transconductor input gate (-66.2 dB) left the figure where it was, while the same corner at 1.98 V read -84.9 dB (scratch copies of the 1 MHz deck). At 1.62 V vcm sits at 1.092 V, so each PMOS load has 0.53 V across it against a Vdsat of 0.26 V, and 0.19 V at the peak of a 300 mVpp swing. At 1.98 V it has 0.87 V (operating point of the filter, gm3). The load current then depends non-linearly on the output voltage, which is the output-voltage dependence of R5. It belongs to the loads and the operating point, not to the CMFB, and a behavioural model must take it from a DC sweep of one transconductor's output current with its outputs at vcm +-75 mV at the same corner.

**CMFB margin with the drains of the copied loads free.** `benches/cmfb_loop.sp` used to hold the drains of the copied steered loads at vcm. The driving side of each break now feeds the steered loads of a whole copy of the filter core. The copy's own CMFB holds those gates at DC through 1 GOhm, and the break drives them at AC through 1 F, so the copy's node pair moves as in the filter and the Miller charge reaches the break. A first version held the copy's node pair with a servo through a low-pass instead, and its operating point failed at fast, 0 C, for some sizes. The change read 0.1 degree lower at typical, less than R15 estimated.

With the new helper the node x loop read 61.9, 59.9 and 65.3 degrees at typical, slow and fast, and 57.9 at fast, 0 C. The loop gain showed a resonance of the replica and follower loop near 110 MHz with about 3 dB of gain margin, and the phase below the crossover is held down by the positive common-mode loop of R8. A larger nr capacitor (5x5 um) gave 48.7 degrees, a smaller one (2x2 um) 60.7 but only 1.7 dB of gain margin, and larger grounded MIMs at node x (20.5 and 22 um) gained only 0.4 and 0.6 degrees. Fix: the follower sink carries 60 uA (W=24) instead of 20 uA, which moves the resonance to about 160 MHz, the nr capacitor is 2x2 um, and the sense devices are W=1.2 instead of W=1, which moves the crossover into the phase recovery above 30 MHz. At W=1.5 the margin was 66.4 degrees at fast, 0 C, but the gain margin fell to 4.1 dB. The grounded MIMs are unchanged.

| Corner | Nominal | 0 C | 85 C |
|---|---|---|---|
| typical | 67.5 (6.0 dB) | 65.4 (5.8 dB) | 70.1 (6.4 dB) |
| slow | 66.3 (6.6 dB) | 66.3 (6.6 dB) | 71.2 (7.1 dB) |
| fast | 69.5 (5.8 dB) | 64.1 (5.6 dB) | 69.5 (5.8 dB) |

The table gives the lower CMFB phase margin in degrees and the gain margin at the resonance (`signoff sim signoff/nevlin.toml cmfb_loop --corner typical,slow,fast`, and the same with `--at temp=0,85`). At 1.62 V, fast reads 69.4 degrees, and at 1.98 V, slow reads 67.2 degrees. The landed circuit had about 3.5 dB of gain margin at typical. The two followers add 80 uA to the supply current.

Wake-up and power-up were run with `signoff sim signoff/nevlin.toml wake powerup` at typical, slow and fast and at the four crossings. Every final output and common mode lies within 10 mV, and the slowest wake-up is 0.72 us (fast at 1.62 V). Removing the helper gates from the node pairs moved the pole at typical from 63.08 to 64.00 Mrad/s (ac bench), still inside its row, with Q at 1.327. The supply current at typical is 1.262 mA (`idd`), and `mc` at slow with 50 samples gives a yield of 0.96 with an output offset sigma of 5.16 mV, as before.

## Offset with the sensing start-up

The merged circuit (resized transconductor and the CMFB whose start-up helper senses cmc) read an output offset sigma of 5.80 mV and a yield of 0.90 at slow, with five samples beyond 10 mV (`signoff sim signoff/nevlin.toml mc --corner slow -j 2`, 50 seeds). The plan's budget is 4 mV. With the sensitivities above, the predicted variance at slow splits into 10.5 mV2 from the amplifier inputs, 9.4 from the steered loads, 1.9 from the fixed loads, 1.4 from the triode fingers and 0.4 from the mirrors. In strong inversion a load's share of that variance goes as its current over L squared, whatever its width, so at a fixed current and overdrive it falls only as its gate area on cmc grows.

Attempts with the same command, numbered after the earlier ones:

| Attempt | Change | Output offset sigma (mV) | Yield | Other rows |
|---|---|---|---|---|
| 7 | amplifier inputs W=150 L=3 (450 um2), steered loads W=30 L=2 (60 um2) with xmr and xmxc at L=2, follower sink 120 uA with the follower at W=10 | 4.75 | 0.84 | every offset under 8.8 mV, but eight samples lost Gm linearity (42 to 432%); CMFB unstable at typical and at fast, 0 C |
| 8 | amplifier inputs as before (W=150 L=2); steered loads W=30 L=2, xmr W=5.5 L=2, xmxc W=2.75 L=2, follower sink W=48 (120 uA), follower W=20 | 5.25 | 1.00 | three samples between 9.4 and 9.7 mV |
| 9 | attempt 8 with xmr at W=5.64, which centres the output common mode (the circuit as committed) | 5.23 | 1.00 | largest offset 9.64 mV, three samples above 9.3 mV |

The yield row is met again, but the 4 mV budget is not, and three samples sit within 0.7 mV of the 10 mV limit. The predicted sigma of attempts 8 and 9 is 4.34 mV, and the Monte Carlo again read about 1.2 times the prediction. The amplifier inputs now carry 55% of the predicted variance, and the entries below show why they could not grow.

**Larger amplifier inputs raise Q at fast, 0 C.** Every larger input that kept the regulation loop also raised Q at the top of its spread, where the circuit had 1.413 against the 1.428 limit (`ac --corner fast --at temp=0`).

| Inputs | Gate area (um2) | reg_loop peaking, typical (dB) | Other figures |
|---|---|---|---|
| W=200 L=3 | 600 | 2.75 | 4.13 dB with a 3 pF vtun MIM, so the peak near 89 MHz belongs to the regulation loop, not to the vtun pin |
| W=245 L=2.45 | 600 | 0.74 | CMFB margin 58.5 degrees at fast, 0 C |
| W=212 L=2.12 | 450 | 0.19 | Q 1.449 at fast, 0 C; CMFB margin 65.0 degrees at slow |
| W=150 L=3 | 450 | 0.61 | Gm linearity lost in eight Monte Carlo samples (attempt 7) |

The Gm failures of attempt 7 were not isolated. The longer inputs need more gate voltage, and at slow the amplifier tail has only about 75 mV of drain-source margin. Fix: none, the inputs stay at W=150 L=2. Q at fast, 0 C is set by the feedforward capacitors and C2/C1, which are being trimmed for the drawn layout, so the inputs can be enlarged once that trim leaves room for the extra lag.

**A lower steered share cost CMFB margin again.** The fixed loads were set to 3/4 of the triode current (pbias diode W=60) and the steered loads to 1/4 (W=15 L=2, the same gate area). The common-mode transconductance of the CMFB is the steered current times half the gm/Id of the sense pairs, so it was held by halving the replica current against a pbias copy feeding nr. That slowed nr, and with the W=150 L=3 inputs the node x margin at slow fell to 53.8 degrees (59.9 without xcr). With the tails and sense pairs doubled instead, the replica at its old current and the W=212 L=2.12 inputs, the margin at slow was 62.2 degrees, but the `cmfb_loop` operating point failed at fast, 0 C, and Q there read 1.470 with the 450 um2 inputs (1.449 with the inputs alone), because the lighter steered loads also raise the output resistance. Fix: rejected before Monte Carlo.

**Twice the steered gate area needs a stronger follower.** With W=30 L=2 steered loads and the 60 uA follower sink, the node x loop was unstable at typical, slow, fast and fast at 0 C (negative margins in `cmfb_loop`), as in attempt 1. A 120 uA sink with the W=10 follower left the replica and follower resonance above 0 dB at typical and at fast, 0 C. Fix: a 120 uA sink (W=48) and a W=20 follower, so the follower keeps its current density. The cost is about 3 dB of gain margin at the resonance and 142 uA of supply current.

**Results.** The table gives the committed circuit (attempt 9) from `signoff sim signoff/nevlin.toml BENCH --corner CORNER [--at temp=T]` with `ac`, `cmfb_loop` and `tune`. The gain margin is read at the replica and follower resonance.

| Condition | Q | DC gain (dB) | CMFB margin (deg), gain margin | Common mode at vtun 0.07 / 0.16 V (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.360 | -0.098 | 65.0, 2.8 dB | 4.3 / 3.1 |
| tt, 1.8 V, 0 C | 1.366 | -0.176 | 62.9, 2.9 dB | 3.2 / 4.5 |
| tt, 1.8 V, 85 C | 1.332 | -0.129 | 67.7, 3.2 dB | 1.2 / 6.1 |
| ss, 1.62 V, 0 C | 1.299 | -0.170 | 63.7, 4.2 dB | 3.3 / 0.3 |
| ss, 1.62 V, 85 C | 1.244 | -0.292 | 68.8, 4.5 dB | 0.1 / 6.5 |
| ff, 1.98 V, 85 C | 1.404 | -0.077 | 66.8, 2.5 dB | 2.1 / 5.3 |
| ff, 1.98 V, 0 C | 1.417 | -0.054 | 61.4, 2.3 dB | 2.8 / -6.9 |

At typical the pole is 63.42 Mrad/s. The pole at vtun 0.16 V is at least 66.2 Mrad/s (slow, 85 C) and at 0.07 V at most 59.4 Mrad/s (fast, 0 C). Wake-up takes 0.84, 0.78 and 0.89 us and power-up 0.46, 0.50 and 0.42 us at typical, slow and fast, with every final output and common mode within 7 mV. These figures ran on attempt 8, which differs only in xmr: Gm deviation 0.107, 0.309 and 0.781% (`gm_sweep`), THD at 1 MHz -87.0, -75.3 and -87.5 dB (`thd`) at typical, slow and fast, regulation peaking 0.01 dB at typical (`reg_loop`). The committed circuit draws 1.401 mA at typical (`idd`). The fast, 0 C margin stays under the 62 degrees aimed for, and the gain margin at the resonance is about half of what the landed CMFB had. `make layout` draws the larger steered loads in a cell of 156.8 x 122.2 um (150.4 x 122.2 um before), and `signoff run signoff/nevlin_ota.toml --only drc,lvs` passes DRC and LVS. The crossings and the Monte Carlo on the extracted transconductor had not been run at that point; they are in the last section.

**The offset on the final circuit.** `mc` in `make sheet` on commit f447fcd, after the mirror redraw, the removal of the unused port and the C2 trim, reads an output offset sigma of 5.02 mV at slow, with three of the 50 samples over 10 mV (+10.21, +10.98 and +13.22 mV) and a yield of 0.94, at the row's limit. The circuit's DC path did not change, and another draw of the same circuit (`signoff sim signoff/nevlin.toml mc --corner slow -j 2 --seed 2`, in a clone of commit 05b361d, whose circuit is the same) reads 4.42 mV with every sample passing. The two draws together give 4.73 mV over 100 samples. So the move from the 4.22 mV of commit 5fffb9f is within the spread of a 50-sample estimate, and the sigma lies near 4.7 mV against the 4 mV budget. The row stays in `signoff/pending`, and the yield row passes on the locked draw with no sample to spare.

## Filter on the drawn transconductor

Every filter bench now simulates the four transconductors from the extracted layout (capacitance only), while the bias block, the CMFBs and the biquad level stay schematic. The figures below come from `signoff sim signoff/nevlin.toml BENCH --corner CORNER` with nevlin_ota's layout key in place.

**The drawn cascode gates lagged Gm.** The extraction put 79 fF of wiring on gp and 69 fF on gn beside the 80 fF of xcgp and xcgn, so the feed-forward through xcfp moved the cascode gate less, and the Gm phase at 10.03 MHz read -1.37, -1.16 and -1.88 degrees at typical, slow and fast against -0.98, -0.77 and -1.39 on the schematic (`gm_sweep`). Q rose to 1.374, 1.313 and 1.416 (`ac`), which left 0.8% to the upper limit at fast before the 0 C end was run. Fix: xcgp and xcgn are 4.2 um squares (37 fF), which brings the drawn transconductor back to -1.00, -0.78 and -1.46 degrees with regulation peaking of 0.11 dB or less (`reg_loop`). The gate wiring of gp is 10 fF heavier than that of gn, so the two halves lag by slightly different amounts.

**The output common mode moved on the drawn transconductor.** With the CMFB tail copy trimmed on the schematic, the final output common mode read 10.6 and 12.7 mV above vcm at typical and fast (`wake`), against the project rows' 10 mV. The drawn load and triode fingers carry slightly different currents from the schematic's single devices. Fix: the tail copy (xmpb, with its threshold copy xmxp) was trimmed again on the drawn transconductor, first to W=9.0 and, after the steered loads doubled in area, to W=8.6. Every common-mode figure of `wake`, `powerup` and `tune` at the corners and at 0 and 85 C now lies within 5.5 mV of vcm.

**The pole fell with the drawn parasitics.** The extracted transconductor adds about 0.1 pF to node x and 0.17 pF to the output, differentially, and the pole at typical fell to 57.85 Mrad/s. Fix: the C1 halves are 10.0 um squares and the C2 halves 11.6 um squares, which give 63.24 Mrad/s and Q 1.352 at typical and a Q spread of 1.252 (ss, 85 C) to 1.399 (ff, 0 C) over the corners at 0 and 85 C.

## Crossings and retuning on the drawn transconductor

`make crossings` and `make retune` ran on commit 5fffb9f with the four transconductors from the extracted layout. Rows with `at = {temp = [0, 85]}` also ran at both temperature ends of each crossing, which the table gives where they differ. Every row held at every crossing except pole_frequency, which sign-off judges at typical alone and which the tuning loop restores elsewhere (next table).

| Bench | Figure | fast, 1.62 V, 85 C | slow, 1.98 V, 0 C | slow, 85 C | fast, 0 C | ss, res and cap low, 0 C | ff, res and cap high, 85 C | ff, res and cap high, 1.62 V, 85 C |
|---|---|---|---|---|---|---|---|---|
| gm_sweep | Gm (uS) | 70.8 | 101.4 | 64.9 | 109.1 | 101.8 | 70.7 | 70.8 |
| gm_sweep | Gm deviation (%) | 0.76 | 0.32 | 0.52 | 0.65 | 0.31 | 0.77 | 0.76 |
| gm_sweep | Gm phase at 10.03 MHz (deg) | -1.51 | -0.73 | -1.10 | -0.86 | -0.97 | -1.19 | -1.25 |
| ac | pole at vtun 0.10 V (Mrad/s) | 53.5 | 66.1 | 42.5 | 82.8 | 76.4 | 46.3 | 46.3 |
| ac | Q | 1.388 (1.392 at 0 C) | 1.309 (1.282 at 85 C) | 1.252 | 1.399 | 1.363 | 1.323 | 1.314 (1.324 at 0 C) |
| ac | DC gain (dB) | -0.14 | -0.09 (-0.14 at 85 C) | -0.29 | -0.06 | -0.16 | -0.09 | -0.16 |
| wake | wake-up (us) | 0.92 | 0.80 | 0.87 | 0.81 | 0.80 | 0.95 | 0.97 |
| wake | final output, common mode (mV) | -2.5, 2.4 | -1.5, 2.6 | -4.9, 0.7 | -1.1, 2.8 | -2.9, 0.7 | -1.4, 4.4 | -2.5, 2.4 |
| cmfb_loop | lower phase margin (deg) | 66.8 (60.9 at 0 C) | 65.3 (69.0 at 85 C) | 69.1 | 62.2 | 63.9 | 67.3 | 67.0 (61.2 at 0 C) |
| reg_loop | peaking (dB) | 0.04 | 0.00 | 0.00 | 0.19 | 0.27 | 0.00 | 0.00 |

The thinnest margin is the CMFB at fast, 1.62 V and 0 C, 60.9 degrees, where the lower supply slows the cmc follower; the Q spread runs from 1.252 to 1.399 against 1.216 to 1.428.

`make retune` finds the vtun that restores 63.0 Mrad/s within 0.2% by a secant on `ac`, then runs `gm_sweep` and `thd` (1 MHz, 300 mVpp) there (`build/retune/retune.md`):

| Condition | vtun (V) | Pole (Mrad/s) | Gm deviation (%) | THD (dB) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.0996 | 63.01 | 0.11 | -90.7 |
| ss, 1.62 V, 0 C | 0.0950 | 63.03 | 0.28 | -77.9 |
| ff, 1.98 V, 85 C | 0.1192 | 63.01 | 0.68 | -92.8 |
| ss, 1.62 V, 85 C | 0.1510 | 63.02 | 0.41 | -65.7 |
| ff, 1.98 V, 0 C | 0.0756 | 63.01 | 0.37 | -85.5 |
| ff, 1.62 V, 85 C | 0.1189 | 63.00 | 0.66 | -89.0 |
| ss, 1.98 V, 0 C | 0.0953 | 63.03 | 0.29 | -85.6 |
| ss, 1.62 V, 0 C, res and cap low | 0.0822 | 62.99 | 0.22 | -78.7 |
| ff, 1.98 V, 85 C, res and cap high | 0.1385 | 63.02 | 0.58 | -99.6 |

Every retuned vtun lies inside 0.07 to 0.16 V; the nearest ends are 0.151 V at ss, 85 C (9 mV to spare) and 0.0756 V at ff, 0 C (5.6 mV). The worst THD, -65.7 dB at ss, 1.62 V, 85 C, meets the -50 dB limit and the -58 dB stretch; it is the load headroom at 1.62 V recorded under Start-up, distortion and CMFB margin (-65.5 dB at the same corner on the first circuit, review R12 to R16). The THD at that corner was not run at vtun 0.10 V, so how it moves with vtun is not known.

**Monte Carlo on the drawn transconductor.** `signoff sim signoff/nevlin.toml mc --corner slow -j 2` on commit 5fffb9f, with the extracted transconductors, reads an output offset sigma of 4.22 mV (largest offsets -7.2 and +10.6 mV) and a yield of 0.98, one sample failing on its 10.6 mV offset. The schematic of the same circuit read 5.23 mV (attempt 9); the seeds draw new samples once the device list changes, so the difference is not all layout. The 4 mV budget is still missed by 5.5%, and offset_sigma stays in `signoff/pending` with this figure.

## CMFB loop margins

Each CMFB holds two loops. The outer loop runs from the node pair through the sense pairs into nr, through the follower to cmc and through the steered loads back to the node pair. The local loop runs from cmc through the replica load (xmr) into nr and through the follower (xmsf) back to cmc. Two benches were built to read them on the drawn transconductor (commit ce93450), each with a copy of the filter on the driving side of its break, so the gates behind the break are loaded as in the filter.

| Bench | Break | Return ratio |
|---|---|---|
| `cmfb_loop` | between the CMFB output and the steered-load gates (cmc) | outer loop, local loop closed |
| `cmfb_local` | between nr and the follower gate | local and outer paths together |

Both breaks feed the gates through a 1e-9 Hz low-pass plus the injected signal, so the operating point is that of the filter. The `cmfb_local` bench needed each CMFB outside nevlin_biquad_core, with nevlin_cmfb wrapping a core whose summing node and follower gate are separate ports, because sign-off supplies the file of a listed cell only to a deck that instantiates that cell by name, and a core that held the CMFB's own core directly stopped every filter bench with "unknown subckt". That restructured biquad (commit ce93450) also moved the nodes that the harmonic budget probes and that the thd bench's headroom copies read, so it was taken out again with the bench, and the product netlists keep the CMFBs inside the core. Only `cmfb_loop` and its gain-margin rows are in `signoff/nevlin.toml`, and the local loop bench stands in `signoff/pending` as not built. The figures of the local loop below come from commit ce93450.

The gain margin is read where the phase, unwrapped as for the phase margin, crosses -180 degrees below unity gain. A loop that starts on the negative real axis (one unstable pole of its own, the positive common-mode loop of the node x pair) is read against -180 degrees as well, not against its starting phase. Crossings above unity gain are counted as encirclements of -1, and a loop that misses its count reads a negative margin. A stable loop with no crossing below unity gain in the sweep fails, since its margin would lie above the sweep.

The rows ask for at least 60 degrees and 10 dB on both benches at every corner and at 0 and 85 C. The committed circuit meets only the outer phase margin:

| Condition | Outer x, PM / GM | Outer out, PM / GM | Local x, PM / GM | Local out, PM / GM |
|---|---|---|---|---|
| typical | 65.4 / 4.1 | 93.7 / 6.0 | 7.7 / 3.0 | 10.6 / 4.2 |
| typical, 0 C | 63.4 / 4.0 | 93.1 / 5.8 | 7.7 / 3.0 | 10.3 / 4.1 |
| typical, 85 C | 68.0 / 4.5 | 93.9 / 6.6 | 9.5 / 3.4 | 12.7 / 4.6 |
| slow | 64.1 / 5.2 | 93.1 / 7.0 | 11.4 / 4.7 | 14.1 / 5.6 |
| slow, 85 C | 69.1 / 5.3 | 93.9 / 7.4 | 12.1 / 4.9 | 15.2 / 5.7 |
| fast | 67.1 / 3.8 | 94.0 / 5.9 | 7.5 / 2.6 | 10.6 / 3.7 |
| fast, 0 C | 62.2 / 3.3 | 92.7 / 4.8 | 5.9 / 2.1 | 8.0 / 3.1 |

Margins are in degrees and dB. The slow corner already runs at 0 C and the fast corner at 85 C, so the runs at those ends repeat them and are left out. The table comes from `signoff sim signoff/nevlin.toml cmfb_loop cmfb_local --corner typical,slow,fast -j 2` on commit ce93450, which also runs the rows at 0 and 85 C. Moving the CMFBs out of the core changed no figure: on the same commit `signoff sim signoff/nevlin.toml ac idd --corner typical -j 2` reads Q 1.3517, 63.24 Mrad/s and 1.407 mA, `wake` at typical, slow and fast settles in 0.87, 0.81 and 0.90 us with every final output and common mode within 4.5 mV, and `tune` holds the common mode within 5.5 mV of vcm at both vtun ends at the three corners and at 0 and 85 C.

**The follower-gate break cannot keep the outer loop closed.** The outer loop passes through the follower as well, so the return ratio at its gate is the sum of the replica path and the outer path. Up to about 50 MHz the outer path dominates, with the node x capacitance as a second integrator, and the phase stays near -180 degrees up to the crossover near 125 MHz. At typical the follower (A = v(cmc)/v(follow)) lags 31 degrees there and the path from cmc to nr 143 degrees, against about 104 for an integrator and the outer path. The local row therefore judges the follower's gain and phase against the whole CMFB, and at 7.5 degrees any added lag of the follower makes the filter unstable, as the W=10 follower did.

**No cheap knob met the rows.** Each attempt below was a scratch copy of the two decks at typical, with the node x half only, the CMFB core edited in the cell netlist, and an ideal resistor where one is named. The scratch decks are those that `signoff sim signoff/nevlin.toml cmfb_loop cmfb_local --corner typical` wrote on commit ce93450. The sink current is from the operating point (137 uA a follower at typical); the supply current of the rejected attempts was not simulated.

| Attempt | Change | Local x, PM / GM | Outer x, PM / GM | Added sink current |
|---|---|---|---|---|
| 0 | committed circuit | 7.7 / 3.0 | 65.4 / 4.1 | none |
| 1 | follower sink W=96 and follower W=40 (twice the current) | 25.1 / 8.1 | 60.6 / 8.7 | about 270 uA for both CMFBs |
| 2 | follower W=60 | 21.5 / 9.8 | 55.1 / 6.5 | none |
| 3 | no nr capacitor | -0.9 (unstable) | -49.2 | none |
| 4 | nr capacitor 4x4 um | 22.2 / 8.7 | 57.9 / 7.1 | none |
| 5 | attempt 2 with 6x6 um MIM and 5 kOhm in series on nr | 38.0 / 19.0 | 37.8 / 10.1 | none |
| 6 | attempt 2 with 6x6 um and 10 kOhm | 41.0 / 17.7 | 38.7 / 11.0 | none |
| 7 | attempt 2 with 10x10 um and 5 kOhm | 34.0 / 21.6 | 21.5 / 15.0 | none |
| 8 | attempt 2 with 4x4 um and 20 kOhm | 34.6 / 14.5 | 46.7 / 9.1 | none |
| 9 | 10 kOhm in series with the follower gate | 2.4 / 0.8 | 65.4 / 1.8 | none |
| 10 | 25 kOhm in series with the follower gate | -5.4 (unstable) | -93.4 | none |
| 11 | attempt 1 with 6x6 um and 10 kOhm on nr | 48.4 / 15.4 | 43.3 / 13.9 | about 270 uA |
| 12 | attempt 1 with 4x4 um and 10 kOhm on nr | 39.9 / 13.8 | 51.6 / 11.2 | about 270 uA |
| 13 | attempt 1 with 6x6 um and 20 kOhm on nr | 55.7 / 12.9 | 44.8 / 16.0 | about 270 uA |

Attempt 1 was also run in the CMFB itself at the three corners with `signoff sim signoff/nevlin.toml cmfb_loop cmfb_local idd --corner typical,slow,fast -j 2` on a copy of commit cf7523b. The outer phase margin fell to 58.5 degrees at typical, 0 C, 59.2 at slow and 57.2 at fast, 0 C, under the locked 60, the outer gain margin read 8.0 to 9.3 dB, the local margins 22.5 to 28.8 degrees and 6.9 to 9.6 dB, and the supply current rose to 1.682 mA at typical. It was rejected.

A series RC on nr puts a zero in the local loop and lifts both gain margins above 10 dB, but below its zero the added capacitance slows nr, so the closed local loop lags at the outer crossover near 30 MHz and the outer phase margin falls under 60 degrees. A gate resistor adds a pole with the follower's gate charge, which the capacitive nr node cannot damp. More follower current moves the cmc pole (the follower's transconductance into the gates of four steered loads, near 200 MHz at typical from the follower's phase) and helps every margin, but twice the current gives only 8 to 9 dB and costs about 270 uA of the 390 uA left under the supply current row. The local loop needs its cmc pole about three times above its crossover, and the outer loop needs that crossover about three times above its own, so by that rough count a passing circuit needs a cmc pole near 400 MHz, about twice the present one, with the present 60 um2 steered loads. That is a change of the steered-load share or of the follower stage, not a cheap knob. The two outer gain-margin rows stay in `signoff/pending` with these figures.

**Figures on the final circuit.** After the mirror redraw and the C2 trim, `cmfb_loop` in `make sheet` on commit f447fcd (`signoff sim signoff/nevlin.toml cmfb_loop --corner CORNER -j 2`, with the rows' temperature ends) reads the outer node x loop at 65.8 degrees and 3.7 dB at typical, 64.6 degrees and 4.9 dB at slow, and 67.7 degrees and 3.5 dB at fast, with the least gain margin 2.9 dB at fast, 0 C and the least phase margin 62.5 degrees there. The output loop keeps 93.0 to 94.4 degrees and 4.2 to 7.1 dB. Both gain-margin rows stay in `signoff/pending` with these figures.

## Planted circuit faults

Two circuit faults are planted in the bias block, which stays schematic in every filter bench, and `signoff run signoff/nevlin.toml --only faults` checks that each one fails its row. The check first runs every spec row on a clean copy, so it took 58 minutes with `-j 2`, and it passed on both faults. The swapped replica inputs (`tests/faults/swapped_replica_inputs.patch`) fail regulation_peaking. The halved ptail mirror (`tests/faults/halved_ptail_mirror.patch`) fails q_factor, and it is the fault that moves a figure of the behavioural model.

**Halved ptail mirror.** The eight ptail diodes are drawn at W=8 L=2 instead of W=4 L=2, so every W=4 copy on ptail carries about half its current. At typical the regulation amplifier tail of the transconductor falls from 40.0 to 22.2 uA and vcm from 1.016 to 0.897 V. These two figures come from an operating point of the deck that `signoff sim signoff/nevlin.toml gm_sweep --corner typical` writes, with a 0 V source in series with the amplifier tails. The Gm phase at 10.03 MHz goes from -1.00 to -2.11 degrees at typical and from -1.46 to -2.94 at fast, and Gm rises from 90.0 to 93.8 uS at typical (`gm_sweep`). When only the amplifier tail devices of the clean deck are narrowed by the same ratio (W=7.2 to 4.0 per finger), the phase reads -1.50 degrees, so the tails give about half of the extra lag and the other ptail copies the rest.

The table gives Q from `signoff sim signoff/nevlin.toml ac -j 2` on commit dcdedd2, clean and in a copy with `patch -p1 < tests/faults/halved_ptail_mirror.patch`. The ratio is the change in Q over the clean distance to the 1.42765 limit.

| Corner | Clean Q | Faulted Q | Clean distance to limit | Change | Ratio |
|---|---|---|---|---|---|
| typical | 1.3517 | 1.5290 | 0.0760 | 0.1773 | 2.3 |
| slow | 1.2929 | 1.4545 | 0.1348 | 0.1616 | 1.2 |
| fast | 1.3977 | 1.6230 | 0.0300 | 0.2253 | 7.5 |

The model moves with the transistors: the model bench on a copy of commit 97a77cc with the patch applied (`signoff sim signoff/nevlin.toml model --corner typical`) reads Q 1.495 and a pole of 64.11 Mrad/s, against 1.348 and 62.76 Mrad/s on the clean commit, because the sweep deck's transconductor sits on the faulted bias block and its Gm phase at 10.03 MHz sets the model's lag (583 ps against 276 ps).

On the mirror-symmetric transconductor with C2 trimmed (commit f447fcd), the same comparison reads as follows, from `signoff sim signoff/nevlin.toml ac gm_sweep reg_loop tune --corner typical,slow,fast` on the commit and on a copy of it with the patch applied. The ratio is again the change over the clean distance to the limit that the fault moves towards.

| Corner | Row | Clean | Faulted | Ratio |
|---|---|---|---|---|
| typical | q_factor (at most 1.42765) | 1.3449 | 1.5373 | 2.3 |
| slow | q_factor | 1.2799 | 1.4473 | 1.1 |
| fast | q_factor | 1.4073 | 1.6712 | 13.0 |
| typical | gm_deviation (at most 1.5%) | 0.112 | 2.893 | 2.0 |
| slow | gm_deviation | 0.306 | 2.381 | 1.7 |
| fast | gm_deviation | 0.787 | 3.468 | 3.8 |
| typical | pole_frequency (at most 64.89 Mrad/s) | 63.80 | 66.43 | 2.4 |
| slow | regulation_peaking (at most 1 dB) | 0.005 | 0.582 | 0.6 |
| fast | regulation_peaking | 0.010 | 1.110 | 1.1 |
| slow | tuning_down (at most 0.75) | 0.7496 | 0.7712 | 58 |
| fast | tuned_common_mode_high (within 10 mV) | 3.4 | -694.3 | 52 |

The fault still fails q_factor at every corner, and the fault check of `signoff run` catches it, but at slow the change in Q is only 1.1 times the clean margin, because the slow corner's Q sits low in its window (1.280) while the fault raises it. At slow no row moves by twice its margin except tuning_down, whose clean figure is only 0.0004 inside its limit. Twice the margin at slow is therefore not met; it stands in `signoff/pending` as halved_ptail_mirror_margin. The fault is kept as it is, since a larger slip chosen now would only hide this result.

Q leaves the row at all three corners. The same copy also misses pole_frequency (65.88 Mrad/s at typical), gm_deviation (2.4 to 3.5%) and regulation_peaking at fast (1.01 dB), and it still simulates at every corner and at 0 and 85 C.

On the present operating point (vcm on the L=1.60 diodes, commit b81db95) the same comparison, from `signoff sim signoff/nevlin.toml ac --corner typical,slow,fast` on the commit and on a copy with the patch applied, reads:

| Corner | Clean Q | Faulted Q | Ratio |
|---|---|---|---|
| typical | 1.3258 | 1.5050 | 1.76 |
| slow | 1.2695 | 1.4224 | 0.97 |
| fast | 1.3879 | 1.6373 | 6.3 |

At slow the faulted Q now stays inside the row. The fault is still caught, since q_factor fails at typical and fast, and the same copy reads a DC gain of -65.0 dB at fast, 0 C, but no corner but fast moves by twice its margin, so the margin item stays in `signoff/pending`.

Read as the pole pair and with C1 and C2 retrimmed (commit 8dc6ff7, section Q of the pole pair), the same comparison reads as follows. The second-order fit had read part of the fault's extra Gm lag twice, as excess phase folded into Q, so the fault now moves Q by about half as much.

| Corner | Clean Q | Faulted Q | Ratio |
|---|---|---|---|
| typical | 1.3371 | 1.4319 | 1.05 |
| slow | 1.2980 | 1.3815 | 0.64 |
| fast | 1.3692 | 1.5006 | 2.25 |

At fast, 0 C the faulted filter has a DC gain of -65.0 dB and no pole pair that fits of two orders agree on, so that run gives no Q. The fault is still caught at typical and fast, and the margin item stays in `signoff/pending` with these figures.

## Python model

`nevlin/model.py` integrates the two node equations of the biquad in time with scipy (Radau, relative tolerance 1e-10), C1 dv_x/dt = i1(v_in) - i2(v_out) and C2 dv_out/dt = i3(v_x) - i4(v_out), and reads THD with the same harmonic reader as the thd bench. The model bench (`signoff sim signoff/nevlin.toml model`, a command bench that sign-off runs at every corner) builds each part from a block run at the same corner, through the header and cell netlist that sign-off writes for it, and then runs the thd bench's own deck for the transistor figure.

| Part of the model | Block run (deck in `benches/model`) | What it gives |
|---|---|---|
| i(v_in, v_out) of each transconductor | `ota_sweep.sp`: one extracted transconductor with the bias block, DC sweep of +-320 mV at five differential output voltages from -150 to +150 mV (outputs at vcm +-75 mV) | cubic splines over v_in of the polynomial through the five levels, made odd |
| excess phase | the same deck, AC at 10.03 MHz | one lag, 276 ps at typical |
| output admittance that fades with frequency | `node_caps.sp`, AC of the output from 1 to 40 MHz | g0 + sC0 + sCx/(1 + s tau), fitted up to 30 MHz: Cx -42 fF, tau 8.3 ns at typical |
| C1 and C2 | `node_caps.sp`: the MIM and wire capacitors read from the biquad netlist, and the input, output, CMFB and next-stage admittance of each block, at -150, 0 and +150 mV | C(v) = c0 + c2 v^2; c0 1260 and 1722 fF at typical |
| third-order current that the DC sweep does not show | `ota_tone.sp`: the transconductor under the 300 mVpp, 1 MHz tone, outputs held | gain and time constant of gain HP(v_in^3), fitted to its third harmonic |
| common mode | `ota_sweep.sp` (common-mode current at each level, and sweeps at input common mode +-25 mV) and `cm_loop.sp` (AC of each node pair's common mode with its CMFB loop closed) | i_cm(v_in, v_out), dGm per volt of input common mode, common-mode transconductance, CMFB conductance and capacitance of each node |
| mismatch | `mismatch.sp` at seeds 1 to 16 with the kit's mismatch switch on | Gm and input offset spread of one transconductor, drawn into 400 model filters |
| noise | `noise.sp`: .noise of the filter with its load, 1 kHz to 1 GHz | integrated output noise, an estimate from .noise |

**A 9th-order polynomial was not needed.** On the drawn transconductor the subthreshold pair saturates gently within the sweep, and a 9th-order odd polynomial fitted over +-320 mV reproduced the sweep's Gm deviation and its sign to 0.001% at all three corners (0.104, -0.310 and +0.774% at typical, slow and fast, the sign taken at the worst point), and the deviation at 150 mV to 0.0001%. The model uses splines through the sweep points instead, which need no choice of order, and the model bench prints both deviations (gm_dev_sweep_pct and gm_dev_fit_pct) at every corner.

**The static curve alone gave a low Q.** With the output conductance from the sweep and the output capacitance read at 1 MHz, the model's pole pair was 65.7 Mrad/s with Q 1.20 at typical, against 63.24 Mrad/s and 1.352 from `ac`. A two-port of the transconductor (AC of each port with the other held, on a scratch deck) rebuilt the filter to 63.56 Mrad/s and Q 1.341, and replacing one admittance at a time showed that the output admittance set the loss: its conductance turns negative above 6 MHz (-0.64 uS at 10 MHz against +0.42 uS at DC) and its capacitance grows from 111 to 144 fF by 31 MHz, which points at the regulation loop, whose bandwidth lies in this range. Fix: the fading branch in the table above, and the model's pole and Q come from the ac bench's own fit (40 points a decade from 100 kHz, fitted below 30 MHz) of the model's small-signal response.

**Slow pfet bins failed the model check.** A plain ngspice run of the sweep deck at slow stopped on `Pclm = -0.00102 is not positive` in one of the kit's pfet bins. Fix: the model's runs skip ngspice's model check (`set ng_nomodcheck`), as sign-off's own runs do.

**The spreads picked the wrong poles.** The first model bench read a pole spread of 25.7% and a Q spread of 0.41 at fast. The four high-passed cubes share one time constant, and their repeated real poles came out of the eigenvalue solver with an imaginary part of 1e-7, so some draws took them for the filter's pair. In the same run the DC solution of the node equations (scipy fsolve) stopped without converging at typical and slow. Fix: the pole pair must ring (imaginary part above 0.3 of its magnitude), and the DC state comes from Newton steps on the full state equations.

**The output admittance fit failed on the faulted bias block.** With the halved ptail mirror, the one-branch fit of the transconductor's output admittance up to 40 MHz missed by 7.1% against its 5% bound, and the model bench stopped. The slower regulation loop changes the admittance's shape in that band. Fix: the fit runs up to 30 MHz, the band in which the pole pair is fitted, which moved the clean model by at most 0.04 Mrad/s and 0.006 in Q at the three corners (commit 6b9e9e3 against 97a77cc).

**The model's THD misses the transistors by 4 to 5 dB.** The block decks are deterministic, so each attempt changes only the model.

| Attempt | Model | typical | slow | fast | Worst error |
|---|---|---|---|---|---|
| 1 | two-dimensional static curve, lag, fading output branch, C(v), and a lag that changes with input level (small-signal Gm phase at 1 MHz at +-150 mV DC input) | -91.2 (0.3) | -81.0 (3.1) | -83.5 (7.6) | 7.6 dB |
| 2 | attempt 1 with the common-mode model | -93.9 (3.1) | -82.6 (4.7) | -88.1 (3.0) | 4.7 dB |
| 3 | attempt 2 with the level-dependent lag replaced by the high-passed cube fitted to the tone run (the model as committed) | -96.0 (5.2) | -83.2 (5.3) | -87.0 (4.1) | 5.3 dB |
| 4 | attempt 3 with the differential current's dependence on the output common mode (sweeps at output common mode +-25 mV) | -97.1 (6.3) | not run | not run | |

The table gives the model's THD at 1 MHz and 300 mVpp in dB with its error in parentheses, against -90.8, -77.9 and -91.1 dB from the transistors (thd deck). Attempt 1 ran as the model bench on the working tree before commit 6b9e9e3 (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast`), attempt 2 from a scratch script that ran the same blocks again with the common-mode decks added, attempt 3 as the model bench on commit 97a77cc, and attempt 4 from a scratch script over the block runs of `make model` at typical; at ss, 1.62 V, 85 C it moved the THD at 0.1 MHz only from -82.1 to -80.8 dB against -72.8 dB from the transistors, so it was not kept. Attempt 2 had the smallest worst error, but its level-dependent lag made the single transconductor's third harmonic under the tone 3.44e-5 at 80 degrees against 3.93e-5 at 57 degrees from the transistors, so it was replaced by attempt 3, which matches the single transconductor by construction.

Each part of the committed model was checked against a transistor run of its own block at typical on scratch decks: the pole pair (62.76 Mrad/s and Q 1.348 against 63.24 and 1.352), the single transconductor's third harmonic under the tone (exact by the fit), its common-mode current at 2 MHz under the tone (191.7 nA against 190.0 nA from the sweep), its differential response to a 0.5 mV, 2 MHz input common mode under the tone (1.289 nA at 88 degrees against 1.270 nA at 90 degrees from the sweep), and the common-mode impedance of the filter at 2 MHz seen from node x and from the output (1676 and 1116 Ohm against 1676 and 1116 Ohm, with the same phases, from AC runs of the whole filter with a common-mode current injected). What does not agree is the common-mode ripple in the filter: at typical, 1 MHz, 300 mVpp, the transistors carry 0.587 mV at node x and 0.173 mV at the output at 2 MHz (`thd` deck with the node pairs saved), the model 0.412 and 0.211 mV. Through the validated impedances the transistor ripple asks for about 483 nA of common-mode current into node x and 397 nA into the output, while the sweeps give 380 nA into each. The CMFB's own response to the differential swing was measured at 51 nA at 2 MHz, mostly opposite to the transconductors' current (scratch deck of one CMFB on two transconductors' loads under the tone), and the vcm line carries only 10 uV, so neither accounts for it. Raising the node x sources by the missing 27% in the model moved its THD by only 0.9 dB, so the 4 to 5 dB gap is not in that ripple alone. At ss, 1.62 V, 85 C the model misses by about 9 dB even at 0.1 and 0.2 MHz (below), where the filter is quasi-static, so a static effect of the low supply is still missing from the model there. model_thd_agreement stays in `signoff/pending` with the best figure, 4.7 dB from attempt 2, and the committed model's 5.3 dB.

**Model figures** from the model bench on commit 97a77cc (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3`):

| Figure | typical | slow | fast |
|---|---|---|---|
| Pole frequency (Mrad/s), model and `ac` | 62.76, 63.24 | 65.85, 66.31 | 53.04, 53.46 |
| Q, model and `ac` | 1.348, 1.352 | 1.294, 1.293 | 1.397, 1.398 |
| THD at 1 MHz, 300 mVpp (dB), model and transistors | -96.0, -90.8 | -83.2, -77.9 | -87.0, -91.1 |
| Gm spread of one transconductor, 16 seeds (%) | 0.42 | 0.42 | 0.43 |
| Input offset spread of one transconductor, 16 seeds (mV) | 3.79 | 3.79 | 3.94 |
| Pole and Q spread over 400 model filters | 0.28%, 0.0074 | 0.28%, 0.0070 | 0.29%, 0.0079 |
| Output offset sigma over 400 model filters (mV) | 5.15 | 5.12 | 5.35 |
| Output noise, 1 kHz to 1 GHz, estimate from .noise (uV rms) | 835 | 771 | 918 |
| Dynamic range, 300 mVpp against that noise (dB) | 42.1 | 42.8 | 41.3 |

The output noise density is about 106 nV/sqrt(Hz) at 1 MHz and 217 nV/sqrt(Hz) at the pole (typical); it includes the two 500 Ohm resistors of the bench's source. The model's output offset sigma at slow (5.1 mV) is not the same experiment as the 50-seed filter Monte Carlo (4.22 mV): each mismatch sample of the model carries its own bias block, whose mismatch the filter's four transconductors share. The difference was not analysed further.

**THD against amplitude and frequency.** `make model` on commit 97a77cc runs the model bench's blocks and the transistor filter at each point (`corners/model_records.toml`, tones from `benches/model/tone.sp` with 1 us of settling and 8 periods at 0.5 ns from 1 MHz up, 2 periods at 1 ns below), at typical and at ss, 1.62 V, 85 C, and draws `doc/thd_amplitude.png` and `doc/thd_frequency.png`. Every run simulated.

| Condition | Amplitude (mVpp) | Frequency (MHz) | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|---|---|
| typical | 30 | 1 | -133.2 | -127.5 | -5.6 |
| typical | 60 | 1 | -121.2 | -117.2 | -4.0 |
| typical | 150 | 1 | -106.1 | -102.2 | -3.9 |
| typical | 300 | 1 | -96.0 | -90.8 | -5.2 |
| typical | 450 | 1 | -90.1 | -83.2 | -6.9 |
| typical | 600 | 1 | -85.5 | -74.9 | -10.6 |
| typical | 300 | 0.1 | -91.3 | -94.5 | +3.2 |
| typical | 300 | 0.2 | -91.4 | -94.5 | +3.0 |
| typical | 300 | 0.5 | -92.2 | -93.7 | +1.5 |
| typical | 300 | 2 | -88.0 | -81.6 | -6.4 |
| typical | 300 | 5 | -71.1 | -66.9 | -4.2 |
| ss, 1.62 V, 85 C | 30 | 1 | -115.7 | -109.0 | -6.7 |
| ss, 1.62 V, 85 C | 60 | 1 | -103.6 | -97.0 | -6.7 |
| ss, 1.62 V, 85 C | 150 | 1 | -87.8 | -81.0 | -6.8 |
| ss, 1.62 V, 85 C | 300 | 1 | -76.0 | -68.6 | -7.4 |
| ss, 1.62 V, 85 C | 450 | 1 | -69.2 | -60.6 | -8.6 |
| ss, 1.62 V, 85 C | 600 | 1 | -64.4 | -54.1 | -10.4 |
| ss, 1.62 V, 85 C | 300 | 0.1 | -82.1 | -72.8 | -9.4 |
| ss, 1.62 V, 85 C | 300 | 0.2 | -81.8 | -72.6 | -9.3 |
| ss, 1.62 V, 85 C | 300 | 0.5 | -80.1 | -71.5 | -8.6 |
| ss, 1.62 V, 85 C | 300 | 2 | -68.5 | -62.6 | -6.0 |
| ss, 1.62 V, 85 C | 300 | 5 | -67.8 | -64.2 | -3.6 |

The model follows the transistors' slope against amplitude (about 2 dB per dB up to 450 mVpp) but lies 4 to 7 dB low at typical, and the gap widens to 10.6 dB at 600 mVpp. Against frequency the model is 1.5 to 3.2 dB high below 1 MHz and 4.2 to 6.4 dB low above it at typical. At ss, 1.62 V, 85 C it is 3.6 to 10.4 dB low everywhere, the static miss described above.

**The model row on the mended circuit.** After the mirror redraw and the C2 trim (commit f447fcd), three attempts were recorded. The transistor THD at 1 MHz, 300 mVpp is -92.99, -78.02 and -91.49 dB at typical, slow and fast (the model bench's own thd run).

| Attempt | Model | typical | slow | fast | Worst error |
|---|---|---|---|---|---|
| 1 | the model of commit 97a77cc, with the sweep deck finding by Newton steps the steered-load gate voltage at which the cell carries no common-mode current, and the node and tone decks biased there (the model as committed) | -105.57 (12.6) | -78.73 (0.7) | -85.89 (5.6) | 12.6 dB |
| 2 | attempt 1 without the high-passed cube | -93.90 (0.9) | -79.02 (1.0) | -85.84 (5.7) | 5.7 dB |
| 3 | attempt 1 without the differential current's input common-mode sensitivity | -88.19 (4.8) | -77.15 (0.9) | -81.51 (10.0) | 10.0 dB |

Attempt 1 is the model bench on commit f447fcd and attempt 2 the model bench on commit 05b361d (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3` each). Attempt 3 is a scratch script that rebuilt the model from attempt 1's block runs with the sensitivity set to zero; the block decks are deterministic, and the same script without any change gave attempt 1's figures again.

**Attempt 2 was right for the wrong reason, and was taken out again.** The harmonic budget on commit 05b361d (`make budget`, section Harmonic budget) evaluates the model's cells on the transistors' own port voltages. Without the cube the cells' third-harmonic output residuals at typical are 0.034, 0.194, 1.534 and 0.197 nA for gm1 to gm4, against 0.733, 0.651, 1.435 and 0.592 nA from the transistors, so the cells of gm1, gm2 and gm4 are 3 to 20 times too small. The sum of the budget with them still lands at -92.3 dB against -93.0 dB, because the residuals of gm1 and gm2 nearly cancel at the output and gm3 sets the figure. With the cube (the budget bench on commit 0199570), the cells give on the same recorded voltages 0.717, 0.624, 1.348 and 0.593 nA, each within 7% and 7 degrees of the transistors, and the sum -95.2 dB (at slow -78.3 dB against -78.0 dB). So the budget shows that the cube is needed, and attempt 2 met typical only through the cancellation. The committed model keeps it.

What the model does not carry is therefore in its own filter, not in its cells. With cells that match the transistors on the transistors' voltages, the model's own node voltages give 12.6 dB less distortion at typical and 5.6 dB more at fast. At both corners the output contributions of gm1 and gm2 are nearly opposite in phase (about 170 degrees apart at typical, from -84.9 and -85.9 dBc), so the THD is the small difference of two larger terms and a few degrees in the model's phases move it by several dB. The largest known difference is the common-mode ripple at node x, which the model's input common-mode term carries into gm3 (1.57 of gm3's 1.53 nA at typical): the model gives about 0.41 mV where the transistors carry 0.59 mV, and its source is not found (section Harmonic budget). model_thd_agreement stays in `signoff/pending` with the committed model's 12.6, 0.7 and 5.6 dB and the best worst-corner figure, 5.7 dB from attempt 2.

**THD against amplitude and frequency on the final circuit.** `make model` on commit b19d7fd (the committed model, with the cube; circuit as on commit f447fcd, run with `MODEL_RECORD_JOBS=2` in a clone) redrew `doc/thd_amplitude.png` and `doc/thd_frequency.png`. Every run simulated.

| Condition | Amplitude (mVpp) | Frequency (MHz) | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|---|---|
| typical | 30 | 1 | -138.1 | -133.1 | -5.0 |
| typical | 60 | 1 | -126.3 | -121.1 | -5.3 |
| typical | 150 | 1 | -112.2 | -105.3 | -7.0 |
| typical | 300 | 1 | -105.6 | -93.0 | -12.6 |
| typical | 450 | 1 | -101.6 | -84.2 | -17.4 |
| typical | 600 | 1 | -97.7 | -75.0 | -22.7 |
| typical | 300 | 0.1 | -93.4 | -94.5 | +1.0 |
| typical | 300 | 0.2 | -93.7 | -94.5 | +0.8 |
| typical | 300 | 0.5 | -95.4 | -94.6 | -0.9 |
| typical | 300 | 2 | -85.2 | -82.7 | -2.4 |
| typical | 300 | 5 | -70.3 | -68.3 | -2.0 |
| ss, 1.62 V, 85 C | 30 | 1 | -109.2 | -109.4 | +0.3 |
| ss, 1.62 V, 85 C | 60 | 1 | -97.1 | -97.4 | +0.2 |
| ss, 1.62 V, 85 C | 150 | 1 | -81.2 | -81.3 | +0.1 |
| ss, 1.62 V, 85 C | 300 | 1 | -69.3 | -68.8 | -0.5 |
| ss, 1.62 V, 85 C | 450 | 1 | -62.3 | -60.7 | -1.6 |
| ss, 1.62 V, 85 C | 600 | 1 | -57.5 | -54.1 | -3.4 |
| ss, 1.62 V, 85 C | 300 | 0.1 | -73.0 | -72.7 | -0.3 |
| ss, 1.62 V, 85 C | 300 | 0.2 | -72.9 | -72.6 | -0.3 |
| ss, 1.62 V, 85 C | 300 | 0.5 | -71.9 | -71.5 | -0.4 |
| ss, 1.62 V, 85 C | 300 | 2 | -63.5 | -63.1 | -0.5 |
| ss, 1.62 V, 85 C | 300 | 5 | -65.5 | -66.1 | +0.6 |

At ss, 1.62 V, 85 C the model now follows the transistors within 0.6 dB at 300 mVpp from 0.1 to 5 MHz and within 3.4 dB up to 600 mVpp: the static miss of 9 dB recorded above is gone. Since then the model's cell decks are biased at the steered-load gate voltage of their own rest point (attempt 1), and the transconductor was redrawn; which of the two closed the miss was not separated in a recorded run. At typical the model agrees within 1 dB at 0.1 to 0.5 MHz but dips to -105.6 dB at 1 MHz between -95.4 dB at 0.5 MHz and -85.2 dB at 2 MHz, where the transistors rise steadily, and it falls 5 to 23 dB below them as the amplitude grows. The dip is where the model's third-harmonic currents of gm1 and gm2 cancel at the output, which the transistors' do not as closely (section Harmonic budget).

## Load headroom at the low supply

The thd bench prints the headroom of both PMOS loads of the output cells: the source-drain voltage above saturation at the highest instantaneous output of the full-swing run. The saturation voltage comes from copies of the fixed and steered loads beside the filter, with their gates driven by copies of pbias and cmco and their drains at vcm, read at the operating point of the same run (`load_margin_mv`, with `fixed_margin_mv` and `steered_margin_mv`). A test holds the copies to the sizes of the loads in the netlist. At ss, 1.62 V, 85 C the steered load is the tighter one, with a saturation voltage of 0.253 V against 0.185 V for the fixed load, because it carries the same current at half the W/L.

THD at 1 MHz, 300 mVpp against the supply at ss, 85 C (`signoff sim signoff/nevlin.toml thd --corner slow --at temp=85 --at vdd=1.62,1.68,1.74,1.80 -j 2` on commit 1d2845a, drawn transconductor):

| Supply (V) | Output peak (V) | Steered load margin (mV) | Fixed load margin (mV) | THD (dB) |
|---|---|---|---|---|
| 1.62 | 1.167 | 201 | 269 | -68.6 |
| 1.68 | 1.170 | 256 | 325 | -75.0 |
| 1.74 | 1.173 | 313 | 381 | -80.9 |
| 1.80 | 1.176 | 370 | 439 | -86.3 |

THD falls by about 11 dB for each 100 mV of load margin, and -75 dB needs about 55 mV more than the circuit has at 1.62 V. Scratch decks on the schematic transconductor (two periods at 1 ns, so about 3.5 dB better than the drawn figure of the bench) split the supply between groups of devices at ss, 1.62 V, 85 C:

| Change | THD (dB) |
|---|---|
| none | -72.1 |
| every load-side PMOS (the loads, the pbias diode, the CMFB's pbias copies, replica and clamps) on 1.80 V, the rest on 1.62 V | -88.3 |
| the same devices on 1.62 V, the rest on 1.80 V | -71.1 |
| the same devices on 1.70 V, the rest on 1.62 V | -81.4 |
| the fixed-load group alone on 1.80 V | -74.6 |
| the start-up helper's mirror disconnected | -72.1 |

So the low-supply distortion belongs to the loads and not to the amplifiers, followers or tails, whose own margins are larger. Resizing the loads was tried on the same decks:

| Attempt | Change | THD (dB) |
|---|---|---|
| 1 | steered loads W=45 L=2, the CMFB replica and helper copy not scaled | -61.8 |
| 2 | steered loads W=45 L=2 with the replica and helper copy 1.5 times wider | -74.8 |
| 3 | steered loads W=60 L=2 with the replica and helper copy doubled | -52.1 |
| 4 | fixed loads, pbias diode and the CMFB's pbias copies 1.5 times wider | -73.2 |
| 5 | fixed loads, pbias diode and copies W=180 L=6 | -74.2 |
| 6 | steered loads, replica and helper copy at L=3, W/L kept | -60.9 |
| 7 | cmc follower W=40 | -72.4 |
| 8 | attempt 2 with the cmc follower W=40 | -75.1 |

A lower saturation voltage buys only 1 to 3 dB, where the same margin bought by the supply buys about 6 dB, so the output-voltage dependence of the loads at this bias is not set by the saturation voltage alone. Every steered-load change that raised the gate area on cmc made the common-mode loop ring (attempts 3 and 6), and attempt 2 gains 2.7 dB for 50% more steered gate area. None of them reaches -75 dB on the drawn transconductor, and the circuit keeps its loads. A larger margin needs a lower vcm, which the knee rule of the triode pair bounds at the top of the vtun range (0.458 V of overdrive at vtun 0.16 V), so it needs a wider triode pair and a lower vtun range together. That is not done. The project row thd_1mhz_temperature_ends holds every corner at 0 and 85 C to the -50 dB limit.

## Wake-up overshoot

After pd is released with +150 mV held at the input, the differential output rises to 473 mV at 0.79 us before it settles to 148 mV at typical (`peak_mv` of the wake bench, scratch copy of its deck with the inner nodes saved, on commit b80e73e). The mechanism is the order in which the lines wake:

1. ptail and vcm settle by 0.30 us. The triode pairs of gm1 turn on as vcm reaches the input common mode through the bench source.
2. pbias slews from 1.8 V to 0.58 V between 0.3 and 0.6 us. Its line carries the gates of eight fixed loads (about 2200 um2 of gate) and is pulled down only by half a triode current. The CMFB tails mirror pbias, so both cmc lines stay near vdd and the steered loads stay off.
3. gm1 pulls node x to vss while the loads of node x are off. The output pair, whose cells have their inputs low, rises first (0.55 us), and node x follows only at 0.7 to 0.8 us.
4. While node x sits near vss, gm3 is off and the loop is open, so gm1 integrates the held input into C1 (about 13.5 uA into 1.26 pF) and node x winds up to 380 mV. When gm3 wakes, the output follows that windup.

A detector on pbias driving a W=10 L=0.5 pull-down (scratch deck, with a clamp on pd) brought pbias in by 0.30 us and the settling to 0.70 us, but the peak stayed at 469 mV, now at 0.52 us. Node x still fell to 0.1 V between 0.35 and 0.45 us while cmcx came down, and wound up to 850 mV. The pull-down was not kept. The wake bench prints the peak (`peak_mv`, `peak_us` and `peak_ratio`, also for powerup) at every corner. Removing the windup needs node x held at its common mode from the moment the triode pairs conduct, for example by releasing the node pull-downs only after pbias and cmc have settled, which takes a sequenced release in the transconductor and is not done. The hold of section Wake-up hold now does this with shorts across each node pair, and the peak ratio is 1.17 to 1.25.

## Harmonic budget

The harmonic budget finds which block and which mechanism make the distortion of the filter's own THD run, and where the model's cells differ from the transistors (review cases R21, R27 and R28). `make budget` runs the command bench `budget` of `corners/budget.toml` at typical, slow, fast and slow with `--at temp=85` (ss, 1.62 V, 85 C), two conditions at a time, and prints the table that each run leaves in `spec/budget/CONDITION/budget.md` under `build/budget/NAME`. Run `make layout` first, since the transconductors are simulated from their extraction.

At each condition the bench runs the following, one simulation at a time:

| Run | Deck (`benches/budget`) | What it gives |
|---|---|---|
| probed filter under the tone, 300 and 3 mVpp | `filter.sp` | every probe current and pin voltage, 1 us settling and 8 periods at 0.5 ns, as the thd bench |
| small-signal excitations at f, 2f and 3f | `ac.sp` | each block's own admittance and the output per ampere drawn from each node |
| the model's block runs | `benches/model` | the model's transconductor at the same corner |
| one transconductor with cmc stepped by +-20 mV from pbias | `cmc_step.sp` | d i_diff/d cmc and d i_cm/d cmc over the input |

The probed core is generated from the biquad netlist at every run, so it cannot drift from the product. Each signal port of each transconductor (inp, inn, outp, outn, cmc), each CMFB's sense inputs and output, and each input of the next stage gets a 0 V source in series, and nodes xp and xn get a 0 A test current. A pytest removes the probes again and compares the result with the product core line by line.

**Residuals.** For each block and each harmonic h, the residual is the recorded pin current phasor less the block's own admittance at hf times its recorded pin voltage phasors. The admittance (5x5 for a transconductor, 3x3 for a CMFB, 2x2 for the next stage) is solved from one AC run per port, each with 1 V in series with that port and the rest of the filter free, at the filter's operating point. Each residual is then carried to the output through the linearised filter (an AC run with 1 A drawn from the node it sits on) and the contributions are summed as complex numbers. Residuals are split into differential and common-mode parts at each pin pair. Because only the nonlinear part of each current is injected, the feedback of gm2 and gm4 is not counted twice.

**Resolution.** The probed decks run at reltol 1e-8, abstol 1e-15 and vntol 1e-12. Note that each output pin carries only about 0.23 uA of DC, since the load and the pair currents of a cell cancel at its pin, so the probes resolve far below the 0.8 nA that reltol 1e-5 would allow on 78 uA. The floor test confirms it: from 300 to 3 mVpp the differential third-harmonic residuals of the transconductors fall by 73 to 81 dB against the fundamental, close to the 80 dB of a true third-order term, and the second-harmonic residuals by 40 dB. The bench fails when any residual falls by less than 30 dB.

**The budget closes at every condition.** Figures from `make budget` on commit 68c31f3, THD at 1 MHz, 300 mVpp, in dB (H2 and H3 in dBc):

| Condition | Transistors H2, H3, THD | Sum of the budget H2, H3, THD | Model's cell residuals in place of the transistors' (THD) | Model filter (THD, Python model) |
|---|---|---|---|---|
| typical | -110.7, -90.9, -90.8 | -112.4, -90.9, -90.8 | -94.0 | -96.0 |
| slow | -112.6, -77.9, -77.9 | -113.3, -77.9, -77.9 | -82.9 | -83.2 |
| fast (1.98 V, 85 C) | -104.4, -91.3, -91.1 | -106.4, -91.3, -91.2 | -92.9 | -87.0 |
| ss, 1.62 V, 85 C | -104.7, -68.6, -68.6 | -105.0, -68.6, -68.6 | -75.8 | -76.0 |

The sum of the budget lands within 0.1 dB of the transistor THD at every condition, and H3 sets every THD. The third column keeps every residual of the budget but replaces the output residuals of the four transconductors by the model's cell evaluated on the same recorded port voltages. The last column is the model bench's own figure (section Python model; -76.0 dB at ss, 1.62 V, 85 C from `make model`).

Largest contributions to H3 at the output, in dBc, with the phase in degrees against the transistor H3:

| Condition | gm1 output | gm2 output | gm3 output | gm4 output | gm3 input (node x) |
|---|---|---|---|---|---|
| typical | -89.6 (153) | -88.3 (-5) | -90.1 (-28) | -101.8 (83) | -104.8 (-174) |
| slow | -77.3 (-49) | -81.5 (82) | -85.7 (33) | -95.3 (178) | -105.2 (-118) |
| fast | -74.2 (4) | -77.4 (173) | -94.5 (-176) | -88.2 (-100) | -104.4 (97) |
| ss, 1.62 V, 85 C | -83.9 (-30) | -73.3 (-9) | -83.6 (19) | -83.1 (56) | -103.5 (-102) |

Third-harmonic differential residual at the output pins of each transconductor, transistors against the model's cell on the same port voltages, in nA and degrees:

| Condition | gm1 | gm2 | gm3 | gm4 |
|---|---|---|---|---|
| typical | 0.424 (-25) / 0.449 (-26) | 0.493 (-2) / 0.431 (-3) | 1.626 (67) / 1.501 (64) | 0.424 (-2) / 0.408 (-3) |
| slow | 2.005 (77) / 1.677 (72) | 1.235 (28) / 1.268 (45) | 3.163 (72) / 2.775 (71) | 1.047 (38) / 1.213 (51) |
| fast | 1.920 (-82) / 1.894 (-81) | 1.334 (-92) / 1.376 (-94) | 0.641 (10) / 0.698 (-1) | 1.336 (-94) / 1.375 (-94) |
| ss, 1.62 V, 85 C | 0.563 (83) / 0.335 (-33) | 1.897 (-77) / 1.105 (-82) | 1.548 (45) / 1.018 (24) | 1.628 (-98) / 0.972 (-97) |

**What the budget shows.** H3 is made by the differential output residuals of the transconductors at every condition. The common-mode residuals put nothing at the output directly (below -192 dBc at 3f). The CMFBs reach at most -120 dBc and the input of the next stage -113 dBc. The nonlinear input current of gm3 on node x is the largest input term, near -104 dBc. Which cell dominates changes with the corner: gm1 and gm2 at typical, gm1 at slow, gm1 against gm2 at fast, and gm2 at ss, 1.62 V, 85 C. At typical and fast the contributions of gm1 and gm2 are nearly opposite in phase (158 and 169 degrees apart), so the THD is the small difference of two larger terms, and an error of a few percent in one cell moves it by several dB.

**Where the model differs.** On the same port voltages the model's cells reproduce the transistors' 2f common-mode currents within 2% at typical, slow and fast (188.4 against 188.7 nA for gm1 at typical) and the 3f differential residuals within 1 to 17%. Substituted into the budget, these errors alone give -94.0 dB against -90.8 dB at typical and -82.9 against -77.9 dB at slow, so about 3 of the model's 5.2 dB at typical and nearly all of its 5.3 dB at slow are in the cell equation, not in the filter around it. At ss, 1.62 V, 85 C the model's cells are 34 to 42% low on gm2, gm3 and gm4 and 40% low on gm1 with a phase 116 degrees off, and their 2f common-mode currents are 5 to 9% high. gm1 sees no common-mode ripple at its inputs, so its error belongs to the cell's own dependence on the output swing and operating point at the low supply (review R22), not to the common-mode loop. At fast the cells agree within 9%, and the model's larger error (-87.0 dB against -91.1 dB) comes from the voltages of the model's own filter, where the residuals of gm1 and gm2 cancel less.

The model's input common-mode term is a large share of each residual: 0.43 of gm2's 0.49 nA and 1.55 of gm3's 1.63 nA at typical (with its own phase). The 2f common-mode ripple at node x therefore matters through that term. The probed blocks and the linearised filter give 0.411 mV of ripple at node x at typical against 0.587 mV recorded, the same figure as the model (0.412 mV), while at slow they give 0.377 against 0.386 mV. The shared bias lines, which the probes do not cover, are not the cause: with 1 uF from nbias, pbias, ptail and vcm to vss in a scratch copy of the probed filter deck at typical (reltol 1e-6, node voltages saved, working tree of branch budget), the ripple at node x moved only from 0.5873 to 0.5860 mV and the THD from -90.81 to -91.17 dB, while the bias lines themselves carried at most 10 uV at 2f (vcm). The rest of the common-mode ripple at typical is not yet explained. Because the differential budget closes, it acts only through the cells' input common-mode terms, and the model cannot reproduce it until its source is found.

**The cmc term adds nothing to the differential current.** The block run with cmc stepped gives d i_diff/d cmc below 0.03 nS over +-320 mV of input at every condition, and d i_cm/d cmc of -382, -427, -310 and -323 uS at typical, slow, fast and ss, 1.62 V, 85 C. Its nonlinear part, evaluated on the recorded cmc ripple, is below 1e-9 nA at 2f and 3f, so a cmc term in the cell leaves the third column unchanged at every condition. The common-mode current that the CMFB steers through cmc is linear and belongs to the common-mode loop, which the model lumps into the CMFB conductance of each node (review R28).

**The floor test fails on residuals at the simulator's floor.** At slow the cmc-pin third-harmonic residuals of gm3 and gm4 fall by 26.3 and 29.9 dB, and at fast the cmc-pin residuals of all four cells fall by 16.5 to 18.7 dB and the common-mode 3f residual of gm2 by 27.1 dB. These currents are 10 to 20 fA (gate current of the steered loads) and sit 200 dB or more below the fundamental at the output, so they are not resolved at abstol 1e-15. A tighter abstol (1e-16, with vntol 1e-11 and chgtol 1e-18) stopped the transient at 5 ps with a time step too small on ibias. `make budget` therefore exits non-zero at slow and fast while every budgeted contribution above -200 dBc passes, and typical (32.2 dB) and ss, 1.62 V, 85 C (37.0 dB) pass.

**After the mirror redraw and the C2 trim.** `make budget` on commit 05b361d, whose circuit is that of commit f447fcd and whose model's cell had the high-passed cube taken out, gives the fourth column of the first table, the cells without the cube. The same bench on commit 0199570, with the cube back (`signoff sim corners/budget.toml budget --corner CORNER`, the commands of `make budget`, four at a time), gives the fifth; its transistor runs, sums and residuals repeat those of commit 05b361d to the digits shown. THD at 1 MHz, 300 mVpp, in dB:

| Condition | Transistors H2, H3, THD | Sum of the budget H2, H3, THD | Model's cells without the cube (THD) | Model's cells with the cube (THD) | Model filter (THD, model bench on f447fcd; `make model` at ss, 1.62 V, 85 C) |
|---|---|---|---|---|---|
| typical | -134.0, -93.0, -93.0 | -134.3, -93.0, -93.0 | -92.3 | -95.2 | -105.6 |
| slow | -134.9, -78.0, -78.0 | -134.8, -78.0, -78.0 | -78.8 | -78.3 | -78.7 |
| fast (1.98 V, 85 C) | -131.4, -91.6, -91.5 | -132.1, -91.6, -91.6 | -90.7 | -92.8 | -85.9 |
| ss, 1.62 V, 85 C | -130.0, -68.8, -68.8 | -130.1, -68.8, -68.8 | -69.3 | -69.0 | -69.3 |

The budget still closes within 0.1 dB on THD at every condition. Against the tables of commit 68c31f3 above, H2 at 1 MHz fell from -104 to -113 dBc to -130 to -135 dBc, which the mirror redraw explains, and H3 at typical moved from -90.9 to -93.0 dBc.

Largest contributions to H3 at the output, in dBc, with the phase in degrees against the transistor H3:

| Condition | gm1 output | gm2 output | gm3 output | gm4 output | gm3 input (node x) |
|---|---|---|---|---|---|
| typical | -84.9 (141) | -85.9 (-29) | -91.1 (-31) | -98.8 (56) | -104.8 (-167) |
| slow | -78.4 (-53) | -82.0 (70) | -86.3 (31) | -96.2 (164) | -105.2 (-115) |
| fast | -72.8 (-14) | -75.5 (154) | -93.3 (142) | -86.1 (-119) | -104.5 (78) |
| ss, 1.62 V, 85 C | -91.6 (-30) | -72.3 (-13) | -85.0 (13) | -81.6 (55) | -103.7 (-100) |

Third-harmonic differential residual at the output pins, transistors against the model's cell with the cube and without it, on the same port voltages, in nA and degrees:

| Condition | gm1 | gm2 | gm3 | gm4 |
|---|---|---|---|---|
| typical | 0.733 (-44) / 0.717 (-43) / 0.034 (-170) | 0.651 (-34) / 0.624 (-41) / 0.194 (73) | 1.435 (56) / 1.348 (52) / 1.534 (82) | 0.592 (-38) / 0.593 (-43) / 0.197 (83) |
| slow | 1.757 (70) / 1.775 (69) / 2.226 (92) | 1.169 (13) / 0.999 (15) / 1.046 (65) | 2.941 (68) / 2.890 (67) / 3.221 (83) | 0.940 (21) / 0.809 (24) / 1.048 (78) |
| fast | 2.263 (-81) / 2.217 (-81) / 1.763 (-92) | 1.665 (-93) / 1.719 (-95) / 1.257 (-109) | 0.725 (-14) / 0.832 (-22) / 0.322 (19) | 1.668 (-95) / 1.718 (-95) / 1.258 (-110) |
| ss, 1.62 V, 85 C | 0.234 (80) / 0.281 (48) / 0.632 (101) | 2.141 (-83) / 2.083 (-89) / 1.615 (-93) | 1.311 (37) / 1.321 (30) / 1.332 (54) | 1.924 (-101) / 1.889 (-107) / 1.492 (-116) |

With the cube the cells follow the transistors within 15% and 8 degrees at typical, slow and fast, and within 3% and 7 degrees on gm2, gm3 and gm4 at ss, 1.62 V, 85 C, where the small residual of gm1 is 20% high and 32 degrees off; the budget with them lands 2.2, 0.3, 1.3 and 0.2 dB from the transistor THD. The model's own filter misses by 12.6, 0.7 and 5.6 dB, so what the model does not carry sits in its node voltages and the near cancellation of gm1 against gm2 (section Python model), not in its cells. At ss, 1.62 V, 85 C gm2 sets the THD; there the cells without the cube are 22 to 25% low on gm2 and gm4 and 2.7 times high on gm1, and the model's own filter (`make model`) is 0.5 dB from the transistors.

The floor test fails at all four conditions now, on 11 to 18 residuals each, every one of them at -197 dBc or below at the output (common-mode residuals of a few fA at 3f, cmc-pin residuals, and the 2f differential input residual of the node x CMFB, 1.3 fA). Every residual above -197 dBc falls by at least 35.1, 37.0, 39.0 and 33.4 dB at typical, slow, fast and ss, 1.62 V, 85 C; the CMFB residual at -197.9 and -197.2 dBc falls by only 26.9 and 20.5 dB at fast and ss, 1.62 V, 85 C. `make budget` exits non-zero at all four conditions for this reason, as the bench is written to.

## Wake-up hold

The hold makes wake-up a plain step of the biquad. It is the subcircuit `nevlin_hold` in `spice/nevlin_biquad.spice`. A transmission gate across each node pair (xp to xn, outp to outn) is closed from power-down until a detector sees both common modes up, and it opens about 0.12 us later. The gates short only the differential voltage, so both CMFBs stay closed and bring each pair to vcm while it is held. gm1 therefore has no open C1 to integrate into while gm3 is still off, which was the cause of the 3.2x output peak (section Wake-up overshoot). In power-down the detector load is off (ptail at vdd), its reset device holds it, and the current source of the delay is off (nbias at vss), so the hold adds nothing to the power-down current.

| Part | Devices | Function |
|---|---|---|
| shorts | nfet W=2 L=0.15 and pfet W=6 L=0.15 across each pair | the nfet conducts while a pair sits low, the pfet at vcm and above |
| detector | two parallel pairs of nfet W=0.42 L=1 in series, node x on top, pfet W=1 L=4 load on ptail (0.6 uA) | trips when both common modes have passed its trip point; a differential swing cannot trip it |
| delay | starved inverter, 1.2 uA from nbias into a 0.14 pF MOS capacitor | opens the shorts about 0.12 us after the trip and closes them at once |

Figures in this section come from `signoff sim signoff/nevlin.toml BENCH --corner CORNER` on commit fbe9432, with the bench named in each table. Slow and fast at the other temperature end, and the crossings, were run with `--at`.

### Normal operation

Once released, each short has its gates at the far rails, and the detector sits in triode with 0.6 uA through it. The bench `hold_switch` holds both pairs 150 mV apart around vcm and reads what the hold draws and adds there. It sets gmin to 1e-18 S, because the default gmin alone passes 0.15 pA at 150 mV.

| Condition (`hold_switch`) | Trip point (V) | Trip point below vcm (mV) | Leakage across the open shorts (fA) | Leakage from xp (pA) | Capacitance added to xp (fF) |
|---|---|---|---|---|---|
| typical | 0.689 | 327 | below 0.01 | 0.002 | 7.65 |
| slow | 0.731 | 325 | below 0.01 | below 0.001 | 8.09 |
| fast | 0.634 | 345 | 0.18 | 0.83 | 7.23 |
| ss, 1.62 V, 85 C | 0.697 | 395 | 0.07 | 0.83 | 8.19 |
| ff, 1.98 V, 0 C | 0.670 | 293 | 0.23 | below 0.001 | 7.21 |

Note that the shorts close again at once if either common mode falls below the trip point, 293 mV or more under vcm, and open 0.12 us after it recovers, so a common-mode disturbance of that size interrupts the signal. The leakage from xp is junction current to the wells and substrate, and it is the same on xn. Even unmatched, 0.83 pA against a Gm of 90 uS is 9 nV of offset. The added capacitance is about 1% of the grounded MIM on node x. It moves the pole from 63.80 to 63.64 Mrad/s and Q from 1.345 to 1.344 at typical (`ac` on the working tree of fbe9432 with and without the hold instance), so C1 and C2 were not trimmed again. THD at 1 MHz, 300 mVpp did not move:

| Condition (`thd`) | THD with the hold (dB) | Before (dB) |
|---|---|---|
| typical | -92.96 | -93.0 |
| typical, 0 C | -89.53 | -89.6 |
| typical, 85 C | -98.68 | -98.8 |
| ss, 1.62 V, 85 C | -68.74 | -68.8 |

The load margin printed by the thd bench at ss, 1.62 V, 85 C is 200.7 mV, against 201 mV before. The figures before are those of the README (`make sheet` on commit f447fcd).

### Wake-up and power-up

The wake bench prints the peak ratio, the largest magnitude of the differential output after release over its final value, and the dip, the lowest differential output after release on the side of its final value. A clean step at Q 1.32 overshoots by 28% and at the 1.407 of fast by 30%, so the row `wake_peak_ratio` (at most 1.4) leaves about 0.1 of the final value above a clean step at every corner. Such a step starts from rest and its undershoot stays at 0.92 of its final value, so it never goes below zero. The row `wake_dip` (at least -15 mV) allows 10% of the held 150 mV below zero for what the release leaves behind. A windup that swings the output through zero fails it by far. Each row has a twin at 0 and 85 C.

| Condition (`wake`, `powerup`) | Wake-up (us) | Peak (mV) | Peak ratio | Dip (mV) | Power-up settling (us) | Power-up peak ratio | Power-up dip (mV) |
|---|---|---|---|---|---|---|---|
| typical | 0.80 | 182.0 | 1.227 | -0.14 | 0.41 | 1.227 | -0.07 |
| typical, 0 C | 0.76 | 178.4 | 1.202 | -0.12 | | | |
| typical, 85 C | 0.88 | 182.9 | 1.238 | -0.20 | | | |
| slow | 0.76 | 176.1 | 1.197 | -0.17 | 0.47 | 1.197 | -1.03 |
| slow, 85 C | 0.89 | 176.4 | 1.216 | -0.34 | | | |
| fast | 0.87 | 186.9 | 1.258 | -0.33 | 0.38 | 1.258 | -0.03 |
| fast, 0 C | 0.77 | 187.6 | 1.259 | -0.15 | 0.33 | 1.260 | -0.04 |

Before the hold the peak was 476, 467 and 478 mV at typical, slow and fast (section Wake-up overshoot). The final output and common-mode rows are unchanged to the digit: -1.7 and +3.0 mV at typical, -2.9 and +0.7 mV at slow, -1.4 and +4.7 mV at fast. At the five crossings that the corners and their temperature ends do not reach (fast at 1.62 V, slow at 1.98 V, the passives against the transistors as in `make crossings`), wake-up takes 0.74 to 0.91 us with peak ratios of 1.20 to 1.25 and no dip deeper than -0.28 mV, and power-up settles in 0.35 to 0.53 us with peak ratios of 1.21 to 1.25.

The power-down current is 3.5, 4.5 and 3.9 nA at typical, slow and fast, and 4.3 nA at fast, 0 C, against 3.7 nA before (`idd`). The active current is 1.404, 1.473 and 1.303 mA (1.410 mA at fast, 0 C), of which the detector takes 0.6 uA.

### Release timing

The release follows the node x CMFB. Times are from pd release (0.2 us in the wake bench), read from the pbias, ready and hold columns that the bench saves.

| Condition (`wake`) | pbias within 20 mV (us) | Detector trips (us) | Shorts open (us) | Node x held at (mV) | Output held at (mV) | Settled to 1% (us) |
|---|---|---|---|---|---|---|
| typical | 0.40 | 0.52 | 0.64 | 47 | 12 | 0.80 |
| slow | 0.39 | 0.50 | 0.62 | 70 | 26 | 0.76 |
| fast | 0.42 | 0.55 | 0.67 | 11 | 1 | 0.87 |
| typical, 0 C | 0.39 | 0.51 | 0.62 | 73 | 28 | 0.76 |
| typical, 85 C | 0.42 | 0.54 | 0.65 | 22 | 3 | 0.88 |

The detector trips 0.11 to 0.13 us after pbias has settled, when the node x CMFB lifts that pair past the trip point, and the wake-up ends 0.13 to 0.23 us after the shorts open. A CMFB that lifts node x later delays the release by the same time, and the wake-up limit of 2 us leaves about 1.1 us for it. The detector senses the common modes instead of pbias for that reason. Node x settles within 10 mV of its final common mode 0.17 to 0.19 us after pbias, and a release timed from pbias would rely on the CMFB being that fast without seeing it.

### Failures and fixes

**A release that waits for the common modes while the pairs are held low never fires.** With both pairs pulled to vss each CMFB sits at its helper's limit, so cmc cannot reach its operating value until the pairs are free. Fix: the shorts hold only the differential voltage. The pull-downs of the transconductors still release with pd, and the CMFBs bring each held pair to vcm before the detector lets go.

**At vcm the short is weak at the low supply and cold.** At slow the nfet has 0.57 V of gate drive with its source at 1.05 V, which is below its threshold, and only the pfet conducts, with about 1.05 V of gate drive against a threshold near 1 V. The short is then about 5 kOhm, and node x reaches 70 mV of the 150 mV it settles to before the release. The nfet at W=4 and at W=8 left node x at the same 68 mV in the wake bench at slow (scratch changes to the working tree before commit 27ad9fd and on it), which showed that the pfet alone sets it. This is no windup. Once both common modes are at vcm every transconductor is on, so the state is bounded by the short and the closed loop. A wider pfet would bring the held state nearer zero and the peak ratio nearer the clean step's 1.28 at the cost of more junction capacitance on the signal nodes, so the pfet stays at W=6.

**During a supply ramp the hold starts open.** With pd low, hold sits low until the supply reaches about 1.1 V, because the inverter chain starts from the initial state of the transient. It closes at 0.6 us (`powerup` at typical), when vcm has only just started to rise and no differential state has built up, and the sequence then runs as after a pd release. The shorts open at 1.24 us, with the ramp ending at 1 us.

## Operating point

The operating point of the filter is set by vcm, the vtun range, the triode fingers and the inputs of the regulation amplifiers. vcm comes from the four minimum-width diodes of the bias block at 5 uA each, and the triode pair, its replica and the output common mode all sit on it. The vtun range stays at 0.07 to 0.16 V with 0.10 V nominal, the triode device stays at four W=3.68 L=2 fingers a side and the amplifier inputs stay at W=150 L=2. Only the diode length and C1 and C2 changed.

| Item | Value | Reason |
|---|---|---|
| vcm diodes | four W=0.42 L=1.40 (was L=1.88) | 110 mV more load margin at ss, 1.62 V, 85 C |
| C1 halves (xc1a, xc1b) | 11.0 um square, about 0.25 pF each (was 10.0 um) | pole back to 63.4 Mrad/s at typical |
| C2 halves (xc2a, xc2b) | 11.6 um square, about 0.28 pF each (was 11.1 um) | Q centred in its window over the corners at 0 and 85 C |
| feed-forward capacitors (xcfp, xcfn) | unchanged, 2.6 um square | the Q spread narrowed, so no retrim was needed |

The tune bench prints the knee at both ends of the range from a copy of one triode finger beside the filter, with its gate 150 mV below the filter's own vcm and its drain at vtun. `knee_low_mv` and `knee_high_mv` are its saturation voltage less vtun, the margin that the `triode_pair` bench prints. `overdrive_high_v` is vcm less the copy's threshold at vtun 0.16 V, and `knee_rule_high_mv` is the rule of the architecture, (overdrive - 150 mV) - (1.3 vtun + 0.1 V), at 0.16 V. A test holds the copy to the transconductor's finger.

**The loads lacked margin at ss, 1.62 V, 85 C because vcm rises with temperature.** The diodes carry a fixed current, so their overdrive grows as mobility falls. With L=1.88 the triode overdrive read 0.46 V at slow (ss, 1.62 V, 0 C) but 0.59 V at ss, 85 C, where vcm sat at 1.092 V, and the steered loads kept 201 mV above saturation at the peak of the 300 mVpp swing (THD -68.8 dB). The same 0.59 V gives the knee rule 130 mV to spare at vtun 0.16 V there, so the hot corner had room for a lower vcm. Fix: shorter diodes (L=1.40), which lower vcm by 53 to 90 mV over the corners and temperature ends.

vcm and the knee at vtun 0.16 V, from `signoff sim signoff/nevlin.toml tune --corner typical,slow,fast` (every corner also at 0 and 85 C), on commit 3f36093 with the knee copy added (L=1.88) and on commit f76e6bc (L=1.40):

| Condition | vcm (V), L=1.88 / 1.40 | Overdrive at 0.16 V (V) | Knee margin at 0.16 V (mV) | Knee rule at 0.16 V (mV) |
|---|---|---|---|---|
| typical | 1.016 / 0.951 | 0.465 / 0.400 | 104 / 55 | +7 / -58 |
| tt, 0 C | 1.009 / 0.949 | 0.429 / 0.369 | 75 / 30 | -29 / -89 |
| tt, 85 C | 1.032 / 0.955 | 0.543 / 0.467 | 163 / 104 | +85 / +9 |
| slow (ss, 1.62 V, 0 C) | 1.056 / 0.988 | 0.460 / 0.392 | 98 / 47 | +2 / -66 |
| ss, 1.62 V, 85 C | 1.092 / 1.003 | 0.588 / 0.498 | 195 / 128 | +130 / +40 |
| fast (ff, 1.98 V, 85 C) | 0.979 / 0.911 | 0.506 / 0.438 | 135 / 82 | +48 / -20 |
| ff, 1.98 V, 0 C | 0.963 / 0.910 | 0.399 / 0.346 | 53 / 13 | -59 / -112 |

THD at ss, 1.62 V, 85 C, 1 MHz, 300 mVpp and the loads' margin, from `signoff sim signoff/nevlin.toml thd --corner slow --at temp=85`:

| Circuit | Output peak (V) | Steered load margin (mV) | Fixed load margin (mV) | THD (dB) |
|---|---|---|---|---|
| L=1.88 (commit 1d2845a, section Load headroom at the low supply) | 1.167 | 201 | 269 | -68.6 |
| L=1.40, C1 and C2 as before (working tree on commit 3f36093) | 1.078 | 311 | 372 | -82.7 |
| L=1.40, C1 and C2 retrimmed (commit f76e6bc) | 1.078 | 311 | 372 | -81.7 |

The margin grew by 110 mV against the 55 mV that the supply sweep asked for (section Load headroom at the low supply), and THD improved by about 12 dB for each 100 mV, close to the 11 dB of the supply sweep.

**The knee rule is met at the vtun in use, not at 0.16 V at the cold corners.** At 0.16 V the rule now misses at typical, slow, fast and both 0 C ends (table above). It already missed at tt, 0 C and ff, 0 C with L=1.88. No corner uses 0.16 V, because the tuning loop sets vtun for 63.0 Mrad/s, and the overdrive is highest exactly where the highest vtun is needed (ss, 85 C). The vtun that restores 63.0 Mrad/s, taken by linear interpolation between the poles that the tune bench fits at 0.07 and 0.16 V (commit f76e6bc), and the rule at that vtun, with the threshold at 0.16 V:

| Condition | Pole at 0.07 / 0.16 V (Mrad/s) | vtun for 63.0 Mrad/s (V) | Knee rule there (mV) |
|---|---|---|---|
| typical | 44.9 / 101.6 | 0.099 | +22 |
| tt, 0 C | 52.2 / 118.6 | 0.085 | +9 |
| tt, 85 C | 35.4 / 76.1 | 0.131 | +46 |
| slow | 46.8 / 106.5 | 0.094 | +19 |
| ss, 1.62 V, 85 C | 31.7 / 67.9 | 0.148 | +56 |
| fast | 39.5 / 85.1 | 0.116 | +37 |
| ff, 1.98 V, 0 C | 58.3 / 132.2 | 0.076 | -2 |

At ff, 0 C the rule misses by about 2 mV at the retuned vtun (it had 52 mV with L=1.88), and the miss shows. `python3 scripts/retune.py --jobs 1 fast_0c` (the `make retune` script, one condition) finds 63.0 Mrad/s at vtun 0.0760 V and reads there a Gm deviation of 1.68% and THD of -83.2 dB, against 0.37% and -85.5 dB at 0.0756 V on commit 5fffb9f (section Crossings and retuning on the drawn transconductor). The Gm deviation row is judged at vtun 0.10 V, where fast reads 0.23%, but the retuned figure is over the 1.5% of the specification. Note also that the 25% tuning reach above the retuned vtun is not covered by the rule at the cold corners.

**The offset falls with vcm when the vtun range is kept.** The offset gain of a regulation amplifier is (Vov - vtun)/vtun. Lowering vcm with a wider triode pair and a lower vtun range would raise it (3.6 to about 4.4 for 55 mV), but lowering vcm alone lowers it, from 3.6 to 2.9 at slow with vtun 0.10 V (overdrive from the tune bench). That cuts the amplifiers' predicted share of the output offset variance at slow from 10.5 to about 6.9 mV^2. The loads carry about 15% less current at the lower overdrive, which lowers their offset gain too. For this reason the triode width, the vtun range and the amplifier inputs were left as they were.

The Monte Carlo run at slow on commit f76e6bc (`signoff sim signoff/nevlin.toml mc --corner slow -j 1`, the 50 fixed seeds of the row) gives an output offset sigma of 4.29 mV and 49 of 50 samples in the specification, against 5.02 mV and 47 of 50 on commit f447fcd with the same seeds. The one failing sample has 11.7 mV of offset, and the Gm deviation spans 0.56 to 0.94%. The 4 mV budget is still missed by 0.29 mV. The fast corner was not run.

**The CMFB loop lost phase margin at the lower vcm.** The lower loop of `cmfb_loop` reads 61.6, 59.9 and 64.1 degrees at typical, slow and fast, 59.0 degrees at tt, 0 C and 57.6 degrees at ff, 0 C, against 65.8 and 64.6 degrees at typical and slow and 62.5 degrees at ff, 0 C, the worst end, before (README, commit f447fcd). The gain margin rose to 5.1, 6.2 and 4.9 dB from 3.7, 4.9 and 3.5 dB. So cmfb_phase_margin misses at slow by 0.1 degree and its row at the temperature ends misses at tt, 0 C and ff, 0 C, by up to 2.4 degrees. The loads and the CMFB are not part of this change, and the common-mode control must be sized on this operating point. Fix: none here.

Figures of the filter on commit f76e6bc at the three corners. Gm comes from `gm_sweep` on the working tree just before that commit, with the same bias block and transconductor.

| Bench | Figure | typical | slow | fast |
|---|---|---|---|---|
| gm_sweep | Gm at zero input (uS) | 92.2 | 104.1 | 72.9 |
| gm_sweep | Gm deviation (%) | 0.43 | 0.73 | 0.23 |
| gm_sweep | Gm phase at 10.03 MHz (deg) | -1.27 | -1.01 | -1.92 |
| ac | pole (Mrad/s) | 63.39 | 66.37 | 53.86 |
| ac | Q | 1.319 | 1.266 | 1.383 |
| ac | Q at 0 C / 85 C | 1.312 / 1.326 | 1.266 / 1.263 | 1.346 / 1.383 |
| ac | DC gain (dB) | -0.054 | -0.094 | -0.036 |
| thd | THD at 1 MHz, 300 mVpp (dB) | not run | -85.9 | -99.5 |
| thd | load margin (mV) | not run | 344 | 773 |
| thd | THD at 0 C / 85 C (dB) | not run | -85.9 / -81.7 | -85.2 / -99.5 |
| tune | pole at 0.07 / 0.16 V (Mrad/s) | 44.9 / 101.6 | 46.8 / 106.5 | 39.5 / 85.1 |
| tune | tuning down / up | 0.712 / 1.613 | 0.743 / 1.691 | 0.626 / 1.351 |
| tune | output common mode less vcm at 0.07 / 0.16 V (mV) | +3.0 / -0.1 | +1.2 / -1.1 | +0.6 / +1.7 |
| wake | wake-up (us) | 0.92 | 0.89 | 0.97 |
| wake | final output, common mode error (mV) | -1.3, +2.0 | -1.9, +0.2 | -1.1, +3.5 |
| wake | output peak (mV) | 410 | 403 | 419 |
| cmfb_loop | lower phase margin (deg), gain margin (dB) | 61.6, 5.1 | 59.9, 6.2 | 64.1, 4.9 |
| cmfb_loop | lower phase margin at 0 C / 85 C (deg) | 59.0 / 65.3 | 59.9 / 66.3 | 57.6 / 64.1 |
| reg_loop | peaking (dB) | 0.09 | 0.00 | 0.01 |

Every pole at the top of the range stays at or above 63.0 Mrad/s (67.9 Mrad/s at ss, 1.62 V, 85 C) and every pole at the bottom below it (58.3 Mrad/s at ff, 1.98 V, 0 C). Tuning down at slow now meets its stretch limit by 0.007. The output common mode follows vcm within 4 mV at both ends of the range at every corner and temperature end (tune), as it did with L=1.88 (within 4.8 mV), so the CMFB replica needs no retrim for this change, although the absolute common mode falls with vcm by 53 to 90 mV. The powerup and idd benches, THD at typical and the Monte Carlo run at fast were not run on this circuit.

**The trade between the hot load margin and the cold knee.** A longer diode gives back knee margin at the cold corners and CMFB phase margin, and costs load margin at ss, 1.62 V, 85 C and offset. L=1.50 was run on a copy of the circuit of commit f76e6bc with only the diode length changed (`thd --corner slow --at temp=85`, `cmfb_loop --corner typical,slow,fast`, `scripts/retune.py fast_0c` and `mc --corner slow -j 2`).

| Diode length (um) | THD at ss, 1.62 V, 85 C (dB) | Load margin there (mV) | CMFB phase margin, slow / tt, 0 C / ff, 0 C (deg) | Gm deviation at the retuned vtun, ff, 0 C (%) | Offset sigma at slow (mV) |
|---|---|---|---|---|---|
| 1.88 | -68.6 | 201 | 64.6 / not run / 62.5 | 0.37 | 5.02 |
| 1.50 | -79.9 | 287 | 61.2 / 60.2 / 58.9 | 1.24 | 4.45 (49 of 50) |
| 1.40 | -81.7 | 311 | 59.9 / 59.0 / 57.6 | 1.68 | 4.29 (49 of 50) |

The L=1.88 row takes THD and the margin from the supply sweep (commit 1d2845a), the phase margins from the README (commit f447fcd), the retuned Gm deviation from commit 5fffb9f and the offset from commit f447fcd. L=1.40 is kept because the offset has the priority, and it gives the lowest sigma of the three. L=1.50 costs 0.16 mV of sigma, meets -75 dB with 4.9 dB to spare, keeps the retuned Gm deviation at ff, 0 C under 1.5% and keeps the CMFB phase margin at slow and tt, 0 C, so it is the length to take if the common-mode control cannot recover the margin at L=1.40. Neither length brings the sigma under 4 mV.

**L=1.50 was taken next.** It keeps the knee rule at ff, 0 C, where the miss of L=1.40 shows as 1.68% of Gm deviation at the retuned vtun, and the 0.16 mV of sigma that L=1.40 saves was to come from a smaller steered share of the loads (section Loads and common-mode control). With L=1.50 the tune bench at ff, 1.98 V, 0 C (`signoff sim signoff/nevlin.toml tune --corner fast --at temp=0` on commit 7ced511) reads an overdrive of 0.358 V and poles of 57.7 and 130.9 Mrad/s at 0.07 and 0.16 V, so 63.0 Mrad/s needs vtun of about 0.0765 V and the knee rule holds there by 8 mV.

**L=1.60 with more grounded capacitance at node x is the merged operating point.** With L=1.50 and the common-mode control unchanged, the node x loop read 58.9 degrees at ff, 1.98 V, 0 C (`signoff sim signoff/nevlin.toml cmfb_loop --corner fast --at temp=0` on commit 7ced511), under the 60 degrees of its row at the temperature ends. Widening xcgxp and xcgxn from 18 to 19.5 um gave only 0.3 degrees, so the diodes went back to L=1.60, which gives up some of the load margin. On the final circuit (L=1.60, xcgxp and xcgxn at 19.5 um, C1 halves at 10.05 um and C2 halves at 11.52 um to restore the pole and centre Q), the same benches on a copy of the working tree read as follows.

| Diode length (um) | THD at ss, 1.62 V, 85 C (dB) | Load margin there (mV) | CMFB phase margin at ff, 0 C (deg) |
|---|---|---|---|
| 1.60 | -77.2 | 263 | 60.3 |
| 1.65 | -75.7 | 252 | 60.8 |

The pole reads 62.85 Mrad/s at typical and Q spans 1.256 (ss, 85 C) to 1.388 (ff, 85 C) (`ac --corner typical,slow,fast`). The margin of 0.3 degrees at ff, 0 C is small, and it is the trade that this operating point makes against the load margin at ss, 1.62 V, 85 C. At the crossings, which sign-off does not judge, the node x loop reads 58.8 degrees at ff, 1.62 V, 0 C and 59.0 degrees with passives high at the same supply and temperature (`make crossings` on commit 46663ae), so the row's temperature ends are missed there by up to 1.2 degrees. This stands as a known miss of the operating point until the common-mode control is redesigned.

## Loads and common-mode control

The merged circuit keeps the loads and the common-mode control of commit 04c9a35: fixed loads of W=90 L=3 on pbias and steered loads of W=30 L=2 on cmc in each transconductor, and a CMFB with W=1.2 L=1.5 sense pairs, a replica of the steered loads and one follower driving cmc. A redesign was built and measured on the commits that end at 57982d3, which stand in the history of main but whose circuit was not taken, because it cost 33 dB of THD at typical.

Two redesigns were built and measured; neither was merged. What each found is below, with the mechanisms that the next one must answer.

**The first redesign.** It was built on the commits that end at 57982d3 and kept in the history of main by a merge that did not take its circuit. The first redesign cut the steered share to 20% of the load current (fixed loads W=144 L=3, steered loads W=12 L=2, 96 um2 of gate on each control line instead of 240 um2). To keep the CMFB gain it sensed with weak-inversion pairs (W=16 L=0.75 on 15 uA tails), let a pbias copy supply a sixth of the vcm-side current, gave the replica its own follower (xmrf, 96 uA) so that the main follower drives only the steered loads, and fed the node pair forward into nr through two 2x2 um MIMs. Start-up moved to its own path: a half copy of the replica against 1.7 times its balance current pulls a line low that turns on W=7.5 L=0.5 sources into each node, off at balance.

Its figures, from `signoff sim signoff/nevlin.toml BENCH --corner typical,slow,fast -j 2` on commit 57982d3 (vcm on the L=1.50 diodes of that time):

| Figure | First redesign | Limit |
|---|---|---|
| outer gain margin, node x / output (`cmfb_loop`) | 15.1 to 18.1 / 18.1 to 20.3 dB | at least 10 dB, met |
| outer phase margin, node x (`cmfb_loop`) | 58.3 deg at fast, 0 C, 60.6 to 67.1 elsewhere | at least 60 deg, missed at fast, 0 C |
| least damped common-mode pole pair (`cm_damping`) | 0.29 (fast, 0 C) to 0.51 (slow, 85 C), at 72 to 109 MHz | at least 0.5, missed |
| replica loop, broken at the gate of xmrf (`local_loop`) | return ratio 0.26 to 0.37 at low frequency, so the extractor has no crossing to read; read from the plotted ratio at typical, 0 C, it peaks at +14 dB near 70 MHz and crosses unity near 185 MHz with about 35 deg | 60 deg and 10 dB, missed |
| start-up from the latched guess (`latch`) | node x within 13.9 mV and output within 3.7 mV of vcm | met |
| THD at typical, 1 MHz, 300 mVpp (`thd`) | -62.8 dB | -95.6 dB on the kept control at the same vcm |
| output offset sigma, 50 samples (`mc`) | 4.00 mV at slow (commit 3283893), 4.16 mV at fast (commit c29c125) | at most 4 mV |
| supply current (`idd`) | 1.567 mA | at most 1.8 mA |

**The second redesign.** It was built on branch control (commits 3c6e746 and 940dc3d), kept in the history of main by a merge that does not take its circuit. Each transconductor has fixed loads of W=144 L=3 on pbias and steered loads of W=12 L=2 on cmc. Each CMFB senses the node pair with two NMOS pairs at a large overdrive, folds the node-side current into its summing node nr through a PMOS mirror and draws the vcm-side current from nr, so the sense current cancels at balance; a small replica of one steered load (xmr) and a sink from the tail mirror (xmk) set the balance, the replica's gate has its own follower (xmrf), and the main follower (xmsf) drives the steered loads outside any local loop. Start-up has its own path: a third-width copy of the replica against a threshold turns on two PMOS sources into the node pair, fed by one limiter on pbias, only far from balance. The drain regulation loop of the transconductor got a larger gate capacitor and larger feed-forward capacitors, the vtun decoupling capacitor grew, and C1 and C2 were trimmed again.

| Item | Value | Reason |
|---|---|---|
| fixed loads | W=144 L=3, 1.6 times the pbias diode | carry most of the triode current, tracking it over corners and temperature |
| steered loads | W=12 L=2 | a small gate on cmc keeps the control line's pole far above the loops |
| sense pairs | W=2.6 L=2 on 22 uA tails, about 0.25 V of overdrive | their gain holds over the node x swing (see the ripple below) |
| fold mirror (xmmd, xmmo) | PMOS W=8 L=0.5, unity | uses both sides of the pairs, so the replica carries only its own current; short for a far pole, W=4 lost headroom at ss, 1.62 V |
| replica and its sink (xmr, xmk) | W=12 L=2; W=29 L=2 | one steered load; the sink width trimmed so node x sits within a few mV of vcm at typical and slow |
| start-up detector (xmxc) | W=4 L=2, threshold about 4.7 times its balance current | at half or full width the start-up path and the positive common-mode loop made a relaxation oscillation from the latched state |
| regulation loop gate capacitor (xcgp, xcgn) | 10 um square MIM | damps the regulation loop, whose ring set the common-mode damping |
| feed-forward to the cascode gates (xcfp, xcfn) | 4.8 um square MIM | scaled with the gate capacitor so that Q sits at its centre |
| C1 halves, C2 halves | 10.09 um, 10.42 um square | pole and Q at typical |
| grounded capacitors at node x and the output | 16.5 um and 13.2 um square | smaller by the drain capacitance of the larger fixed loads |
| vcm diodes | W=0.42 L=1.50 | more load margin at ss, 1.62 V, 85 C with the knee rule kept at the retuned vtun at ff, 0 C |
| vtun decoupling capacitor (xcvt) | 33 um square MIM, 2.2 pF (was 27.2 um) | the slower regulation loop peaked from vtun |
| start-up limiter (xmus) | PMOS W=60 L=1 on pbias | see the start-up entries below |

**The weak-inversion sense pairs of the first redesign made the 2f common-mode ripple at node x.** The first redesign (commits up to 57982d3, not merged) sensed with W=16 L=0.75 pairs in weak inversion and read 5.13 mV of 2 MHz ripple at node x and THD -63.5 dB at typical. A differential pair's incremental gain falls as its input swings, and each sense pair sees half the node x swing, so the CMFB's gain is modulated at 2f. The CMFB holds the node pair at a static error set by the current balance at nr, and the modulated gain turns that error into a 2f error current, so the ripple follows the static error. Scratch copies of that circuit, each run with a copy of the thd deck that also writes the common modes (`signoff sim signoff/nevlin.toml thd_diag --corner typical` beside the project), show it:

| Scratch change on commit 57982d3 | Node x common mode less vcm (mV) | 2f ripple at node x (mV) | THD (dB) |
|---|---|---|---|
| none | +6.9 | 5.13 | -63.5 |
| start-up sources removed | the filter latched (node x at 0.09 V) | | |
| feed-forward capacitors into nr removed | +6.9 | 5.12 | -63.5 |
| sense gates driven by an ideal average of the node pair (a behavioural source) | +3.5 | 0.67 | -102.4 |
| replica W=13.3 (was 14.8) | +15.5 | 8.24 | -59.5 |
| replica W=16.3 | -4.0 | 0.78 (output 1.19) | -71.2 |
| W=2.4 L=1.5 sense pairs, half the vcm-side current from a pbias copy | +1.8 | 1.08 | -83.1 |

With the ideal average the ripple falls to that of the transconductors' own even-order currents. Trimming the replica moves the static error at one corner only: replica W=15.9 with smaller output capacitors read -59.7 dB at slow. The ratio of the ripple that the error makes to the error itself was 0.35 to 0.65 with the weak-inversion pairs and about 0.24 with the W=2.4 L=1.5 pairs. The last row also cost the node x loop its phase margin (50.7 degrees at fast), because the pbias copy loaded nr. Fix in the second redesign: sense pairs at about 0.25 V of overdrive, with both sides of each pair used, so that the replica can be small and the gain is kept; the static error is trimmed with the replica's sink.

**The ring near 100 to 130 MHz lives in the transconductor's drain regulation loop.** The review traced the ring to the control, but on the first redesign it stayed at a damping of 0.33 at 107 MHz at fast, 0 C. `cm_damping` at fast on scratch copies of that circuit (with its temperature ends) located it:

| Scratch change | Least damped pole pair at fast, 0 C |
|---|---|
| none | 0.33 at 107 MHz |
| pbias, nbias, ptail and vcm held by 1 uF, each alone and all four | 0.33 to 0.34 at 106 to 107 MHz |
| CMFB replaced by a behavioural one, cmc = 0.58 V + 5 (common mode - vcm) through 100 Ohm | 0.29 to 0.31 at 120 MHz |
| as above, differential injection instead of common mode | 0.44 at 125 MHz |
| behavioural CMFB as above, schematic transconductor (no drawn wiring on gp) | 0.10 at 135 MHz |
| as the row above, gp capacitor 6 um square (was 4.2) | 0.26 at 124 MHz |
| as the row above the last, feed-forward capacitors to the cascode gates removed | 0.004 at 143 MHz |

The ring survives an ideal CMFB and shows in the differential impedance too, and it follows the gate capacitor of the regulation loop, so the loop that rings is the transconductor's own drain regulation. On the kept control the replica and follower ring was lower still and set the row (0.06 at fast, 0 C with a 6 um gate capacitor on commit b81db95). On the first redesign with the gate capacitor at 6, 8 and 10 um square the damping at fast, 0 C read 0.39, 0.45 and 0.45, the next mode then being the control's near 230 MHz. Fix in the second redesign: 10 um square gate capacitors.

**Q rose to 1.45 to 1.57 with the larger gate capacitor.** A slower regulation loop lags Gm more at the pole. `signoff sim signoff/nevlin.toml ac --corner typical,slow,fast` on the branch read Q 1.507 at typical and 1.573 at fast, 85 C. The feed-forward capacitors to the cascode gates set that lag, and scaling them with the gate capacitor (4.8 um square, was 2.6 um) brought Q back to 1.326 at typical; C1 and C2 were then trimmed for 63.0 Mrad/s and a centred Q.

**The start-up path oscillated from the latched state.** With the detector copy at half or full width of the replica, `latch` did not settle at fast (half width) or at any corner (full width): from node x at 0.15 V the start-up sources threw node x to the supply, the positive common-mode loop through gm2 and gm3 threw the output the other way, and the two start-up paths took turns at about 2 MHz. Fix: a third-width copy, so the detector fires only when the steered current is about 4.7 times its balance value, which it is at the latched state but not in any normal transient.

**The phase margin of the node x loop is set against the positive common-mode loop.** The node x loop starts at -180 degrees because of the unstable pole of the positive common-mode loop through gm2 and gm3, so its phase rises towards -90 degrees above that pole and the phase margin grows with the ratio of the loop's crossover to it. At fast the first redesign crossed at 10 MHz with a DC return ratio of 2.4. Smaller output capacitors (8 um square) to weaken the positive loop took the margin at fast, 0 C from 58.3 to 57.3 degrees; more gain in the control lifts it.

CMFB cores tried, each on the first redesign with 8 um gate capacitors in a scratch copy, with `signoff sim signoff/nevlin.toml thd_diag --corner typical,slow -j 2` and `signoff sim signoff/nevlin.toml cmfb_loop cm_damping --corner fast -j 3` (the fast runs also at 0 and 85 C). N is the folded core of this section; W is the sense width at L=2 and the tail current each pair, xmr and xmk the replica and sink widths.

| Core | THD typical / slow (dB) | Node x less vcm, typical / slow (mV) | Node x loop at fast, 0 C, PM / GM | Least damping, fast / fast 0 C |
|---|---|---|---|---|
| first redesign (THD with 4.2 um gate capacitors) | -63.5 / not run | +6.9 / not run | 58.6 / 14.4 | 0.60 / 0.45 |
| N, W=1.3 at 11 uA, xmr 6, xmk 26.7 | -83.4 / -75.4 | +22.2 / +19.6 | 55.9 / 14.4 | 0.57 / 0.48 |
| N, W=2 at 11 uA, xmr 6, xmk 26.7 | -87.3 / -76.7 | +17.7 / +15.7 | 57.1 / 12.1 | 0.52 / 0.43 |
| N, W=1.3 at 11 uA, xmr 4, xmk 17.8 | -90.4 / -79.9 | +15.7 / +14.1 | not read | 0.45 / 0.38 |
| N, W=1.3 at 11 uA, xmr 6, xmk 18 | -89.7 / -85.0 | +2.1 / -1.8 | not read | 0.54 / 0.44 |
| N, W=2.6 at 22 uA, xmr 12, xmk 44 | -85.6 / -67.8 | +15.0 / +21.3 | 61.2 / 12.9 | 0.62 / 0.51 |
| N, W=2.6 at 22 uA, xmr 12, xmk 29 | -90.1 / -74.8 | -1.8 / -1.1 | 61.6 / 12.3 | 0.61 / 0.50 |
| as above, fold mirror W=8 (was 4) | -89.8 / -86.1 | -3.0 / -6.3 | 61.1 / 12.1 | 0.58 / 0.49 |
| as above, gate capacitors 10 um | -89.7 / -86.1 | -3.0 / -6.3 | 62.4 / 11.7 | 0.65 / 0.56 |

"Not read" marks runs whose fast, 0 C loop bench did not finish. The slow corner runs at 1.62 V, where the W=4 fold mirror left too little headroom: -74.8 dB with the node x error at -1.1 mV. The last row is the core of the second redesign, which added the start-up detector, the limiter and the capacitor trims below.

**Unlimited start-up sources kept the two node pairs swinging after wake-up.** With the sources on vdd, `wake` did not settle at fast (make sheet on the working tree of commit 3c6e746 with C1 and C2 at their final trim): while pbias was still high the detector's threshold, a pbias copy, carried nothing, so both detectors fired, node x went to 1.9 V, gm3 pulled the output to 0.06 V, the output's start-up path threw it back up, and the pairs kept trading places at about 2 MHz for the whole 4 us record. The dip row also missed at typical (-18.8 mV) and at ss, 1.62 V, 85 C (-19.4 mV). Narrower sources (W=4, W=2) or a higher threshold moved the failure between corners. Fix: one PMOS limiter on pbias feeds both sources, so the start-up path is off until pbias is up and then passes about one triode current. A limiter twice as wide left the latch bench unsettled at typical.

| Start-up change (scratch copies, `signoff sim signoff/nevlin.toml wake latch --corner fast,typical -j 2`) | wake at fast / fast 0 C / typical / tt 85 C | latch at fast / typical |
|---|---|---|
| sources W=4 (was 7.5) | 1.52 us / not settled / not settled / 1.38 us | met / met |
| sources W=2 | not settled / 1.17 us / 1.21 us / 1.30 us | met / met |
| sources W=4, detector copy W=3 | not settled at fast, fast 0 C, typical and tt 85 C | met / met |
| limiter W=120 L=1 on pbias | 1.35 / 1.20 / 1.24 / 1.34 us | met / not settled |
| limiter W=60 L=1 on pbias (second redesign) | 1.35 / 1.20 / 1.24 / 1.34 us | met / met |

**The slower regulation loop peaked from vtun.** With the 10 um gate capacitors, `reg_loop` read 1.25 dB of peaking from vtun (through 1 kOhm) to the regulated drain at typical, against 1 dB. Fix: the vtun decoupling capacitor went from 27.2 to 33 um square (2.2 pF), which reads 0.007 dB at typical, 0 at slow and 0.012 dB at fast (`signoff sim signoff/nevlin.toml reg_loop --corner typical,slow,fast` on a scratch copy); the planted swapped replica inputs still read 53.6 to 60.6 dB there, so the fault stays caught.

**The replica loop has no crossover for the extractor to read.** Broken at the gate of the replica's follower (xmrf), the return ratio starts at 0.23 at 1 MHz, because the outer loop, closed through nr, holds nr against it; it then rises through unity between 10 and 30 MHz, peaks at 21 dB near 56 MHz (node x CMFB, 28 dB near 47 MHz for the output CMFB) and falls through unity again between 100 and 200 MHz (`local_loop` at typical in make sheet on the branch). The extractor reads margins only of a loop whose gain starts above one, so the inner-loop rows stay unmeasured and stand in `signoff/pending`. The closed loops are damped (rows common_mode_damping_x and common_mode_damping_output), which is the figure the inner-loop rows stood in for; a break that opens the outer loop as well would give the replica loop's own margins and was not built.

**Figures of the second redesign.** From `make sheet` on commit 940dc3d (one `signoff sim signoff/nevlin.toml BENCH --corner CORNER -j 2` run for each bench at typical, slow and fast with the rows' temperature ends; the Monte Carlo runs were stopped before they finished), and from the crossings that `make crossings` runs, started on the same commit and stopped after `gm_sweep`, `ac`, `wake` and part of `cmfb_loop`:

| Figure | Second redesign | Kept control (datasheet) | Limit |
|---|---|---|---|
| THD at 1 MHz, 300 mVpp: typical, slow, fast (dB) | -89.8, -86.0, -83.8 | -96.6 at typical, -83.0 at slow | at most -50, stretch -58 at typical |
| THD at ss, 1.62 V, 85 C (dB) | -80.7 | -77.4 | the review's target -75 |
| Q over the corners and temperature ends | 1.232 to 1.409, 1.332 at typical | 1.256 to 1.388 | 1.216 to 1.428 |
| least damped common-mode pole pair | 0.560 (fast, 0 C) to 0.781, at 146 to 196 MHz | 0.080 to 0.146 | at least 0.5 |
| node x loop at slow, slow 85 C, typical 85 C: PM / GM | 65.1 / 14.0, 70.9 / 14.9, 69.6 / 14.0 | 60.3 to 68.3 / 4.4 to 6.3 | 60 deg, 10 dB |
| node x loop at typical and typical, 0 C | not measured: the bench's operating point put the broken filter in a latched state (return ratio 5.3e-5 and 0.011) | | |
| wake-up time, peak ratio, dip | 1.18 to 1.35 us, 1.17 to 1.26, -0.17 mV at worst | 0.77 to 0.92 us, 1.17 to 1.25 | 2 us, 1.4, -15 mV |
| start-up from the latched guess, node x and output | within 5.9 and 1.7 mV of vcm, 0.24 to 0.35 us | within 8.8 and 4.0 mV | 20 mV, 10 mV, 2 us |
| output common mode at vtun 0.07 V, ss, 1.62 V, 85 C (mV) | -10.6 | -4.3 | -10 to 10 |
| peaking from vtun to the regulated drain (dB) | 0.012 at worst | 0.25 | at most 1 |
| supply current, typical (mA) | 1.590 | 1.341 | at most 1.8 |
| Gm deviation at ff, 1.98 V, 0 C, a crossing (%) | 1.73 | 1.31 | at most 1.5, judged at the corners |

The THD figures stand, but the loads' margins that the thd bench prints were not read, because its headroom copies kept the old load sizes on that commit.

**The second redesign has a stable latched state with node x high.** The loop bench found it first: at typical its operating point held node x at 1.65 V and the output at 0.81 V, with the output CMFB's start-up path on and the node x steered loads off. A copy of the latch bench released from that state instead of the usual guess (node x 1.65 V, outputs 0.81 V, `signoff sim signoff/nevlin.toml latch --corner typical,slow,fast` on a scratch copy of commit 940dc3d) recovered at slow within 0.6 us, crept at typical (node x still 1.47 V after 2.9 us) and stayed latched at fast (node x 1.857 V, output 0.716 V). With node x high, gm3 holds the output low, the fixed loads carry most of the current, so the node x CMFB cannot pull node x down by switching its steered loads off, and the limited start-up current of the output CMFB is less than gm3 takes. The unlimited sources escaped this state but made the swinging after wake-up above. A start-up path that also pulls a pair down when its steered loads are off, or a larger steered share that gives the CMFB the authority to pull down, is what the next attempt needs; neither was built. The crossings showed the same: the loop bench did not measure at ff, 1.62 V, 0 C (return ratio 0.0074) and its ngspice runs at ss, 1.98 V were stopped by the sign-off time-out. For this reason the second redesign was not merged.

Two pull-down paths were tried on scratch copies of commit d36a697 after this was found, each a copy of the replica against a low threshold (0.5 uA from the threshold mirror) that turns on two NMOS sinks into the node pair, fed by one W=190 L=2 limiter on the threshold mirror, off until pbias is up. The latch deck was released from node x at 1.65 V and the outputs at 0.81 V (`signoff sim signoff/nevlin.toml latch wake --corner typical,slow,fast -j 3`).

| Pull-down trial | From node x high: typical / slow / fast | wake | Loop bench at typical |
|---|---|---|---|
| copy gate on cmc | back to vcm within 0.1 us / within 0.3 us / stays at node x 1.857 V | 1.13 to 1.31 us, peak ratio at most 1.26, at all three corners and temperature ends | measured: 66.5 deg, 13.0 dB (64.5 and 12.7 at 0 C) |
| copy gate on nr | not read | final output 86 to 142 mV short of +150 mV at typical and fast: the path fires at balance | not run |
| copy gate on cmc, threshold W=4.3 (about 0.8 uA) | within 0.1 us / within 0.3 us / within 0.3 us (node x 0.924 V, vcm 0.926 V) | 1.13 to 1.31 us, final output within 3.1 mV and common mode within 6.5 mV at all three corners and temperature ends | see below |
| copy gate on cmc, threshold W=5.4 (about 1.0 uA) | within 0.1 us / within 0.3 us / within 0.3 us | as above | not run |

At fast the node x CMFB cannot turn its steered loads off: with nr at the supply the follower still holds cmc one gate voltage below it (1.046 V at 1.98 V), so the copy on cmc stayed just above the 0.5 uA threshold, and the copy on nr already sits near its threshold at balance. With the threshold raised to 0.8 or 1.0 uA the copy on cmc fires in the latched state at all three corners and still not at balance, since the wake-up figures are those of the circuit without it. That pull-down is the start of the next attempt; the rows it must still meet on this circuit are listed above (the output common mode at vtun 0.07 V at ss, 85 C, the loop bench's operating point at every corner and crossing, the offset rows and the crossings), and none of them was run with it beyond the table and the loop bench below.

With the 0.8 uA threshold, `signoff sim signoff/nevlin.toml latch cmfb_loop --corner typical,slow,fast -j 4` on a scratch copy read the usual latch rows within 5.9 mV (node x) and 1.7 mV (output) of vcm at the three corners, and the node x loop at 66.5 deg and 13.0 dB at typical, 64.5 and 12.7 at typical, 0 C, 69.4 and 14.0 at typical, 85 C, 64.8 and 13.9 at slow, 70.7 and 14.8 at slow, 85 C, and 62.8 and 11.9 at fast, 0 C; the run at fast, 85 C was still solving its operating point after about 10 minutes and was stopped.

**The kept control on the merged operating point.** On the final circuit the replica and follower loop and the common-mode damping read as the review found them, since the control did not change (section Operating point for the phase margin at ff, 0 C). The figures are in the datasheet.

## Q of the pole pair

**The ac fit folded excess phase into Q.** The ac post script fitted k w0^2 / (s^2 + s w0/q + w0^2) to log magnitude and phase below 30 MHz. Above its pole pair the filter lags by a few degrees in that band, from the cells' poles and right-half-plane zeros above 100 MHz, and a model with a constant numerator can take up that lag only by raising q and lowering w0. A pole pair of Q 1.3219 at 63.0 Mrad/s behind a 1.3 ns delay reads Q 1.415 with that fit, and behind a right-half-plane zero pair at 630 Mrad/s it reads 1.438 (the two synthetic cases in `tests/cases`). C1 and C2 had been trimmed to the fitted figure, so the section's true Q sat 3 to 11% below 1.3219 over the corners and crossings, and 6.4% below it at typical (next paragraphs). The extractor tests had used only pure second-order responses, which have no excess phase, so they could not see it.

Fix: `nevlin/polefit.py` fits N(s)/D(s) with 5 zeros and 7 poles from 0.1 to 50 MHz, by Sanathanan-Koerner iterations and a least-squares refinement of the log error, and reports the complex pole pair in the band whose residue over |p| is largest. A fit with 4 zeros and 6 poles must agree within 0.5%, or the run gives no figure. The ac, tune and model benches all read their pole and Q this way, and the DC gain is that of the fitted N(0)/D(0). Both synthetic cases read 63.0 Mrad/s and Q 1.3219 within 0.1%.

**A doublet sits beside the pole pair.** On the circuit of commit 28e4d2d at typical (`signoff sim signoff/nevlin.toml ac --corner typical,slow,fast`, its ac.txt fitted at each order), fits with 3 or 4 poles read Q 1.218 to 1.228 and leave an rms log error of 1e-3 or more. Fits with 5 or more poles find a real pole at 75.2 Mrad/s with a zero at 77.4 Mrad/s, read Q 1.237 to 1.238 and leave 1e-4 to 1e-6. With the halved ptail mirror applied, fits with 6 and 5 poles read Q 1.5014 and 1.4934 at fast, which is why the reported fit has 7 poles and its check 6: those two agree within 0.1% there, and on the clean circuit they give the same figures to four digits as 6 and 5.

**The rows missed before the trim.** Read as the pole pair, on commit 1929b81 (`signoff sim signoff/nevlin.toml ac --corner typical,slow,fast -j 8`, vtun 0.10 V), Q missed at slow (1.1994) and at ss, 1.62 V, 85 C (1.1710), and at ss, 1.98 V, 85 C (1.1898), ss, 1.98 V, 0 C (1.2110) and tt, 1.62 V, 85 C (1.2153). The pole pair at typical was 64.99 Mrad/s, outside 61.11 to 64.89. The row q_factor_supply_temperature_ends was added then, at each crossing of 1.62 and 1.98 V with 0 and 85 C at every corner.

**Retrim of C1 and C2.** Their ratio sets Q and their product the pole. Each trial below is a scratch copy of commit 1929b81 with the MIM halves changed, run with `signoff sim signoff/nevlin.toml ac --corner typical,slow,fast` (21 conditions: the corners, their temperature ends and the crossings of the new row). The lowest Q was always at ss, 1.62 V, 85 C and the highest at ff, 1.98 V, 0 C.

| Trial | C1 half (um) | C2 half (um) | Pole pair at typical (Mrad/s) | Q at typical | Lowest Q | Highest Q |
|---|---|---|---|---|---|---|
| before | 10.05 | 11.52 | 64.99 | 1.2371 | 1.1710 | 1.2778 |
| 1 | 8.70 | 13.00 | 64.83 | 1.3608 | 1.2843 | 1.4040 |
| 2 | 9.30 | 13.40 | 62.90 | 1.3435 | 1.2701 | 1.3856 |
| 3 | 9.40 | 13.40 | 62.70 | 1.3381 | 1.2653 | 1.3800 |
| 4 | 9.40 | 13.30 | 62.89 | 1.3344 | 1.2617 | 1.3762 |
| 5 | 9.35 | 13.35 | 62.89 | 1.3390 | 1.2659 | 1.3809 |
| 6 | 9.45 | 13.30 | 62.80 | 1.3317 | 1.2593 | 1.3734 |
| 7 | 9.33 | 13.30 | 63.03 | 1.3381 | 1.2651 | 1.3801 |
| 8 | 9.35 | 13.30 | 62.99 | 1.3371 | 1.2641 | 1.3790 |
| 9 | 9.30 | 13.28 | 63.12 | 1.3390 | 1.2658 | 1.3810 |
| 10 | 9.38 | 13.38 | 62.78 | 1.3385 | 1.2655 | 1.3803 |

Trial 8 was taken: it leaves 0.048 to both ends of the window and puts the pole pair within 0.02% of 63.0 Mrad/s. The old second-order fit reads the trimmed circuit as Q 1.431 at typical and 1.493 at fast, so the trim depends on the reading.

**On the trimmed circuit.** `make sheet` and `make crossings` on commit 8dc6ff7 read Q 1.337 at typical, 1.298 at slow and 1.369 at fast, 1.264 to 1.379 over the corners, their temperature ends and the crossings of both supply ends with both temperature ends, and 1.307 to 1.362 at the crossings of passives against transistors. The pole pair at typical is 62.99 Mrad/s. The model bench on the same commit (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3`) reads the model's pole pair at 62.77, 65.57 and 53.39 Mrad/s and its Q at 1.360, 1.315 and 1.399, within 0.4% and 1.3 to 2.2% above the transistors.

Every row that held before the trim still holds at the same corners, and no listed miss moved by a tenth of its figure:

| Figure | Before, `make sheet` on commit 46663ae | After, `make sheet` on commit 8dc6ff7 |
|---|---|---|
| THD at 1 MHz, 300 mVpp, worst (slow, 85 C) | -77.4 dB | -76.9 dB |
| Wake-up, slowest over the corners and crossings | 0.95 us | 0.96 us |
| Wake-up peak over final output, largest (fast, 0 C) | 1.25 | 1.28 |
| CMFB phase margin, node x loop, least at the corners and temperature ends (fast, 0 C) | 60.3 deg | 60.3 deg |
| Pole at vtun 0.16 V, lowest (slow, 85 C) | 66.9 Mrad/s | 66.6 Mrad/s |
| Pole at vtun 0.07 V, highest (fast, 0 C) | 58.0 Mrad/s | 58.1 Mrad/s |
| Monte Carlo yield at slow and fast | 0.96, 0.96 | 0.96, 0.96 |
| CMFB gain margin, least (fast, 0 C), listed miss | 4.4 dB | 4.4 dB |
| Inner CMFB loop, least (fast, 0 C), listed miss | 7.6 deg, 2.7 dB | 7.6 deg, 2.7 dB |
| Common-mode damping, least (fast, 0 C), listed miss | 0.080 | 0.080 |
| Output offset sigma at slow and fast, listed miss | 4.61, 4.82 mV | 4.61, 4.82 mV |
| Model THD against transistors, listed miss | 4.7, 1.1, 10.6 dB (CI on commit 8b751a8) | 4.1, 1.1, 10.8 dB (model bench on commit 8dc6ff7) |

The wake-up peak rises with Q, as the overshoot of a step does. The MIM halves are 0.18 pF (C1) and 0.36 pF (C2) at nominal capacitance, and since they are not drawn, the layout did not change.

**The retune script met three runs where it reads one.** With the new row, an ac step at a retune condition that named only its temperature also ran at 1.62 and 1.98 V, which leaves three post logs where the script reads one. This was seen in the first `make retune` on commit 8dc6ff7, which was stopped once it was found. Fix: every retune condition names its supply as well as its temperature (commit 22903f5). `make retune` on that commit finds vtun from 0.0760 V (fast, 0 C) to 0.1514 V (slow, 85 C), inside 0.07 to 0.16 V, with a Gm deviation of 0.08 to 0.89% and THD of -75.2 to -102.1 dB there (datasheet, Tuning).
