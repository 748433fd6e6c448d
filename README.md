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

## Results

Every filter figure below simulates the four transconductors from their extracted layout (capacitance only), with the bias block, the two CMFBs and the biquad level as hand-written schematic netlists; the Netlist column says so for each row. The figures come from `make sheet` on commit 8dc6ff7: one `signoff sim signoff/nevlin.toml BENCH --corner CORNER -j 2` run for each bench at each corner its rows are judged at, three runs at a time, and the table printed by `scripts/sheet_table.py` from their folders. They are not a sign-off run; the sign-off is `signoff run`, which CI runs. Typical is tt, 1.8 V, 27 C; the worst column covers typical, slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low), for the rows marked "0 and 85 C" each corner at both temperature ends, and for the row marked "1.62 and 1.98 V" each corner at the four crossings of both supply ends with both temperature ends. Q, the pole and the DC gain are those of the filter's dominant pole pair, from a rational fit of the differential response from 0.1 to 50 MHz.

| Row | Limit | Typical | Worst (where) | Netlist |
|---|---|---|---|---|
| Gm deviation over +-300 mV | at most 1.5% | 0.08% (Gm 91.3 uS) | 0.54% (fast); with vtun held at 0.10 V, 1.58% at fast, 1.62 V, 0 C, missed | extracted transconductor |
| THD, 1 MHz, 300 mVpp differential | at most -50 dB (stretch -58 dB at typical) | -97.0 dB | -83.1 dB (slow) | extracted transconductors |
| THD, 1 MHz, 300 mVpp, at 0 and 85 C | at most -50 dB | | -76.9 dB (slow, 85 C) | extracted transconductors |
| THD of a 3 mVpp input below the full-swing figure | at least 30 dB | 65.3 dB | 65.3 dB (typical) | extracted transconductors |
| Q | 1.216 to 1.428 | 1.337 | 1.369 (fast) | extracted transconductors |
| Q at 0 and 85 C | 1.216 to 1.428 | | 1.264 (slow, 85 C), 1.379 (fast, 0 C) | extracted transconductors |
| Q at 1.62 and 1.98 V with 0 and 85 C | 1.216 to 1.428 | | 1.264 (ss, 1.62 V, 85 C), 1.379 (ff, 1.98 V, 0 C) | extracted transconductors |
| DC gain | -0.5 to 0.5 dB | -0.09 dB | -0.13 dB (slow) | extracted transconductors |
| DC gain at 0 and 85 C | -0.5 to 0.5 dB | | -0.20 dB (slow, 85 C) | extracted transconductors |
| Pole frequency at vtun 0.10 V | 61.11 to 64.89 Mrad/s, typical only | 62.99 Mrad/s | | extracted transconductors |
| Pole at vtun 0.16 V, reachable | at least 63.0 Mrad/s | 100.7 Mrad/s | 84.2 (fast); 66.6 (slow, 85 C) | extracted transconductors |
| Pole at vtun 0.07 V, reachable | at most 63.0 Mrad/s | 44.4 Mrad/s | 46.2 (slow); 58.1 (fast, 0 C) | extracted transconductors |
| Wake-up | at most 2 us | 0.84 us | 0.92 us (fast) | extracted transconductors |
| Wake-up peak over final output | at most 1.4 | 1.24 | 1.28 (fast, 0 C) | extracted transconductors |
| Wake-up dip below zero | at least -15 mV | -0.15 mV | -0.30 mV (slow, 85 C) | extracted transconductors |
| Final output and common mode after wake-up and power-up | within 10 mV of +150 mV and of vcm | -1.5, +2.5 mV | -2.3 mV (slow), +4.0 mV (fast) | extracted transconductors |
| Settling after a 1 us supply ramp | at most 5 us | 0.45 us | 0.52 us (slow) | extracted transconductors |
| Start-up from the latched state, node x and output common mode | within 20 and 10 mV of vcm | +5.9, +2.5 mV | +8.8, +4.0 mV (fast) | extracted transconductors |
| CMFB phase margin, lower loop | at least 60 deg | 64.0 deg | 62.6 deg (slow); 60.3 deg (fast, 0 C) | extracted transconductors |
| CMFB gain margin, lower loop | at least 10 dB | 4.9 dB | 4.7 dB (fast); 4.4 dB (fast, 0 C), missed | extracted transconductors |
| CMFB inner loop, phase and gain margin | at least 60 deg and 10 dB | 9.8 deg, 3.7 dB | 7.6 deg, 2.7 dB (fast, 0 C), missed | extracted transconductors |
| Damping of the common-mode pole pair, node x and output | at least 0.5 | 0.105 at 120 MHz | 0.080 (fast, 0 C), missed | extracted transconductors |
| Peaking, vtun to regulated drain | at most 1 dB | 0.10 dB | 0.10 dB (typical) | extracted transconductors |
| Output common mode at vtun 0.07 and 0.16 V | within 10 mV of vcm | +3.4, +0.2 mV | -4.3 mV (slow, 85 C) | extracted transconductors |
| Monte Carlo yield, 50 seeds | at least 0.94 at slow and at fast | | 0.96 (slow and fast) | extracted transconductors |
| Output offset sigma, 50 seeds | at most 4 mV at slow and at fast | | 4.61 mV (slow), 4.82 mV (fast), missed | extracted transconductors |
| Active supply current | at most 1.8 mA, typical only | 1.341 mA | | extracted transconductors |
| Power-down current, vdd pin | at most 2 uA, fast only | | 4.0 nA (fast) | extracted transconductors |
| Tuning up, stretch | at least 1.25, every corner | 1.60 | 1.34 (fast); 1.06 (slow, 85 C) and 1.19 (typical, 85 C), missed | extracted transconductors |
| Tuning down, stretch | at most 0.75, every corner | 0.70 | 0.734 (slow); 0.922 (fast, 0 C) and 0.822 (typical, 0 C), missed | extracted transconductors |
| Model THD against transistors, 1 MHz, 300 mVpp | at most 3 dB | 4.1 dB (model -101.1, transistors -97.0 dB) | 10.8 dB (fast), missed | extracted transconductors |

