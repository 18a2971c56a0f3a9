# Sizing: the core, bias and reference from the charts, and the first lin_ota network

`lucid-gmc size specs/ref_ota.tcl design/ref_ota.sizes.tcl` sizes the folded-cascode core, its
constant-gm bias and the reference from the charts of "Charts: gm/ID, gm2 and gm3 over corners".
`lucid-gmc size specs/lin_ota.tcl design/lin_ota.sizes.tcl` sizes the same core and then picks the
linearized OTA's first network. `make sizes` runs both. Both files are generated, name their
generator on their first line, and CI rebuilds them for signoff's rebuilt check. The limits come
from signoff/ref_ota.limits.toml and signoff/lin_ota.limits.toml, and the plan's budgets from the
specs.

## How the core is sized

The spec gives each device role its device, length, finger width and either a gm/ID or a mirror
ratio, and the VDS and VSB at which its chart is read. The stage then works in the order the
circuit sets its currents.

1. The bias diode (`core_n`) is sized at the target reference current from its gm/ID, and the
   K = 4 device beside it gets four times its fingers. The resistor of the beta multiplier is the
   VGS difference of the two over the current, rounded to whole res_high_po segments, and the
   reference current is then solved again from the charts with the rounded resistor.
2. The bias cell's mirror diodes (`core_p`, `diode_n`) are sized from their gm/ID at that current.
3. Every mirror keeps its diode's length and a finger ratio. Its current is read from its own chart
   at the diode's VGS and at its own VDS, so a tail at 0.27 V carries less than its ratio.
4. The pair, the cascodes and the CMFB amplifier are sized from their gm/ID at the currents that
   step 3 gives, and the CMFB part of the PMOS sources is a mirror of the error amplifier's load.
5. The cascode bias diodes are sized for the VGS that leaves the sinks and the PMOS sources the
   VDS the spec asks for, 0.27 V and 0.38 V. The stage reads the PMOS sources about 25 mV high,
   so 0.38 V gives them the 0.355 V of the hand design.

The charts hold 5 µm fingers. At the same VGS, ngspice gives narrower fingers up to 14 % less
current (the 2 µm fingers of the bias core) or up to 18 % more (the 1 µm PMOS diode). So the
stage runs in passes. After each pass ngspice simulates every role at its chart VGS, and the
ratio of its current to the charts' (the finger factor) scales each mirror's current by its ratio
to the diode's and sets the width of the two cascode bias diodes. A factor depends on the width
it was taken at, so the passes go on until the sizes file no longer changes (three passes here,
at most five). The beta multiplier is left alone, because its two devices share the same finger
width and its current depends only on their VGS difference.

For each of the five corners the stage solves the bias current again, reads every role at that
current, and checks the headroom of the folded cascode with VDSsat = 2·UT·√(IC + 1/4) + 3·UT. This
reads 25 to 45 mV above BSIM's `vdsat` (0.147 against 0.102 V for the pair, 0.166 against 0.137 V
for the tail), so the margins are on the safe side. A margin under the
spec's 50 mV, or a current over a budget, stops the stage before it writes a sizes file.

Noise comes from ngspice, not from a formula. The stage simulates each fold-node device (pair,
sources, sinks) at its size and bias and takes its drain noise at 10 MHz, thermal and flicker
apart. Referred to the input through the pair's gm and the 1/3 divider, with the divider's and the
load's thermal noise, it gives the reference's noise. The IM3 prediction is the pair formula of
the charts at 16.7 mV per tone, the 50 mV input tone behind the divider.

## Sizes at tt

From `make sizes` (`lucid-gmc size specs/ref_ota.tcl`):

