# ref_ota: the reference OTA

`ref_ota` is the baseline against which the linearized OTA's improvement is measured. It contains
one `gmc_ota` (a fully differential folded-cascode transconductor with its CMFB error amplifier), one
`gmc_bias` (a constant-gm bias) and a 1/3 res_high_po divider on each input, as in Section 2.4.1 of
"Linearization and Efficiency Enhancement Techniques for RF and Baseband Analog Circuits". The
linearized OTA will use the same `gmc_ota` at the same bias, so nothing here may be tuned for the
reference alone.

## Circuit

| cell | devices |
|---|---|
| `gmc_ota` | nfet_01v8_lvt input pair (MIN1, MIN2) on an nfet_01v8 tail (MT); pfet_01v8 folding sources, a fixed part (MP1, MP2) and a CMFB part (MC1, MC2); pfet_01v8_lvt cascodes (MPC1, MPC2); nfet_01v8 cascodes (MNC1, MNC2) on nfet_01v8 sinks (MN1, MN2); res_high_po output CM sense (RS1, RS2) into an nfet_01v8_lvt error amplifier (ME1, ME2, MET) with pfet_01v8 diode loads (ML1, ML2) |
| `gmc_bias` | beta multiplier (MB1 to MB4) of nfet_01v8_lvt at L = 4 µm with K = 32 and pfet_01v8 at L = 2 µm, with a res_high_po resistor RB; output branches for vbn (MB5, MB6), vbpc (MB7 and the pfet_01v8_lvt diode MB8) and vbnc (MB9, MB10); start-up (MS1 to MS3) |
| `ref_ota` | both cells, and per side two res_high_po units from the input to the gate node and one to VCM |

The input pair is the low-threshold NMOS because the gates sit at VCM = 0.9 V and the
pfet_01v8 threshold is about 1.0 V, so a PMOS pair would need more than the supply. The PMOS
sources then take most of the headroom: at 1.28 V of source-gate voltage their saturation voltage is
0.26 V, and the fold nodes sit at 1.44 V.

The CMFB loop is closed outside the cell. The error amplifier compares the output common mode,
taken from RS1 and RS2, with VCM. Its VCM-side diode load ML2 drives `cmfb_o`, and `cmfb_i` drives the
gates of MC1 and MC2, three times ML2's width. A rise of the output common mode steers tail current
away from ML2, which raises `cmfb_o` and lowers the current of MC1 and MC2. The testbench joins the
two ports through Tian's probe. Every other user joins them with a wire.

