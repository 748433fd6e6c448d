# Nevlin datasheet

Nevlin is one second-order section of a 9th-order Bessel low-pass prefilter for a disk and optical-storage read channel. It is a fully differential gm-C biquad in SKY130 for a 1.8 V supply, with its pole at 63.0 Mrad/s (10.03 MHz) and a Q of 1.3219. Each transconductor is a grounded-source triode pair whose drains are regulated at vtun, so its Gm, and with it the pole frequency, is set by the voltage you apply to vtun. A subthreshold pair in parallel cancels the third-order distortion left in the triode pair, which keeps the Gm within 1% of its zero-input value over +-300 mV of differential input at every corner and crossing that was run.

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

The first three rows are the sign-off corners. The others are the crossings that the three corners do not reach. The Q, DC gain, CMFB margin and tuning rows are also run at 0 and 85 C at every corner, which adds typical at 0 C and at 85 C.

## Runs

Every figure below names the run that made it. Most come from these runs.

| Run | What it ran |
|---|---|
| `make sheet` on commit f447fcd | `signoff sim signoff/nevlin.toml BENCH --corner CORNER -j 2` for every filter bench at typical, slow and fast (with the temperature ends of the rows that ask for them), `idd` at typical and fast, and `mc` at slow; the first seven runs by the target's own loop, the rest as the same commands in three parallel lists |
| `make crossings` on commit 05b361d | `gm_sweep`, `ac`, `wake`, `cmfb_loop` and `reg_loop` at the seven crossings, with the temperature ends of the rows that ask for them |
| `make retune` on commit 5fffb9f | the vtun that restores 63.0 Mrad/s at the nine conditions of the retune table below, with `gm_sweep` and `thd` there, as recorded in the Design notes (section Crossings and retuning on the drawn transconductor) |

The circuit netlists, benches, post scripts and layout script are identical on commits f447fcd and 05b361d, which differ only in the Python model. `make retune` was not run again after the mirror redraw of the transconductor, the removal of its unused port and the C2 trim, so its table describes the circuit before them. In every filter run the four transconductors are simulated from their extracted layout (capacitance only), while the bias block, the two CMFBs and the biquad level are schematic netlists. The table calls this source "extracted transconductors". The `gm_sweep` bench simulates one extracted transconductor with the schematic bias block.

## Tuning

You set the pole frequency with vtun, because Gm is proportional to the regulated drain voltage. At vtun 0.10 V the pole is 63.80 Mrad/s at typical, but it moves from 42.8 to 83.5 Mrad/s over the corners and crossings, so your system's tuning loop must set vtun. The range of 0.07 to 0.16 V reaches 63.0 Mrad/s at every condition where `tune` or `make retune` ran.

![Pole frequency against vtun](pole_vtun.png)

The curves join the pole at 0.07 V and 0.16 V (`tune`) and at 0.10 V (`ac`), the three points that each run prints, from `make sheet` on commit f447fcd. The vtun that restores 63.0 Mrad/s within 0.2% is given below (`make retune` on commit 5fffb9f, extracted transconductors, before the mirror redraw and the C2 trim), with the Gm deviation and the THD at 1 MHz and 300 mVpp at that vtun.

| Condition | vtun (V) | Pole (Mrad/s) | Gm deviation (%) | THD (dB) |
|---|---|---|---|---|
| typical | 0.0996 | 63.01 | 0.11 | -90.7 |
| slow | 0.0950 | 63.03 | 0.28 | -77.9 |
| fast | 0.1192 | 63.01 | 0.68 | -92.8 |
| slow at 85 C | 0.1510 | 63.02 | 0.41 | -65.7 |
| fast at 0 C | 0.0756 | 63.01 | 0.37 | -85.5 |
| fast at 1.62 V | 0.1189 | 63.00 | 0.66 | -89.0 |
| slow at 1.98 V | 0.0953 | 63.03 | 0.29 | -85.6 |
| slow, passives low | 0.0822 | 62.99 | 0.22 | -78.7 |
| fast, passives high | 0.1385 | 63.02 | 0.58 | -99.6 |

