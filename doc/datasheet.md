# LLANO-TRIPLER 4.0 GHz wideband FM modulator

## 1 Description

LLANO-TRIPLER is the FM modulator of a 4.0 GHz FM-UWB transmitter in SKY130 at 1.8 V. A triangular subcarrier of
400 mV peak to peak on VSUB moves the carrier by 500 MHz peak to peak. A source-degenerated V-to-I converter adds a
current proportional to VSUB - VREF to the unit current IU = VREF / RU of a multiplying centre DAC, and the DAC
copies (256 + CODE) / 256 of the sum into a current-starved ring at one third of the carrier. The calibration code
therefore scales the centre frequency and the deviation alike. The fractional deviation is set by the ratio of the
degeneration RDEG to RU, both res_high_po, and by the ring's tuning exponent gamma, which a six-bit trim of RDEG
absorbs. The calibration measures the deviation itself: the bias derives VLO = VREF / 2 and VHI = 3 VREF / 2 from
RU, and the V-to-I's reference gate is switched to them while the carrier is counted. A RANGE input raises the
ring's current per DAC unit by about 1.7, which widens the DAC's reach over the supply, temperature and process
range. A three-phase tripler combines the ring's phases into the carrier, and a resistively loaded cascode
drives 50 ohm. A TSPC prescaler divides the ring by 16 for the calibration logic.

The IP is delivered as hand-written SPICE subcircuits, with the ring, tripler and driver drawn in Magic, a
real-number SystemVerilog model, and synthesisable calibration logic for sky130_fd_sc_hd.

## 2 Block diagram

The signal path is shown below. The carrier is fc = 3 F(N (IU + IM) / MD), with N = 256 + CODE, MD = 256 and F the
ring frequency against its current at the applied RANGE.

```
 VREF --[llano_bias: Miller op-amp, MB, RU, lvt PMOS mirror, VLO/VHI string]--> IU into UNIT; VLO, VHI
 VSUB --[llano_vtoi: lvt PMOS pair, RDEG = 5.5 RU + trim, gain 1.6]-----------> +-IM into UNIT
 TRIM[5:0], CALUP, CALDN ---------^           UNIT = NMOS diode of 256 units
 CODE[8:0] --[llano_dac: 256 fixed units + bits of 1..256]--> IRING
 RANGE ------[llano_ring: 3 starved stages, one tap per node] --> PA PB PC
             [llano_tripler: matched predrivers, stacks A.B B.C C.A] --> TRIPI
             [llano_driver: NMOS cascode, 150 ohm poly load] --> OUT --> 50 ohm
        replica inverter on predriver A --> PD --[llano_prescaler: 4 TSPC /2]--> PRE
 REF, PRE --[llano_calibration]--> CODE[8:0], TRIM[5:0], RANGE, CALUP, CALDN, done, fault
```

## 3 Pins

The analog top cell, llano_modulator, has the ports below, in this order.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | reference voltage, 0.40 V |
| VSUB | input | subcarrier, 0.20 to 0.60 V; zero subcarrier is VSUB = VREF |
| EN | input | high in use; the standby is not built, and with EN low the ring runs on while IRING flows (it rests at N1 high, N2 low, N3 high only with IRING at zero) |
| CODE8 .. CODE0 | input | centre DAC code, full swing |
| TRIM5 .. TRIM0 | input | deviation trim, full swing; a higher TRIM lowers the deviation |
| RANGE | input | high raises the ring current per DAC unit by about 1.7 (24/14 less the switch's drop) |
| CALUP, CALDN | input | reference gate of the V-to-I to VLO or VHI; both low in use |
| OUT | output | carrier into 150 fF of pad and an AC-coupled 50 ohm |
| PRE | output | ring frequency / 16 (fc / 48), full swing into one sky130_fd_sc_hd input |

The calibration logic, llano_calibration, has the ports below.

| Pin | Direction | Function |
|---|---|---|
| ref_clk | input | REF, 32 MHz |
| rst_n | input | active-low reset, asserted asynchronously |
| pre | input | PRE of the modulator |
| code[8:0] | output | to CODE8 .. CODE0 |
| trim[5:0] | output | to TRIM5 .. TRIM0; 32 from reset until the trim search |
| range | output | to RANGE |
| calup, caldn | output | to CALUP and CALDN; low except in the trim search |
| done | output | asserted when CODE, TRIM and RANGE are held |
| fault | output | asserted with done when a count is 0, the V-to-I shows no deviation, the 4.0 GHz point lies past the DAC's ends, or the deviation lies past the trim's reach |

## 4 Operating conditions

The IP is specified over the conditions below. Every figure of this datasheet was simulated with the sources and
loads of the testbenches, which feed VREF, VSUB and the digital inputs through 1 kohm with 100 ps edges.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 85 | C |
| VREF | | 0.40 | | V |
| VSUB | 0.20 | 0.40 | 0.60 | V |
| Subcarrier frequency (model) | | 1 | | MHz |
| REF frequency | | 32 | | MHz |
| Load on OUT | | 50 ohm AC-coupled, 150 fF pad | | |

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high resistors and capacitors), ff_hot (ff,
1.9 V, 85 C, low resistors and capacitors) and ss_hot (ss, 1.7 V, 85 C, high resistors and capacitors).

