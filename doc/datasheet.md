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
ring's current per DAC unit by about 1.32, so the DAC's code window covers the whole supply, temperature and
process range. A three-phase tripler combines the ring's phases into the carrier, and a resistively loaded cascode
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
| CODE8 .. CODE0 | input | centre DAC code, full swing |
| TRIM5 .. TRIM0 | input | deviation trim, full swing; a higher TRIM lowers the deviation |
| RANGE | input | high raises the ring current per DAC unit by about 1.32 |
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
| fault | output | asserted with done when a count is 0, the V-to-I shows no deviation, or the deviation lies past the trim's reach |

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

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high resistors and capacitors) and ff_hot (ff,
1.9 V, 85 C, low resistors and capacitors).

## 5 Calibration

Calibration runs at zero subcarrier after every reset. The logic waits 128 REF cycles (4 us) for bias and ring,
then runs the sequence below. A count is the number of PRE cycles in 512 REF cycles, fc / 3 MHz, 1333.3 at 4.0 GHz,
and saturates at 4095. Each count waits 16 REF cycles after its settings are applied.

1. One count at CODE 462 with RANGE low. A count below 1333 sets RANGE.
2. One successive-approximation search of CODE, MSB first, keeping a bit while the count is at most 1333, then the
   nearer of CODE and CODE + 1 to 1333.3 counts.
3. A successive-approximation search of TRIM, MSB first from 0. Each trial counts with CALUP, CALDN, CALUP and
   CALDN in turn, which read the carrier at +200 mV and -200 mV of subcarrier, and keeps its bit while the summed
   difference S is at least 350 counts (525 MHz of static deviation). One more sum decides the nearer of TRIM and
   TRIM + 1 to 350.
4. CODE, TRIM and RANGE are held, CALUP and CALDN return low, and done is asserted.

A count of 0, or an S of 0 or less at TRIM 0, asserts fault and leaves TRIM at 32. A final TRIM of 0 with S under
350, or of 63 with S over 350, asserts fault and keeps that end. A calibration takes 40 counts, about 21 470 REF
cycles (0.67 ms) with PRE running, and never more than about 22 630 (0.71 ms). A stopped PRE ends it with fault
asserted, never with a hang. The centre's search error is at most half a DAC step plus half a count, and the
deviation's trim error at most four counts in 350 (1.1 %) plus half a trim step (1.3 %).

## 6 Electrical characteristics

The table below gives the characteristics at the three locked corners. "Extracted" means the ring, tripler and
driver as capacitance extractions of their layouts, with the bias, V-to-I, DAC and prescaler as schematics; "model"
means the real-number model with the calibration logic in Icarus. Every transistor figure was taken at the CODE and
TRIM that the model's calibration picks at that corner. The run that made each figure is listed in section 14.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Calibrated carrier | zero subcarrier | 3999.8 | 3999.5 | 3999.7 | 3970 to 4030 MHz | extracted |
| Calibrated carrier | after the logic's search | 3999.5 | 3999.2 | 3999.3 | 3970 to 4030 MHz | model |
| Full-scale deviation | +200 mV less -200 mV | 532.1 | 544.8 | 511.2 | 440 to 560 MHz | extracted |
| Tuning nonlinearity | nine levels, % of 500 MHz | 1.50 | 1.88 | 1.06 | 3 % | extracted |
| Spurs | ring fundamental and second harmonic, worst level | 39.6 | 36.1 | 42.2 | 18 dB at least | extracted |
| Carrier power | into 50 ohm, worst level | -8.19 | -10.39 | -7.91 | -15 dBm at least | extracted |
| Supply power | zero subcarrier | 16.4 | 14.2 | 18.7 | 20 mW at tt | extracted |
| -10 dB bandwidth | 1 MHz full-scale triangle | 543.5 | 556.4 | 522.9 | 430 to 570 MHz | model |
| In-band ripple | central 80 % of the -10 dB span | 0.82 | 0.94 | 0.64 | 3 dB | model |
| Model error | largest of five levels | 3.09 | 3.05 | 3.20 | 10 MHz | model and extracted |
| CODE | searched by the logic | 225 | 368 | 141 | 128 to 470 | model |
| TRIM | from the trim counts | 14 | 8 | 20 | | model |
| Carrier moved by TRIM 0 to 31 | zero subcarrier | 0.00 | 0.00 | 0.00 | 5 MHz | extracted |
| UNIT pole | code 511 | 32.9 | 32.4 | 33.2 | 25 MHz at least | schematic |
| gamma | at CODE | 0.588 | 0.512 | 0.658 | | extracted |
| Bias loop phase margin | | 76.1 | 79.8 | 72.5 | 60 deg at least | schematic |
| Bias start-up | from the supply ramp | 1.006 | 1.006 | 1.006 | 2 us | extracted |
| Ring start-up | lowest code, to full-swing PRE | 0.880 | 0.873 | 0.877 | 2 us | extracted |

