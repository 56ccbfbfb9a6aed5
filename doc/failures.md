# LLANO-TRIPLER design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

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

## 4 Open failures

- **Gamma spread across corners.** gamma_ff / gamma_ss is 1.41 (0.535 at ss_cold, 0.641 at tt, 0.752 at ff_hot),
  against the budget of 1.10, from the ring block runs at the code of 1.333 GHz. The deviation then scales by the same
  ratio: about 410 MHz at ss_cold and 590 MHz at ff_hot against 440 to 560 MHz. Larger switches (0.71 and 0.92) and
  mixed-threshold switches (ratio 1.24) did not close it, and standard-threshold PMOS switches reverse the trend but
  spread the ring frequency from 1.1 to 1.9 GHz at N = 512. The deviation trim held in reserve is the planned answer.
- **Ring does not start at ff_hot at the lowest code.** At N = 256 the three stages settle at 0.855 V, a stable DC
  state with the top starvers near threshold and the bottom starvers in triode.
- **Mismatch spurs.** In the ten-sample carrier run at tt the spur ranges from 13.8 to 29.4 dB against the 18 dB
  row. Runs of one sample with the mismatch of one block removed (the kit's mismatch term divided out by a large
  `mult`) give 21 dB with all blocks, 42 dB without the ring's mismatch and 21 dB without the tripler's: the ring
  sets the phase error. The three taps differ in duty cycle by up to 1.6 % (about 10 ps) and in rising edge by
  about 5 ps.
- **UNIT pole.** The pole at code 511 is 22.1 MHz at tt with the V-to-I and bias loading UNIT (modulator bench), under
  the 25 MHz budget. The DAC alone, fed from an ideal source, gave 25.7 MHz.

## 5 Testbench slips

- `uic` without `.ic v(vdd)` steps the supply at t=0 (a 140 mA spike), which is not a held supply.
- In an ngspice `let`, `>` redirects output; comparisons use `gt`.
- Inside `.control`, `vdd` after a transient is the node voltage vector, not the supply parameter, so thresholds are
  passed in with `.csparam`.
- ngspice control commands name devices in lower case: `dc Vsub` is refused where `dc vsub` runs.
- The bias phase margin first read 311.7 deg with the Miller capacitor misplaced, because the loop phase rose
  towards +180 deg. The margin is 180 deg less the magnitude of the phase wrapped into -180..180 deg.
