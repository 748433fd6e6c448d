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
     - Overdrive 0.46 V at vcm, vtun 0.11 V. The bare pair's third-order
       sign and knee margins are printed from a sweep at every corner, and
       the subthreshold pair is connected with the polarity that the sweep
       calls for.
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
     - Not built yet: a configuration of kind analog for the drawn
       transconductor, with gm_deviation on the extracted netlist.
     - Open in ``signoff/pending``
