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
     - modulator bench prints ``gamma`` and ``trim`` at every corner, the carrier bench ``trim_sum`` in every
       sample; ``deviation`` row; ``make crossings``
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
     - search tests with counts in both orders (1330/1337, 1327/1335); logic bench cases ``nearer_1330_1337``,
       ``nearer_1335_1327``, ``nearer_1337_1330`` and ``nearer_1327_1335``; planted fault ``fault_logic``;
       ``calibrated_centre`` row (model with the logic) and ``function_typical`` row
   * - 5
     - A fixed ripple window of fc +- 200 MHz fails a modulator that meets every other row.
     - serious
     - Ripple over the central 80 % of the measured -10 dB span; 10 MHz smoothing kernel.
     - spectrum tests ``tone-width``, ``band-flat``, ``band-tilt-rising``, ``band-tilt-falling``,
       ``band-outermost-low`` and ``band-outermost-high``; ``bandwidth`` and ``ripple`` rows (model bench at every
       corner); planted fault ``rdeg_segment_bypassed``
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
     - search tests ``count-saturates`` and ``count-stopped``; logic bench cases ``saturation``,
       ``pre_stopped`` and ``pre_dies``; ``flow_setup`` and ``flow_hold`` rows (PRE at 4.5 ns)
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
     - The ring, tripler and driver are drawn in Magic Tcl. The modulator and carrier benches simulate
       their capacitance extractions and stop when a drawn block arrives as its schematic.
     - bench tests ``extracted-good``, ``extracted-schematic``, ``extracted-missing``; ``ring``, ``tripler`` and
       ``driver`` configurations (DRC, LVS, extraction, one row each)
   * - 13
     - A search started at power-up counts before the ring runs and keeps a wrong MSB, 64 MHz off.
     - serious
     - The calibration logic waits 128 REF cycles (4 us) after reset before its first count.
     - logic bench case ``pre_late`` (PRE starting 2 us after reset is released) and ``reset_midway``
   * - 14
     - The reserve deviation trim counts at CODE + 64, which wraps or clamps above code 447.
     - serious
     - The trim counts below CODE, at CODEA (CODE with its three low bits cleared) and CODEB = CODEA - NA / 8,
       which never exceed CODE.
     - search tests ``pair-codes-470``, ``pair-codes-64`` and ``calibrate-code-470``

2 Deviation trim
================

The deviation trim was reviewed before it was built, by working cases through the landed schematics' search
runs at every corner and crossing. Every finding below was taken into the design. The fitted trim table of
findings T1 to T3 was later retired, because the calibration now measures the deviation itself (section 4), and
the last column gives what covers each finding now.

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
     - ``deviation`` and ``static_deviation`` rows at every corner; ``deviation_mismatch`` row; ``make
       crossings``; ``bandwidth`` and ``ripple`` rows with the model
   * - T2
     - The lower pair of counts reads gamma about 3 % high, and floor(N / 8) shortens the interval by up to 2.3 %;
       at ss_hot the count picks a TRIM for 474.6 MHz where 506 MHz was meant.
     - serious
     - The counts are taken at CODEA (three low bits cleared) and CODEB = CODEA - NA / 8, exactly 8 : 7. The table
       is fitted by a committed generator to the summed difference and the deviation measured at the three
       corners and the eight crossings.
     - retired with the pair counts: the trim now counts the deviation under CALUP and CALDN (finding L2);
       ``cal_error`` row
   * - T3
     - One count is 0.9 to 1.3 % of gamma, thresholds at low gamma lie 2 to 3 counts apart, and a gated count is
       floor or floor + 1 by phase.
     - serious
     - Eight alternating pairs are counted and the thresholds are set on their summed difference. The benches
       open the k-th window k/8 of a PRE cycle late, so the sum resolves an eighth of a count.
     - the measured trim sums two pairs against 350 counts: search tests ``trim-keep-351``,
       ``trim-kept-at-350``, ``sum-order``; logic bench cases ``trim_349_rising``, ``trim_349_falling``,
       ``trim_351_rising`` and ``trim_351_falling``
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
       16. REF and PRE are asynchronous clocks in the flow.
     - search tests ``trim-zero-difference``, ``trim-zero-count``, ``calibrate-stopped``; logic bench cases
       ``code_0``, ``trim_flat`` and ``trim_reversed``; ``trim_valid`` row; ``nonlinearity`` and its stretch row
       in ``make crossings``; ``flow_setup`` and ``flow_hold`` rows