The model's static deviation is 538.1, 550.7 and 516.9 MHz at tt, ss_cold and ff_hot, 1.1 % above the extracted
transistors, and its nonlinearity 1.45, 1.83 and 1.06 %.

## 7 Mismatch and crossed corners

The carrier bench calibrates each of ten fixed-seed mismatch samples at tt on transistors with its own search,
because the model does not see a sample's mismatch. Its results are listed below.

| Parameter | Range over ten samples | Limit |
|---|---|---|
| Deviation, trimmed | 522.9 to 538.0 MHz (sigma 4.8 MHz) | 440 to 560 MHz |
| Deviation at TRIM 16 | 500.7 to 523.4 MHz | |
| Spurs | 22.9 to 34.8 dB | 18 dB at least |
| Carrier moved by TRIM 0 to 31 | 0.07 to 1.07 MHz | 5 MHz |
| DAC carry step at 4.0 GHz | 6.4 to 13.4 MHz | 15.6 MHz |
| Searched CODE, TRIM | 218 to 241, 13 to 15 | |

The modulator, bias, startup and prescaler benches were also run once at the eight crossings of the supply,
temperature and passive ranges (`make crossings` of 2026-12-20, with the transistor search that the modulator bench
used before the model existed). The table below summarises them; the README holds every figure.

| Crossing | CODE | TRIM | Deviation (MHz) | Nonlinearity (%) | Power (mW) | Note |
|---|---|---|---|---|---|---|
| ss_hot (ss, 1.7 V, 85 C, high) | 511 | 0 | 479.6 | 2.91 | 14.0 | code window missed; gamma 0.407 is past the trim's reach |
| ff_cold (ff, 1.9 V, -20 C, low) | 91 | 23 | 552.3 | 0.82 | 21.3 | code window missed |
| ff_hot at 1.7 V | 162 | 14 | 494.3 | 1.45 | 14.8 | |
| ss_cold at 1.9 V | 274 | 13 | 552.5 | 1.54 | 17.4 | |
| ff_hot, high passives | 261 | 20 | 522.3 | 1.11 | 17.6 | |
| ss_cold, low passives | 222 | 8 | 529.3 | 1.76 | 15.1 | |
| sf | 175 | 11 | 539.1 | 1.60 | 16.1 | |
| fs | 292 | 14 | 511.9 | 1.35 | 16.6 | |

## 8 Supply and temperature sensitivity

Between calibrations the centre moves with supply and temperature. The planned temperature and supply look-up
table needs the sensitivities below, taken at the tt calibration (CODE 225, TRIM 14) held fixed, on the tt process
with the extracted ring, tripler and driver (`make drift`, corners/drift.toml, 2026-12-21).

| Condition | Carrier (MHz) | Deviation (MHz) |
|---|---|---|
| 1.8 V, 27 C | 3999.4 | 531.8 |
| 1.7 V, 27 C | 3880.2 | 491.1 |
| 1.9 V, 27 C | 4089.2 | 567.7 |
| 1.8 V, -20 C | 4202.5 | 581.9 |
| 1.8 V, 85 C | 3775.8 | 474.9 |

The frequency pushing is about 1045 MHz/V (5.2 MHz for 5 mV), and the temperature drift about -4.06 MHz/C, both at
a held code. A change of 7 C or 29 mV therefore uses the whole 30 MHz of the calibrated-centre limit. Because the
deviation follows the centre, a re-calibration restores both.

## 9 Power by block

