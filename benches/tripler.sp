* llano_tripler carrier purity into the driver
*------------------------------------------------------------------------------
* tripler.sp  tripler spur figure into a copy of the driver
*------------------------------------------------------------------------------

.param fph    = {4e9/3}
.param per    = {1/fph}
.param edge   = 60p
.param rsrc   = 300
.csparam fph  = {fph}
.option num_threads=1

*------------------------------------------------------------------------------
* supply and ring phases
*------------------------------------------------------------------------------
VDD  VDD 0   {vdd}
VPA  sa  0   PULSE(0 {vdd} {0*per/3} {edge} {edge} {per/2-edge} {per})
VPB  sb  0   PULSE(0 {vdd} {1*per/3} {edge} {edge} {per/2-edge} {per})
VPC  sc  0   PULSE(0 {vdd} {2*per/3} {edge} {edge} {per/2-edge} {per})
RPA  sa  PA  {rsrc}
RPB  sb  PB  {rsrc}
RPC  sc  PC  {rsrc}

*------------------------------------------------------------------------------
* tripler
*------------------------------------------------------------------------------
XDUT VDD 0 PA PB PC PD TRIPI llano_tripler

*------------------------------------------------------------------------------
* PD wire and prescaler input inverter
*------------------------------------------------------------------------------
Cw_PD PD  0   5f                                                                $ 50 um route
XNI   ck1 PD  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI   ck1 PD  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* driver copy into the pad and 50 ohm
*------------------------------------------------------------------------------
XCAS OUT VDD TRIPI 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
XRD1 VDD OUT 0 sky130_fd_pr__res_high_po_5p73 l=4.0
XRD2 VDD OUT 0 sky130_fd_pr__res_high_po_5p73 l=4.0
CPAD OUT 0   150f
CAC  OUT RL  10p
RL   RL  0   50

*------------------------------------------------------------------------------
* single-bin DFTs over eight phase periods
*------------------------------------------------------------------------------
* The window starts after 30 periods because the AC coupling into the load
* settles with a time constant near 2 ns. A window after six periods reads
* that tail as about 1 mV of fundamental, close to the spur being measured.
* The last linearized point is dropped so the window holds whole periods.
.control
set num_threads=1
let tstart = 30 / fph
let tstop  = 38 / fph
tran 0.5p $&tstop $&tstart
linearize v(rl)
let n    = length(v(rl)) - 1
let vrl  = v(rl)[0,n-1]
let t    = time[0,n-1]
let w    = 2 * pi * fph
let c1   = mean(vrl * cos(w * t))
let s1   = mean(vrl * sin(w * t))
let c2   = mean(vrl * cos(2 * w * t))
let s2   = mean(vrl * sin(2 * w * t))
let c3   = mean(vrl * cos(3 * w * t))
let s3   = mean(vrl * sin(3 * w * t))
let fundamental_mv = 2000 * sqrt(c1^2 + s1^2)
let second_mv      = 2000 * sqrt(c2^2 + s2^2)
let carrier_mv     = 2000 * sqrt(c3^2 + s3^2)
let spur_mv        = fundamental_mv
if second_mv > fundamental_mv
  let spur_mv = second_mv
end
let spur_db = 20 * log10(carrier_mv / spur_mv)
echo "carrier_mv = $&carrier_mv"
echo "fundamental_mv = $&fundamental_mv"
echo "second_mv = $&second_mv"
echo "spur_db = $&spur_db"
.endc

.end
