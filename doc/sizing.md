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
   device beside it gets K times its fingers. The resistor of the beta multiplier is the VGS
   difference of the two over the current, rounded to whole res_high_po segments, and the
   reference current is then solved again from the charts with the rounded resistor. K is the
   least of the spec's ratios (4, 8 and 16) at which every bias current meets the spread the spec
   asks for (see The bias spread).
2. The bias cell's mirror diodes (`core_p`, `diode_n`) are sized from their gm/ID at that current.
3. Every mirror keeps its diode's length and a finger ratio. Its current is read from its own chart
   at the diode's VGS and at its own VDS, so a tail at 0.27 V carries less than its ratio.
4. The pair, the cascodes and the CMFB amplifier are sized from their gm/ID at the currents that
   step 3 gives, and the CMFB part of the PMOS sources is a mirror of the error amplifier's load.
5. The cascode bias diodes are sized for the VGS that leaves the sinks and the PMOS sources the
   VDS the spec asks for, 0.27 V and 0.38 V. The stage reads the PMOS sources about 25 mV high,
   so 0.38 V gives them the 0.355 V of the hand design.

The charts hold 5 µm fingers. At the same VGS, ngspice gives other finger widths up to 13 % less
current (the 2 µm fingers of the CMFB pair) or up to 17 % more (the 1 µm PMOS cascode diode). So
the stage runs in passes. After each pass ngspice simulates every role at its chart VGS, and the
ratio of its current to the charts' (the finger factor) scales each mirror's current by its ratio
to the diode's and sets the width of the two cascode bias diodes. A factor depends on the width
it was taken at, so the passes go on until the sizes file no longer changes (three passes here,
at most five). The beta multiplier is left alone, because its two devices share the same finger
width and its current depends only on their VGS difference. Every mirror now has the finger
width of its diode (8.4 µm for the NMOS mirrors, 10 µm for the PMOS ones), so its ratio does not
carry a difference of finger factors between corners.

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
| gmc_bias.core_n | nfet_01v8 | 13.99 | 16.15 | 1.11 | 20/2 | 2 | 0.226 | 0.138 | |
| gmc_bias.core_nk | nfet_01v8 | 13.99 | 23.12 | 0.07 | 320/2 | 32 | 0.324 | 0.107 | |
| gmc_bias.core_p | pfet_01v8 | 13.99 | 6.69 | 16.0 | 10/2 | 1 | 0.094 | 0.286 | |
| gmc_bias.out_p | pfet_01v8 | 13.99 | 6.69 | 16.0 | 10/2 | 1 | 0.094 | 0.286 | |
| gmc_bias.diode_n | nfet_01v8 | 13.99 | 11.90 | 2.61 | 8.4/2 | 1 | 0.167 | 0.165 | |
| gmc_bias.casc_pd | pfet_01v8 | 13.99 | 3.08 | 67.6 | 1/1 | 1 | 0.043 | 0.504 | |
| gmc_bias.casc_nd | nfet_01v8 | 13.99 | 3.47 | 25.0 | 1/2 | 1 | 0.049 | 0.337 | |
| gmc_ota.in | nfet_01v8_lvt | 153.28 | 15.97 | 1.49 | 55/0.5 | 11 | 2.447 | 0.146 | 51.4 % |
| gmc_ota.tail | nfet_01v8 | 306.56 | 11.88 | 2.61 | 193.2/2 | 23 | 3.643 | 0.165 | |
| gmc_ota.src_p | pfet_01v8 | 178.94 | 6.47 | 17.9 | 130/2 | 13 | 1.158 | 0.298 | 13.8 % |
| gmc_ota.src_c | pfet_01v8 | 54.31 | 7.77 | 12.9 | 15/0.5 | 3 | 0.422 | 0.265 | 5.6 % |
| gmc_ota.casc_p | pfet_01v8 | 79.97 | 10.35 | 6.93 | 40/0.5 | 8 | 0.828 | 0.216 | |
| gmc_ota.casc_n | nfet_01v8 | 79.97 | 12.20 | 2.88 | 15/0.5 | 3 | 0.976 | 0.169 | |
| gmc_ota.sink | nfet_01v8 | 79.97 | 11.88 | 2.61 | 50.4/2 | 6 | 0.950 | 0.165 | 29.3 % |
| gmc_ota.cm_in | nfet_01v8_lvt | 19.85 | 14.97 | 1.84 | 6/0.5 | 3 | 0.297 | 0.152 | |
| gmc_ota.cm_tail | nfet_01v8 | 39.69 | 11.81 | 2.64 | 25.2/2 | 3 | 0.469 | 0.165 | |
| gmc_ota.cm_load | pfet_01v8 | 19.85 | 7.79 | 12.6 | 5/0.5 | 2 | 0.155 | 0.263 | |