The supply power of each block at zero subcarrier, tt, CODE 225 and TRIM 14 (`make drift`, extracted ring, tripler
and driver), is listed below. The DAC's current is drawn through the ring.

| Block | Power (mW) |
|---|---|
| llano_bias | 2.39 |
| llano_vtoi | 1.06 |
| llano_ring (with the DAC) | 3.80 |
| llano_tripler | 2.31 |
| llano_driver | 6.66 |
| llano_prescaler | 0.14 |
| Total | 16.35 |

## 10 Drawn blocks

The ring, tripler and driver are drawn by Magic Tcl scripts from the kit's device generators. Each has zero DRC
errors and matches its schematic in LVS (CI run of section 14). Their sizes are listed below.

| Block | Area (um2) | Extracted wiring (fF) | Own row |
|---|---|---|---|
| llano_ring | 1111.1 | 175.8 | phase error 0.81 / 1.04 / 0.73 ps (3 ps at most) |
| llano_tripler | 2958.5 | 303.3 | spur 48.8 / 38.0 / 53.4 dB (25 dB at least) |
| llano_driver | 285.7 | 26.6 | carrier -7.28 / -8.70 / -7.10 dBm (-12 dBm at least) |

## 11 Calibration logic implementation

The calibration logic is synthesised for sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow
(`make flow`, flow/flow.tcl). REF is constrained at 31.25 ns and PRE at 4.5 ns as asynchronous clocks, and timing
is taken on the routed layout at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a
5 % derate. The kit has no slow or fast view at 1.8 V, and these two lie outside the operating range on each side.
The results are listed below.

| Parameter | Value | Limit |
|---|---|---|
| Cells, of which flops | 1167, 131 | |
| Core | 151.8 um x 149.6 um | |
| Worst setup slack | 1.30 ns (slow corner) | 0 ns at least |
| Worst hold slack | 0.106 ns (fast corner) | 0 ns at least |
| Routing and antenna violations | 0 | 0 |

The logic's testbench runs 25 named cases around the model and a scripted PRE source, among them a search at the
model's parameters of each corner, PRE starting 2 us after reset, counts either side of 1333.3 in both orders, a
count above 4095, a stopped PRE, a reset in mid-search and a summed difference one eighth of a count either side of
a trim threshold. All 25 pass, and no output is unknown after reset.

## 12 Rows not met

The rows below are not met. Each is printed by its bench and listed in the project's pending list.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| Nonlinearity stretch | 1.50 % at tt, 1.88 % at ss_cold (extracted) | 1.5 % | the ring's gamma rises as its current falls; the stretch gates nothing |
| Code window at ss_hot | CODE 511 | 128 to 470 | the ring's current spread over the crossings, about 2.1 : 1 against 1.89 : 1 |
| Code window at ff_cold | CODE 91 | 128 to 470 | the same spread |
| Deviation reach at ss_hot | 479.6 MHz at TRIM 0 | 491 MHz for the model's rows | gamma 0.407 lies past the trim's reach |

## 13 Plots

The tuning law at the three corners (extracted, calibrated code and trim):

![tuning law](plots/tuning.png)

The model's spectrum with a 1 MHz full-scale triangle at the three corners; the dashed line is the -10 dB level:

![model spectrum](plots/spectrum.png)

The output lines into 50 ohm at tt, zero subcarrier:

![output lines](plots/lines.png)

The drawn ring, tripler and driver:

![ring](plots/llano_ring.png)
![tripler](plots/llano_tripler.png)
![driver](plots/llano_driver.png)

## 14 Runs

Each figure above comes from one of the runs below. The analog sources were the same in all of them.

| Figures | Run |
|---|---|
| Transistor figures of section 6, model error | `signoff sim signoff/modulator.toml modulator`, one corner a run, 2026-12-21 |
| Model figures of sections 5 and 6 | `signoff sim signoff/modulator.toml model`, one corner a run, 2026-12-21 |
| Phase margin, start-up, mismatch, drawn blocks | the clean-clone CI run recorded in section 2.6 of the README |
| Crossed corners | `make crossings`, 2026-12-20 |
| Supply and temperature, power by block | `make drift`, 2026-12-21 |
| Calibration logic, flow | `signoff sim signoff/modulator.toml logic` and `flow`, 2026-12-21 |
