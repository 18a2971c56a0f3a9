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
   least of the spec's ratios (4, 8, 16 and 32) at which every bias current meets the spread the
   spec asks for (see The bias spread).
2. The bias cell's mirror diodes (`core_p`, `diode_n`) are sized from their gm/ID at that current.
3. Every mirror keeps its diode's length and a finger ratio. Its current is read from its own chart
   at the diode's VGS and at its own VDS, so a tail at 0.27 V carries less than its ratio. The tail
   and sink ratios come from the fold trade (The folding current), and the PMOS sources' ratio is
   the least that leaves the CMFB part at most its balanced current.
4. The pair, the cascodes and the CMFB amplifier are sized from their gm/ID at the currents that
   step 3 gives, and the CMFB part of the PMOS sources is a mirror of the error amplifier's load.
5. The cascode bias diodes are sized for the VGS that leaves the sinks and the PMOS sources the
   VDS the spec asks for, 0.27 V and 0.38 V. At tt ngspice gives them 0.264 V and 0.378 V
   (Prediction against simulation).

The charts hold 5 µm fingers, except for the bias core's nfet_01v8_lvt at L = 4 µm, which is
charted at its own 26.8 µm finger. Its model bin (W ≥ 7 µm) is not the 5 µm one, and with the 5 µm
chart the beta multiplier's current came out 2.4 % under the stage's prediction. At the same VGS,
ngspice gives other finger widths up to 13 % less current (the 2 µm fingers of the CMFB pair and
the 1 µm NMOS cascode diode) or up to 10 % more (the 2.5 µm fingers of the CMFB load). So the stage
runs in passes. After each pass ngspice simulates every role at its chart VGS, and the ratio of its
current to the charts' (the finger factor) scales each mirror's current by its ratio to the
diode's and sets the width of the two cascode bias diodes. A factor depends on the width it was
taken at, so the passes go on until the sizes file no longer changes or returns to sizes it had
before (at most five passes). The second happens when a cascode bias diode's finger lies at a step
of the 0.05 µm grid, and the stage keeps the sizes it met again. The beta multiplier is left alone,
because its two devices share the same finger width and its current depends only on their VGS
difference. Every mirror now has the finger width of its diode (8.4 µm for the NMOS mirrors, 10 µm
for the PMOS ones), so its ratio does not carry a difference of finger factors between corners.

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
aux gate sees k2 at the top of the balance range (0.476 on the present network) and whose main gate
sees α (0.403). The core is one cell for both blocks, so it is sized for the larger weight, and the
`lin_ota` stage then holds its own two gates to the rule (The first lin_ota network).

The signal current comes from the pair's chart at each corner, not from gm. With ±vid/2 on the two
gates about the rest VGS, both gates are moved together until the two drain currents again add up
to the tail, as the common source does, and the signal current is half their difference. Over the
folding branch's current (the sink's) this is the fold ratio, which must be at most 0.8 at every
corner. A DC sweep of the pair in ngspice, two nfet_01v8_lvt at the sized width on the tail current
of tt, agrees with the charts within 3 % at 60 and 100 mV (tests/size.test, fold-pair-hand).

The supply budget of a `gmc_ota` (0.52 mA) binds. More folding current at the first pair current
would have cost about 26 µA per OTA and step of the sink ratio, so the stage trades the pair's
current against the folding current. It sizes a core at every tail ratio from 17 to 23 with every
sink ratio from 6 to 12, the PMOS sources following, and for each finds the largest input at which
every fold ratio stays at or under 0.8 (at most 1 Vpp) and the reference's noise from ngspice. Of
the cores that meet every current budget and the headroom floor, it takes the one that reaches the
largest input up to 0.4 Vpp, then the least noise, then the least current. From
`lucid-gmc size specs/ref_ota.tcl`, as `make sizes` runs it, with the gate weight 0.49 (a selection
of the 49 rows):

| tail | sink | PMOS sources | pair (µA) | folding branch (µA) | `gmc_ota` (mA) | largest input (Vpp) | noise (nV/√Hz) | fits |
|---|---|---|---|---|---|---|---|---|
| 23 | 6 | 13 | 152.6 | 79.6 | 0.504 | 0.223 | 25.8 | yes (the first sizes) |
| 23 | 7 | 14 | 152.6 | 92.9 | 0.530 | 0.265 | 26.3 | no |
| 20 | 8 | 14 | 132.7 | 106.1 | 0.517 | 0.365 | 28.6 | yes |
| 19 | 8 | 13 | 126.0 | 106.1 | 0.504 | 0.396 | 29.8 | yes |
| 19 | 9 | 14 | 126.0 | 119.4 | 0.530 | 0.471 | 30.4 | no |
| 18 | 8 | 13 | 119.4 | 106.1 | 0.491 | 0.422 | 30.4 | yes, chosen |
| 18 | 9 | 14 | 119.4 | 119.4 | 0.517 | 0.509 | 31.1 | yes |
| 17 | 8 | 12 | 112.8 | 106.1 | 0.477 | 0.467 | 31.9 | yes |

