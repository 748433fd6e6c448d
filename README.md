# Nevlin

Nevlin is a hard macro for the analog front end of a disk and optical-storage read channel. It is the Q = 1.3219 biquad of a 9th-order Bessel low-pass prefilter, built as a fully differential gm-C section in SKY130 at 1.8 V with its pole at 63.0 Mrad/s (10.03 MHz). Its transconductor is a grounded-source triode pair whose drains are held at vtun by local regulation loops, so Gm = beta vtun, with a tailed subthreshold pair in parallel that cancels the third-order term left in the triode pair. Its main figure is distortion at full swing.

```
                 +-------------------------- nevlin_biquad ---------------------------+
                 |                                                                    |
  inp, inn ----->|-- gm1 --+-- xp, xn --+-- gm3 --+-- outp, outn --+------------------|-----> outp, outn
                 |         |    C1      |         |      C2        |                  |
                 |         +---- gm2 <--|---------+----------------+ (crossed)        |
                 |                      |         +---- gm4 <------+ (crossed, damping)
                 |   CMFB x on xp, xn --+         CMFB out on outp, outn              |
                 |                                                                    |
  ibias, vtun, pd --> nevlin_bias --> vcm, nbias, ptail, pbias, pdb -----------------|-----> vcm
                 +--------------------------------------------------------------------+
```

## Results at typical

The figures below are schematic: transistor-level ngspice runs of the hand-written netlists with junction areas and estimated wire loads, since nothing is drawn yet. They come from `signoff run signoff/nevlin.toml` on commit 88acf26, run from a clean clone by `.ci/run` (`build/signoff/nevlin/spec/table.md` and `values.csv`). Typical is tt, 1.8 V, 27 C; the worst column covers typical, slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 85 C).

| Row | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Gm deviation over +-300 mV | at most 1.5% | 0.12% (Gm 90.4 uS) | 0.55% (fast) |
| THD, 1 MHz, 300 mVpp differential | at most -50 dB (stretch -58 dB) | -75.3 dB | -71.7 dB (fast) |
| Q | 1.216 to 1.428 | 1.321 | 1.253 (slow) |
| DC gain | -0.5 to 0.5 dB | -0.19 dB | -0.28 dB (slow) |
| Pole frequency at vtun 0.11 V | 61.11 to 64.89 Mrad/s, typical only | 63.08 Mrad/s | |
| Wake-up | at most 2 us | 0.67 us | 0.73 us (fast) |
| Settling after a 1 us supply ramp | at most 5 us | 0.30 us | 0.34 us (slow) |
| CMFB phase margin, lower loop | at least 60 deg | 63.6 deg | 61.9 deg (slow) |
| Peaking, vtun to regulated drain | at most 1 dB | 0.68 dB | 0.68 dB (typical) |
| Monte Carlo yield, 50 seeds | at least 0.94, slow only | | 0.96 (slow) |
| Active supply current | at most 1.8 mA, typical only | 1.165 mA | |
| Power-down current, vdd pin | at most 2 uA, fast only | | 3.1 nA (fast) |
| Tuning up, stretch | at least 1.25 | 1.45 | 1.21 (fast), missed |
| Tuning down, stretch | at most 0.75 | 0.69 | 0.72 (slow) |
| Model THD against transistors | at most 3 dB | not built | |

The project's own rows hold too: the 3 mVpp THD reads 75.6 dB below the full-swing figure at typical, and after wake-up, power-up and at both vtun ends the output sits within 10 mV of +150 mV and of vcm at every corner. The Gm phase at 10.03 MHz is -0.24 degrees at typical (`gm_sweep`). Only the model row is open, with the parts listed in `signoff/pending`.

Note that in `mc` and in `tune` at slow some operating points converge only through ngspice's transient fallback, which the sign-off run notes. The Monte Carlo figures are taken after a 4 us transient, so they do not rest on that operating point. The tuning ratios at slow do. Their quotient, 1.537 over 0.721 or 2.13, equals the vtun ratio of the range (0.16 V over 0.075 V), as Gm = beta vtun predicts.

![Filter response](doc/ac_response.png)

![Gm deviation](doc/gm_deviation.png)

Both plots are drawn by `scripts/plot_datasheet.py` (`make plots`) from the same sign-off run.

## Commands