The bias resistor is 5 segments of 1.41 × 5.6 µm, 7838 Ω against 7836 Ω ideal, for 13.99 µA at
K = 16. The CMFB part needs 54.3 µA and the error amplifier balanced gives 59.5 µA, so the loop
settles with the output common mode below VCM (−7 to −25 mV on the schematic of `lin_ota`'s main
OTA, −25 to −33 mV extracted in `ref_ota`).

| budget (plan) | predicted | budget | specification |
|---|---|---|---|
| `gmc_ota` from VDD | 0.506 mA | 0.52 mA | |
| `gmc_bias` | 0.070 mA | 0.10 mA | |
| `ref_ota` | 0.576 mA | 0.62 mA | |
| `ref_ota` × 1.25 (low resistors) | 0.720 mA | | 0.8 mA |

Headroom (V), from the same run:

| corner | stack | tail | sink | source | output low | output high |
|---|---|---|---|---|---|---|
| tt | 0.751 | 0.098 | 0.104 | 0.085 | 0.361 | 0.200 |
| ss | 0.745 | 0.071 | 0.105 | 0.085 | 0.358 | 0.197 |
| ff | 0.758 | 0.125 | 0.104 | 0.086 | 0.365 | 0.203 |
| sf | 0.750 | 0.134 | 0.106 | 0.081 | 0.360 | 0.203 |
| fs | 0.752 | 0.062 | 0.103 | 0.090 | 0.362 | 0.197 |

The stack margin is 1.8 V less the four saturation voltages of an output branch and twice the
0.1 V output swing. The tail margin is VCM less the pair's VGS and the tail's VDSsat. The sink and
source margins are their VDS over their VDSsat, and the output margins are the room from the
output common mode to each side's cascode, less the swing. fs, where the pair's threshold is
highest, sets the tail's margin.

## The bias spread

A beta multiplier sets its current by the small voltage across its resistor, so the threshold
offsets of its two NMOS devices and the ratio error of its PMOS mirror move the current strongly.
With the first sizes (an nfet_01v8_lvt core of 2/0.5 and 8/0.5 µm, K = 4, mirrors at L = 1 µm)
the tail current of a `gmc_ota` spread by σ 11.4 % over 30 mismatch samples, and in `lin_ota` the
supply current by σ 13 %. One bias feeds both OTAs, so this moved the canceller's null as a
whole, and at the tt codes 4 of the 30 samples missed −55 dBc.

The stage now predicts the one-sigma spread of every OTA current from the kit's own matching
figures and sizes the bias for it. The kit models threshold mismatch only. Each device's sigma is
the constant `sw_mm_vth0_…` of the kit's models_global.spice (3.356 mV·µm for nfet_01v8, 5.456 for
nfet_01v8_lvt, 5.856 for pfet_01v8) over √(W·L), times the scale that the device's own `delvto`
puts on its mismatch term. The nfet_01v8 scales it with its size (1.082 at 5/1 µm, 1.00 at 20/2
µm), and the other two add it as it is. The bias resistor's own mismatch (body and heads) comes
from one ngspice run of 100 units of its segment under the kit's mismatch models, 1.02 % per unit,
divided by the root of the number of units.

The core's sensitivities come from the charts. The stage solves the beta-multiplier equation
again with the diode's threshold 1 mV up, with its PMOS mirror's ratio 1 % up and with the
resistor 1 % up. Each OTA current then follows its path. A PMOS copy (`src_p`) carries the core
current times its own ratio to the PMOS diode MB4, and an NMOS copy (`tail`, `sink`, `cm_tail`)
carries the current of MB5 times its ratio to the NMOS diode MB6. Note that MB4's offset reaches a
copy twice, through the core's mirror and through the copy's own ratio, so the stage adds the
terms per device and not per stage, which would leave that correlation out.

The spec asks for at most 2.2 %. The requirement is 3 %, and 2.2 % leaves room for the scatter of
a 30-sample estimate (about 13 % of the sigma) and for the prediction's own error. To get there
the core moved to nfet_01v8 at L = 2 µm, whose matching constant is 40 % below the lvt device's,
at gm/ID 16 and 23 (IC 1.1 and 0.07), where the beta multiplier's current depends least on its
PMOS mirror. The PMOS and NMOS mirrors moved to L = 2 µm at the same gm/ID as before, so their
gates have four times the area for the same current and the same headroom.

