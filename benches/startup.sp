* LLANO-TRIPLER start-up from a supply ramp and from the all-off bias
*------------------------------------------------------------------------------
* startup.sp  bias and ring start-up at the lowest code
*------------------------------------------------------------------------------
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
* held = 0 ramps VDD, VREF and VSUB from zero in 1 us; held = 1 holds them from
* the start and releases the circuit from its all-off state.
.param held = 0
.csparam rail = {vdd}
Vdd     vdd     0       PWL(0 {held*vdd}  1u {vdd})
Vref    vref_s  0       PWL(0 {held*0.4}  1u 0.4)
Rref    vref_s  vref    1k
Vsub    vsub_s  0       PWL(0 {held*0.4}  1u 0.4)
Rsub    vsub_s  vsub    1k
Rcode   code_lo 0       1k

*------------------------------------------------------------------------------
* Modulator blocks, with a meter on the unit current
*------------------------------------------------------------------------------
Xbias   vdd 0 vref unit_bias pbias                 llano_bias
Vunit   unit_bias unit 0
Xvtoi   vdd 0 vsub vref pbias code_lo code_lo code_lo code_lo code_lo unit llano_vtoi
Xdac    vdd 0 unit code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo iring llano_dac
Xring   vdd 0 iring pa pb pc                       llano_ring
Xtrip   vdd 0 pa pb pc pd tripi                    llano_tripler
Xdrv    vdd 0 tripi out                            llano_driver
Xpre    vdd 0 pd pre                               llano_prescaler

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
Cpad    out     0       150f
Cac     out     load    10p
Rload   load    0       50
XFF     pre 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* Initial state
*------------------------------------------------------------------------------
* Every run starts with uic. With held = 0 all nodes start at zero; with
* held = 1 the supply is up and the bias sits in its zero-current state.
.ic v(vdd)={held*vdd} v(vref_s)={held*0.4} v(vref)={held*0.4} v(vsub_s)={held*0.4}
+ v(vsub)={held*0.4} v(pbias)={held*vdd} v(xvtoi.pgate)={held*vdd} v(iring)={held*vdd}
+ v(unit)=0 v(xbias.gate)=0 v(xbias.out)=0 v(xbias.sense)=0 v(xbias.kick)=0

.control
set num_threads=1

* supply ramp
tran 20p 2.5u 0 20p uic
let iu = i(vunit)
meas tran iu_final avg iu from=2.4u to=2.5u
let miss = abs(iu/iu_final - 1)
meas tran bias_settle when miss=0.01 cross=last
let pre_low  = 0.1*rail
let pre_high = 0.9*rail
meas tran pre_fall when v(pre)=$&pre_low fall=1
meas tran ring_start when v(pre)=$&pre_high rise=1 td=$&pre_fall
let bias_start_us = bias_settle*1e6
let ring_start_us = ring_start*1e6
echo "bias_start_us = $&bias_start_us"
echo "ring_start_us = $&ring_start_us"

* all-off bias at held supply
alterparam held = 1
reset
tran 20p 0.8u 0 20p uic
let iu = i(vunit)
meas tran iu_held avg iu from=0.7u to=0.8u
let miss = abs(iu/iu_held - 1)
meas tran held_settle when miss=0.01 cross=last
let bias_held_start_us = held_settle*1e6
echo "bias_held_start_us = $&bias_held_start_us"
.endc
.end
