* LLANO-TRIPLER reference gate settling between VLO and VHI
*------------------------------------------------------------------------------
* refgate.sp  reference gate settling after CALUP and CALDN steps
*------------------------------------------------------------------------------
.csparam rail = {vdd}
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
* CALUP is high until 100 ns, CALDN from 100 to 350 ns, CALUP again after it,
* each through 1 kohm with 100 ps edges.
Vdd     vdd     0       {vdd}
Vref    vref_s  0       0.4
Rref    vref_s  vref    1k
Vsub    vsub_s  0       0.4
Rsub    vsub_s  vsub    1k
Vcalup  calup_s 0       PWL(0 {vdd} 100n {vdd} 100.1n 0 350n 0 350.1n {vdd})
Rcalup  calup_s calup   1k
Vcaldn  caldn_s 0       PWL(0 0 100n 0 100.1n {vdd} 350n {vdd} 350.1n 0)
Rcaldn  caldn_s caldn   1k
Rtrim   trim    0       1k

*------------------------------------------------------------------------------
* Bias and V-to-I into the DAC's input diode
*------------------------------------------------------------------------------
* The DAC's output is held where the ring would hold it, so the ring can be
* left out.
Xbias   vdd 0 vref unit pbias vlo vhi              llano_bias
Xvtoi   vdd 0 vsub vref vlo vhi calup caldn pbias trim trim trim trim trim trim unit
+       llano_vtoi
Xdac    vdd 0 unit 0 0 0 0 0 0 0 0 0 iring         llano_dac
Viring  iring   0       1.0

Cw_VLO  vlo     0       5f
Cw_VHI  vhi     0       5f

*------------------------------------------------------------------------------
* Time to settle within 0.4 mV of the final gate voltage after each step
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2n 600n
meas tran final_high find v(xvtoi.refg) at=349n
meas tran final_low  find v(xvtoi.refg) at=599n
let miss_high = abs(v(xvtoi.refg) - final_high)
let miss_low  = abs(v(xvtoi.refg) - final_low)
meas tran settle_high when miss_high=0.4m cross=last from=100n to=349n
meas tran settle_low  when miss_low=0.4m  cross=last from=350n to=599n
let to_vhi_ns = 1e9 * (settle_high - 100n)
let to_vlo_ns = 1e9 * (settle_low - 350n)
let settle_ns = to_vhi_ns + (to_vlo_ns - to_vhi_ns) * (to_vlo_ns gt to_vhi_ns)
echo "refgate_to_vhi_ns = $&to_vhi_ns"
echo "refgate_to_vlo_ns = $&to_vlo_ns"
echo "refgate_settle_ns = $&settle_ns"
.endc
.end
