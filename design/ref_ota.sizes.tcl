# written by lucid-gmc size from specs/ref_ota.tcl and the charts in charts; do not edit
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
    ref_ota {
        divider  {device res_high_po w 2.85 l 8 n 1 dummies 2}
    }
}
