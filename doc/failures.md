# LLANO-TRIPLER design failures

Each entry gives what failed, its cause and the fix. A figure that names a bench comes from that bench of the
project; the others come from block runs of each cell alone (plain ngspice or `signoff sim` with development decks
that are not kept in the project), at the corner given.

## 1 Kit device multipliers

- **Currents off by the multiplier.** The kit's FET subcircuits take `mult` only in their mismatch term, so a
  device with `mult=k` carried one unit of current (IU read 300 uA, the amplifier output railed). Devices now carry
  both `m=k` (ngspice's multiplier) and `mult=k` (the kit's mismatch scaling). Copies made with `m` share one draw,
  so every DAC bit is an instance of its own.
- **Model bin missing.** An nfet_01v8 of w=0.42 l=20 stopped the ss runs with "Pclm not positive". The start-up
  pull-down is w=0.5 l=10.

## 2 Bias and V-to-I

- **IU copy error.** Channel-length modulation of the PMOS mirror at l=1 made the UNIT copy 5 % high at tt and 9 %
  at ff_hot. The bias family is at l=2; 1.5 % and 3.3 % remain, which calibration absorbs.
- **Input pair in triode.** At ff_hot with VSUB at 0.20 V the V-to-I pair sat 97 mV into triode (2.8 % nonlinearity
  of IM), because the lvt PMOS threshold is near 0.2 V hot. The pair is at l=2 over drain diodes of w=2000 l=0.5 in
  weak inversion; the pair keeps 110 mV and the nonlinearity of IM is 0.21 %.
- **Tail output conductance.** Larger tails added 7 % of gain and a 0.34 % bow at ss_cold. Each tail is three bias
  units (112.5 uA, 2.3 x IM,max), against the 4 x of the first budget.
- **Sink mirror offset.** UNIT at 1.0 V against the diode at 0.45 V gave a 19 to 26 uA offset and a 2 % corner
  spread of IM/IU. A diode in series with the sink (XSTACK) brings the offset to 0.9 to 12.9 uA and the spread to
  0.4 %.
- **Slow start-up leg.** The first leg kicked the MB gate; the Miller capacitor lifted the first-stage output and the
  second stage sank the kick, so the bias took 2.35 us at ss_cold. The leg now senses IU and discharges PBIAS through
  an NMOS until IU passes half its final value; the all-off start takes 95 to 134 ns.
- **Amplifier pair in triode at ff_hot.** Standard-threshold loads left the pair 112 mV into triode. The loads are
  lvt.
- **Phase margin 58 deg.** The first compensation (1 pF, 0.7 kohm) missed the 60 deg row. It is 1.8 pF with
  1.6 kohm.

## 3 Ring and DAC

- **Low gamma.** With standard-threshold PMOS switches at l=0.15, gamma was 0.44 to 0.47: the PMOS threshold left a
  dead zone that does not scale with current. lvt switches of larger width raised gamma_tt to 0.64.
- **Starving devices at the output.** With the starving devices next to the output node, their gate charge landed
  on the output and the ring ran at 0.46 GHz with gamma 0.50. They stay at the rails.
- **DAC switch drop.** The switches run as VDD-gated cascodes and drop 0.13 to 0.23 V. The unit drains keep
  0.2 V over saturation at ss_cold, N = 767.
- **Ring stuck at ff_hot, lowest code.** At N = 256 the three stages settled at 0.855 V. The top starvers were
  saturated at 0.44 V and the bottom starvers barely in triode, so both switches were source-degenerated, and the
  charge on the starved nodes added a phase lead that held the lag of each stage at or below about 60 deg wherever
  its gain exceeded one. The mid-rail state was stable (a nudge decayed with 1 ns). A weak inverter (w=0.42 l=0.5,
  widened to w=0.84 when the ring stages were doubled for matching) across each stage gives undegenerated gain there; a nudge now grows to full swing within 3 ns, and the ring starts
  at N = 256 and 767 at every corner (ring block runs in plain ngspice). Stronger bottom starvers and bypass
  capacitors on the starved nodes also started it, but into a reduced-swing mode near 2.2 GHz whose frequency falls
  with N, so they were rejected.
- **UNIT pole.** With DAC units of l=4.95 the pole at code 511 was 22.1 MHz at tt (modulator bench), under the
  25 MHz budget, because the bias and V-to-I add about 15 % to the gate charge of the 1023 units. Units of l=4.0
  give 29.0 to 29.7 MHz at the three corners (modulator bench). The carry-step sigma grows from 0.30 to 0.38 units
  (255/256 carry, DAC alone, 30 samples at tt), which the dac_step_mismatch row still holds.

- **Power over the plan's budget.** The whole modulator takes 15.4 mW at tt (modulator bench) against the plan's
  13 mW budget, and meets the 20 mW row. The ring stages doubled for matching add about 0.3 mA, and the bias and
  V-to-I take 1.8 mA because IU is 600 uA for the 25 MHz UNIT pole.