## 5 Calibration

Calibration runs at zero subcarrier after every reset. The logic waits 128 REF cycles (4 us) for bias and ring,
then runs the sequence below. A count is the number of PRE cycles in 512 REF cycles, fc / 3 MHz, 1333.3 at 4.0 GHz,
and saturates at 4095. Each count waits 16 REF cycles after its settings are applied.

1. One count at CODE 440 with RANGE low. A count below 1333 sets RANGE.
2. One successive-approximation search of CODE, MSB first, keeping a bit while the count is at most 1333, then the
   nearer of CODE and CODE + 1 to 1333.3 counts.
3. A successive-approximation search of TRIM, MSB first from 0. Each trial counts with CALUP, CALDN, CALUP and
   CALDN in turn, which read the carrier at +200 mV and -200 mV of subcarrier, and keeps its bit while the summed
   difference S is at least 350 counts (525 MHz of static deviation). One more sum decides the nearer of TRIM and
   TRIM + 1 to 350.
4. CODE, TRIM and RANGE are held, CALUP and CALDN return low, and done is asserted.

A count of 0, or an S of 0 or less at TRIM 0, asserts fault and leaves TRIM at 32. A final CODE of 511 whose last
count is 1333 or less, or of 0 whose last count is above 1333, asserts fault, because the 4.0 GHz point then lies
past the DAC's reach, and keeps the TRIM searched at that code. A final TRIM of 0 with S under 350, or of 63 with S
over 350, asserts fault and keeps that end. A calibration takes 40 counts, about 21 470 REF
cycles (0.67 ms) with PRE running, and never more than about 22 630 (0.71 ms). A stopped PRE ends it with fault
asserted, never with a hang. The centre's search error is at most half a DAC step plus half a count, and the
deviation's trim error at most four counts in 350 (1.1 %) plus half a trim step (1.3 %).

## 6 Electrical characteristics

The table below gives the characteristics at the four locked corners. "Extracted" means the ring, tripler and
driver as capacitance extractions of their layouts, with the bias, V-to-I, DAC and prescaler as schematics; "model"
means the real-number model with the calibration logic in Icarus. Every transistor figure was taken at the CODE,
TRIM and RANGE that the model's calibration picks at that corner. The run that made each figure is listed in
section 14.

