* LLANO-TRIPLER start-up from a supply ramp
*------------------------------------------------------------------------------
* startup.sp  bias and ring start-up from a supply ramp
*------------------------------------------------------------------------------
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
* held = 0 ramps VDD, VREF and VSUB from zero in 1 us. held = 1 gives the
* operating point at full supply that the ramp settles to.
.param held = 0
.csparam rail = {vdd}
Vdd     vdd     0       PWL(0 {held*vdd}  1u {vdd})
Vref    vref_s  0       PWL(0 {held*0.4}  1u 0.4)
Rref    vref_s  vref    1k
Vsub    vsub_s  0       PWL(0 {held*0.4}  1u 0.4)
Rsub    vsub_s  vsub    1k

* CODE = 0, TRIM = 0, calibration switches open, RANGE low
Rcode   code_lo 0       1k
Rcalup  calup   0       1k
Rcaldn  caldn   0       1k
Rrange  range   0       1k

*------------------------------------------------------------------------------
* Modulator blocks, with a meter on the unit current
*------------------------------------------------------------------------------
Xbias   vdd 0 vref unit_bias pbias vlo vhi         llano_bias
Vunit   unit_bias unit 0
Xvtoi   vdd 0 vsub vref vlo vhi calup caldn pbias code_lo code_lo code_lo code_lo code_lo code_lo unit
+       llano_vtoi
Xdac    vdd 0 unit code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo iring llano_dac
Xring   vdd 0 vdd range iring pa pb pc             llano_ring
Xtrip   vdd 0 pa pb pc pd tripi                    llano_tripler
Xdrv    vdd 0 tripi out                            llano_driver
Xpre    vdd 0 pd pre                               llano_prescaler

* wire loads between the blocks, as in the top cell
Cw_VLO  vlo     0       5f
Cw_VHI  vhi     0       5f
Cw_PA   pa      0       2f
Cw_PB   pb      0       2f
Cw_PC   pc      0       2f
Cw_PD   pd      0       1f

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
Cpad    out     0       150f
Cac     out     load    10p
Rload   load    0       50
XFF     pre 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save i(vunit) v(pre)

* final unit current
alterparam held = 1
reset
op
let iu_op = i(vunit)
set iu_final = "$&iu_op"
alterparam held = 0
reset

* supply ramp from zero
* The run ends 0.3 us after the supply is up. A start later than that is not
* measured and fails its row, and bias_start_us is printed only while the unit
* current stays within 1 % of the operating point to the end.
tran 50p 1.3u 0 50p uic
let iu = i(vunit)
let miss = abs(iu/$iu_final - 1)
meas tran bias_settle when miss=0.01 cross=last
let check_from = bias_settle + 1n
meas tran miss_after max miss from=$&check_from to=1.3u
meas tran miss_end max miss from=1.25u to=1.3u
let pre_low  = 0.1*rail
let pre_high = 0.9*rail
meas tran pre_fall when v(pre)=$&pre_low fall=1
meas tran ring_start when v(pre)=$&pre_high rise=1 td=$&pre_fall

let bias_start_us = bias_settle*1e6
let ring_start_us = ring_start*1e6
let bias_end_miss_pct = 100*miss_end
echo "bias_end_miss_pct = $&bias_end_miss_pct"
if miss_after < 0.01
  echo "bias_start_us = $&bias_start_us"
else
  echo "unit current left 1 % of its operating point after bias_settle"
end
echo "ring_start_us = $&ring_start_us"
.endc
.end
