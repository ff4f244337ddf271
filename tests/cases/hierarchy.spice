* Hand-written test input for the flattener: a row of two latches, each two
* inverters of a two-device pull-down stack, with a kit device at the top
.subckt inverter A Y VDD VSS
XMN1 Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
.ends inverter

.subckt latch BL WL VDD VSS
* the loop, its second inverter written in lower case
Xinv1 Q QB VDD VSS inverter
Xinv2 qb q vdd vss inverter
XM1 BL WL Q 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
.ends latch

.subckt row BL[0] BL[1] WL VDD VSS
Xc0 BL[0] WL VDD VSS latch
Xc1 BL[1] WL VDD VSS latch
XMpre BL[0] WL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends row
