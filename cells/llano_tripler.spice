*------------------------------------------------------------------------------
* llano_tripler.spice  three-phase edge-combining frequency tripler
*------------------------------------------------------------------------------

.subckt llano_tripler VDD VSS PA PB PC PD TRIPI

*------------------------------------------------------------------------------
* predriver chain A
*------------------------------------------------------------------------------
* first stage fixed as the ring tap load
XNA1 a1   PA  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring load
XPA1 a1   PA  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring load
XNA2 a2   a1  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3
XPA2 a2   a1  VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fanout 3
XNA3 a3   a2  VSS VSS sky130_fd_pr__nfet_01v8 w=9  l=0.15 nf=2 ad=1.3  as=2.61 pd=9.58 ps=19.2 $ drives two stack gates
XPA3 a3   a2  VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2 $ drives two stack gates

*------------------------------------------------------------------------------
* predriver chain B
*------------------------------------------------------------------------------
XNB1 b1   PB  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring load
XPB1 b1   PB  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring load
XNB2 b2   b1  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3
XPB2 b2   b1  VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fanout 3
XNB3 b3   b2  VSS VSS sky130_fd_pr__nfet_01v8 w=9  l=0.15 nf=2 ad=1.3  as=2.61 pd=9.58 ps=19.2 $ drives two stack gates
XPB3 b3   b2  VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2 $ drives two stack gates

*------------------------------------------------------------------------------
* predriver chain C
*------------------------------------------------------------------------------
XNC1 c1   PC  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring load
XPC1 c1   PC  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring load
XNC2 c2   c1  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3
XPC2 c2   c1  VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fanout 3
XNC3 c3   c2  VSS VSS sky130_fd_pr__nfet_01v8 w=9  l=0.15 nf=2 ad=1.3  as=2.61 pd=9.58 ps=19.2 $ drives two stack gates
XPC3 c3   c2  VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2 $ drives two stack gates

*------------------------------------------------------------------------------
* replica inverters
*------------------------------------------------------------------------------
* The second stage of each chain drives a copy of the prescaler input inverter,
* so the three phases are loaded alike. Chain A's copy drives PD, which keeps
* the PD wire and the prescaler off phase A.
XNAD PD   a2  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler input copy
XPAD PD   a2  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler input copy
XNBD bd   b2  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler input copy
XPBD bd   b2  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler input copy
XNCD cd   c2  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler input copy
XPCD cd   c2  VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler input copy

*------------------------------------------------------------------------------
* dummy chains at the row ends
*------------------------------------------------------------------------------
* Whole chains with both inputs tied low, so the outer working chains see
* the same neighbours as the middle one.
XNL1 l1   VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row end dummy
XPL1 l1   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row end dummy
XNL2 l2   l1  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ row end dummy
XPL2 l2   l1  VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ row end dummy
XNL3 l3   l2  VSS VSS sky130_fd_pr__nfet_01v8 w=9  l=0.15 nf=2 ad=1.3  as=2.61 pd=9.58 ps=19.2 $ row end dummy
XPL3 l3   l2  VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2 $ row end dummy
XNLD ld   VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row end dummy
XPLD ld   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row end dummy

XNR1 r1   VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row end dummy
XPR1 r1   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row end dummy
XNR2 r2   r1  VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ row end dummy
XPR2 r2   r1  VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ row end dummy
XNR3 r3   r2  VSS VSS sky130_fd_pr__nfet_01v8 w=9  l=0.15 nf=2 ad=1.3  as=2.61 pd=9.58 ps=19.2 $ row end dummy
XPR3 r3   r2  VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2 $ row end dummy
XNRD rd   VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row end dummy
XPRD rd   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row end dummy

*------------------------------------------------------------------------------
* majority stacks into TRIPI
*------------------------------------------------------------------------------
* Each phase drives one upper and one lower gate, so the chains carry equal loads.
* The chains invert, so the stacks see all three phases inverted alike, and
* their majority is still the carrier square wave.
XSAB TRIPI a3 mab VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current
XSBA mab   b3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current
XSBC TRIPI b3 mbc VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current
XSCB mbc   c3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current
XSCA TRIPI c3 mca VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current
XSAC mca   a3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ peak stack current

.ends llano_tripler