The larger input is paid for in noise. The pair falls from 153 to 119 µA and its gm from 2.45 to
1.93 mS, and the sinks, whose current rose by a third, now give 40 % of the transistor noise. The
reference's predicted noise rises from 25.8 to 30.4 nV/√Hz, and `lin_ota`'s is 30.8 nV/√Hz on the
schematic budgets, within their 36.5. The fold ratios of the chosen core at 0.4 Vpp:

| corner | `ref_ota` (weight 1/3) | core limit (weight 0.49) | `lin_ota` main (α 0.403) | `lin_ota` aux (k2 0.476) |
|---|---|---|---|---|
| tt | 0.562 | 0.765 | 0.659 | 0.749 |
| ss | 0.557 | 0.760 | 0.654 | 0.744 |
| ff | 0.566 | 0.770 | 0.664 | 0.754 |
| sf | 0.562 | 0.766 | 0.659 | 0.749 |
| fs | 0.561 | 0.765 | 0.658 | 0.748 |

The rule holds up to 0.422 Vpp at the core's weight. The gate weight of 0.49 covers the aux gate at
the top of the present balance range (0.476). With the weight at 0.47, the aux gate's weight of the
earlier range rounded up, the trade took the 19 and 8 core (126.6 µA in the pair), where no network
met every `lin_ota` budget, the aux CMFB row and the fold rule together.

## Sizes at tt

From `make sizes` (`lucid-gmc size specs/ref_ota.tcl`):

| role | device | ID (µA) | gm/ID | IC | W/L (µm) | nf | gm (mS) | VDSsat (V) | noise share |
|---|---|---|---|---|---|---|---|---|---|
| gmc_bias.core_n | nfet_01v8_lvt | 13.93 | 13.37 | 3.63 | 26.8/4 | 1 | 0.186 | 0.179 | |
| gmc_bias.core_nk | nfet_01v8_lvt | 13.93 | 25.39 | 0.11 | 857.6/4 | 32 | 0.354 | 0.109 | |
| gmc_bias.core_p | pfet_01v8 | 13.93 | 6.71 | 15.9 | 10/2 | 1 | 0.093 | 0.285 | |
| gmc_bias.out_p | pfet_01v8 | 13.93 | 6.71 | 15.9 | 10/2 | 1 | 0.093 | 0.285 | |
| gmc_bias.diode_n | nfet_01v8 | 13.93 | 11.93 | 2.60 | 8.4/2 | 1 | 0.166 | 0.165 | |
| gmc_bias.casc_pd | pfet_01v8_lvt | 13.93 | 3.98 | 67.0 | 1.55/1 | 1 | 0.055 | 0.502 | |
| gmc_bias.casc_nd | nfet_01v8 | 13.93 | 3.48 | 24.9 | 1/2 | 1 | 0.048 | 0.337 | |
| gmc_ota.in | nfet_01v8_lvt | 119.40 | 16.19 | 1.42 | 45/0.5 | 9 | 1.933 | 0.144 | 41.1 % |
| gmc_ota.tail | nfet_01v8 | 238.79 | 11.91 | 2.60 | 151.2/2 | 18 | 2.844 | 0.165 | |
| gmc_ota.src_p | pfet_01v8 | 178.11 | 6.49 | 17.9 | 130/2 | 13 | 1.155 | 0.298 | 14.0 % |
| gmc_ota.src_c | pfet_01v8 | 47.42 | 8.30 | 11.3 | 15/0.5 | 3 | 0.393 | 0.253 | 5.3 % |
| gmc_ota.casc_p | pfet_01v8_lvt | 106.13 | 10.63 | 6.16 | 80/0.5 | 16 | 1.128 | 0.209 | |
| gmc_ota.casc_n | nfet_01v8 | 106.13 | 12.22 | 2.86 | 20/0.5 | 4 | 1.297 | 0.169 | |
| gmc_ota.sink | nfet_01v8 | 106.13 | 11.91 | 2.60 | 67.2/2 | 8 | 1.264 | 0.165 | 39.6 % |
| gmc_ota.cm_in | nfet_01v8_lvt | 19.75 | 14.99 | 1.83 | 6/0.5 | 3 | 0.296 | 0.152 | |
| gmc_ota.cm_tail | nfet_01v8 | 39.51 | 11.83 | 2.62 | 25.2/2 | 3 | 0.467 | 0.165 | |
| gmc_ota.cm_load | pfet_01v8 | 19.75 | 7.81 | 12.6 | 5/0.5 | 2 | 0.154 | 0.263 | |

