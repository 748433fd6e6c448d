Design review
=============

The plan was reviewed before design work by reading it against the
specification. Each finding below gives the failing case that was worked
through, its severity, the fix taken in the circuit or the benches, and the
run that covers it. Cases R9 to R11 came from a second reading of the plan.
Bench names refer to the benches in ``signoff/nevlin.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, 0.30 V overdrive and vtun 0.15 V: the low-side triode
       device sits on its saturation knee at -300 mV, so the bare pair is
       compressive and a tanh pair would add to the error.
     - Blocks Gm deviation and yield
     - Overdrive 0.46 V at vcm, vtun 0.11 V (0.10 V since R14). The bare
       pair's third-order sign and knee margins are printed from a sweep
       at every corner, and the subthreshold pair is connected with the
       polarity that the sweep calls for.
     - ``triode_pair`` at every corner (``make characterize``);
       ``gm_sweep`` at every corner
   * - R2
     - Monte Carlo at slow with small amplifier inputs and loads: output
       offset sigma of 8 to 16 mV, so well under 47 of 50 samples pass.
     - Blocks yield
     - Regulation-amplifier inputs of 200 um2 and steered loads of
       29 um2, settled by three recorded Monte Carlo attempts.
     - ``mc`` (50 seeds at slow)
   * - R3
     - Regulation loop with 100 MHz unity gain: 1.35 degrees of Gm lag at
       10.03 MHz, and Q rises by about 5%.
     - Risks Q
     - Loop set by its phase at 10.03 MHz; ω0 and Q are taken from a fitted
       pole pair.
     - ``gm_sweep`` prints the Gm phase at 10.03 MHz; ``ac`` and
       ``reg_loop`` at every corner
   * - R4
     - Loads sized for matching put 2 to 4 pF on cmc, so the CMFB's second
       pole falls below crossover.
     - Blocks CMFB margin
     - Loads split into a fixed part on pbias and a steered part on cmc;
       cmc driven from a low-impedance follower; grounded MIMs at each node
       pair, absorbed into C1 and C2.
     - ``cmfb_loop`` at every corner
   * - R5
     - At 1 MHz the output THD is estimated at -75 to -90 dB, near the
       transient's numerical floor.
     - Risks model agreement
     - Tight tolerances, 0.5 ns steps, 1 us settling and 8 periods; a
       3 mVpp run must read at least 30 dB lower.
     - ``thd`` with the ``thd_floor`` row
   * - R6
     - Fast corner with low capacitors: restoring 63.0 Mrad/s needs vtun
       beyond its range, and the knee then costs Gm linearity.
     - Risks Gm deviation and tuning
     - vtun range 0.075 to 0.16 V; tuning ratios are taken against
       63.0 Mrad/s.
     - ``tune`` at every corner
   * - R7
     - Power-down at fast with nbias on the live reference diode: every
       branch on nbias keeps drawing current.
     - Risks power-down current
     - nbias has its own diode, clamped to vss in power-down; the
       reference flows from its own source into a diode to vss.
     - ``idd`` at fast
   * - R8
     - The positive common-mode loop through gm2 and gm3 couples the two
       CMFB loops, so a loop tuned alone reads 48 degrees in the filter.
     - Risks CMFB margin
     - Each loop is broken in the whole filter with the other closed, and
       the lower margin is reported.
     - ``cmfb_loop`` at every corner
   * - R9
     - Power-down release with both node pairs at vss: node x can latch low
       with the output 0.28 V above vcm when the steered loads supply only
       twice their nominal current.
     - Blocks wake-up
     - The steered load is as strong as the fixed one, and a start-up
       helper in the CMFB raises the steered current when both nodes sit
       below vcm. The wake-up and power-up benches check the final output
       against +150 mV and vcm.
     - ``wake`` and ``powerup`` with the final-output rows
   * - R10
     - Fixed loads biased from the 10 uA reference do not follow vtun, so
       a 25% lower vtun leaves 5.5 uA per side that the CMFB cannot remove.
     - Risks tuning and wake-up
     - pbias comes from a replica triode branch whose drain is regulated
       at vtun, and the CMFB balance current is taken from pbias.
     - ``tune`` at every corner with the output common mode at both vtun
       ends (``tuned_common_mode_low`` and ``_high`` rows)
   * - R11
     - Gm deviation is judged on the schematic, though the specification
       asks for the extracted transconductor.
     - Risks Gm deviation
     - The transconductor is drawn by ``layout/nevlin_ota.py``, and its own
       configuration of kind analog judges gm_deviation on the extracted
       netlist, with DRC and LVS.
     - ``signoff/nevlin_ota.toml`` at every corner

