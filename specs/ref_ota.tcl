# ref_ota targets: the plan's budgets, the testbench's conditions and the choices per device role.
# Voltages in V, lengths and finger widths in um. Each role's vds and vsb pick where its chart is
# read (the charts span VDS 0.3 to 0.9 V and VSB 0 to 0.3 V). The gm/ID of each charted role is
# the one the hand design ran at; the tool recomputes every width from it. The fold entry gives
# the largest input (Vpp, differential) and, per block on this core, the largest share of it across
# an input pair's gates: ref_ota's divider, and lin_ota's aux gate at the top of its balance range,
# which lin_ota's own sizing holds. The tail and sink ratios are the fold trade's candidates, and
# the PMOS sources follow them.
set spec {
    design       ref_ota
    kit          sky130A
    limits       signoff/ref_ota.limits.toml
    charts       charts
    vcm          0.9
    load         {r 2000 c 1e-12}
    two_tone     {amp 0.05 divider 3}
    swing        0.1
    headroom_min 0.05
    fold         {max_input 0.4 most 0.8 weights {ref_ota 0.3333 lin_ota 0.49}
                  tail {17 18 19 20 21 22 23} sink {6 7 8 9 10 11 12}}
    budgets      {gmc_ota_ma 0.52 bias_ma 0.10 total_ma 0.62 low_r_rise 1.25}
    bias         {ib_ua 14 k {4 8 16 32} spread 0.022}
    trade        {gm_id {10 12 14 16 18 20 22}}

    gmc_ota {
        in       {device nfet_01v8_lvt l 0.5 w 5 gm_id 16 vds 0.9 vsb 0.27}
        tail     {device nfet_01v8 l 2 w 8.4 vds 0.27 vsb 0}
        src_p    {device pfet_01v8 l 2 w 10 vds 0.355 vsb 0}
        src_c    {device pfet_01v8 l 0.5 w 5 ratio 3 vds 0.355 vsb 0}
        casc_p   {device pfet_01v8_lvt l 0.5 w 5 gm_id 10.6 vds 0.55 vsb 0.355}
        casc_n   {device nfet_01v8 l 0.5 w 5 gm_id 12.5 vds 0.6 vsb 0.27}
        sink     {device nfet_01v8 l 2 w 8.4 vds 0.27 vsb 0}
        cm_in    {device nfet_01v8_lvt l 0.5 w 2 gm_id 15 vds 0.38 vsb 0.24}
        cm_tail  {device nfet_01v8 l 2 w 8.4 ratio 3 vds 0.24 vsb 0}
        cm_load  {device pfet_01v8 l 0.5 w 2.5 gm_id 7.8 vds 0.9 vsb 0}
        cm_sense {device res_high_po w 1.41 l 20 n 2}
    }
    gmc_bias {
        core_n   {device nfet_01v8_lvt l 4 w 26.8 gm_id 13.5 vds 0.67 vsb 0}
        core_nk  {device nfet_01v8_lvt l 4 w 26.8 vds 0.44}
        core_p   {device pfet_01v8 l 2 w 10 gm_id 6.8 vds 0.9 vsb 0}
        res      {device res_high_po w 1.41 l 5.28}
        out_p    {device pfet_01v8 l 2 w 10 ratio 1 vds 0.9 vsb 0}
        diode_n  {device nfet_01v8 l 2 w 8.4 gm_id 12 vds 0.8 vsb 0}
        casc_pd  {device pfet_01v8_lvt l 1 nf 1 vds 0.9 source_vds 0.38}
        casc_nd  {device nfet_01v8 l 2 nf 1 vds 0.9 sink_vds 0.27}
        start_pu {device pfet_01v8 w 0.42 l 20 nf 1}
        start_dn {device nfet_01v8_lvt w 5 l 0.5 nf 8}
        start_in {device nfet_01v8 w 1 l 1 nf 1}
    }
    ref_ota {
        divider  {device res_high_po w 2.85 l 8 n 1 dummies 2}
    }
}
