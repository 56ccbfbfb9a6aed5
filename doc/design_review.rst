=============================
LLANO-TRIPLER design review
=============================

1 Findings
==========

The plan was reviewed before design work by working concrete failing cases through it. The table below keeps each
finding with its severity, the fix taken and the test or run that covers it. Findings 11 to 14 come from a second
reading of the plan; none of them was simulated before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Ring tuning exponent gamma well below 1; RDEG set for gamma = 1 gives 310 to 430 MHz of deviation, and the
       corner spread of gamma can exceed the 560/440 window.
     - blocking
     - Gamma measured per corner before RDEG is fixed; RDEG + 2/gm = 16 gamma_tt RU; lvt ring switches. The
       measured spread (gamma_ff / gamma_ss = 1.32) still exceeds the budget, and the deviation trim stays open.
     - modulator bench prints ``gamma`` at every corner; ``deviation`` row
   * - 2
     - UNIT has no workable voltage with a PMOS DAC; the V-to-I pair drain on UNIT reverses at ff_hot and its tail
       loses headroom at ss_cold.
     - blocking
     - NMOS DAC with an NMOS diode on UNIT; MB drains into an lvt PMOS diode mirrored into UNIT; V-to-I folded into
       UNIT; lvt input pairs at VREF = 0.40 V.
     - bias bench rows ``mb_headroom``, ``unit_mirror_headroom``, ``vtoi_tail_headroom``,
       ``vtoi_pair_headroom``, ``vtoi_fold_headroom`` at every corner; nine-level run at every corner
   * - 3
     - UNIT pole against DAC matching: a small diode gives a pole of a few MHz, small units give 6 to 12 % mismatch.
     - serious
     - NMOS units in strong inversion (w=0.55 l=4.0, 1.7 % sigma), a 256-unit diode, the 4.0 GHz point above
       code 128; the pole is 29.0 to 29.7 MHz and the largest carry step 12.7 MHz.
     - ``unit_pole`` row (modulator bench); ``dac_step_mismatch`` row (carrier bench)
   * - 4
     - The search truncates: keeping a bit while count < 1334 ends up to a whole step plus a count low.
     - serious
     - The search ends with the nearer of CODE and CODE + 1 to 1333.3 counts.
     - search tests with counts in both orders (1330/1337, 1327/1335); ``function_typical`` row
   * - 5
     - A fixed ripple window of fc +- 200 MHz fails a modulator that meets every other row.
     - serious
     - Ripple over the central 80 % of the measured -10 dB span; 10 MHz smoothing kernel.
     - model spectrum tests and ``ripple`` row, with the model (not built yet)
   * - 6
     - The bias has an all-off state that a fast supply ramp hides.
     - serious
     - Start-up leg that discharges PBIAS until IU passes half its final value.
     - startup bench, supply ramp (``bias_startup``) and all-off start at held supply (``bias_held_startup``), at
       every corner
   * - 7
     - An 11-bit counter wraps at a first count above 2047.
     - minor
     - 12-bit counter saturating at 4095; a stopped PRE counts 0.
     - search tests ``count-saturates`` and ``count-stopped``; logic bench (not built yet)
   * - 8
     - The startup deck and fault reruns were priced too cheaply.
     - serious
     - Startup deck to 2.5 us; faults aimed at short benches; each bench sets its minutes.
     - CI wall time, recorded in the README
   * - 9
     - The ring-range rule and the prescaler rule disagreed with the code window.
     - minor
     - 4.0 GHz point between codes 128 and 470 at every corner; prescaler correct to a 2.5 GHz ring.
     - ``code_window`` row (modulator bench); ``prescaler_range`` row (prescaler bench)
   * - 10
     - Power was undercounted.
     - minor
     - Budget of 13 mW at typical against the 20 mW row.
     - ``total_power`` row
   * - 11
     - DAC unit mismatch at the 255/256 carry: at 3.5 % unit sigma the step reaches 21 MHz at 3 sigma, and no
       figure reports it.
     - serious
     - Unit sigma cut to 1.7 % by a unit of w=0.55 l=4.0 at 2.34 uA, with the pole kept at 29 MHz by the
       256-unit diode (units of l=4.95 gave 1.2 % but a 22 MHz pole). The carrier bench prints the step at the 63/64, 127/128 and 255/256 carries, scaled to 4.0 GHz.
     - ``dac_step_mismatch`` row, ten samples at tt
   * - 12
     - Rows that the specification holds on extracted layout are judged on schematics, so a phase imbalance from
       routing would pass.
     - serious
     - Not built yet: once the ring, tripler and driver are drawn, the modulator and carrier benches must simulate
       their extracted netlists and fail when one is missing.
     - pending (drawn blocks)
   * - 13
     - A search started at power-up counts before the ring runs and keeps a wrong MSB, 64 MHz off.
     - serious
     - Not built yet: the calibration logic must wait at least 128 REF cycles (4 us) after reset before its first
       count.
     - pending (logic bench case with PRE starting 2 us after the supply ramp)
   * - 14
     - The reserve deviation trim counts at CODE + 64, which wraps or clamps above code 447.
     - serious
     - Not built yet: the trim must count at CODE - 64 with the sign of the difference reversed, and be tested at
       code 470.
     - pending (deviation trim)
