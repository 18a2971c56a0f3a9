# lin_ota targets: the plan's budgets and the network's unit. The main and aux OTAs and the bias
# are the core of specs/ref_ota.tcl, sized the same. Noise in nV/rtHz at 10 MHz, currents in mA,
# the largest input in V peak to peak, differential. The total noise, times what extraction adds
# (1.02 on ref_ota, at tt and at 85 C with resistors high) and what the worst crossing adds
# (1.21, lin_ota at tt, 85 C with resistors high, over tt), must stay under the row. The aux divider is
# two parallel strings, which halves its noise and costs input resistance. Every row of resistor
# units, the network's and the ladders', ends in a dummy at each side.
set spec {
    design     lin_ota
    kit        sky130A
    core       specs/ref_ota.tcl
    limits     signoff/lin_ota.limits.toml
    max_input  0.4
    budgets    {lin_ota_ma 1.25 low_r_rise 1.25 transistors_nv 27 resistors_nv 24 rc_reserve_nv 8 total_nv 36.5
                extracted_rise 1.03 crossing_rise 1.22 cmfb_peak_db -7 k2_error 0.005}
    unit       {w 2.85 l 6 dummies 2}
    search     {most 12 most_divider 24 alpha_spread 0.05 divider_strings 2}
    candidates {0.2 0.4 0.6 0.8 1.0 1.4}
    trims {
        rc      {bits 6 lsb 0.03 cap_pf 3.5 frequency 10e6 segment_w 5.73 cap {w 20 l 22}
                 switch {device nfet_01v8 w 2 l 0.15}}
        balance {bits 4 high 0.07 low -0.03 step_most 0.01 branch_w 0.35
                 switch {device nfet_01v8_lvt w 5 l 0.35}
                 inverter {p {device pfet_01v8 w 1 l 0.15} n {device nfet_01v8 w 0.5 l 0.15}}}
    }
}
