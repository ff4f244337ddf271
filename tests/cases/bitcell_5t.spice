* Hand-written as the expected output of the netlist writer for sizing/bitcell_5t.toml
.subckt bitcell_5t BL BLB RWL WWL VDD VSS
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96
XM2 BL RWL Q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
XM4 BLB WWL QB VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.2352 as=0.2352 pd=3.64 ps=3.64
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
.ends bitcell_5t
