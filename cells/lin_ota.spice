* lin_ota, written by lucid-gmc netlist from design/lin_ota.sizes.tcl
.subckt lin_ota VDD VSS INP INN OUTP OUTN VCM cmfb_mo cmfb_mi cmfb_ao cmfb_ai rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3
XN INP INN VCM VSS tp tn mp mn xp xn ap an lin_net
XRCP tp VSS rc0 rc1 rc2 rc3 rc4 rc5 rc_ladder
XBLP ap INP VCM VDD VSS bal0 bal1 bal2 bal3 bal_ladder
XRCN tn VSS rc0 rc1 rc2 rc3 rc4 rc5 rc_ladder
XBLN an INN VCM VDD VSS bal0 bal1 bal2 bal3 bal_ladder
* OTAs and bias
XM VDD VSS mp mn OUTP OUTN VCM cmfb_mo cmfb_mi vbn vbp vbpc vbnc gmc_ota
XA VDD VSS ap an xp xn VCM cmfb_ao cmfb_ai vbn vbp vbpc vbnc gmc_ota
XB VDD VSS vbn vbp vbpc vbnc gmc_bias
.ends lin_ota
