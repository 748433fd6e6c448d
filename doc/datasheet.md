# Nevlin datasheet

Nevlin is one second-order section of a 9th-order Bessel low-pass prefilter for a disk and optical-storage read channel. It is a fully differential gm-C biquad in SKY130 for a 1.8 V supply, with its pole at 63.0 Mrad/s (10.03 MHz) and a Q of 1.3219. Each transconductor is a grounded-source triode pair whose drains are regulated at vtun, so its Gm, and with it the pole frequency, is set by the voltage you apply to vtun. A subthreshold pair in parallel cancels the third-order distortion left in the triode pair, which keeps the Gm within the specification's 1.5% of its zero-input value over +-300 mV of differential input at the corners and crossings that were run, except one: with vtun held at 0.10 V it exceeds 1.5% at fast, 1.62 V, 0 C, so operate the block at the vtun that your tuning loop sets.

## Signal path

| Stage | Contents | Node |
|---|---|---|
| Input | inp, inn, common mode at vcm | |
| First integrator | gm1 from the input and gm2 fed back from the output, integrated on C1 | node x (xp, xn) |
| Second integrator and damping | gm3 from node x, with gm4 connected from the output back to itself as the damping resistor, integrated on C2 | outp, outn |
| Common-mode feedback | one CMFB on node x and one on the output, each holding its node pair at vcm through the steered loads | xp, xn and outp, outn |
| Bias | nevlin_bias derives nbias, ptail, pbias and vcm from ibias and vtun, and inverts pd for the power-down switches | all blocks |

A positive differential input drives current into outp. The nominal DC gain is 0 dB.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, with its common mode at vcm |
| outp, outn | output | differential output, with its common mode held at vcm |
| vtun | input | tuning voltage, 0.07 to 0.16 V, 0.10 V nominal |
| ibias | input | 10 uA reference current sourced into the pin |
| pd | input | power-down, active high, CMOS level |
| vcm | output | common-mode reference, for gates only |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

The vtun pin drives only gates and a 1.5 pF MIM capacitor to vss in each of the four transconductors. Your tuning source does not have to supply DC current. The ibias current flows into a diode to vss and never reaches vdd. The vcm pin can drive gates only, so you must not load it with a resistive path.

## Operating conditions

The block is specified for a supply of 1.62 to 1.98 V and a temperature of 0 to 85 C. Every filter bench drives the input through 500 Ohm per side around vcm and loads the output with the input of the next section's transconductor and 50 fF per side.

| Condition | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 | 27 | nominal |
| slow | ss | 1.62 | 0 | high |
| fast | ff | 1.98 | 85 | low |
| fast at 1.62 V | ff | 1.62 | 85 | low |
| slow at 1.98 V | ss | 1.98 | 0 | high |
| slow at 85 C | ss | 1.62 | 85 | high |
| fast at 0 C | ff | 1.98 | 0 | low |
| slow, passives low | ss | 1.62 | 0 | low |
| fast, passives high | ff | 1.98 | 85 | high |
| fast, passives high, 1.62 V | ff | 1.62 | 85 | high |

The first three rows are the sign-off corners. The others are the crossings that the three corners do not reach. The Q, DC gain, CMFB margin and tuning rows are also run at 0 and 85 C at every corner, which adds typical at 0 C and at 85 C, and Q is run at each crossing of 1.62 and 1.98 V with 0 and 85 C at every corner. Q, the pole frequency and the DC gain are those of the filter's dominant pole pair, read from a rational fit of the differential response from 0.1 to 50 MHz.

## Runs

Every figure below names the run that made it. Most come from these runs.

