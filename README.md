# LLANO-TRIPLER

LLANO-TRIPLER is the wideband FM modulator of a 4.0 GHz FM-UWB transmitter, designed in SKY130 at 1.8 V and
delivered as hand-written SPICE with a drawn ring, tripler and output driver. A triangular subcarrier (VSUB, 400 mV
peak to peak around VREF = 0.40 V) moves the RF carrier by 500 MHz peak to peak. A source-degenerated V-to-I
converter adds a current proportional to VSUB to the unit current IU = VREF/RU of a multiplying centre DAC, so the
calibration code scales the centre frequency and the deviation alike. The fractional deviation is set by the ratio
of the degeneration RDEG to RU, both res_high_po, and by the tuning exponent gamma of the ring, which a six-bit trim
of RDEG absorbs. The calibration measures the deviation itself, through the V-to-I's reference gate, against two
levels that the bias derives from RU.

The datasheet is doc/datasheet.md.

## 1 Design

The signal path is shown below. The DAC sinks N (IU + IM) / MD from a current-starved ring at one third of the
carrier, with N = 256 + CODE and MD = 256, and the tripler combines the three ring phases into the carrier.

```
 VREF --[llano_bias: Miller op-amp, MB, RU, lvt PMOS mirror, VLO/VHI string]--> IU into UNIT; VLO, VHI
 VSUB --[llano_vtoi: lvt PMOS pair, RDEG = 5.5 RU + trim, gain 1.6]-----------> +-IM into UNIT
 TRIM[5:0] ---------------------^   ^-- reference gate on VREF, VLO (CALUP) or VHI (CALDN)
                                     UNIT = NMOS diode of 256 units
 CODE[8:0] --[llano_dac: 256 fixed units + bits of 1..256]--> IRING
 RANGE ------[llano_ring: input diode of 24 units, 10 switched out by RANGE; 3 starved stages] --> PA PB PC
 EN ---------^ (stage 1's helper a NAND with EN)
             [llano_tripler: matched predrivers, stacks A.B B.C C.A] --> TRIPI
             [llano_driver: NMOS cascode, 150 ohm poly load] --> OUT --> 50 ohm
        replica inverter on predriver A (copies on B, C) --> PD --[llano_prescaler: 4 TSPC /2]--> PRE
```

The carrier is fc = 3 F(N (IU + IM) / MD), with F the ring frequency against IRING at the applied RANGE, and the
deviation is gamma (IM,pp / IU) fc. The V-to-I output is folded into UNIT by a sink and a source mirror of gain
1.6, the sink cascoded at the voltage of the pair's drain diodes. TRIM puts binary RDEG segments of 2^k RU/4 in
series, each shorted by an lvt PMOS switch when its bit is low. IM,pp / IU runs from 0.359 at TRIM 0 to 0.134 at
TRIM 63 (tt), which covers gamma from 0.37 to 0.98 for 525 MHz. The trim chain sits between 3 RU of the fixed
degeneration on the VSUB side and 2.5 RU on the reference side, so its switches swing by about half the step both
in use and under CALUP and CALDN, and their resistance is the same in calibration and in use at every TRIM. RDEG carries no current at VSUB = VREF, so the trim
leaves the zero-subcarrier carrier where the search put it.

