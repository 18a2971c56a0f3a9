* gmc_bias, written by lucid-gmc netlist from design/ref_ota.sizes.tcl
.subckt gmc_bias VDD VSS vbn vbp vbpc vbnc
XMB1 nb1 nb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=26.8 nf=1
XMB2 vbp nb1 rs VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=857.6 nf=32
XRB_1 rs RB_1 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_2 RB_1 RB_2 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_3 RB_2 RB_3 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_4 RB_3 RB_4 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_5 RB_4 RB_5 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_6 RB_5 RB_6 VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XRB_7 RB_6 VSS VSS sky130_fd_pr__res_high_po_1p41 L=5.28
XMB3 nb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1
XMB4 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1
XMB5 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1
XMB6 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8.4 nf=1
XMB7 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8.4 nf=1
XMB8 vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.55 nf=1
XMB9 vbnc vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1
XMB10 vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMS1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1
XMS2 su nb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=8
XMS3 vbp su nb1 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends gmc_bias
