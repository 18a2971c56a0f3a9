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
   at the diode's VGS and at its own VDS, so a tail at 0.27 V carries less than its ratio. The tail
   and sink ratios come from the fold trade (The folding current), and the PMOS sources' ratio is
   the least that leaves the CMFB part at most its balanced current.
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
it was taken at, so the passes go on until the sizes file no longer changes or returns to sizes
it had before (at most five passes). The second happens when a cascode bias diode's finger lies
at a step of the 0.05 µm grid, and the stage keeps the sizes it met again. The beta multiplier is left alone, because its two devices share the same finger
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

## The folding current

In a folded cascode each input device's signal current must stay below the current of its folding
branch, or the cascode on that side turns off and the output clips. With the first sizes this
happened in `lin_ota` at 0.4 Vpp, twice the test amplitude, where each input device carried
153 µA at 2.45 mS against 80 µA in its folding branch. Every `gmc_ota` is now sized for a largest
input of 0.4 Vpp, differential, at its block's input.

The spec names that input and, for each block on the core, the largest share of it that reaches
an input pair's gates (its gate weight): 1/3 for `ref_ota`'s divider and 0.49 for `lin_ota`, whose
aux gate sees k2 at the top of the balance range (0.465 on the present network) and whose main gate
sees α (0.402). The core is one cell for both blocks, so it is sized for the larger weight, and the
`lin_ota` stage then holds its own two gates to the rule (The first lin_ota network).

The signal current comes from the pair's chart at each corner, not from gm. With ±vid/2 on the two
gates about the rest VGS, both gates are moved together until the two drain currents again add up
to the tail, as the common source does, and the signal current is half their difference. Over the
folding branch's current (the sink's) this is the fold ratio, which must be at most 0.8 at every
corner. A DC sweep of the pair in ngspice, two nfet_01v8_lvt at the sized width on the tail current
of tt, agrees with the charts within 3 % at 60 and 100 mV (tests/size.test, fold-pair-hand).

The supply budget of a `gmc_ota` (0.52 mA) binds. More folding current at the first pair current
would have cost 27 µA per side and step of the sink ratio, so the stage trades the pair's current
against the folding current. It sizes a core at every tail ratio from 17 to 23 with every sink
ratio from 6 to 12, the PMOS sources following, and for each finds the largest input at which every
fold ratio stays at or under 0.8 (at most 1 Vpp) and the reference's noise from ngspice. Of the
cores that meet every current budget and the headroom floor, it takes the one that reaches the
largest input up to 0.4 Vpp, then the least noise, then the least current. From `make sizes`, with
the gate weight 0.49 (a selection of the 49 rows):

| tail | sink | PMOS sources | pair (µA) | folding branch (µA) | `gmc_ota` (mA) | largest input (Vpp) | noise (nV/√Hz) | fits |
|---|---|---|---|---|---|---|---|---|
| 23 | 6 | 13 | 153.3 | 80.0 | 0.506 | 0.223 | 29.6 | yes (the first sizes) |
| 23 | 7 | 14 | 153.3 | 93.3 | 0.533 | 0.265 | 30.0 | no |
| 20 | 8 | 14 | 133.3 | 106.6 | 0.520 | 0.365 | 32.1 | yes |
| 19 | 8 | 13 | 126.6 | 106.6 | 0.506 | 0.397 | 33.1 | yes |
| 19 | 9 | 14 | 126.6 | 120.0 | 0.533 | 0.471 | 33.6 | no |
| 18 | 8 | 13 | 120.0 | 106.6 | 0.493 | 0.423 | 33.7 | yes, chosen |
| 18 | 9 | 14 | 120.0 | 120.0 | 0.520 | 0.509 | 34.3 | yes |
| 17 | 8 | 12 | 113.3 | 106.6 | 0.480 | 0.467 | 35.0 | yes |