| Run | What it ran |
|---|---|
| `make sheet` on commit 8dc6ff7 | `signoff sim signoff/nevlin.toml BENCH --corner CORNER -j 2` for every filter bench at typical, slow and fast (with the temperature ends of the rows that ask for them), `idd` at typical and fast, and `mc` at slow and fast, three runs at a time |
| `make crossings` on commit 8dc6ff7 | `gm_sweep`, `ac`, `wake`, `cmfb_loop`, `reg_loop` and `latch` at the seven crossings, with the temperature ends of the rows that ask for them (the target's commands, started by hand while the sheet ran) |
| `make retune` on commit 22903f5 | the vtun that restores 63.0 Mrad/s at the nine conditions of the retune table below, found by `ac` runs, with `gm_sweep` and `thd` there; the commit changes only the retune script from 8dc6ff7 |

In every filter run the four transconductors are simulated from their extracted layout (capacitance only), while the bias block, the two CMFBs and the biquad level are schematic netlists. The table calls this source "extracted transconductors". The `gm_sweep` bench simulates one extracted transconductor with the schematic bias block.

## Tuning

You set the pole frequency with vtun, because Gm is proportional to the regulated drain voltage. At vtun 0.10 V the pole is 62.99 Mrad/s at typical, but it moves from 42.3 to 82.5 Mrad/s over the corners and their temperature ends (`ac` in `make sheet` on commit 8dc6ff7), so your system's tuning loop must set vtun. The range of 0.07 to 0.16 V reaches 63.0 Mrad/s at every condition where `tune` or `make retune` ran.

![Pole frequency against vtun](pole_vtun.png)

The curves join the pole at 0.07 V and 0.16 V (`tune`) and at 0.10 V (`ac`), the three points that each run prints, from `make sheet` on commit 8dc6ff7. The vtun that restores 63.0 Mrad/s within 0.2% is given below (`make retune` on commit 22903f5, whose circuit is that of commit 8dc6ff7, extracted transconductors), with the Gm deviation and the THD at 1 MHz and 300 mVpp at that vtun.

| Condition | vtun (V) | Pole (Mrad/s) | Gm deviation (%) | THD (dB) |
|---|---|---|---|---|
| typical | 0.1000 | 62.99 | 0.08 | -97.0 |
| slow | 0.0958 | 63.02 | 0.37 | -83.0 |
| fast | 0.1189 | 63.01 | 0.42 | -102.1 |
| slow at 85 C | 0.1514 | 63.02 | 0.59 | -75.2 |
| fast at 0 C | 0.0760 | 63.01 | 0.89 | -85.8 |
| fast at 1.62 V | 0.1186 | 63.01 | 0.35 | -92.9 |
| slow at 1.98 V | 0.0960 | 63.02 | 0.33 | -89.4 |
| slow, passives low | 0.0823 | 63.10 | 0.25 | -83.7 |
| fast, passives high | 0.1393 | 63.01 | 0.30 | -97.7 |

The tightest ends are slow at 85 C, with 8.6 mV left below 0.16 V, and fast at 0 C, with 6.0 mV left above 0.07 V. The regulation loop peaks by at most 0.25 dB from vtun to the regulated drain when vtun is driven through 1 kOhm (`reg_loop` in `make sheet` and `make crossings` on commit 8dc6ff7).

## Performance

Min and Max are taken over every condition in which the figure was run, and the condition is given in parentheses. Typical is the typical corner. A figure that `make crossings` did not run is taken over the three corners, and their temperature ends where they were run.

| Figure | Min | Typical | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Gm at zero input (uS) | 66.3 (slow at 85 C) | 91.3 | 110.3 (fast at 0 C and 1.62 V) |  | extracted transconductor | `make sheet`, `make crossings` and `gm_sweep` at fast at 0 C and 1.62 V on 8dc6ff7 |
| Gm deviation over +-300 mV differential DC (%) | 0.08 (typical) | 0.08 | 1.58 (fast at 0 C and 1.62 V) | at most 1.5, missed at fast at 0 C and 1.62 V with vtun at 0.10 V | extracted transconductor | `make sheet`, `make crossings` and `gm_sweep` at fast at 0 C and 1.62 V on 8dc6ff7 |
| Gm phase at 10.03 MHz (deg) | -1.91 (fast at 1.62 V) | -1.21 | -0.89 (slow at 1.98 V) |  | extracted transconductor | `make sheet` and `make crossings` on 8dc6ff7 |
| Pole frequency at vtun 0.10 V (Mrad/s) | 42.18 (slow at 85 C and 1.98 V) | 62.99 | 82.62 (fast at 0 C and 1.62 V) | 61.11 to 64.89 at typical only | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Q | 1.264 (slow at 85 C) | 1.337 | 1.379 (fast at 0 C) | 1.216 to 1.428 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| DC gain (dB) | -0.20 (slow at 85 C) | -0.09 | -0.06 (fast at 0 C) | -0.5 to 0.5 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| THD at 1 MHz, 300 mVpp, vtun 0.10 V (dB) | -97.0 (typical) | -97.0 | -76.9 (slow at 85 C) | at most -50, stretch -58 at typical | extracted transconductors | `make sheet` on 8dc6ff7 |
| THD of a 3 mVpp input below the 300 mVpp figure (dB) | 65.3 (typical) | 65.3 | 78.6 (slow) | at least 30 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Headroom of the output cells' loads at the top of the 300 mVpp swing (mV) | 263 (slow at 85 C) | 523 | 763 (fast at 0 C) |  | extracted transconductors | `make sheet` on 8dc6ff7 |
| Pole frequency at vtun 0.16 V (Mrad/s) | 66.6 (slow at 85 C) | 100.7 | 132.4 (fast at 0 C) | at least 63.0 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Pole frequency at vtun 0.07 V (Mrad/s) | 30.9 (slow at 85 C) | 44.4 | 58.1 (fast at 0 C) | at most 63.0 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Tuning up, pole at 0.16 V over 63.0 Mrad/s | 1.06 (slow at 85 C) | 1.60 | 2.10 (fast at 0 C) | stretch, at least 1.25 at every corner; missed at slow at 85 C and at typical at 85 C (1.19) | extracted transconductors | `make sheet` on 8dc6ff7 |
| Tuning down, pole at 0.07 V over 63.0 Mrad/s | 0.491 (slow at 85 C) | 0.704 | 0.922 (fast at 0 C) | stretch, at most 0.75 at every corner; missed at fast at 0 C and at typical at 0 C (0.822) | extracted transconductors | `make sheet` on 8dc6ff7 |
| Triode overdrive at vcm, vtun 0.16 V (V) | 0.369 (fast at 0 C) | 0.428 | 0.536 (slow at 85 C) |  | extracted transconductors | `make sheet` on 8dc6ff7 |
| Output common mode at vtun 0.07 V, against vcm (mV) | -4.3 (slow at 85 C) | 3.4 | 3.5 (fast at 0 C) | -10 to 10 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Output common mode at vtun 0.16 V, against vcm (mV) | -1.1 (slow) | 0.2 | 2.4 (fast) | -10 to 10 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Wake-up time (us) | 0.78 (slow, passives low) | 0.84 | 0.96 (fast, passives high) | at most 2 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Largest differential output after wake-up over its final value | 1.19 (slow) | 1.24 | 1.28 (fast at 0 C) | at most 1.4 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Lowest differential output after wake-up (mV) | -0.30 (slow at 85 C) | -0.15 | -0.10 (fast, passives high) | at least -15 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Final output after wake-up, against +150 mV (mV) | -3.5 (slow at 85 C) | -1.5 | -1.0 (fast at 0 C) | -10 to 10 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Final common mode after wake-up, against vcm (mV) | 0.4 (slow) | 2.5 | 4.0 (fast) | -10 to 10 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Settling after a 1 us supply ramp (us) | 0.43 (fast) | 0.45 | 0.52 (slow) | at most 5 | extracted transconductors | `make sheet` on 8dc6ff7 |
| Largest differential output after the supply ramp over its final value | 1.19 (slow) | 1.24 | 1.28 (fast) |  | extracted transconductors | `make sheet` on 8dc6ff7 |
| Start-up from the latched state, node x common mode against vcm (mV) | 1.1 (slow) | 5.9 | 8.8 (fast) | -20 to 20 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Start-up from the latched state, output common mode against vcm (mV) | 0.4 (slow) | 2.5 | 4.0 (fast) | -10 to 10 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Recovery from the latched state (us) | 0.26 (slow, passives low) | 0.30 | 0.38 (fast, passives high) | at most 2 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| CMFB phase margin, node x loop (deg) | 58.8 (fast temp=0 vdd=1.62) | 64.0 | 68.5 (slow temp=85 vdd=1.98) | at least 60, missed at fast at 0 C and 1.62 V | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| CMFB gain margin, node x loop (dB) | 4.4 (fast at 0 C) | 4.9 | 6.7 (fast, passives high, 1.62 V) | at least 10, missed | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| CMFB phase margin, output loop (deg) | 91.7 (fast temp=0 vdd=1.62) | 94.4 | 95.4 (fast, passives high, 1.62 V) | at least 60 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| CMFB gain margin, output loop (dB) | 5.3 (fast at 0 C) | 6.3 | 7.9 (fast, passives high, 1.62 V) | at least 10, missed | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Inner CMFB loop, phase margin, lower of the two (deg) | 7.6 (fast at 0 C) | 9.8 | 14.3 (slow at 85 C) | at least 60, missed | extracted transconductors | `make sheet` on 8dc6ff7 |
| Inner CMFB loop, gain margin, lower of the two (dB) | 2.7 (fast at 0 C) | 3.7 | 5.4 (slow at 85 C) | at least 10, missed | extracted transconductors | `make sheet` on 8dc6ff7 |
| Damping of the least damped common-mode pole pair | 0.080 (fast at 0 C) | 0.105 | 0.146 (slow at 85 C) | at least 0.5, missed | extracted transconductors | `make sheet` on 8dc6ff7 |
| Frequency of that pole pair (MHz) | 103 (slow at 85 C) | 120 | 128 (typical at 0 C) |  | extracted transconductors | `make sheet` on 8dc6ff7 |
| Peaking from vtun to the regulated drain (dB) | 0.00 (slow at 85 C) | 0.10 | 0.25 (slow, passives low) | at most 1 | extracted transconductors | `make sheet` and `make crossings` on 8dc6ff7 |
| Active supply current (mA) | 1.251 (fast) | 1.341 | 1.341 (typical) | at most 1.8 at typical | extracted transconductors | `make sheet` on 8dc6ff7 |
| Power-down current, vdd pin (nA) | 3.6 (typical) | 3.6 | 4.0 (fast) | at most 2000 (2 uA) at fast | extracted transconductors | `make sheet` on 8dc6ff7 |

The THD and the tuning figures were run at the three corners and their temperature ends only, and the supply current was not run at slow. The Gm figures at fast at 0 C and 1.62 V come from `signoff sim signoff/nevlin.toml gm_sweep --corner fast --at vdd=1.62 --at temp=0`, a crossing that `make crossings` does not run. At 0.0760 V, the vtun that tunes the pole to 63.0 Mrad/s there (`ac` at the same condition), the Gm deviation is 1.10%. The THD rows come from a transient of 8 periods after 1 us of settling, and the 3 mVpp row shows that the 300 mVpp figure stands well above the simulator's floor. The worst THD, -76.9 dB at slow and 85 C, comes from the PMOS loads running short of headroom at 1.62 V: their margin above saturation at the top of the swing is 263 mV there, against 523 mV at typical (Design notes, sections Load headroom at the low supply and Operating point). Keep the swing at or below 300 mVpp where the supply can fall to 1.62 V at high temperature. The node x loop of the CMFB keeps 60 degrees of phase margin at the corners and their temperature ends, but reads 58.8 degrees at fast, 1.62 V, 0 C and 59.0 degrees with passives high at the same supply and temperature (`make crossings`), and its gain margin is 4.4 to 6.7 dB against 10 dB, set by the resonance of the replica loads and the cmc follower near 120 MHz, where the common-mode pole pair has a damping of only 0.08 to 0.15 (Design notes, sections CMFB loop margins and Loads and common-mode control). At 5 MHz and 300 mVpp the second harmonic was -98.6, -100.2 and -96.0 dB at typical, slow and fast (`make harmonics` on the mirrored layout before the C2 trims and the lower vcm, Design notes, section Layout), and it was not run again.

![Filter response](ac_response.png)

![Gm deviation](gm_deviation.png)

Both curves are drawn by `make plots` from the `ac` and `gm_sweep` runs of `make sheet` on commit 8dc6ff7. The dotted lines of the Gm plot mark the 1.5% limit.

## Untrimmed offset

The block has no offset trim. Its output offset was taken from 50 Monte Carlo samples with the kit's mismatch models at slow and at fast (`signoff sim signoff/nevlin.toml mc --corner CORNER -j 2` within `make sheet` on commit 8dc6ff7, extracted transconductors). Each sample lets the filter settle for 4 us with its input at vcm and takes the differential output over the last 100 ns.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Output offset, mean (mV) | +0.32 | +0.39 | |
| Output offset, sigma (mV) | 4.61 | 4.82 | at most 4, missed |
| Largest offsets (mV) | -8.19 and +12.39 | -9.01 and +13.06 | |
| Samples with Gm deviation within 2% and offset below 10 mV | 48 of 50 (yield 0.96) | 48 of 50 (yield 0.96) | yield at least 0.94 |
| Gm deviation of the transconductor over the samples (%) | 0.35 to 0.48 | 0.43 to 0.67 | |

The failing samples miss on their offsets alone (+10.22 and +12.39 mV at slow, +10.94 and +13.06 mV at fast). The regulation amplifier inputs and the steered loads set most of the spread (Design notes, sections Offset with the sensing start-up and Operating point). A smaller steered share of the loads read 4.00 and 4.16 mV but was not merged (Design notes, section Loads and common-mode control). Plan for an offset of up to about 15 mV at the output, or trim it in the next stage.

## Power-down and wake-up

When you assert pd, the bias block clamps nbias to vss and ptail to vdd, pulls vcm to vss and holds the steered loads off. Switches in each transconductor pull node x and both outputs to vss. The vdd pin then draws 3.6 nA at typical and 4.0 nA at fast (`idd` in `make sheet` on commit 8dc6ff7). The 10 uA into ibias keeps flowing into the reference diode, which lets ptail start the moment pd falls.

On release, a transmission gate across each node pair holds it shorted while both CMFBs bring the common modes up, so node x cannot wind up while the second integrator is still off. A detector that draws nothing in power-down opens the shorts about 0.12 us after both common modes are up (Design notes, section Wake-up hold). Each open short leaks at most 0.83 pA from its node at 85 C and adds 7.2 to 8.2 fF to it (`hold_switch` on commit fbe9432).

![Wake-up](wake_up.png)

The curves show the differential output and its common mode against vcm when pd falls at 0.2 us with +150 mV held at the input (`wake` in `make sheet` on commit 8dc6ff7). The dotted lines mark the end of the wake-up time, when the output stays within 1% of its final value and the common mode within 10 mV. The block wakes in 0.81 to 0.94 us over the corners and their temperature ends, and the differential output peaks at 1.19 to 1.28 times its final value, the overshoot of a step at this Q, and never falls more than 0.30 mV below zero. After a 1 us supply ramp with pd low, the block settles in 0.43 to 0.52 us and peaks at 1.19 to 1.28 times its final value (`powerup` in `make sheet` on commit 8dc6ff7).

## Supply current

The block draws 1.341 mA from vdd at typical and 1.251 mA at fast with +150 mV held at the input and vtun at 0.10 V (`idd` in `make sheet` on commit 8dc6ff7). The benches feed the next section from its own supply, so these figures are the block's own current. The current at slow was not run.

## Area

One transconductor (nevlin_ota) is drawn, and its cell measures 159.0 x 121.6 um (19329 um2) from `make layout` on commit 8dc6ff7. Its p and n halves are mirror images about one vertical axis, and every paired wiring capacitance of its extraction agrees with its partner within 1 fF or 2% (`make symmetry`, Design notes, section Layout). The sign-off run of `signoff/nevlin_ota.toml` in CI on commit 2f72c89 passed Magic DRC with the full rules, the kit's KLayout deck and netgen LVS, and ended in SIGNOFF PASS; density and antenna rules were not run. The CMFBs, the bias block, C1, C2 and the biquad level are not drawn yet, so the area of the whole block is not known.

## Model figures

A Python model of the biquad (`nevlin/model.py`) integrates its two node equations in time, with every part taken from a block simulation at the same corner (Design notes, section Python model). Its pole pair lies within 0.4% of the transistor filter's and its Q 1.3 to 2.2% above it, but its THD does not meet the 3 dB agreement that the specification asks for, so use the transistor figures above for distortion. The figures below come from the model bench on commit 8dc6ff7 (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3`), extracted transconductors. The model's pole and Q are read from its small-signal response by the same pole-pair fit as the `ac` bench.

| Figure | typical | slow | fast |
|---|---|---|---|
| Pole frequency, model (Mrad/s) | 62.77 | 65.57 | 53.39 |
| Q, model | 1.360 | 1.315 | 1.399 |
| THD at 1 MHz, 300 mVpp, model and transistors (dB) | -101.1, -97.0 | -84.2, -83.1 | -85.3, -96.1 |
| Pole frequency spread, one sigma (%) | 0.22 | 0.22 | 0.21 |
| Q spread, one sigma | 0.0061 | 0.0056 | 0.0061 |
| Output offset, one sigma (mV) | 4.48 | 4.44 | 4.65 |
| Output noise, 1 kHz to 1 GHz (uV rms) | 742 | 682 | 823 |
| Dynamic range at 300 mVpp (dB) | 43.1 | 43.8 | 42.2 |

The spreads come from 16 fixed-seed mismatch samples of one transconductor, drawn into 400 model filters. They leave out the mismatch of the CMFBs, the bias block, C1 and C2, and no transistor Monte Carlo of the whole filter's pole or Q was run, so do not take the two spread rows as the filter's own. The noise is an estimate from .noise of the whole filter with its load and the bench's 500 Ohm source resistors, integrated from 1 kHz to 1 GHz. The dynamic range compares the 106 mV rms of a 300 mVpp sine with that noise.

![THD against amplitude](thd_amplitude.png)

![THD against frequency](thd_frequency.png)

Both plots come from `make model` on commit b19d7fd, whose circuit is that of commit f447fcd; it runs the transistor filter and the model at each point at typical and at ss, 1.62 V, 85 C. The transistor curves are the reliable ones. At typical the THD at 300 mVpp rises from -94.5 dB at 0.1 MHz to -93.0 dB at 1 MHz and -68.3 dB at 5 MHz, and at 1 MHz it grows by 2 to 3 dB per dB of amplitude up to -75.0 dB at 600 mVpp. At ss, 1.62 V, 85 C the 1 MHz figure is -68.8 dB at 300 mVpp and -54.1 dB at 600 mVpp, so keep the swing at or below 300 mVpp where the supply can fall to 1.62 V at high temperature. There the model follows the transistors within 0.6 dB at 300 mVpp; at typical it dips about 12 dB below them near 1 MHz.

## What is not met

The pending list of the sign-off configuration (`signoff/pending`) holds these open items, each with its reason. A run that fails only on them ends in SIGNOFF OPEN.

| Item | Reason |
|---|---|
| offset_sigma, offset_sigma_fast | The output offset sigma is 4.61 mV at slow and 4.82 mV at fast over the 50 samples (`mc` in `make sheet` on commit 8dc6ff7) against 4 mV. The yield rows hold at 48 of 50. |
| model_thd_agreement | The model's THD at 1 MHz and 300 mVpp misses the transistors by 4.1, 1.1 and 10.8 dB at typical, slow and fast against 3 dB (model bench on commit 8dc6ff7). Three attempts on commit f447fcd did not meet it either (Design notes, sections Python model and Harmonic budget). |
| cmfb_gain_margin and its temperature ends | The node x loop keeps 4.4 to 6.3 dB of gain margin against 10 dB, at the resonance of the replica loads and the cmc follower near 120 MHz. |
| cmfb_inner_phase_margin, cmfb_inner_gain_margin and their temperature ends | The replica and follower loop, broken at the follower gate, reads 7.6 to 14.3 degrees and 2.7 to 5.4 dB against 60 degrees and 10 dB. |
| common_mode_damping_x, common_mode_damping_output and their temperature ends | The least damped common-mode pole pair, near 103 to 128 MHz, has a damping of 0.080 to 0.146 against 0.5. |
| halved_ptail_mirror_margin | The planted bias-block fault that halves the ptail mirror is caught at typical and fast, but it moves Q by 1.05 times the row's margin at typical and 0.64 times at slow, where Q stays inside the row, against the two times asked (`signoff sim signoff/nevlin.toml ac` on commit 8dc6ff7 and a patched copy; Design notes, section Planted circuit faults). |
| gm_deviation_fast_1v62_0c | With vtun held at 0.10 V the Gm deviation is 1.58% at fast, 1.62 V, 0 C against 1.5%, and 1.10% at the vtun that tunes the pole to 63.0 Mrad/s there (Performance). |
| tuning_stretch_temperature_ends | The stretch goal of +-25% tuning is missed at slow and typical at 85 C and at fast and typical at 0 C (Performance). It gates nothing. |
| cmfb_phase_margin_fast_1v62_0c | The node x loop reads 58.8 degrees at fast, 1.62 V, 0 C and 59.0 degrees there with passives high, against 60 degrees (`make crossings`). The temperature-end row is judged at the corners, where it holds. |

The loop and damping items wait for a redesigned common-mode control. Two were built and neither was merged (Design notes, section Loads and common-mode control). The first, with a 20% steered share, met the outer gain margin but cost 33 dB of THD at typical. The second, with folded sense pairs at a large overdrive and a slower, better damped drain regulation loop in the transconductor, met the damping rows and the outer gain margin where its loop bench measured, with THD of -89.8 dB at typical and -80.7 dB at ss, 1.62 V, 85 C (`make sheet` on commit 940dc3d, extracted transconductors), but it holds a latched state with node x high at fast.