The tightest ends are slow at 85 C, with 9 mV left below 0.16 V, and fast at 0 C, with 5.6 mV left above 0.07 V. The regulation loop peaks by at most 0.27 dB from vtun to the regulated drain when vtun is driven through 1 kOhm.

## Performance

Min and Max are taken over every condition in which the figure was run, and the condition is given in parentheses. Typical is the typical corner. A figure that `make crossings` did not run is taken over the three corners, and their temperature ends where they were run.

| Figure | Min | Typical | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Gm at zero input (uS) | 64.8 (slow at 85 C) | 90.0 | 109.1 (fast at 0 C) | | extracted transconductor | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Gm deviation over +-300 mV differential DC (%) | 0.11 (typical) | 0.11 | 0.79 (fast) | at most 1.5 | extracted transconductor | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Gm phase at 10.03 MHz (deg) | -1.80 (fast at 1.62 V) | -1.12 | -0.79 (slow at 1.98 V) | | extracted transconductor | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Pole frequency at vtun 0.10 V (Mrad/s) | 42.8 (slow at 1.98 V and 85 C) | 63.80 | 83.5 (fast at 1.62 V and 0 C) | 61.11 to 64.89 at typical only | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Q | 1.250 (slow at 85 C) | 1.345 | 1.407 (fast) | 1.216 to 1.428 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| DC gain (dB) | -0.28 (slow at 85 C) | -0.10 | -0.05 (fast at 0 C) | -0.5 to 0.5 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| THD at 1 MHz, 300 mVpp, vtun 0.10 V (dB) | -98.8 (typical at 85 C) | -93.0 | -68.8 (slow at 85 C) | at most -50, stretch -58 at typical | extracted transconductors | `make sheet` on f447fcd |
| THD at 1 MHz, 300 mVpp, retuned vtun (dB) | -99.6 (fast, passives high) | -90.7 | -65.7 (slow at 85 C) | at most -50 | extracted transconductors | `make retune` on 5fffb9f |
| THD of a 3 mVpp input below the 300 mVpp figure (dB) | 61.8 (typical at 85 C) | 71.5 | 80.1 (slow at 85 C) | at least 30 | extracted transconductors | `make sheet` on f447fcd |
| Headroom of the output cells' loads at the top of the 300 mVpp swing (mV) | 201 (slow at 85 C) | 475 | 722 (fast at 0 C) | | extracted transconductors | `make sheet` on f447fcd |
| Pole frequency at vtun 0.16 V (Mrad/s) | 67.6 (slow at 85 C) | 102.1 | 133.8 (fast at 0 C) | at least 63.0 | extracted transconductors | `make sheet` on f447fcd |
| Pole frequency at vtun 0.07 V (Mrad/s) | 31.5 (slow at 85 C) | 45.1 | 58.9 (fast at 0 C) | at most 63.0 | extracted transconductors | `make sheet` on f447fcd |
| Tuning up, pole at 0.16 V over 63.0 Mrad/s | 1.07 (slow at 85 C) | 1.62 | 2.12 (fast at 0 C) | stretch, at least 1.25 at the three corners (least 1.34, fast) | extracted transconductors | `make sheet` on f447fcd |
| Tuning down, pole at 0.07 V over 63.0 Mrad/s | 0.50 (slow at 85 C) | 0.72 | 0.94 (fast at 0 C) | stretch, at most 0.75 at the three corners (greatest 0.7496, slow) | extracted transconductors | `make sheet` on f447fcd |
| Output common mode at vtun 0.07 V, against vcm (mV) | -4.8 (slow at 85 C) | +3.9 | +4.0 (fast at 0 C) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd |
| Output common mode at vtun 0.16 V, against vcm (mV) | -1.1 (slow) | +0.7 | +3.4 (fast) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd |
| Wake-up time (us) | 0.79 (slow at 1.98 V) | 0.87 | 0.96 (fast, passives high, 1.62 V) | at most 2 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Largest differential output after wake-up (mV) | 410 (fast at 0 C) | 476 | 493 (slow at 1.98 V) | | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Final output after wake-up, against +150 mV (mV) | -4.9 (slow at 85 C) | -1.7 | -1.1 (fast at 0 C) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Final common mode after wake-up, against vcm (mV) | +0.7 (slow) | +3.0 | +4.7 (fast) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Settling after a 1 us supply ramp (us) | 0.41 (fast) | 0.45 | 0.52 (slow) | at most 5 | extracted transconductors | `make sheet` on f447fcd |
| Largest differential output after the supply ramp (mV) | 464 (slow) | 475 | 478 (fast) | | extracted transconductors | `make sheet` on f447fcd |
| Final output after the supply ramp, against +150 mV (mV) | -2.9 (slow) | -1.7 | -1.4 (fast) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd |
| Final common mode after the supply ramp, against vcm (mV) | +0.7 (slow) | +3.0 | +4.7 (fast) | -10 to 10 | extracted transconductors | `make sheet` on f447fcd |
| CMFB phase margin, node x loop (deg) | 61.2 (fast at 1.62 V and 0 C) | 65.8 | 69.6 (slow at 85 C) | at least 60 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| CMFB gain margin, node x loop (dB) | 2.9 (fast at 0 C) | 3.7 | 5.4 (fast, passives high, 1.62 V and 0 C) | at least 10, missed | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| CMFB phase margin, output loop (deg) | 92.3 (fast at 1.62 V and 0 C) | 94.0 | 94.7 (fast, passives high, 1.62 V) | | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| CMFB gain margin, output loop (dB) | 4.2 (fast at 0 C) | 5.6 | 7.2 (fast, passives high, 1.62 V) | | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Peaking from vtun to the regulated drain (dB) | 0.00 (slow at 85 C) | 0.11 | 0.28 (slow, passives low) | at most 1 | extracted transconductors | `make sheet` on f447fcd, `make crossings` on 05b361d |
| Active supply current (mA) | 1.302 (fast) | 1.404 | 1.404 (typical) | at most 1.8 at typical | extracted transconductors | `make sheet` on f447fcd |
| Power-down current, vdd pin (nA) | 3.4 (typical) | 3.4 | 3.7 (fast) | at most 2000 (2 uA) at fast | extracted transconductors | `make sheet` on f447fcd |

