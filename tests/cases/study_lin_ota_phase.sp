* Phase study of lin_ota at tt: the network of lin_ota with an ideal capacitor (through 1 Ohm) in
* place of the Rc network at the tap of R1, and the balance set by an ideal resistor from each aux
* gate to VCM (negative values raise k2, by 2.3 % at -66.7 kOhm). One two-tone transient per pair of settings.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.include $ROOT/build/cells/gmc_ota.spice
.include $ROOT/build/cells/gmc_bias.spice
.param vdd=1.8 rd=1e9 cs=1f rcv=1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vt1 sig t1 dc 0 sin(0 0.05 10Meg)
Vt2 t1 0 dc 0 sin(0 0.05 11Meg) ac 1
Ep INP VCM sig 0 0.5
En INN VCM sig 0 -0.5
* direct path: R1 split at a tap, shunt Rc + C at the tap
XR1a INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1b tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1e INP tp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1f tp mp VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1c INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1d tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1g INN tn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR1h tn mn VSS sky130_fd_pr__res_high_po_2p85 L=6
Rcp tp cp {rcv}
Ccp cp VSS {cs}
Rcn tn cn {rcv}
Ccn cn VSS {cs}
XR2p mp xn VSS sky130_fd_pr__res_high_po_2p85 L=6
XR2n mn xp VSS sky130_fd_pr__res_high_po_2p85 L=6
XRxp1 xp xp1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRxp2 xp1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
XRxn1 xn xn1 VSS sky130_fd_pr__res_high_po_2p85 L=6
XRxn2 xn1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
* aux divider 5 over 3 units, balance by rd at the aux gate
XTp1 INP t1p VSS sky130_fd_pr__res_high_po_2p85 L=6
XTp2 t1p t2p VSS sky130_fd_pr__res_high_po_2p85 L=6
XTp3 t2p t3p VSS sky130_fd_pr__res_high_po_2p85 L=6
XTp4 t3p t4p VSS sky130_fd_pr__res_high_po_2p85 L=6
XTp5 t4p ap VSS sky130_fd_pr__res_high_po_2p85 L=6
XBp1 ap b1p VSS sky130_fd_pr__res_high_po_2p85 L=6
XBp2 b1p b2p VSS sky130_fd_pr__res_high_po_2p85 L=6
XBp3 b2p VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
Rgp ap VCM {rd}
XTn1 INN t1n VSS sky130_fd_pr__res_high_po_2p85 L=6
XTn2 t1n t2n VSS sky130_fd_pr__res_high_po_2p85 L=6
XTn3 t2n t3n VSS sky130_fd_pr__res_high_po_2p85 L=6
XTn4 t3n t4n VSS sky130_fd_pr__res_high_po_2p85 L=6
XTn5 t4n an VSS sky130_fd_pr__res_high_po_2p85 L=6
XBn1 an b1n VSS sky130_fd_pr__res_high_po_2p85 L=6
XBn2 b1n b2n VSS sky130_fd_pr__res_high_po_2p85 L=6
XBn3 b2n VCM VSS sky130_fd_pr__res_high_po_2p85 L=6
Rgn an VCM {rd}
Xm VDD VSS mp mn OUTP OUTN VCM cmo cmo vbn vbp vbpc vbnc gmc_ota
Xa VDD VSS ap an xp xn VCM cao cao vbn vbp vbpc vbnc gmc_ota
Xb VDD VSS vbn vbp vbpc vbnc gmc_bias
Rload OUTP OUTN 2k
Cp OUTP 0 1p
Cn OUTN 0 1p
.control
foreach rdv -66.7k -50k -40k -33.3k
  foreach csv 1f 1p 2p 3p 4p
    alterparam rd = $rdv
    alterparam cs = $csv
    reset
    tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
    set study_tran = $curplot
    source $ROOT/benches/twotone.ctl
    echo "study rd $rdv cs $csv im3 $twotone_im3_dbc"
    destroy $study_tran
  end
end
.endc
.end