Review of the first circuit
---------------------------

The first circuit was run at conditions inside the specification's ranges
that the three locked corners do not reach, and copies of it were run with
one part changed. Cases R17 to R20 came from a reading of the plan for the
drawn transconductor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Typical, 300 mVpp: the CMFB start-up pair had its gates on the node
       pairs and switched with the differential swing, so THD was -84.9,
       -75.3 and -57.2 dB at 0.1, 1 and 5 MHz.
     - Sets the main figure
     - The start-up helper senses cmc alone and mirrors only the excess of
       a copied steered current over a threshold into the summing node.
       Nothing on the node pairs moves with the differential signal. The
       remaining THD is traced in the design notes.
     - ``thd`` at every corner; ``wake`` and ``powerup`` with their
       final-output rows
   * - R13
     - ss, 1.62 V, 85 C: each output was 0.3 to 0.5 MOhm, so Q fell to
       1.179 and the DC gain to -0.457 dB.
     - Blocks Q
     - Fixed loads W=90 L=3 with a lower saturation voltage, which halves
       their conductance at that corner; C2/C1 centred on the Q spread.
     - ``q_factor_temperature_ends`` and
       ``dc_gain_temperature_ends`` (ac at 0 and 85 C, every corner)
   * - R14
     - ss, 1.62 V, 85 C: the pole reached only 60.6 Mrad/s at the top of
       the vtun range.
     - Blocks tuning
     - Triode device 10% wider, nominal vtun 0.10 V, range 0.07 to
       0.16 V, with the knee rule kept at 0.16 V.
     - ``pole_reachable_top`` and ``_bottom`` rows on ``tune`` at every
       corner and at 0 and 85 C; ``make retune``
   * - R15
     - ff, 1.98 V, 0 C: the lower CMFB margin was 60.8 degrees, and the
       loop bench held the copied loads' drains at vcm.
     - Risks CMFB margin
     - The loop bench drives the steered loads of a whole copy of the
       filter core; stronger cmc followers and wider sense devices restore
       the margin.
     - ``cmfb_phase_margin`` and ``cmfb_phase_margin_temperature_ends``
   * - R16
     - A model built on the static Gm curve alone gives -99 dB at 1 MHz,
       14 to 24 dB below the transistors.
     - Risks model agreement
     - R12 first. The model takes the output-voltage dependence, the
       output admittance, the common-mode loops with the input common-mode
       dependence of Gm, and the third-order current of a transconductor
       under the tone, each from a block run at the same corner. Its THD
       is still 4.1 to 5.3 dB from the transistors after four attempts
       (design notes, Python model).
     - ``model`` at every corner (``model_thd_agreement``, in
       ``signoff/pending``); ``make model``
   * - R17
     - Once the transconductor is drawn, a fault patched into its schematic
       no longer reaches a filter bench.
     - Fault never caught
     - The circuit fault now swaps the inputs of the bias block's replica
       amplifier, which stays schematic. The layout fault is a patch to the
       layout script, rebuilt by ``make layout``.
     - ``[[fault]]`` entries of both configurations
   * - R18
     - A swapped subthreshold pair or a tail ten times too large moves the
       worst Gm deviation to under 1.5%, so no row flips.
     - Fault never caught
     - The circuit fault raises the regulation peaking to about 60 dB
       against a row limit of 1 dB with 0.9 dB to spare. The second
       circuit fault, ptail diodes of twice the width, raises Q by 2.3
       times its margin at typical and 13.0 times at fast, but only 1.1
       times at slow, where no row but the barely met tuning_down moves by
       twice its margin; that shortfall is listed in ``signoff/pending``
       (design notes, Planted circuit faults). The layout fault crosses
       drains, which LVS reports.
     - ``regulation_peaking``; ``q_factor``; LVS of
       ``signoff/nevlin_ota.toml``
   * - R19
     - Output offset sigma of 5.2 mV at slow leaves about a 29% chance that
       a new draw of 50 samples fails the yield row.
     - Risks yield
     - Steered loads of twice the area at L=2 with a stronger cmc
       follower (attempts 7 to 9 in the design notes). The sigma read
       4.22 mV with the first drawn transconductor and 5.23 mV on the
       schematic, and reads 5.02 mV with a yield of 0.94, at its limit,
       on the final circuit (``mc`` in ``make sheet`` on commit f447fcd),
       so the 4 mV budget is still missed, the row stays in
       ``signoff/pending`` and the risk to the yield row stands.
     - ``offset_sigma`` (sigma over the 50 samples of ``mc`` at slow)
   * - R20
     - Common centroid splits each triode device into narrow fingers, which
       carry less current than the full-width replica that sets the fixed
       loads.
     - Risks common mode and pole
     - The schematic, the bias replica and the characterization bench use
       the same four fingers, held equal by a test.
     - ``tests/test_triode_fingers.py``; wake, powerup and tune
       common-mode rows on the drawn transconductor

