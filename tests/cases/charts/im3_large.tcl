# The lvt pair of the committed checks, above its crossing, at 100 mV per tone
set kit sky130A
set checks {
    {device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit pair offset 0.15 amp 0.1}
}
