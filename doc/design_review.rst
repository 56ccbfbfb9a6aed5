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
     - Gamma measured per corner before RDEG was fixed; lvt ring switches. The measured spread (gamma 0.521 to
       0.689 at the locked corners, 0.468 to 0.713 at the crossings) exceeds the budget, so the five-bit
       deviation trim of finding T1 was built.
     - modulator bench prints ``gamma``, ``trim`` and ``trim_sum`` at every corner; ``deviation`` row;
       ``make crossings``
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
     - The ring, tripler and driver are drawn in Magic Tcl. The modulator, carrier and trimfit benches simulate
       their capacitance extractions and stop when a drawn block arrives as its schematic.
     - bench tests ``extracted-good``, ``extracted-schematic``, ``extracted-missing``; ``ring``, ``tripler`` and
       ``driver`` configurations (DRC, LVS, extraction, one row each)
   * - 13
     - A search started at power-up counts before the ring runs and keeps a wrong MSB, 64 MHz off.
     - serious
     - Not built yet: the calibration logic must wait at least 128 REF cycles (4 us) after reset before its first
       count.
     - pending (logic bench case with PRE starting 2 us after the supply ramp)
   * - 14
     - The reserve deviation trim counts at CODE + 64, which wraps or clamps above code 447.
     - serious
     - The trim counts below CODE, at CODEA (CODE with its three low bits cleared) and CODEB = CODEA - NA / 8,
       which never exceed CODE.
     - search tests ``pair-codes-470``, ``pair-codes-64`` and ``calibrate-code-470``

2 Deviation trim
================

The deviation trim was reviewed before it was built, by working cases through the landed schematics' search
runs at every corner and crossing. Every finding below was taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - A trim aimed at 500 MHz of static deviation leaves too little room for the UNIT pole, which takes 2 to 3 %
       off the dynamic deviation; at ff_hot a 4-bit trim picks 479 MHz static, 469 MHz dynamic.
     - serious
     - The table aims at 525 MHz static. Five bits switch binary RDEG segments over s = 0.90 to 1.54 (tt) in steps
       of 1.2 to 2.6 %; half a step stays within 1.3 %.
     - ``deviation`` row at every corner; ``deviation_mismatch`` row; the per-run check printed by the trim-table
       generator (``make trim-table``); ``make crossings``; ``bandwidth`` and ``ripple`` rows with the model
   * - T2
     - The lower pair of counts reads gamma about 3 % high, and floor(N / 8) shortens the interval by up to 2.3 %;
       at ss_hot the count picks a TRIM for 474.6 MHz where 506 MHz was meant.
     - serious
     - The counts are taken at CODEA (three low bits cleared) and CODEB = CODEA - NA / 8, exactly 8 : 7. The table
       is fitted by a committed generator to the summed difference and the deviation measured at the three
       corners and the eight crossings.
     - search test ``pair-codes-ratio``; ``calibration/trim_table.tcl`` with its runs file
   * - T3
     - One count is 0.9 to 1.3 % of gamma, thresholds at low gamma lie 2 to 3 counts apart, and a gated count is
       floor or floor + 1 by phase.
     - serious
     - Eight alternating pairs are counted and the thresholds are set on their summed difference. The benches
       open the k-th window k/8 of a PRE cycle late, so the sum resolves an eighth of a count.
     - search tests ``phase-eighths``, ``trim-threshold-rising``, ``trim-threshold-falling``,
       ``trim-threshold-counts``; logic bench case at a threshold (logic not built yet)
   * - T4
     - A second search departs from the specification's single search, and a mirror-finger trim scales the sink
       offset, moving the carrier by 25.7 MHz at ss_hot.
     - serious
     - One search, then the trim. The trim switches RDEG segments, which carry no current at VSUB = VREF.
     - ``trim_shift`` row at every corner and ``trim_shift_mismatch`` row over ten samples, 5 MHz at most
   * - T5
     - A 5.2 % step at TRIM 0; CODEB wraps for CODE of 35 or less, and a negative difference wraps in 12 bits;
       REF and PRE not declared asynchronous; nonlinearity near 1.5 to 2 % at ss_hot with a high trim scale.
     - minor
     - Five bits; a CODEB below 0, a count of 0 or a summed difference of 0 or less is flagged and leaves TRIM at
       16. REF and PRE are to be asynchronous clocks in the flow.
     - search tests ``calibrate-low-code``, ``calibrate-flat``, ``calibrate-stopped``, ``pair-sum-order``;
       ``trim_valid`` row; ``nonlinearity`` and its stretch row in ``make crossings``; ``flow_setup`` and
       ``flow_hold`` rows