The THD at the crossings was run only at the retuned vtun and before the last changes, and the supply current was not run at slow. The THD rows come from a transient of 8 periods after 1 us of settling, and the 3 mVpp row shows that the 300 mVpp figure stands well above the simulator's floor. The worst THD, -68.8 dB at slow and 85 C, comes from the PMOS loads running short of headroom at 1.62 V: their margin above saturation at the top of the swing is 201 mV there, against 475 mV at typical, and THD falls by about 11 dB for each 100 mV of it (Design notes, section Load headroom at the low supply). Keep the swing at or below 300 mVpp where the supply can fall to 1.62 V at high temperature. The node x loop of the CMFB keeps its phase margin but only 2.9 to 5.4 dB of gain margin at the resonance of its replica loads and cmc follower, against the 10 dB that the project asks (Design notes, section CMFB loop margins). At 5 MHz and 300 mVpp the second harmonic is -98.6, -100.2 and -96.0 dB at typical, slow and fast (`make harmonics` on the mirrored layout before the C2 trim, Design notes, section Layout).

![Filter response](ac_response.png)

![Gm deviation](gm_deviation.png)

Both curves are drawn by `make plots` from the `ac` and `gm_sweep` runs of `make sheet` on commit f447fcd. The dotted lines of the Gm plot mark the 1.5% limit.

## Untrimmed offset

The block has no offset trim. Its output offset was taken from 50 Monte Carlo samples with the kit's mismatch models at slow (`signoff sim signoff/nevlin.toml mc --corner slow -j 2` within `make sheet` on commit f447fcd, extracted transconductors). Each sample lets the filter settle for 4 us with its input at vcm and takes the differential output over the last 100 ns.

