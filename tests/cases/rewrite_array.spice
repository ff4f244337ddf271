* Hand-written test input for the bench rewrite: two 5T cells sharing BL[0] and BLB[0]
.subckt column_2x1 BL[0] BLB[0] RWL[0] RWL[1] WWL[0] WWL[1] VDD VSS
* row 0
X0 xr0c0_q RWL[0] BL[0] VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VSS xr0c0_qb xr0c0_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VDD xr0c0_qb xr0c0_q VDD sky130_fd_pr__pfet_01v8_hvt
+ w=0.42 l=0.15
X3 xr0c0_qb xr0c0_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
X4 xr0c0_qb WWL[0] BLB[0] VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 BLB[0] WWL[0] xr0c0_qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* row 1
X6 BL[0] RWL[1] xr1c0_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M7 xr1c0_q xr1c0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 xr1c0_q xr1c0_qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 VDD xr1c0_q xr1c0_qb VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
X10 xr1c0_qb WWL[1] BLB[0] VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X11 BLB[0] WWL[1] xr1c0_qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* coupling
C0 BL[0] xr0c0_q 4.1e-17
C1 BLB[0] xr0c0_qb 6.3e-17
C2 xr0c0_qb xr1c0_qb 1.3e-16
C3 VDD VSS 6.2e-15
.ends column_2x1