The bias copies half of IU into a cascoded string of RU segments, VSS - RU - VLO - RU - MID - RU - VHI, so that
VLO = VREF / 2 and VHI = 3 VREF / 2 (0.20 and 0.60 V). CALUP switches the pair's reference gate from VREF to VLO and
CALDN to VHI, which gives the carrier of VSUB = 0.60 V and of VSUB = 0.20 V while VSUB stays at VREF. Both low or
both high leave the gate on VREF. RANGE switches 10 of the 24 units of the ring's input diode out, which raises the
stage current per unit of IRING by 24/14 (1.65 to 1.69 with the switch's drop).

Each ring stage is a starved inverter: an lvt PMOS starver (l=0.35), a pfet_01v8 switch (w=20, l=0.15), an lvt
NMOS switch (w=16, l=0.2) and an NMOS starver (l=0.35), with a weak inverter across it that lifts the ring out of
its mid-rail state at the lowest code. The short PMOS switch carries the stage current with half the gate area of
an lvt one, the NMOS switch's length gives the gain that starts the ring from mid-rail, and the short NMOS starver
keeps its saturation voltage low at ss, 1.7 V, 85 C, so the ring's gamma at its 1.333 GHz current stays at 0.48 or
more at every locked corner. Stage 1's weak inverter is a NAND with EN, and the other two carry matching devices
that are always on or off, so the three stages stay identical. The NAND and the hold device on N1 rest the ring at
N1 high, N2 low and N3 high only while the starvers carry no current, and EN does not yet stop IRING, because
the DAC, bias and V-to-I have no standby. EN is tied high in every bench but the ring bench's rest case, which runs with IRING at zero.

The top cell's ports are listed below, in their order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | reference voltage, 0.40 V |
| VSUB | input | subcarrier, 0.20 to 0.60 V |
| EN | input | high in use; the standby is not built, and with EN low the ring runs on while IRING flows (it rests at N1 high, N2 low, N3 high only with IRING at zero) |
| CODE8 .. CODE0 | input | centre DAC code, full swing |
| TRIM5 .. TRIM0 | input | deviation trim, full swing; a higher TRIM lowers the deviation |
| RANGE | input | high raises the ring current per DAC unit by about 1.7 |
| CALUP, CALDN | input | reference gate to VLO or VHI during calibration, low in use |
| OUT | output | carrier into 150 fF of pad and an AC-coupled 50 ohm |
| PRE | output | ring frequency / 16, full swing into one sky130_fd_sc_hd input |

### 1.1 Calibration

Calibration runs at zero subcarrier. A count is the number of PRE cycles in 512 REF cycles of 32 MHz, fc / 3 MHz,
saturating at 4095, and 525 MHz of deviation is 175 counts. The modulator and model benches calibrate through the
real-number model with the calibration logic in Icarus (section 1.4), and the modulator bench then holds the
transistors at the CODE, TRIM and RANGE that the logic picked. The carrier bench's mismatch samples keep a Tcl copy
of the sequence on transistors (scripts/llano/search.tcl), because the model does not see a sample's own mismatch.

1. One count at CODE 440 with RANGE low. A count below 1333 sets RANGE.
2. One successive-approximation search of CODE, MSB first, keeping a bit while the count is at most 1333, then the
   nearer of CODE and CODE + 1 to 1333.3 counts.
3. A successive-approximation search of TRIM, MSB first from 0. Each trial counts CALUP, CALDN, CALUP, CALDN and
   keeps its bit while the summed difference S = up1 - dn1 + up2 - dn2 is at least 350. One more sum, at whichever
   of TRIM and TRIM + 1 the last trial did not leave measured, decides the nearer of the two to 350.
4. CODE, TRIM and RANGE are held, and CALUP and CALDN return low.

A zero count, or an S of 0 or less at TRIM 0, asserts fault and leaves TRIM at 32. A final CODE of 511 with a count
of 1333 or less, or of 0 with a count above 1333, asserts fault, because 4.0 GHz then lies past the DAC's reach at
that RANGE. The trim search still runs at that CODE and its TRIM is kept. A final TRIM of 0 with S under 350, or of
63 with S over 350, asserts fault and keeps that end, because the target lay past the trim's reach.
The trim error is up to four counts in 350 (1.1 %) plus half a step (up to 1.3 %), and the measured span VHI - VLO
against VREF is printed by the bias bench.

### 1.2 Drawn blocks

The ring, tripler and driver are drawn by one Magic Tcl script each in layout/, from the kit's device generators,
and `make layout` writes their GDS into build/layout. Each has a configuration of kind analog in signoff/ with DRC,
LVS, capacitance extraction and one row on the block alone. Their extracted netlists replace the schematics in every
bench of signoff/modulator.toml, and the modulator and carrier benches stop when a drawn block arrives as its
schematic. The three ring stages with their taps, and the three predriver chains, are identical cells in one
orientation with a dummy at each end. Each ring node runs on its own full-length metal3 track at 1.2 um pitch, with
no shields between the tracks, and the taps leave the row in the order PA, PB, PC, which the tripler takes in the
same order. The 24 units of the ring's input diode, the 10 switched ones among them at symmetric columns, sit in
one row with two dummy fingers at each end. The short switches are multi-finger devices whose gates a poly bar
joins on the channel side, and each stage column carries one standby gate wire that the top cell ties to EN in
the first column and to VDD in the other two. The tripler's phase tracks cross all six stacks. PD is driven by a replica inverter on chain A
that chains B and C carry too, so the wire to the prescaler loads no phase. The wire loads between the blocks are
estimated in the top cell from the drawn pins, with the ring placed below the tripler (PA, PB and PC 20 um each,
PD 10 um). Pictures are in doc/plots (`make layout-png`).

### 1.3 Calibration logic

llano_calibration (logic/llano_calibration.sv) runs the sequence of section 1.1 on sky130_fd_sc_hd. Its ports are
listed below, in their order.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | REF, 32 MHz |
| rst_n | input | active-low reset, asserted asynchronously and released through two flops in each clock domain |
| pre | input | PRE from the prescaler, up to about 127 MHz (the RANGE count at ff_cold) |
| code[8:0] | output | 0 from reset, 440 for the RANGE count, the trial code of each count, then the searched CODE |
| trim[5:0] | output | 32 from reset until the trim search, the trial TRIM of each sum, then the final TRIM |
| range | output | 0 from reset, set by the RANGE count and held from then on |
| calup | output | high in the first and third count of each sum |
| caldn | output | high in the second and fourth count of each sum |
| done | output | asserted once CODE, TRIM and RANGE are held |
| fault | output | asserted with done by the rules below |

The fault rules are listed below in order of precedence.

| Condition | fault | TRIM held |
|---|---|---|
| a count of 0, or S of 0 or less at TRIM 0 | 1 | 32 |
| final CODE 511 with its count at 1333 or less, or final CODE 0 with its count above 1333 | 1 | final TRIM |
| final TRIM 0 with S below 350, or final TRIM 63 with S above 350 | 1 | that end |
| otherwise | 0 | final TRIM |

The count of a final CODE is the last count taken at that code, which is the search's own trial at 511 (there is no
nearer step), the nearer step's count at 0 (not its count at CODE 1), or the nearer step's count at 511 when the
search stopped at 510. The rule at the DAC's ends sits below the zero-count rule, so a stopped PRE still leaves
TRIM at 32. It keeps the trim search's result, as the deviation measured at the held CODE is still the one the
part runs with, and so it gives the same TRIM as the trim-end rule below it.

After reset the logic waits 128 REF cycles (4 us) for bias and ring. Each count applies its settings, waits 16 REF
cycles and opens a gate for exactly 512 REF cycles. The 12-bit counter runs on PRE, saturates at 4095 and restarts
at the first PRE cycle of an open gate. It is built of three nibbles whose carries and stop are flops set a cycle
ahead, for the 4.5 ns PRE cycle. The gate enters the PRE domain through two flops, and its next copy returns
to REF through two more as the acknowledge. The count bus is read only after the acknowledge has fallen. A count
whose acknowledge did not rise within the window, or has not fallen 32 REF cycles after it, reads 0, so a stopped
PRE ends the calibration with fault asserted. A calibration takes 40 counts (38 when the search itself ends at
CODE 511, 36 at TRIM 63). With PRE running it takes about 21 470 REF cycles (0.67 ms), and each count that times out
adds 29, so no calibration takes more than about 22 630 (0.71 ms).