| Command | What it does |
|---|---|
| `make` | runs every filter bench at typical with `signoff sim` and prints its rows |
| `make test` | runs the extractor tests (pytest), then `signoff run` on each configuration in `signoff/` |
| `make characterize` | sweeps the bare triode pair at the three corners |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items that stand in `signoff/pending`, which lists every unmet row and every part of the specification not built yet, with its reason. CI (`.ci/run`) installs the Python packages in `requirements.txt`, runs `make test` and prints that list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, common mode held at vcm |
| vtun | input | tuning voltage, 0.075 to 0.16 V, 0.11 V nominal, drives gates only |
| ibias | input | 10 uA reference sourced into the pin from its own supply |
| pd | input | power-down, active high, CMOS level |
| vcm | output | common-mode reference, drives gates only |
| vdd, vss | supply | 1.62 to 1.98 V |

A positive differential input drives current into outp. In power-down the vdd current is the vdd pin alone, since the reference current flows from ibias into a diode to vss.

## Blocks

| Cell | Count | Contents |
|---|---|---|
| `nevlin_ota` | 4 | triode pair with neutralizing MOS capacitors, two PMOS-input regulation amplifiers driving NMOS cascodes, feed-forward capacitors to the cascode gates, source followers into a PMOS subthreshold pair, fixed loads on pbias and steered loads on cmc, power-down switches |
| `nevlin_cmfb` | 2 | differential-difference amplifier against vcm with a start-up helper pair, a replica of the steered loads and a follower driving cmc |
| `nevlin_bias` | 1 | reference diode, ptail and nbias mirrors, vcm replica, pbias from a replica triode branch regulated at vtun, pd inverter and clamps |
| `nevlin_biquad` | 1 | four transconductors, two CMFBs, the bias block, C1 and C2 as antiparallel MIM halves, grounded MIMs for the CMFB loops |

Internal bias lines:

| Line | Promise |
|---|---|
| nbias | an nfet_01v8 W=2 L=2 with its gate on nbias carries 5 uA |
| ptail | a pfet_01v8 W=4 L=2 with its gate on ptail carries 5 uA |
| pbias | a fixed load (pfet_01v8 W=30 L=2) carries half the current of one triode device at vcm and vtun |
| cmc | steered loads (pfet_01v8 W=30 L=2), one line for each node pair |
| pdb | pd inverted |

The port `pcas` of the first plan is replaced by `ptail`, and `nevlin_bias` takes `vtun`, because pbias follows it. This table is the reference for the ports.

## Mobility compensation

The operating point comes from a DC sweep of the bare triode pair (`benches/triode_pair.sp`, run at each corner by `make characterize`), with its drains held at 0.11 V and vcm at the extrapolated threshold plus 0.46 V. The same bench fits theta to Id = beta (Vov Vds - Vds^2/2) / (1 + theta Vov) at Vds = vtun over vcm +-150 mV.

| Corner | theta (1/V) | a3/a1 of the bare pair (1/V^2) | third-order sign | bare Gm deviation (%) | knee margin at +-300 mV (mV) |
|---|---|---|---|---|---|
| typical | 0.210 | -0.00011 | compressive | 0.04 | 170 |
| slow | 0.206 | -0.0147 | compressive | 0.42 | 162 |
| fast | 0.251 | +0.0277 | expansive | 0.64 | 185 |

These figures are from `signoff sim signoff/nevlin.toml triode_pair` at each corner, schematic. In SKY130 the knee's compression nearly cancels the mobility term at typical, so the bare pair's sign changes across the corners, and the largest deviation is the expansive one at fast. The subthreshold pair is therefore connected so that its tanh adds to Gm, which gives a compressive cubic: each PMOS drain feeds the regulated node of the triode device on its own input. With the drains swapped the pair subtracted from Gm and made the cubic expansive, which was checked by simulation.

With the fitted theta, eq. (6) of the reference paper (Section II.1) gives a3 = 1.64 uA/V^3 for the triode pair, and the cancellation condition of eq. (15) (Section III), with a follower gain of 0.823 and n = 2.15, gives a subthreshold tail of 12 nA. Expressed as the paper's triode-to-subthreshold W/L ratio, that is 3.3. The DC sweep of the whole transconductor settled the tail at 25 nA, a ratio of 1.6, which minimizes the worst Gm deviation over the three corners at nominal vtun and at the vtun that restores 90 uS. The paper's own values of 6 and 4 belong to another process.

## Documents

- `doc/design_notes.md`: design failures with their causes and fixes.
- `doc/design_review.rst`: the review findings and the runs that cover them.

The reference paper is cited as "Design of an OTA Improving Linearity with a Mobility Compensation Technique" (Korean, by title in translation).