| role | device | ID (µA) | gm/ID | IC | W/L (µm) | nf | gm (mS) | VDSsat (V) | noise share |
|---|---|---|---|---|---|---|---|---|---|
| gmc_bias.core_n | nfet_01v8_lvt | 13.74 | 11.40 | 3.48 | 2/0.5 | 1 | 0.157 | 0.178 | |
| gmc_bias.core_nk | nfet_01v8_lvt | 13.74 | 17.80 | 0.89 | 8/0.5 | 4 | 0.245 | 0.133 | |
| gmc_bias.core_p | pfet_01v8 | 13.74 | 6.83 | 15.6 | 5/1 | 1 | 0.094 | 0.283 | |
| gmc_bias.diode_n | nfet_01v8 | 13.74 | 12.22 | 2.66 | 5/1 | 2 | 0.168 | 0.166 | |
| gmc_bias.casc_pd | pfet_01v8 | 13.74 | 3.11 | 66.3 | 1/1 | 1 | 0.043 | 0.500 | |
| gmc_bias.casc_nd | nfet_01v8 | 13.74 | 3.51 | 24.5 | 1/2 | 1 | 0.048 | 0.335 | |
| gmc_ota.in | nfet_01v8_lvt | 158.74 | 15.81 | 1.54 | 55/0.5 | 11 | 2.509 | 0.147 | 50.2 % |
| gmc_ota.tail | nfet_01v8 | 317.48 | 12.14 | 2.69 | 120/1 | 24 | 3.854 | 0.166 | |
| gmc_ota.src_p | pfet_01v8 | 185.93 | 6.64 | 16.2 | 72/1 | 12 | 1.235 | 0.287 | 15.6 % |
| gmc_ota.src_c | pfet_01v8 | 49.21 | 8.15 | 11.7 | 15/0.5 | 3 | 0.401 | 0.257 | 5.0 % |
| gmc_ota.casc_p | pfet_01v8 | 76.39 | 10.54 | 6.62 | 40/0.5 | 8 | 0.805 | 0.213 | |
| gmc_ota.casc_n | nfet_01v8 | 76.39 | 12.42 | 2.75 | 15/0.5 | 3 | 0.949 | 0.167 | |
| gmc_ota.sink | nfet_01v8 | 76.39 | 12.33 | 2.59 | 30/1 | 12 | 0.942 | 0.165 | 29.3 % |
| gmc_ota.cm_in | nfet_01v8_lvt | 18.90 | 15.20 | 1.75 | 6/0.5 | 3 | 0.287 | 0.151 | |
| gmc_ota.cm_tail | nfet_01v8 | 37.80 | 12.29 | 2.61 | 15/1 | 6 | 0.464 | 0.165 | |
| gmc_ota.cm_load | pfet_01v8 | 18.90 | 7.97 | 12.0 | 5/0.5 | 2 | 0.151 | 0.259 | |

The bias resistor is 4 segments of 1.41 × 5.1 µm, 5810 Ω against 5738 Ω ideal, for 13.74 µA. The
CMFB part needs 49.2 µA and the error amplifier balanced gives 56.7 µA, so the loop settles with
the output common mode about 20 mV low (measured 3.3 to −25.8 mV on the schematic).

| budget (plan) | predicted | budget | specification |
|---|---|---|---|
| `gmc_ota` from VDD | 0.508 mA | 0.52 mA | |
| `gmc_bias` | 0.069 mA | 0.10 mA | |
| `ref_ota` | 0.577 mA | 0.62 mA | |
| `ref_ota` × 1.25 (low resistors) | 0.721 mA | | 0.8 mA |

Headroom (V), from the same run:

| corner | stack | tail | sink | source | output low | output high |
|---|---|---|---|---|---|---|
| tt | 0.768 | 0.095 | 0.104 | 0.095 | 0.365 | 0.204 |
| ss | 0.756 | 0.066 | 0.107 | 0.095 | 0.358 | 0.197 |
| ff | 0.778 | 0.123 | 0.101 | 0.095 | 0.371 | 0.211 |
| sf | 0.766 | 0.130 | 0.105 | 0.091 | 0.363 | 0.207 |
| fs | 0.768 | 0.059 | 0.102 | 0.099 | 0.365 | 0.201 |

The stack margin is 1.8 V less the four saturation voltages of an output branch and twice the
0.1 V output swing. The tail margin is VCM less the pair's VGS and the tail's VDSsat. The sink and
source margins are their VDS over their VDSsat, and the output margins are the room from the
output common mode to each side's cascode, less the swing. fs, where the pair's threshold is
highest, sets the tail's margin.

## The input pair's trade

At the pair's 158.75 µA, from the same run (noise and IM3 are the reference's predictions, the
tail margin is at tt):