The bias resistor is 7 segments of 1.41 × 5.28 µm, 10457 Ω against 10415 Ω ideal, for 13.93 µA at
K = 32. The segment length comes from the spec. It is trimmed so that the core current in ngspice
stays at the earlier design's, 13.8 µA at tt (Prediction against simulation), which keeps the
supply current at or under its earlier figure. The tail and sink ratios (18 and 8) come from the
fold trade (The folding current), and the PMOS sources' ratio (13) is the least at which the CMFB
part needs at most the 59.3 µA of its error amplifier balanced. The stage predicts 47.4 µA for it,
and because ngspice's PMOS sources at their VDS carry about 4 % less than the charts, the loop
settles with the output common mode a little off VCM. On the schematic at tt it sits 1.7 mV above
VCM (Prediction against simulation), and the extracted `ref_ota` with the core of commit 950d77e
put it 6.6 to 13.3 mV below (ref_ota with the tool's sizes). An earlier core with the ratio rounded
to the nearest instead (12) gave −45.6 to −51.6 mV, past our own row of ±50 mV.

| budget (plan) | predicted | budget | specification |
|---|---|---|---|
| `gmc_ota` from VDD | 0.491 mA | 0.52 mA | |
| `gmc_bias` | 0.070 mA | 0.10 mA | |
| `ref_ota` | 0.560 mA | 0.62 mA | |
| `ref_ota` × 1.25 (low resistors) | 0.700 mA | | 0.8 mA |

Headroom (V), from the same run:

| corner | stack | tail | sink | source | output low | output high |
|---|---|---|---|---|---|---|
| tt | 0.760 | 0.102 | 0.104 | 0.081 | 0.362 | 0.213 |
| ss | 0.761 | 0.075 | 0.105 | 0.065 | 0.359 | 0.232 |
| ff | 0.757 | 0.128 | 0.103 | 0.101 | 0.365 | 0.188 |
| sf | 0.769 | 0.137 | 0.105 | 0.058 | 0.361 | 0.244 |
| fs | 0.755 | 0.066 | 0.103 | 0.117 | 0.363 | 0.173 |

The stack margin is 1.8 V less the four saturation voltages of an output branch and twice the
0.1 V output swing. The tail margin is VCM less the pair's VGS and the tail's VDSsat. The sink and
source margins are their VDS over their VDSsat, and the output margins are the room from the
output common mode to each side's cascode, less the swing. fs, where the pair's threshold is
highest, sets the tail's margin. The PMOS sources' margin moves with the corner more than it did
with pfet_01v8 cascodes (84 to 92 mV at commit 950d77e), from 58 mV at sf to 117 mV at fs.

The check runs at 1.8 V. At 1.62 V, with pfet_01v8 cascodes, the NMOS MB7 that sinks the current
of the PMOS cascode's bias diode MB8 had only VDD − 1.5 V across it and left saturation at every
corner. The PMOS sources then kept only 25 mV at ss and −40 °C under the two tones, and the OTA's
Gm over half its pair's gm (the fold share of `benches/gm_r.tcl`) fell from 0.963 to 0.856. The
PMOS cascodes (`casc_p`) and their bias diode (`casc_pd`, MB8) are therefore pfet_01v8_lvt, which
lowers the cascode gate's VSG by about 0.35 V and gives that room to MB7. `casc_p` keeps its gm/ID
of 10.6 at 16 fingers (80/0.5 µm), and `casc_pd` is one 1.55/1 µm finger.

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
from one ngspice run of 100 units of its segment under the kit's mismatch models, 1.06 % per unit
of 1.41 × 5.28 µm, divided by the root of the number of units.

The core's sensitivities come from the charts. The stage solves the beta-multiplier equation
again with the diode's threshold 1 mV up, with its PMOS mirror's ratio 1 % up and with the
resistor 1 % up. Each OTA current then follows its path. A PMOS copy (`src_p`) carries the core
current times its own ratio to the PMOS diode MB4, and an NMOS copy (`tail`, `sink`, `cm_tail`)
carries the current of MB5 times its ratio to the NMOS diode MB6. Note that MB4's offset reaches a
copy twice, through the core's mirror and through the copy's own ratio, so the stage adds the
terms per device and not per stage, which would leave that correlation out.

The spec asks for at most 2.2 %. The requirement is 3 %, and 2.2 % leaves room for the scatter of
a 30-sample estimate (about 13 % of the sigma) and for the prediction's own error. The first step
there moved the PMOS and NMOS mirrors to L = 2 µm at the same gm/ID as before, so their gates have
four times the area for the same current and the same headroom, and the core to nfet_01v8 at
L = 2 µm, whose matching constant is 40 % below the lvt device's. The mirrors stay there. The core
is back in the pair's nfet_01v8_lvt for Gm·R (see Gm·R), at L = 4 µm and gm/ID 13.5, and its larger
constant is paid for in area and in K. MB1 is one 26.8/4 µm finger, whose 107 µm² give the same
0.53 mV as the 40 µm² nfet_01v8 diode of commit 950d77e. K went from 16 to 32, because at K = 16 the
tail would spread by 2.21 % and the CMFB tail by 2.27 %, over the spec and over the 2.08 % of the
tail with the earlier core.

| device | role | W/L (µm) | area (µm²) | σ threshold (mV) | first sizes: W/L, σ (mV) |
|---|---|---|---|---|---|
| MB1 | core diode, `core_n` | 26.8/4 lvt | 107 | 0.53 | 2/0.5 lvt, 5.46 |
| MB2 | core, K times MB1, `core_nk` | 857.6/4 lvt | 3430 | 0.09 | 8/0.5 lvt, 2.73 |
| MB3, MB4 | core PMOS mirror, `core_p` | 10/2 | 20 | 1.31 | 5/1, 2.62 |
| MB5, MB9 | PMOS copies to the bias branches, `out_p` | 10/2 | 20 | 1.31 | 5/1, 2.62 |
| MB6, MB7 | NMOS diode, `diode_n` | 8.4/2 | 17 | 0.84 | 5/1, 1.62 |
| MT | tail, `tail` | 151.2/2 | 302 | 0.19 | 120/1, 0.31 |
| MN1, MN2 | sinks, `sink` | 67.2/2 | 134 | 0.29 | 30/1, 0.63 |
| MP1, MP2 | fixed PMOS sources, `src_p` | 130/2 | 260 | 0.36 | 72/1, 0.69 |
| MET | CMFB tail, `cm_tail` | 25.2/2 | 50 | 0.47 | 15/1, 0.90 |

The core's fingers are 26.8 µm wide and not 6.7 µm because of the area. With MB2 in 128 fingers of
6.7 µm, `ref_ota` was drawn at 51223 µm² against its 30000 µm² row, and with 26.8 µm fingers it is
25075 µm², and 25412 µm² with the wider start-up pull-down (the row `ref_area` of
signoff/ref_ota.toml).

The stage tries each K on a pass from the charts alone and takes the least one that meets the
spread. From `make sizes`, one sigma in %:

| K | voltage across RB (mV) | core | tail | sink | src_p | cm_tail |
|---|---|---|---|---|---|---|
| 4 | 73.0 | 1.98 | 2.81 | 2.82 | 2.50 | 2.85 |
| 8 | 95.1 | 1.41 | 2.49 | 2.51 | 2.06 | 2.55 |
| 16 | 121.6 | 1.10 | 2.21 | 2.23 | 1.74 | 2.27 |
| 32 (chosen) | 145.7 | 0.91 | 2.06 | 2.07 | 1.55 | 2.11 |

At K = 32 the reference current moves 0.72 % per mV of the core's threshold offset, 0.53 % per %
of its PMOS mirror's ratio and −1.24 % per % of its resistor. The parts of each current, in %:

| current | MB1 | MB2 | MB3 | MB4 | MB5 | MB6 | own device | RB | total |
|---|---|---|---|---|---|---|---|---|---|
| core (MB4) | 0.38 | 0.07 | 0.46 | 0.46 | | | | 0.50 | 0.91 |
| tail | 0.38 | 0.07 | 0.46 | 1.34 | 0.88 | 1.00 | 0.23 | 0.50 | 2.06 |
| sink | 0.38 | 0.07 | 0.46 | 1.34 | 0.88 | 1.00 | 0.34 | 0.50 | 2.07 |
| src_p | 0.38 | 0.07 | 0.46 | 1.31 | | | 0.24 | 0.50 | 1.55 |
| cm_tail | 0.38 | 0.07 | 0.46 | 1.34 | 0.88 | 0.99 | 0.56 | 0.50 | 2.11 |

MB4 is the largest part, because it is both the core's mirror and the reference of every copy.
Doubling K from 16 to 32 takes only 0.15 % off the tail, and the next step would be more current
or more area in MB4 and MB5.

The stage checks its prediction in one ngspice run of 30 copies of `gmc_bias` as the netlist stage
writes it, each driving a copy of the tail, a sink, a PMOS source and the CMFB tail at the VDS
their specs name, under the kit's mismatch models at tt with a fixed seed. Each copy draws its own
sample. `tests/size.test` holds every current within 35 % of its prediction (spread-monte-carlo)
and under 3 % (spread-within), and a second simulation, a 1 mV source in series with MB1's gate,
holds the core's sensitivity within 15 % of the charts' (spread-sensitivity-sim).

| current | predicted | 30 samples | nfet_01v8 core (commit 950d77e): predicted, 30 samples | first sizes: predicted, 30 samples |
|---|---|---|---|---|
| tail | 2.06 % | 2.11 % | 2.08 %, 2.24 % | 11.42 %, 9.67 % |
| sink | 2.07 % | 2.09 % | 2.11 %, 2.17 % | 11.45 %, 9.81 % |
| src_p | 1.55 % | 1.73 % | 1.59 %, 1.82 % | 11.09 %, 9.79 % |
| cm_tail | 2.11 % | 2.28 % | 2.15 %, 2.26 % | 11.48 %, 9.72 % |

The column of the nfet_01v8 core holds this note's figures at commit 950d77e. The first sizes'
column is the same stage on the spec of those sizes (commit e553eca, with `k {4} spread 0.2` added).
Thirty samples estimate a sigma to about 13 %, and an earlier DC run of the first sizes with 30
seeds gave 11.4 % for the tail.

### Gm·R

The weights of `lin_ota`'s network are resistor ratios, so its null stays put only while each
OTA's Gm times a res_high_po unit (Gm·R) does. A beta multiplier holds gm·R of its own device, and
only at a fixed inversion level. A resistor corner moves the current and with it the inversion
level, which moves gm·R as well.

The nfet_01v8 core of commit 950d77e was not the pair's device, and the pair's gm did not follow
1/R over temperature. Gm·R at tt moved by −3.0 % at −40 °C and +2.1 % at 85 °C, and by −3.0 and
+2.3 % with the resistors low and high. The core is now the pair's nfet_01v8_lvt, with MB1 at
IC 3.6, about 2.5 times the pair's 1.42. At that ratio the pair's gm·R is stationary against the
inversion level, and the resistor corners move Gm·R at tt by only −1.9 and +1.4 %. L = 4 µm keeps
the core's matching (The bias spread) and lowers the current's dependence on MB2's drain voltage.
The supply, from 1.62 to 1.98 V, moves Gm·R by ±1.0 %, against ±1.6 % with the same core at
L = 2 µm.

The bias resistor stays at the 1.41 µm width, where the process spread of Gm·R is ±0.7 %. At the
network unit's 2.85 µm width it came to ±1.0 %, because the 1.41 µm unit's width error partly
offsets the process corners.

`tclsh benches/gm_r.tcl` prints Gm·R of `lin_ota`'s OTAs with its parts at every corner and
crossing. The study and its tables are in "lin_ota: the linearized OTA", Crossings.

## The input pair's trade

At the pair's 119.4 µA, from the same run (noise and IM3 are the reference's predictions, the
tail margin is at tt):

