# Two-tone checks of the charts: one bias on each side of the gm3 zero crossing, for a single
# device and for a pair of each kind. offset (V) is from the crossing, amp (V) is each tone's
# amplitude, at the gate of a single device or across the gates of a pair.
set kit sky130A
set checks {
    {device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit single offset -0.15 amp 0.01}
    {device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit single offset 0.15 amp 0.01}
    {device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit pair offset -0.15 amp 0.02}
    {device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit pair offset 0.15 amp 0.02}
    {device nfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit single offset -0.15 amp 0.01}
    {device nfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit single offset 0.15 amp 0.01}
    {device nfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit pair offset -0.15 amp 0.02}
    {device nfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit pair offset 0.15 amp 0.02}
    {device pfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit single offset -0.15 amp 0.01}
    {device pfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit single offset 0.15 amp 0.01}
    {device pfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit pair offset -0.15 amp 0.02}
    {device pfet_01v8 corner tt l 1 vds 0.3 vsb 0 circuit pair offset 0.15 amp 0.02}
}
