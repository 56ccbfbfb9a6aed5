*------------------------------------------------------------------------------
* llano_modulator.spice  LLANO-TRIPLER top, leaf blocks connected
*------------------------------------------------------------------------------

.subckt llano_modulator VDD VSS VREF VSUB CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT PRE

* unit current and V-to-I
Xbias   VDD VSS VREF UNIT PBIAS                    llano_bias
Xvtoi   VDD VSS VSUB VREF PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 UNIT
+       llano_vtoi

* multiplying DAC into the ring
Xdac    VDD VSS UNIT CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IRING
+       llano_dac
Xring   VDD VSS IRING PA PB PC                     llano_ring

* tripler, output stage and prescaler
Xtrip   VDD VSS PA PB PC PD TRIPI                  llano_tripler
Xdrv    VDD VSS TRIPI OUT                          llano_driver
Xpre    VDD VSS PD PRE                             llano_prescaler

.ends llano_modulator