| gm/ID | IC | VGS (V) | W (µm) | VDSsat (V) | tail margin (V) | noise (nV/√Hz) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|
| 10 | 5.14 | 0.734 | 16.5 | 0.198 | 0.000 | 36.6 | −61.7 |
| 12 | 3.40 | 0.696 | 24.9 | 0.176 | 0.038 | 33.6 | −57.3 |
| 14 | 2.26 | 0.665 | 37.5 | 0.160 | 0.069 | 31.0 | −53.5 |
| 16 | 1.48 | 0.636 | 57.4 | 0.146 | 0.098 | 29.3 | −50.3 |
| 18 | 0.92 | 0.608 | 92.2 | 0.134 | 0.125 | 27.9 | −47.4 |
| 20 | 0.52 | 0.578 | 162.6 | 0.123 | 0.155 | 26.9 | −44.8 |
| 22 | 0.25 | 0.542 | 346.0 | 0.114 | 0.191 | 25.9 | −42.6 |

We keep gm/ID = 16 (IC = 1.5). It is the strongest inversion whose tail keeps 50 mV at fs:
at gm/ID = 14 the tail's margin there is 28 mV and the stage refuses the design. Going weaker
lowers the noise slowly (1.4 nV/√Hz to gm/ID = 18) but costs 3 dB of IM3 in each OTA, which
is what the canceller must remove, and 60 % more pair width and gate capacitance. With gm/ID = 18
the first network would take α = 0.361 instead of 0.372 for 27.2 instead of 33.8 nV/√Hz, and its
input resistance would fall to 2.0 kΩ.

## Where the tool's sizes differ from the hand sizes

| role | hand | tool | why |
|---|---|---|---|
| `diode_n`, `tail`, `sink`, `cm_tail` | 1, 12, 6 and 3 fingers (gm/ID 9) | 2, 24, 12 and 6 fingers (gm/ID 12) | At gm/ID 9 the tail kept 28 mV at fs and the sinks 39 mV against the 50 mV the stage asks for. At gm/ID 12 they keep 59 and 70 mV. |
| `res` | 4 × 1.41/5 µm | 4 × 1.41/5.1 µm | The NMOS mirrors at lower density carry a little more for their ratio, and the core came to 0.521 mA against 0.52. The longer segment lowers the reference current by 2.4 % to 13.74 µA, and the core to 0.508 mA. |
| `in` | 12 fingers | 11 fingers | The pair's current fell with the reference, and gm/ID 16 then needs 57 µm. |
| every other role | | same | |

The layout follows the sizes: `gmc_ota` grew from 4291 to 5606 µm² and `ref_ota` from 9480 to
11796 µm². The wider NMOS row brought two metal5 trunks of VSS within 1.1 µm of each other, so
the layout now joins trunks of one net that come closer than metal5's 1.6 µm spacing, and refuses
trunks of two nets.

## ref_ota with the tool's sizes

Schematic (`signoff sim signoff/ref_ota.toml ota --schematic --corner X`), hand sizes against the
tool's:

| corner | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | IM3 (dBc) | output CM (mV) |
|---|---|---|---|---|---|
| tt | 0.587 / 0.582 | 29.05 / 29.83 | 69.1 / 69.1 | −49.25 / −49.76 | −4.4 / −11.3 |
| ss | 0.624 / 0.618 | 28.78 / 29.55 | 69.8 / 69.2 | −50.00 / −50.51 | −8.9 / −13.5 |
| ff | 0.550 / 0.546 | 29.38 / 30.15 | 68.9 / 69.3 | −48.54 / −49.04 | 0.7 / −8.9 |
| sf | 0.553 / 0.551 | 29.36 / 30.11 | 68.3 / 68.4 | −48.76 / −49.34 | 14.8 / 3.3 |
| fs | 0.619 / 0.611 | 28.82 / 29.60 | 70.9 / 70.3 | −49.76 / −50.19 | −23.1 / −25.8 |

Extracted, R and C (`signoff run signoff/ref_ota.toml`, SIGNOFF PASS with both), hand against
tool:

| corner | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | IM3 (dBc) | output CM (mV) |
|---|---|---|---|---|---|
| tt | 0.583 / 0.579 | 29.92 / 30.68 | 63.8 / 65.2 | −49.77 / −50.26 | 5.7 / −3.3 |
| ss | 0.599 / 0.597 | 29.83 / 30.53 | 64.3 / 65.3 | −50.27 / −50.80 | 5.3 / −6.1 |
| ff | 0.567 / 0.562 | 30.04 / 30.85 | 63.8 / 65.3 | −49.29 / −49.76 | 7.1 / −0.2 |
| sf | 0.582 / 0.575 | 29.94 / 30.77 | 63.4 / 64.6 | −49.58 / −50.12 | 11.0 / 5.5 |
| fs | 0.583 / 0.583 | 29.95 / 30.63 | 65.0 / 66.3 | −49.95 / −50.41 | 1.2 / −12.1 |

