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
 RANGE ------[llano_ring: input diode of 24 units, 6 switched out by RANGE; 3 starved stages] --> PA PB PC
             [llano_tripler: matched predrivers, stacks A.B B.C C.A] --> TRIPI
             [llano_driver: NMOS cascode, 150 ohm poly load] --> OUT --> 50 ohm
        replica inverter on predriver A (copies on B, C) --> PD --[llano_prescaler: 4 TSPC /2]--> PRE
```

The carrier is fc = 3 F(N (IU + IM) / MD), with F the ring frequency against IRING at the applied RANGE, and the
deviation is gamma (IM,pp / IU) fc. The V-to-I output is folded into UNIT by a sink and a source mirror of gain
1.6, the sink cascoded at the voltage of the pair's drain diodes. TRIM puts binary RDEG segments of 2^k RU/4 in
series, each shorted by an lvt PMOS switch when its bit is low, so IM,pp / IU runs from 0.359 at TRIM 0 to 0.134 at
TRIM 63 (tt), which covers gamma from 0.37 to 0.98 for 525 MHz. RDEG carries no current at VSUB = VREF, so the trim
leaves the zero-subcarrier carrier where the search put it.

The bias copies IU into a cascoded string of RU segments, VSS - RU/2 - VLO - RU/2 - MID - RU/2 - VHI, so that
VLO = VREF / 2 and VHI = 3 VREF / 2 (0.20 and 0.60 V). CALUP switches the pair's reference gate from VREF to VLO and
CALDN to VHI, which gives the carrier of VSUB = 0.60 V and of VSUB = 0.20 V while VSUB stays at VREF. Both low or
both high leave the gate on VREF. RANGE switches 6 of the 24 units of the ring's input diode out, which raises the
stage current per unit of IRING by 24/18.

The top cell's ports are listed below, in their order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | reference voltage, 0.40 V |
| VSUB | input | subcarrier, 0.20 to 0.60 V |
| CODE8 .. CODE0 | input | centre DAC code, full swing |
| TRIM5 .. TRIM0 | input | deviation trim, full swing; a higher TRIM lowers the deviation |
| RANGE | input | high raises the ring current per DAC unit by about 1.32 |
| CALUP, CALDN | input | reference gate to VLO or VHI during calibration, low in use |
| OUT | output | carrier into 150 fF of pad and an AC-coupled 50 ohm |
| PRE | output | ring frequency / 16, full swing into one sky130_fd_sc_hd input |

### 1.1 Calibration

Calibration runs at zero subcarrier. A count is the number of PRE cycles in 512 REF cycles of 32 MHz, fc / 3 MHz,
saturating at 4095, and 525 MHz of deviation is 175 counts. The modulator and model benches calibrate through the
real-number model with the calibration logic in Icarus (section 1.4), and the modulator bench then holds the
transistors at the CODE, TRIM and RANGE that the logic picked. The carrier bench's mismatch samples keep a Tcl copy
of the sequence on transistors (scripts/llano/search.tcl), because the model does not see a sample's own mismatch.

1. One count at CODE 462 with RANGE low. A count below 1333 sets RANGE.
2. One successive-approximation search of CODE, MSB first, keeping a bit while the count is at most 1333, then the
   nearer of CODE and CODE + 1 to 1333.3 counts.
3. A successive-approximation search of TRIM, MSB first from 0. Each trial counts CALUP, CALDN, CALUP, CALDN and
   keeps its bit while the summed difference S = up1 - dn1 + up2 - dn2 is at least 350. One more sum, at whichever
   of TRIM and TRIM + 1 the last trial did not leave measured, decides the nearer of the two to 350.
4. CODE, TRIM and RANGE are held, and CALUP and CALDN return low.

A zero count, or an S of 0 or less at TRIM 0, asserts fault and leaves TRIM at 32. A final TRIM of 0 with S under
350, or of 63 with S over 350, asserts fault and keeps that end, because the target lay past the trim's reach.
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
same order. The 24 units of the ring's input diode, the 6 switched ones among them, sit in one row with two dummy
fingers at each end. The tripler's phase tracks cross all six stacks. PD is driven by a replica inverter on chain A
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
| pre | input | PRE from the prescaler, up to about 106 MHz |
| code[8:0] | output | 0 from reset, 462 for the RANGE count, the trial code of each count, then the searched CODE |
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
| final TRIM 0 with S below 350, or final TRIM 63 with S above 350 | 1 | that end |
| otherwise | 0 | final TRIM |

After reset the logic waits 128 REF cycles (4 us) for bias and ring. Each count applies its settings, waits 16 REF
cycles and opens a gate for exactly 512 REF cycles. The 12-bit counter runs on PRE, saturates at 4095 and restarts
at the first PRE cycle of an open gate. It is built of three nibbles whose carries and stop are flops set a cycle
ahead, for the 4.5 ns PRE cycle. The gate enters the PRE domain through two flops, and its next copy returns
to REF through two more as the acknowledge. The count bus is read only after the acknowledge has fallen. A count
whose acknowledge did not rise within the window, or has not fallen 32 REF cycles after it, reads 0, so a stopped
PRE ends the calibration with fault asserted. A calibration takes 40 counts (38 at CODE 511, 36 at TRIM 63). With
PRE running it takes about 21 470 REF cycles (0.67 ms), and each count that times out adds 29, so no calibration
takes more than about 22 630 (0.71 ms).

### 1.4 Real-number model

model/llano_modulator_model.sv computes fc = 3 F(N (IU + IM(v)) / MD) once a step of 1 / 2.048 GHz, with IM(v)
taken from the table of the applied TRIM and passed through one pole, and F taken from the table of the applied
RANGE and interpolated as a cubic in log-log between table points. The plan's single RANGE factor on the ring
current was not kept, because the factor moves from 1.31 to 1.34 with the current, which cost up to 12.3 MHz of
model error at ss_cold (modulator bench, RANGE high) against the 10 MHz row. The V-to-I sees v = VSUB - VREF, or VSUB - VLO under CALUP and VSUB - VHI under CALDN. PRE
toggles every 8 ring periods at the interpolated crossing time, and the phase is written against 4.0 GHz, so the
testbench samples it directly as complex baseband. The table below lists the parameters, which
scripts/llano/model.tcl writes from block simulations at the corner being judged, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, on every run of the model and modulator benches. Nothing is kept between benches. The block deck
copies the top cell's wire loads between the blocks, so its ring runs as in the whole modulator.

| Parameter | Block simulation |
|---|---|
| MD, RU = VREF / IU, VLO, VHI | operating point of bias, V-to-I and DAC, TRIM 0, VSUB = VREF |
| F at codes 0, 64, ..., 448, 511, at each RANGE | 10 ns transient of the block deck (extracted ring, tripler and driver), current N (IU + IM(0)) / MD |
| Pole against code | AC from VSUB to the ring current at codes 0, 128, 256, 384 and 511 |
| IM(v) at each TRIM | DC sweep of VSUB from 0.20 to 0.60 V in 25 mV steps, V-to-I output plus the change of IU |

benches/model_tb.sv connects the model to llano_calibration, releases reset at 0.1 us and starts the ring at 1 us,
waits for done, prints CODE, TRIM, RANGE, fault and the carrier, steps VSUB through nine static levels, then records
16384 baseband samples of a 1 MHz full-scale triangle after two settling periods. scripts/llano/spectrum.tcl takes
the periodogram, smooths it by a Gaussian of 10 MHz full width at half maximum, and reads the outermost -10 dB
points and the ripple over the central 80 % of that span.

## 2 Results

"Extracted" below means the ring, tripler and driver as capacitance extractions of their layouts with the bias,
V-to-I, DAC and prescaler as schematics; "schematic" means every block as schematic. Schematics are simulated in
ngspice 45 with junction areas and estimated wire loads.

### 2.1 Locked rows

The table below holds the locked rows of the specification. The modulator and model figures come from `signoff sim
signoff/modulator.toml modulator` and `model` of 2026-12-21, one corner a run, on this revision's sources. The
modulator bench now takes CODE and TRIM from the model's calibration, which picked the codes and trims that the
transistor search of 2026-12-20 had picked, so every transistor figure is unchanged. The carrier, bias and startup
figures come from the clean-clone CI run of section 2.6.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Calibrated carrier at zero subcarrier | 3970 to 4030 MHz | 3999.8 | 3999.5 | 3999.7 | extracted | modulator |
| Full-scale deviation | 440 to 560 MHz | 532.1 | 544.8 | 511.2 | extracted | modulator |
| Tuning nonlinearity | 3 % of 500 MHz at most | 1.50 | 1.88 | 1.06 | extracted | modulator |
| Tuning nonlinearity, stretch | 1.5 % at most | 1.501, missed | 1.88, missed | 1.06 | extracted | modulator |
| Spurs, worst of nine levels | 18 dB at least | 39.6 | 36.1 | 42.2 | extracted | modulator |
| Carrier power into 50 ohm, worst level | -15 dBm at least | -8.19 | -10.39 | -7.91 | extracted | modulator |
| Total power | 20 mW at most, tt | 16.4 | 14.2 | 18.7 | extracted | modulator |
| Spurs, ten mismatch samples | 18 dB at least | 22.9 (median 28.2) | | | extracted | carrier |
| Bias loop phase margin | 60 deg at least | 76.1 | 79.8 | 72.5 | extracted | bias |
| Bias start-up from the supply ramp | 2 us at most | 1.006 | 1.006 | 1.006 | extracted | startup |
| Ring start-up, lowest code | 2 us at most | 0.880 | 0.873 | 0.877 | extracted | startup |
| Model against transistors, largest of five levels | 10 MHz at most | 3.09 | 3.05 | 3.20 | model and extracted | modulator |
| -10 dB bandwidth, 1 MHz triangle | 430 to 570 MHz | 543.5 | 556.4 | 522.9 | model | model |
| In-band ripple | 3 dB at most | 0.82 | 0.94 | 0.64 | model | model |
| Calibrated centre, model with the logic | 3970 to 4030 MHz | 3999.5 | 3999.2 | 3999.3 | model | model |
| Logic bench, failed checks | 0 | 0 | | | RTL | logic |
| Logic reset, unknown outputs | 0 | 0 | | | RTL | logic |
| Flow setup slack, slow and fast Liberty, 5 % derate | 0 ns at least | 1.2975 | | | routed layout | flow |
| Flow hold slack, slow and fast Liberty, 5 % derate | 0 ns at least | 0.1056 | | | routed layout | flow |
| Flow routing and antenna violations | 0 | 0 | | | routed layout | flow |

The two logic rows come from `signoff sim signoff/modulator.toml logic` on this revision's sources (section 2.7),
and the three flow rows from `signoff sim signoff/modulator.toml flow` (section 2.9). Both benches run once, with
no analog corner; the flow times its own two Liberty corners.

### 2.2 Project rows

The project holds the rows below in signoff/modulator.toml and in each drawn block's configuration, from the same
runs. The three drawn blocks' rows come from their own configurations in the CI run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Searched code of the 4.0 GHz point | 128 to 470 | 225 | 368 | 141 | modulator |
| UNIT pole at code 511 | 25 MHz at least | 32.9 | 32.4 | 33.2 | modulator |
| Carrier moved by the trim from 0 to 31 | 5 MHz at most | 0.000 | 0.000 | 0.000 | modulator |
| Fault flag of the logic around the model (trim_valid) | 0 | 0 | 0 | 0 | modulator |
| Deviation, ten mismatch samples | 440 to 560 MHz | 522.9 to 538.0 | | | carrier |
| Carrier moved by the trim, ten samples | 5 MHz at most | 1.07 | | | carrier |
| DAC carry step at 4.0 GHz, ten samples | 15.6 MHz at most | 13.4 | | | carrier |
| Bias start-up from all-off, held supply | 2 us at most | 0.104 | 0.131 | 0.095 | startup |
| Headroom of MB, UNIT mirror, V-to-I tails, pair, folded mirrors and cascode, least | 50 mV at least | 242 | 256 | 109 | bias |
| Prescaler ratio at a 2.5 GHz ring | 16 | 16 | 16 | 16 | prescaler |
| Ring phase error, ring alone | 3 ps at most | 0.81 | 1.04 | 0.73 | ring |
| Tripler spur, tripler alone | 25 dB at least | 48.8 | 38.0 | 53.4 | tripler |
| Driver carrier power, driver alone | -12 dBm at least | -7.28 | -8.70 | -7.10 | driver |

The modulator bench also prints the figures below, which no row holds.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gamma at the searched code | 0.588 | 0.512 | 0.658 |
| TRIM | 14 | 8 | 20 |
| Summed difference D of the logic (logic bench corner cases) | 826 | 722 | 913 |
| IU into UNIT (uA) | 610.6 | 537.9 | 702.8 |
| IM,pp / IU at the calibrated TRIM | 0.238 | 0.272 | 0.209 |
| V-to-I nonlinearity at the calibrated TRIM (%) | 0.037 | 0.035 | 0.123 |
| DAC step at the searched code (MHz) | 4.9 | 3.3 | 6.6 |

### 2.3 Mismatch

The carrier bench runs the whole calibration in each of its ten fixed-seed samples at tt, and prints the static
deviation at the calibrated TRIM and at TRIM 16. Trimmed, the deviation is 522.9 to 538.0 MHz (sigma 4.8 MHz); at
TRIM 16 it is 500.7 to 523.4 MHz (sigma 6.0 MHz). The searched codes are 218 to 241 and the TRIMs 13 to 15. Before
the ring's bottom-starver mirror was given four units, and with the schematic ring, the same bench read 509.6 to
530.5 MHz at TRIM 16 with codes of 218 to 253 (doc/failures.md, section 4).

### 2.4 Crossed corners

The modulator, bias, startup and prescaler benches were run once at the eight crossings of the specification's
ranges by `make crossings` of 2026-12-20 (signoff sim of corners/crossings.toml on this revision's sources, with the
extracted ring, tripler and driver), which took 70 minutes on 8 cores (339 CPU-minutes). The locked corners stay as
they are. The modulator bench gave the figures below.

| Crossing | Process, supply, temperature, passives | Code | TRIM | gamma | Carrier (MHz) | Deviation (MHz) | Nonlinearity (%) | Spurs (dB) | Carrier (dBm) | Power (mW) | UNIT pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.7 V, 85 C, high | 511, missed | 0 | 0.407 | 3981.2 | 479.6 | 2.91 | 36.4 | -12.04 | 14.0 | 25.1 |
| ff_cold | ff, 1.9 V, -20 C, low | 91, missed | 23 | 0.707 | 3997.8 | 552.3 | 0.82 | 42.3 | -3.82 | 21.3 | 42.9 |
| ff_hot_low_vdd | ff, 1.7 V, 85 C, low | 162 | 14 | 0.577 | 4001.5 | 494.3 | 1.45 | 39.0 | -10.32 | 14.8 | 32.5 |
| ss_cold_high_vdd | ss, 1.9 V, -20 C, high | 274 | 13 | 0.573 | 3999.3 | 552.5 | 1.54 | 40.7 | -6.89 | 17.4 | 33.3 |
| ff_hot_high_passives | ff, 1.9 V, 85 C, high | 261 | 20 | 0.659 | 4001.9 | 522.3 | 1.11 | 42.2 | -7.50 | 17.6 | 29.9 |
| ss_cold_low_passives | ss, 1.7 V, -20 C, low | 222 | 8 | 0.512 | 4001.0 | 529.3 | 1.76 | 36.2 | -10.87 | 15.1 | 36.3 |
| sf | sf, 1.8 V, 27 C, typical | 175 | 11 | 0.555 | 4001.2 | 539.1 | 1.60 | 39.6 | -7.55 | 16.1 | 32.8 |
| fs | fs, 1.8 V, 27 C, typical | 292 | 14 | 0.582 | 4000.9 | 511.9 | 1.35 | 39.5 | -8.94 | 16.6 | 32.9 |

The bias, startup and prescaler benches gave the figures below. The headroom is the least of the five headroom
figures of the bias bench.

| Crossing | Phase margin (deg) | Least headroom (mV) | Bias start (us) | Ring start (us) | Held-supply bias start (us) | Prescaler ratio |
|---|---|---|---|---|---|---|
| ss_hot | 76.3 | 242 | 1.012 | 0.887 | 0.165 | 16 |
| ff_cold | 75.6 | 230 | 1.002 | 0.875 | 0.071 | 16 |
| ff_hot_low_vdd | 72.5 | 109 | 1.006 | 0.870 | 0.106 | 16 |
| ss_cold_high_vdd | 80.1 | 362 | 1.006 | 0.873 | 0.110 | 16 |
| ff_hot_high_passives | 77.3 | 114 | 1.014 | 0.890 | 0.128 | 16 |
| ss_cold_low_passives | 74.3 | 221 | 1.001 | 0.866 | 0.122 | 16 |
| sf | 75.9 | 320 | 1.005 | 0.877 | 0.109 | 16 |
| fs | 76.5 | 57 | 1.008 | 0.879 | 0.107 | 16 |

Every block works at every crossing, and every locked limit that holds at every corner holds there. Two project rows
are missed, and both are listed in signoff/pending. The code window is missed at ss_hot, which needs the DAC's top
code, and at ff_cold (code 91), because the ring's current over the crossings spreads about 2.1 : 1 in N against the
window's 1.89 : 1. At ss_hot gamma falls to 0.407, past the trim's reach, so the static deviation stays at 479.6 MHz
at TRIM 0. That meets the deviation row but lies under the 491 MHz that the model's bandwidth row is expected to
need. ff_cold draws 21.3 mW (the power row holds at tt alone). The nonlinearity stretch of 1.5 % is missed at
ss_hot, sf and both ss_cold crossings. fs keeps the least V-to-I pair headroom, 57 mV against the 50 mV row.

### 2.5 Drawn blocks

The table below gives each drawn block's size and extracted wiring, from its configuration in the clean-clone CI
run. Every block has zero DRC errors in the kit's
KLayout deck and in Magic, and matches its schematic in LVS.

| Block | Area (um2) | Wiring (fF) | Row on the block alone |
|---|---|---|---|
| llano_ring | 1111.1 | 175.8 | phase error, 3 ps at most |
| llano_tripler | 2958.5 | 303.3 | spur, 25 dB at least |
| llano_driver | 285.7 | 26.6 | carrier power, -12 dBm at least |

The ring's nodes carry about 12 fF of wiring each, three times the schematic's estimate, so the extracted ring
needs about 1.36 times the schematic's current. Its diode XPDIODE is 21 units so that the 4.0 GHz code stays in the
window. The planted layout fault ring_tap_swap (PB and PC labels exchanged) is caught by LVS.

### 2.6 Run time

`bash .ci/run` on a clean clone of fa33d3b (tests and every configuration) took 63 min 3 s on 8 cores, from
04:29 to 05:32 on 2026-12-21, and exited 0. The tests ended at 154 passed, 0 failed, and all four configurations
ended at SIGNOFF PASS: the modulator with 34 of 34 spec items and 3 of 3 planted faults (miller_on_mirror,
fault_logic, rdeg_segment_bypassed), and the ring, tripler and driver with DRC, LVS, extraction and their rows. The
carrier, bias and startup figures of sections 2.1 to 2.3 come from that run, whose modulator and model figures
equal those of section 2.1. The benches ran in the configuration's order, so the start-up decks began 14 minutes in
and ran 32 to 38 minutes beside the flow, past the 60 minutes that CI must fit. The start-up limit is now 60
minutes. A second run on a clean clone of d993513, whose configuration lists the benches longest first, took
67 min 0 s (the first 37 minutes beside the release check below) from 06:15 and exited 0 with the same verdicts and figures. signoff did not start the benches in the listed
order, so CI still takes longer than 60 minutes.

The plan's CPU budget is exceeded by the new benches: the model bench takes about 5.5 minutes a corner (plan 3),
the logic bench about 5 minutes (plan 1) and the flow bench 8.5 to 9.5 minutes on 3 threads (plan 5).

The release check, `signoff run signoff/modulator.toml --release`, was run once, in the clean clone of fa33d3b
after its CI run, from 05:34 to 06:51 on 2026-12-21 (the last 35 minutes beside the second CI run). Its last line
was SIGNOFF PASS modulator, with 34 of 34 spec items and 3 of 3 planted faults passed, and it exited 0. It gave the
same figures as the CI run. The stretch row (1.5 % nonlinearity, missed at tt and ss_cold) gates nothing, and the
crossing misses on signoff/pending are the project's own rows, outside the locked corners.

The tuning law at the three corners, the output lines at the typical corner and the model's spectrum are plotted in
doc/plots (`make plots`, from the modulator and model run folders).

### 2.7 Calibration logic

The logic bench (benches/logic.tcl) compiles benches/logic_tb.sv with the logic in Icarus 13 and runs each case as
a simulation of its own, from the unknown start. Every case asserts reset, checks that code, trim, done and fault
are known from then on, and checks the final code, TRIM and fault, TRIM at 16 until done, the number and codes of
the counts, each count against its PRE, and the outputs held for 200 REF cycles after done.

In the three corner cases PRE comes from the real-number model, whose parameters at tt, ss_cold and ff_hot are in
tests/cases/model_*.txt. They were copied from the model.txt that `signoff sim signoff/modulator.toml model` wrote
at each corner on this revision's sources, and must be renewed when a block changes. A second copy of the model
steps through every code for the carrier of each code. The code must be the one nearest 4.0 GHz, or its neighbour
within one count, each count must be the floor of fc / 3 MHz or one more, and TRIM must follow the D of the logic's
own counts, which must lie within 16 of eight times the model's difference.

In the other cases PRE comes from a scripted source whose period is exactly 16 us over the wanted count, so that
the count is exact at any phase of the window, and which takes up a new code 300 ns late. Its base law is
883 + 3 CODE / 2 counts, which the search ends at CODE 300. The cases and their results from the run of section
2.1 are listed below.

| Case | What it holds | Result |
|---|---|---|
| corner_tt, corner_ss_cold, corner_ff_hot | the model's search: CODE 225, 368 and 141 (the best codes), D 826, 722 and 913 against 823.6, 720.5 and 913.2, TRIM 14, 8 and 20 | pass |
| law | the base law, CODE 300, D = 832 | pass |
| pre_late | PRE starting 2 us after reset is released | pass |
| nearer_1330_1337, nearer_1335_1327 | counts at CODE and CODE + 1 that keep CODE | pass |
| nearer_1337_1330, nearer_1327_1335 | the same counts that keep CODE + 1 | pass |
| saturation | 5000 PRE cycles at the first trial, read as 4095, bit 8 dropped | pass |
| pre_stopped | no PRE at all: CODE 511, fault, TRIM 16 | pass |
| pre_dies | PRE stopping in the second pair count and never acknowledging: fault, TRIM 16 | pass |
| reset_midway | reset asserted in the sixth count, then a whole calibration | pass |
| code_511, code_0 | the search at either end; at 0 CODEB is -32 and flagged | pass |
| code_b_negative, code_b_lowest | CODE 33 (CODEB -4, flagged) and CODE 40 (CODEB 3, not flagged) | pass |
| trim_under_rising, trim_under_falling | D one under the threshold of TRIM 21, differences rising and falling | pass |
| trim_at_rising, trim_at_falling | D at that threshold | pass |
| trim_lowest, trim_highest | D one under the first threshold (TRIM 0) and at the last (TRIM 31) | pass |
| pairs_flat, pairs_reversed | D of 0 and of -8, both flagged | pass |

The bench printed failures = 0 and unknown_outputs = 0, and took 4 min 44 s on one core, of which the corner cases
took about 80 s each. The planted fault fault_logic keeps a search bit only while the count is below 1333. Applied
with `patch -p1` to a copy, it failed the four nearer cases (failures = 4).

### 2.8 Model

The model bench (benches/model.tcl) gave the figures below on 2026-12-21 (`signoff sim signoff/modulator.toml model`,
one corner a run, extracted ring, tripler and driver in the block simulations). Calibration by the logic around the
model took 454.5 us from the release of reset at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CODE, TRIM | 225, 14 | 368, 8 | 141, 20 |
| Calibrated centre (MHz) | 3999.5 | 3999.2 | 3999.3 |
| -10 dB band, offset from 4.0 GHz (MHz) | -283.9 to 259.6 | -293.8 to 262.6 | -270.6 to 252.4 |
| Bandwidth (MHz) | 543.5 | 556.4 | 522.9 |
| Ripple (dB) | 0.82 | 0.94 | 0.64 |
| Static deviation (MHz) | 538.1 | 550.7 | 516.9 |
| Nonlinearity, nine levels (%) | 1.45 | 1.83 | 1.06 |

The model's static deviation lies 1.1 % above the transistors' at each corner, and the modulator bench's model error
is 3.09, 3.05 and 3.20 MHz. The planted fault rdeg_segment_bypassed starts the second RDEG segment at the sources
node, so RDEG is one RU short. On a patched copy the model bench read 586.4 MHz of bandwidth at tt (580.4 MHz of
static deviation), against the 570 MHz limit. The trim does not see the fault, because it measures gamma.

`make drift` (corners/drift.toml) holds the tt calibration (CODE 225, TRIM 14) at 1.7 and 1.9 V and at -20 and
85 C. The carrier moves by about 1045 MHz/V and -4.06 MHz/C, and the datasheet lists the figures with the power of
each block.

### 2.9 Flow of the calibration logic

flow/flow.tcl takes logic/llano_calibration.sv through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at
$FLOW_HOME, platform sky130hd) to a routed and filled layout, in the work folder named on its command line. It writes
the trim-table include there first, and synthesis reads the RTL with read_slang. The flow's settings are in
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
section 9). The core is 151.8 um by 149.6 um at 40 % utilisation.

After the flow, flow/timing.tcl reads the final database with both Liberty views, the committed SDC and the
parasitics that OpenRCX extracted from the routed layout, and writes the worst setup and hold slack over both
corners. The flow bench (benches/flow.tcl) reads that report, counts the markers of the detailed router's DRC report
and the nets of the final antenna check, and prints their sum as violations. A failed step, or a report that is
missing or unread, stops the bench with an error. The run of section 2.1 gave the figures below.

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 1.2975 | slow corner, the PRE counter's stop flag into its middle nibble (count_full to count_middle[3]) |
| hold_slack_ns | 0.1056 | fast corner, the PRE reset flops (pre_reset_chain[0] to pre_reset_chain[1]) |
| violations | 0 | 0 DRC markers after five routing iterations, 0 antenna nets |

Synthesis gives 1167 cells, 131 of them flops. The flow took 8.5 minutes in that run on 3 cores of this machine
(NUM_CORES = 3), and 7.4 to 8.5 minutes over the runs made, against the plan's 5 minutes. About 4 to 5 minutes go
to detailed routing, whose first iteration leaves 653 markers, and about 1.5 minutes to the pin access of global
routing. The detailed router reuses that pin access, which saves about a minute. On the logic's first counter, a
placement density of 0.45 routed no faster, and area-driven synthesis gave 1260 cells against 1054 and a slower
route.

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
| `make crossings` | the modulator, bias, startup, wake-up and prescaler benches at the eight crossings (outside CI) |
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
`make test` prints it. The misses at the crossings are listed there. The nonlinearity stretch row (1.5 %) is missed
at tt (1.501 %) and ss_cold (1.88 %); it is printed and gates nothing.