The bias's resistor is res_high_po like the dividers, so the bias current follows 1/R. The first
sizes put the core in the input pair's own nfet_01v8_lvt at L = 0.5 µm, where the pair's gm
followed 1/R exactly, but its two small devices spread the current by σ 11 %. A core of
nfet_01v8 at L = 2 µm then held every OTA current to σ 2.1 %, but as another device than the pair
it let Gm·R move −3.5 % at −40 °C and +2.3 % at 85 °C. The core is now the pair's nfet_01v8_lvt
again, at L = 4 µm and K = 32, with 26.8 µm fingers, which holds the spread at σ 2.1 % and Gm·R
within −3.7 to +1.9 % over every crossing of −40 to 85 °C and 1.62 to 1.98 V ("Sizing: the core,
bias and reference from the charts, and the first lin_ota network", The bias spread, and
"lin_ota: the linearized OTA", Crossings). At -40 °C the first
start-up pull-down (an nfet_01v8) stayed below threshold in a low-current state that the start-up
device itself sustained (3.4 µA instead of 58 µA). MS2 is therefore an nfet_01v8_lvt, which turns
on as soon as the core conducts. In eight fingers of 5/0.5 µm it starts the present core in all
129 start-up runs of the crossings, where one finger left the bias at 7 to 12 µA at 1.62 V and
−40 °C (design note "Sizing: the core, bias and reference from the charts, and the first lin_ota
network", ref_ota with the tool's sizes).

## Hand calculation

This section and the results below are for the hand sizes with which `ref_ota` was first signed
off. The sizing stage has since written design/ref_ota.sizes.tcl from the charts. The design note
"Sizing: the core, bias and reference from the charts, and the first lin_ota network" gives those
sizes, where they differ from these and why, and the same rows at the five corners beside these.
The figures below are the operating point at tt from the schematic
(`signoff sim signoff/ref_ota.toml ota --schematic --corner tt`).

| quantity | hand | simulated |
|---|---|---|
| bias reference current Ib | set by RB = 4 units, about 5.7 kΩ | 14.1 µA |
| tail, 24 Ib by width | 338 µA | 323 µA (Vds = 0.27 V) |
| input pair, each | 162 µA, gm/ID = 16 | 161.6 µA, gm1 = 2.61 mS |
| PMOS source, fixed and CMFB part | 190 µA + 50 µA | 190.5 µA + 49.0 µA |
| cascode branch, each | 78 µA | 77.8 µA |
| `gmc_ota` from VDD (budget 0.52 mA) | 0.52 mA | 0.517 mA |
| `ref_ota` from VDD (budget 0.62 mA) | 0.59 mA | 0.587 mA |

Noise at 10 MHz, referred to the differential input. A res_high_po unit of 1.41 µm by 8 µm is
325 Ω/□ × 8.25/1.41 plus a 221 Ω head, 2.12 kΩ. Each gate node sees two units against one, a
Thevenin resistance of 1.41 kΩ, and the divider multiplies everything at the gates by 3. The
divider alone gives 3·√2·√(4kT·1.41 kΩ) = 20.5 nV/√Hz. The transistors give
3·√(2·4kTγ·(gm1 + gmMP + gmMC + gmMN))/gm1 = 14.8 nV/√Hz with γ = 1, from gm1 = 2.61 mS and
1.30, 0.41 and 0.68 mS for the sources and sinks. Together that is 25.3 nV/√Hz. The simulation
gives 29.1 nV/√Hz, of which 19.2 nV/√Hz comes from the transistors (13.8 from the input pair,
10.0 from the sinks, 7.7 from the fixed sources, 4.3 from the CMFB sources), so the short devices
show γ near 1.7, and the sinks still carry 5.6 nV/√Hz of flicker noise at 10 MHz. The split comes
from ngspice's per-device noise vectors (`noise ... 1` with one point per summary) at tt.

The CMFB loop's unity frequency follows from the error amplifier's half-circuit. A change Δv of the
output common mode moves gmE·Δv/2 through ML2, and gmMC/gmML2 times that through each of MC1 and
MC2, into 1 pF of load per side plus about 0.15 pF of wiring and devices. With gmE = 0.287 mS and
gmMC/gmML2 = 0.407/0.154 this gives 0.38 mS/(2π·1.15 pF) = 52 MHz, against 49.2 MHz from the
probe. The next pole is at `cmfb_o`, where ML2's gm drives the gates of ML2, MC1 and MC2. Both are
0.5 µm long, so it stays well above the unity frequency. The static common-mode error is the
correction the loop must make divided by the same 0.38 mS, so a 10 µA imbalance between the PMOS
sources and the NMOS sinks leaves about 26 mV. The imbalance moves with the PMOS-against-NMOS
corners, which is why sf and fs give the largest errors.

IM3. Each tone is 50 mV peak at the input and 16.7 mV at the gates. A square-law pair with
ID/gm = 62 mV (Veff = 0.124 V) gives IM3 = (3/32)(A/Veff)² = -55.4 dBc. The simulation gives
-49.3 dBc, because at gm/ID = 16 the pair is in moderate inversion, where the square law
underestimates gm3. The gm3 charts are meant to close this gap.

## Layout

The three cells are drawn by the Magic Tcl scripts in layout/ from the same sizes file, with the
PDK's device generators. Each device group sits in its own guard ring (p-tap on VSS around NMOS
groups, n-tap in n-well on VDD around PMOS groups). The PMOS row faces up and the NMOS row faces
down onto one shared routing channel, and the two halves of every differential group are mirrored
about the cell axis, so f1/f2, OUTP/OUTN and gp/gn carry equal wiring (within 2.5 %). Each group
has a metal4 plate on its supply, and metal5 trunks carry the plates to a VDD band along the bottom
and a VSS band along the top of each cell. The divider's six unit segments and two dummies (both
heads on VSS) sit side by side above the OTA's inputs.

| cell | area (µm²) | wiring (fF, R and C extraction) |
|---|---|---|
| `gmc_ota` | 4291 | 399 |
| `gmc_bias` | 1243 | 121 |
| `ref_ota` | 9480 (limit 30000) | 598 |

These are the hand sizes. The present sizes take 7148, 10020 and 25412 µm², because the bias and
every mirror of it moved to L = 2 µm for their matching, and the bias core to K = 32 at L = 4 µm.

