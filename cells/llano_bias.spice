*------------------------------------------------------------------------------
* llano_bias.spice  resistor-referenced unit current source
*------------------------------------------------------------------------------

.subckt llano_bias VDD VSS VREF UNIT PBIAS VLO VHI

*------------------------------------------------------------------------------
* Amplifier input stage
*------------------------------------------------------------------------------
XTAIL   TAIL    PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58             $ one bias unit, 37.5 uA
XINN    MIRROR  FB      TAIL    TAIL    sky130_fd_pr__pfet_01v8_lvt w=10  l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=4 mult=4  $ lvt for the 0.4 V common mode
XINP    STAGE1  VREF    TAIL    TAIL    sky130_fd_pr__pfet_01v8_lvt w=10  l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=4 mult=4  $ matched to XINN
XLOADA  MIRROR  MIRROR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2 mult=2  $ low gate voltage keeps the pair saturated at ff_hot
XLOADB  STAGE1  MIRROR  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2 mult=2  $ matched to XLOADA

*------------------------------------------------------------------------------
* Amplifier output stage and compensation
*------------------------------------------------------------------------------
XDRIVE  OUT     STAGE1  VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=8 mult=8  $ load density at twice the current, no systematic offset
XPULL   OUT     PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58 m=2 mult=2  $ two bias units, 75 uA
XCC     STAGE1  ZERO    sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                                               $ 1.8 pF, 12 MHz unity gain
XRZ     ZERO    OUT     VSS     sky130_fd_pr__res_high_po_1p41 l=6                                                          $ 1.6 kohm, moves the Miller zero into the left half plane

* Metal link from the amplifier output to the MB gate. The bias testbench opens
* it and inserts the loop-gain probe across its two ends.
RLINK   OUT     GATE    sky130_fd_pr__res_generic_m1 w=0.5 l=2

*------------------------------------------------------------------------------
* Reference resistor and current copy
*------------------------------------------------------------------------------
XMB     PBIAS   GATE    FB      VSS     sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=8 mult=8    $ 600 uA at low overdrive
XRU     FB      VSS     VSS     sky130_fd_pr__res_high_po_2p85 l=4.6                                                        $ RU, 667 ohm, same segment as RDEG
XDIODE  PBIAS   PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58 m=16 mult=16 $ sixteen bias units
XCOPY   UNIT    PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58 m=16 mult=16 $ 1:1 copy of IU into UNIT

*------------------------------------------------------------------------------
* Reference levels VLO and VHI
*------------------------------------------------------------------------------
* Half a copy of IU runs through three single RU segments, so VLO = VREF/2
* and VHI = 3 VREF/2. The V-to-I's reference gate still settles within
* 0.4 mV of VHI or VLO far inside the logic's 500 ns wait (reference-gate
* deck), and the half copy saves about 0.5 mW against the full one.
*
* RU and the three string segments are one row of equal res_high_po_2p85
* segments, drawn as dummy, XSTRA, XSTRB, XRU, XSTRC, dummy.
XSCOPY  SDRAIN  PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58 m=8 mult=8   $ half copy of XDIODE
XSCASC  VHI     CASC    SDRAIN  SDRAIN  sky130_fd_pr__pfet_01v8_lvt w=80  l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58 m=8 mult=8   $ holds SDRAIN at PBIAS, own n-well
XSTRA   VLO     VSS     VSS     sky130_fd_pr__res_high_po_2p85 l=4.6                                                        $ RU segment
XSTRB   MID     VLO     VSS     sky130_fd_pr__res_high_po_2p85 l=4.6                                                        $ RU segment
XSTRC   VHI     MID     VSS     sky130_fd_pr__res_high_po_2p85 l=4.6                                                        $ RU segment
* cascode gate replica
* An XDIODE unit over an XSCASC unit at one bias unit's current sets CASC one
* cascode VSG under PBIAS, so SDRAIN tracks PBIAS and the copy sees no
* channel-length error. An uncascoded copy at 0.6 V would read 3 to 5 % high.
* At start-up SDRAIN can carry CASC above VDD through the cascode's gate
* capacitance and cut the string off for about 200 ns. The kick therefore holds
* CASC low, and the cascode is kept at a quarter of a bias unit's gate area.
XRUNIT  RSET    PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58             $ one bias unit, 37.5 uA
XRSET   RSET    RSET    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=20  l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58  m=4 mult=4   $ long, for low output conductance
XRSINK  CASC    RSET    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=20  l=4   ad=5.8   as=5.8   pd=40.58  ps=40.58  m=4 mult=4   $ matched to XRSET
XRTOP   RTOP    RTOP    VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=160 l=2   ad=46.4  as=46.4  pd=320.58 ps=320.58             $ one unit of XDIODE
XRCASC  CASC    CASC    RTOP    RTOP    sky130_fd_pr__pfet_01v8_lvt w=80  l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58             $ one unit of XSCASC, own n-well

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
XSENSE  SENSE   PBIAS   VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=56  l=2   ad=16.24 as=16.24 pd=112.58 ps=112.58             $ 13 uA copy, twice the pull-down
XSINK   SENSE   VDD     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=10  ad=0.15  as=0.15  pd=2      ps=2                  $ weak pull-down sets the threshold
XINVP   KICK    SENSE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58               $ minimum inverter
XINVN   KICK    SENSE   VSS     VSS     sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKICK   PBIAS   KICK    VSS     VSS     sky130_fd_pr__nfet_01v8     w=6   l=0.5 ad=1.74  as=1.74  pd=12.58  ps=12.58              $ discharges PBIAS in tens of ns
XCKICK  CASC    KICK    VSS     VSS     sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58               $ holds the string cascode on

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
Cw_TAIL     TAIL    VSS  2f     $ 20 um
Cw_MIRROR   MIRROR  VSS  1.5f   $ 15 um
Cw_STAGE1   STAGE1  VSS  2f     $ 20 um
Cw_ZERO     ZERO    VSS  1f     $ 10 um
Cw_OUT      OUT     VSS  2f     $ 20 um
Cw_GATE     GATE    VSS  3f     $ 30 um
Cw_FB       FB      VSS  3f     $ 30 um
Cw_SENSE    SENSE   VSS  1.5f   $ 15 um
Cw_KICK     KICK    VSS  1f     $ 10 um
Cw_PBIAS    PBIAS   VSS  10f    $ 100 um
Cw_UNIT     UNIT    VSS  10f    $ 100 um
Cw_SDRAIN   SDRAIN  VSS  5f     $ 50 um
Cw_CASC     CASC    VSS  6f     $ 60 um
Cw_MID      MID     VSS  2f     $ 20 um
Cw_VLO      VLO     VSS  3f     $ 30 um
Cw_VHI      VHI     VSS  4f     $ 40 um
Cw_RSET     RSET    VSS  1.5f   $ 15 um
Cw_RTOP     RTOP    VSS  1f     $ 10 um

.ends llano_bias