| device | role | W/L (µm) | area (µm²) | σ threshold (mV) | first sizes: W/L, σ (mV) |
|---|---|---|---|---|---|
| MB1 | core diode, `core_n` | 20/2 | 40 | 0.53 | 2/0.5 lvt, 5.46 |
| MB2 | core, K times MB1, `core_nk` | 320/2 | 640 | 0.13 | 8/0.5 lvt, 2.73 |
| MB3, MB4 | core PMOS mirror, `core_p` | 10/2 | 20 | 1.31 | 5/1, 2.62 |
| MB5, MB9 | PMOS copies to the bias branches, `out_p` | 10/2 | 20 | 1.31 | 5/1, 2.62 |
| MB6, MB7 | NMOS diode, `diode_n` | 8.4/2 | 17 | 0.84 | 5/1, 1.62 |
| MT | tail, `tail` | 193.2/2 | 386 | 0.17 | 120/1, 0.31 |
| MN1, MN2 | sinks, `sink` | 50.4/2 | 101 | 0.33 | 30/1, 0.63 |
| MP1, MP2 | fixed PMOS sources, `src_p` | 130/2 | 260 | 0.36 | 72/1, 0.69 |
| MET | CMFB tail, `cm_tail` | 25.2/2 | 50 | 0.47 | 15/1, 0.90 |

The stage tries each K on a pass from the charts alone and takes the least one that meets the
spread. From `make sizes`, one sigma in %:

| K | voltage across RB (mV) | core | tail | sink | src_p | cm_tail |
|---|---|---|---|---|---|---|
| 4 | 57.8 | 1.84 | 2.84 | 2.86 | 2.46 | 2.89 |
| 8 | 84.6 | 1.26 | 2.32 | 2.34 | 1.87 | 2.38 |
| 16 (chosen) | 109.7 | 0.98 | 2.08 | 2.11 | 1.60 | 2.15 |

At K = 16 the reference current moves 0.87 % per mV of the core's threshold offset, 0.54 % per %
of its PMOS mirror's ratio and −1.16 % per % of its resistor. The parts of each current, in %:

| current | MB1 | MB2 | MB3 | MB4 | MB5 | MB6 | own device | RB | total |
|---|---|---|---|---|---|---|---|---|---|
| core (MB4) | 0.46 | 0.11 | 0.47 | 0.47 | | | | 0.53 | 0.98 |
| tail | 0.46 | 0.11 | 0.47 | 1.35 | 0.88 | 0.99 | 0.20 | 0.53 | 2.08 |
| sink | 0.46 | 0.11 | 0.47 | 1.35 | 0.88 | 0.99 | 0.39 | 0.53 | 2.11 |
| src_p | 0.46 | 0.11 | 0.47 | 1.32 | | | 0.23 | 0.53 | 1.59 |
| cm_tail | 0.46 | 0.11 | 0.47 | 1.35 | 0.88 | 0.99 | 0.56 | 0.53 | 2.15 |

MB4 is now the largest part, because it is both the core's mirror and the reference of every copy.
A larger K no longer helps much, and the next step would be more current or more area in MB4 and
MB5.

The stage checks its prediction in one ngspice run of 30 copies of `gmc_bias` as the netlist stage
writes it, each driving a copy of the tail, a sink, a PMOS source and the CMFB tail at the VDS
their specs name, under the kit's mismatch models at tt with a fixed seed. Each copy draws its own
sample. `tests/size.test` holds every current within 35 % of its prediction (spread-monte-carlo)
and under 3 % (spread-within), and a second simulation, a 1 mV source in series with MB1's gate,
holds the core's sensitivity within 15 % of the charts' (spread-sensitivity-sim).

| current | predicted | 30 samples | first sizes: predicted, 30 samples |
|---|---|---|---|
| tail | 2.08 % | 2.24 % | 11.42 %, 9.67 % |
| sink | 2.11 % | 2.17 % | 11.45 %, 9.81 % |
| src_p | 1.59 % | 1.82 % | 11.09 %, 9.79 % |
| cm_tail | 2.15 % | 2.26 % | 11.48 %, 9.72 % |

The first sizes' column is the same stage on the spec of those sizes (commit e553eca, with
`k {4} spread 0.2` added). Thirty samples estimate a sigma to about 13 %, and an earlier DC run of
the first sizes with 30 seeds gave 11.4 % for the tail.

