* llano_driver carrier power into 50 ohm
*------------------------------------------------------------------------------
* driver.sp  driver carrier power from one tripler stack
*------------------------------------------------------------------------------

.param fc     = 4e9
.param per    = {1/fc}
.param edge   = 40p
.csparam fc   = {fc}
.option num_threads=1

*------------------------------------------------------------------------------
* supply and gate drive
*------------------------------------------------------------------------------
VDD   VDD   0     {vdd}
VSRC  src   0     PULSE(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
RGTOP src   gtop  100
RGBOT src   gbot  100

*------------------------------------------------------------------------------
* majority stacks on TRIPI
*------------------------------------------------------------------------------
* One stack switches. The other two stay off and load TRIPI with their drains.
XSTOP TRIPI gtop  mid   0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XSBOT mid   gbot  0     0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XOFF1 TRIPI 0     off1  0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XOFF2 TRIPI 0     off2  0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7

*------------------------------------------------------------------------------
* driver and pad with AC-coupled 50 ohm
*------------------------------------------------------------------------------
XDUT  VDD   0     TRIPI OUT llano_driver
CPAD  OUT   0     150f
CAC   OUT   load  10p
RLOAD load  0     50

*------------------------------------------------------------------------------
* carrier by single-bin DFT
*------------------------------------------------------------------------------
* The window starts after 16 periods, once the 10 pF coupling capacitor has
* settled, and holds 16 whole periods with the closing sample dropped.
.control
set num_threads=1
let tstart = 16 / fc
let tstop  = 32 / fc
tran 0.5p $&tstop $&tstart
linearize v(load)
let last  = length(time) - 2
let vwin  = v(load)[0,last]
let twin  = time[0,last]
let re    = 2 * mean(vwin * cos(2 * pi * fc * twin))
let im    = 2 * mean(vwin * sin(2 * pi * fc * twin))
let carrier_dbm = db(sqrt(re^2 + im^2)) + 10
echo "carrier_dbm = $&carrier_dbm"
.endc

.end
