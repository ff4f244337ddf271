* Hand-written as the expected output of the netlist writer for sizing/bitcell_5t.toml
.subckt bitcell_5t BL BLB RWL WWL VDD VSS
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=1.56 ps=1.56
XM2 BL RWL Q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=1.56 ps=1.56
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=1.12
XM4 BLB WWL QB VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.1792 as=0.1792 pd=2.84 ps=2.84
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.22 ad=0.342 as=0.168 pd=2.97 ps=2.68
.ends bitcell_5t
