* lin_ota, written by lucid-gmc netlist from design/lin_ota.sizes.tcl
.subckt lin_ota VDD VSS INP INN OUTP OUTN VCM cmfb_mo cmfb_mi cmfb_ao cmfb_ai rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3
* side P
XR1AP_1 INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1APG_1 tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BP_1 INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BPG_1 tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XCRP_1 tp cp sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRP_2 tp cp sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRP_3 tp cp sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRP_4 tp cp sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XRCP cp VSS rc0 rc1 rc2 rc3 rc4 rc5 rc_ladder
XR2P_1 mp xn VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXP_1 xp RXP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXP_2 RXP_1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTP_1 INP RTP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTP_2 RTP_1 RTP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTP_3 RTP_2 RTP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTP_4 RTP_3 RTP_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTP_5 RTP_4 ap VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBP_1 ap RBP_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBP_2 RBP_1 RBP_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBP_3 RBP_2 RBP_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBP_4 RBP_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRFP_1 ap RFP_1 VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XRFP_2 RFP_1 RFP_2 VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XRFP_3 RFP_2 VCM VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XBLP ap INP VCM VDD VSS bal0 bal1 bal2 bal3 bal_ladder
* side N
XR1AN_1 INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1ANG_1 tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BN_1 INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1BNG_1 tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
XCRN_1 tn cn sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRN_2 tn cn sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRN_3 tn cn sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCRN_4 tn cn sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XRCN cn VSS rc0 rc1 rc2 rc3 rc4 rc5 rc_ladder
XR2N_1 mn xp VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXN_1 xn RXN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRXN_2 RXN_1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTN_1 INN RTN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTN_2 RTN_1 RTN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTN_3 RTN_2 RTN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTN_4 RTN_3 RTN_4 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRTN_5 RTN_4 an VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBN_1 an RBN_1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBN_2 RBN_1 RBN_2 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBN_3 RBN_2 RBN_3 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRBN_4 RBN_3 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRFN_1 an RFN_1 VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XRFN_2 RFN_1 RFN_2 VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XRFN_3 RFN_2 VCM VSS sky130_fd_pr__res_high_po_0p35 L=74.12
XBLN an INN VCM VDD VSS bal0 bal1 bal2 bal3 bal_ladder
* OTAs and bias
XM VDD VSS mp mn OUTP OUTN VCM cmfb_mo cmfb_mi vbn vbp vbpc vbnc gmc_ota
XA VDD VSS ap an xp xn VCM cmfb_ao cmfb_ai vbn vbp vbpc vbnc gmc_ota
XB VDD VSS vbn vbp vbpc vbnc gmc_bias
.ends lin_ota
