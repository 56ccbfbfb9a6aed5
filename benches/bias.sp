* bias loop gain and headroom
*------------------------------------------------------------------------------
* bias.sp  bias loop stability, unit current and headroom
*------------------------------------------------------------------------------
.option num_threads=1
.csparam rail = {vdd}

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vref    vref_s  0       0.4
Rref    vref_s  vref    1k
Vsub    vsub_s  0       0.4
Rsub    vsub_s  vsub    1k

* CODE = 256, calibration switches open, RANGE low
Rcode8  vdd     code8   1k
Vcode   code_s  0       0
Rcode   code_s  code_dac 1k
Rtrim   code_lo 0       1k
Rcalup  calup   0       1k
Rcaldn  caldn   0       1k
Vrange  range_s 0       0
Rrange  range_s range   1k

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
Xbias   vdd 0 vref unit_bias pbias vlo vhi         llano_bias
Vunit   unit_bias unit 0
* TRIM = 0, the shortest RDEG and the largest swing in the folded mirrors
Xvtoi   vdd 0 vsub vref vlo vhi calup caldn pbias code_lo code_lo code_lo code_lo code_lo code_lo unit
+       llano_vtoi
Xdac    vdd 0 unit code8 code_dac code_dac code_dac code_dac code_dac code_dac code_dac code_dac iring llano_dac
Xring   vdd 0 vdd range iring pa pb pc             llano_ring

*------------------------------------------------------------------------------
* Loop-gain probe across the opened link from amplifier output to MB gate
*------------------------------------------------------------------------------
Vtian   xbias.out xbias.gate dc 0 ac 1
Itian   0 xbias.gate dc 0 ac 0

.control
alter r.xbias.rlink resistance = 1e12

* operating point at zero subcarrier
op
let unit_ua = i(vunit)*1e6
let mb_mv   = 1000*(@m.xbias.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let tail_mv = 1000*(abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let copy_mv = 1000*(abs(@m.xbias.xcopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "unit_ua = $&unit_ua"
echo "mb_headroom_mv = $&mb_mv"
echo "opamp_tail_headroom_mv = $&tail_mv"
echo "unit_mirror_headroom_mv = $&copy_mv"

* reference string against VREF at the pin
let vlo_v  = v(vlo)
let vhi_v  = v(vhi)
let string_error_pct = 100*((v(vhi) - v(vlo))/v(vref) - 1)
let scopy_mv = 1000*(abs(@m.xbias.xscopy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xscopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let scasc_mv = 1000*(abs(@m.xbias.xscasc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xscasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let rsink_mv = 1000*(@m.xbias.xrsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xrsink.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "string_error_pct = $&string_error_pct"
echo "string_copy_headroom_mv = $&scopy_mv"
echo "string_cascode_headroom_mv = $&scasc_mv"
echo "string_replica_headroom_mv = $&rsink_mv"

* Tian: voltage injection, then current injection
ac dec 40 10 10g
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 10 10g
let tv = -ac1.v(xbias.out)/ac1.v(xbias.gate)
let ti = -ac2.i(vtian)/(1 + ac2.i(vtian))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg when loop_db=0 fall=1
* margin from the phase wrapped into -180..180 deg, so a loop whose phase
* rises towards +180 deg reads as short of margin too
let wrapped = loop_phase_deg - 360*floor((loop_phase_deg + 180)/360)
let pm_deg  = 180 - abs(wrapped)
let ugf_mhz = loop_ugf_hz/1e6
let dc_db   = loop_db[0]
echo "phase_margin_deg = $&pm_deg"
echo "loop_ugf_mhz = $&ugf_mhz"
echo "loop_dc_gain_db = $&dc_db"

* tails at the top of the subcarrier
alter vsub dc = 0.6
op
let ts_mv = 1000*(abs(@m.xvtoi.xtails.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xtails.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let tr_mv = 1000*(abs(@m.xvtoi.xtailr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xtailr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vtoi_tail_mv = min(ts_mv, tr_mv)
echo "vtoi_tail_headroom_mv = $&vtoi_tail_mv"

* pair at the bottom of the subcarrier
alter vsub dc = 0.2
op
let ps_mv = 1000*(abs(@m.xvtoi.xpairs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xpairs.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pr_mv = 1000*(abs(@m.xvtoi.xpairr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xpairr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vtoi_pair_mv = min(ps_mv, pr_mv)
echo "vtoi_pair_headroom_mv = $&vtoi_pair_mv"

* folded mirrors and sink cascode, worse of the two ends of the subcarrier
set fold_mv = 1e9
foreach level 0.6 0.2
  alter vsub dc = $level
  op
  let sk_mv = 1000*(@m.xvtoi.xsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let tn_mv = 1000*(@m.xvtoi.xturn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xturn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let so_mv = 1000*(abs(@m.xvtoi.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
  let st_mv = 1000*(@m.xvtoi.xstack.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xstack.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let fold = min(min(min(sk_mv, tn_mv), min(so_mv, st_mv)), $fold_mv)
  set fold_mv = "$&fold"
end
echo "vtoi_fold_headroom_mv = $fold_mv"

* DAC units at N = 767 with RANGE high and the top of the subcarrier
alter vcode dc = $&rail
alter vrange dc = $&rail
alter vsub dc = 0.6
op
let fixed_mv = 1000*(@m.xdac.xfixed.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xfixed.msky130_fd_pr__nfet_01v8[vdsat])
let bit8_mv  = 1000*(@m.xdac.xbit8.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xbit8.msky130_fd_pr__nfet_01v8[vdsat])
let bit0_mv  = 1000*(@m.xdac.xbit0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xbit0.msky130_fd_pr__nfet_01v8[vdsat])
let dac_mv   = min(min(fixed_mv, bit8_mv), bit0_mv)
let iring_v  = v(iring)
echo "dac_unit_headroom_mv = $&dac_mv"
echo "iring_full_v = $&iring_v"
.endc
.end