The input is what the swing costs in noise. The pair falls from 153 to 120 µA and its gm from 2.45
to 1.94 mS, and the sinks, whose current rose by a third, now give 40 % of the transistor noise.
The reference's predicted noise rises from 29.6 to 33.7 nV/√Hz, and `lin_ota`'s from 29.7 to 32.5
on the schematic budgets, within their 36.5. The fold ratios of the chosen core at 0.4 Vpp:

| corner | `ref_ota` (weight 1/3) | core limit (weight 0.49) | `lin_ota` main (α 0.402) | `lin_ota` aux (k2 0.465) |
|---|---|---|---|---|
| tt | 0.561 | 0.765 | 0.657 | 0.736 |
| ss | 0.556 | 0.760 | 0.652 | 0.731 |
| ff | 0.566 | 0.770 | 0.662 | 0.741 |
| sf | 0.561 | 0.765 | 0.657 | 0.736 |
| fs | 0.560 | 0.764 | 0.656 | 0.736 |

The rule holds up to 0.423 Vpp at the core's weight. The gate weight of 0.49 leaves room for a
network of slightly higher k2. At 0.47, the aux gate's own weight rounded up, the trade took the
19 and 8 core (126.6 µA in the pair), where no network met every `lin_ota` budget, the aux CMFB
row and the fold rule together.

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
| gmc_ota.in | nfet_01v8_lvt | 119.96 | 16.17 | 1.42 | 45/0.5 | 9 | 1.939 | 0.144 | 41.2 % |
| gmc_ota.tail | nfet_01v8 | 239.91 | 11.88 | 2.61 | 151.2/2 | 18 | 2.851 | 0.165 | |
| gmc_ota.src_p | pfet_01v8 | 178.94 | 6.47 | 17.9 | 130/2 | 13 | 1.158 | 0.298 | 14.0 % |
| gmc_ota.src_c | pfet_01v8 | 47.65 | 8.28 | 11.4 | 15/0.5 | 3 | 0.395 | 0.254 | 5.3 % |
| gmc_ota.casc_p | pfet_01v8 | 106.63 | 10.48 | 6.72 | 55/0.5 | 11 | 1.118 | 0.214 | |
| gmc_ota.casc_n | nfet_01v8 | 106.63 | 12.20 | 2.88 | 20/0.5 | 4 | 1.301 | 0.169 | |
| gmc_ota.sink | nfet_01v8 | 106.63 | 11.88 | 2.61 | 67.2/2 | 8 | 1.267 | 0.165 | 39.6 % |
| gmc_ota.cm_in | nfet_01v8_lvt | 19.85 | 14.97 | 1.84 | 6/0.5 | 3 | 0.297 | 0.152 | |
| gmc_ota.cm_tail | nfet_01v8 | 39.69 | 11.81 | 2.64 | 25.2/2 | 3 | 0.469 | 0.165 | |
| gmc_ota.cm_load | pfet_01v8 | 19.85 | 7.79 | 12.6 | 5/0.5 | 2 | 0.155 | 0.263 | |

The bias resistor is 5 segments of 1.41 × 5.6 µm, 7838 Ω against 7836 Ω ideal, for 13.99 µA at
K = 16. The tail and sink ratios (18 and 8) come from the fold trade (The folding current), and
the PMOS sources' ratio (13) is the least at which the CMFB part needs at most the 59.5 µA of its
error amplifier balanced. The stage predicts 47.6 µA for it, and because ngspice's PMOS sources at
their VDS carry about 4 % less than the charts, the loop settles with the output common mode
6.6 to 13.3 mV below VCM in the extracted `ref_ota`. Rounded to the nearest ratio instead (12),
the same core gave −45.6 to −51.6 mV, past our own row of ±50 mV.

| budget (plan) | predicted | budget | specification |
|---|---|---|---|
| `gmc_ota` from VDD | 0.493 mA | 0.52 mA | |
| `gmc_bias` | 0.070 mA | 0.10 mA | |
| `ref_ota` | 0.563 mA | 0.62 mA | |
| `ref_ota` × 1.25 (low resistors) | 0.704 mA | | 0.8 mA |

