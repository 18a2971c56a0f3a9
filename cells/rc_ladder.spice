* rc_ladder, written by lucid-gmc netlist from design/lin_ota.sizes.tcl
.subckt rc_ladder t VSS rc0 rc1 rc2 rc3 rc4 rc5
XCR_1 t top sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCR_2 t top sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCR_3 t top sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XCR_4 t top sky130_fd_pr__cap_mim_m3_1 W=20 L=22
XRS5_1 top RS5_1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_2 RS5_1 RS5_2 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_3 RS5_2 RS5_3 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_4 RS5_3 RS5_4 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_5 RS5_4 RS5_5 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_6 RS5_5 RS5_6 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_7 RS5_6 RS5_7 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_8 RS5_7 RS5_8 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_9 RS5_8 RS5_9 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_10 RS5_9 RS5_10 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_11 RS5_10 RS5_11 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_12 RS5_11 RS5_12 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_13 RS5_12 RS5_13 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_14 RS5_13 RS5_14 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_15 RS5_14 RS5_15 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_16 RS5_15 RS5_16 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_17 RS5_16 RS5_17 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_18 RS5_17 RS5_18 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_19 RS5_18 RS5_19 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_20 RS5_19 RS5_20 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_21 RS5_20 RS5_21 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_22 RS5_21 RS5_22 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_23 RS5_22 RS5_23 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_24 RS5_23 RS5_24 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_25 RS5_24 RS5_25 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_26 RS5_25 RS5_26 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_27 RS5_26 RS5_27 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_28 RS5_27 RS5_28 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_29 RS5_28 RS5_29 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_30 RS5_29 RS5_30 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_31 RS5_30 RS5_31 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS5_32 RS5_31 b5 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM5 top rc5 b5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XRS4_1 b5 RS4_1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_2 RS4_1 RS4_2 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_3 RS4_2 RS4_3 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_4 RS4_3 RS4_4 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_5 RS4_4 RS4_5 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_6 RS4_5 RS4_6 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_7 RS4_6 RS4_7 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_8 RS4_7 RS4_8 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_9 RS4_8 RS4_9 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_10 RS4_9 RS4_10 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_11 RS4_10 RS4_11 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_12 RS4_11 RS4_12 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_13 RS4_12 RS4_13 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_14 RS4_13 RS4_14 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_15 RS4_14 RS4_15 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS4_16 RS4_15 b4 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM4 b5 rc4 b4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XRS3_1 b4 RS3_1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_2 RS3_1 RS3_2 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_3 RS3_2 RS3_3 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_4 RS3_3 RS3_4 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_5 RS3_4 RS3_5 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_6 RS3_5 RS3_6 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_7 RS3_6 RS3_7 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS3_8 RS3_7 b3 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM3 b4 rc3 b3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
XRS2_1 b3 RS2_1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS2_2 RS2_1 RS2_2 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS2_3 RS2_2 RS2_3 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS2_4 RS2_3 b2 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM2 b3 rc2 b2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8
XRS1_1 b2 RS1_1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XRS1_2 RS1_1 b1 VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM1 b2 rc1 b1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16
XRS0_1 b1 VSS VSS sky130_fd_pr__res_high_po_5p73 L=1.07
XM0 b1 rc0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=32
.ends rc_ladder
