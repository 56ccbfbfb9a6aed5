*------------------------------------------------------------------------------
* llano_vtoi.spice  degenerated V-to-I converter folded into UNIT
*------------------------------------------------------------------------------

.subckt llano_vtoi VDD VSS VSUB VREF PBIAS UNIT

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
XPAIRR  DRAINR  VREF    SOURCER SOURCER sky130_fd_pr__pfet_01v8_lvt w=10  l=2   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=40 mult=40    $ matched to XPAIRS

*------------------------------------------------------------------------------
* Degeneration, seven RU segments
*------------------------------------------------------------------------------
XRDEG1  SOURCES DEG1    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG2  DEG1    DEG2    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG3  DEG2    DEG3    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG4  DEG3    DEG4    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG5  DEG4    DEG5    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG6  DEG5    DEG6    VSS     sky130_fd_pr__res_high_po_2p85 l=4.6
XRDEG7  DEG6    SOURCER VSS     sky130_fd_pr__res_high_po_2p85 l=4.6

*------------------------------------------------------------------------------
* Drain diodes
*------------------------------------------------------------------------------
XDIODES DRAINS  DRAINS  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ weak inversion, low drain for the pair at ff_hot
XDIODER DRAINR  DRAINR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ matched to XDIODES

*------------------------------------------------------------------------------
* Folded output
*------------------------------------------------------------------------------
* XSTACK drops the XSINK drain from UNIT to about the XDIODES voltage, which
* removes most of the systematic offset of the sink mirror.
XSINK   SINKD   DRAINS  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ 1:1 copy of the VSUB side
XSTACK  UNIT    UNIT    SINKD   VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=20 mult=20    $ diode in series with the sink
XTURN   PGATE   DRAINR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58  m=200 mult=200  $ 1:1 copy of the VREF side
XPDIODE PGATE   PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=10 mult=10    $ standard Vt, better matching
XSOURCE UNIT    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9  as=2.9  pd=20.58  ps=20.58  m=10 mult=10    $ 1:1 into UNIT

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
Cw_SOURCES  SOURCES VSS  3f     $ 30 um
Cw_SOURCER  SOURCER VSS  3f     $ 30 um
Cw_DEG1     DEG1    VSS  0.5f   $ 5 um
Cw_DEG2     DEG2    VSS  0.5f   $ 5 um
Cw_DEG3     DEG3    VSS  0.5f   $ 5 um
Cw_DEG4     DEG4    VSS  0.5f   $ 5 um
Cw_DEG5     DEG5    VSS  0.5f   $ 5 um
Cw_DEG6     DEG6    VSS  0.5f   $ 5 um
Cw_DRAINS   DRAINS  VSS  4f     $ 40 um
Cw_DRAINR   DRAINR  VSS  4f     $ 40 um
Cw_PGATE    PGATE   VSS  3f     $ 30 um
Cw_SINKD    SINKD   VSS  1f     $ 10 um
Cw_UNIT     UNIT    VSS  5f     $ 50 um

.ends llano_vtoi
