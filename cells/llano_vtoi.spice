*------------------------------------------------------------------------------
* llano_vtoi.spice  degenerated V-to-I converter folded into UNIT
*------------------------------------------------------------------------------

.subckt llano_vtoi VDD VSS VSUB VREF VLO VHI CALUP CALDN PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 UNIT

*------------------------------------------------------------------------------
* Split tails
*------------------------------------------------------------------------------
* Three bias units rather than more: the tail output conductance bends the
* transfer at ss_cold, and its error grows with the tail current.
XTAILS  SOURCES PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4 as=46.4 pd=320.58 ps=320.58 m=3 mult=3      $ 112.5 uA
XTAILR  SOURCER PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4 as=46.4 pd=320.58 ps=320.58 m=3 mult=3      $ matched to XTAILS

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Each pair device sits in its own n-well tied to its source, because body
* effect would scale the gain with the source swing.
XPAIRS  DRAINS  VSUB    SOURCES SOURCES sky130_fd_pr__pfet_01v8_lvt w=10  l=2   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=40 mult=40    $ 2/gm near 2.4 RU; long for threshold at ff_hot
XPAIRR  DRAINR  REFG    SOURCER SOURCER sky130_fd_pr__pfet_01v8_lvt w=10  l=2   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=40 mult=40    $ matched to XPAIRS

*------------------------------------------------------------------------------
* Reference gate
*------------------------------------------------------------------------------
* CALUP puts VLO on the reference gate and CALDN puts VHI there, so the pair
* sees +200 mV or -200 mV with VSUB held at VREF. Both low or both high leave
* it on VREF. The switches carry only the gate's charge.
XIUN    CALUPB  CALUP   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42                $ minimum inverter
XIUP    CALUPB  CALUP   VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XIDN    CALDNB  CALDN   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42                $ minimum inverter
XIDP    CALDNB  CALDN   VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26

* SELLO = CALUP and not CALDN, SELHI = CALDN and not CALUP, SELREF = neither
XLON1   SELLO   CALUPB  VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42                $ NOR of CALUPB and CALDN
XLON2   SELLO   CALDN   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XLOP1   LOMID   CALUPB  VDD     VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94                $ two in series
XLOP2   SELLO   CALDN   LOMID   VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94
XHIN1   SELHI   CALDNB  VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42                $ NOR of CALDNB and CALUP
XHIN2   SELHI   CALUP   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XHIP1   HIMID   CALDNB  VDD     VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94                $ two in series
XHIP2   SELHI   CALUP   HIMID   VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94
XREN1   SELREF  SELLO   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42                $ NOR of SELLO and SELHI
XREN2   SELREF  SELHI   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XREP1   REMID   SELLO   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94                $ two in series
XREP2   SELREF  SELHI   REMID   VDD     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94

* NMOS alone passes 0.2 to 0.6 V with over 0.8 V of overdrive at ss_cold.
XSWREF  REFG    SELREF  VREF    VSS     sky130_fd_pr__nfet_01v8     w=2   l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58                $ 0.3 kohm, 2 ns on the 5 pF gate
XSWLO   REFG    SELLO   VLO     VSS     sky130_fd_pr__nfet_01v8     w=2   l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58                $ as XSWREF
XSWHI   REFG    SELHI   VHI     VSS     sky130_fd_pr__nfet_01v8     w=2   l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58                $ as XSWREF

*------------------------------------------------------------------------------
* Degeneration, 5.5 RU fixed and the trim
*------------------------------------------------------------------------------
* The fixed part is short enough that TRIM 0 reaches the lowest gamma of the
* crossings (near 0.38). The half segment is two RU segments in parallel.
* The trim sits between 3 RU on SOURCES and 2.5 RU on SOURCER, near the middle
* of RDEG. There its switches swing by about half of VSUB in use and by about
* half of the reference gate's step under CALUP and CALDN, so their resistance
* is the same in calibration and in use, whatever the TRIM.
XRDEG1  SOURCES DEG1    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG2  DEG1    DEG2    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG3  DEG2    TRIMS5  VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG4  TRIMEND DEG4    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG5  DEG4    DEG5    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG6A DEG5    SOURCER VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG6B DEG5    SOURCER VSS     sky130_fd_pr__res_high_po_2p85 l=4.6

