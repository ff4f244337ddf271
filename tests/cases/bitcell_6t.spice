* Hand-written as the expected output of the netlist writer for sizing/bitcell_6t.toml
.subckt bitcell_6t BL BLB WL VDD VSS
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12
XM2 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
XM4 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
XM6 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12
.ends bitcell_6t