| gm/ID | IC | VGS (V) | W (µm) | VDSsat (V) | tail margin (V) | noise (nV/√Hz) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|
| 10 | 5.14 | 0.734 | 12.4 | 0.198 | 0.002 | 41.5 | −61.7 |
| 12 | 3.40 | 0.696 | 18.7 | 0.176 | 0.039 | 37.6 | −57.3 |
| 14 | 2.26 | 0.665 | 28.2 | 0.160 | 0.071 | 33.8 | −53.5 |
| 16 | 1.48 | 0.636 | 43.2 | 0.146 | 0.099 | 30.8 | −50.3 |
| 18 | 0.92 | 0.608 | 69.3 | 0.134 | 0.127 | 28.4 | −47.4 |
| 20 | 0.52 | 0.578 | 122.3 | 0.123 | 0.157 | 26.3 | −44.8 |
| 22 | 0.25 | 0.542 | 260.2 | 0.114 | 0.193 | 24.8 | −42.6 |

We keep gm/ID = 16 (IC = 1.4). It is the strongest inversion whose tail keeps 50 mV at fs, where
the margin is 36 mV under tt's: at gm/ID = 14 the tail would keep about 35 mV there and the stage
would refuse the design. Going weaker lowers the noise slowly (2.4 nV/√Hz to gm/ID = 18) but costs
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
(The bias spread), the fold trade set the tail and sink ratios (The folding current), and Gm·R over
the crossings put the core back in the pair's device and the PMOS cascodes in pfet_01v8_lvt (Gm·R,
Sizes at tt), which gives the sizes at the top of this note.

