*------------------------------------------------------------------------------
* llano_dac.spice  multiplying centre DAC, 256 fixed units plus 9 bits
*------------------------------------------------------------------------------
* One DAC unit is nfet_01v8 w=0.55 l=4.0 at 2.34 uA, 1.7 % current sigma. The
* length trades the UNIT pole (gate charge of 1023 units) against the carry
* steps. Every bit is one instance with m and mult equal to its unit count,
* because the kit scales the threshold mismatch by 1/sqrt(l*w*mult) and the
* bits must draw independently. The fixed units keep an always-on switch so
* that their drains sit where the bits do.

.subckt llano_dac VDD VSS UNIT CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IRING

*------------------------------------------------------------------------------
* Input diode, 256 units
*------------------------------------------------------------------------------
XDIODE  UNIT    UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=256 m=256 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ MD = 256, pole against match

*------------------------------------------------------------------------------
* Output units
*------------------------------------------------------------------------------
XFIXED  DFIXED  UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=256 m=256 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ N offset of 256
XBIT8   D8      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=256 m=256 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 256 units
XBIT7   D7      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=128 m=128 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 128 units
XBIT6   D6      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=64  m=64  ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 64 units
XBIT5   D5      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=32  m=32  ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 32 units
XBIT4   D4      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=16  m=16  ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 16 units
XBIT3   D3      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=8   m=8   ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 8 units
XBIT2   D2      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=4   m=4   ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 4 units
XBIT1   D1      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=2   m=2   ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 2 units
XBIT0   D0      UNIT  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.55 l=4.0 mult=1   m=1   ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 1 unit

*------------------------------------------------------------------------------
* Bit switches
*------------------------------------------------------------------------------
* The switches also cascode the units. With their gates at VDD they hold the
* unit drains one switch Vgs below VDD (0.58 V at ss_cold), whatever IRING is.
XSFIXED IRING   VDD   DFIXED VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=64 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always on, matches bit drop
XS8     IRING   CODE8 D8     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=64 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS7     IRING   CODE7 D7     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=32 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS6     IRING   CODE6 D6     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=16 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS5     IRING   CODE5 D5     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=8  m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS4     IRING   CODE4 D4     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=4  m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS3     IRING   CODE3 D3     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=2  m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS2     IRING   CODE2 D2     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=1  m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four units a finger
XS1     IRING   CODE1 D1     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=1  m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
XS0     IRING   CODE0 D0     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 mult=1  m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
Cw_UNIT    UNIT    VSS  40f    $ 400 um
Cw_IRING   IRING   VSS  30f    $ 300 um
Cw_DFIXED  DFIXED  VSS  10f    $ 100 um
Cw_D8      D8      VSS  10f    $ 100 um
Cw_D7      D7      VSS  7f     $ 70 um
Cw_D6      D6      VSS  5f     $ 50 um
Cw_D5      D5      VSS  3.5f   $ 35 um
Cw_D4      D4      VSS  2.5f   $ 25 um
Cw_D3      D3      VSS  2f     $ 20 um
Cw_D2      D2      VSS  1.5f   $ 15 um
Cw_D1      D1      VSS  1f     $ 10 um
Cw_D0      D0      VSS  1f     $ 10 um

.ends llano_dac