| Figure | Value | Limit |
|---|---|---|
| Output offset, mean (mV) | +0.35 | |
| Output offset, sigma (mV) | 5.02 | at most 4, missed |
| Largest offsets (mV) | -9.14 and +13.22 | |
| Samples with Gm deviation within 2% and offset below 10 mV | 47 of 50 (yield 0.94) | yield at least 0.94 |
| Gm deviation of the transconductor over the samples (%) | 0.30 to 0.34 | |

The three failing samples miss on their offsets alone (+10.21, +10.98 and +13.22 mV), and the yield meets its limit with no sample to spare. The same command on commit 5fffb9f, before the mirror redraw of the transconductor, the C2 trim and the removal of its unused port, read a sigma of 4.22 mV and a yield of 0.98 (Design notes, section Crossings and retuning on the drawn transconductor). Another draw of the same circuit (`--seed 2`) read 4.42 mV with every sample passing, so the sigma lies near 4.7 mV (Design notes, section Offset with the sensing start-up). Plan for an offset of up to about 15 mV at the output, or trim it in the next stage.

## Power-down and wake-up

When you assert pd, the bias block clamps nbias to vss and ptail to vdd, pulls vcm to vss and holds the steered loads off. Switches in each transconductor pull node x and both outputs to vss. The vdd pin then draws 3.4 nA at typical and 3.7 nA at fast (`idd` in `make sheet` on commit f447fcd). The 10 uA into ibias keeps flowing into the reference diode, which lets ptail start the moment pd falls.

![Wake-up](wake_up.png)

The curves show the differential output and its common mode against vcm when pd falls at 0.2 us with +150 mV held at the input (`wake` in `make sheet` on commit f447fcd). The dotted lines mark the end of the wake-up time, when the output stays within 1% of its final value and the common mode within 10 mV. The block wakes in 0.79 to 0.96 us over the corners and the crossings (`make crossings` on commit 05b361d). On the way the differential output swings to 476 mV at typical and to between 410 and 493 mV over the corners and crossings, about three times its final value, because node x winds up while the second integrator is still off (Design notes, section Wake-up overshoot). Your next stage must tolerate that excursion within the first microsecond after release. After a 1 us supply ramp with pd low, the block settles in 0.41 to 0.52 us and peaks at 464 to 478 mV (`powerup` in `make sheet` on commit f447fcd).

## Supply current

The block draws 1.404 mA from vdd at typical and 1.302 mA at fast with +150 mV held at the input and vtun at 0.10 V (`idd` in `make sheet` on commit f447fcd). The benches feed the next section from its own supply, so these figures are the block's own current. The current at slow was not run.

## Area

One transconductor (nevlin_ota) is drawn, and its cell measures 159.0 x 121.6 um (19329 um2) from `make layout` on commit f447fcd. Its p and n halves are mirror images about one vertical axis, and every paired wiring capacitance of its extraction agrees with its partner within 1 fF or 2% (`make symmetry`, Design notes, section Layout). The sign-off run of `signoff/nevlin_ota.toml` in CI on commit 2f72c89 passed Magic DRC with the full rules, the kit's KLayout deck and netgen LVS, and ended in SIGNOFF PASS; density and antenna rules were not run. The CMFBs, the bias block, C1, C2 and the biquad level are not drawn yet, so the area of the whole block is not known.

## Model figures

A Python model of the biquad (`nevlin/model.py`) integrates its two node equations in time, with every part taken from a block simulation at the same corner (Design notes, section Python model). Its pole frequency and Q agree with the transistor filter within 1.1%, but its THD does not meet the 3 dB agreement that the specification asks for, so use the transistor figures above for distortion. The figures below come from the model bench on commit f447fcd (`signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3`), extracted transconductors.