## ref_ota with the tool's sizes

Schematic (`signoff sim signoff/ref_ota.toml ota --schematic`) and extracted, R and C (`signoff
run signoff/ref_ota.toml`, SIGNOFF PASS, build/signoff/ref_ota/spec/values.csv), schematic against
extracted:

| corner | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | IM3 (dBc) | output CM (mV) |
|---|---|---|---|---|---|
| tt | 0.557 / 0.562 | 30.58 / 31.51 | 71.6 / 66.9 | −50.14 / −50.75 | +1.7 / −9.4 |
| ss | 0.563 / 0.565 | 30.72 / 31.72 | 71.7 / 67.1 | −50.47 / −51.03 | +1.5 / −7.5 |
| ff | 0.550 / 0.558 | 30.47 / 31.32 | 71.6 / 67.0 | −49.83 / −50.48 | +2.1 / −11.2 |
| sf | 0.553 / 0.564 | 30.57 / 31.39 | 71.8 / 67.5 | −50.03 / −50.69 | +8.0 / −10.2 |
| fs | 0.560 / 0.560 | 30.63 / 31.67 | 71.5 / 66.6 | −50.29 / −50.83 | −4.1 / −8.2 |

The area is 25412 µm² with the present core (limit 30000), and the worst supply drop 1.40 mV on VSS
and 3.54 mV on VDD. The supply current moves by 2 % over the process corners, against 13 % with
the first sizes. On the schematic it is within 3 µA of the design before the crossings mend
(0.556 mA at tt then), while extracted it is 6 to 11 µA higher (0.555 mA at tt then), which comes
with the new bias cell's wiring. The divider is now drawn at 2.85 µm instead of 1.41 µm, at the
same length and so at half the resistance, because at 85 °C with the resistors high, one of the
crossings of the wider range, the extracted noise with the 1.41 µm divider came to 40.7 to 41.1
nV/√Hz against the 40 nV/√Hz row (`signoff sim signoff/ref_ota_crossings.toml ota`). The noise at
tt fell with it from 34.7 to 31.5 nV/√Hz extracted, and extraction adds 3 % to the schematic's.
The output common mode sits 8 to 11 mV below VCM after extraction, against ±50 mV in our own row.