- **Mismatch spurs.** The ten-sample carrier run at tt gave 13.8 to 29.4 dB with the first ring and 14.3 to
  25.5 dB after its start-up rework, against the 18 dB row. Runs of one sample with one block's mismatch removed (the
  kit's mismatch term divided out by a large `mult`, current unchanged) gave 21 dB with all blocks and 42 dB without
  the ring's mismatch. Within the ring, ten samples with one device group left mismatched (ring, tripler and driver
  bench at N = 500) gave a worst case of 13.6 dB from the tap buffers alone, 25.3 dB from the tripler, 29.2 dB from
  the top starvers and 29.3 dB from the NMOS switches. A tap's threshold offset, divided by the slope of about
  4 mV/ps of its ring node, became 5 to 9 ps of duty error. The taps are now w=2 and 3 at l=0.3 (3.6 times the gate
  area), and the stages are doubled to carry them at the same frequency; gamma rose to 0.608 at tt. Two-stage taps
  were tried first and added skew of their own.

## 4 Deviation and its trim

- **Gamma spread across corners.** The modulator bench read gamma = 0.521 at ss_cold, 0.613 at tt and 0.689 at
  ff_hot at the searched code (ratio 1.32 against the 1.10 budget; the first ring gave 1.41), and the trim-table
  runs at the crossings read 0.468 (ss_hot) to 0.713 (ff_cold). With one RDEG of seven RU segments, set by the rule
  RDEG + 2/gm = 16 gamma_tt RU, the deviation followed gamma: 409.9 MHz at ss_cold, 479.9 MHz at tt and 529.4 MHz at
  ff_hot. Three attempts on the ring, each from ring block runs in plain ngspice with the real loads (those decks
  are not kept), did not steady gamma:
  1. Larger lvt switches: gamma 0.71 and 0.92 at ss_cold and ff_hot, ratio 1.30.
  2. Mixed-threshold PMOS switches: ratio 1.24; standard-threshold PMOS switches reverse the trend (0.65 and 0.56)
     but spread the ring frequency from 1.1 to 1.9 GHz at N = 512, outside the code window.
  3. Bottom starvers 1.5 times stronger: ratio about 1.10 by a two-point estimate, but the ring then runs in a
     reduced-swing mode at ff_hot; with a wider PMOS switch both gammas fell; with top and bottom starvers at 6/24
     and 9/24 the ratio estimate was 1.08 with the ring far too fast (N of 1.333 GHz near 125 to 200).
  The lvt PMOS switch drops about 0.35 V at ss_cold and the top starver falls into triode above 1.3 V, so the fixed
  part of each period is about 350 ps at ss_cold against 180 ps at ff_hot.
- **Fix: a five-bit trim of RDEG.** The fixed RDEG no longer sets the deviation alone. Calibration measures gamma
  chip by chip from eight pairs of counts at codes in the ratio 8 : 7, and TRIM[4:0] puts binary RDEG segments in
  series to bring the static deviation to 525 MHz. The modulator bench at tt reads 531.4 MHz at TRIM 15 (schematic
  with the first trim circuit).
