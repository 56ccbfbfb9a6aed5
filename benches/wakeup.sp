* LLANO-TRIPLER bias start from its all-off state at held supply
*------------------------------------------------------------------------------
* wakeup.sp  bias start from all-off at held supply
*------------------------------------------------------------------------------
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vref    vref_s  0       0.4
Rref    vref_s  vref    1k
Vsub    vsub_s  0       0.4
Rsub    vsub_s  vsub    1k

* CODE = 0, TRIM = 0, calibration switches open, RANGE low
Rcode   code_lo 0       1k
Rcalup  calup   0       1k
Rcaldn  caldn   0       1k
Rrange  range   0       1k

*------------------------------------------------------------------------------
* Bias, V-to-I, DAC and ring, with a meter on the unit current
*------------------------------------------------------------------------------
* The tripler, driver and prescaler are left out. They draw nothing from the
* bias, and the unit current sees the ring only through IRING.
Xbias   vdd 0 vref unit_bias pbias vlo vhi         llano_bias
Vunit   unit_bias unit 0
Xvtoi   vdd 0 vsub vref vlo vhi calup caldn pbias code_lo code_lo code_lo code_lo code_lo code_lo unit
+       llano_vtoi
Xdac    vdd 0 unit code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo iring llano_dac
Xring   vdd 0 vdd range iring pa pb pc             llano_ring

* wire loads between the blocks, as in the top cell
Cw_VLO  vlo     0       5f
Cw_VHI  vhi     0       5f
Cw_PA   pa      0       2f
Cw_PB   pb      0       2f
Cw_PC   pc      0       2f

*------------------------------------------------------------------------------
* All-off state
*------------------------------------------------------------------------------
* The supply is up and the bias sits in its zero-current state: PBIAS and the
* V-to-I source mirror at VDD, UNIT and the amplifier at zero.
.ic v(vdd)={vdd} v(vref_s)=0.4 v(vref)=0.4 v(vsub_s)=0.4 v(vsub)=0.4
+ v(pbias)={vdd} v(xvtoi.pgate)={vdd} v(iring)={vdd}
+ v(unit)=0 v(xbias.gate)=0 v(xbias.out)=0 v(xbias.sense)=0 v(xbias.kick)=0

.control
set num_threads=1
save i(vunit)

* final unit current
op
let iu_op = i(vunit)
set iu_final = "$&iu_op"

* release from the all-off state
* bias_held_start_us is printed only while the unit current stays within 1 %
* of the operating point to the end of the run.
tran 20p 0.4u 0 20p uic
let iu = i(vunit)
let miss = abs(iu/$iu_final - 1)
meas tran held_settle when miss=0.01 cross=last
let check_from = held_settle + 1n
meas tran miss_after max miss from=$&check_from to=0.4u
meas tran miss_end max miss from=0.35u to=0.4u

let bias_held_start_us = held_settle*1e6
let held_end_miss_pct = 100*miss_end
echo "held_end_miss_pct = $&held_end_miss_pct"
if miss_after < 0.01
  echo "bias_held_start_us = $&bias_held_start_us"
else
  echo "unit current left 1 % of its operating point after held_settle"
end
.endc
.end
