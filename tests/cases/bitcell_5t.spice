* Hand-written as the expected output of the netlist writer for sizing/bitcell_5t.toml
.subckt bitcell_5t BL BLB RWL WWL VDD VSS
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.25 ad=0.077 as=0.077 pd=1.38 ps=1.38
XM2 BL RWL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.20 ad=0.077 as=0.077 pd=1.38 ps=1.38
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
XM4 BLB WWL QB VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.20 ad=0.154 as=0.154 pd=2.48 ps=2.48
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.22 ad=0.57 as=0.28 pd=4.57 ps=4.28
.ends bitcell_5t