The area is 9480 against 11796 µm² (limit 30000), and the worst supply drop 2.6 / 1.4 mV on VSS
and 3.2 / 3.3 mV on VDD. The noise rises by 0.8 nV/√Hz because the sinks now run at gm/ID 12, as
the stage predicts (transistors 19.0 to 20.0 nV/√Hz). The IM3 comes out 0.5 dB lower at every
corner.

The crossings of passives against transistors and the two temperatures, on the extracted netlist
with the tool's sizes (`signoff sim signoff/ref_ota_crossings.toml ota --corner NAME`, and
`startup`):

| corner | supply (mA) | output CM (mV) | CMFB PM (°) | IM3 (dBc) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| ss, R and C low | 0.748 | 2.1 | 65.7 | −52.4 | 28.5 |
| ss, R and C high | 0.499 | −11.9 | 65.7 | −49.5 | 32.4 |
| ff, R and C low | 0.701 | 6.8 | 64.9 | −51.3 | 28.7 |
| ff, R and C high | 0.471 | −5.0 | 65.9 | −48.6 | 32.8 |
| sf, R and C low | 0.720 | 10.5 | 65.1 | −51.6 | 28.6 |
| sf, R and C high | 0.481 | 1.3 | 65.0 | −49.0 | 32.7 |
| fs, R and C low | 0.727 | −1.7 | 66.0 | −52.1 | 28.5 |
| fs, R and C high | 0.489 | −18.6 | 66.9 | −49.2 | 32.5 |
| tt, −40 °C | 0.471 | −9.7 | 65.7 | −46.3 | 26.6 |
| tt, 85 °C | 0.666 | −3.7 | 65.4 | −53.0 | 34.2 |

Every binding row holds at every crossing, as with the hand sizes. The worst supply current is
0.748 mA at ss with low resistors, 6.5 % under the row. The bias after the ramp stays between
47.0 µA (ff, high resistors, −40 °C) and 97.3 µA (ss, low resistors, 85 °C), and the start-up
ratio is 1 in all 30 runs.

### Prediction against simulation

The sizing stage's figures at tt against one ngspice run of the committed schematic
(tests/size.test, size-core-2 to size-core-6 and size-core-9):

| figure | predicted | ngspice | held to |
|---|---|---|---|
| supply current | 0.577 mA | 0.582 mA | 2 % |
| pair current | 158.74 µA | 160.33 µA | 2 % |
| pair gm | 2.509 mS | 2.538 mS | 2 % |
| pair VGS | 0.639 V | 0.636 V | 10 mV |
| noise at 10 MHz | 29.6 nV/√Hz | 29.9 nV/√Hz | 15 % |
| CMFB unity frequency (0.382 mS into 1.15 pF) | 52.9 MHz | 49.3 MHz | 15 % |
| sinks' VDS | 0.268 V | 0.266 V | 20 mV |
| PMOS sources' VDS | 0.382 V | 0.357 V | 40 mV |
| IM3 | −50.56 dBc | −49.76 dBc | not held |

Of the predicted noise, 20.0 nV/√Hz comes from the transistors and 5.5 nV/√Hz of that is flicker
noise, almost all of it from the sinks, whose drain noise at 10 MHz is a quarter flicker. The
divider gives 20.5, the load 6.9 and the sense resistors 2.2 nV/√Hz. The IM3 prediction is the
pair alone, and the folding nodes, cascodes and tail add the remaining 0.8 dB. The PMOS sources
sit 24 mV under the VDS asked for. Their cascode's body bias (0.355 V) lies past the charts'
0.3 V, where the stage extends the charts straight, and the PMOS bias diode runs at IC = 66 on one
1 µm finger, whose finger factor is 1.18. By BSIM's `vdsat` of 0.254 V they keep 100 mV.

## The first lin_ota network

The network is solved as a differential half circuit at low frequency: per side R1 from the input
to the main gate, R2 from the main gate to the opposite aux output, the aux divider, and R and the
aux cell's 9.77 kΩ sense resistor from the aux output to VCM, with the aux OTA as its gm. From
that solution we take α, the main gate's share of the input, so Geff = gm·α. We also take k1 (the
share with the aux OTA off) and u (gm times the transfer from a current at the aux output to the
main gate), the values the cancellation sees. The cubic then cancels where k1 − u·k2 = k2·u^(1/3),
the plan's relation with k1 and u of the loaded network. In the light-loading limit these come
to the ideal relation, and k1 = 2/3 with u = 1 gives k2 = 1/3 (tests/network.test).