Headroom (V), from the same run:

| corner | stack | tail | sink | source | output low | output high |
|---|---|---|---|---|---|---|
| tt | 0.753 | 0.101 | 0.104 | 0.088 | 0.361 | 0.200 |
| ss | 0.747 | 0.074 | 0.105 | 0.087 | 0.358 | 0.196 |
| ff | 0.760 | 0.128 | 0.104 | 0.089 | 0.365 | 0.203 |
| sf | 0.752 | 0.137 | 0.106 | 0.084 | 0.360 | 0.203 |
| fs | 0.754 | 0.065 | 0.103 | 0.092 | 0.362 | 0.196 |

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

At the pair's 120.0 µA, from the same run (noise and IM3 are the reference's predictions, the
tail margin is at tt):

| gm/ID | IC | VGS (V) | W (µm) | VDSsat (V) | tail margin (V) | noise (nV/√Hz) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|
| 10 | 5.14 | 0.734 | 12.5 | 0.198 | 0.001 | 43.9 | −61.7 |
| 12 | 3.40 | 0.696 | 18.8 | 0.176 | 0.039 | 40.3 | −57.3 |
| 14 | 2.26 | 0.665 | 28.3 | 0.160 | 0.070 | 36.7 | −53.5 |
| 16 | 1.48 | 0.636 | 43.4 | 0.146 | 0.099 | 34.0 | −50.3 |
| 18 | 0.92 | 0.608 | 69.6 | 0.134 | 0.127 | 31.8 | −47.4 |
| 20 | 0.52 | 0.578 | 122.9 | 0.123 | 0.157 | 30.1 | −44.8 |
| 22 | 0.25 | 0.542 | 261.4 | 0.114 | 0.192 | 28.7 | −42.6 |

We keep gm/ID = 16 (IC = 1.5). It is the strongest inversion whose tail keeps 50 mV at fs, where
the margin is 37 mV under tt's: at gm/ID = 14 the tail would keep about 34 mV there and the stage
would refuse the design. Going weaker lowers the noise slowly (1.4 nV/√Hz to gm/ID = 18) but costs
3 dB of IM3 in each OTA, which is what the canceller must remove, and 60 % more pair width and gate
capacitance. It would also raise the pair's signal current per volt of input, and the fold ratio
with it.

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
| tt | 0.556 / 0.555 | 33.89 / 34.66 | 69.0 / 64.9 | −50.13 / −50.54 | +0.7 / −10.0 |
| ss | 0.562 / 0.558 | 33.97 / 34.81 | 69.0 / 64.6 | −50.49 / −50.86 | +1.7 / −6.6 |
| ff | 0.549 / 0.552 | 33.84 / 34.52 | 69.3 / 65.4 | −49.79 / −50.25 | −0.3 / −13.3 |
| sf | 0.550 / 0.556 | 33.92 / 34.56 | 68.8 / 64.7 | −50.03 / −50.51 | +8.1 / −9.5 |
| fs | 0.560 / 0.553 | 33.90 / 34.79 | 69.7 / 65.5 | −50.25 / −50.59 | −6.9 / −10.7 |

The area is 18735 µm² (limit 30000), and the worst supply drop 1.37 mV on VSS and 3.49 mV on VDD.
With the core in weak inversion the supply current moves by 2 % over the process corners instead
of 13 %. The noise rose from 30.5 nV/√Hz with the first fold current to 34.7 nV/√Hz after
extraction, the price of the larger input (The folding current). The output common mode sits 7 to
13 mV below VCM after extraction, against ±50 mV in our own row. The stage predicts the CMFB part
12 µA under the error amplifier's balanced current, and the longer PMOS sources at 0.36 V read
4 % under the charts, which the loop takes out of MC1 and MC2. With the first fold current the
part was predicted 5 µA short and the output sat 25 to 33 mV low.

The crossings of passives against transistors and the two temperatures, on the extracted netlist
(`signoff sim signoff/ref_ota_crossings.toml ota`):