### 1.4 Real-number model

model/llano_modulator_model.sv computes fc = 3 F(N (IU + IM(v)) / MD) once a step of 1 / 2.048 GHz, with IM(v) taken
from the table of the applied TRIM and passed through one pole, and F taken from the table of the applied RANGE and
interpolated as a cubic in log-log between table points. The plan's single RANGE factor on the ring current was not
kept, because the factor moves from 1.31 to 1.34 with the current, which cost up to 12.3 MHz of model error at
ss_cold (modulator bench, RANGE high) against the 10 MHz row. The V-to-I sees v = VSUB - VREF. Under CALUP alone its
output is the CALUP current that the cal rows hold for the applied TRIM plus IM(v) - IM(0), and likewise under
CALDN, so the trim search sees the trim switches' resistance as it moves with the reference gate. PRE toggles every
8 ring periods at the interpolated crossing time, and the phase is written against 4.0 GHz, so the testbench samples
it directly as complex baseband. The table below lists the parameters, which scripts/llano/model.tcl writes from
block simulations at the corner being judged, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, on every run of the
model and modulator benches. Nothing is kept between benches. The block deck copies the top cell's wire loads
between the blocks, so its ring runs as in the whole modulator.

| Parameter | Block simulation |
|---|---|
| MD, RU = VREF / IU, VLO, VHI | operating point of bias, V-to-I and DAC, TRIM 0, VSUB = VREF |
| F at codes 0, 64, ..., 448, 511, at each RANGE | 7 ns transient of the block deck (extracted ring, tripler and driver) from its operating point, read from 2.5 ns, current N (IU + IM(0)) / MD |
| F at code 511 with VSUB = VREF + 200 mV, at each RANGE | the same, current 767 (IU + IM(+200 mV)) / MD at TRIM 0, so that the top levels near code 511 are interpolated and not extrapolated |
| Pole against code | AC from VSUB to the ring current at codes 0, 128, 256, 384 and 511, the V-to-I's own response included |
| IM(v) at each TRIM | DC sweep of VSUB from 0.20 to 0.60 V in 50 mV steps, V-to-I output plus the change of IU |
| IM under CALUP and under CALDN at each TRIM (cal rows) | operating points with VSUB = VREF, counted as IM(v) |

benches/model_tb.sv connects the model to llano_calibration, releases reset at 0.1 us and starts the ring at 1 us,
waits for done, prints CODE, TRIM, RANGE, fault and the carrier, and the static deviation that a second model reads
at those settings through the reference gate (carrier under CALUP less carrier under CALDN). It then steps VSUB
through nine static levels, then records 16384 baseband samples of a 1 MHz full-scale triangle after two settling
periods. scripts/llano/spectrum.tcl takes the periodogram, smooths it by a Gaussian of 10 MHz full width at half
maximum, and reads the outermost -10 dB points and the ripple over the central 80 % of that span.

## 2 Results

"Extracted" below means the ring, tripler and driver as capacitance extractions of their layouts with the bias,
V-to-I, DAC and prescaler as schematics. Schematics are simulated in ngspice 45 with junction areas and estimated
wire loads. Every figure of this section comes from the clean-clone CI run of section 2.6 (`bash .ci/run` on
0149a43, 2026-12-21), unless a sentence names another run.

### 2.1 Locked rows

The table below holds the locked rows of the specification at the four locked corners. Every row is met, and the
modulator configuration ends at SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Calibrated carrier at zero subcarrier | 3970 to 4030 MHz | 4001.8 | 4000.7 | 3999.0 | 3999.1 | extracted | modulator |
| Full-scale deviation | 440 to 560 MHz | 514.3 | 522.4 | 513.4 | 516.3 | extracted | modulator |
| Tuning nonlinearity, nine levels, largest departure from their least-squares line | 3 % of 500 MHz at most | 0.89 | 1.50 | 0.63 | 2.05 | extracted | modulator |
| Spurs, worst of nine levels | 18 dB at least | 37.8 | 38.7 | 38.2 | 37.9 | extracted | modulator |
| Carrier power into 50 ohm, worst level | -15 dBm at least | -7.91 | -9.34 | -7.74 | -11.16 | extracted | modulator |
| Total power | 20 mW at most, tt | 18.1 | 14.7 | 20.0 | 13.9 | extracted | modulator |
| Bias loop phase margin | 60 deg at least | 77.0 | 80.4 | 73.7 | 77.0 | schematic | bias |
| Bias start-up from the supply ramp | 2 us at most | 1.008 | 1.007 | 1.008 | 1.014 | extracted | startup |
| Ring start-up, lowest code | 2 us at most | 0.892 | 0.870 | 0.903 | 0.884 | extracted | startup |
| Model against transistors, largest of five levels | 10 MHz at most | 2.84 | 4.03 | 3.19 | 5.10 | model and extracted | modulator |
| -10 dB bandwidth, 1 MHz triangle | 430 to 570 MHz | 524.3 | 533.6 | 524.6 | 527.5 | model | model |
| In-band ripple | 3 dB at most | 0.61 | 0.79 | 0.48 | 1.04 | model | model |
| Calibrated centre, model with the logic | 3970 to 4030 MHz | 4001.8 | 4000.8 | 3999.0 | 3999.1 | model | model |
| Spurs, ten mismatch samples | 18 dB at least | 23.58 (median 30.34) | | | | extracted | carrier |
| Logic bench, failed checks | 0 | 0 | | | | RTL | logic |
| Logic reset, unknown outputs | 0 | 0 | | | | RTL | logic |
| Flow setup slack, slow and fast Liberty, 5 % derate | 0 ns at least | 1.4202 | | | | routed layout | flow |
| Flow hold slack, slow and fast Liberty, 5 % derate | 0 ns at least | 0.1002 | | | | routed layout | flow |
| Flow routing and antenna violations | 0 | 0 | | | | routed layout | flow |

