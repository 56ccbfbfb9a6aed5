*------------------------------------------------------------------------------
* llano_modulator.spice  LLANO-TRIPLER top, leaf blocks connected
*------------------------------------------------------------------------------

.subckt llano_modulator VDD VSS VREF VSUB EN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE CALUP CALDN OUT PRE

* unit current, reference levels and V-to-I
Xbias   VDD VSS VREF UNIT PBIAS VLO VHI            llano_bias
Xvtoi   VDD VSS VSUB VREF VLO VHI CALUP CALDN PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+       TRIM0 UNIT                                 llano_vtoi

* multiplying DAC into the ring
Xdac    VDD VSS UNIT CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IRING
+       llano_dac
Xring   VDD VSS EN RANGE IRING PA PB PC            llano_ring

* tripler, output stage and prescaler
Xtrip   VDD VSS PA PB PC PD TRIPI                  llano_tripler
Xdrv    VDD VSS TRIPI OUT                          llano_driver
Xpre    VDD VSS PD PRE                             llano_prescaler

* wire loads between the blocks, until the macro is drawn
Cw_VLO  VLO     VSS  5f     $ 50 um
Cw_VHI  VHI     VSS  5f     $ 50 um
Cw_PA   PA      VSS  2f     $ 20 um, ring below the tripler, PB jogged to equal length
Cw_PB   PB      VSS  2f     $ 20 um
Cw_PC   PC      VSS  2f     $ 20 um
Cw_PD   PD      VSS  1f     $ 10 um, prescaler beside chain A

.ends llano_modulator
