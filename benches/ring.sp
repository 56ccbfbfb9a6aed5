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
* corner with RANGE low, at about 1.35 mA.
VDD    vdd    0     {vdd}
Vrange range  0     0
Vmeter iring  meter 0
XRI    meter  0     0     sky130_fd_pr__res_high_po_1p41 l=2.2

*------------------------------------------------------------------------------
* Ring and tripler input loads
*------------------------------------------------------------------------------
Xring vdd 0 range iring pa pb pc llano_ring
XNA   a1  pa  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA   a1  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   b1  pb  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   b1  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC   c1  pc  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC   c1  pc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick one node so that the ring leaves its mid-rail operating point
.ic v(xring.n1)=0

*------------------------------------------------------------------------------
* Phase error over six periods after start-up, both edges, both RANGE levels
*------------------------------------------------------------------------------
* Each period runs from a PA edge to the next of the same sense; the PB and PC
* edges inside it should split it in thirds. The row takes the worst of the
* rising and falling edges at RANGE low and high.
.control
set num_threads=1
let half  = rail / 2
let worst = 0
let setting = 0
let frequency_mhz = 0
let iring_ua = 0
foreach level 0 $&rail
  alter vrange dc = $level
  tran 1p 14n
  let error = 0
  foreach edge rise fall
    meas tran ta when v(pa)=$&half $edge=1 td=4.5n
    let first = ta
    repeat 6
      meas tran tb when v(pb)=$&half $edge=1 td=$&ta
      meas tran tc when v(pc)=$&half $edge=1 td=$&tb
      meas tran tn when v(pa)=$&half $edge=1 td=$&tc
      let third = (tn - ta) / 3
      let e1 = abs(tb - ta - third)
      let e2 = abs(tc - tb - third)
      let e3 = abs(tn - tc - third)
      let error = error + (e1 - error) * (e1 gt error)
      let error = error + (e2 - error) * (e2 gt error)
      let error = error + (e3 - error) * (e3 gt error)
      let ta = tn
    end
  end
  let worst = worst + (error - worst) * (error gt worst)
  let error_ps = error * 1e12
  let frequency = 6 / (ta - first) * 1e-6
  meas tran iring_a avg i(vmeter) from=$&first to=$&ta
  let current = iring_a * 1e6
  if setting = 0
    let frequency_mhz = frequency
    let iring_ua = current
    echo "range0_phase_error_ps = $&error_ps"
  else
    echo "range1_phase_error_ps = $&error_ps"
    echo "range1_frequency_mhz = $&frequency"
    echo "range1_iring_ua = $&current"
  end
  let setting = setting + 1
end
let phase_error_ps = worst * 1e12
echo "phase_error_ps = $&phase_error_ps"
echo "frequency_mhz = $&frequency_mhz"
echo "iring_ua = $&iring_ua"
.endc

.end
