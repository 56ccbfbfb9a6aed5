*------------------------------------------------------------------------------
* llano_prescaler.spice  TSPC divide-by-16 prescaler
*------------------------------------------------------------------------------

.subckt llano_prescaler VDD VSS PD PRE

*------------------------------------------------------------------------------
* input inverter
*------------------------------------------------------------------------------
* Sized like the first predriver stage. The tripler drives PD from a copy of
* this inverter on chain A, and the same copy loads chains B and C.
XNI   ck1   PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ copied in tripler
XPI   ck1   PD    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ copied in tripler

*------------------------------------------------------------------------------
* divide-by-2 stage 1
*------------------------------------------------------------------------------
XP1A  s1    ck2   VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ full input rate
XP1B  m1    ck1   s1    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ full input rate
XN1C  m1    ck2   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ full input rate
XP1D  e1    ck1   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ full input rate
XN1E  e1    m1    x1    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ full input rate
XN1F  x1    ck1   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ full input rate
XP1G  ck2   e1    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ full input rate
XN1H  ck2   e1    y1    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ full input rate
XN1I  y1    ck1   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ full input rate

*------------------------------------------------------------------------------
* divide-by-2 stage 2
*------------------------------------------------------------------------------
XP2A  s2    ck3   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ half rate
XP2B  m2    ck2   s2    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ half rate
XN2C  m2    ck3   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ half rate
XP2D  e2    ck2   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ half rate
XN2E  e2    m2    x2    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half rate
XN2F  x2    ck2   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half rate
XP2G  ck3   e2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ half rate
XN2H  ck3   e2    y2    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half rate
XN2I  y2    ck2   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half rate

*------------------------------------------------------------------------------
* divide-by-2 stage 3
*------------------------------------------------------------------------------
XP3A  s3    ck4   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ quarter rate
XP3B  m3    ck3   s3    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ quarter rate
XN3C  m3    ck4   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ quarter rate
XP3D  e3    ck3   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ quarter rate
XN3E  e3    m3    x3    VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ quarter rate
XN3F  x3    ck3   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ quarter rate
XP3G  ck4   e3    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ quarter rate
XN3H  ck4   e3    y3    VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ quarter rate
XN3I  y3    ck3   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ quarter rate

*------------------------------------------------------------------------------
* divide-by-2 stage 4
*------------------------------------------------------------------------------
XP4A  s4    q4    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ eighth rate
XP4B  m4    ck4   s4    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ eighth rate
XN4C  m4    q4    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ eighth rate
XP4D  e4    ck4   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ eighth rate
XN4E  e4    m4    x4    VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ eighth rate
XN4F  x4    ck4   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ eighth rate
XP4G  q4    e4    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ eighth rate
XN4H  q4    e4    y4    VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ eighth rate
XN4I  y4    ck4   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ eighth rate

*------------------------------------------------------------------------------
* output buffer
*------------------------------------------------------------------------------
XNO   PRE   q4    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217  as=0.217  pd=2.08 ps=2.08 $ one flip-flop clock pin
XPO   PRE   q4    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ one flip-flop clock pin

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
Cw_ck1    ck1   VSS  1f     $ 10 um
Cw_s1     s1    VSS  0.1f   $ 1 um
Cw_m1     m1    VSS  0.3f   $ 3 um
Cw_e1     e1    VSS  0.3f   $ 3 um
Cw_x1     x1    VSS  0.1f   $ 1 um
Cw_y1     y1    VSS  0.1f   $ 1 um
Cw_ck2    ck2   VSS  1f     $ 10 um
Cw_s2     s2    VSS  0.1f   $ 1 um
Cw_m2     m2    VSS  0.3f   $ 3 um
Cw_e2     e2    VSS  0.3f   $ 3 um
Cw_x2     x2    VSS  0.1f   $ 1 um
Cw_y2     y2    VSS  0.1f   $ 1 um
Cw_ck3    ck3   VSS  1f     $ 10 um
Cw_s3     s3    VSS  0.1f   $ 1 um
Cw_m3     m3    VSS  0.3f   $ 3 um
Cw_e3     e3    VSS  0.3f   $ 3 um
Cw_x3     x3    VSS  0.1f   $ 1 um
Cw_y3     y3    VSS  0.1f   $ 1 um
Cw_ck4    ck4   VSS  1f     $ 10 um
Cw_s4     s4    VSS  0.1f   $ 1 um
Cw_m4     m4    VSS  0.3f   $ 3 um
Cw_e4     e4    VSS  0.3f   $ 3 um
Cw_x4     x4    VSS  0.1f   $ 1 um
Cw_y4     y4    VSS  0.1f   $ 1 um
Cw_q4     q4    VSS  1f     $ 10 um
Cw_PRE    PRE   VSS  5f     $ 50 um

.ends llano_prescaler
