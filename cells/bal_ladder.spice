* bal_ladder, written by lucid-gmc netlist from design/lin_ota.sizes.tcl
.subckt bal_ladder a IN VCM VDD VSS bal0 bal1 bal2 bal3
XRF_1 IN RF_1 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRF_2 RF_1 a VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_1 a RB0_1 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_2 RB0_1 RB0_2 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_3 RB0_2 RB0_3 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_4 RB0_3 RB0_4 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_5 RB0_4 RB0_5 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_6 RB0_5 RB0_6 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_7 RB0_6 RB0_7 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB0_8 RB0_7 s0 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XMI0 s0 bal0 IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1
XMV0 s0 nbal0 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1
XMP0 nbal0 bal0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN0 nbal0 bal0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XRB1_1 a RB1_1 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB1_2 RB1_1 RB1_2 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB1_3 RB1_2 RB1_3 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB1_4 RB1_3 s1 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XMI1 s1 bal1 IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2
XMV1 s1 nbal1 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2
XMP1 nbal1 bal1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN1 nbal1 bal1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XRB2_1 a RB2_1 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XRB2_2 RB2_1 s2 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XMI2 s2 bal2 IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4
XMV2 s2 nbal2 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4
XMP2 nbal2 bal2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN2 nbal2 bal2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XRB3_1 a s3 VSS sky130_fd_pr__res_high_po_0p35 L=35.8
XMI3 s3 bal3 IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8
XMV3 s3 nbal3 VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8
XMP3 nbal3 bal3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN3 nbal3 bal3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
.ends bal_ladder
