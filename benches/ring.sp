* llano_ring phase spacing with its tripler loads
*------------------------------------------------------------------------------
* ring.sp  tap phase error and frequency of the ring
*------------------------------------------------------------------------------
.csparam rail = {vdd}
.option num_threads=1

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
* The poly resistor sets the extracted ring near 1.33 GHz at the typical
* corner, at about 1.6 mA, a third more than the schematic needed with its
* estimated wire loads.
VDD    vdd    0     {vdd}
Vmeter iring  meter 0
XRI    meter  0     0     sky130_fd_pr__res_high_po_1p41 l=1.65

*------------------------------------------------------------------------------
* Ring and tripler input loads
*------------------------------------------------------------------------------
Xring vdd 0 iring pa pb pc llano_ring
XNA   a1  pa  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA   a1  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   b1  pb  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   b1  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC   c1  pc  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC   c1  pc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick one node so that the ring leaves its mid-rail operating point
.ic v(xring.n1)=0

*------------------------------------------------------------------------------
* Phase error over six periods after start-up
*------------------------------------------------------------------------------
* Each period runs from a PA rise to the next; the PB and PC rises inside it
* should split it in thirds.
.control
set num_threads=1
tran 1p 14n
let half  = rail / 2
let worst = 0
meas tran ta when v(pa)=$&half rise=1 td=4.5n
let first = ta
repeat 6
  meas tran tb when v(pb)=$&half rise=1 td=$&ta
  meas tran tc when v(pc)=$&half rise=1 td=$&tb
  meas tran tn when v(pa)=$&half rise=1 td=$&tc
  let third = (tn - ta) / 3
  let e1 = abs(tb - ta - third)
  let e2 = abs(tc - tb - third)
  let e3 = abs(tn - tc - third)
  let worst = worst + (e1 - worst) * (e1 gt worst)
  let worst = worst + (e2 - worst) * (e2 gt worst)
  let worst = worst + (e3 - worst) * (e3 gt worst)
  let ta = tn
end
let phase_error_ps = worst * 1e12
let frequency_mhz  = 6 / (ta - first) * 1e-6
meas tran iring_a avg i(vmeter) from=$&first to=$&ta
let iring_ua = iring_a * 1e6
echo "phase_error_ps = $&phase_error_ps"
echo "frequency_mhz = $&frequency_mhz"
echo "iring_ua = $&iring_ua"
.endc

.end
