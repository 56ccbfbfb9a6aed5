* LLANO-TRIPLER ring start from its operating point
*------------------------------------------------------------------------------
* ringstart.sp  ring start from a nudged operating point
*------------------------------------------------------------------------------
.csparam rail = {vdd}
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
* One source drives every CODE bit and another RANGE, so the control block
* steps from CODE 0 at RANGE low with VSUB 0.2 V under VREF to CODE 511 at
* RANGE high with VSUB 0.2 V over it. TRIM is 0 and the gate is on VSUB.
Vdd     vdd     0       {vdd}
Vref    vref_s  0       0.4
Rref    vref_s  vref    1k
Vsub    vsub_s  0       0.2
Rsub    vsub_s  vsub    1k
Vcode   code_s  0       0
Rcode   code_s  code    1k
Vrange  range_s 0       0
Rrange  range_s range   1k
Rtrim   trim    0       1k
Rcalup  calup   0       1k
Rcaldn  caldn   0       1k

*------------------------------------------------------------------------------
* Bias, V-to-I, DAC, ring and tripler
*------------------------------------------------------------------------------
* The driver and prescaler are left out. The tripler gives the taps their
* load, and PD carries its wire.
Xbias   vdd 0 vref unit pbias vlo vhi              llano_bias
Xvtoi   vdd 0 vsub vref vlo vhi calup caldn pbias trim trim trim trim trim trim unit
+       llano_vtoi
Xdac    vdd 0 unit code code code code code code code code code iring llano_dac
Xring   vdd 0 vdd range iring pa pb pc             llano_ring
Xtrip   vdd 0 pa pb pc pd tripi                    llano_tripler

* wire loads between the blocks, as in the top cell
Cw_VLO  vlo     0       5f
Cw_VHI  vhi     0       5f
Cw_PA   pa      0       2f
Cw_PB   pb      0       2f
Cw_PC   pc      0       2f
Cw_PD   pd      0       1f

* about 1 mV on N1, whose load near mid-rail is about 170 fF
Inudge  0       xring.n1 pulse(0 60u 0.5n 1p 1p 1.75p 1)

*------------------------------------------------------------------------------
* Time to full swing at the lowest and highest ring current
*------------------------------------------------------------------------------
* Full swing is PA falling through 10 % of the supply and then rising through
* 90 %, because the tap can rest near a rail at the ring's operating point. A
* ring that stays there leaves the sentinel of 1 s in place.
.control
set num_threads=1
let low  = 0.1 * rail
let high = 0.9 * rail
let t_low  = 1
let t_high = 1
let start_low_ns  = 0
let start_high_ns = 0
let nudge_mv = 0
let start = 0
let setting = 0
let level_sub = 0

foreach level 0 $&rail
  alter vcode dc = $level
  alter vrange dc = $level
  let level_sub = 0.2 + 0.4 * setting
  alter vsub dc = $&level_sub
  tran 5p 20.5n
  meas tran before find v(xring.n1) at=0.45n
  meas tran after  find v(xring.n1) at=0.56n
  meas tran t_low  when v(pa)=$&low  fall=1 td=0.5n
  meas tran t_high when v(pa)=$&high rise=1 td=$&t_low
  let start = t_high - 0.5e-9
  let start_ns = 1e9 * start
  let nudge_mv = 1000 * (after - before)
  if setting = 0
    let start_low_ns = start_ns
    echo "start_low_ns = $&start_low_ns"
    echo "nudge_low_mv = $&nudge_mv"
  else
    let start_high_ns = start_ns
    echo "start_high_ns = $&start_high_ns"
    echo "nudge_high_mv = $&nudge_mv"
  end
  let setting = setting + 1
end

let start_ns = start_low_ns + (start_high_ns - start_low_ns) * (start_high_ns gt start_low_ns)
echo "start_ns = $&start_ns"
.endc
.end
