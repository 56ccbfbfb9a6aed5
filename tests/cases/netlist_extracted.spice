* drawn blocks as extracted, for the bench tests
.subckt llano_tripler VDD VSS PA PB PC PD TRIPI
X0 a1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a1 VSS 1.2f
.ends llano_tripler
.subckt llano_driver VDD VSS TRIPI OUT
X0 OUT VDD TRIPI VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15
C0 OUT TRIPI 9.8f
.ends llano_driver