The first layout routed the supplies like signals, on minimum-width tracks, and after extraction
the NMOS current sources saw 24 mV of VSS drop. The tail then carried 272 µA instead of 323 µA and
the output common mode sat 40 mV high. With the supply plates the worst static drop from a port to
a source strap is 0.06 mV, and every current-source group is within 1.3 % of its schematic current
at tt. What is left is inside the devices: Magic puts about 200 Ω on the single source column of
an nf = 1 device, so the bias reference MB4 sits 2.9 mV below VDD against 1.2 mV for MP1 and MP2,
MP comes out 1.25 % high, and the CMFB takes that out of MC1 and MC2 (8 % low).

Two rows of our own hold the supply wiring. After each run of the bench, `benches/supply_drop.tcl`
reads the operating point that the deck wrote and reports the worst piece of VSS above its port
and the worst piece of VDD below its port. Both must stay under 5 mV, which keeps a mirror within
about 2 % of its reference at these overdrives. The current layout gives 2.4 to 2.6 mV on VSS and
3.0 to 3.2 mV on VDD over the five corners, most of it inside the devices. The first layout gives
25.4 and 19.0 mV at tt.

## Results

### The present sizes

Extracted (R and C) netlist, the sign-off run of the present sizes (`signoff run
signoff/ref_ota.toml`, SIGNOFF PASS, values from build/signoff/ref_ota/spec/values.csv):

| corner | idd (mA) | output CM error (mV) | PM (°) | IM3 (dBc) | noise (nV/√Hz) | bias after ramp at -40/27/85 °C (µA) |
|---|---|---|---|---|---|---|
| tt | 0.562 | -9.4 | 66.9 | -50.7 | 31.5 | 59.4 / 69.0 / 76.2 |
| ss | 0.565 | -7.5 | 67.1 | -51.0 | 31.7 | 59.7 / 69.5 / 76.8 |
| ff | 0.558 | -11.2 | 67.0 | -50.5 | 31.3 | 59.1 / 68.6 / 75.7 |
| sf | 0.564 | -10.2 | 67.5 | -50.7 | 31.4 | 59.2 / 68.8 / 76.0 |
| fs | 0.560 | -8.2 | 66.6 | -50.8 | 31.7 | 59.6 / 69.3 / 76.5 |
| limit | ≤ 0.8 | ±50 (own row) | ≥ 50 | ≤ -45 (stretch) | ≤ 40 | 40 to 100 (own row) |

The area is 25412 µm² of the 30000 µm² row (`gmc_ota` 7148 µm², `gmc_bias` 10020 µm²), the worst
supply drop 1.40 mV on VSS and 3.54 mV on VDD, and the start-up ratio is 1 in all 15 runs. The
planted fault `no_startup` is still caught. The figures are from the sign-off run of the sizes
after the crossings mend, whose halved divider took the noise from 34.5 to 34.8 nV/√Hz down to
31.3 to 31.7 nV/√Hz. The supply current rose from 0.552 to 0.558 mA to 0.558 to 0.565 mA
extracted, while the schematic gives 0.557 mA at tt as before (`signoff sim signoff/ref_ota.toml
ota --schematic --corner tt`), so the rise comes with the extraction of the new bias cell. Which
part of its wiring moves the current was not measured. The schematic, the crossings and the
prediction of each figure are in "Sizing: the core, bias and reference from the charts, and the
first lin_ota network", ref_ota with the tool's sizes.

### The hand sizes

The tables below are the hand sizes with which `ref_ota` was first signed off.

Schematic, five process corners at typical passives (`signoff sim signoff/ref_ota.toml ota
--schematic`, and `startup`):

| corner | idd (mA) | output CM error (mV) | PM (°) | CMFB unity (MHz) | IM3 (dBc) | noise (nV/√Hz) |
|---|---|---|---|---|---|---|
| tt | 0.587 | -4.4 | 69.1 | 49.2 | -49.3 | 29.1 |
| ss | 0.624 | -8.9 | 69.8 | 49.1 | -50.0 | 28.8 |
| ff | 0.550 | 0.7 | 68.9 | 48.2 | -48.5 | 29.4 |
| sf | 0.553 | 14.8 | 68.3 | 47.7 | -48.8 | 29.4 |
| fs | 0.619 | -23.1 | 70.9 | 47.7 | -49.8 | 28.8 |

Extracted (R and C) netlist, the sign-off run (`signoff run signoff/ref_ota.toml`, SIGNOFF PASS,
values from build/signoff/ref_ota/spec/values.csv):