The nonlinearity stretch row (1.5 %) reads 0.89, 1.50, 0.63 and 2.05 % at tt, ss_cold, ff_hot and ss_hot; it is
printed and gates nothing. The total power row holds at tt alone, as the specification states it; ff_hot draws
20.0 mW. The redesigned ring reads gamma 0.502 at ss_hot at its searched code, against 0.339 before, so the trim
lands inside its reach (TRIM 12) and the nine levels bend by 2.05 %. The worst mismatch spur, 23.58 dB, meets the
locked 18 dB but misses the plan's 25 dB budget (section 2.3).

### 2.2 Project rows

The project holds the rows below in signoff/modulator.toml. The drawn blocks' own rows are in section 2.5.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Bench |
|---|---|---|---|---|---|---|
| Searched code of the 4.0 GHz point | 128 to 470 | 441 | 405 | 239 | 347 | modulator |
| Carrier at zero subcarrier, budget | 3995 to 4005 MHz | 4001.8 | 4000.7 | 3999.0 | 3999.1 | modulator |
| Static deviation after calibration | 499 to 551 MHz | 514.3 | 522.4 | 513.4 | 516.3 | modulator |
| Deviation under CALUP and CALDN against VSUB of 0.60 and 0.20 V | -1 to 1 % | 0.27 | -0.23 | 0.70 | 0.40 | modulator |
| The same at TRIM 0, short runs | -1 to 1 % | 0.39 | 0.03 | 0.74 | 0.61 | modulator |
| The same at TRIM 63, short runs | -1 to 1 % | 0.34 | -0.42 | 0.84 | 0.34 | modulator |
| Carrier power, budget | -12 dBm at least | -7.91 | -9.34 | -7.74 | -11.16 | modulator |
| UNIT pole at code 511 | 25 MHz at least | 32.9 | 32.4 | 33.2 | 25.1 | modulator |
| Carrier moved by the trim from 0 to 63 (0 by symmetry) | 5 MHz at most | 0.000 | 0.000 | 0.000 | 0.000 | modulator |
| Fault flag of the logic around the model (trim_valid) | 0 | 0 | 0 | 0 | 0 | modulator |
| Ring from its operating point with about 1 mV on N1, lowest and highest current | 20 ns at most | 1.27 | 2.26 | 2.03 | 1.58 | ringstart |
| Reference gate within 0.4 mV after a CALUP-CALDN step | 100 ns at most | 31.2 | 31.8 | 30.6 | 36.7 | refgate |
| Bias start-up from all-off, held supply | 2 us at most | 0.113 | 0.120 | 0.094 | 0.159 | wakeup |
| (VHI - VLO) / VREF - 1 | -0.5 to 0.5 % | 0.030 | -0.092 | 0.149 | 0.017 | bias |
| Headroom of the string copy | 50 mV at least | 459 | 624 | 274 | 424 | bias |
| Headroom of the string cascode | 50 mV at least | 465 | 253 | 682 | 392 | bias |
| Headroom of the string's replica sink | 50 mV at least | 506 | 133 | 895 | 449 | bias |
| Headroom of the DAC units at N = 767, RANGE high, VSUB 0.6 V | 50 mV at least | 306 | 204 | 382 | 139 | bias |
| Headroom of MB | 50 mV at least | 659 | 432 | 890 | 569 | bias |
| Headroom of the UNIT mirror | 50 mV at least | 686 | 609 | 746 | 568 | bias |
| Headroom of the V-to-I tails | 50 mV at least | 482 | 261 | 708 | 409 | bias |
| Headroom of the V-to-I pair | 50 mV at least | 241 | 362 | 109 | 242 | bias |
| Headroom of the V-to-I folded mirrors | 50 mV at least | 352 | 393 | 276 | 311 | bias |
| Prescaler ratio at a 2.5 GHz ring | 15.99 to 16.01 | 16 | 16 | 16 | 16 | prescaler |
| Deviation, ten mismatch samples | 440 to 560 MHz | 514.8 to 532.0 | | | | carrier |
| Fault of each sample's own calibration | 0 | 0 | | | | carrier |
| Carrier moved by the trim, ten samples | 5 MHz at most | 2.11 | | | | carrier |
| DAC carry step at 4.0 GHz, ten samples | 15.6 MHz at most | 12.09 | | | | carrier |