The 38 crossings of signoff/ref_ota_crossings.toml, the same as lin_ota's, on the extracted
netlist (`signoff sim signoff/ref_ota_crossings.toml ota startup`):

| process | °C | V | R and C | supply (mA) | output CM (mV) | CMFB PM (°) | IM3 (dBc) | noise (nV/√Hz) | VDD drop (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 1.8 | high | 0.410 | −10.2 | 68.9 | −46.3 | 28.4 | 2.51 |
| tt | −40 | 1.8 | low | 0.577 | −11.0 | 67.9 | −48.4 | 25.0 | 3.50 |
| tt | −40 | 1.8 | typical | 0.478 | −10.5 | 68.4 | −47.2 | 26.8 | 2.91 |
| tt | 27 | 1.62 | typical | 0.554 | −9.7 | 68.7 | −50.7 | 31.7 | 3.39 |
| tt | 27 | 1.8 | high | 0.480 | −9.2 | 67.3 | −49.7 | 33.4 | 2.93 |
| tt | 27 | 1.8 | low | 0.683 | −9.6 | 66.7 | −52.2 | 29.4 | 4.21 |
| tt | 27 | 1.98 | typical | 0.568 | −9.6 | 66.6 | −50.8 | 31.4 | 3.50 |
| tt | 85 | 1.8 | high | 0.532 | −7.8 | 66.6 | −52.1 | 37.7 | 3.30 |
| tt | 85 | 1.8 | low | 0.758 | −7.5 | 66.5 | −54.7 | 33.2 | 4.69 |
| tt | 85 | 1.8 | typical | 0.623 | −7.8 | 66.4 | −53.2 | 35.6 | 3.87 |
| ss | −40 | 1.62 | typical | 0.472 | −9.5 | 70.3 | −47.3 | 27.2 | 2.82 |
| ss | −40 | 1.8 | high | 0.412 | −8.6 | 68.7 | −46.5 | 28.6 | 2.51 |
| ss | −40 | 1.8 | low | 0.580 | −9.0 | 67.9 | −48.7 | 25.1 | 3.50 |
| ss | −40 | 1.8 | typical | 0.480 | −8.8 | 68.3 | −47.4 | 27.0 | 2.91 |
| ss | 27 | 1.8 | high | 0.483 | −7.4 | 67.3 | −50.0 | 33.6 | 2.94 |
| ss | 27 | 1.8 | low | 0.686 | −7.4 | 67.1 | −52.5 | 29.6 | 4.19 |
| ss | 85 | 1.8 | high | 0.536 | −5.9 | 66.7 | −52.3 | 38.0 | 3.31 |
| ss | 85 | 1.8 | low | 0.762 | −4.9 | 67.1 | −55.1 | 33.5 | 4.64 |
| ff | −40 | 1.8 | high | 0.407 | −11.8 | 69.2 | −46.1 | 28.3 | 2.51 |
| ff | −40 | 1.8 | low | 0.574 | −12.7 | 67.9 | −48.2 | 24.8 | 3.49 |
| ff | 27 | 1.8 | high | 0.477 | −10.8 | 67.5 | −49.5 | 33.2 | 2.91 |
| ff | 27 | 1.8 | low | 0.679 | −11.6 | 66.5 | −51.9 | 29.2 | 4.20 |
| ff | 85 | 1.62 | high | 0.522 | −9.3 | 68.1 | −51.7 | 37.7 | 3.23 |
| ff | 85 | 1.62 | typical | 0.612 | −9.6 | 68.3 | −52.8 | 35.5 | 3.80 |
| ff | 85 | 1.8 | high | 0.528 | −9.4 | 66.7 | −51.8 | 37.5 | 3.28 |
| ff | 85 | 1.8 | low | 0.754 | −9.7 | 66.1 | −54.4 | 33.0 | 4.71 |
| sf | −40 | 1.8 | high | 0.411 | −11.0 | 69.4 | −46.3 | 28.3 | 2.49 |
| sf | −40 | 1.8 | low | 0.580 | −12.2 | 68.6 | −48.3 | 24.9 | 3.58 |
| sf | 27 | 1.8 | high | 0.481 | −9.8 | 67.8 | −49.6 | 33.3 | 3.00 |
| sf | 27 | 1.8 | low | 0.686 | −10.7 | 67.3 | −52.1 | 29.3 | 4.33 |
| sf | 85 | 1.8 | high | 0.534 | −8.4 | 67.0 | −52.0 | 37.6 | 3.38 |
| sf | 85 | 1.8 | low | 0.761 | −8.9 | 66.8 | −54.6 | 33.1 | 4.84 |
| fs | −40 | 1.8 | high | 0.408 | −9.2 | 68.5 | −46.4 | 28.6 | 2.53 |
| fs | −40 | 1.8 | low | 0.574 | −9.4 | 67.4 | −48.5 | 25.1 | 3.52 |
| fs | 27 | 1.8 | high | 0.478 | −8.3 | 67.0 | −49.8 | 33.6 | 2.93 |
| fs | 27 | 1.8 | low | 0.679 | −8.0 | 66.5 | −52.3 | 29.6 | 4.13 |
| fs | 85 | 1.8 | high | 0.531 | −6.7 | 66.4 | −52.2 | 37.9 | 3.24 |
| fs | 85 | 1.8 | low | 0.753 | −5.2 | 66.8 | −54.8 | 33.5 | 4.58 |

Every binding row and our own rows hold at every crossing. The supply current comes closest to its
row at 85 °C with low resistors (0.762 mA at ss, 5 % under 0.8 mA), and the noise at 85 °C with
high resistors (38.0 nV/√Hz at ss against 40). The VDD drop of our own row reaches 4.84 mV of its
5 mV at sf, 85 °C and low resistors, where the supply current is highest. IM3 comes closest to the
−45 dBc stretch row at −40 °C with high resistors (−46.1 dBc at ff). The output common mode stays
between −12.7 and −4.9 mV.

The start-up bench runs each crossing's process, passives and supply at −40, 27 and 85 °C, which
is 129 runs. The start-up ratio is 1 in all of them, and the bias after the ramp stays between
49.9 µA (ff, high resistors, 1.62 V, −40 °C) and 93.4 µA (ss, low resistors, 85 °C), inside the
40 to 100 µA of our own row. With MS2 in one finger of 5/0.5 µm the bias rested at 7 to 12 µA
after the ramp at 1.62 V and −40 °C. The core's diode node sat at 0.42 V there, MS2 stayed below
threshold and MS3 kept joining vbp to that node, so MS2 now has eight fingers.

### Prediction against simulation

The sizing stage's figures at tt against ngspice on the committed schematic: the operating point,
CMFB loop gain and noise of the deck that tests/size.test runs (size-core-2 to size-core-6 and
size-core-9), and the two-tone IM3 of benches/ref_ota.sp at tt, 1.8 V and 27 °C:

| figure | predicted | ngspice | held to |
|---|---|---|---|
| supply current | 0.560 mA | 0.557 mA | 2 % |
| pair current | 119.40 µA | 118.61 µA | 2 % |
| pair gm | 1.933 mS | 1.930 mS | 2 % |
| pair VGS | 0.634 V | 0.631 V | 10 mV |
| noise at 10 MHz | 30.4 nV/√Hz | 30.6 nV/√Hz | 15 % |
| CMFB unity frequency (0.378 mS into 1.15 pF) | 52.3 MHz | 51.7 MHz | 15 % |
| sinks' VDS | 0.269 V | 0.264 V | 20 mV |
| PMOS sources' VDS | 0.379 V | 0.378 V | 40 mV |
| IM3 | −49.99 dBc | −50.14 dBc | not held |

The operating point of that run has 13.78 µA in MB1 and the output common mode 1.7 mV above VCM. Of
the predicted noise, 25.1 nV/√Hz comes from the transistors and 4.7 nV/√Hz of that is flicker noise,
most of it from the sinks, which carry a third more current since the fold trade. The divider gives
14.5, the load 8.9 and the sense resistors 2.9 nV/√Hz. The IM3 prediction is the pair alone, and the
folding nodes, cascodes and tail move it by 0.15 dB. The PMOS sources' VDS now comes within 1 mV of
the prediction. Their bias diode, one 1.55 µm finger of pfet_01v8_lvt at IC = 67, has a finger
factor of 1.05, where the 1 µm pfet_01v8 diode of commit 950d77e had 1.17 and left the sources 22 mV
under the VDS asked for.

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
R2 and R, and for each the aux divider of up to 24 segments nearest the k2 that cancels. The aux
divider is built as two equal strings in parallel (`divider_strings 2` in specs/lin_ota.tcl),
which halves its resistance and the power of its thermal noise. Noise is referred to the input
through the same solution: each OTA's own input noise from the core (main over α, aux times u over
α), each resistor's thermal noise, and the testbench's load. A network must meet the noise split
(transistors 27, resistors 24 less 8 nV/√Hz kept for the Rc network that step 4 adds, 36.5 in all)
and keep its total, times the extracted rise and the crossing rise, under the 40 nV/√Hz row. It
must also hold the aux CMFB loop at or below −7 dB (finding 21, which leaves a 3σ mismatch sample
under the row's −6 dB), realize k2 within 0.5 %, and keep its main gate (α) and its aux gate at the
top of the balance range (k2 + 7.0 %) at or under the largest gate weight that the core's fold
rule allows at 0.4 Vpp (0.517). Of those we take the least α, because the OTAs' fifth-order residue
grows as α⁴, and among the networks within 5 % of it the highest input resistance, because the
stages that drive lin_ota must carry it.

The two rises come from the spec. The extracted rise (1.03) covers the extracted noise of
`ref_ota` over its schematic noise, measured as 1.02 at tt and at 85 °C with the resistors high
(signoff/ref_ota.toml and signoff/ref_ota_crossings.toml). The crossing rise (1.22) covers
`lin_ota`'s schematic noise at tt, 85 °C and resistors high over its noise at tt, measured as 1.21
(signoff/lin_ota_crossings.toml). The stage used to apply an extracted rise (1.07) to the chosen
network alone, and the search now holds every candidate to both.

Candidates, from `make sizes` (`lucid-gmc size specs/lin_ota.tcl`). Segment counts are R1, R2,
R, divider top and bottom (in each of the two strings); noise in nV/√Hz at 10 MHz on the
schematic; the residue is the third-order term left by rounding k2, as a share of the main OTA's
own:

| network | segments | k1 | u | k2 | α | Geff (mS) | residue | transistors | resistors | total | Rin (kΩ) | aux CMFB (dB) | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dissertation's point | 1 2 9 9 7 | 0.877 | 1.007 | 0.438 | 0.436 | 0.843 | −1.49 % | 27.2 | 20.4 | 34.7 | 2.40 | −3.1 | no |
| least α, u 0.6 to 0.8, chosen | 1 1 2 5 4 | 0.730 | 0.736 | 0.444 | 0.403 | 0.779 | 1.33 % | 25.8 | 15.2 | 30.8 | 2.02 | −10.1 | yes |

No network with u under 0.6 or over 0.8 meets every budget and the fold rule with this core. The
dissertation's point as built (R2 = 2·R1, u = 1) misses the transistor budget (27.2 against 27) and
the aux CMFB row. The chosen network is R1 = R2 = 827 Ω, R = 1.65 kΩ and an aux divider of two
strings of 5 and 4 segments (k2 = 0.4444, against 0.4455 for an exact null). Its noise is
25.8 nV/√Hz from the transistors (main 20.7, aux 15.3) and 15.2 from the resistors, 30.8 in all,
and 38.7 with both rises, under the 40 nV/√Hz row. Its differential input resistance is 2.02 kΩ,
against 2.33 kΩ with one string. The supply current is two cores and one bias, 1.051 mA against
1.25 mA, and 1.313 mA at the low-resistor rise against the 1.6 mA row. At 0.4 Vpp the fold ratio
is at most 0.664 at the main gate and 0.754 at the aux gate with the balance code at the top (ff).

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
u = 1.366), because it ignores R2's load on the aux output and the input's feed-through to it. In
tests/network.test the resistors and behavioral OTAs in ngspice give α and the input resistance
within 0.1 % and the resistors' noise within 1 % of the solution. At 5 mV per tone the solved k2 is
the null (−151 dBc), and k2 3 % off either way or the ideal relation's k2 gives −104 and −89 dBc. At
50 mV per tone the best k2 lies a little below the solved one (−68.7 dBc at 0.97·k2 against
−71.2 dBc), because the fifth-order term of one cubic acting on the other moves it. That case is a
listed miss, and the balance trim of step 4 searches around the solved k2.