| corner | idd (mA) | output CM error (mV) | PM (°) | CMFB unity (MHz) | IM3 (dBc) | noise (nV/√Hz) | bias after ramp at -40/27/85 °C (µA) |
|---|---|---|---|---|---|---|---|
| tt | 0.583 | 5.7 | 63.8 | 44.5 | -49.8 | 29.9 | 57.6 / 69.6 / 78.4 |
| ss | 0.599 | 5.3 | 64.3 | 43.8 | -50.3 | 29.8 | 58.6 / 70.8 / 79.8 |
| ff | 0.567 | 7.1 | 63.8 | 44.5 | -49.3 | 30.0 | 56.7 / 68.3 / 77.1 |
| sf | 0.582 | 11.0 | 63.4 | 45.0 | -49.6 | 29.9 | 57.1 / 68.9 / 77.6 |
| fs | 0.583 | 1.2 | 65.0 | 42.7 | -49.9 | 29.9 | 58.0 / 70.1 / 79.1 |
| limit | ≤ 0.8 | ±50 (own row) | ≥ 50 | | ≤ -45 (stretch) | ≤ 40 | 40 to 100 (own row) |

The start-up ratio (current 25 µs after a 10 µs ramp from zero over its operating-point value) is 1
within 1e-7 in all 15 runs. The planted fault that leaves out MS3 is caught at -40 °C, where the
bias is still at 6e-6 of its current at the end of the run. At 27 °C leakage alone starts the core
within that time, so the cold runs are the ones that guard the start-up circuit.

### Crossings and temperature with the hand sizes

The crossings of passives against transistors and the two temperatures run outside CI with
`signoff sim signoff/ref_ota_crossings.toml ota --corner NAME` (and `startup`), on the extracted
netlist:

| corner | idd (mA) | output CM error (mV) | PM (°) | IM3 (dBc) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| ss, R and C low | 0.743 | 18.7 | 65.2 | -51.7 | 27.8 |
| ss, R and C high | 0.502 | -2.8 | 64.2 | -49.1 | 31.7 |
| ff, R and C low | 0.706 | 16.1 | 63.8 | -50.7 | 27.9 |
| ff, R and C high | 0.477 | 1.0 | 64.3 | -48.2 | 32.0 |
| sf, R and C low | 0.725 | 17.3 | 64.1 | -50.8 | 27.9 |
| sf, R and C high | 0.487 | 5.9 | 63.4 | -48.5 | 31.9 |
| fs, R and C low | 0.722 | 17.6 | 65.2 | -51.6 | 27.9 |
| fs, R and C high | 0.491 | -8.0 | 65.3 | -48.7 | 31.8 |
| tt, -40 °C | 0.474 | -0.6 | 63.8 | -45.9 | 26.0 |
| tt, 85 °C | 0.667 | 7.9 | 64.6 | -52.4 | 33.3 |

Every binding row holds at every crossing. The worst supply current is 0.743 mA at ss with low
resistors, 7 % under the row. The bias after the ramp stays between 48.0 µA (ff, high resistors,
-40 °C) and 98.5 µA (ss, low resistors, 85 °C), so the bias's own 100 µA bound has 1.5 % left at
that one crossing. The first start-up pull-down failed the -40 °C run on the schematic (3.4 µA, see
Circuit), and its replacement is the case kept in the cold start-up rows.

### Simulation time

Sessions here run a faster build of ngspice 45, and CI runs the stock build (the `ngspice` wrapper
picks the session build only when FARM_NGSPICE=1). The CI figures are the ones that count. One
two-tone transient (1.5 µs, tmax of a quarter sample) at tt, timed on one core as the best of two
runs after subtracting the operating point:

| netlist | stock build (CI) | session build |
|---|---|---|
| schematic | 1.27 s | 0.49 s |
| extracted, R and C (5344 resistors) | 126 s | 7.9 s |
| ratio | 100 | 16 |

A whole deck run of `benches/ref_ota.sp` on the extracted netlist takes 167 s with the stock build,
and the clean-clone `.ci/run` took 8.8 minutes on two cores (`taskset -c 0,1`, stock build, empty
HOME), 8.4 minutes of it in the spec rows. With `.options klu` the stock build runs the transient
in half the time and gives the same figures, but ngspice 45 refuses `.noise` under KLU, so the
deck keeps the default solver.

For `lin_ota`, the plan's 50 deck runs of up to 6 transients on a netlist about twice as large
would take about 21 hours of one core at this ratio (300 transients of 126 s, doubled). The budget cannot be met by narrowing the
mismatch search alone. The `lin_ota` extraction has to carry far fewer resistor nodes (wiring
resistance only where it matters, or `parasitics = "c"` with a recorded comparison against "rc"),
and its CI count has to be set from a measured deck run before that block is built.