Review of the model against the circuit
---------------------------------------

The built filter, its drawn transconductor and its model were run against
each other. Cases R21 to R26 came from those runs, and R27 to R30 from a
reading of the plan that answered them, which corrected how the budget and
the loop margins must be measured. Where a case is still open, its row
stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The model's THD at 1 MHz, 300 mVpp misses the transistors by 4 to
       5 dB, and against frequency it dips where the transistors rise, so
       one mechanism has the wrong size or phase; at ss, 1.62 V, 85 C it is
       9 dB low even at 0.1 MHz.
     - Blocks the model row
     - A harmonic budget of the filter's own THD run (design notes,
       Harmonic budget) adds up to the transistor THD within 0.1 dB at
       typical, slow, fast and ss, 1.62 V, 85 C, and names the
       transconductors' differential output residuals as the source of H3.
       The model's cell, evaluated on the recorded port voltages, gives
       each transconductor's third-harmonic residual within 15% and 8
       degrees, and the budget with it lands within 2.2 dB of the
       transistor THD at typical, slow and fast; the rest of the miss is the
       near cancellation of gm1 and gm2 at typical and fast, which the
       model's own node voltages do not reproduce. Three attempts on the mended
       circuit did not meet 3 dB at every corner, so the row stays open
       (design notes, Python model).
     - ``model`` at every corner (``model_thd_agreement``, in
       ``signoff/pending``); ``make budget``
   * - R22
     - At ss, 1.62 V, 85 C the PMOS loads keep only about 0.19 V above
       saturation at the top of the swing, and THD there is -68.5 dB.
     - Distortion at the low supply
     - The thd bench prints the loads' margin from copies of the fixed and
       steered loads at the same operating point, and THD against it was
       recorded over a supply sweep at ss, 85 C (about 11 dB for each
       100 mV). Eight load resizes were tried and none reaches -75 dB;
       the circuit keeps its loads (design notes, Load headroom at the low
       supply).
     - ``thd`` (``load_margin_mv``); ``thd_1mhz_temperature_ends`` at every
       corner
   * - R23
     - Paired nets of the drawn transconductor carry unequal wiring
       capacitance (outp 70.5 against outn 62.5 fF), which gives a second
       harmonic of -67.7 dB at 5 MHz at fast.
     - Even-order distortion
     - The p and n halves are drawn as mirror images about one axis. All 76
       paired capacitances agree within 1 fF or 2%, the largest difference
       being 0.12 fF, and the second harmonic at 5 MHz falls to -96.0 dB at
       fast and -100.2 dB at slow (design notes, Layout).
     - ``make symmetry`` after ``signoff run`` in CI; ``make harmonics``
   * - R24
     - The lower CMFB loop keeps only 5.6 to 7.1 dB of gain margin at the
       resonance of the replica loads and the cmc follower, and no row
       judges it.
     - Common-mode ringing
     - Rows of at least 10 dB at every corner and temperature end, read on
       the drawn transconductor. They read 3.5 to 4.9 dB at the three
       corners and 2.9 dB at fast, 0 C (``cmfb_loop`` on commit f447fcd);
       every knob tried cost outer phase margin below 60 degrees
       or stayed under 10 dB, so both rows stay open (design notes, CMFB
       loop margins).
     - ``cmfb_gain_margin`` and ``cmfb_gain_margin_temperature_ends`` (in
       ``signoff/pending``)
   * - R25
     - After power-down is released with +150 mV held at the input, the
       output swings to about 460 mV before settling at 150 mV.
     - Start-up step to the next stage
     - The wake bench prints the peak. The mechanism is found: pbias slews
       slowly, the CMFB tails mirror it, and gm1 winds node x up while
       gm3 is still off. A pull-down on pbias moved the peak in time but
       not in size, and the sequenced release that would mend it is not
       built (design notes, Wake-up overshoot).
     - ``wake`` and ``powerup`` (``peak_mv``, ``peak_ratio``)
   * - R26
     - nevlin_ota has a port pdb that reaches no device.
     - Untidy interface
     - The port is removed from the cell and from every instance, and the
       layout script stops on a port that reaches no device.
     - LVS of ``signoff/nevlin_ota.toml``
   * - R27
     - Recorded third-harmonic currents carried through the closed-loop
       transfer impedance count the feedback of gm2 and gm4 twice, and a
       0 V probe on 78 uA resolves only about 0.8 nA at reltol 1e-5.
     - Budget that cannot close
     - The budget injects only each block's nonlinear residual, its
       recorded current less its own small-signal admittance at the same
       operating point times its recorded pin voltages, through the
       linearised filter, and sums the parts as complex numbers. The probed
       decks run at reltol 1e-8, and the budget closes within 0.1 dB at all
       four conditions. The floor test at 3 mVpp fails at all four on the
       final circuit, on residuals of a few fA that sit at -197 dBc or
       below at the output, so ``make budget`` exits non-zero; every
       residual above -197 dBc falls by at least 33 dB (design notes,
       Harmonic budget).
     - ``make budget``
   * - R28
     - A probe at the CMFB output records gate current that never reaches
       the nodes, and the model's cell has no cmc input, so common-mode
       current would be charged to the transconductors.
     - Budget that names the wrong block
     - The probes sit at each cell's cmc pin, at the CMFB sense inputs and
       at the next stage's inputs, and a block run with cmc stepped gives
       the cell's cmc term. Its nonlinear part is below 1e-9 nA, so the
       term adds nothing to the differential current.
     - ``make budget`` (``cmc_step.sp``)
   * - R29
     - Equal totals hide unequal couplings, a pytest that reads the
       extraction runs before it exists, and a mirrored layout stops the
       layout fault's patch from applying.
     - Symmetry check that cannot fail
     - ``make symmetry`` compares each coupling and each capacitance to
       ground with its p/n partner in the extraction that ``signoff run``
       leaves, after it. The layout fault was derived again on the
       mirrored script and is caught by LVS.
     - ``make symmetry`` in CI; ``[[fault]]`` of
       ``signoff/nevlin_ota.toml``
   * - R30
     - The outer CMFB gain margin is read through the replica and follower
       loop, which stays closed inside the break and is not shown stable.
     - Margin with no meaning
     - The outer gain margin is read at the -180 degree crossing of the
       loop phase. A bench that broke the local loop at the follower gate
       read 5.9 to 12.1 degrees and 2.1 to 4.9 dB. The ``local_loop``
       bench now breaks it inside a copy of the CMFB at the follower gate,
       with a voltage and a current injection so that the gate's load is
       kept, and its rows stand in ``signoff/pending`` (R31).
     - ``cmfb_gain_margin`` and ``cmfb_inner_*`` rows, in
       ``signoff/pending``