| Parameter | Condition | tt | ss_cold | ff_hot | ss_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| Calibrated carrier | zero subcarrier | 4001.8 | 4000.7 | 3999.0 | 3999.1 | 3970 to 4030 MHz | extracted |
| Calibrated carrier | after the logic's search | 4001.8 | 4000.8 | 3999.0 | 3999.1 | 3970 to 4030 MHz | model |
| Full-scale deviation | +200 mV less -200 mV, static | 514.3 | 522.4 | 513.4 | 516.3 | 440 to 560 MHz | extracted |
| Static deviation | the same figure, against the budget | 514.3 | 522.4 | 513.4 | 516.3 | 499 to 551 MHz (budget) | extracted |
| Calibration error | deviation read through CALUP and CALDN against the static one, % | 0.27 | -0.23 | 0.70 | 0.40 | 1 % | extracted |
| Calibration error | the same from short runs at TRIM 0 / TRIM 63, % | 0.39 / 0.34 | 0.03 / -0.42 | 0.74 / 0.84 | 0.61 / 0.34 | 1 % | extracted |
| Tuning nonlinearity | nine levels, largest departure from their least-squares line, % of 500 MHz | 0.89 | 1.50 | 0.63 | 2.05 | 3 % | extracted |
| Spurs | ring fundamental and second harmonic, worst level | 37.8 | 38.7 | 38.2 | 37.9 | 18 dB at least | extracted |
| Carrier power | into 50 ohm, worst level | -7.91 | -9.34 | -7.74 | -11.16 | -15 dBm at least | extracted |
| Supply power | zero subcarrier | 18.1 | 14.7 | 20.0 | 13.9 | 20 mW at tt | extracted |
| -10 dB bandwidth | 1 MHz full-scale triangle | 524.3 | 533.6 | 524.6 | 527.5 | 430 to 570 MHz | model |
| In-band ripple | central 80 % of the -10 dB span | 0.61 | 0.79 | 0.48 | 1.04 | 3 dB | model |
| Model error | largest of five levels | 2.84 | 4.03 | 3.19 | 5.10 | 10 MHz | model and extracted |
| CODE | searched by the logic | 441 | 405 | 239 | 347 | 128 to 470 | model |
| RANGE | set by the count at CODE 440 | 0 | 1 | 0 | 1 | | model |
| TRIM | searched on the measured deviation | 25 | 20 | 29 | 12 | | model |
| UNIT pole | code 511 | 32.9 | 32.4 | 33.2 | 25.1 | 25 MHz at least | schematic |
| Modulation path pole | VSUB to the ring current, code 511 | 23.5 | 22.6 | 24.2 | 17.6 | | schematic |
| gamma | at CODE | 0.623 | 0.556 | 0.694 | 0.502 | | extracted |
| VHI - VLO against VREF | % | 0.030 | -0.092 | 0.149 | 0.017 | 0.5 % | schematic |
| Bias loop phase margin | | 77.0 | 80.4 | 73.7 | 77.0 | 60 deg at least | schematic |
| Bias start-up | from the supply ramp | 1.008 | 1.007 | 1.008 | 1.014 | 2 us | extracted |
| Ring start-up | lowest code, to full-swing PRE | 0.892 | 0.870 | 0.903 | 0.884 | 2 us | extracted |
| Ring start | from its operating point with about 1 mV on N1, ns | 1.27 | 2.26 | 2.03 | 1.58 | 20 ns | extracted |
| Reference gate settling | within 0.4 mV after a CALUP-CALDN step, ns | 31.2 | 31.8 | 30.6 | 36.7 | 100 ns | schematic |
| Bias start-up | all-off, held supply | 0.113 | 0.120 | 0.094 | 0.159 | 2 us | schematic |

The model's static deviation is 519.9, 529.3, 519.6 and 526.0 MHz at tt, ss_cold, ff_hot and ss_hot, and its
nonlinearity 0.96, 1.45, 0.63 and 2.02 %. The zero-subcarrier carrier at TRIM 63 equals that at TRIM 0 at every
corner without mismatch, by symmetry of RDEG; the mismatch run of section 7 shows the real shift.

## 7 Mismatch and crossed corners

The carrier bench calibrates each of ten fixed-seed mismatch samples at tt on transistors with its own copy of the
calibration sequence, because the model does not see a sample's mismatch. Its results are listed below.