| corner | supply (mA) | output CM (mV) | CMFB PM (°) | IM3 (dBc) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| ss, R and C low | 0.666 | −6.8 | 64.9 | −52.2 | 32.5 |
| ss, R and C high | 0.483 | −7.0 | 64.6 | −49.9 | 36.9 |
| ff, R and C low | 0.660 | −13.2 | 65.2 | −51.5 | 32.2 |
| ff, R and C high | 0.478 | −13.5 | 65.7 | −49.3 | 36.6 |
| sf, R and C low | 0.665 | −10.7 | 64.9 | −51.7 | 32.3 |
| sf, R and C high | 0.482 | −9.4 | 64.8 | −49.6 | 36.6 |
| fs, R and C low | 0.661 | −9.9 | 65.6 | −51.9 | 32.5 |
| fs, R and C high | 0.479 | −11.3 | 65.6 | −49.6 | 36.8 |
| tt, −40 °C | 0.455 | −12.4 | 65.3 | −46.8 | 29.9 |
| tt, 85 °C | 0.638 | −7.5 | 64.9 | −53.2 | 38.7 |

Every binding row holds at every crossing. The worst supply current is 0.666 mA at ss with low
resistors, 17 % under the row, because the weak-inversion core's current hardly moves with the
process corner. The noise comes closest to its row at 85 °C (38.7 nV/√Hz) and with high
resistors (36.9 nV/√Hz), where the first fold current gave 34.1 and 32.4. `gmc_bias` did not
change with the fold current, so its start-up runs stand: the bias after the ramp stays between
48.5 µA and 91.8 µA over the 45 runs (`signoff sim signoff/ref_ota_crossings.toml startup` on the
earlier sizes), and the start-up ratio is 1 in all of them.

### Prediction against simulation

The sizing stage's figures at tt against one ngspice run of the committed schematic
(tests/size.test, size-core-2 to size-core-6 and size-core-9):

| figure | predicted | ngspice | held to |
|---|---|---|---|
| supply current | 0.563 mA | 0.556 mA | 2 % |
| pair current | 119.96 µA | 118.58 µA | 2 % |
| pair gm | 1.939 mS | 1.930 mS | 2 % |
| pair VGS | 0.634 V | 0.631 V | 10 mV |
| noise at 10 MHz | 33.7 nV/√Hz | 33.9 nV/√Hz | 15 % |
| CMFB unity frequency (0.379 mS into 1.15 pF) | 52.4 MHz | 51.2 MHz | 15 % |
| sinks' VDS | 0.269 V | 0.264 V | 20 mV |
| PMOS sources' VDS | 0.386 V | 0.364 V | 40 mV |
| IM3 | −50.02 dBc | −50.13 dBc | not held |

