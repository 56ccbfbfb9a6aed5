# LLANO-TRIPLER

LLANO-TRIPLER is the wideband FM modulator of a 4.0 GHz FM-UWB transmitter, designed in SKY130 at 1.8 V and
delivered as hand-written SPICE. A triangular subcarrier (VSUB, 400 mV peak to peak around VREF = 0.40 V) moves the
RF carrier by 500 MHz peak to peak. A source-degenerated V-to-I converter adds a current proportional to VSUB to the
unit current IU = VREF/RU of a multiplying centre DAC, so the calibration code scales the centre frequency and the
deviation alike, and the fractional deviation is set by the ratio of two matched res_high_po resistors (RDEG/RU)
and by the tuning exponent gamma of the ring.

## 1 Design

The signal path is shown below. The DAC sinks N (IU + IM) / MD from a current-starved ring at one third of the
carrier, with N = 256 + CODE and MD = 256, and the tripler combines the three ring phases into the carrier.

```
 VREF --[llano_bias: Miller op-amp, MB, RU, lvt PMOS mirror]----> IU into UNIT
 VSUB --[llano_vtoi: lvt PMOS pair, RDEG = 7 RU, folded mirrors]--> +-IM into UNIT
                                                     UNIT = NMOS diode of 256 units
 CODE[8:0] --[llano_dac: 256 fixed units + bits of 1..256]--> IRING
             [llano_ring: 3 starved stages, one tap per node] --> PA PB PC
             [llano_tripler: matched predrivers, stacks A.B B.C C.A] --> TRIPI
             [llano_driver: NMOS cascode, 150 ohm poly load] --> OUT --> 50 ohm
        predriver A (dummies on B, C) --> PD --[llano_prescaler: 4 TSPC /2]--> PRE
```

The carrier is fc = 3 F(N (IU + IM) / MD). The deviation is gamma (IM,pp / IU) fc, with
IM,pp / IU = 0.8 V RU / (VREF (RDEG + 2/gm)). RDEG + 2/gm was set to 16 gamma_tt RU with gamma_tt = 0.61, measured on
the ring with its real loads before RDEG was fixed; seven RU segments give 9.7 RU with the pair's 2/gm of 2.7 RU.

## 2 Results

Every figure below comes from the schematics, simulated in ngspice 45 with junction areas and estimated wire loads,
at the searched DAC code. No layout exists yet, so no figure is extracted.

The table below holds the locked rows of the specification and the project's own rows. Figures are from one
`signoff run signoff/modulator.toml` of 2026-12-20 on this revision's sources, through the bench named in the last
column; "not built" marks rows whose bench does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibrated carrier at zero subcarrier | 3970 to 4030 MHz | 4002.1 | 3999.1 | 3999.0 | modulator |
| Full-scale deviation | 440 to 560 MHz | 479.9 | 409.9, missed | 529.4 | modulator |
| Tuning nonlinearity (stretch 1.5 %) | 3 % of 500 MHz at most | 1.02 | 0.87 | 0.92 | modulator |
| Spurs, worst of nine levels | 18 dB at least | 53.7 | 51.9 | 56.4 | modulator |
| Carrier power into 50 ohm, worst level | -15 dBm at least | -8.0 | -9.5 | -7.9 | modulator |
| Total power | 20 mW at most, tt | 15.4 | 12.9 | 17.9 | modulator |
| Spurs, ten mismatch samples | 18 dB at least | 26.6 (median 28.8) | | | carrier |
| Bias loop phase margin | 60 deg at least | 75.8 | 79.7 | 72.1 | bias |
| Bias start-up from the supply ramp | 2 us at most | 1.006 | 1.006 | 1.006 | startup |
| Ring start-up, lowest code | 2 us at most | 0.879 | 0.859 | 0.883 | startup |
| Model agreement, bandwidth, ripple, calibrated centre | see the limits | not built | | | model |
| Logic bench, reset, flow slack and violations | see the limits | not built | | | logic, flow |
| DAC carry step at 4.0 GHz, ten samples | 15.6 MHz at most | 12.7 | | | carrier |
| Searched code of the 4.0 GHz point | 128 to 470 | 241 | 327 | 191 | modulator |
| UNIT pole at code 511 | 25 MHz at least | 29.4 | 29.0 | 29.7 | modulator |
| Bias start-up from all-off, held supply | 2 us at most | 0.108 | 0.133 | 0.095 | startup |
| Headroom of MB, UNIT mirror, V-to-I tails, pair and folded mirrors | 50 mV at least | 241 | 257 | 109 | bias |
| Prescaler ratio at a 2.5 GHz ring | 16 | 16 | 16 | 16 | prescaler |

The modulator bench also prints the figures below, which no row holds.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gamma at the searched code | 0.613 | 0.521 | 0.689 |
| IU into UNIT (uA) | 610.7 | 537.8 | 703.1 |
| IM,pp / IU | 0.204 | 0.203 | 0.202 |
| DAC step at the searched code (MHz) | 4.9 | 3.5 | 6.1 |

The whole `signoff run` took 8 min 41 s on 8 cores (42 CPU-minutes), the longest single run being the startup
bench at 6 to 7 minutes. `bash .ci/run` on a clean clone, tests included, took 7 min 38 s (37 CPU-minutes).

The tuning law at the three corners and the output lines at the typical corner are plotted in doc/plots
(`make plots`, from the last `signoff run`).

## 3 Use

`make` runs the modulator bench at the typical corner and prints its figures. `make test` runs the measurement
tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make bench BENCH=startup
CORNER=ss_cold` runs one bench at one corner.

The command-line benches (benches/modulator.tcl, benches/carrier.tcl) search CODE with the arithmetic of the
calibration logic (count = floor(fc / 3 MHz) over 16 us, keep a bit while the count is at most 1333, end with the
nearer of CODE and CODE + 1 to 1333.3) on short runs of the whole modulator, then run it at the searched code.

## 4 Tools

The following tools are needed. The project installs its Debian packages in .ci/run; the others come with the
machine image.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| signoff | the sign-off; only a last line of SIGNOFF PASS is signed off |
| SKY130A kit under $PDK_ROOT | device models and sky130_fd_sc_hd__dfxtp_1 for the PRE load |
| Tcl 8.6 with tcltest | benches, measurement and tests |
| GNU make, patch, coreutils | the Makefile and the planted faults |
| gnuplot | `make plots` only |

## 5 Schematic conventions

Every device carries its junction areas (ad, as, pd, ps) and a short note on its size. Every internal net and
output carries an estimated wire load, a capacitor named Cw_NET to VSS, valued at 0.1 fF per um of the route
length estimated for that net and noted beside it. Devices of k units carry both m=k and mult=k, because the kit
scales mismatch by mult but multiplies current only by m.

## 6 Pending

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason, and
`make test` prints it. In short: the deviation at ss_cold (gamma_ff / gamma_ss is 1.32 against a budget of 1.10, and the
deviation trim that would correct it is not built), the real-number model with its rows, the calibration logic with its bench and flow, the deviation trim, the drawn
ring, tripler and driver with their extracted benches, three of the four planted faults, and the datasheet.
