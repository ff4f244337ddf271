* Hand-written test input for taking out the write drivers: one 5T cell and
* a three-device driver on its column, with capacitors on ports and on the
* driver's inner nets
.subckt driver_column BL[0] BLB[0] RWL[0] WWL[0] WE DIN[0] VDD VSS
X0 xr0c0_q RWL[0] BL[0] VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
X1 VSS xr0c0_qb xr0c0_q VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
X2 VDD xr0c0_qb xr0c0_q VDD sky130_fd_pr__pfet_01v8_hvt
+ w=0.42 l=0.15
X3 xr0c0_qb xr0c0_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.22
X4 xr0c0_qb WWL[0] BLB[0] VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
* driver: DINB from DIN, then BL pulled down through WE and DINB
X5 xrwc0_dinb DIN[0] VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 BL[0] WE xrwc0_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 xrwc0_n xrwc0_dinb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 BL[0] BLB[0] 3.0e-16
Cw1 BL[0] xrwc0_n 2.0e-17
Cw2 xrwc0_dinb VSS 1.5e-16
Cw3 WE VSS 4.0e-17
.ends driver_column