3 Landed design
===============

The landed design (extracted ring, tripler and driver, trim, model, logic, flow) was read as a designer would at a
review: cells, benches, measurement code, layout scripts, logic, model and results. Every finding below was
checked against the files and taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - L1
     - The ring-to-tripler phase wires are in no simulation, the ring's taps left in the order PA, PC, PB against
       the tripler's PA, PB, PC, and PD had no wire load.
     - serious
     - The ring's taps now leave in the order PA, PB, PC. The top cell carries estimated loads on PA, PB and PC
       (20 um each, ring below the tripler) and PD (10 um), and the block deck of the model copies them. An
       estimated 5 fF on PD, which loaded chain A alone, dropped the nominal spur from 59.7 to 25.7 dB, so PD is
       now driven by a replica inverter on chain A that B and C carry too.
     - modulator spur rows and carrier bench ``spur_db`` with those loads; tripler bench with 5 fF on PD; bench
       tests ``wire-loads`` and ``wire-loads-none``; the macro's row (not built, on signoff/pending)
   * - L2
     - The fitted trim table erred by up to 6.0 % and half a step by 1.3 %, so ss_cold at 1.9 V trimmed to
       552.5 MHz, 1.6 sigma of mismatch from 560 MHz.
     - serious
     - The calibration measures the deviation under CALUP and CALDN against VLO and VHI from the bias.
     - ``cal_error``, ``static_deviation`` and ``deviation`` rows at every corner; ``deviation_mismatch`` row;
       ``make crossings``
   * - L3
     - The mismatch spur was taken at zero subcarrier alone, and its worst of ten (22.9 dB) lay under the 25 dB
       budget.
     - serious
     - The carrier bench takes spur and carrier power at -200 mV, 0 and +200 mV in each sample and keeps the
       worst; attempts to raise the phase matching are recorded in doc/failures.md.
     - ``spurs_mismatch`` row (carrier bench ``spur_db``, worst of three levels) and ``spur_centre_db``
   * - L4
     - Minor: shields claimed on the ring node tracks that the layout lacks; the ring phase row checked rising
       edges only; the trim-shift row at the corners reads 0 by symmetry; the datasheet claimed that the deviation
       follows the centre at a held code; the prescaler deck named the kit's path; the failure log and the ring
       disagreed on the helper width.
     - minor
     - The README states the unshielded tracks; the ring bench checks rising and falling edges at both RANGE
       settings; the trim_shift row says it reads 0 by symmetry, and the mismatch row stays; the datasheet was
       corrected; the prescaler deck takes the register from signoff; the failure log gives w=0.84 and when it
       changed.
     - ring bench ``phase_error_ps``; ``trim_shift_mismatch`` row; this table

4 Measured calibration, reach and standby
=========================================