### What the new core costs

The core now sits in a different device from the input pair, so Gm·R no longer tracks the
resistor corners as closely, while it tracks the process corners better. `tests/cases/study_gm_r.tcl`
runs `ref_ota`'s operating point at each process corner with the passives typical, low and high,
and prints the pair's gm times one res_high_po unit against tt:

| process | new: typical | low | high | first sizes: typical | low | high |
|---|---|---|---|---|---|---|
| tt | 0 | −2.98 % | +2.30 % | 0 | −0.08 % | −0.04 % |
| ss | −0.73 % | −3.91 % | +1.70 % | +3.10 % | +2.64 % | +3.29 % |
| ff | +0.61 % | −2.22 % | +2.78 % | −3.26 % | −3.08 % | −3.47 % |
| sf | −0.45 % | −3.29 % | +1.74 % | −3.63 % | −3.28 % | −3.97 % |
| fs | +0.27 % | −2.92 % | +2.70 % | +3.38 % | +2.75 % | +3.72 % |

The range over all fifteen is −3.9 to +2.8 % against −4.0 to +3.7 % before. The core's current
follows 1/R closely in weak inversion, but the pair at IC 1.5 changes its gm/ID with its current,
so at low resistors (15 % more current) it gains only about 12 % in gm. The balance trim takes up
such a shift at each corner, and the crossings of `lin_ota`, still open
(`lin_ota_plan:crossings`), will run the full search there. The layout grew too: `gmc_bias` from 1307 to 4252 µm² and `gmc_ota`
from 5606 to 7312 µm², so `ref_ota` is 19087 µm² of its 30000. Drawn with 5 µm fingers at
L = 2 µm the rows came to 32173 µm², over the 30000 µm² row, and the wider fingers brought them
back.

## The input pair's trade

At the pair's 153.3 µA, from the same run (noise and IM3 are the reference's predictions, the
tail margin is at tt):

| gm/ID | IC | VGS (V) | W (µm) | VDSsat (V) | tail margin (V) | noise (nV/√Hz) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|
| 10 | 5.14 | 0.734 | 15.9 | 0.198 | 0.001 | 37.0 | −61.7 |
| 12 | 3.40 | 0.696 | 24.1 | 0.176 | 0.039 | 33.9 | −57.3 |
| 14 | 2.26 | 0.665 | 36.2 | 0.160 | 0.070 | 31.3 | −53.5 |
| 16 | 1.48 | 0.636 | 55.4 | 0.146 | 0.099 | 29.5 | −50.3 |
| 18 | 0.92 | 0.608 | 89.0 | 0.134 | 0.127 | 28.1 | −47.4 |
| 20 | 0.52 | 0.578 | 157.0 | 0.123 | 0.157 | 26.9 | −44.8 |
| 22 | 0.25 | 0.542 | 334.0 | 0.114 | 0.192 | 26.0 | −42.6 |

We keep gm/ID = 16 (IC = 1.5). It is the strongest inversion whose tail keeps 50 mV at fs, where
the margin is 37 mV under tt's: at gm/ID = 14 the tail would keep about 34 mV there and the stage
would refuse the design. Going weaker lowers the noise slowly (1.4 nV/√Hz to gm/ID = 18) but costs
3 dB of IM3 in each OTA, which is what the canceller must remove, and 60 % more pair width and gate
capacitance.

## Where the tool's sizes differ from the hand sizes

| role | hand | tool | why |
|---|---|---|---|
| `diode_n`, `tail`, `sink`, `cm_tail` | 1, 12, 6 and 3 fingers (gm/ID 9) | 2, 24, 12 and 6 fingers (gm/ID 12) | At gm/ID 9 the tail kept 28 mV at fs and the sinks 39 mV against the 50 mV the stage asks for. At gm/ID 12 they keep 59 and 70 mV. |
| `res` | 4 × 1.41/5 µm | 4 × 1.41/5.1 µm | The NMOS mirrors at lower density carry a little more for their ratio, and the core came to 0.521 mA against 0.52. The longer segment lowers the reference current by 2.4 % to 13.74 µA, and the core to 0.508 mA. |
| `in` | 12 fingers | 11 fingers | The pair's current fell with the reference, and gm/ID 16 then needs 57 µm. |
| every other role | | same | |

