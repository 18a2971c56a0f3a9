# deliberately unbalanced braces
set sizes {
    gmc_ota {
        in {device nfet_01v8_lvt w 5.0 l 0.5 nf 12
}