The modulator and bias benches also print the figures below, which no row holds.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| RANGE | 0 | 1 | 0 | 1 |
| TRIM | 25 | 20 | 29 | 12 |
| gamma at the searched code | 0.623 | 0.556 | 0.694 | 0.502 |
| IU into UNIT (uA) | 610.6 | 537.9 | 702.8 | 521.5 |
| IM,pp / IU at the calibrated TRIM | 0.217 | 0.241 | 0.200 | 0.273 |
| V-to-I nonlinearity at the calibrated TRIM (%) | 0.082 | 0.117 | 0.196 | 0.179 |
| DAC step at the searched code (MHz) | 3.6 | 3.4 | 5.6 | 3.3 |
| Deviation read under CALUP and CALDN, transistors (MHz) | 515.6 | 521.1 | 517.0 | 518.3 |
| Deviation read under CALUP and CALDN, model (MHz) | 521.3 | 528.0 | 523.2 | 528.1 |
| Model centre (MHz) | 4001.8 | 4000.8 | 3999.0 | 3999.1 |
| Modulation path pole from VSUB at code 511 (MHz) | 23.5 | 22.6 | 24.2 | 17.6 |
| VLO (V) | 0.2001 | 0.1998 | 0.2003 | 0.2000 |
| VHI (V) | 0.6002 | 0.5995 | 0.6009 | 0.6001 |

The model reads the deviation through the reference gate 1.1 to 1.9 % above the transistors, the same share by
which its static deviation (section 2.8) exceeds theirs. The modulation path falls 3 dB below the plan's 25 MHz budget at every corner, because
the V-to-I's own response adds to UNIT's pole; the model takes it in, and it stands on signoff/pending.

### 2.3 Mismatch

The carrier bench calibrates each of its ten fixed-seed samples at tt on transistors, with the Tcl copy of the
sequence in one ngspice session, and takes carrier, spur and power at -200 mV, 0 and +200 mV. The spur, the worst
of the three levels, is 23.58 to 37.79 dB (median 30.34 dB), against the locked 18 dB and the plan's 25 dB; at
zero subcarrier alone it is 24.03 to 39.03 dB. The trimmed deviation is 514.8 to 532.0 MHz (sigma 6.5 MHz), the
calibrated carrier 3999.5 to 4004.6 MHz, the TRIMs 23 to 25, and no sample faults. The tt corner lies at the RANGE
decision, so five samples search CODE 419 to 435 at RANGE low and five CODE 158 to 165 at RANGE high, all inside
the window.

The spur of sample 7 (23.58 dB) misses the plan's 25 dB and stands on signoff/pending. The CI run of 3d7685a, with
the same ring, tripler and driver, read 26.09 to 35.00 dB. Its samples drew other mismatch, because the bias and
V-to-I of this revision hold fewer devices in another order, so the ten draws of the ring, tripler and driver
changed with them. With the earlier worst-of-ten figures of 26.05 dB (design failure log, section 10) and
26.09 dB, this puts the spur over mismatch at the plan's budget rather than safely above it.

### 2.4 Crossed corners

`make crossings` runs the modulator, bias, start-up, wake-up and prescaler benches at the eight crossings of the
specification's ranges in corners/crossings.toml, outside CI. Since ss_hot became a locked corner, the crossings
hold ss_hot with low passives in its place, where the carrier power is lowest. The table below comes from one run
of `make crossings JOBS=8` on a61e246, alone on the machine (2026-12-21, 11.7 minutes of wall time and 89.7
CPU-minutes).

| Figure | Limit | ss_hot, low passives | ff_cold | ff_hot, 1.7 V | ss_cold, 1.9 V | ff_hot, high passives | ss_cold, low passives | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| CODE | 128 to 470 | 208 | 234 | 267 | 267 | 388 | 250 | 177 | 412 |
| RANGE | | 1 | 0 | 0 | 1 | 0 | 1 | 1 | 0 |
| TRIM | | 11 | 30 | 21 | 27 | 30 | 19 | 25 | 22 |
| Fault | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Carrier at zero subcarrier (MHz) | 3995 to 4005 | 3999.34 | 4000.46 | 3998.47 | 4001.63 | 3998.29 | 4000.99 | 4001.66 | 3998.53 |
| Static deviation (MHz) | 499 to 551 | 504.08 | 519.49 | 519.06 | 521.06 | 515.83 | 517.46 | 516.53 | 515.21 |
| Nonlinearity, largest departure from the least-squares line of nine levels (%) | 3 at most | 2.115 | 0.642 | 0.930 | 0.896 | 0.653 | 1.490 | 0.913 | 0.828 |
| Carrier power (dBm) | -12 at least | -11.67 | -3.77 | -10.03 | -6.69 | -7.31 | -9.87 | -7.34 | -8.52 |
| UNIT pole (MHz) | 25 at least | 27.79 | 42.95 | 32.58 | 33.30 | 29.87 | 36.42 | 32.80 | 32.89 |
| gamma at the searched code | | 0.502 | 0.677 | 0.624 | 0.624 | 0.694 | 0.556 | 0.617 | 0.612 |
| Calibration error, calibrated TRIM (%) | -1 to 1 | 0.332 | 0.356 | 0.401 | 0.247 | 0.908 | -0.301 | 0.211 | 0.406 |
| Calibration error, TRIM 0 (%) | -1 to 1 | 0.595 | 0.368 | 0.600 | 0.275 | 0.856 | 0.006 | 0.290 | 0.619 |
| Calibration error, TRIM 63 (%) | -1 to 1 | 0.152 | 0.423 | 0.412 | 0.334 | 1.118 (missed) | -0.573 | 0.316 | 0.406 |
| Model error (MHz) | 10 at most | 9.68 | 2.64 | 3.71 | 2.59 | 2.88 | 4.64 | 2.67 | 3.94 |
| Supply power (mW) | | 14.92 | 23.06 | 16.03 | 18.26 | 18.76 | 15.82 | 17.14 | 17.63 |
| DAC unit headroom, N = 767, RANGE high (mV) | 50 at least | 9.8 (missed) | 455 | 211 | 373 | 506 | 93 | 252 | 256 |

