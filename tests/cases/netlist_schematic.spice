* the driver as its schematic, for the bench tests
.subckt llano_tripler VDD VSS PA PB PC PD TRIPI
X0 a1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a1 VSS 1.2f
.ends llano_tripler
.subckt llano_driver VDD VSS TRIPI OUT
XCAS OUT VDD TRIPI VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
XRD1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.0
.ends llano_driver