- **Choice of the trim circuit.** Block runs of the bias, V-to-I and the DAC's UNIT diode at the three corners
  (plain ngspice with signoff's corner headers; decks not kept) compared the two circuits of the plan over the
  same scale range, s = 0.88 to 1.51. Switched mirror fingers (sink and source scaled together) moved the
  zero-subcarrier output current by 1.9 uA at tt, 1.1 uA at ss_cold and 5.1 uA at ff_hot between the ends, that is
  7.7, 4.2 and 20.1 MHz at 4.0 GHz, against 5 MHz and before mismatch, because the mirrors' systematic offset scales
  with them. Switched RDEG segments moved it by 0.01 to 0.02 uA (under 0.1 MHz), because RDEG carries no current at
  VSUB = VREF. The RDEG segments were taken.
- **Switch resistance.** The pair sources sit at 0.85 to 1.16 V over the corners, so only lvt PMOS switches turn on
  there, at about 7.8 kohm um for l = 0.35. The first segments assumed 65 ohm a switch (w=120) and the steps came
  out non-binary: the 15 to 16 step was 1.2 % against 2.3 % for the LSB. The switches read about 40 ohm at the
  operating point, and each segment is now 2^k RU/4 plus 40 ohm, which gave steps of 1.6 to 2.5 % at every corner
  (block runs with the diode sink).
- **Range against step size.** Linear steps in resistance over a scale ratio r give a largest step of (r - 1)/31,
  so the plan's s = 0.80 to 1.50 in steps of at most 2.5 % cannot both hold. With the cascoded sink the trim covers
  s = 0.90 to 1.54 at tt (1.67 : 1 to 1.76 : 1 over the corners and crossings), which spans gamma of about 0.44 to
  0.75, in steps of 1.2 to 2.6 % (trim-table runs). Half the largest step, 1.3 %, still sits well inside the
  plus or minus 6.6 % around 525 MHz that the static deviation must keep, so the step budget moves to 2.6 %. The
  output mirrors gain 1.6 so that the longer RDEG still reaches the lowest gamma, and the V-to-I nonlinearity stays
  under 0.4 % at the shortest RDEG.
- **UNIT pole lost to the sink.** With the 1.6 gain the UNIT pole at code 511 fell from 29.4 to 26.8 MHz at tt
  (modulator bench), because the diode XSTACK tied the junctions of the 320 sink units to UNIT. XSTACK is now a
  cascode biased by a replica of XDIODES under a replica of itself (37.5 uA), which holds the sink drain at the
  XDIODES voltage as before: the pole is 32.9 MHz at tt and the V-to-I nonlinearity 0.03 to 0.19 % (block runs).
- **Mismatch spread.** The carrier bench's ten samples at tt, calibrated, read 514.0 to 533.4 MHz trimmed and
  509.6 to 530.5 MHz at a fixed TRIM 16 (sigma about 7.0 MHz), with searched codes of 218 to 253. A run with the
  mismatch of the ring's bottom-starver mirror (XPMIRROR and XNDIODE) divided out, other draws unchanged, read
  511.0 to 523.9 MHz at TRIM 16 (sigma about 4.5 MHz) and codes of 232 to 245. That mirror, a single unit of each
  device, set the bottom starving current of every stage, so it moved the ring's speed and gamma in each sample. It
  is now four units of each device, which halves its sigma. (Both runs: `signoff sim ... carrier` in scratch copies
  of the schematics before the ring was drawn.) With the four-unit mirror, the cascoded sink and the extracted
  ring, the same bench reads 522.9 to 538.0 MHz trimmed (sigma 4.8 MHz), 500.7 to 523.4 MHz at TRIM 16 (sigma
  6.0 MHz) and codes of 218 to 241.

## 5 Layout

- **Ring nodes six times the estimate.** The first ring layout put about 24 fF of wiring on each ring node against
  the 4 fF estimate, and the extracted ring needed about 2 mA at tt for 1.333 GHz, past the DAC's full scale of
  about 1.83 mA (ring bench and scratch sweeps of the extracted netlist). Long metal2 pins across an 8.8 um channel
  between the NMOS and PMOS rows, a 17 um tap-input wire, a 49 um stage row and VDD shields made it up. The second
  layout draws each stage as a column with its tap inside and the switch drains facing the node channel: 11.8 to
  12.4 fF a node and 1.62 mA at tt (1.78 mA at ss_cold, 1.59 mA at ff_hot). About 4.3 fF of each node is coupling
  to the other nodes, and about 1.5 fF is the substrate load of the 19 um track that keeps the wrap-around equal.
  Spacing the tracks from 1.2 to 2.0 um or moving them to metal1 changed less than 0.1 fF.
- **Recentring.** The ring's diode XPDIODE went from 29 to 21 units, so each starver carries 10/21 of IRING. At
  20 units the trim-table runs searched codes near 203 (tt), 339 (ss_cold) and 122 (ff_hot), under the 128 of the
  code window at a locked corner; 21 units move every code up by about 5 %. The ss_hot crossing then needs the
  DAC's top code, because the ring's current spread over the crossings (about 2.1 : 1 in N) is wider than the
  window (1.89 : 1). At ss_cold and N = 767 IRING stays at 0.76 V and the DAC units keep 0.28 V over saturation
  (block run on the extracted ring with 20 units).
- **Phase skew from the node tracks.** With the three node tracks side by side, the middle node coupled to two
  neighbours switching the other way (6.4 fF each) and the outer ones to one. VDD shields between the tracks held
  the ring bench's phase error to 0.3 to 1.3 ps in that layout. Spacing with quiet IRING and NBIAS neighbours
  instead raised it to 6.2 ps. The compact ring that replaced it runs the three tracks at 1.2 um pitch without
  shields, because shields loaded every node with more than they removed.
- **Tripler spur from PD.** The first tripler extraction gave 26.6 dB at ss_cold (tripler bench), because PD
  carried about 1.8 fF less wiring than b2 and c2, which also drive the replicas of the prescaler's input. The three
  second stages now take equal metal3 runs, and PD leaves at the block's left edge: 38.0 dB at ss_cold. Any route
  from PD to the prescaler above the block adds load to chain A alone; each fF moved the tripler spur by about
  4 dB at tt (a figure read with the early window of section 10).
- **Unequal phase tracks in the tripler.** The middle of the three tracks a3, b3, c3 coupled to both neighbours
  and track C sat nearest the TRIPI drain bars. VSS shields between and outside the tracks fixed it.
- **Rule slips.** Via1 columns on the generators' 0.23 um source and drain strips broke the via.5a end enclosure
  (driver, 72 errors; ring); the metal1 is widened to 0.26 um around each column and run 0.03 um past it. Unused
  outer gate pads of single-finger tripler devices fell under the metal1 minimum area; they grow by 0.07 um. Two-cut
  via1 boxes 0.6 um tall lacked end enclosure and are 0.64 um. Separate n-wells of each PMOS in the ring's stage
  cell broke the well spacing; one well covers the stage. The driver's OUT label sat over a via array and was taken
  to the via layer; it sits on bare metal1.
- **Generator finger layout.** The kit's generator alternates the gate contacts of multi-finger devices shorter
  than 0.26 um. The first ring drew its NMOS switches as single fingers for that reason. The redesigned ring draws
  its short switches and the standby series device as multi-finger devices, joins their gates with a poly bar on
  the channel side and contacts that side only, because single fingers widened each stage by 2 to 2.5 um and
  added drain columns to every node. Short contact stubs over the source and drain strips disconnected devices, because the
  generator's drain setting covers the even columns and its source setting the odd ones; the script maps them.

## 6 Testbench slips

- `uic` without `.ic v(vdd)` steps the supply at t=0 (a 140 mA spike), which is not a held supply.
- In an ngspice `let`, `>` redirects output; comparisons use `gt`.
- Inside `.control`, `vdd` after a transient is the node voltage vector, not the supply parameter, so thresholds are
  passed in with `.csparam`.
- ngspice control commands name devices in lower case: `dc Vsub` is refused where `dc vsub` runs.
- The bias phase margin first read 311.7 deg with the Miller capacitor misplaced, because the loop phase rose
  towards +180 deg. The margin is 180 deg less the magnitude of the phase wrapped into -180..180 deg.
- `alterparam` takes effect only at the next `reset`. The modulator bench first swept the V-to-I law after setting
  the calibrated TRIM without one, so it printed the law at TRIM 0; the sweep now resets first.
- With the extracted ring every 10 ns trial takes 13 to 15 s and the startup bench about 24 minutes a corner, and
  the modulator bench's 10-minute limit stopped all three corners. The benches' limits are now 40 (modulator),
  25 (carrier) and 45 (startup) minutes.
- With the model, logic and flow benches added, the first clean-clone CI run took 63 minutes. The benches ran in
  the order of the configuration, so the three start-up decks began 14 minutes in and ran 32 to 38 minutes beside
  the flow's three threads, near their 45-minute limit. The start-up limit is now 60 minutes. Listing the benches
  longest first did not change the order in which signoff started them, and the second run took 67 minutes, so CI
  stays over its 60-minute bound.

## 7 Calibration logic

- **Little slack in the PRE counter.** The first counter, one 12-bit incrementer held by a compare with 4095, kept
  0.55 ns of setup slack in the 4.5 ns PRE cycle (yosys with read_slang and abc, then OpenSTA, on the
  ss_100C_1v60 Liberty with ideal clocks and no wires). The counter is now three nibbles whose carries and stop at
  4095 are flops set a cycle ahead, which kept 1.54 ns in the same check.
- **Case picked by a string `case`.** In Icarus 13 a `case` on a string variable fails at run time
  (`%cmp/u operand width mismatch`) and runs its first item, so every case of the logic testbench ran the same
  case. The testbench picks its case with `if` and `==`.
- **Short settling not seen.** The first scripted PRE took up a new code at once, so logic that opened its gate two
  REF cycles after the code still passed every case (a copy of the logic with that change, run through the logic
  bench). The scripted PRE now takes up a code 300 ns late, as the DAC and ring would settle, and the same copy
  fails every count.
- **Reversed pairs scripted forwards.** The pairs_reversed case first scripted each A count one above its B count,
  so D was +8 and the logic rightly set TRIM 0 without a fault. The case now scripts A one below B (D = -8).

## 8 Real-number model

- **Model deviation 2.8 % high.** The first model read 547 MHz of static deviation at tt against 532 MHz on
  transistors, and missed the carrier at -200 mV by 8.1 MHz. Its IM table held the V-to-I output alone, while IU
  itself falls by 2.4 uA from -200 mV to +200 mV, because the bias mirror's output conductance sees the UNIT voltage
  move. The table now holds IM plus that change of IU, and the model error at tt is 3.09 MHz (modulator bench).
- **V-to-I sweeps in the block deck.** Sweeping VSUB at 32 trims with the ring, tripler and driver in the deck took
  more than five minutes a corner. The sweeps run in a deck of the bias, V-to-I and DAC alone, with the DAC output
  held at VDD, in about a minute.
- **Icarus keywords and strings.** `before` and `sequence` are keywords of SystemVerilog and broke the first
  compile, and Icarus 13 has no `getc` and fails at run time on indexing a string variable. Lines are read into a
  byte vector, and a comment is told by its first token.

## 9 Flow of the calibration logic

- **PRE counter too slow with the platform's adders.** With the sky130hd adder map, synthesis built the first PRE
  counter (one 12-bit incrementer, section 7) as a ripple of half adders, and the routed layout missed setup by
  0.683 ns at the slow corner (ss_100C_1v60 with the 5 % derate), because a carry took about 0.29 ns a bit. Repair
  could not close it. The flow leaves the adder map out (ADDER_MAP_FILE empty) and abc builds the increment, which
  gave 0.467 ns of setup slack on that counter and 1.2975 ns on the counter of three nibbles.
- **Run time over the budget.** The detailed router first found the pin access points again after global routing
  had found them, which took about a minute. It now reuses them (-no_pin_access). The flow still takes 7.4 to 8.5
  minutes on 3 cores against the plan's 5, about 4 of them in five routing iterations, so the flow bench has 20
  minutes.

## 10 Measured calibration, RANGE and the phase wires

- **Fitted trim table retired.** The table set TRIM from pair counts that read gamma alone, while the V-to-I ratio
  IM,pp / IU spreads from 0.293 to 0.333 at TRIM 0 over the corners and crossings because 2/gm of the pair follows
  process, supply and temperature. Its worst fitted error was 6.0 %. The calibration now counts the deviation
  itself under CALUP and CALDN, and the table, its generator, its runs file, the trimfit bench and their make
  targets are gone. The planted fault that bypassed one RDEG segment is calibrated out by the same change, so the
  circuit fault now sits in the reference string that the calibration measures against.
- **Model 23 MHz off the transistors.** With the phase and PD wire loads in the top cell, the model's F table,
  taken from a block deck without them, read the carrier 23.4 MHz under the transistors at tt (modulator bench,
  schematic ring). The block deck now copies the top cell's wire loads, and the model error is 3.0 MHz at tt
  (modulator bench, extracted ring).
- **PD on chain A's second stage.** PD was taken from chain A's second stage, so the wire to the prescaler loaded
  phase A alone. An estimated 5 fF on PD took the tripler spur to 22.9, 19.0 and 25.5 dB at tt, ss_cold and ff_hot
  (tripler bench, settled window), and the whole modulator at tt, code 110, from 59.7 to 25.7 dB (schematic ring
  and tripler, one 25 ns run). Chain A's replica inverter now takes that node and drives PD, as the replicas on B
  and C take b2 and c2. With 5 fF on PD the tripler reads 53.7, 50.9 and 56.3 dB.
- **Tripler bench window on the coupling tail.** The output's AC coupling settles with about 2 ns. A window after
  six phase periods read its tail as 1.1 to 1.3 mV of fundamental, so the old schematic read 40.9 dB where a settled
  window reads 119.2 dB, and the earlier tripler figures (48.8, 38.0 and 53.4 dB) came from about 1 fF of extra
  metal on PD cancelling that error. The tripler bench's window now starts after 30 periods, and the carrier
  bench's opens 10 ns into each run.
- **RANGE switch drop.** The lvt PMOS has no model under l = 0.35 ("could not find a valid modelname"). At l = 0.35
  the series switch of the six RANGE units drops 0.14 V at ss, 1.7 V, 85 C and 2.1 mA with 16 units of w=4, and
  wider switches help little, because body effect and the low gate drive limit it. The switched units then carry
  96.4 % of the fixed units' current, which the model's measured RANGE factor (1.31 to 1.34) includes.
- **Tap spine beside another node.** In the first ring with taps in the order PA, PB, PC, the tap spine of the
  second and third columns ran beside another node and added 0.6 fF between N2 and N3, and the falling edges read
  2.37 ps of phase error at tt. The spine now runs on the far side of the tap output: 1.38 ps.
- **String copy cut off at start-up.** With a string cascode of w=160 l=2, the all-off start at held supply read
  0.261 us: while PBIAS fell, the copy's drain lifted the cascode gate above VDD through its gate capacitance and cut
  the string off for about 250 ns. The bias kick now also holds the cascode gate low, the cascode is w=80 l=1, and
  the kick device is w=6: 0.119 us at tt (wake-up deck). The static string error at ff_hot rose from 0.115 to
  0.149 % with the smaller cascode.
- **Start-up deck over the CPU budget.** The supply-ramp deck ran 2.5 us of the whole modulator at a 20 ps step,
  1137 s of CPU at tt. It now ends 0.3 us after the supply is up at a 50 ps step and takes the final unit current
  from an operating point at full supply, and the all-off start runs without the tripler, driver and prescaler in
  a wake-up deck of its own: 217 s and 88 s. On one netlist the old and new decks agree within 1.7 ns.
- **Testbench slips.** Vectors made with `let` inside one transient's plot vanish when the next transient starts,
  which stopped the ring bench's second RANGE setting; they are created before the loop. Two blocks of the logic
  testbench set the expected count on the gate's rising edge in a race, so the case with PRE held through one
  CALUP count first expected 1427 where 0 was right; it is set in one place. A header line of the model's parameter
  file lost its line continuation and was run as a command.
- **Spurs over mismatch under the 25 dB budget.** The carrier bench, now taking the worst of -200 mV, 0 and
  +200 mV, read 24.8 to 31.5 dB over eight samples before the PD change, and the ring alone read 1.45 to 8.29 ps of
  phase error over ten samples. One sample of a scratch deck (extracted ring, tripler and driver copy, one seed),
  with the mismatch of every device group but one divided out by a large `mult`, read 26.5 dB with all of it,
  29.5 dB from the taps alone, 32.1 dB from the tripler's first stage and 33.3 dB from the top starvers. Two
  attempts were made. (1) The tripler's first stage at w=2/4 l=0.3, four times the area: the first sample read
  24.40 dB, the tap was overloaded and the tripler's carrier fell to 24 mV at ss_cold, so it was reverted. (2) Taps
  of two fingers each, twice the area, and twelve starver fingers instead of ten, which restore the frequency per
  unit of IRING that the heavier taps cost (about 12 %): 26.05 to 32.16 dB over ten samples, median 28.96 dB
  (carrier bench, tt, ten samples), which meets the budget and is kept. The ring's nominal phase error at ss_cold
  rose to 2.62 ps against its 3 ps row.

## 11 CI time, the fourth corner and the model's pole

- **Clean-clone runs over their time.** The first clean-clone CI of the measured calibration (ccc2027) ran beside
  `make crossings` at a load of about 16, and its modulator bench passed its 40-minute limit in the nine-level run,
  so the run was stopped and the bench was given 60 minutes. The second (fd2ad37) was not followed to its end in
  that session, so its verdict and time were not recorded there; the landing's own CI passed in 2805 s. The
  crossings of that design were stopped after their modulator runs passed their limit, and gave no figure.
- **A reset costs a third of a short run.** Each trial set CODE, TRIM and RANGE by `alterparam` and then `reset`,
  which expands the whole deck again. On the block deck at ss_hot a 7 ns trial took 14.3 s with a reset and 9.3 s
  with the control sources altered in place, and read the same frequency to 0.01 MHz (plain ngspice, 2026-12-21).
  The benches now alter the sources and keep `alterparam` in step for any later reset.
- **Trials longer than the ring needs.** The ring's period settles within 2 ns of the kick: at ss_hot, code 511
  and RANGE high it read 1360.17 MHz from the second period on, and at code 0 and RANGE low 676.69 MHz from the
  third, 676.81 MHz in the second (block deck, plain ngspice). Trials now run 7 ns and are read from 2.5 ns, which
  keeps at least three rising crossings down to 444 MHz.
- **Staircase levels not settled.** The nine-level staircase held each level 40 ns and read it over the next
  20 ns. Every level after the first read 0.5 to 0.7 MHz above the same level run from its own operating point,
  while the first level, which starts from an operating point in both, read the same 3726.9 MHz (modulator bench
  at tt, before and after). Each step leaves a tail longer than 40 ns, which a staircase of rising steps adds to
  every level. The levels now run from their own operating points for 20 ns each, read over the last 10 ns after
  the output coupling settles: the nonlinearity at tt reads 1.559 % against 1.653 %, the deviation 519.25 MHz
  against 519.72 MHz, and the bench took 9.3 CPU-minutes against 19.0. The static deviation is now the same
  figure as the deviation, and the runs at -200 and +200 mV are no longer made twice.
- **Model's pole from the wrong source.** The model's pole runs altered the AC magnitudes of the injection source
  and of VSUB and then reset the circuit before each AC run, and a reset undoes `alter`, so the pole came from the
  injection into UNIT and left out the V-to-I's own response. At code 511 the response from VSUB falls 3 dB at
  17.3 MHz at ss_hot and 22.9 MHz at tt, against 25.4 and 33.0 MHz for UNIT alone (block deck in plain ngspice at
  ss_hot; modulator bench figures ``modulation_pole_mhz`` and ``unit_pole_mhz`` at tt). The model now takes its
  pole from VSUB, and the modulator bench prints the modulation path's pole beside UNIT's. The plan's budget of
  25 MHz for the modulation path is therefore missed, and stands on signoff/pending.
- **V-to-I law in finer steps than its curve needs.** The 64 sweeps of 17 points took about 2 minutes a bench under
  load. They now take 9 points in 50 mV steps, the nine levels themselves, and the law between them bends by less
  than 0.2 % of its span (``vtoi_nonlinearity_pct``), so linear interpolation errs by far less than a count.
- **Model extrapolated past its F table.** At ss_hot the calibrated code is 467 at RANGE high, and the levels at
  +100 to +200 mV draw more ring current than code 511 does at zero subcarrier, past the last F point. The model
  carried the end slope straight on in log-log, while the ring's law bends down there, so it read 9.8 MHz high at
  +200 mV and 4.5 MHz low at -200 mV (modulator bench at ss_hot). Each F table now ends with code 511 at
  VREF + 200 mV and TRIM 0, and the largest error of the five levels fell to 4.49 MHz at ss_hot, with tt unchanged
  at 3.03 MHz (modulator bench, signoff sim at ss_hot and tt).

## 12 Ring tuning law at the slow, hot end

- **Where T0 came from.** The ring's law F = 1 / (T0 + k / I) gives gamma = 1 - F T0, so at 1.333 GHz each
  picosecond of T0 costs 0.0013 of gamma. The landed drawn ring read T0 = 497 ps (gamma 0.338 at 1.987 mA) at
  ss_hot. Each cause was priced on its extracted netlist with one group of devices or capacitors changed, the
  current searched again for 1.333 GHz and gamma read from runs 3 % either side (ring bench deck in plain ngspice,
  RANGE low). The causes overlap, so the prices do not add up.

  | Change at ss_hot | T0, ps | Change, ps | IRING, mA |
  |---|---|---|---|
  | Landed ring | 497 | | 1.99 |
  | Both starvers ideal (50 mV knee, no device charge on P and Q) | 236 | -261 | 1.33 |
  | Top starvers ideal | 312 | -185 | 1.41 |
  | Bottom starvers ideal | 317 | -180 | 1.45 |
  | Both ideal, the starvers' P and Q charge put back (15 and 8 fF) | 265 | -232 | 1.25 |
  | Both ideal with a 0.3 V knee | 381 | -116 | 2.15 |
  | Taps at half size | 442 | -55 | 1.46 |
  | Node wiring removed (13.7 to 14.4 fF each) | 406 | -91 | 1.19 |
  | 10 fF added on each node | 563 | +66 | 2.84 |
  | Helpers removed | 470 | -27 | 1.80 |
  | NMOS switches twice as wide | 442 | -55 | 2.03 |
  | PMOS switches at half width | 582 | +85 | 1.97 |
  | PMOS switches 1.5 times as wide | 498 | +1 | 2.52 |
  | lvt PMOS switches replaced by pfet_01v8 w=16 l=0.15 | 387 | -110 | 1.19 |
  | NMOS starvers alone (PMOS switches on VDD) | | gamma 0.312, phase error 3.17 ps | 0.75 |
  | PMOS starvers alone (NMOS switches on VSS) | | gamma 0.383, phase error 2.09 ps | 0.95 |

  The starvers' headroom is the largest part. At ss_hot, 1.7 V, each stage carries about 1 mA, and the starver
  leaves saturation for part of each edge, where its current falls with the output and no longer scales with
  IRING. Each femtofarad on a node costs about 6.6 ps, because a lighter node needs less current for 1.333 GHz
  and so keeps the starvers saturated longer. The lvt PMOS switch (w=16, l=0.35) is the largest gate on each node
  after the taps, and the standard-threshold device at l=0.15 carries the same current with half the gate area.
  Starving one side alone leaves the other side's edges outside the law and gave both a lower gamma and a larger
  phase error.
- **Short PMOS switches widen the current spread.** With pfet_01v8 switches and the old NMOS switches the ring
  needed 1.82 mA for 1.333 GHz at ss_cold and 0.94 mA at ff_cold (schematic with the old ring's node wiring), a
  ratio of 1.96 against 1.64 for the lvt switches, because the standard threshold moves more with process and
  temperature. Hybrids of lvt and standard fingers kept the spread near 1.64 but read gamma 0.43 to 0.45 at
  ss_hot. The NMOS switches at l=0.2 (below) load every corner alike and bring the ratio of the drawn ring back to
  1.58 (2.25 mA at ss_cold, 1.43 mA at ff_hot, RANGE low). RANGE now switches 10 of the 24 diode units (24/14,
  1.65 to 1.69 with the switch's drop), and the RANGE count moves from code 462 to 440, so that the highest code
  at RANGE low and the lowest at RANGE high both keep about 20 codes inside the window.
- **Wider starvers started worse.** Starvers and diode 1.5 and 2 times as wide (same finger count) gained 13 to
  25 ps of T0 in schematic runs, but their charge on P and Q adds the phase lead that holds the mid-rail state,
  and the ring no longer started from its operating point at ff_hot at half its 1.333 GHz current. They were not
  kept.
- **The short PMOS switches' mid-rail state.** A stronger PMOS switch at mid-rail gives the starved P node more
  lead, so the ring with the old helpers started from its operating point at ff_hot only above about 0.75 of its
  1.333 GHz current (schematic), while the lowest code asks for about 0.5. Helpers 3.5 times as wide started it
  down to 0.45 at a cost of about 25 ps of T0 at ss_hot. NMOS switches at l=0.2 instead add intrinsic gain and
  started it down to 0.45 with the old helpers, at a smaller cost, and were kept.
- **Three drawn attempts.** Each was drawn and extracted and read on the ring bench at its 1.333 GHz current
  (`signoff run signoff/ring.toml`, 2026-12-21). The row takes the lower of RANGE low and high.

  | Attempt | Change | gamma at ss_hot, RANGE low / high | Node wiring, fF |
  |---|---|---|---|
  | Landed | lvt PMOS switches w=16, NMOS w=6 at l=0.15, bottom starvers l=0.5 | 0.338 / 0.334 | 13.7 to 14.4 |
  | 1 | pfet_01v8 switches w=20 l=0.15, NMOS w=12 l=0.15, helpers 3.5 times as wide, standby NAND | 0.459 / 0.449 | 17.0 to 17.6 |
  | 2 | NMOS switches w=16 l=0.2, helpers back to w=0.84 | 0.467 / 0.456 | 17.2 to 17.8 |
  | 3 | bottom starvers and the NMOS diode at l=0.35 | 0.510 / 0.498 | about the same |

  The third attempt meets the row. Shortening the bottom starvers from l=0.5 to 0.35 lowers their saturation
  voltage by about a sixth, at the same width and so the same charge on Q, and priced at -44 ps of T0 on the
  second attempt's netlist (l=0.25 gave -72 ps but halves the gate area that sets their matching). The ring
  starts from its operating point at ff_hot from 0.4 of its 1.333 GHz current in 3.4 ns (extracted netlist,
  plain ngspice).
- **Standby hold against leakage.** With EN low and no IRING the rest state read N1 82 mV under VDD at ff_hot
  (ring bench operating point). The lvt PMOS mirror that feeds NBIAS leaks at 85 C, NBIAS rises to 0.55 V, and
  the bottom starvers pull N1 through its NMOS switch against the standby PMOS of w=0.42. A hold device of w=1
  leaves 33 mV. The leakage itself, 14.6 uA from VDD at ff_hot and 0.13 uA at tt (same operating point on the
  extracted ring), is left for the standby of the other blocks, which must clamp NBIAS when EN is low.
- **Slow points of the model's F table.** The redesigned ring needs more current at ss_cold, so at code 0 and RANGE
  low it ran under 444 MHz, and the 7 ns trial held only two rising crossings after 2.5 ns. The model's block runs
  stopped with an error at ss_cold (model and modulator benches, `signoff sim` of 2026-12-21). A point that shows
  fewer than three crossings now runs again three times as long.

## 13 Calibration error over the trim and the string's half copy

- **Trim switches at SOURCER.** The calibration reads the deviation through the reference gate, which moves
  SOURCER by about 0.2 V, while a real input moves SOURCES and leaves SOURCER nearly still. With the trim chain's
  switches next to SOURCER their resistance therefore differed between the two, by more switches the lower the
  TRIM. A DC deck of the bias and V-to-I alone (UNIT held at 0.7 V, plain ngspice) compared the UNIT current step
  under CALUP and CALDN with that of VSUB at 0.60 and 0.20 V. At TRIM 0 it read -0.28, -0.68, +0.07 and -0.32 %
  at tt, ss_cold, ff_hot and ss_hot, and at TRIM 63, with every switch open, +0.39, -0.39, +0.86 and +0.37 %.
  With the chain between 3 RU on SOURCES and 2.5 RU on SOURCER, TRIM 0 reads +0.15, -0.23, +0.43 and +0.13 %, and
  TRIM 63 is unchanged.
- **The ff_hot figure.** The part that does not depend on the switches comes from the tails' output conductance.
  A real input moves SOURCES and the tail under it, the calibration moves SOURCER and the other tail, and the two
  tails' current changes reach UNIT through different mirrors. It is largest at TRIM 63, where RDEG is longest and
  the sources follow their gates most closely, and largest at ff_hot, where the lvt tails' output resistance is
  lowest. With ideal tails in the same deck ff_hot reads +0.15 % at TRIM 0 and +0.16 % at TRIM 63, and tt +0.01
  and +0.03 %. The +0.66 % that the modulator bench read at ff_hot (TRIM 22, before the move) lies between this
  deck's +0.07 % at TRIM 0 and +0.86 % at TRIM 63 there.
- **Half copy for the string.** The full copy of IU through segments of two RU in parallel settled the reference
  gate in 29 ns at ss_cold. Half a copy through single segments takes 31 to 37 ns to come within 0.4 mV of VHI and
  23 to 27 ns of VLO at the four locked corners (reference-gate deck, plain ngspice with the schematics), far inside
  the logic's 500 ns wait, and saves about 0.5 mW. The planted string fault moved with it: the two-segment fault
  had nothing to act on, so one segment is now drawn a tenth short.
- **A kick that hung the crossing.** The block and modulator decks started the ring with `.ic` on N1. At ss_cold
  with low passives, code 0 and RANGE low, the operating point under that initial condition never finished: the
  first `make crossings` run of this design sat in its first ring trial for 24 minutes at full CPU and was stopped,
  and a run of that crossing alone did the same. The deck and commands replayed in plain ngspice finished in
  6.7 s without the run's .spiceinit and hung with it (ngbehavior=hsa among its settings). A 2 mA, 60 ps current
  pulse on N1 now starts every run from the plain operating point. It moved the model's F table at tt by under
  0.001 % (model bench at tt, before and after).
- **Spur over mismatch under the plan's budget again.** The clean-clone CI run of 0149a43 read 23.58 dB for the
  worst of its ten samples (median 30.34 dB), against 26.09 dB in the run of 3d7685a with the same ring, tripler
  and driver. The bias and V-to-I of 0149a43 hold fewer devices in another order, so the fixed seeds drew other
  mismatch for every block. The plan's 25 dB budget therefore sits inside the spread of worst-of-ten draws of this
  design, and it stands on signoff/pending. The taps' threshold matching, which set it before (section 10), was
  not changed.
