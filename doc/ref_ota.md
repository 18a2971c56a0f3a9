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
| `gmc_ota` | nfet_01v8_lvt input pair (MIN1, MIN2) on an nfet_01v8 tail (MT); pfet_01v8 folding sources, a fixed part (MP1, MP2) and a CMFB part (MC1, MC2); pfet_01v8 cascodes (MPC1, MPC2); nfet_01v8 cascodes (MNC1, MNC2) on nfet_01v8 sinks (MN1, MN2); res_high_po output CM sense (RS1, RS2) into an nfet_01v8_lvt error amplifier (ME1, ME2, MET) with pfet_01v8 diode loads (ML1, ML2) |
| `gmc_bias` | beta multiplier (MB1 to MB4) with K = 4 and a res_high_po resistor RB; output branches for vbn (MB5, MB6), vbpc (MB7, MB8) and vbnc (MB9, MB10); start-up (MS1 to MS3) |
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

The bias's resistor is res_high_po like the dividers, and its diode MB1 is the same
nfet_01v8_lvt at the same length as the input pair. The input pair's gm then follows 1/R, so
Gm·R holds over process. At -40 °C the first start-up pull-down (an nfet_01v8) stayed below
threshold in a low-current state that the start-up device itself sustained (3.4 µA instead of
58 µA). MS2 is therefore an nfet_01v8_lvt at the bias diode's length, which turns on as soon as
the core conducts.

## Hand calculation

Sizes are in design/ref_ota.sizes.tcl. The figures below are the operating point at tt from the
schematic (`signoff sim signoff/ref_ota.toml ota --schematic --corner tt`).

| quantity | hand | simulated |
|---|---|---|
| bias reference current Ib | set by RB = 4 units, about 5.7 kΩ | 14.1 µA |
| tail, 24 Ib by width | 338 µA | 323 µA (Vds = 0.27 V) |
| input pair, each | 162 µA, gm/ID = 16 | 161.6 µA, gm1 = 2.61 mS |
| PMOS source, fixed and CMFB part | 193 µA + 46 µA | 192.9 µA + 46.5 µA |
| cascode branch, each | 78 µA | 77.8 µA |
| `gmc_ota` from VDD (budget 0.52 mA) | 0.51 mA | 0.514 mA |
| `ref_ota` from VDD (budget 0.62 mA) | 0.58 mA | 0.586 mA |

Noise at 10 MHz, referred to the differential input. A res_high_po unit of 1.41 µm by 8 µm is
325 Ω/□ × 8.25/1.41 plus a 221 Ω head, 2.12 kΩ. Each gate node sees two units against one, a
Thevenin resistance of 1.41 kΩ, and the divider multiplies everything at the gates by 3. The
divider alone gives 3·√2·√(4kT·1.41 kΩ) = 20.5 nV/√Hz. The transistors give
3·√(2·4kTγ·(gm1 + gmMP + gmMC + gmMN))/gm1 = 14.7 nV/√Hz with γ = 1, from gm1 = 2.61 mS and
1.33, 0.30 and 0.68 mS for the sources and sinks. Together that is 25.2 nV/√Hz. The simulation
gives 29.1 nV/√Hz, of which 19.1 nV/√Hz comes from the transistors (13.8 from the input pair,
9.8 from the sinks, 7.8 from the fixed sources), so the short devices show γ near 1.7, and the
sinks still carry 5.5 nV/√Hz of flicker noise at 10 MHz.

The CMFB loop's unity frequency follows from the error amplifier's half-circuit. A change Δv of the
output common mode moves gmE·Δv/2 through ML2, and three times that through each of MC1 and MC2,
into 1 pF of load per side plus about 0.1 pF of wiring and devices. With gmE = 0.175 mS this gives
1.5·0.175 mS/(2π·1.1 pF) = 38 MHz, against 41.7 MHz from the probe. The next pole is at `cmfb_o`,
where ML2's gm drives the gates of ML2, MC1 and MC2, and both are 0.5 µm long so it stays well above
the unity frequency.

IM3. Each tone is 50 mV peak at the input and 16.7 mV at the gates. A square-law pair with
ID/gm = 62 mV (Veff = 0.124 V) gives IM3 = (3/32)(A/Veff)² = -55.4 dBc. The simulation gives
-49.3 dBc, because at gm/ID = 16 the pair is in moderate inversion, where the square law
underestimates gm3. The gm3 charts are meant to close this gap.

## Results

Schematic, all five process corners (`signoff sim signoff/ref_ota.toml ota --schematic` and
`startup`), typical passives:

| corner | idd (mA) | PM (°) | CMFB unity (MHz) | IM3 (dBc) | noise (nV/√Hz) | bias after ramp (µA) |
|---|---|---|---|---|---|---|
| tt | 0.586 | 72.9 | 41.7 | -49.3 | 29.1 | 69.7 |
| ss | 0.623 | 74.3 | 40.0 | -50.0 | 28.8 | 72.8 |
| ff | 0.549 | 72.3 | 41.7 | -48.5 | 29.4 | 66.6 |
| sf | 0.553 | 71.7 | 41.3 | -48.8 | 29.4 | 66.5 |
| fs | 0.617 | 75.4 | 38.2 | -49.8 | 28.8 | 72.9 |
| limit | ≤ 0.8 | ≥ 50 | | ≤ -45 (stretch) | ≤ 40 | 40 to 100 |
