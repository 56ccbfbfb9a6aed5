*------------------------------------------------------------------------------
* llano_driver.spice  cascode output driver with poly load
*------------------------------------------------------------------------------

.subckt llano_driver VDD VSS TRIPI OUT

*------------------------------------------------------------------------------
* common-gate cascode
*------------------------------------------------------------------------------
XCAS OUT VDD TRIPI VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ low impedance at TRIPI

*------------------------------------------------------------------------------
* load RD, two 300 ohm segments
*------------------------------------------------------------------------------
XRD1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.0 $ wide for the output current
XRD2 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.0 $ wide for the output current

.ends llano_driver