Review of the loads and their common-mode control
-------------------------------------------------

The landed budget and layout were read against the loads and the common-mode
control that steers them (R31 to R33), and the plan that answered them was
read again (R34 to R38). Figures named "sheet" come from ``make sheet`` on
commit 46663ae, whose circuit is the present one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The common-mode loops ring near 120 MHz with a damping ratio of
       0.06 to 0.15, because the follower drives 240 um2 of steered gate
       and the control line's pole sits within a factor of two of the
       replica and follower loop's crossover.
     - Blocks the loop rows
     - Open. Two parts ring near 100 to 130 MHz: the replica and follower
       loop of the kept control, and the transconductor's drain regulation
       loop, which keeps a damping of about 0.3 even under a behavioural
       CMFB and shows in the differential impedance too. A first redesign
       (20% steered share, weak-inversion sense pairs) met the outer gain
       margin but lost 33 dB of THD to a 2f common-mode ripple, now traced
       to the sense pairs' gain modulation times the static common-mode
       error. A second redesign (folded sense pairs at 0.25 V of
       overdrive, 10 um gate capacitors in the regulation loop) met the
       damping rows (0.56 to 0.78), the outer gain margin where the loop
       bench measured it (13.2 to 15.1 dB) and THD of -80.7 dB at ss,
       1.62 V, 85 C, but it has a stable latched state with node x high
       at fast, so it was not merged (design notes, Loads and common-mode
       control). On the present circuit the sheet reads a least damped
       pair of 0.08 to 0.11, an inner loop of 7.6 to 9.8 degrees and 2.7
       to 3.7 dB, and an outer gain margin of 4.4 to 4.9 dB.
     - ``cm_damping``, ``local_loop`` and ``cmfb_loop`` rows at every
       corner and temperature end, in ``signoff/pending``;
       ``tests/test_damping.py``, ``tests/test_loopbreak.py``
   * - R32
     - The Monte Carlo row at slow passes with no margin (47 of 50,
       sigma 5.02 mV), and fast gives 45 of 50.
     - Yield at risk
     - The lower vcm lowers the regulation amplifiers' offset gain
       (design notes, Operating point). The smaller steered share of the
       redesign read 4.00 and 4.16 mV at slow and fast but was not merged.
       The sheet reads 4.61 mV and 48 of 50 at slow and 4.82 mV and 48
       of 50 at fast, so the yield rows hold with one sample to spare and
       the sigma rows stand in ``signoff/pending``.
     - ``offset_sigma``, ``monte_carlo_yield_fast`` and
       ``offset_sigma_fast`` (``mc`` at slow and fast)
   * - R33
     - The budget and the model carry 30% less common-mode ripple at node
       x than the transistors.
     - Blocks the model row
     - Not taken in this change. It belongs with the model row, on the
       circuit that the control work leaves.
     - ``model_thd_agreement`` in ``signoff/pending``; ``make budget``
   * - R34
     - Each lever on the control line moves another row: mirrors cost
       offset, and a smaller steered share weakens the start-up helper of
       R9.
     - Latch at start-up
     - The ``latch`` bench solves the operating point from the latched
       guess (node x 0.15 V, outputs 1.05 V) and releases it in a
       transient. The present circuit keeps the helper of R9 and returns
       within 8.8 mV of vcm at node x at every corner (sheet). Both
       redesigns moved start-up to its own path, off at balance, and
       returned from that guess, but the positive common-mode loop also
       has the mirror state, node x high and the output low, and the
       second redesign stayed in it at fast when released from it (design
       notes, Loads and common-mode control). The bench starts only from
       the state with node x low.
     - ``latch_*`` rows at every corner; ``latch`` in ``make crossings``
   * - R35
     - The operating point must be settled before the control is sized:
       at ss, 1.62 V, 85 C only about 55 mV more across the loads reaches
       -75 dB, and a lower vcm presses the knee rule and the offset gain.
     - Distortion at the low supply
     - The vcm diodes went from L=1.88 to L=1.60, the grounded MIMs at
       node x from 18 to 19.5 um, and C1 and C2 were trimmed again. THD at
       ss, 1.62 V, 85 C is -77.4 dB with 263 mV of load margin (sheet),
       the knee rule holds at the retuned vtun, and the node x loop keeps
       60.3 degrees at ff, 0 C (design notes, Operating point).
     - ``thd_1mhz_temperature_ends``; ``tune`` (knee figures);
       ``cmfb_phase_margin_temperature_ends``
   * - R36
     - A release that waits on cmc never fires, since cmc settles only
       once the held pairs are free.
     - Wake-up windup
     - Each pair is shorted differentially with its CMFB closed, and a
       detector that draws nothing in power-down releases the shorts once
       both common modes are up. The wake-up peak fell from 3.2 to at most
       1.25 times the final value (sheet).
     - ``wake_peak_ratio`` and ``wake_dip`` with their temperature ends;
       ``hold_switch``; ``wake`` and ``powerup`` at every corner
   * - R37
     - A signed peak ratio passes an output that dips below zero, and a
       damped sine fitted to a step cannot give the damping of coupled or
       overdamped modes.
     - Rows that cannot fail
     - The peak ratio is the largest magnitude over the final value, with
       its own dip row, and the damping comes from a vector fit of each
       pair's common-mode impedance, tested at damping 0.1, 0.5 and 1.5
       and with two modes in both orders.
     - ``tests/test_settle_post.py``, ``tests/test_excursion.py``,
       ``tests/test_damping.py``
   * - R38
     - A table of currents at node x closes by Kirchhoff's law whatever
       is missing.
     - Check that cannot fail
     - Not taken in this change, as R33.
     - ``model_thd_agreement`` in ``signoff/pending``
   * - R39
     - A second-order fit folds excess phase into Q: a Q 1.3219 pair
       behind 1.3 ns reads 1.415.
     - Q outside its window
     - Pole-pair extractor from a rational fit; C1 and C2 retrimmed.
     - ``q_factor`` rows, ``tests/test_extractors.py``