| Parameter | Range over ten samples | Limit |
|---|---|---|
| Deviation, trimmed | 514.8 to 532.0 MHz (sigma 6.5 MHz) | 440 to 560 MHz |
| Spurs, worst of -200 mV, 0, +200 mV | 23.58 to 37.79 dB (median 30.34 dB) | 18 dB at least (plan's budget 25 dB) |
| Carrier moved by TRIM 0 to 63 | up to 2.11 MHz | 5 MHz |
| DAC carry step at 4.0 GHz | up to 12.09 MHz | 15.6 MHz |
| Searched CODE, TRIM | 419 to 435 at RANGE low, 158 to 165 at RANGE high, 23 to 25 | |
| Calibration fault | none | |

The eight crossings of the supply, temperature and passive ranges were run once on this design (`make crossings`
on a61e246). Every crossing searches a code of 177 to 412, calibrates the carrier within 2 MHz of 4.0 GHz with
fault low, and holds the static deviation at 504.1 to 521.1 MHz, the nonlinearity at 2.12 % or less, the carrier
at -11.67 dBm or more and the UNIT pole at 27.8 MHz or more. The calibration error at TRIM 63 reads 1.118 % at ff,
1.9 V, 85 C with high passives, and the DAC units keep 9.8 mV over saturation at their top current at ss, 1.7 V,
85 C with low passives (section 12). ss_hot, the slow, hot, low-supply end of the range, is a locked corner and
appears in every table above.

## 8 Supply and temperature sensitivity

Between calibrations the centre moves with supply and temperature. The drift of this design at a held code has not
been measured, because `make drift` has not been run on it. A held code moves both the centre and the deviation, and
a new calibration restores both, because it measures the deviation.

## 9 Power

The supply power of the whole modulator at zero subcarrier is 18.1, 14.7, 20.0 and 13.9 mW at tt, ss_cold, ff_hot
and ss_hot (modulator bench, at the calibrated CODE, TRIM and RANGE). The power by block was not taken on this design. The reference
string adds half a copy of IU (about 0.55 mW at tt), and the ring's starvers carry 12/24 of IRING.

## 10 Drawn blocks

The ring, tripler and driver are drawn by Magic Tcl scripts from the kit's device generators. Each has zero DRC
errors and matches its schematic in LVS (CI run of section 14). Their sizes are listed below.

| Block | Area (um2) | Extracted wiring (fF) | Own row at tt / ss_cold / ff_hot / ss_hot |
|---|---|---|---|
| llano_ring | 1339.2 | 247.5 | phase error 1.04 / 0.94 / 1.18 / 0.95 ps (3 ps at most); gamma 0.613 / 0.552 / 0.691 / 0.498 at 1.333 GHz (0.48 at least) |
| llano_tripler | 2958.5 | 303.3 | spur 53.7 / 50.9 / 56.3 / 50.6 dB with 5 fF on PD (25 dB at least) |
| llano_driver | 285.7 | 26.6 | carrier -7.28 / -8.70 / -7.10 / -10.24 dBm (-12 dBm at least) |

## 11 Calibration logic implementation

The calibration logic is synthesised for sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow
(`make flow`, flow/flow.tcl). REF is constrained at 31.25 ns and PRE at 4.5 ns as asynchronous clocks, and timing
is taken on the routed layout at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a
5 % derate. The kit has no slow or fast view at 1.8 V, and these two lie outside the operating range on each side.
The results are listed below.

| Parameter | Value | Limit |
|---|---|---|
| Cells, of which flops | 1618, 178 | |
| Core | 32536 um2 | |
| Worst setup slack | 1.4202 ns (slow corner) | 0 ns at least |
| Worst hold slack | 0.1002 ns (fast corner) | 0 ns at least |
| Routing and antenna violations | 0 | 0 |

The logic's testbench runs 36 named cases around the model and a scripted PRE source, among them a calibration at
the model's parameters of each of the four locked corners, the RANGE count either side of 1333, counts either side
of 1333.3 in both orders, counts either side of 1333 at both ends of the DAC, trim sums one count either side of 350
in both orders, both ends of the trim's reach, a stopped PRE in a CALUP count and resets in both searches. All 36
pass, and no output is unknown after reset (logic bench of the CI run of section 14).

## 12 Rows not met

Every locked row is met at the four locked corners. The nonlinearity stretch goal (1.5 %) reads 1.50 % at ss_cold
and 2.05 % at ss_hot (extracted) and gates nothing. The worst spur over ten mismatch samples, 23.58 dB, meets the
locked 18 dB but not the plan's 25 dB budget. The modulation path from VSUB to the ring current falls 3 dB
at 17.3 to 23.8 MHz at code 511, under the plan's 25 MHz budget, and stands on the project's pending list with the
parts not built yet. At the crossings (section 7), the calibration error at TRIM 63 reads 1.118 % against 1 % at
ff, 1.9 V, 85 C with high passives, from the V-to-I tails' output conductance, and the DAC units' headroom at
N = 767 with RANGE high reads 9.8 mV against 50 mV at ss, 1.7 V, 85 C with low passives, where the calibration
searches CODE 208.

## 13 Plots

The model's spectrum with a 1 MHz full-scale triangle of the previous design at the three corners, and the output
lines and tuning law of the previous design; `make plots` has not been rerun on this design:

![tuning law](plots/tuning.png)

![model spectrum](plots/spectrum.png)

![output lines](plots/lines.png)

The drawn ring (redesigned, with its standby), tripler and driver:

![ring](plots/llano_ring.png)
![tripler](plots/llano_tripler.png)
![driver](plots/llano_driver.png)

## 14 Runs

Each figure above comes from one of the runs below. The analog sources were the same in both.

| Figures | Run |
|---|---|
| Sections 6, 7 (mismatch), 9, 10, 11 and 12 | the clean-clone CI run of 0149a43 recorded in section 2.6 of the README, 2026-12-21 |
| Section 7, crossings | `make crossings JOBS=8` on a61e246, 2026-12-21, alone on the machine |
