* llano_prescaler division ratio and output swing
*------------------------------------------------------------------------------
* prescaler.sp  prescaler ratio and swing into a flip-flop
*------------------------------------------------------------------------------

.param fin    = 2.5e9
.param per    = {1/fin}
.param npre   = 3
.csparam fin  = {fin}
.csparam npre = {npre}
.csparam rail = {vdd}
.option num_threads=1

*------------------------------------------------------------------------------
* supplies and clock source
*------------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSRC src 0 PULSE(0 {vdd} 0 40p 40p {per/2-40p} {per})

*------------------------------------------------------------------------------
* input buffer
*------------------------------------------------------------------------------
XNB  PD  src 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB  PD  src VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWPD PD  0   4f

*------------------------------------------------------------------------------
* prescaler and its flip-flop load
*------------------------------------------------------------------------------
XDUT VDD 0 PD PRE llano_prescaler
XFF  PRE 0 0 0 VDD VDD q sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* ratio over whole periods
*------------------------------------------------------------------------------
* The first PRE edge is skipped because the divider starts from an arbitrary
* state. The supply reaches the control block as rail, because the vector vdd
* is the node voltage there.
.control
set num_threads=1
let tstop = (npre + 2) * 16 / fin
tran 1p $&tstop
let half  = rail / 2
let npd   = 16 * npre
meas tran tpre0 when v(pre)=$&half rise=2
meas tran tpre1 when v(pre)=$&half rise=$&npre+2
meas tran tpd0  when v(pd)=$&half  rise=17
meas tran tpd1  when v(pd)=$&half  rise=$&npd+17
meas tran vmax  max v(pre) from=$&tpre0 to=$&tpre1
meas tran vmin  min v(pre) from=$&tpre0 to=$&tpre1
let prescale_ratio = (npd / (tpd1 - tpd0)) / (npre / (tpre1 - tpre0))
let pre_swing_v    = vmax - vmin
echo "prescale_ratio = $&prescale_ratio"
echo "pre_swing_v = $&pre_swing_v"
.endc

.end