The plan's measured deviation calibration, RANGE, standby and power steps, drawn macro and CPU budget were checked
by hand calculation of concrete cases from the specification and the landed results. Every finding was taken
into the plan. Standby
and the power steps are not built yet and stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - An uncascoded copy of IU with its drain at VHI reads 3 to 5 % high, so a real 400 mV input gives 500 to
       511 MHz after the trim, and a model that takes VLO and VHI as exact hides it.
     - serious
     - The string's copy is cascoded at the diode's voltage by a replica stack; the model reads VLO and VHI from
       the bias operating point.
     - ``string_error``, ``string_copy_headroom`` and ``string_cascode_headroom`` rows (bias bench); ``cal_error``
       row at every corner; model test ``parameters-no-levels``; planted fault ``string_segment_short`` (``string_tap_to_ground`` before the half copy)
   * - C2
     - The trim cannot reach ss_hot: TRIM 0 reached gamma 0.394 to 0.448, and ss_hot needs gamma r = 0.131.
     - serious
     - Fixed RDEG of 5.5 RU and a sixth trim bit of 8 RU: IM,pp / IU runs from 0.359 to 0.134 at tt, gamma 0.37 to
       0.98 for 525 MHz.
     - deviation at ss_hot (``make crossings``); search tests ``trim-low-end`` and ``trim-high-end``; logic bench
       cases ``trim_end_0`` and ``trim_end_63``
   * - C3
     - In standby the three unstarved helpers form an odd loop and run near 200 MHz.
     - serious
     - Not built yet: standby with the NAND helper is the next piece of work.
     - standby row (not built, on signoff/pending)
   * - C4
     - The CPU table exceeded its budget, and a whole-modulator wake-up run costs about 19 minutes a corner.
     - serious
     - The supply-ramp deck ends 0.3 us after the supply is up and takes its final IU from an operating point;
       the all-off start runs on the bias, V-to-I, DAC and ring alone (wake-up deck).
     - CI wall time and CPU minutes on a clean clone, recorded in the README
   * - C5
     - Minor: the count sum errs by four counts (1.1 %); RANGE decided at code 470 could leave a RANGE-low code of
       471 or 472; scaling RU would take the UNIT pole under 25 MHz; a stopped TSPC leaves floating nodes; EN
       falling mid-calibration keeps a half calibration; the logic's clock exceeds 10 uW; self-heating after
       wake-up; ss_hot reads -12.04 dBm; two end rules at TRIM 0 overlapped.
     - minor
     - 1.1 % budgeted; RANGE decided at code 462 (code 440 since the ring's redesign); recentring by the ring's diode share, RU unchanged; the zero
       rule takes precedence over the end rule. The prescaler keepers, EN, the logic's standby and self-heating
       come with standby (not built).
     - logic bench cases ``range_1332``, ``range_1333``, ``trim_flat``, ``trim_end_0``; search tests
       ``range-below``, ``range-at``, ``trim-zero-difference``; ``unit_pole`` row; ``carrier_power_budget`` row
       and ``make crossings``; standby (on signoff/pending)


5 Measured calibration as built
===============================

The built calibration (string, reference-gate switches, six-bit trim, RANGE, and the logic, model and Tcl search
around them) was read file by file, and its results were measured on a clean clone and by separate decks at points
that no bench runs. Every finding below was taken into the design or stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - M1
     - The trim switches sit at SOURCER, which moves by about 0.2 V under CALUP and CALDN and hardly at all with a
       real input, so their resistance differs between calibration and use. The error grows with the number of
       switches on, about -0.9 % at TRIM 0, where no row looks; ff_hot reads +0.66 %, which this does not explain.
     - serious
     - The trim sits between 3 RU and 2.5 RU of the fixed degeneration, near the middle of RDEG, where its
       switches swing by about half the step in both cases. The ff_hot figure comes from the tails' output
       conductance, which an ideal tail removes (failure log, section 13).
     - ``cal_error``, ``cal_error_trim0`` and ``cal_error_trim63`` rows (modulator bench) at every corner
   * - M2
     - The model read IM from a VSUB sweep with the gate at VREF, so its deviation under CALUP and CALDN equalled
       its real deviation by construction, and the modulator bench judged the deviation rows at a TRIM that the
       chip would not pick.
     - serious
     - The model takes the V-to-I output under CALUP and CALDN from operating points of the V-to-I deck with the
       gate switched, at every TRIM (``cal`` rows of its parameter file).
     - modulator bench figures ``model_calibration_deviation_mhz`` beside ``calibration_deviation_mhz``;
       ``deviation``, ``static_deviation`` and ``cal_error`` rows; model tests on the ``cal`` rows
   * - M3
     - A part whose 4.0 GHz point lies past the DAC's reach ended with done high and fault low.
     - serious
     - The logic and the Tcl search assert fault when the final CODE is 511 with its last count at 1333 or less, or
       0 with its last count above 1333.
     - logic bench cases ``code_511``, ``code_511_1333``, ``code_511_1334``, ``code_511_recount``, ``code_0``,
       ``code_0_1334``, ``code_0_1333``; search tests ``reach-top-at``, ``reach-top-over``,
       ``reach-top-recount``, ``reach-bottom-over``, ``reach-bottom-at``, ``calibrate-top``,
       ``calibrate-bottom``; ``calibration_mismatch`` row
   * - M4
     - CI took 40 minutes and 290 CPU-minutes on a clean clone of an 8-core machine, against 30 minutes.
     - serious
     - Static levels from their own operating points in place of a 540 ns staircase; trial runs of 7 ns in place of
       10 ns, read after 2.5 ns; controls set by altering their sources in place instead of a reset; V-to-I sweeps
       in 50 mV steps; the flow started with the first runs.
     - wall time and CPU minutes of a clean-clone run, README section 2.6
   * - M5
     - Minor: the full string copy costs about 1.1 mW for settling far inside the logic's wait; the string's
       replica sink headroom was held by no row; one trim step near TRIM 0 is 2.8 % against the 2.6 % budget; PRE
       reaches about 127 MHz in the RANGE count at ff_cold; the README recorded figures as not recorded.
     - minor
     - A row on the replica sink headroom; PRE's figure corrected; the README's results taken from one complete
       clean-clone run. The string runs on half a copy of IU through single RU segments, and the reference gate
       settles in a deck of its own. The trim step near TRIM 0 is not mended yet.
     - ``string_replica_headroom``, ``string_error`` and ``refgate_settling`` rows; planted fault
       ``string_segment_short``; README; signoff/pending (``trim_step``)

6 Tuning law at the slow, hot end and the fourth corner
=======================================================

The ring's tuning law, the CPU budget and the order of work were checked against the specification, the landed
design and measured figures at three points of the specification's range, together with the fourth locked corner,
ss_hot. Every finding below was taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - A gamma of 0.45 sits on the nonlinearity limit, because the slowest ring bends about 9 % more than the law
       F = 1 / (T0 + k / I), and the drawn ring's phase error follows (1 - gamma) / gamma.
     - serious
     - Gamma of 0.48 or more at every corner and crossing, nonlinearity budget 2.6 %; the ring's configuration
       takes ss_hot. The redesigned ring (short PMOS switches, NMOS switches at l=0.2, bottom starvers at
       l=0.35) reads gamma 0.498 at ss_hot at its 1.333 GHz current.
     - ``gamma`` and ``phase_error`` rows (ring configuration) at four corners; ``nonlinearity`` row at four
       corners; ``make crossings`` for the crossings
   * - G2
     - The levers on T0 pull against each other: undoing the doubled taps returns the 24.8 dB spur, wider switches
       add load, wider starvers add junction, and weaker helpers remove the cure of the ff_hot mid-rail state.
     - serious
     - Each lever priced in picoseconds of T0 from ring runs at ss_hot (failure log, section 12); wider starvers
       rejected because they held the mid-rail state; the helpers kept at their size, with NMOS switches at l=0.2
       for the gain at mid-rail; a start from the operating point with about 1 mV on N1 at the lowest and highest
       ring current.
     - ``ring_start`` row (start deck) at four corners; ``spurs_mismatch`` row; carrier bench worst spur, which
       read 26.09 dB and then 23.58 dB with other draws, under the plan's 25 dB (signoff/pending,
       ``spur_mismatch_budget``)
   * - G3
     - At the real passives the code window is at its ends: ss_hot searches CODE 467 at RANGE 1 and ff_cold with
       low passives 131, with about 9 codes of mismatch spread either way.
     - serious
     - RANGE switches 10 of the 24 diode units (24/14) and the RANGE count moves to code 440, so the highest code at
       RANGE low and the lowest at RANGE high keep about 20 codes inside the window.
     - ``code_window`` row at four corners; the modulator bench at ff_cold with low passives; ``make crossings``
   * - G4
     - The CPU budget did not fit what the benches simulate, about 260 core-minutes and 36 minutes of wall time.
     - serious
     - Budget priced in simulated time at four corners; levels from operating points; shorter trials and no resets
       between them; the flow started with the first runs.
     - wall time and CPU minutes of a clean-clone run, README section 2.6
   * - G5
     - The order of work changed the ring's helpers twice, once for the tuning law and once for standby.
     - serious
     - The ring's standby (a NAND helper with EN in the first stage, matching devices in the other two) is
       designed and drawn with the ring's redesign. The other blocks' standby is not built yet.
     - ``rest_state`` row (ring configuration) at four corners; signoff/pending (``standby``)
   * - G6
     - Minor: the ring bench's fixed bias resistor runs the ring far from its 4.0 GHz current at ss_hot; nine levels
       read about 1.2 times five; the carrier power is lowest at ss, 1.7 V, 85 C with low resistors; the V-to-I
       adds up to 0.18 %; no row holds the DAC units' headroom at ss_hot with RANGE high; a ring without a kick
       stayed near mid-rail for more than 20 ns at one hot, low-supply setting under CALDN.
     - minor
     - The crossing ss_hot_low_passives is added to ``make crossings``. The ring bench searches the current for
       1.333 GHz at each corner and RANGE setting; a DAC headroom row at N = 767 with RANGE high; a start deck from
       the operating point.
     - ring bench ``gamma`` and ``phase_error``; ``dac_unit_headroom`` row (bias bench); ``ring_start`` row;
       ``make crossings``
   * - G7
     - Minor: the documents said EN low rests the ring while IRING flows, named no line for the nonlinearity and
       gave the previous design's drift.
     - minor
     - Pin tables, nonlinearity rows and drift section restated.
     - none, documents only
