# Chart sweeps: the kit's devices at the lengths the designs use, each at a width with a model bin.
# Voltages in V, sizes in um; a pfet's voltages are source-referred magnitudes. Each device's
# first size is the one its plot shows.
set charts {
    kit        sky130A
    corners    {tt ss ff sf fs}
    temp       27
    vgs_step   0.001
    vgs_max    1.8
    table_step 0.01
    vds        {0.2 0.3 0.9}
    vsb        {0 0.3}
    devices {
        nfet_01v8_lvt {{l 0.5 w 5} {l 1 w 5} {l 0.35 w 5} {l 4 w 26.8}}
        nfet_01v8     {{l 1 w 5} {l 0.5 w 5} {l 2 w 5} {l 0.15 w 5}}
        pfet_01v8     {{l 1 w 5} {l 0.5 w 5} {l 20 w 0.42} {l 0.15 w 5} {l 2 w 5}}
        pfet_01v8_lvt {{l 0.5 w 5} {l 1 w 5}}
    }
}