Every crossing holds its code inside the window, its carrier within 2 MHz of 4.0 GHz, its static deviation,
nonlinearity, carrier power and UNIT pole inside their limits, and fault low. Two project rows are missed and
stand on signoff/pending: the calibration error at TRIM 63 at ff_hot with high passives, from the V-to-I tails'
output conductance (design failure log, section 13), and the DAC units' headroom at their top current at ss_hot
with low passives, where the calibration searches CODE 208. ff_cold draws 23.1 mW, over the 20 mW that the
specification states at the typical corner only. The model error at ss_hot with low passives is 9.68 MHz against
10 MHz. The bias, start-up, wake-up and prescaler rows are met at every crossing; the V-to-I pair's headroom is
smallest at fs (57 mV against 50 mV).

### 2.5 Drawn blocks

The table below gives each drawn block's size, extracted wiring and own row at the four locked corners, from its
configuration in the clean-clone CI run of section 2.6, where each ended at SIGNOFF PASS. Every block has zero DRC
errors in the kit's KLayout deck and in Magic, and matches its schematic in LVS.

| Block | Area (um2) | Wiring (fF) | Row on the block alone | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|---|
| llano_ring | 1339.2 | 247.5 | phase error, rises and falls, both RANGE settings, 3 ps at most | 1.04 | 0.94 | 1.18 | 0.95 |
| llano_ring | | | gamma at the 1.333 GHz current, lower RANGE setting, 0.48 at least | 0.613 | 0.552 | 0.691 | 0.498 |
| llano_ring | | | rest state with EN low and no IRING, 50 mV at most | 0.37 | 0.00 | 33.2 | 0.88 |
| llano_tripler | 2958.5 | 303.3 | spur with 5 fF on PD, 25 dB at least | 53.7 | 50.9 | 56.3 | 50.6 |
| llano_driver | 285.7 | 26.6 | carrier power, -12 dBm at least | -7.28 | -8.70 | -7.10 | -10.24 |

The ring bench searches IRING for 1.333 GHz at each RANGE setting along the law F = 1 / (T0 + k / I), reads gamma
from runs 3 % either side and the phase error over six periods there. The ring needs 1694, 2252, 1434 and 2087 uA
at RANGE low and 1000, 1362, 854 and 1244 uA at RANGE high at tt, ss_cold, ff_hot and ss_hot. Each ring node
carries 17.1 to 17.7 fF of extracted wiring, about 3 fF more than the first ring's, because the switches and the
standby devices widen each stage. The ring's taps have two fingers each and its starvers twelve, which the spur
over mismatch needed (design failure log, section 10), and the redesign for gamma is recorded in section 12 of the
same log. The tripler bench's window opens after 30 phase periods, when the output coupling has settled. The
planted layout fault ring_tap_swap (PB and PC labels exchanged) is caught by LVS.

### 2.6 Run time

`bash .ci/run` with CI=true and an empty HOME on a clean clone of 0149a43, alone on an 8-core machine, started at
23:56 on 2026-12-21 and ended with exit status 0 after 16.2 minutes of wall time and 112.8 CPU-minutes (user plus
system, from GNU time). Its tests ended at 170 passed, 0 failed, and the modulator, ring, tripler and driver
configurations at SIGNOFF PASS, the modulator with 48 of its 48 row items met and 3 of 3 planted faults caught.
The run of 3d7685a before the trim's move, the half copy and the current-pulse kick ended the same way in 17.1
minutes and 120.3 CPU-minutes. A run of 558d0f7, which changes documents only, started at 00:21 on 2026-12-22 and
ended the same way with every figure equal, in 18.3 minutes and 125.5 CPU-minutes.