The Gm phase at 10.03 MHz is -1.21 degrees at typical, -0.94 at slow and -1.84 at fast (`gm_sweep`); the Q spread above absorbs it through C2/C1. Fast, 1.62 V, 0 C is a crossing that the sheet does not run: there the Gm deviation is 1.58% with vtun held at 0.10 V and 1.10% at 0.0760 V, the vtun that tunes the pole to 63.0 Mrad/s (`signoff sim signoff/nevlin.toml gm_sweep --corner fast --at vdd=1.62 --at temp=0` on commit 8dc6ff7, with `--at vtun_dc=0.07595` for the second), so operate the block at the vtun that your tuning loop sets. The tuning rows were run at the corners and their temperature ends only. The model row comes from `signoff sim signoff/nevlin.toml model --corner typical,slow,fast -j 3` on commit 8dc6ff7: 4.1, 1.1 and 10.8 dB at typical, slow and fast.

Beside the rows, the thd bench prints the headroom of the output cells' PMOS loads: the source-drain voltage above saturation at the highest instantaneous output of the full-swing run, 523 mV at typical and 263 mV at ss, 1.62 V, 85 C, where THD is -76.9 dB. The vcm diodes set it (design notes, Operating point). The wake bench holds each node pair shorted until both common modes are up, so the differential output peaks at 1.19 to 1.28 times its final value over the corners and temperature ends, against 3.2 times before the hold (design notes, Wake-up hold). At 5 MHz and 300 mVpp the second harmonic of the filter was -98.6, -100.2 and -96.0 dB at typical, slow and fast (`make harmonics` on the mirrored layout before the C2 trim, design notes, Layout), and it was not run again.

These items stand in `signoff/pending`, each with its reason, and CI prints the list: the output offset rows; the model's THD agreement; the CMFB gain margin, the inner loops and the damping of the common-mode pole pair, which need a redesigned control: two were built and neither was merged, the second because it has a stable latched state at fast (design notes, Loads and common-mode control); the planted halved ptail mirror, which is caught at typical and fast but moves Q by less than twice the row's margin at typical and slow; the Gm deviation at fast, 1.62 V, 0 C with vtun held at 0.10 V; the node x loop's phase margin at the same crossing; and the tuning stretch at the temperature ends. The datasheet (`doc/datasheet.md`) gives every figure with its run. `make crossings` carries the same rows to the crossings of supply, temperature and passives that the three corners do not reach (commands of the target run on commit 8dc6ff7); there the CMFB gain margin misses as at the corners, pole_frequency misses where the tuning loop has not yet acted, and the node x loop reads 58.8 and 59.0 degrees at ff, 1.62 V, 0 C with passives nominal and high, under the 60 degrees of its temperature-end row, which is judged at the corners only (datasheet, Performance).

![Filter response](doc/ac_response.png)

![Gm deviation](doc/gm_deviation.png)

Both plots are drawn by `scripts/plot_datasheet.py` (`make plots`) from the `ac` and `gm_sweep` runs above.

## Commands