### The trim ladders

The same run sizes both trims of specs/lin_ota.tcl:

| ladder | figure | value |
|---|---|---|
| Rc | capacitor | 3.57 pF per side, 4 units of 20 × 22 µm |
| Rc | Rc for x = 1 at 10 MHz | 4454 Ω, nearest at code 32 (4492 Ω) |
| Rc | range | 8402 Ω at code 0 (x = 1.89) to 704 Ω at code 63 (x = 0.16) |
| Rc | segment | 133.4 Ω (5.73 × 1.07 µm), a step of 2.74 % of the nominal Rc |
| Rc | switch finger | 390 Ω, 0.091 of each bit |
| balance | unit piece | 36.6 kΩ (0.35 × 35.8 µm) |
| balance | fixed branch | 2 pieces, to the input |
| balance | divider's source resistance | 867 Ω at every code |
| balance | k2 range | 0.4314 at code 0 (−2.94 %) to 0.4756 at code 15 (+7.01 %), about the units' 0.4444 |
| balance | largest step | 0.68 % of k2 |
| balance | switch finger | 1163 Ω, 0.0040 of each branch |

The spec's balance range moved from −5.5 to +4.5 % of the units' k2 to −3 to +7 %, which the
ladder builds as −2.94 to +7.01 % (0.4216 to 0.4652 before). With it the five process corners'
nulls sit at balance codes 5 and 6 in the trims table that `make tune` writes
(design/lin_ota.trims.csv), and the nulls of the crossings fall inside the range. The fixed branch
now runs to the input instead of VCM, with 2 pieces of 36.6 kΩ in place of 3 of 74.7 kΩ.

## Run time

One `lucid-gmc size specs/ref_ota.tcl` and one of specs/lin_ota.tcl now take about 2 minutes each
on this machine (the two runs of this note's tables). The second sizes the core again, measures its
own segment, searches 1728 networks and sizes the two ladders. Each takes the resistor segments and
their mismatch, the passes of device runs, the final noise run, the 30-sample check of the bias
and the chart lookups, and the fold trade: 49 cores sized from the charts, their fold ratios and
headroom at five corners, and one ngspice noise run for their devices. Before the fold trade the
two took about 30 and 21 s. `make sizes-check` runs both, one after the other, in CI.
