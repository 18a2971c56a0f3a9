# Chart plan of the test fixture: one size of one device at one corner and bias, 50 mV rows
set charts {
    kit        sky130A
    corners    {tt}
    temp       27
    vgs_step   0.001
    vgs_max    1.8
    table_step 0.05
    vds        {0.9}
    vsb        {0}
    devices {
        nfet_01v8_lvt {{l 0.5 w 5}}
    }
}
