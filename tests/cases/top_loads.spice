* top cell with two wire loads between its blocks
.subckt top VDD VSS VLO PD
Xa      VDD VSS VLO PD      block
Cw_VLO  VLO     VSS  5f     $ 50 um
Cw_PD   PD      VSS  2.5f   $ 25 um
.ends top
