* ref_ota, written by lucid-gmc netlist from design/ref_ota.sizes.tcl
.subckt ref_ota VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i
XRA1_1 INP ap VSS sky130_fd_pr__res_high_po_2p85 L=8
XRA2_1 ap gp VSS sky130_fd_pr__res_high_po_2p85 L=8
XRA3_1 gp VCM VSS sky130_fd_pr__res_high_po_2p85 L=8
XRA4_1 INN an VSS sky130_fd_pr__res_high_po_2p85 L=8
XRA5_1 an gn VSS sky130_fd_pr__res_high_po_2p85 L=8
XRA6_1 gn VCM VSS sky130_fd_pr__res_high_po_2p85 L=8
X1 VDD VSS gp gn OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc gmc_ota
X2 VDD VSS vbn vbp vbpc vbnc gmc_bias
.ends ref_ota