The layout followed those sizes: `gmc_ota` grew from 4291 to 5606 µm² and `ref_ota` from 9480 to
11796 µm². The wider NMOS row brought two metal5 trunks of VSS within 1.1 µm of each other, so
the layout now joins trunks of one net that come closer than metal5's 1.6 µm spacing, and refuses
trunks of two nets. The bias spread then changed the bias core and moved the mirrors to L = 2 µm
(The bias spread), which gives the sizes at the top of this note.

## ref_ota with the tool's sizes

Schematic (`signoff sim signoff/ref_ota.toml ota --schematic`) and extracted, R and C (`signoff
run signoff/ref_ota.toml`, SIGNOFF PASS, build/signoff/ref_ota/spec/values.csv), schematic against
extracted:

| corner | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | IM3 (dBc) | output CM (mV) |
|---|---|---|---|---|---|
| tt | 0.569 / 0.568 | 29.84 / 30.52 | 68.7 / 64.7 | −49.75 / −50.16 | −17.4 / −28.9 |
| ss | 0.575 / 0.571 | 29.87 / 30.60 | 68.6 / 64.3 | −50.16 / −50.52 | −15.9 / −24.8 |
| ff | 0.562 / 0.565 | 29.83 / 30.45 | 69.0 / 65.3 | −49.37 / −49.81 | −18.8 / −32.9 |
| sf | 0.563 / 0.570 | 29.86 / 30.45 | 68.4 / 64.6 | −49.63 / −50.08 | −10.4 / −29.0 |
| fs | 0.573 / 0.566 | 29.84 / 30.60 | 69.6 / 65.3 | −49.89 / −50.24 | −24.8 / −29.1 |

The area is 19087 µm² (limit 30000), and the worst supply drop 1.37 mV on VSS and 3.94 mV on VDD.
With the core in weak inversion the supply current moves by 2 % over the process corners instead
of 13 %. The output common mode sits 25 to 33 mV below VCM after extraction, against ±50 mV in our
own row. The CMFB part is 5 µA short of the error amplifier's balanced current, and the longer
PMOS sources at 0.36 V read 4 % under the charts, which the loop takes out of MC1 and MC2 (the
first tool sizes gave −12 to +6 mV).

The crossings of passives against transistors and the two temperatures, on the extracted netlist
(`signoff sim signoff/ref_ota_crossings.toml ota`, and `startup`):

| corner | supply (mA) | output CM (mV) | CMFB PM (°) | IM3 (dBc) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| ss, R and C low | 0.680 | −25.4 | 64.7 | −51.8 | 28.6 |
| ss, R and C high | 0.495 | −25.0 | 64.4 | −49.5 | 32.4 |
| ff, R and C low | 0.675 | −33.2 | 65.1 | −51.1 | 28.4 |
| ff, R and C high | 0.490 | −32.9 | 65.7 | −48.9 | 32.3 |
| sf, R and C low | 0.680 | −31.0 | 64.9 | −51.2 | 28.4 |
| sf, R and C high | 0.494 | −28.5 | 64.7 | −49.1 | 32.3 |
| fs, R and C low | 0.674 | −28.3 | 65.4 | −51.6 | 28.6 |
| fs, R and C high | 0.490 | −29.6 | 65.5 | −49.2 | 32.4 |
| tt, −40 °C | 0.467 | −29.6 | 65.4 | −46.3 | 26.3 |
| tt, 85 °C | 0.652 | −27.9 | 64.6 | −52.9 | 34.1 |

Every binding row holds at every crossing. The worst supply current is 0.680 mA at ss with low
resistors, 15 % under the row (the first tool sizes gave 0.748 mA), because the weak-inversion
core's current hardly moves with the process corner. The bias after the ramp stays between
48.5 µA and 91.8 µA over the 45 start-up runs, and the start-up ratio is 1 in all of them.

### Prediction against simulation

The sizing stage's figures at tt against one ngspice run of the committed schematic
(tests/size.test, size-core-2 to size-core-6 and size-core-9):

| figure | predicted | ngspice | held to |
|---|---|---|---|
| supply current | 0.576 mA | 0.569 mA | 2 % |
| pair current | 153.28 µA | 151.45 µA | 2 % |
| pair gm | 2.447 mS | 2.436 mS | 2 % |
| pair VGS | 0.637 V | 0.633 V | 10 mV |
| noise at 10 MHz | 29.6 nV/√Hz | 29.8 nV/√Hz | 15 % |
| CMFB unity frequency (0.405 mS into 1.15 pF) | 56.1 MHz | 51.0 MHz | 15 % |
| sinks' VDS | 0.269 V | 0.264 V | 20 mV |
| PMOS sources' VDS | 0.384 V | 0.362 V | 40 mV |
| IM3 | −50.32 dBc | −49.75 dBc | not held |

