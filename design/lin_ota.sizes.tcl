# written by lucid-gmc size from specs/lin_ota.tcl and the charts in charts; do not edit
# Each entry: kit device, finger width w and length l in um, fingers nf or resistor units n.
set sizes {
    gmc_ota {
        in       {device nfet_01v8_lvt w 5 l 0.5 nf 9}
        tail     {device nfet_01v8 w 8.4 l 2 nf 18}
        src_p    {device pfet_01v8 w 10 l 2 nf 13}
        src_c    {device pfet_01v8 w 5 l 0.5 nf 3}
        casc_p   {device pfet_01v8_lvt w 5 l 0.5 nf 16}
        casc_n   {device nfet_01v8 w 5 l 0.5 nf 4}
        sink     {device nfet_01v8 w 8.4 l 2 nf 8}
        cm_in    {device nfet_01v8_lvt w 2 l 0.5 nf 3}
        cm_tail  {device nfet_01v8 w 8.4 l 2 nf 3}
        cm_load  {device pfet_01v8 w 2.5 l 0.5 nf 2}
        cm_sense {device res_high_po w 1.41 l 20 n 2}
    }
    gmc_bias {
        core_n   {device nfet_01v8_lvt w 26.8 l 4 nf 1}
        core_nk  {device nfet_01v8_lvt w 26.8 l 4 nf 32}
        core_p   {device pfet_01v8 w 10 l 2 nf 1}
        res      {device res_high_po w 1.41 l 5.28 n 7}
        out_p    {device pfet_01v8 w 10 l 2 nf 1}
        diode_n  {device nfet_01v8 w 8.4 l 2 nf 1}
        casc_pd  {device pfet_01v8_lvt w 1.55 l 1 nf 1}
        casc_nd  {device nfet_01v8 w 1 l 2 nf 1}
        start_pu {device pfet_01v8 w 0.42 l 20 nf 1}
        start_dn {device nfet_01v8_lvt w 5 l 0.5 nf 8}
        start_in {device nfet_01v8 w 1 l 1 nf 1}
    }
    lin_ota {
        in_main    {device nfet_01v8_lvt w 5 l 0.5 nf 9}
        in_aux     {device nfet_01v8_lvt w 5 l 0.5 nf 9}
        r1         {device res_high_po w 2.85 l 6 n 1 dummies 2}
        r2         {device res_high_po w 2.85 l 6 n 1 dummies 2}
        r_aux      {device res_high_po w 2.85 l 6 n 2 dummies 2}
        k2_top     {device res_high_po w 2.85 l 6 n 5 strings 2 dummies 2}
        k2_bottom  {device res_high_po w 2.85 l 6 n 4 strings 2 dummies 2}
        rc_cap     {device cap_mim_m3_1 w 20 l 22 n 4}
        rc_segment {device res_high_po w 5.73 l 1.07 n 1 dummies 2}
        rc_switch  {device nfet_01v8 w 2 l 0.15 nf 1}
        bal_unit   {device res_high_po w 0.35 l 35.8 n 1 dummies 2}
        bal_switch {device nfet_01v8_lvt w 5 l 0.35 nf 1}
        bal_inv_p  {device pfet_01v8 w 1 l 0.15 nf 1}
        bal_inv_n  {device nfet_01v8 w 0.5 l 0.15 nf 1}
        bal_fixed  {device res_high_po w 0.35 l 35.8 n 2}
    }
}

# the network as the sizing stage saw it: Geff over the pair's gm (alpha), k1 and u of the
# loaded network, k2 as built
set network {alpha 0.4032 k1 0.7305 u 0.7365 k2 0.4444 geff_ms 0.7792 rin_ohm 2018 cmfb_peak_db -10.11}

# the trims: Rc code nearest x = 1 and its Rc, k2 at the first and last balance codes
set trims {rc_bits 6 rc_middle 32 rc_nominal_ohm 4454 bal_bits 4 bal_fixed input bal_k2_first 0.4314 bal_k2_last 0.4756}
