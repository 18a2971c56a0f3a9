* lin_net, written by lucid-gmc netlist from design/lin_ota.sizes.tcl
.subckt lin_net INP INN VCM VSS tp tn mp mn xp xn ap an
* side P
XR1AP_1 INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1APG_1 tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BP_1 INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BPG_1 tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR2P_1 mp xn VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXP_1 xp RXP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXP_2 RXP_1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAP_1 INP RTAP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAP_2 RTAP_1 RTAP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAP_3 RTAP_2 RTAP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAP_4 RTAP_3 RTAP_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAP_5 RTAP_4 ap VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBP_1 INP RTBP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBP_2 RTBP_1 RTBP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBP_3 RTBP_2 RTBP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBP_4 RTBP_3 RTBP_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBP_5 RTBP_4 ap VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAP_1 ap RBAP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAP_2 RBAP_1 RBAP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAP_3 RBAP_2 RBAP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAP_4 RBAP_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBP_1 ap RBBP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBP_2 RBBP_1 RBBP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBP_3 RBBP_2 RBBP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBP_4 RBBP_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
* side N
XR1AN_1 INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1ANG_1 tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BN_1 INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BNG_1 tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR2N_1 mn xp VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXN_1 xn RXN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXN_2 RXN_1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAN_1 INN RTAN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAN_2 RTAN_1 RTAN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAN_3 RTAN_2 RTAN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAN_4 RTAN_3 RTAN_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTAN_5 RTAN_4 an VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBN_1 INN RTBN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBN_2 RTBN_1 RTBN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBN_3 RTBN_2 RTBN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBN_4 RTBN_3 RTBN_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTBN_5 RTBN_4 an VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAN_1 an RBAN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAN_2 RBAN_1 RBAN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAN_3 RBAN_2 RBAN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBAN_4 RBAN_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBN_1 an RBBN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBN_2 RBBN_1 RBBN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBN_3 RBBN_2 RBBN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBBN_4 RBBN_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
.ends lin_net
