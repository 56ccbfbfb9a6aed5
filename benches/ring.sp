* llano_ring phase spacing and tuning law at its 4.0 GHz point
*------------------------------------------------------------------------------
* ring.sp  ring gamma and tap phase error at 1.333 GHz
*------------------------------------------------------------------------------
.csparam rail = {vdd}
.option num_threads=1

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
* IRING is an ideal sink, as the DAC is to the ring, and the control block
* sets it for 1.333 GHz at each RANGE setting.
VDD    vdd    0     {vdd}
Vrange range  0     0
Ven    en     0     {vdd}
Vmeter iring  meter 0
Iring  meter  0     1.4m

*------------------------------------------------------------------------------
* Ring and tripler input loads
*------------------------------------------------------------------------------
Xring vdd 0 en range iring pa pb pc llano_ring
XNA   a1  pa  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA   a1  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   b1  pb  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   b1  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC   c1  pc  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC   c1  pc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick one node so that the ring leaves its mid-rail operating point
.ic v(xring.n1)=0

*------------------------------------------------------------------------------
* Current for 1.333 GHz, gamma and phase error, at RANGE low and high
*------------------------------------------------------------------------------
* The search steps along the law F = 1 / (T0 + k / I) with the local gamma
* of its last two runs. Gamma is then read from runs 3 % either side. Each
* phase period runs from a PA edge to the next of the same sense, and the PB
* and PC edges inside it should split it in thirds.
.control
set num_threads=1
let half    = rail / 2
let target  = 1.3333e9
let worst   = 0
let lowest  = 1
let setting = 0
let frequency = 0
let current   = 0
let slope     = 0
let gamma     = 0
let error     = 0
let step      = 0
let first     = 0
let reach     = 0
let centre    = 0
let last_f    = 0
let last_i    = 0
let third     = 0
let e1 = 0
let e2 = 0
let e3 = 0
let error_ps      = 0
let frequency_mhz = 0
let iring_ua      = 0
let rest_error_mv = 0
let ta = 0
let tb = 0
let tc = 0
let tn = 0

foreach level 0 $&rail
  alter vrange dc = $level
  let current = 1.4e-3 / (1 + 0.33 * setting)
  let slope   = 0.5
  let last_f  = 0
  let last_i  = 0

  * search
  repeat 4
    alter iring dc = $&current
    tran 2p 8n
    meas tran t1 when v(pa)=$&half rise=1 td=2.5n
    meas tran t4 when v(pa)=$&half rise=4 td=2.5n
    let frequency = 3 / (t4 - t1)
    * a search that has already landed keeps its last slope
    if last_f > 0
      if abs(ln(current / last_i)) > 1e-4
        let slope = ln(frequency / last_f) / ln(current / last_i)
      end
    end
    let last_f = frequency
    let last_i = current
    let current = current * exp(ln(target / frequency) / slope)
  end

  * local gamma at the 1.333 GHz current
  let centre = current
  let reach  = 0
  foreach factor 0.97 1.03
    let step = centre * $factor
    alter iring dc = $&step
    tran 2p 8n
    meas tran t1 when v(pa)=$&half rise=1 td=2.5n
    meas tran t4 when v(pa)=$&half rise=4 td=2.5n
    let reach = reach + (2 * ($factor gt 1) - 1) * ln(3 / (t4 - t1))
  end
  let gamma = reach / ln(1.03 / 0.97)
  let lowest = lowest + (gamma - lowest) * (gamma lt lowest)

  * phase error over six periods, both edges
  alter iring dc = $&centre
  tran 1p 12n
  let error = 0
  foreach edge rise fall
    meas tran ta when v(pa)=$&half $edge=1 td=3n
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
  let frequency_mhz = 6 / (ta - first) * 1e-6
  let iring_ua = centre * 1e6
  if setting = 0
    echo "range0_phase_error_ps = $&error_ps"
    echo "range0_frequency_mhz = $&frequency_mhz"
    echo "range0_iring_ua = $&iring_ua"
    echo "range0_gamma = $&gamma"
  else
    echo "range1_phase_error_ps = $&error_ps"
    echo "range1_frequency_mhz = $&frequency_mhz"
    echo "range1_iring_ua = $&iring_ua"
    echo "range1_gamma = $&gamma"
  end
  let setting = setting + 1
end

let phase_error_ps = worst * 1e12
echo "phase_error_ps = $&phase_error_ps"
echo "gamma = $&lowest"

* rest state in standby: EN low and no IRING leave N1 high, N2 low, N3 high
* The operating point is taken, because the kick above holds N1 low at the
* start of every transient.
alter ven dc = 0
alter iring dc = 0
alter vrange dc = 0
op
let rest_error_mv = 1000 * (rail - v(xring.n1))
let rest_error_mv = rest_error_mv + (1000 * v(xring.n2) - rest_error_mv) * (1000 * v(xring.n2) gt rest_error_mv)
let rest_error_mv = rest_error_mv + (1000 * (rail - v(xring.n3)) - rest_error_mv) * (1000 * (rail - v(xring.n3)) gt rest_error_mv)
echo "rest_error_mv = $&rest_error_mv"
.endc

.end