| Command | What it does |
|---|---|
| `make` | draws the transconductor, runs every filter bench at typical in one parallel `signoff sim` call (`-j $(nproc)`, into `build/typical`) and prints its rows, saying which cells were simulated from their extraction |
| `make test` | runs the extractor, model and netlist tests (pytest), then `signoff run` on each configuration in `signoff/`, then `make symmetry` |
| `make symmetry` | compares every wiring capacitance of the extracted transconductor, to ground and between nets, with its p/n partner (within 1 fF or 2%); it reads the extraction that `signoff run signoff/nevlin_ota.toml` leaves |
| `make layout` | draws `nevlin_ota` from its netlist into `build/layout/nevlin_ota.gds` |
| `make layout-plot` | draws the picture of the layout in `doc/nevlin_ota_layout.png` |
| `make characterize` | sweeps the bare triode pair at the three corners |
| `make crossings` | runs the shortest benches at the crossings of supply, temperature and passives that the three corners do not reach, and lists the rows missed there |
| `make retune` | finds the vtun that restores 63.0 Mrad/s at every corner and crossing, and runs Gm deviation and THD there (`build/retune/retune.md`) |
| `make sheet` | runs every filter bench at each corner its rows are judged at, one run each, and prints the table below (`build/sheet/table.md`) |
| `make plots` | draws the curves below from the runs of `make sheet` |
| `make model` | runs the transistor filter and the model at 30 to 600 mVpp and 0.1 to 5 MHz, at typical and at ss, 1.62 V, 85 C, and draws `doc/thd_amplitude.png` and `doc/thd_frequency.png` (`build/model/records.md`) |
| `make harmonics` | THD, H2 and H3 at 5 MHz, 300 mVpp, on the extracted transconductors at the three corners (`build/harmonics`) |
| `make budget` | the harmonic budget of the filter's THD run at typical, slow, fast and ss, 1.62 V, 85 C: each block's nonlinear residual carried to the output, beside the model's cell on the same voltages (`build/budget/NAME/spec/budget/*/budget.md`); it exits non-zero when the 3 mVpp floor test fails |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only items that stand in `signoff/pending`, which lists every unmet row and every part of the specification not built yet, with its reason. CI (`.ci/run`) installs the Python packages in `requirements.txt`, runs `make test` and prints that list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, common mode held at vcm |
| vtun | input | tuning voltage, 0.07 to 0.16 V, 0.10 V nominal, drives gates only |
| ibias | input | 10 uA reference sourced into the pin from its own supply |
| pd | input | power-down, active high, CMOS level |
| vcm | output | common-mode reference, drives gates only |
| vdd, vss | supply | 1.62 to 1.98 V |

A positive differential input drives current into outp. In power-down the vdd current is the vdd pin alone, since the reference current flows from ibias into a diode to vss.

## Blocks

| Cell | Count | Contents |
|---|---|---|
| `nevlin_ota` | 4 | triode pair of four fingers a side with neutralizing MOS capacitors, two PMOS-input regulation amplifiers driving NMOS cascodes, feed-forward capacitors to the cascode gates, source followers into a PMOS subthreshold pair, fixed loads on pbias and steered loads on cmc, power-down switches; drawn by `layout/nevlin_ota.py` |
| `nevlin_cmfb` | 2 | differential-difference amplifier against vcm, a replica of the steered loads and a follower driving cmc, and a start-up helper that senses cmc and adds only the excess of a copied steered current over a threshold |
| `nevlin_bias` | 1 | reference diode, ptail and nbias mirrors, vcm replica, pbias from a replica triode branch of the same fingers regulated at vtun, pd inverter and clamps |
| `nevlin_biquad` | 1 | four transconductors, two CMFBs, the bias block, C1 and C2 as antiparallel MIM halves, grounded MIMs for the CMFB loops, and the wake-up hold (`nevlin_hold`): a transmission gate across each node pair and a common-mode detector that releases them |

Internal bias lines:

| Line | Promise |
|---|---|
| nbias | an nfet_01v8 W=2 L=2 with its gate on nbias carries 5 uA |
| ptail | a pfet_01v8 W=4 L=2 with its gate on ptail carries 5 uA |
| pbias | a fixed load (pfet_01v8 W=90 L=3) carries half the current of one triode device at vcm and vtun |
| cmc | steered loads (pfet_01v8 W=30 L=2), one line for each node pair |
| pdb | pd inverted |

The port `pcas` of the first plan is replaced by `ptail`, and `nevlin_bias` takes `vtun`, because pbias follows it. This table is the reference for the ports.

## Mobility compensation

The operating point comes from a DC sweep of the bare triode pair (`benches/triode_pair.sp`, run at each corner by `make characterize`), four fingers a side as in the transconductor, with its drains held at vtun = 0.10 V and vcm at the extrapolated threshold plus 0.46 V. The same bench fits theta to Id = beta (Vov Vds - Vds^2/2) / (1 + theta Vov) at Vds = vtun over vcm +-150 mV.