* A trim bit at 1 opens its switch and puts its segment in series, which
* lowers the deviation. No current flows in RDEG at VSUB = VREF, so the trim
* leaves the zero-subcarrier carrier where the search put it. Each segment is
* 2^k RU/4 plus the 40 ohm of its switch, so the steps stay binary when the
* switch is on.
XRT5    TRIMS5  TRIMS4  VSS     sky130_fd_pr__res_high_po_2p85 l=45.08                                                 $ 32 steps of RU/4 plus Ron
XRT4    TRIMS4  TRIMS3  VSS     sky130_fd_pr__res_high_po_2p85 l=22.17                                                 $ 16 steps plus Ron
XRT3    TRIMS3  TRIMS2  VSS     sky130_fd_pr__res_high_po_2p85 l=10.69                                                 $ 8 steps plus Ron
XRT2    TRIMS2  TRIMS1  VSS     sky130_fd_pr__res_high_po_2p85 l=4.95                                                  $ 4 steps plus Ron
XRT1    TRIMS1  TRIMS0  VSS     sky130_fd_pr__res_high_po_2p85 l=2.08                                                  $ 2 steps plus Ron
XRT0    TRIMS0  TRIMEND VSS     sky130_fd_pr__res_high_po_2p85 l=0.64                                                  $ 1 step plus Ron
XST5    TRIMS5  TRIM5   TRIMS4  TRIMS5  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well
XST4    TRIMS4  TRIM4   TRIMS3  TRIMS4  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well
XST3    TRIMS3  TRIM3   TRIMS2  TRIMS3  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well
XST2    TRIMS2  TRIM2   TRIMS1  TRIMS2  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well
XST1    TRIMS1  TRIM1   TRIMS0  TRIMS1  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well
XST0    TRIMS0  TRIM0   TRIMEND TRIMS0  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 40 ohm at 1.0 V, own well

*------------------------------------------------------------------------------
* Drain diodes
*------------------------------------------------------------------------------
XDIODES DRAINS  DRAINS  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ weak inversion, low drain for the pair at ff_hot
XDIODER DRAINR  DRAINR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ matched to XDIODES

*------------------------------------------------------------------------------
* Folded output
*------------------------------------------------------------------------------
* The cascode XSTACK holds the XSINK drain at the XDIODES voltage, which the
* replica XCASU over XCASL sets on CASB. That removes most of the sink's
* systematic offset and keeps the junctions of the 320 sink units off UNIT,
* where a diode in their place cost 9 % of the UNIT pole. Both output mirrors
* gain 1.6, so the trimmed RDEG can be long and still reach the deviation of
* the lowest gamma.
XSINK   SINKD   DRAINS  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=320 mult=320  $ 1.6 x the VSUB side
XSTACK  UNIT    CASB    SINKD   VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=32 mult=32    $ cascode on the sink
XCASP   CASB    PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4 as=46.4 pd=320.58 ps=320.58 m=1 mult=1      $ one bias unit, 37.5 uA
XCASU   CASB    CASB    CASM    VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=7 mult=7      $ XSTACK current density
XCASL   CASM    CASM    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=67 mult=67    $ XDIODES current density
XTURN   PGATE   DRAINR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ 1:1 copy of the VREF side
XPDIODE PGATE   PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=10 mult=10    $ standard Vt, better matching
XSOURCE UNIT    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=16 mult=16    $ 1.6 x into UNIT

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
Cw_SOURCES  SOURCES VSS  3f     $ 30 um
Cw_SOURCER  SOURCER VSS  3f     $ 30 um
Cw_DEG1     DEG1    VSS  0.5f   $ 5 um
Cw_DEG2     DEG2    VSS  0.5f   $ 5 um
Cw_TRIMEND  TRIMEND VSS  2f     $ 20 um
Cw_DEG4     DEG4    VSS  0.5f   $ 5 um
Cw_DEG5     DEG5    VSS  0.5f   $ 5 um
Cw_TRIMS5   TRIMS5  VSS  2f     $ 20 um
Cw_TRIMS4   TRIMS4  VSS  2f     $ 20 um
Cw_TRIMS3   TRIMS3  VSS  2f     $ 20 um
Cw_TRIMS2   TRIMS2  VSS  2f     $ 20 um
Cw_TRIMS1   TRIMS1  VSS  2f     $ 20 um
Cw_TRIMS0   TRIMS0  VSS  2f     $ 20 um
Cw_DRAINS   DRAINS  VSS  4f     $ 40 um
Cw_DRAINR   DRAINR  VSS  4f     $ 40 um
Cw_PGATE    PGATE   VSS  3f     $ 30 um
Cw_SINKD    SINKD   VSS  1f     $ 10 um
Cw_CASB     CASB    VSS  1f     $ 10 um
Cw_CASM     CASM    VSS  0.5f   $ 5 um
Cw_UNIT     UNIT    VSS  5f     $ 50 um
Cw_REFG     REFG    VSS  4f     $ 40 um
Cw_CALUPB   CALUPB  VSS  0.5f   $ 5 um
Cw_CALDNB   CALDNB  VSS  0.5f   $ 5 um
Cw_LOMID    LOMID   VSS  0.2f   $ 2 um
Cw_HIMID    HIMID   VSS  0.2f   $ 2 um
Cw_REMID    REMID   VSS  0.2f   $ 2 um
Cw_SELLO    SELLO   VSS  1f     $ 10 um
Cw_SELHI    SELHI   VSS  1f     $ 10 um
Cw_SELREF   SELREF  VSS  1f     $ 10 um

.ends llano_vtoi
