* Hand-written test netlist, never a signed-off block: array_2x2_5t's ports and
* cell net names, each cell two ideal inverters (inv_q and inv_qb, defined in
* the test models beside it).
.subckt array_2x2_5t BL[0] BL[1] BLB[0] BLB[1] RWL[0] RWL[1] WWL[0] WWL[1] VDD VSS
X0 xr0c0_q xr0c0_qb VSS VSS inv_q
X1 xr0c0_qb xr0c0_q VSS VSS inv_qb
X2 xr0c1_q xr0c1_qb VSS VSS inv_q
X3 xr0c1_qb xr0c1_q VSS VSS inv_qb
X4 xr1c0_q xr1c0_qb VSS VSS inv_q
X5 xr1c0_qb xr1c0_q VSS VSS inv_qb
X6 xr1c1_q xr1c1_qb VSS VSS inv_q
X7 xr1c1_qb xr1c1_q VSS VSS inv_qb
.ends array_2x2_5t