signoff started the four modulator runs and four carrier samples at once, the model from 8.4 minutes in, the
start-up from 8.7 and the flow 11.8 minutes in. The modulator runs took 7.7 to 8.7 minutes, the ten carrier samples
3.5 to 4.5 minutes each, the model 3.4 to 4.2, the flow 3.2, the start-up 1.5 to 2.6 and the ring start and
reference gate under a minute, with 108.3 run-minutes in all (from the time stamps of each run's folder). The
modulator bench runs its nine levels from their own operating points for 20 ns each, every trial runs 7 ns from
its operating point and is read from 2.5 ns, and the controls are set by altering their sources in place instead of
a reset (design failure log, section 11).

### 2.7 Calibration logic

The logic bench (benches/logic.tcl) compiles benches/logic_tb.sv with the logic in Icarus 13 and runs each case as
a simulation of its own, from the unknown start, three at a time. Every case asserts reset and checks that the
seven outputs hold their reset values and stay known from then on. After done the bench checks:
- the final code, TRIM, RANGE and fault;
- that TRIM stayed at 32 and CALUP and CALDN low until the first trim count;
- that CALUP and CALDN were never high together;
- the number of counts and the settings of each (held while the gate is open), against the sequence rebuilt from
  the counts that the logic read;
- each count against its PRE;
- that the outputs hold for 200 REF cycles after done with no further count.

A simulation that stops fails its case, and the bench then exits non-zero.

In the four corner cases PRE comes from the real-number model with the parameters of tests/cases/model_*.txt,
which are copies of the model.txt that `signoff sim signoff/modulator.toml model` wrote at each corner on this
revision's sources (section 2.8). They must be renewed when a block changes. A second copy of the model steps
through every code at both ranges and, after done, through every TRIM under CALUP and CALDN at the final code.
RANGE must agree with the model's count at code 440, the code must be the one nearest 4.0 GHz at that range or its
neighbour within one count, each count must be the floor of fc / 3 MHz or one more, TRIM must be the one whose
model sum, 2 (fc,up - fc,dn) / 3 MHz, lies nearest 350 or its neighbour, and the outputs must be those that the
logic's own counts give.

In the other cases PRE comes from a scripted source whose period is exactly 16 us over the wanted count, and which
takes up new settings 300 ns late. The idle count is 883 + 3 CODE / 2 at RANGE low and 1033 + 3 CODE / 2 at RANGE
high. CALUP adds and CALDN subtracts half of 260 - 3 TRIM, so S = 520 - 6 TRIM. This base law leaves RANGE low
(1543 counts at code 440) and ends at CODE 300 and TRIM 28. The cases are listed below. Every case passed in the
logic bench of the clean-clone CI run of section 2.6 (failures = 0, unknown_outputs = 0, 1.2 minutes), with the
corner cases on the model parameters that the model bench wrote at each corner on a840c3e (the current-pulse kick
of a61e246 moved the F table at tt by under 0.001 %).

| Case | What it holds |
|---|---|
| corner_tt, corner_ss_cold, corner_ff_hot, corner_ss_hot | the model's calibration as above, without fault at every corner |
| law | the base law: RANGE low, CODE 300, TRIM 28, 40 counts |
| pre_late | PRE starting 2 us after reset is released |
| nearer_1330_1337, nearer_1335_1327 | counts at CODE and CODE + 1 that keep CODE |
| nearer_1337_1330, nearer_1327_1335 | the same counts, which take CODE + 1 |
| saturation | 5000 PRE cycles at the first trial, read as 4095: bit 8 dropped, CODE 256 |
| pre_stopped | no PRE at all: RANGE high, CODE 511, 38 counts, fault, TRIM 32 |
| pre_dies | PRE stopping in the fifth search count and never acknowledging: CODE 319, fault, TRIM 32 |
| reset_code, reset_trim | reset in the sixth count (code search) and the 21st (trim search), then a whole calibration |
| code_511 | 700 + CODE at both ranges: RANGE high, CODE 511 with no nearer step (1211 counts), fault, TRIM 28 |
| code_0 | 1400 + CODE: CODE 0 (1400 counts), fault, TRIM 28 |
| code_511_1333 | 4 CODE - 711 at both ranges: RANGE high, CODE 511 at 1333 with no nearer step, fault, TRIM 28, 38 counts |
| code_511_1334 | 4 CODE - 710: bit 0 dropped, the nearer step takes 511 (1334) over 510 (1330), no fault |
| code_511_recount | the same law with the nearer step counting 511 as 1333: CODE 511, fault |
| code_0_1334 | 1334 + CODE: CODE 0 at 1334 (1335 at CODE 1), fault |
| code_0_1333 | 1333 + CODE: CODE 0 at 1333 (1334 at CODE 1), no fault |
| range_1332, range_1333 | 1332 at code 440 sets RANGE (CODE 200); 1333 does not (CODE 300) |
| trim_349_rising, trim_349_falling | S = 820 - 10 TRIM, with the trial at TRIM 48 summing 349 (pairs 170 then 179, and 179 then 170): bit dropped, TRIM 47 |
| trim_351_rising, trim_351_falling | the same trial summing 351 (pairs 171 and 180): bit kept, TRIM 48 |
| trim_nearer_tie | last sum 354 at TRIM 28 against 346 at 29: TRIM 28 |
| trim_nearer_upper | 355 against 346: TRIM 29 |
| trim_nearer_kept | last trial (29) kept at 352, last sum 351 at 30: TRIM 30 |
| trim_end_0 | S = 300 - 2 TRIM: TRIM 0, fault |
| trim_end_63 | S = 800 - 2 TRIM: TRIM 63, fault, no last sum, 36 counts |
| trim_flat, trim_reversed | S of 0 and of -40 at every TRIM: fault, TRIM 32 |
| pre_gap_calup | PRE held through the first CALUP count of the third trial only: fault, TRIM 32 |

The planted fault fault_logic keeps a TRIM bit only while S is above 350. Applied with `patch -p1` to a copy of
the CI run of 3d7685a, it failed trim_349_rising and trim_349_falling, four checks in all, and the CI run of
section 2.6 caught it again.

### 2.8 Model

The model bench (benches/model.tcl) gave the figures below in the CI run of section 2.6 (extracted ring, tripler and
driver in the block simulations). Calibration by the logic around the model took 671.0 to 671.1 us from the release
of reset.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Calibrated centre (MHz) | 4001.8 | 4000.8 | 3999.0 | 3999.1 |
| Bandwidth (MHz) | 524.3 | 533.6 | 524.6 | 527.5 |
| Ripple (dB) | 0.61 | 0.79 | 0.48 | 1.04 |
| Static deviation (MHz) | 519.9 | 529.3 | 519.6 | 526.0 |
| Nonlinearity, nine levels (%) | 0.96 | 1.45 | 0.63 | 2.02 |
| CODE | 441 | 405 | 239 | 347 |
| TRIM | 25 | 20 | 29 | 12 |
| fault | 0 | 0 | 0 | 0 |

The model error against the transistors at five levels is 2.84, 4.03, 3.19 and 5.10 MHz at tt, ss_cold, ff_hot and
ss_hot (modulator bench). Before the F tables gained their point at code 511 and full scale, ss_hot read 9.80 MHz,
because its top levels lay past the last point (design failure log, section 11). The planted fault
string_segment_short draws the segment between MID and VLO a tenth short, so VHI - VLO reads about 5 % short
of VREF and the calibration trims the deviation against that span; that model run on the patched copy was not
made. The CI run of section 2.6 caught it on the string_error row. In the same run the planted fault miller_on_mirror took the bias loop's phase margin to 48.5,
43.5, 52.7 and 48.5 degrees, and fault_logic failed checks of the logic bench.

### 2.9 Flow of the calibration logic

flow/flow.tcl takes logic/llano_calibration.sv through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at
$FLOW_HOME, platform sky130hd) to a routed and filled layout, in the work folder named on its command line, and
synthesis reads the RTL with read_slang. The flow's settings are in
flow/config.mk and its constraints in flow/llano_calibration.sdc, which holds the values below.