| Figure | typical | slow | fast |
|---|---|---|---|
| Pole frequency, model (Mrad/s) | 63.24 | 66.65 | 53.02 |
| Q, model | 1.332 | 1.267 | 1.400 |
| THD at 1 MHz, 300 mVpp, model and transistors (dB) | -105.6, -93.0 | -78.7, -78.0 | -85.9, -91.5 |
| Pole frequency spread, one sigma (%) | 0.22 | 0.22 | 0.20 |
| Q spread, one sigma | 0.0057 | 0.0052 | 0.0055 |
| Output offset, one sigma (mV) | 4.90 | 4.86 | 5.11 |
| Output noise, 1 kHz to 1 GHz (uV rms) | 851 | 786 | 936 |
| Dynamic range at 300 mVpp (dB) | 41.9 | 42.6 | 41.1 |

The spreads come from 16 fixed-seed mismatch samples of one transconductor, drawn into 400 model filters. The noise is an estimate from .noise of the whole filter with its load and the bench's 500 Ohm source resistors, integrated from 1 kHz to 1 GHz. The dynamic range compares the 106 mV rms of a 300 mVpp sine with that noise.

![THD against amplitude](thd_amplitude.png)

![THD against frequency](thd_frequency.png)

Both plots come from `make model` on commit b19d7fd, whose circuit is that of commit f447fcd; it runs the transistor filter and the model at each point at typical and at ss, 1.62 V, 85 C. The transistor curves are the reliable ones. At typical the THD at 300 mVpp rises from -94.5 dB at 0.1 MHz to -93.0 dB at 1 MHz and -68.3 dB at 5 MHz, and at 1 MHz it grows by 2 to 3 dB per dB of amplitude up to -75.0 dB at 600 mVpp. At ss, 1.62 V, 85 C the 1 MHz figure is -68.8 dB at 300 mVpp and -54.1 dB at 600 mVpp, so keep the swing at or below 300 mVpp where the supply can fall to 1.62 V at high temperature. There the model follows the transistors within 0.6 dB at 300 mVpp; at typical it dips about 12 dB below them near 1 MHz.

## What is not met

The pending list of the sign-off configuration (`signoff/pending`) holds these open items, each with its reason. A run that fails only on them ends in SIGNOFF OPEN.

| Item | Reason |
|---|---|
| offset_sigma | The output offset sigma at slow is 5.02 mV over the 50 samples on the extracted transconductors (`mc` in `make sheet` on commit f447fcd) against the 4 mV budget. Six attempts (4 to 9) did not close the gap. Larger regulation-amplifier inputs raise Q at fast and 0 C or cost regulation or CMFB margin, and a smaller steered share of the load cost CMFB margin (Design notes, section Offset with the sensing start-up). |
| model_thd_agreement | The model's THD at 1 MHz and 300 mVpp misses the transistors by 12.6, 0.7 and 5.6 dB at typical, slow and fast against 3 dB after three attempts on the final circuit; the best worst-corner figure was 5.7 dB. The harmonic budget of the filter's own run shows the model's cells within 15% of each transconductor's third-harmonic current on the transistors' voltages, so the miss lies in the model's own node voltages, where the distortion of gm1 and gm2 nearly cancels (Design notes, sections Python model and Harmonic budget). |
| cmfb_gain_margin, cmfb_gain_margin_temperature_ends | The node x CMFB loop keeps 3.5 to 4.9 dB of gain margin at the three corners and 2.9 dB at fast, 0 C against 10 dB, at the resonance of the replica loads and the cmc follower (Design notes, section CMFB loop margins). Its phase margin meets 60 degrees everywhere. |
| cmfb_local_loop_rows | The replica and follower loop inside each CMFB has no bench in the project; a bench on an earlier structure read 5.9 to 12.1 degrees and 2.1 to 4.9 dB. |
| halved_ptail_mirror_margin | The planted bias-block fault that halves the ptail mirror is caught, but at slow it moves Q by only 1.1 times the row's margin against the two times asked (Design notes, section Planted circuit faults). |
