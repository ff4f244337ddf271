* Hand-written test netlist, never a signed-off block: array_2x2_5t's ports
* and cell names on four bitcell_5t, two precharge_5t and two blb_driver,
* which the test takes from build/spice. There are no dummy rows or columns.
.subckt pattern_2x2 BL[0] BL[1] BLB[0] BLB[1] RWL[0] RWL[1] WWL[0] WWL[1] PCHG_B WE DIN[0] DIN[1] VDD VSS
Xr0c0 BL[0] BLB[0] RWL[0] WWL[0] VDD VSS bitcell_5t
Xr0c1 BL[1] BLB[1] RWL[0] WWL[0] VDD VSS bitcell_5t
Xr1c0 BL[0] BLB[0] RWL[1] WWL[1] VDD VSS bitcell_5t
Xr1c1 BL[1] BLB[1] RWL[1] WWL[1] VDD VSS bitcell_5t
Xrpc0 BL[0] PCHG_B VDD precharge_5t
Xrpc1 BL[1] PCHG_B VDD precharge_5t
Xrwc0 BL[0] BLB[0] WE DIN[0] VDD VSS blb_driver
Xrwc1 BL[1] BLB[1] WE DIN[1] VDD VSS blb_driver
.ends pattern_2x2
