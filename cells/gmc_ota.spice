* gmc_ota, written by lucid-gmc netlist from design/ref_ota.sizes.tcl
.subckt gmc_ota VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc
XMIN1 f1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=45 nf=9
XMIN2 f2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=45 nf=9
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=151.2 nf=18
XMP1 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=130 nf=13
XMP2 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=130 nf=13
XMC1 f1 cmfb_i VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3
XMC2 f2 cmfb_i VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3
XMPC1 OUTN vbpc f1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16
XMPC2 OUTP vbpc f2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16
XMNC1 OUTN vbnc n1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XMNC2 OUTP vbnc n2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XMN1 n1 vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=67.2 nf=8
XMN2 n2 vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=67.2 nf=8
XRS1_1 OUTP RS1_1 VSS sky130_fd_pr__res_high_po_1p41 L=20
XRS1_2 RS1_1 cms VSS sky130_fd_pr__res_high_po_1p41 L=20
XRS2_1 OUTN RS2_1 VSS sky130_fd_pr__res_high_po_1p41 L=20
XRS2_2 RS2_1 cms VSS sky130_fd_pr__res_high_po_1p41 L=20
XME1 e1 cms etail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=3
XME2 cmfb_o VCM etail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=3
XMET etail vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=25.2 nf=3
XML1 e1 e1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=2
XML2 cmfb_o cmfb_o VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=2
.ends gmc_ota
