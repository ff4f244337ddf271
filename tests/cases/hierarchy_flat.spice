* Hand-written expected result of flattening row in hierarchy.spice
.subckt row BL[0] BL[1] WL VDD VSS
xc0_xinv1_xmn1 xc0_qb xc0_q xc0_xinv1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc0_xinv1_xmn2 xc0_xinv1_n xc0_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc0_xinv1_xmp xc0_qb xc0_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xc0_xinv2_xmn1 xc0_q xc0_qb xc0_xinv2_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc0_xinv2_xmn2 xc0_xinv2_n xc0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc0_xinv2_xmp xc0_q xc0_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xc0_xm1 BL[0] WL xc0_q 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
xc1_xinv1_xmn1 xc1_qb xc1_q xc1_xinv1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc1_xinv1_xmn2 xc1_xinv1_n xc1_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc1_xinv1_xmp xc1_qb xc1_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xc1_xinv2_xmn1 xc1_q xc1_qb xc1_xinv2_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc1_xinv2_xmn2 xc1_xinv2_n xc1_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc1_xinv2_xmp xc1_q xc1_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xc1_xm1 BL[1] WL xc1_q 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMpre BL[0] WL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends row