Of the predicted noise, 25.0 nV/√Hz comes from the transistors and 4.7 nV/√Hz of that is flicker
noise, most of it from the sinks, which now carry a third more current. The divider gives 20.5,
the load 8.9 and the sense resistors 2.8 nV/√Hz. The IM3 prediction is the pair alone, and the
folding nodes, cascodes and tail move it by 0.1 dB. The PMOS sources sit 22 mV under the VDS
asked for. Their cascode's body bias (0.355 V) lies past the charts' 0.3 V, where the stage
extends the charts straight, and the PMOS bias diode runs at IC = 68 on one 1 µm finger, whose
finger factor is 1.17.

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
that step 4 adds, 36.5 in all), hold the aux CMFB loop at or below −7 dB (finding 21, which
leaves a 3σ mismatch sample under the row's −6 dB), realize k2 within 0.5 %, and keep its main
gate (α) and its aux gate at the top of the balance range (k2 + 4.5 %) at or under the largest
gate weight that the core's fold rule allows at 0.4 Vpp (0.518). Of those we take the least α, because the OTAs' fifth-order residue grows as α⁴, and
among the networks within 5 % of it the highest input resistance, because the stages that drive
lin_ota must carry it.

Candidates, from `make sizes` (`lucid-gmc size specs/lin_ota.tcl`). Segment counts are R1, R2,
R, divider top and bottom; noise in nV/√Hz at 10 MHz on the schematic; the residue is the
third-order term left by rounding k2, as a share of the main OTA's own:

| network | segments | k1 | u | k2 | α | Geff (mS) | residue | transistors | resistors | total | Rin (kΩ) | aux CMFB (dB) | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dissertation's point | 1 2 9 13 10 | 0.877 | 1.010 | 0.435 | 0.438 | 0.849 | 0.9 % | 27.1 | 30.9 | 41.7 | 2.73 | −3.0 | no |
| least α, u 0.6 to 0.8, chosen | 1 1 2 5 4 | 0.730 | 0.739 | 0.444 | 0.402 | 0.780 | 0.2 % | 25.8 | 18.3 | 32.5 | 2.33 | −10.1 | yes |

No network with u under 0.6 or over 0.8 meets every budget and the fold rule with this core. The
dissertation's point as built (R2 = 2·R1, u = 1) misses the transistor and resistor budgets and
the aux CMFB row. The chosen network is R1 = R2 = 827 Ω, R = 1.65 kΩ and an aux divider of 5 and
4 segments (k2 = 0.444, against 0.4446 for an exact null). Its noise is 25.8 nV/√Hz from the
transistors (main 20.8, aux 15.3) and 18.3 from the resistors, 32.5 in all, and 34.8 with the 1.07
that extraction added on `ref_ota`, under the 40 nV/√Hz row. Its differential input resistance is
2.33 kΩ. The supply current is two cores and one bias, 1.056 mA against 1.25 mA, and 1.320 mA at
the low-resistor rise against the 1.6 mA row. At 0.4 Vpp the fold ratio is at most 0.662 at the
main gate and 0.741 at the aux gate with the balance code at the top (ff).

With the first fold current (153 µA in the pair, gm 2.45 mS) the stage chose 2 3 1 5 4 (u 0.630,
α 0.382, 29.7 nV/√Hz, 3.94 kΩ). The pair's lower gm lowers u for the same resistors, so the
null asks for more load on the aux output (R doubled) and the summing resistors halve. R1 halved
also halves the tap's resistance to the Rc network, whose phase step is correspondingly smaller
("lin_ota: the linearized OTA", Rc phase ladder).

The first network of the first tool sizes was 1 1 2 5 3 (u = 0.956, α = 0.372). With the core
of the first fold current its null asked for k2 = 0.3825, which 5 and 3 segments miss by 2 %
against the 0.5 % the stage allows, and the nearest divider that met it (13 and 8 segments) put
the resistors at 31.4 nV/√Hz.

The ideal relation with the same resistors would ask for k2 = 0.202 (with its own k1 = 0.500 and
u = 1.371), because it ignores R2's load on the aux output and the input's feed-through to it. In tests/network.test the resistors and
behavioral OTAs in ngspice give α and the input resistance within 0.1 % and the resistors' noise
within 1 % of the solution. At 5 mV per tone the solved k2 is the null (−151 dBc), and k2 3 % off
either way or the ideal relation's k2 gives −104 and −89 dBc. At 50 mV per tone the best k2 lies
a little below the solved one (−68.7 dBc at 0.97·k2 against −71.2 dBc), because the fifth-order
term of one cubic acting on the other moves it. That case is a listed miss, and the balance trim
of step 4 searches around the solved k2.

## Run time

One `lucid-gmc size specs/ref_ota.tcl` takes 72 s on this machine, and one of specs/lin_ota.tcl
86 s, which sizes the core again, measures its own segment and searches 1728 networks. Each takes
the resistor segments and their mismatch, the passes of device runs, the final noise run, the
30-sample check of the bias and the chart lookups, and now the fold trade: 49 cores sized from the
charts, their fold ratios and headroom at five corners, and one ngspice noise run for their
devices. Before the fold trade the two took about 30 and 21 s. `make sizes-check` runs both, one
after the other, in CI.