| Constraint | Value |
|---|---|
| REF on ref_clk | 31.25 ns |
| PRE on pre | 4.5 ns |
| REF and PRE | asynchronous clock groups |
| Clock uncertainty | 0.1 ns |
| rst_n | not timed; asserted asynchronously and released by the logic's reset flops |
| Outputs | 6.0 ns (max) and 0 ns (min) against REF, 20 fF load |
| Inputs | driven by sky130_fd_sc_hd__buf_2 |
| Max transition | 0.75 ns |
| Derate | 0.95 early, 1.05 late |

Placement, repair and routing see two Liberty corners, sky130_fd_sc_hd__ss_100C_1v60 (slow) and
sky130_fd_sc_hd__ff_n40C_1v95 (fast). The kit has no ss or ff view at 1.8 V, and these two lie just outside the
specification's 1.7 to 1.9 V and -20 to 85 C, on the slow and the fast side. Synthesis maps to the typical view.
Setup and hold are repaired to 0.1 ns past zero, and the platform's adder map is left out (doc/failures.md,
section 9).

After the flow, flow/timing.tcl reads the final database with both Liberty views, the committed SDC and the
parasitics that OpenRCX extracted from the routed layout, and writes the worst setup and hold slack over both
corners. The flow bench (benches/flow.tcl) reads that report, counts the markers of the detailed router's DRC report
and the nets of the final antenna check, and prints their sum as violations. A failed step, or a report that is
missing or unread, stops the bench with an error. The flow bench in the clean-clone CI run of section 2.6, on this
revision's logic (RANGE count at code 440), gave the figures below.

| Figure | Value |
|---|---|
| setup_slack_ns | 1.4202 |
| hold_slack_ns | 0.1002 |
| violations | 0 |

Synthesis gives 1618 cells, 178 of them flops (175 dfrtp_1, 3 dfstp_1), and the core is 32536 um2 at 40 %
utilisation (same run, synth_stat.txt and the floorplan log). The detailed router's five iterations left 895, 463,
440, 6 and 0 markers. The two worst paths of the timing report end at low_top in the PRE domain, a recovery check
from pre_reset_chain[1] and a setup check from the gate's synchroniser gate_chain[1].

## 3 Use

The make targets are listed below.

| Target | What it does |
|---|---|
| `make` | the drawn blocks' GDS, then the modulator bench at the typical corner |
| `make bench BENCH=startup CORNER=ss_cold` | the drawn blocks' GDS, then one bench at one corner |
| `make unit` | the tests of the measurement, search, calibration and bench code |
| `make layout` | the GDS of the drawn blocks, from layout/*.tcl |
| `make flow` | the OpenROAD flow of the calibration logic, into build/flow |
| `make test` | the tests, then `signoff run` on every configuration in signoff/ (the drawn blocks' beside the modulator's), then signoff/pending |
| `make crossings` | the modulator, bias, startup, wake-up and prescaler benches at the eight crossings of corners/crossings.toml (outside CI) |
| `make drift` | carrier, deviation and block power at the tt calibration held over supply and temperature (outside CI) |
| `make plots`, `make layout-png` | the plots and layout pictures in doc/plots |

## 4 Tools

The following tools are needed. .ci/run installs the Debian packages that CI uses; the others come with the machine
image.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| signoff | the sign-off; only a last line of SIGNOFF PASS is signed off |
| SKY130A kit under $PDK_ROOT | device models, device generators and sky130_fd_sc_hd__dfxtp_1 for the PRE load |
| Magic, netgen, KLayout | layout scripts, and the DRC, LVS and extraction that signoff runs |
| Tcl 8.6 with tcltest | benches, measurement, calibration search and tests |
| Icarus Verilog 13 (iverilog, vvp) | the model and logic benches and the model's tests |
| OpenROAD-flow-scripts at $FLOW_HOME, with OpenROAD and Yosys (read_slang built in) | the flow bench and `make flow` |
| GNU make, patch, coreutils | the Makefile and the planted faults |
| gnuplot | `make plots` only; it is not installed by .ci/run and must be installed by hand (gnuplot-nox) |
| $PYTHON_EXE with the klayout module | `make layout-png` only |

## 5 Schematic conventions

Every device carries its junction areas (ad, as, pd, ps) and a short note on its size. Every internal net and
output of a block that is not drawn carries an estimated wire load, a capacitor named Cw_NET to VSS, valued at
0.1 fF per um of the route length estimated for that net and noted beside it. The drawn blocks carry none, because
their extractions replace them. The top cell carries the loads of the nets between the blocks until the macro is
drawn, and the block deck of the model and the start-up and wake-up decks carry the same loads. Devices of k units carry both m=k and mult=k, because the kit scales mismatch by
mult but multiplies current only by m.

## 6 Pending

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason, and
`make test` prints it. No locked or project row is missed at the four locked corners. It holds the modulation
path's pole under the plan's budget, the parts of the plan not built yet (the trim step near TRIM 0, the standby
of every block but the ring, the output power steps,
the four blocks still to be drawn, the macro and the centre's look-up table), and the two project rows missed at
crossed corners (section 2.4). The nonlinearity stretch row (1.5 %) is printed and gates nothing.