Of the predicted noise, 20.0 nV/√Hz comes from the transistors and 3.3 nV/√Hz of that is flicker
noise, most of it from the sinks. The sinks' gate area rose from 30 to 101 µm², which took their
flicker share down from 5.5 nV/√Hz. The divider gives 20.5, the load 7.1 and the sense resistors
2.3 nV/√Hz. The IM3 prediction is the pair alone, and the folding nodes, cascodes and tail add
the remaining 0.6 dB. The PMOS sources sit 22 mV under the VDS asked for. Their cascode's body
bias (0.355 V) lies past the charts' 0.3 V, where the stage extends the charts straight, and the
PMOS bias diode runs at IC = 68 on one 1 µm finger, whose finger factor is 1.17.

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
| dissertation's point | 1 2 4 10 7 | 0.833 | 1.010 | 0.412 | 0.417 | 1.021 | 3.0 % | 22.7 | 28.2 | 36.6 | 2.58 | −4.8 | no |
| least α, u 0.2 to 0.4 | 1 3 1 5 13 | 0.797 | 0.379 | 0.722 | 0.523 | 1.280 | 0.3 % | 13.6 | 11.6 | 18.4 | 3.11 | −11.4 | yes |
| least α, u 0.4 to 0.6 | 3 6 1 1 1 | 0.698 | 0.564 | 0.500 | 0.416 | 1.017 | 1.8 % | 18.4 | 19.0 | 27.0 | 2.38 | −10.4 | yes |
| least α, u 0.6 to 0.8 | 1 1 1 9 7 | 0.658 | 0.638 | 0.438 | 0.378 | 0.926 | 1.4 % | 20.9 | 20.9 | 30.2 | 2.42 | −13.0 | yes |
| chosen | 2 3 1 5 4 | 0.662 | 0.630 | 0.444 | 0.382 | 0.936 | 1.0 % | 20.6 | 20.4 | 29.7 | 3.94 | −11.1 | yes |

The dissertation's point as built (R2 = 2·R1, u = 1) misses the resistor budget (28.2 against
22.6 nV/√Hz) and the aux CMFB row (−4.8 dB). The chosen network is within 5 % of the least α and
has the highest input resistance there: R1 = 1.65 kΩ, R2 = 2.48 kΩ, R = 827 Ω and an aux divider
of 5 and 4 segments (k2 = 0.444, against 0.4453 for an exact null). Its noise is 20.6 nV/√Hz from
the transistors (main 17.4, aux 11.0) and 20.4 from the resistors, 29.7 in all, and 31.7 with the
1.07 that extraction added on `ref_ota`, under the 40 nV/√Hz row. Its differential input
resistance is 3.94 kΩ. The supply current is two cores and one bias, 1.082 mA against 1.25 mA, and
1.353 mA at the low-resistor rise against the 1.6 mA row.

The first network of the first tool sizes was 1 1 2 5 3 (u = 0.956, α = 0.372). With the present
core its null asks for k2 = 0.3825, which 5 and 3 segments miss by 2 % against the 0.5 % the stage
allows, and the nearest divider that meets it (13 and 8 segments) puts the resistors at
31.4 nV/√Hz. No network with u between 0.8 and 1.0 meets every budget now.

The ideal relation with the same resistors would ask for k2 = 0.363 (with its own k1 = 0.600 and
u = 0.746), because it ignores R2's load on the aux output and the input's feed-through to it. In tests/network.test the resistors and
behavioral OTAs in ngspice give α and the input resistance within 0.1 % and the resistors' noise
within 1 % of the solution. At 5 mV per tone the solved k2 is the null (−151 dBc), and k2 3 % off
either way or the ideal relation's k2 gives −104 and −89 dBc. At 50 mV per tone the best k2 lies
a little below the solved one (−68.7 dBc at 0.97·k2 against −71.2 dBc), because the fifth-order
term of one cubic acting on the other moves it. That case is a listed miss, and the balance trim
of step 4 searches around the solved k2.

## Run time

One `lucid-gmc size` of the reference takes about 30 s on this machine: the resistor segments, the
segment's mismatch, two passes of the device runs, the final noise run, the 30-sample check of
the bias and the chart lookups.
The lin_ota sizing sizes the core again, measures its own segment and searches 1728 networks,
about 21 s. The bias spread adds two ngspice runs to each, the resistor segment's mismatch and the
30-sample check, about 12 s.