The stage tries every network of up to 12 segments of res_high_po 2.85 × 6 µm (826.6 Ω) for R1,
R2 and R, and for each the aux divider of up to 24 segments nearest the k2 that cancels. Noise is
referred to the input through the same solution: each OTA's own input noise from the core (main
over α, aux times u over α), each resistor's thermal noise, and the testbench's load. A network
must meet the noise split (transistors 27, resistors 24 less 8 nV/√Hz kept for the Rc network
that step 4 adds, 36.5 in all), hold the aux CMFB loop at or below −6 dB, and realize k2 within
0.5 %. Of those we take the least α, because the OTAs' fifth-order residue grows as α⁴, and
among the networks within 5 % of it the highest input resistance, because the stages that drive
lin_ota must carry it.

Candidates, from `make sizes` (`lucid-gmc size specs/lin_ota.tcl`). Segment counts are R1, R2,
R, divider top and bottom; noise in nV/√Hz at 10 MHz on the schematic; the residue is the
third-order term left by rounding k2, as a share of the main OTA's own:

| network | segments | k1 | u | k2 | α | Geff (mS) | residue | transistors | resistors | total | Rin (kΩ) | aux CMFB (dB) | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dissertation's point | 3 6 2 7 4 | 0.720 | 0.994 | 0.364 | 0.359 | 0.900 | −3.7 % | 26.2 | 31.6 | 41.6 | 5.43 | −5.7 | no |
| least α, u 0.2 to 0.4 | 1 3 1 2 5 | 0.797 | 0.389 | 0.714 | 0.519 | 1.303 | −1.1 % | 13.8 | 10.2 | 17.7 | 2.65 | −11.9 | yes |
| least α, u 0.4 to 0.6 | 3 7 1 5 6 | 0.725 | 0.525 | 0.545 | 0.439 | 1.101 | −0.9 % | 17.2 | 20.5 | 27.2 | 5.95 | −10.8 | yes |
| least α, u 0.8 to 1.0 (chosen) | 1 1 2 5 3 | 0.730 | 0.956 | 0.375 | 0.372 | 0.933 | 2.0 % | 24.8 | 22.1 | 33.8 | 2.20 | −10.0 | yes |

The dissertation's point as built (R2 = 2·R1, u = 1) misses the resistor budget (31.6 against
22.6 nV/√Hz) and the aux CMFB row (−5.7 dB). No network with u above 1 meets the budgets. The
chosen network is R1 = R2 = 827 Ω, R = 1.65 kΩ and an aux divider of 5 and 3 segments
(k2 = 0.375, against 0.3763 for an exact null). Its noise split is main 17.9, aux 17.2, R1 10.3,
R2 3.8, R 4.6, divider 18.4, sense resistors 2.7 and load 6.2 nV/√Hz, 33.8 in all, and 36.2 with
the 1.07 that extraction added on `ref_ota`, under the 40 nV/√Hz row. Its differential input
resistance is 2.20 kΩ. The supply current is two cores and one bias, 1.085 mA against 1.25 mA,
and 1.356 mA at the low-resistor rise against the 1.6 mA row.

The ideal relation with the same resistors would ask for k2 = 0.168, because it ignores R2's load
on the aux output and the input's feed-through to it. In tests/network.test the resistors and
behavioral OTAs in ngspice give α and the input resistance within 0.1 % and the resistors' noise
within 1 % of the solution. At 5 mV per tone the solved k2 is the null (−151 dBc), and k2 3 % off
either way or the ideal relation's k2 gives −104 and −89 dBc. At 50 mV per tone the best k2 lies
a little below the solved one (−68.7 dBc at 0.97·k2 against −71.2 dBc), because the fifth-order
term of one cubic acting on the other moves it. That case is a listed miss, and the balance trim
of step 4 searches around the solved k2.

## Run time

One `lucid-gmc size` of the reference takes about 18 s on this machine: four ngspice runs (the
resistor segments, two passes of the device runs and the final noise run) and the chart lookups.
The lin_ota sizing sizes the core again, measures its own segment and searches 1728 networks,
about 21 s.