| Corner | theta (1/V) | a3/a1 of the bare pair (1/V^2) | third-order sign | bare Gm deviation (%) | knee margin at +-300 mV (mV) |
|---|---|---|---|---|---|
| typical | 0.204 | +0.0073 | expansive | 0.17 | 177 |
| slow | 0.194 | -0.0083 | compressive | 0.24 | 169 |
| fast | 0.259 | +0.0364 | expansive | 0.88 | 192 |

These figures are from `make characterize` (`signoff sim signoff/nevlin.toml triode_pair --corner CORNER`, schematic) on commit 5fffb9f. In SKY130 the knee's compression nearly cancels the mobility term at typical, so the bare pair's sign changes across the corners, and the largest deviation is the expansive one at fast. The subthreshold pair is therefore connected so that its tanh adds to Gm, which gives a compressive cubic: each PMOS drain feeds the regulated node of the triode device on its own input. With the drains swapped the pair subtracted from Gm and made the cubic expansive, which was checked by simulation on the first circuit.

With the fitted theta of the first circuit (0.210 /V at vtun 0.11 V and a single device a side), eq. (6) of the reference paper (Section II.1) gives a3 = 1.64 uA/V^3 for the triode pair, and the cancellation condition of eq. (15) (Section III), with a follower gain of 0.823 and n = 2.15, gives a subthreshold tail of 12 nA. Expressed as the paper's triode-to-subthreshold W/L ratio, that is 3.3. The DC sweep of the whole transconductor settled the tail at 25 nA, a ratio of 1.6, which minimizes the worst Gm deviation over the three corners at nominal vtun and at the vtun that restores 90 uS. The paper's own values of 6 and 4 belong to another process. The tail was kept at 25 nA for the fingered pair at 0.10 V, whose compensated deviation on the drawn transconductor is 0.11, 0.31 and 0.79% at typical, slow and fast (`make sheet` on commit f447fcd).

## Layout

![nevlin_ota layout](doc/nevlin_ota_layout.png)

`layout/nevlin_ota.py` draws one transconductor with the klayout module. It reads each device's nets, W and L from `spice/nevlin_ota.spice` and places it by its instance name, so a size changed in the netlist is drawn at the next `make layout`; a device with no place, a size it cannot read, a port that reaches no device or a missing file stops it with an error. The p and n halves are mirror images about one vertical axis: each p device and its n partner form a common centroid across the axis (ABBA on the left, BAAB on the right), and each p net runs on the same track heights as its partner, with the same neighbours. Only a 1.7 um met3 bridge and a 0.34 um jog at the axis are not mirrored. The cell is 159.0 x 121.6 um (19329 um2). `make symmetry`, which CI runs after the sign-off runs, finds all 76 paired capacitances of the extraction within 1 fF or 2%, the largest difference being 0.12 fF (design notes, Layout).

The sign-off run of `signoff/nevlin_ota.toml` in CI runs Magic DRC with the full rules and the kit's KLayout deck and netgen LVS on the drawn cell, and passed them on commit 2f72c89; density and antenna rules are not run. On the extracted netlist (capacitance only) the Gm deviation is 0.11, 0.31 and 0.79% with Gm 90.0, 101.7 and 70.6 uS at typical, slow and fast, and the Gm phase at 10.03 MHz is -1.12, -0.84 and -1.74 degrees (`gm_sweep` in `make sheet` on commit f447fcd). Every filter bench simulates the four transconductors from this extraction; the bias block, the CMFBs and the biquad level stay schematic. The planted layout fault (`tests/faults/crossed_centroid_drains.patch`) crosses the drains of the second finger pair of every ABBA sequence on the left half of the layout script and is caught by LVS; the circuit fault (`tests/faults/swapped_replica_inputs.patch`) swaps the inputs of the bias block's replica amplifier and fails the regulation peaking row. The second circuit fault (`tests/faults/halved_ptail_mirror.patch`) draws the bias block's ptail diodes at twice their width, which leaves every ptail copy about half its current and raises Q to 1.432 at typical, 1.382 at slow and 1.501 at fast (`signoff sim signoff/nevlin.toml ac` on a patched copy of commit 8dc6ff7, extracted transconductors), so it fails the q_factor row at typical and fast; at slow Q stays inside the row and at typical it moves by 1.05 times the row's margin, which stands in `signoff/pending` (design notes, section Planted circuit faults).

## Documents

- `doc/datasheet.md`: the integrator's guide, with every figure and the run that made it.
- `doc/design_notes.md`: design failures with their causes and fixes.
- `doc/design_review.rst`: the review findings and the runs that cover them.

The reference paper is cited as "Design of an OTA Improving Linearity with a Mobility Compensation Technique" (Korean, by title in translation).
