# lin_ota: the linearized OTA

`lin_ota` is the attenuation-predistortion transconductor of Chapter II of "Linearization and
Efficiency Enhancement Techniques for RF and Baseband Analog Circuits". A main `gmc_ota` sees the
input through the attenuation k1, an identical aux `gmc_ota` sees it through k2, and the aux
output, turned into a voltage by R, is summed into the main OTA's gates so that the main OTA's own
third-order current cancels. Both OTAs are the `gmc_ota` cell of `ref_ota` on one `gmc_bias`, and
every resistor of the network is a res_high_po unit, so the balance of the two paths holds to first
order over process. Two trims take up what does not: the Rc phase ladder on the direct path and the
balance ladder on the aux divider. Every figure below is from the schematic. The network and both
ladders are drawn and lin_ota itself is not yet (Layout), and on the drawn network the null lies
below the balance range (Open items).

## Circuit

Per side, R1 runs from the input to the main gate, R2 from the main gate to the opposite aux output,
R from each aux output to VCM, and the aux divider from the input to the aux gate and on to VCM. The
sizing stage chose the network from its noise split and the aux CMFB row ("Sizing: the core, bias
and reference from the charts, and the first lin_ota network", The first lin_ota network), and the
netlist stage writes every cell from design/lin_ota.sizes.tcl.

| part | units of 2.85 by 6 µm (826.6 Ω) | note |
|---|---|---|
| R1 | 1 | two strings of two units in parallel, joined halfway at the tap `tp`/`tn` |
| R2 | 1 | main gate to the opposite aux output |
| R | 2 | aux output to VCM |
| aux divider | 5 over 4, two strings in parallel | k2 = 0.444 from the units, moved by the balance ladder |

| figure (sizing stage) | value |
|---|---|
| Geff over the pair's gm (alpha) | 0.403 |
| k1, u of the loaded network | 0.730, 0.736 |
| Geff | 0.779 mS (single-ended gm basis) |
| differential input resistance | 2.02 kΩ (the sizing stage's figure, before the trims' branches) |

The network has been chosen three times. The first tool sizes gave R1 = R2 = 1, R = 2 and a
divider of 5 over 3 (u = 0.956). The core resized for the spread of its bias currents ("Sizing",
The bias spread) gave R1 = 2, R2 = 3, R = 1 and 5 over 4 (u = 0.630). The core resized for the
fold rule ("Sizing", The folding current) has 120 µA and 1.94 mS in each input device instead of
153 µA and 2.45 mS, and with its lower gm and higher noise the stage's rules chose the present
network (u = 0.739). The crossings mend (Crossings) kept these resistors and put the aux divider
in two parallel strings, which halves its noise and lowers the input resistance from 2.33 to
2.02 kΩ. At 0.4 Vpp the main gate's fold ratio is at most 0.664 and the aux gate's, at the top
balance code, 0.754 (ff), both under the rule's 0.8.

| cell | contents |
|---|---|
| `lin_net` | the network above for both sides, between the inputs, the taps `tp`/`tn`, the main gates `mp`/`mn`, the aux outputs `xp`/`xn` and the aux gates `ap`/`an` |
| `rc_ladder` | the Rc capacitors from the tap `t` to the ladder's top, then six binary res_high_po bits down to VSS, each shorted by an nfet_01v8 switch (gates `rc0` to `rc5`) |
| `bal_ladder` | the fixed part of the balance branch (two units from the input), and four binary res_high_po branches from the aux gate, each switched to the input or to VCM by two nfet_01v8_lvt switches, with an inverter per bit (gates `bal0` to `bal3`) |
| `lin_ota` | `lin_net`, per side an `rc_ladder` on the tap and a `bal_ladder` on the aux gate, `gmc_ota` twice (XM main, XA aux) and `gmc_bias` |

Each cell is one that the layout draws and LVS compares on its own, so the Rc capacitors sit in
`rc_ladder` and the fixed balance part in `bal_ladder`, beside the pieces they are matched to,
and the network of both sides is one cell so that its two sides can be interdigitated.

| port | use |
|---|---|
| VDD, VSS | supplies |
| INP, INN, OUTP, OUTN | signal |
| VCM | common mode of the gates and the aux outputs, which also takes the aux common-mode imbalance current (−2.2 to 1.9 µA over the corners) |
| cmfb_mo, cmfb_mi | main OTA's CMFB loop, joined by the user |
| cmfb_ao, cmfb_ai | aux OTA's CMFB loop, joined by the user |
| rc0 to rc5 | Rc code at 0 or VDD, where a high bit shortens Rc |
| bal0 to bal3 | balance code at 0 or VDD, where a high bit raises k2 |

The sizes file gives the main and aux pairs apart (`in_main`, `in_aux`), equal in the design. The
main pair must equal `gmc_ota`'s, and an aux pair that differs gets a cell of its own,
`gmc_ota_aux`, written inside lin_ota.spice, so that a fault patch can halve it.

### Rc phase ladder

The aux path has poles of its own (the aux divider into the aux gate, the aux OTA and R into the
aux output), so near 10 MHz it lags the direct path. A series Rc and C from the tap of R1 to ground
adds a matching lag to the direct path only, and because C blocks DC it leaves every low-frequency
weight alone. With x = 2πf·Rc·C the tap sees an admittance jωC/(1 + jx). Around x = 1 its
derivative against Rc is purely imaginary, so a step of Rc moves the phase and not the magnitude,
and the capacitor is sized to put x = 1 in the middle of the code range.

| figure | value |
|---|---|
| C per side | 3.57 pF (4 cap_mim_m3_1 units of 20 by 22 µm) |
| Rc at x = 1 for 10 MHz | 4454 Ω, code 32 |
| segment | 133.4 Ω (res_high_po 5.73 by 1.07 µm), a step of 2.7 % of the nominal Rc |
| Rc range | 8402 Ω (code 0) to 704 Ω (code 63), x from 1.89 to 0.16 |
| switch | nfet_01v8 2/0.15 µm per finger, 390 Ω, 0.091 of each bit's segments |

Bit k is 2^k segments under a switch of 2^(5−k) fingers, so every switch is the same share of its
bit and the steps stay binary at every corner. The first netlist put the LSB next to the capacitor,
and the widest switch's channel capacitance then made bit 0 move the phase as much as bit 1. The
bits now run from the MSB at the capacitor to the LSB at VSS, and the ladder's nodes sit at 0 V, so
the switches have the full supply on their gates.

The phase study `tests/cases/study_lin_ota_phase.sp` set C. It puts an ideal capacitor from the
tap to ground and an ideal balance resistor at each aux gate, at tt. At the best balance it gave
−71.6 dBc with no capacitor, −77.6 with 1 pF, −87.7 with 2 pF, −76.7 with 3 pF and −71.2 dBc with
4 pF. At x = 1 the ladder gives the phase of 1.8 pF, and its range spans 0.8 to 3.5 pF of such a
capacitor. That study was made on the first network. The tap lies halfway along R1, so the
span of phase that the ladder gives the tap grows with R1: 6.5° on the network with R1 of two
units, and 3.4° on the present one, with R1 of one unit (−0.82° at code 0 to −4.24° at code 63,
from `bench-codes-ac`). The best Rc codes at the five corners run from 31 to 32 (x near 1), the
middle of the range. The PMOS cascodes in pfet_01v8_lvt and the halved divider moved them down
from 43 to 50.

### Balance ladder

The null's k2 moves over process, as the plan's study found with ideal resistors. A trim on the aux
divider moves k2 and nothing else. Each of the four binary branches runs from the aux gate to the
input when its bit is high and to VCM when it is low, so the divider's source resistance (867 Ω)
and with it the aux gate's pole stay the same at every code. A first version added conductance
across the bottom resistor only. It moved the aux gate's phase by 0.30° over the codes, three times
the 0.1° that finding 19 allows, and left floating branch ends behind its off switches. The
switched version moves it by 0.020° at tt.

| figure | value |
|---|---|
| unit piece | 36.6 kΩ (res_high_po 0.35 by 35.8 µm); bit k is 2^(3−k) pieces |
| fixed branch | 2 pieces from the aux gate to the input, always on |
| k2 range | 0.4314 (code 0, −2.9 %) to 0.4756 (code 15, +7.0 %) |
| step | 0.68 % of k2 at most |
| switches | nfet_01v8_lvt 5/0.35 µm per finger, 2^k fingers, 0.40 % of each branch |

The range is set from the spread of the null over the crossings, not over the five corners alone,
because one code per process corner must hold at every crossing. The mend of the crossings
(Crossings) moved it from −5.5 to +4.5 % of the units' k2 to −2.9 to +7.0 %, which puts the five
corners' nulls at codes 5 and 6 and every crossing's null between codes 2 and 11 (Crossings, The
drift of the null) on the schematic. The drawn network moves every corner's null below code 0 (Open
items). Before, the cold and low-resistor crossings asked for codes past 15. The halved divider
halved the pieces too, and their phase spread over the codes fell from 0.082° to 0.020°. The planted
k2 faults move k2 by 11 to 14 %, well past either end.

### What each code does

`tests/cases/lin_ota_codes_ac.sp` runs an AC analysis at 1 kHz and 10 MHz at every code of each
ladder at tt. Every Rc code moves the tap's phase at 10 MHz, from −0.82° at code 0 to −4.24° at
code 63, in 63 steps that all move it, while the main gate's weight at 1 kHz changes by less than
1e-6 %. Every balance code moves the aux gate's weight at 1 kHz, from 0.4314 to 0.4756 (10.3 %) in
15 steps, while its phase at 10 MHz stays within 0.020°. The test `bench-codes-ac` in `tests/lin_ota.test` holds
both.

A count of moving steps does not see a ladder wired out of order, so `bench-codes-ac-sense` also
holds the sense of each step. Every balance code must raise the aux weight over the code before
it, every Rc step must move the phase the same way as the whole span, and the weights at balance
codes 0 and 15 must agree with `bal_k2_first` and `bal_k2_last` of the sizes file within 1 %. Two
planted faults in `tests/faults` swap balance bits 0 and 1 or Rc bits 4 and 5 in a copy of the
built netlist, and the check must fail on both (codes 2, 6, 10 and 14 lower k2, and Rc code 32
turns the phase back).

## Testbench

`benches/lin_ota.sp` is signoff's bench `ota`. signoff runs it through `benches/lin_ota.tcl`, a
command bench, because a deck cannot learn which corner it runs at and every run starts from that
corner's recorded codes. The runner writes two decks, each around signoff's header, so that both
run at the corner and mismatch sample of the run. The first, `benches/lin_ota_ref.sp`, drives
`ref_ota` (the rebuilt netlist, on the `gmc_ota` and `gmc_bias` of the lin_ota netlist) as
lin_ota is driven and measures its IM3 once. The second holds lin_ota alone, reads the reference's
IM3, the start codes and the binding rows' limits from a start file beside it, and measures every
row at the codes its own search finds. Each figure is printed once.

| figure | meaning |
|---|---|
| `idd_ma` | VDD current plus the currents of VCM, both inputs and every code pin, at the start codes |
| `ivcm_ua` | DC current the VCM source drives into the pin |
| `pm_deg` | phase margin of the worse CMFB loop that crosses unity (the main loop) |
| `aux_cmfb_peak_db` | peak gain of the aux CMFB loop, which stays below unity |
| `im3_bB_rR` | IM3 at balance code B and Rc code R, once per pair run |
| `bal_best`, `rc_best`, `im3_dbc` | the best pair and its IM3 |
| `ref_im3_dbc`, `im3_improvement_db` | `ref_ota` driven alike in its own deck at the same corner, and the difference |
| `recorded_pair_only` | 1 when the short form's recorded pair met every binding row and ran alone |
| `rsource_ohm` | the source resistance in series with each input of both blocks (`SIGNOFF_RSOURCE`, 0 in CI) |
| `vn_10meg_nv` | input-referred noise at 10 MHz at the best pair |
| `transients`, `klu_transients` | transients run, and those that ran on KLU, which must be all |

The loop gains use Tian's probe in each loop (`Vprbm`/`Iprbm`, `Vprba`/`Iprba`). The aux loop sees
R in parallel with R2 and R1 and never reaches unity, so `benches/loopgain.ctl` reports its peak
gain, and our own row holds it at or below −6 dB (finding 14).
`benches/lin_ota_margin.ctl` then takes the smaller margin of the loops that cross as `pm_deg`,
and the run stops with an error when neither crosses or when a loop's flag or margin is missing.

The transients run on KLU and `.noise` on the default solver. `option klu` is given in the deck
before the search and `option sparse` before `.noise`. The search steps the codes by altering the
code sources, so it never resets the circuit, and the runner fails the run unless every transient
logged "Using KLU". Two ngspice 45 traps showed up here: `option` inside a sourced script does not
reach the circuit, and unsetting a simulator option such as `klu` prints "it's a US_SIMVAR!" and
ngspice dies with signal 11 in a later analysis.

ngspice exits 0 after many of its own errors, for example an `alter` of a source the deck does not
hold. The runner therefore reads the log as the batch runs do (`lucidgmc::runs::problem`) and fails
the run on an `Error` line or on the text US_SIMVAR, whatever the exit status. A figure printed as
nan or inf fails the run too.

### The search

Every run holds the balance code recorded for its process corner in design/lin_ota.trims.csv and
searches the Rc code alone, so that each row is met "with the best Rc code per corner", as the
specification words it. A crossing takes the code of its process corner, and so does a fault: a
defect in a copy of the design does not get to choose k2 again. `LIN_OTA_FORM` picks the search:

| form | used for | transients |
|---|---|---|
| `short` | CI: every corner, sample and fault | the recorded pair; where it misses a binding row, its two Rc neighbours, and when one of them is better, the range's end code on that side and at most three bisections toward the best, 1 to 7 |
| `rc` | outside CI: faults, crossings and source impedance | every eighth Rc code and code 63, then the best code's neighbours at 4, 2 and 1 codes, about 15 |
| `both` | the tune stage (`make tune`) on the healthy design | the phasor step below (at most 8), every balance code at the best Rc code, then the `rc` search at the best balance code, about 35; at tt also every code of both lines through the best pair |
| `fixed` | studies | the recorded pair alone |

A search can only lower IM3, so a recorded pair that meets the binding rows (IM3 at most −58 dBc,
improvement at least 10 dB, read from signoff/lin_ota.limits.toml) gives an upper bound of the
best Rc code's IM3, and the short form stops there and says so (`recorded_pair_only = 1`). Every
healthy corner and sample stops there. A fault run misses its row at the recorded pair, so it
always runs the neighbours and, where they fall away, the end code and the bisection. The end
code is always run, because a search cut short on the falling side would make a fault look
caught. A later code must be strictly better to replace an earlier one.

The `both` form's first step uses the IM3 products as phasors. Near the null both products, taken
against the tones, move linearly with the codes, so from the start pair it runs one balance step
and one Rc step of four codes, solves the least-squares step to the null of all four real parts,
takes it twice from the best pair so far and spends what is left of its eight transients on the
best pair's neighbours.

### The trims table

`make tune` (`lucid-gmc tune`) writes design/lin_ota.trims.csv. The cancellation model's deepest
pair at each corner ("The cancellation model of lin_ota") starts the `both` form at the five
corners on the healthy schematic at typical passives. Per corner the table then takes the pair
with the deepest IM3 of every pair the run measured, and a tie goes to the balance code nearer the
middle of its range, then to the Rc code nearer the middle of its own. The table also records the
model's start and whether the search moved it. It names the sizes file and a SHA-256 digest of
what the codes were found on: both sizes files, the five netlists that the lin_ota transient
reads, and `benches/lin_ota.sp` with the scripts that set the codes and run the transient. The
stage takes the digest before the runs and refuses to write if the sources changed meanwhile. No
target that CI or a fault's build runs writes the table, and `trims-committed` in
`tests/lin_ota.test` fails a table that is missing a corner, garbled or stale. The runner itself
reads the table without the digest, because a fault's copy changes the sources by design.

The model's deepest pairs lie on the balance code that the search then recorded at tt, ss and fs
and one code above it at ff and sf, and four to sixteen Rc codes under it ("The cancellation
model of lin_ota"), so the search moved every start. The table of the design before the crossings
mend held codes 9 and 10 and Rc codes 43 to 50, and the present one codes 5 and 6 and Rc codes 31
and 32, because the balance range moved up and the PMOS cascodes and the halved divider changed
the aux path's phase.

### The transient's step

The two-tone transient (`benches/lin_ota_tran.ctl`, shared by both decks) takes 1024 samples over
1 µs after 0.5 µs, and its maximum step is the sample interval (0.977 ns). The step was chosen by
measurement on the schematic at tt on the design before the crossings mend, where at codes near
the row the step moved IM3 by less than 0.001 dB, and at the null by 0.02 dB. On the present
design, the test deck `tests/cases/lin_ota_step.sp` at three pairs of the balance line through
tt's null:

| balance, Rc | IM3 at the bench's step (dBc) | IM3 at a sixteenth of it (dBc) | difference (dB) |
|---|---|---|---|
| 14, 32 | −57.7066 | −57.7095 | 0.003 |
| 11, 32 | −61.8580 | −61.8617 | 0.004 |
| 6, 32 (the null) | −89.0616 | −89.1011 | 0.040 |

Near the −58 dBc row the step moves IM3 by 0.003 dB, against fault margins of 3.4 dB and more
(Planted faults). `bench-step` holds the bench's step against a sixteenth of the sample interval
at (14, 32) within 0.02 dB, and holds that the pair still lies within 4 dB of the row.

## Results

Every row at the five corners on the schematic, from `signoff run signoff/lin_ota.toml` in its CI
form (SIGNOFF OPEN, every failing item being the missing layout). At every corner the recorded
pair met the binding rows and ran alone. "IM3 at tt codes" is the same bench with both codes held
at tt's pair (`LIN_OTA_FORM=fixed LIN_OTA_TRIMS=` a trims file with (6, 32) at every corner,
through `signoff sim signoff/lin_ota.toml ota --schematic --samples 0`), which is the design
without its trims.

| corner | bal, rc | IM3 (dBc) | ref_ota IM3 (dBc) | improvement (dB) | IM3 at tt codes (dBc) | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | aux loop peak (dB) | VCM current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 32 | −89.1 | −50.1 | 38.9 | −89.1 | 1.046 | 31.4 | 71.9 | −10.5 | −0.5 |
| ss | 6, 31 | −83.7 | −50.5 | 33.2 | −82.4 | 1.058 | 31.2 | 71.8 | −10.6 | −0.4 |
| ff | 5, 31 | −87.3 | −49.8 | 37.4 | −78.6 | 1.033 | 31.3 | 72.0 | −10.4 | −0.6 |
| sf | 6, 31 | −88.1 | −50.0 | 38.1 | −86.1 | 1.046 | 31.2 | 72.2 | −10.5 | −2.2 |
| fs | 6, 32 | −82.6 | −50.3 | 32.3 | −82.6 | 1.050 | 31.5 | 71.7 | −10.5 | 1.1 |
| limit | | ≤ −58 (−65 stretch) | | ≥ 10 | | ≤ 1.6 | ≤ 40 | ≥ 50 | ≤ −6 | recorded |

The balance code is 5 or 6 and the Rc code 31 or 32 at every corner, and without its trims the
design keeps −78.6 dBc. The design before the crossings mend (commit 950d77e) gave −84.8 to
−89.8 dBc at codes 9 and 10, 32.6 to 32.7 nV/√Hz and 1.029 to 1.058 mA. The mend lowered the noise
by 1.3 nV/√Hz with the halved aux divider and left the supply current within 5 µA of the earlier
figure at every corner (1.046 against 1.043 mA at tt, and 1.058 mA at ss, the highest, in both),
because the bias
resistor was trimmed to hold the simulated bias current ("Sizing", Sizes at tt). With the 25 %
rise of the low-resistor crossing the plan's budget gives 1.31 mA, and the crossings give at most
1.434 mA (Crossings), under the 1.6 mA row.

The table's pairs come from the `both` form (The trims table). The lines at tt through the best
pair, from the `make tune` run that wrote the table:

| balance code at Rc 32 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −61.4 | −63.0 | −64.9 | −67.5 | −71.2 | −77.9 | −89.1 | −74.9 | −69.5 | −66.2 | −63.8 | −61.9 | −60.3 | −58.9 | −57.7 | −56.6 |

| Rc code at balance 6 | 0 | 8 | 16 | 24 | 28 | 30 | 31 | 32 | 33 | 34 | 36 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −75.3 | −77.5 | −80.5 | −84.0 | −85.6 | −86.3 | −86.5 | −89.1 | −88.3 | −87.4 | −85.8 | −83.6 | −79.1 | −71.9 | −66.5 |

One balance step is worth 11 to 15 dB next to the null, so the null is set by the balance code and
the Rc code trims the last 14 dB.

### Over mismatch

signoff runs 30 mismatch samples at tt for the Monte Carlo row, and our own rows hold the
specification's supply, noise and CMFB margin rows and our aux loop row in every one of them. A
sample runs the short form from tt's recorded pair (6, 32), which met the binding rows in all 30
and ran alone, so each sample's IM3 is an upper bound of its best Rc code's. The reference runs in
a deck of its own with the same seed, so its devices draw their own mismatch. From the same
`signoff run signoff/lin_ota.toml` (build/signoff/lin_ota/spec/values.csv and the samples' logs):

| figure | least | greatest | σ | row |
|---|---|---|---|---|
| supply current | 1.013 mA (sample 20) | 1.087 mA (sample 17) | 1.8 % | ≤ 1.6 mA (`idd_mc`) |
| noise at 10 MHz | 30.6 nV/√Hz | 32.1 nV/√Hz (sample 17) | 1.1 % | ≤ 40 (`noise_mc`) |
| CMFB phase margin | 70.7° (sample 27) | 73.2° | 0.8 % | ≥ 50° (`cmfb_pm_mc`) |
| aux loop peak | −11.0 dB | −10.0 dB (sample 30) | | ≤ −6 dB (`aux_cmfb_peak_mc`) |
| IM3 at tt's codes | −92.4 dBc | −65.5 dBc (sample 25) | median −76.7 dBc | 90 % at or under −55 dBc (stretch) |
| improvement at tt's codes | 15.5 dB (sample 25) | | | |

All 30 samples meet −55 dBc, so the stretch row `im3_mc_p90` is met (1.0 against 0.9), and all 30
meet the binding −58 dBc and 10 dB as well. The design before the crossings mend gave 0.996 to
1.097 mA, 33.4 nV/√Hz at most and IM3 up to −65.9 dBc. Before the fold rule the same run gave IM3 up to
−62.9 dBc and an improvement down to 13.5 dB, and with the first sizes a supply current of 0.854
to 1.45 mA (σ 13 %), a noise of 44.0 nV/√Hz in sample 14 and IM3 up to −50.7 dBc, with 26 of 30
samples at or under −55 dBc. The bias itself now spreads by σ 2.1 % in each OTA current
("Sizing", The bias spread). What is left is the main and aux OTAs' own mismatch and the
resistors', which a search in every sample (step 6) can take out.

### Planted faults

Three faults are patches under tests/faults, each applied by signoff to a copy of the project,
whose build rewrites the netlists from the patched sizes file. Each runs at the recorded balance
code of its corner with the Rc code searched, because the design's k2 was chosen for the design as
drawn.

| fault | patch | must fail |
|---|---|---|
| `aux_half_width` | the aux pair (`in_aux`) at 2.5 µm fingers in place of 5 µm | improvement, at least 10 dB |
| `k2_ratio_high` | the aux divider's input-side resistor (`k2_top`) at six units in place of five in each of its two strings, both sides | IM3, at most −58 dBc |
| `k2_ratio_low` | the same resistor at four units | IM3, at most −58 dBc |

A whole number of units gives exactly ±20 %, and the divider's k2 moves from 0.444 to 0.400
(−10 %) and 0.500 (+12.5 %). The full form's Rc search at the recorded balance code, on the
schematic at every corner (`tclsh benches/fault_study.tcl rc`), gave:

| fault | corner | balance, best Rc | IM3 (dBc) | improvement (dB) | fails its row by |
|---|---|---|---|---|---|
| `aux_half_width` | tt | 6, 31 | −47.2 | −2.9 | 12.9 dB |
|  | ss | 6, 35 | −47.1 | −3.3 | 13.3 dB |
|  | ff | 5, 31 | −47.1 | −2.7 | 12.7 dB |
|  | sf | 6, 31 | −47.1 | −2.9 | 12.9 dB |
|  | fs | 6, 31 | −47.3 | −3.0 | 13.0 dB |
| `k2_ratio_high` | tt | 6, 35 | −54.3 | 4.2 | 3.7 dB |
|  | ss | 6, 36 | −54.3 | 3.8 | 3.7 dB |
|  | ff | 5, 35 | −53.7 | 3.9 | 4.3 dB |
|  | sf | 6, 35 | −54.0 | 4.0 | 4.0 dB |
|  | fs | 6, 36 | −54.6 | 4.3 | 3.4 dB |
| `k2_ratio_low` | tt | 6, 63 | −51.8 | 1.7 | 6.2 dB |
|  | ss | 6, 63 | −52.5 | 2.1 | 5.5 dB |
|  | ff | 5, 63 | −51.8 | 1.9 | 6.2 dB |
|  | sf | 6, 63 | −52.1 | 2.0 | 5.9 dB |
|  | fs | 6, 63 | −51.7 | 1.4 | 6.3 dB |

Every fault fails its row at every corner, by 12.7 to 13.3 dB for the half-width pair, 3.4 to
4.3 dB for the resistor 20 % high and 5.5 to 6.3 dB for it 20 % low. The design before the
crossings mend gave 12.6 to 13.3, 3.4 to 4.0 and 5.8 to 6.8 dB, so the low resistor's least margin
fell by 0.3 dB (at ss) and the others held. Each fault's run in CI is one row of our own that
repeats its binding row at the corner of the widest margin: `im3_improvement_ss` for the
half-width pair, `im3_ff` for the resistor high and `im3_fs` for it low. The new sizes moved the
widest corners of both k2 faults, from sf to ff for the resistor high and from ff to fs for it low
(by 0.06 dB over ff), and the rows moved with them. The healthy design meets all three (33.2 dB,
−87.3 and −82.6 dBc). In CI's `signoff run signoff/lin_ota.toml` the short form caught each with
three transients: −3.3 dB for the half-width pair, −53.7 dBc for the resistor high and −50.3 dBc
for it low. For the low resistor the short form stops at the Rc neighbours of the recorded pair,
1.4 dB above the full form's best at the range's end (63), which is still a catch with the full
form's 6.3 dB, so the shorter search flatters no catch here.

The margins are far wider than the plan's preview on the network before the fold rule (0.2 to
2.4 dB). With the balance code searched too (`tclsh benches/fault_study.tcl both`, a study), the
faults would reach the balance range's ends:

| fault | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `aux_half_width`, IM3 / improvement | −48.7 / −1.4 | −48.6 / −1.9 | −48.9 / −1.0 | −48.6 / −1.4 | −48.8 / −1.5 |
| `k2_ratio_high`, IM3 / improvement | −64.3 / 14.2 | −63.9 / 13.4 | −64.5 / 14.7 | −63.3 / 13.3 | −65.0 / 14.7 |
| `k2_ratio_low`, IM3 / improvement | −56.0 / 5.9 | −57.0 / 6.6 | −55.1 / 5.3 | −56.4 / 6.4 | −55.8 / 5.5 |

(dBc / dB, at balance 15 for the first two and balance 0 with Rc 63 for the third). The moved
balance range reaches 7 % of k2 up, which takes back most of the resistor-high fault's −10 %, so
a search over both codes would re-cancel it to −63 to −65 dBc and pass both rows, as finding 18
warned, while the resistor-low fault, with only 2.9 % of range below the null, stays caught by
both rows. Holding the recorded balance code is what makes the IM3 row catch the resistor-high
fault.

### Crossings

The specification names 1.8 V and no temperature, so the crossings cover the range in which the
kit's 1.8 V devices are used, −40 to 85 °C and 1.62 to 1.98 V. signoff/lin_ota_crossings.toml
adds 38 of them to the five process corners: every process corner with R and C low and high at
−40, 27 and 85 °C (tt at 27 °C too), tt at −40 and 85 °C and at 1.62 and 1.98 V, ss at −40 °C at
1.8 and 1.62 V, and ff at 85 °C and 1.62 V with R and C typical and high. Each runs at its process
corner's recorded balance code with the Rc code searched, because the chip has no measure of its
temperature or its resistors. signoff/ref_ota_crossings.toml holds the same crossings for
`ref_ota`.

#### What moved the null

The null sits where u = (1 − k1)·Gm·R meets k2, so anything that moves the aux OTA's Gm times the
network's R moves it. `tclsh benches/gm_r.tcl` measures that product at every corner and crossing:
the aux pair's gm from ngspice's operating point of `lin_ota`, the fold share (the OTA's own Gm at
10 MHz with its outputs held at VCM, over gm/2) and one network unit's resistance at the same
temperature and passives. `tests/gm_r.test` holds the unit against the kit's resistor terms by
hand at −40, 27 and 85 °C within 0.05 %, and the OTA's Gm against a DC step of ±1 mV within 1 %.
On the design before this change (commit 950d77e), against tt:

| crossing | Gm·R | fold share |
|---|---|---|
| tt, −40 °C, 85 °C | −3.47 %, +2.26 % | 0.959, 0.965 |
| tt, R and C low, high | −2.94 %, +2.16 % | 0.963, 0.963 |
| tt, 1.62 V, 1.98 V | −2.69 %, +1.26 % | 0.949, 0.966 |
| process corners at typical passives | −0.58 to +0.44 % | 0.962 to 0.965 |
| worst cold crossing (sf, −40 °C, R and C low) | −6.01 % | 0.959 |
| worst hot crossing (ff, 85 °C, R and C high) | +5.46 % | 0.964 |
| ss, −40 °C, 1.62 V | −15.36 % | 0.856 |

The null moved about 1.5 balance codes (1 % of k2) per percent of Gm·R, so the cold crossings
put it at or past the top of the range and the IM3 of the recorded code reached −55.6 dBc.

Two causes were suspected, and one run each settled them. The runs below are copies of the
netlists with the bias core changed and its resistor trimmed back to the same pair current, each
run at the conditions of the table with the pair's gm times one network unit (fold share left
out), against tt:

| bias core | −40 °C, 85 °C | R low, high | 1.62 V, 1.98 V | process |
|---|---|---|---|---|
| nfet_01v8 at L = 2 µm (the design before) | −2.98, +2.10 % | −2.86, +2.20 % | −1.23, +1.02 % | −0.70 to +0.58 % |
| nfet_01v8_lvt at L = 0.5 µm, at the pair's density | −0.67, +0.69 % | −2.60, +2.04 % | −2.23, +1.85 % | −0.98 to +0.80 % |
| nfet_01v8_lvt at L = 2 µm | −0.06, −0.13 % | −2.17, +1.68 % | −1.61, +1.42 % | −0.75 to +0.65 % |
| the same with the bias resistor at 2.85 µm | −0.01, −0.18 % | −2.16, +1.68 % | −1.61, +1.42 % | −1.09 to +1.00 % |
| nfet_01v8_lvt at L = 4 µm, at about 2.5 times the pair's IC | −0.79, −0.57 % | −1.18, +0.89 % | −1.04, +0.90 % | −0.58 to +0.46 % |

- **The core device.** Confirmed. The beta multiplier holds the gm of its own device (the old
  core's gm·R moved by 0.3 % over temperature), and the pair in another device does not follow it
  over temperature. A core in the pair's own device takes the temperature term from −3.0/+2.1 %
  to under 0.2 %.
- **The resistor widths.** Ruled out. Over temperature and the resistor corners the bias
  resistor (1.41 µm) stays within 0.02 % of a network unit (2.85 µm), because both carry about
  14 % of their resistance in the head, whose corner and temperature terms differ from the
  body's. Over the process corners the ratio moves ±0.4 % with the poly width, and that partly
  cancels the pair's own process term, so a bias resistor of the network's width made the process
  spread worse. The balance units (0.35 µm, 1 % head) move ±0.7 % against a unit over temperature
  and ±3 % over process, but they carry about 5 % of the divider's conductance, which is 0.2 of a
  code.
- **What is left.** The resistor corner moves the current by about 15 %, and a beta multiplier in
  moderate inversion holds its gm·R only as far as its inversion level stays put (its own gm·R
  moved −2.8/+2.2 % there). A core at a higher inversion level than the pair makes the pair's
  gm·R stationary against that level, which halves the term. The supply moves the core current
  through MB2's drain voltage (about 13 mV/V of threshold shift), which the longer core halves.

At 1.62 V the two tones were run with the device margins (VDS − VDSsat) recorded over the
window. At every 1.62 V crossing MB7, the NMOS that sinks the PMOS cascode's bias diode, left
saturation (−0.024 V at ss, −40 °C; −0.041 V at tt; −0.051 V at ff, 85 °C), because the cascode
gate must sit about 1.5 V below VDD and leaves MB7 only the rest. The cascode gate then rose, the
PMOS sources' drain voltage fell (0.29 V instead of 0.34 V at tt), and under the tones their margin
fell to 25 mV at ss and −40 °C. That is the fold share's fall at ss, −40 °C and 1.62 V in the
first table. Only the start-up pull-down MS2, which holds its node at VSS by design, is out of
saturation on the mended design.

#### The mend

The sizing stage made every change from the specs (`make sizes`, `make netlist`, `make tune`),
without a change of topology.

| part | before (commit 950d77e) | now | why |
|---|---|---|---|
| bias core MB1, MB2 | nfet_01v8, 20/2 and 320/2 µm, K = 16 | nfet_01v8_lvt, 26.8/4 and 857.6/4 µm, K = 32, at about 2.5 times the pair's IC | the pair's own device, for temperature; the higher IC, for the resistor corner; the length and K, for the spread and the supply |
| PMOS cascodes and their bias diode | pfet_01v8 | pfet_01v8_lvt | room for MB7 at 1.62 V |
| aux divider | 5 over 4 units | the same, in two parallel strings | noise at 85 °C with resistors high |
| balance range | −5.5 to +4.5 % of k2 | −2.9 to +7.0 % | centred on the crossings' nulls |
| ref_ota divider | 1.41 µm wide | 2.85 µm wide | ref_ota's noise at 85 °C with resistors high |

The first table with the mended design, from `tclsh benches/gm_r.tcl`:

| crossing | Gm·R | fold share |
|---|---|---|
| tt, −40 °C, 85 °C | −0.34 %, −0.38 % | 0.966, 0.966 |
| tt, R and C low, high | −1.94 %, +1.39 % | 0.966, 0.967 |
| tt, 1.62 V, 1.98 V | −1.14 %, +0.93 % | 0.964, 0.968 |
| process corners at typical passives | −0.79 to +0.67 % | 0.965 to 0.967 |
| least and greatest over every crossing | −3.72 % (ss, 85 °C, R and C low), +1.94 % (ff, R and C high) | 0.961 to 0.968 |
| ss, −40 °C, 1.62 V | −2.48 % | 0.961 |

Three attempts led there, each run through the sizing stage and the `both` form at the crossings
that had missed.

1. The core as above but with 6.7 µm fingers (128 for MB2). The crossings' nulls fell within
   codes 3 to 12, but MB2 alone was 560 µm long and `ref_ota` came to 51223 µm², over its
   30000 µm² row (`signoff run signoff/ref_ota.toml`).
2. The same with 26.8 µm fingers. `ref_ota` came to 25075 µm², but the wide fingers take
   another model bin than the 5 µm chart, and the core's current ran 2.4 % under the sizing
   stage's prediction (`size-core-2` and `size-core-3` failed). The chart at L = 4 µm is now
   drawn at 26.8 µm.
3. With the new chart the stage predicts the core within 0.3 %, and the bias resistor was
   trimmed (7 units of 1.41 by 5.28 µm) so that the simulated bias current is the earlier
   design's. That is the design of this note.

Before these, a core of nfet_01v8_lvt at L = 4 µm and K = 16 moved the null as little (codes 8 to
15 on the old range, the top reached at three crossings), but the stage predicts σ 2.2 % for its
tail current, over the 2.08 % of the design before it, so K went to 32.

#### Every row at every crossing

From `LIN_OTA_FORM=rc signoff sim signoff/lin_ota_crossings.toml ota --schematic --samples 0`, each
crossing at its process corner's recorded balance code with the Rc code searched:

| process | °C | V | R and C | balance, Rc | IM3 (dBc) | ref_ota IM3 (dBc) | improvement (dB) | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | aux peak (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | typical | 6, 32 | −89.1 | −50.1 | 38.9 | 1.046 | 31.4 | 71.9 | −10.5 |
| ss | 27 | 1.8 | typical | 6, 31 | −83.7 | −50.5 | 33.2 | 1.058 | 31.2 | 71.8 | −10.6 |
| ff | 27 | 1.8 | typical | 5, 31 | −87.3 | −49.8 | 37.4 | 1.033 | 31.3 | 72.0 | −10.4 |
| sf | 27 | 1.8 | typical | 6, 31 | −88.1 | −50.0 | 38.1 | 1.046 | 31.2 | 72.2 | −10.5 |
| fs | 27 | 1.8 | typical | 6, 32 | −82.6 | −50.3 | 32.3 | 1.050 | 31.5 | 71.7 | −10.5 |
| tt | −40 | 1.8 | typical | 6, 31 | −70.2 | −46.6 | 23.6 | 0.885 | 26.5 | 72.9 | −10.8 |
| tt | −40 | 1.8 | low | 6, 23 | −62.8 | −47.7 | 15.1 | 1.071 | 23.9 | 72.2 | −11.0 |
| tt | −40 | 1.8 | high | 6, 32 | −78.5 | −45.8 | 32.7 | 0.759 | 28.9 | 73.5 | −10.6 |
| tt | 27 | 1.62 | typical | 6, 35 | −77.3 | −50.1 | 27.3 | 1.032 | 31.1 | 73.2 | −11.1 |
| tt | 27 | 1.8 | low | 6, 25 | −69.8 | −51.5 | 18.3 | 1.273 | 28.2 | 71.3 | −10.8 |
| tt | 27 | 1.8 | high | 6, 0 | −73.6 | −49.2 | 24.5 | 0.892 | 33.7 | 72.4 | −10.3 |
| tt | 27 | 1.98 | typical | 6, 3 | −78.2 | −50.2 | 28.0 | 1.057 | 31.3 | 71.6 | −10.3 |
| tt | 85 | 1.8 | typical | 6, 32 | −84.5 | −52.6 | 31.9 | 1.164 | 35.4 | 71.5 | −10.4 |
| tt | 85 | 1.8 | low | 6, 26 | −72.1 | −54.0 | 18.1 | 1.419 | 31.7 | 71.1 | −10.7 |
| tt | 85 | 1.8 | high | 6, 0 | −73.9 | −51.5 | 22.4 | 0.993 | 38.0 | 71.9 | −10.1 |
| ss | −40 | 1.62 | typical | 6, 31 | −64.1 | −46.8 | 17.3 | 0.881 | 26.2 | 74.2 | −11.7 |
| ss | −40 | 1.8 | typical | 6, 31 | −67.7 | −46.9 | 20.8 | 0.896 | 26.4 | 72.7 | −10.8 |
| ss | −40 | 1.8 | low | 6, 23 | −61.6 | −48.0 | 13.6 | 1.083 | 23.8 | 72.1 | −11.1 |
| ss | −40 | 1.8 | high | 6, 34 | −86.4 | −46.0 | 40.4 | 0.769 | 28.8 | 73.3 | −10.7 |
| ss | 27 | 1.8 | low | 6, 25 | −67.6 | −51.9 | 15.8 | 1.287 | 28.0 | 71.4 | −11.0 |
| ss | 27 | 1.8 | high | 6, 3 | −75.4 | −49.5 | 25.9 | 0.903 | 33.6 | 72.3 | −10.4 |
| ss | 85 | 1.8 | low | 6, 27 | −69.6 | −54.4 | 15.2 | 1.434 | 31.5 | 71.4 | −11.1 |
| ss | 85 | 1.8 | high | 6, 0 | −76.5 | −51.8 | 24.6 | 1.005 | 37.8 | 71.8 | −10.3 |
| ff | −40 | 1.8 | low | 5, 23 | −61.6 | −47.4 | 14.2 | 1.059 | 23.9 | 72.4 | −10.9 |
| ff | −40 | 1.8 | high | 5, 35 | −85.2 | −45.6 | 39.7 | 0.750 | 28.8 | 73.7 | −10.6 |
| ff | 27 | 1.8 | low | 5, 25 | −68.6 | −51.1 | 17.5 | 1.258 | 28.2 | 71.4 | −10.6 |
| ff | 27 | 1.8 | high | 5, 4 | −74.4 | −48.9 | 25.5 | 0.881 | 33.7 | 72.6 | −10.3 |
| ff | 85 | 1.62 | typical | 5, 36 | −78.7 | −52.2 | 26.5 | 1.138 | 35.1 | 73.1 | −10.7 |
| ff | 85 | 1.62 | high | 5, 16 | −76.7 | −51.2 | 25.5 | 0.970 | 38.0 | 73.1 | −10.4 |
| ff | 85 | 1.8 | low | 5, 26 | −71.3 | −53.6 | 17.7 | 1.403 | 31.7 | 71.1 | −10.5 |
| ff | 85 | 1.8 | high | 5, 0 | −75.1 | −51.2 | 23.9 | 0.981 | 37.9 | 72.1 | −10.1 |
| sf | −40 | 1.8 | low | 6, 23 | −61.5 | −47.6 | 13.9 | 1.071 | 23.8 | 72.6 | −11.1 |
| sf | −40 | 1.8 | high | 6, 36 | −80.9 | −45.7 | 35.2 | 0.758 | 28.7 | 73.6 | −10.7 |
| sf | 27 | 1.8 | low | 6, 25 | −68.8 | −51.4 | 17.4 | 1.274 | 28.1 | 71.8 | −10.8 |
| sf | 27 | 1.8 | high | 6, 4 | −74.9 | −49.1 | 25.9 | 0.892 | 33.5 | 72.6 | −10.4 |
| sf | 85 | 1.8 | low | 6, 26 | −71.8 | −53.9 | 17.9 | 1.420 | 31.6 | 71.4 | −10.7 |
| sf | 85 | 1.8 | high | 6, 0 | −75.3 | −51.4 | 23.9 | 0.992 | 37.8 | 72.1 | −10.2 |
| fs | −40 | 1.8 | low | 6, 23 | −63.9 | −47.9 | 16.0 | 1.077 | 24.0 | 71.9 | −11.0 |
| fs | −40 | 1.8 | high | 6, 16 | −73.9 | −45.9 | 27.9 | 0.766 | 28.8 | 73.4 | −10.6 |
| fs | 27 | 1.8 | low | 6, 25 | −70.2 | −51.6 | 18.5 | 1.274 | 28.2 | 71.2 | −10.9 |
| fs | 27 | 1.8 | high | 6, 0 | −72.0 | −49.3 | 22.7 | 0.898 | 33.8 | 72.2 | −10.3 |
| fs | 85 | 1.8 | low | 6, 27 | −71.5 | −54.2 | 17.3 | 1.416 | 31.7 | 71.2 | −11.0 |
| fs | 85 | 1.8 | high | 6, 0 | −73.0 | −51.7 | 21.4 | 0.996 | 38.1 | 71.8 | −10.2 |

Every binding row and our own rows hold at every crossing. The closest are IM3 at −40 °C with
resistors low (−61.5 dBc at sf, 3.5 dB to spare), the improvement there (13.6 dB at ss), the noise
at 85 °C with resistors high (38.1 nV/√Hz at fs) and the supply at 85 °C with resistors low
(1.434 mA at ss). Before the mend the same crossings gave IM3 up to −55.6 dBc (ss, −40 °C,
1.62 V), improvements down to 8.9 dB and noise up to 40.4 nV/√Hz (85 °C with resistors high at
every process corner).
The stretch row of −65 dBc still misses at six crossings, the five process corners at −40 °C with
resistors low (−61.5 to −63.9 dBc) and ss at −40 °C and 1.62 V (−64.1 dBc), which
`lin_ota_plan:crossing_stretch` lists. At the high-resistor crossings the best Rc code is the
range's end (0), because the balance code sits two or three codes from their null and the Rc
code then only trims what the balance leaves.

#### The drift of the null

The same crossings with both codes searched (`LIN_OTA_FORM=both signoff sim
signoff/lin_ota_crossings.toml ota --schematic --samples 0`, a study, not a row) give where each
crossing's null lies against its process corner's recorded code:

| process | °C | V | R and C | best balance, Rc | IM3 there (dBc) | shift from the recorded code |
|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | typical | 6, 32 | −89.1 | +0 |
| ss | 27 | 1.8 | typical | 6, 31 | −83.7 | +0 |
| ff | 27 | 1.8 | typical | 5, 31 | −87.3 | +0 |
| sf | 27 | 1.8 | typical | 6, 31 | −88.1 | +0 |
| fs | 27 | 1.8 | typical | 6, 32 | −82.6 | +0 |
| tt | −40 | 1.8 | typical | 7, 31 | −80.7 | +1 |
| tt | −40 | 1.8 | low | 10, 25 | −84.2 | +4 |
| tt | −40 | 1.8 | high | 6, 32 | −78.5 | +0 |
| tt | 27 | 1.62 | typical | 7, 34 | −90.2 | +1 |
| tt | 27 | 1.8 | low | 9, 40 | −85.3 | +3 |
| tt | 27 | 1.8 | high | 4, 33 | −82.8 | -2 |
| tt | 27 | 1.98 | typical | 5, 32 | −90.6 | -1 |
| tt | 85 | 1.8 | typical | 6, 32 | −84.5 | +0 |
| tt | 85 | 1.8 | low | 9, 39 | −88.9 | +3 |
| tt | 85 | 1.8 | high | 3, 38 | −91.9 | -3 |
| ss | −40 | 1.62 | typical | 9, 32 | −85.4 | +3 |
| ss | −40 | 1.8 | typical | 8, 30 | −87.6 | +2 |
| ss | −40 | 1.8 | low | 10, 23 | −84.3 | +4 |
| ss | −40 | 1.8 | high | 6, 34 | −86.4 | +0 |
| ss | 27 | 1.8 | low | 9, 26 | −88.1 | +3 |
| ss | 27 | 1.8 | high | 4, 36 | −87.5 | -2 |
| ss | 85 | 1.8 | low | 10, 41 | −88.4 | +4 |
| ss | 85 | 1.8 | high | 4, 36 | −86.8 | -2 |
| ff | −40 | 1.8 | low | 9, 25 | −85.6 | +4 |
| ff | −40 | 1.8 | high | 5, 35 | −85.2 | +0 |
| ff | 27 | 1.8 | low | 8, 28 | −91.4 | +3 |
| ff | 27 | 1.8 | high | 3, 37 | −88.7 | -2 |
| ff | 85 | 1.62 | typical | 6, 36 | −93.8 | +1 |
| ff | 85 | 1.62 | high | 3, 40 | −84.7 | -2 |
| ff | 85 | 1.8 | low | 8, 32 | −93.4 | +3 |
| ff | 85 | 1.8 | high | 2, 39 | −84.8 | -3 |
| sf | −40 | 1.8 | low | 10, 23 | −83.8 | +4 |
| sf | −40 | 1.8 | high | 6, 36 | −80.9 | +0 |
| sf | 27 | 1.8 | low | 9, 27 | −89.6 | +3 |
| sf | 27 | 1.8 | high | 4, 36 | −87.7 | -2 |
| sf | 85 | 1.8 | low | 9, 32 | −89.0 | +3 |
| sf | 85 | 1.8 | high | 3, 39 | −85.3 | -3 |
| fs | −40 | 1.8 | low | 9, 25 | −83.9 | +3 |
| fs | −40 | 1.8 | high | 5, 34 | −83.1 | -1 |
| fs | 27 | 1.8 | low | 8, 27 | −84.8 | +2 |
| fs | 27 | 1.8 | high | 3, 37 | −88.7 | -3 |
| fs | 85 | 1.8 | low | 9, 32 | −96.7 | +3 |
| fs | 85 | 1.8 | high | 3, 39 | −87.6 | -3 |

The null moves from two codes down (85 °C with resistors high) to four codes up (−40 °C with
resistors low), so every crossing's best code lies between 2 and 10, two codes or more from
either end of the range. Before the mend the same search put the null at code 15 at tt and
−40 °C (five codes up), at 14 and 15 with low resistors at 27 °C, and past the range's top at sf
with −40 °C and low resistors, so our own goal of one code to spare at each end was missed.

### Source resistance

A resistor in series with each input of both blocks (`SIGNOFF_RSOURCE`, set by the corners of
signoff/lin_ota_source.toml) at tt and at tt with −40 °C, with the `rc` form
(`LIN_OTA_FORM=rc signoff sim signoff/lin_ota_source.toml ota --schematic --samples 0`):

| point | source resistance per side (Ω) | balance, best Rc | IM3 (dBc) | improvement (dB) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| tt | 0 | 6, 32 | −89.1 | 38.9 | 31.4 |
| tt | 50 | 6, 5 | −78.7 | 28.3 | 33.0 |
| tt | 125 | 6, 58 | −77.8 | 27.0 | 35.4 |
| tt | 250 | 6, 63 | −78.4 | 26.9 | 39.5 |
| tt, −40 °C | 0 | 6, 31 | −70.2 | 23.7 | 26.5 |
| tt, −40 °C | 50 | 6, 31 | −82.2 | 35.3 | 28.2 |
| tt, −40 °C | 125 | 6, 50 | −78.7 | 31.4 | 30.4 |
| tt, −40 °C | 250 | 6, 60 | −77.5 | 29.5 | 33.8 |

IM3 meets −65 dBc at every point. The source resistance acts on the null like a small balance
step, so at tt it moves the pair off the recorded null (−78 dBc from 50 Ω on) and at −40 °C, where
the null lies a code above the recorded one, it brings it closer. The noise, referred to the
source, includes the source resistors and their division with the input resistance of 2.02 kΩ,
and meets the 40 nV/√Hz row up to 250 Ω per side (39.5), where the design before the crossings
mend missed it by 0.5 nV/√Hz. So lin_ota allows 250 Ω per side for both IM3 rows and the noise row
at tt, against the 125 Ω and 50 Ω at −65 dBc that the ideal-cubic network of the second review
gave.

### Noise split

`benches/lin_ota_noise.tcl` runs `.noise` with ngspice's per-device contributions at the best pair
and sums them by group, referred to the input through the run's own gain. The groups sum to the
total within 0.1 %, which the script checks, and the load's share agrees with 4kT/R through the
output's resistance within 3 % (`noise-load-hand`).

| group | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| main OTA transistors | 21.6 | 21.6 | 21.4 | 21.5 | 21.6 |
| aux OTA transistors | 15.0 | 14.9 | 15.1 | 14.9 | 15.1 |
| aux divider (two strings) and fixed branch | 9.4 | 9.2 | 9.5 | 9.4 | 9.4 |
| R1 | 9.7 | 9.6 | 9.7 | 9.7 | 9.7 |
| R to VCM | 4.3 | 4.3 | 4.3 | 4.3 | 4.3 |
| R2 | 3.6 | 3.5 | 3.6 | 3.6 | 3.6 |
| balance ladder | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| OTA sense resistors (main, aux) | 2.5, 1.8 | 2.5, 1.8 | 2.5, 1.8 | 2.5, 1.8 | 2.5, 1.8 |
| Rc network | 1.4 | 1.4 | 1.4 | 1.4 | 1.4 |
| bias | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| load (2 kΩ of the bench) | 7.9 | 7.9 | 7.9 | 8.0 | 7.9 |
| transistors | 26.3 | 26.2 | 26.2 | 26.2 | 26.4 |
| resistors of lin_ota | 15.1 | 15.0 | 15.2 | 15.1 | 15.2 |
| total | 31.4 | 31.2 | 31.3 | 31.2 | 31.5 |

All in nV/√Hz at 10 MHz, at each corner's best pair (`tclsh benches/lin_ota_noise.tcl CORNER BAL
RC` at the pairs of the Results table). The budget is 27 for the transistors, 24 for the resistors
and 36.5 in all, the last on the extracted netlist, and the schematic meets all three, the
transistors with 0.6 nV/√Hz to spare. The sizing stage predicted 25.8, 15.2 and 30.8. The bias
cancels because it reaches both sides alike, and the Rc network costs 1.4 nV/√Hz of the 8 that
the sizing stage kept for it. The aux divider in two strings gives 9.4 nV/√Hz against 13.3 in
one, which took the total from 32.7 to 31.4 nV/√Hz. That margin is what the crossings need: at
85 °C with resistors high Geff falls with 1/R while every source rises with the temperature, and
the total there is 1.21 times tt's (Crossings), so a total of 32.7 nV/√Hz gave 40.4 nV/√Hz.

### The sizing stage against the schematic

Three of the sizing stage's figures are held against the schematic at tt, each at one point. The
predictions are read from design/lin_ota.sizes.tcl and from the stage's printed report
(build/design/lin_ota.size.txt), so the tests follow the sizes when they change.

| figure | sizing stage | schematic at tt | test |
|---|---|---|---|
| aux CMFB loop peak | −10.1 dB | −10.5 dB | `bench-cmfb-peak-sizing` |
| k2 at balance codes 0 and 15 | 0.4314, 0.4756 | 0.4314, 0.4756 | `bench-codes-ac-ladder-report` |
| largest balance step | 0.68 % | 0.68 % | `bench-codes-ac-ladder-report` |
| main OTA transistors | 20.7 nV/√Hz | 21.6 nV/√Hz | `noise-transistors-sizing` |
| aux OTA transistors | 15.3 nV/√Hz | 15.0 nV/√Hz | `noise-transistors-sizing` |

The CMFB peak is 0.4 dB lower on the schematic because the stage leaves out the output
conductances at the error amplifier's load diode and at the fold node (1.0 dB on the network
before the fold rule).

The stage refers both noise terms through the network at low frequency, and the schematic at
10 MHz puts the main term 4 % higher and the aux term 2 % lower. At 10 MHz the gain from the input
to the main gate is lower than at low frequency, which accounts for most of the main term's rise.

### Signal swing

`make sweep` runs `benches/sweep.tcl` outside CI. It drives lin_ota and ref_ota as the testbench
does, at tt on the schematic and at tt's recorded codes (6, 32), once over the input amplitude
with the tones at 10 and 11 MHz and once over the tone pair at 0.2 Vpp. An input of A Vpp puts A/4
V peak on each tone, so 0.2 Vpp is the testbench's own point, where the sweep gives the bench's
−89.10 and −50.14 dBc. Each point is one ngspice run of `benches/sweep.sp` in its own folder under
build/runs/sweep/, and the figures go to build/sweep/amplitude.csv and frequency.csv, from which
`benches/sweep.gp` draws the plots below. The tables are from `SWEEP_WORKERS=2 make sweep` on the
committed sizes and trims.

| input (Vpp) | 0.1 | 0.15 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 | 0.6 | 0.8 |
|---|---|---|---|---|---|---|---|---|---|---|
| lin_ota IM3 (dBc) | −83.0 | −80.1 | −89.1 | −71.8 | −61.1 | −54.0 | −48.5 | −40.1 | −33.8 | −24.5 |
| ref_ota IM3 (dBc) | −62.2 | −55.1 | −50.1 | −46.3 | −43.1 | −40.4 | −38.1 | −34.3 | −31.1 | −26.3 |
| improvement (dB) | 20.8 | 24.9 | 39.0 | 25.5 | 18.0 | 13.6 | 10.4 | 5.8 | 2.7 | −1.8 |

| tones (MHz) | 2, 3 | 5, 6 | 10, 11 | 15, 16 | 20, 21 | 29, 30 |
|---|---|---|---|---|---|---|
| lin_ota IM3 (dBc) | −64.1 | −68.5 | −89.1 | −71.1 | −67.4 | −64.6 |
| ref_ota IM3 (dBc) | −50.1 | −50.1 | −50.1 | −50.1 | −50.1 | −50.1 |
| improvement (dB) | 14.0 | 18.4 | 39.0 | 21.0 | 17.3 | 14.4 |

Our own goals from finding 22 are an improvement of at least 10 dB up to 0.4 Vpp and lin_ota IM3
at or below −58 dBc up to 0.3 Vpp, both at tt. They are printed and gate nothing. Both are met,
the least improvement being 10.38 dB at 0.4 Vpp and the highest IM3 −61.13 dBc at 0.3 Vpp, with
0.4 dB and 3.1 dB to spare. Over frequency the improvement is least at 2 and 3 MHz (14.0 dB), and
at 29 and 30 MHz it rose from 9.4 to 14.4 dB with the crossings mend, which moved the Rc code to
the middle of its range.

![IM3 against input amplitude](sweep_amplitude.png)

The null is set at 0.2 Vpp, where the third- and fifth-order terms cancel, and on either side of
it they no longer do (−80.1 dBc at 0.15 Vpp). Above the null lin_ota's IM3 rises by 5 to 7 dB per
0.05 Vpp up to 0.4 Vpp, and from 0.8 Vpp it is worse than ref_ota's. Over frequency ref_ota stays
within 0.1 dB, while lin_ota's null is narrow, because the Rc code matches the two paths' phase at
10 MHz only.

What the fold rule bought and cost, against the same sweep on the core before it (153 µA in each
input device and 80 µA in its folding branch, network 2 3 1 5 4, codes 7 and 13):

| input (Vpp) | 0.1 | 0.15 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 | 0.6 | 0.8 |
|---|---|---|---|---|---|---|---|---|---|---|
| lin_ota IM3 before (dBc) | −86.5 | −83.4 | −88.4 | −76.2 | −68.7 | −58.0 | −52.8 | −25.4 | −19.4 | −14.9 |
| lin_ota IM3 after the fold rule (dBc) | −83.2 | −80.5 | −89.8 | −71.2 | −60.8 | −53.8 | −48.3 | −39.9 | −33.7 | −24.1 |
| lin_ota IM3 now (dBc) | −83.0 | −80.1 | −89.1 | −71.8 | −61.1 | −54.0 | −48.5 | −40.1 | −33.8 | −24.5 |

Before, the main OTA's folding cascode turned off between 0.4 and 0.5 Vpp and the IM3 jumped by
27 dB, to 4.8 dB worse than ref_ota. Now the curve bends smoothly and lin_ota stays ahead of
ref_ota up to 0.6 Vpp. Between 0.25 and 0.4 Vpp the new core is 4 to 8 dB worse. Its pair runs
at 120 µA at the same gm/ID, and the network differs in α (0.402 against 0.382) and u (0.739
against 0.630). Each moves the fifth-order residue that the null at 0.2 Vpp leaves, and the sweep
does not separate their shares; the cancellation model of step 5 is to.
The improvement at 0.4 Vpp fell from 15.6 to 10.2 dB. The noise cost is in "Sizing", The folding
current: the reference's predicted noise rose from 29.6 to 33.7 nV/√Hz, and lin_ota's on the
schematic from 30.3 to 32.7 nV/√Hz. The supply current fell, from 1.069 to 1.043 mA at tt.

![IM3 against tone frequency](sweep_frequency.png)

The sweep gives `benches/twotone.ctl` the tone bins and the floor bins of each pair. The floor
bins are the four nearest the tones on which no odd-order product below ninth order lands, which
gives the measurement's own 5, 6, 15 and 16 MHz at 10 and 11 MHz. At 5 and 6 MHz they are 1, 10,
11 and 12 MHz, which hold second-order products only, and those cancel in the differential output
of both symmetric cells. At 2 and 3 MHz the nearest are 22 to 25 MHz.

At large inputs lin_ota's own ninth- and eleventh-order products fill those bins. On the core
before the fold rule they reached −93.3 dBc at 0.3 Vpp and −52.1 dBc at 0.4 Vpp, and on the
present one −135.5 dBc at 0.3 Vpp, −116.8 dBc at 0.4 Vpp and −69.6 dBc at 0.8 Vpp, where the
100 dB floor can no longer tell leakage from distortion. Both outputs are therefore measured
without it, and two other checks stand in. The ideal drive must meet the 100 dB floor, which it
does by 64 dB or more (−164.1 dBc at worst on the sizes before the crossings mend), so the tones
lie on their bins. A second transient measures a window one microsecond later, whose IM3 must
agree within 0.05 dB for both cells, so both have settled, which the sweep checks at every point. The floors are kept in the CSV
files.

Each point runs both transients, and the 16 points took 339 s on 2 workers of this machine while
other runs shared it.

### Run time

On the schematic, five corners at once on the eight cores of this machine, from the `deck_s`
figure of each run (both decks, every analysis):

| form | transients per corner | time per corner (s) | run |
|---|---|---|---|
| short, recorded pair alone (every healthy corner) | 1 | 5.5 to 7.0 | `signoff run signoff/lin_ota.toml` |
| short, a mismatch sample | 1 | 3.7 to 6.8 | the same run |
| short, a fault's run | 3 | 6.7 to 7.0 | the same run |
| rc, a fault at each corner | 12 to 15 | 13.9 to 17.9 | `tclsh benches/fault_study.tcl rc` |
| both, at ss, ff, sf and fs | 31 or 32 | 37.8 to 39.0 | the `both` form from the previous table |
| both at tt with both lines | 79 | 89.9 | the same |
| both, a fault at ss, ff, sf and fs | 33 to 37 | 41.5 to 49.3 | `tclsh benches/fault_study.tcl both` |

A transient of `lin_ota` alone costs about 1 s on the schematic at the bench's step, and the rest
of a run (the reference's deck, operating point, four AC sweeps, noise and reading the models)
2 to 4 s. The whole `signoff run signoff/lin_ota.toml`, with the 30 mismatch samples and the three
faults, took 38 s on eight cores on the design before the crossings mend, and on the present one
36 s in the spec stage and 10 s in the faults while other runs shared the machine. The rows of
the rc and both forms are from the design before the mend.

### CI time

The CI pass of `lin_ota` on the schematic, from `signoff run signoff/lin_ota.toml` on this machine:

| part | deck runs | transients | core-seconds (sum of `deck_s`) |
|---|---|---|---|
| five corners, each at its recorded pair | 5 | 5 | 32.3 |
| 30 mismatch samples, each at tt's recorded pair | 30 | 30 | 153.7 |
| three faults, each at one corner with the Rc neighbours | 3 | 9 | 20.6 |
| the faults' rebuilds (netlists only) | | | under 1 each |
| in all | 38 | 44 | about 210 |

Those are the present design's figures, from the same run while other runs shared the machine,
and each fault now stops after the recorded pair's two neighbours. Before the CI cuts of this step a pass held 90 to 170
transients with the reference in every one of them, at a quarter of the sample interval.

One whole deck run at tt with signoff's extracted `gmc_ota` and `gmc_bias` of `ref_ota` placed into
the `lin_ota` schematic (the network and the ladders still schematic), as "Extracted OTAs in the
lin_ota schematic" of the planning notes describes, gave on one core of this machine while other
runs shared it, on the design before the crossings mend:

| form | transients | `deck_s` (s) | IM3 (dBc) |
|---|---|---|---|
| short (the recorded pair met the rows) | 1 | 48.6 | −75.3 at (10, 47) |
| rc | 15 | 310.6 | −76.0 at (10, 43) |

So a transient of `lin_ota` costs about 18.7 s with extracted OTAs, and the rest of a run (the
reference's extracted deck, the operating point, the AC sweeps and noise) about 30 s. At those
figures the extracted CI pass projects to 35 healthy runs of one transient (35 × 48.7 s, about
1,700 core-seconds) and three fault runs of seven (3 × 161 s, about 480), some 2,200 core-seconds
before the faults' rebuilds with layout and extraction, and before the extraction of the network
and ladders adds nodes to the transient. That is under a third of the 7,200 core-seconds of a
60-minute CI on 2 cores. The whole CI (`bash .ci/run`, both README commands, on a clean clone
with an empty HOME on 2 cores of this machine) took 1,356 s before these cuts, with `ref_ota`
signed off twice, and 851 s after them, where the `lin_ota` sign-off spent 72 s in its spec stage
and 22 s in its faults. Note that the extracted
OTAs move the null: the schematic's pair gives −75.3 dBc there against −89.8 dBc on the schematic,
so the trims table must be found again on the extracted netlist once it exists
(`lin_ota_plan:ci_time`).

## Layout

The network and the ladders are cells of their own, drawn by layout/lin_net.tcl,
layout/rc_ladder.tcl and layout/bal_ladder.tcl with the same row-and-channel library as
`ref_ota`, and `lin_ota` itself is not drawn yet. Every resistor row is one generator call of unit
segments with one dummy at each end (both heads on VSS, `dummies 2` in the sizes file). In
`lin_net` and `bal_ladder` the units are placed in the order the script gives (`lay::units`), so
that the units of several devices can be interleaved. Unit k of a device runs from its node k to
node k + 1 and every other unit is turned over, so each inner node sits at one end of the row.
The heads of one net at one end are joined on a metal2 lane just outside the row, and only the
nets that leave the group go on to the channel.

In `bal_ladder` the fixed part and the four branches share one row of res_high_po_0p35 units, with
RB3 in the middle and every other device spread in pairs about it, so that each branch and the
fixed part have their centroid on the row's centre. The switch pairs sit beside it in binary
weight (2^k fingers of bal_switch for bit k), then the four inverters of each kind. In `lin_net`
each divider is a row of its own with the two sides interdigitated (P N N P), so that every side's
units share one centroid. The k2 rows are on the cell's axis, with k2_bottom, r_aux and R2 facing
up and R1 and k2_top facing down onto the same channel.

| group | unit order, left to right, between the end dummies |
|---|---|
| bal_unit | RB2 RB0 RB1 RB0 RF RB0 RB1 RB0 RB3 RB0 RB1 RB0 RF RB0 RB1 RB0 RB2 |
| r1 | R1AP R1AN R1ANG R1APG R1BPG R1BNG R1BN R1BP |
| r2 | R2P R2N |
| r_aux | RXP RXN RXN RXP |
| k2_top | RTAP RTAN RTBN RTBP RTAP RTAN RTBN RTBP RTAP RTAN RTBN RTBP RTBP RTBN RTAN RTBP RTAP RTBN RTAN RTAP |
| k2_bottom | RBAP RBAN RBBN RBBP RBAP RBAN RBBN RBBP RBBP RBBN RBAN RBAP RBBP RBBN RBAN RBAP |

R2 has one unit per side, so its two sides cannot share a centroid. Elsewhere every side's units
have their centroid on the row's centre, and so does every string of k2_bottom and r_aux. A
k2_top string has five units among ten places of its side, so it can only come within 0.1 unit of
the centre. In r1 the two parallel strings of a side sit at mirrored places, so only their pair
is centred.

`rc_ladder` has two rows on one
routing channel. The lower row holds the four Rc capacitors as one cap_mim_m3_1 array of six
20 by 22 µm units, with a dummy at each end whose plates are tied together and to VSS, and
beside it the six switches in bit order inside one p-tap guard ring. The upper row faces down
onto the channel and holds the whole ladder as one res_high_po_5p73 array: 63 unit segments from
the MSB at the left to the LSB at the right, with a dummy at each end. The capacitors thus sit
under the MSB, near the ladder's top node that their bottom plates share, and the switches under
bits 4 and 3, starting at the tap between bits 5 and 4.

At l = 0.15 µm the kit's generator puts the gate contacts of a multi-finger device on both ends,
so every switch is drawn as single-finger devices of 2/0.15 µm side by side (one for bit 5, 32 for
bit 0), which LVS merges into the schematic's device. The metal5 supply band and trunks are cut
around the MIM array, so that VSS does not load `t` through the top plates.

The nets that carry the ladder's current (`t`, `top` and the taps `b5` to `b1`) run on wide
channel tracks (`lay::wide`). Each takes three track levels of metal2 with a metal4 strap over it,
and every stub meets it through a column of via2 and via3 cuts. A thin track costs about 0.33 Ω
per µm and the taps of the small bits lie up to 150 µm from their switches, so on thin tracks the
extracted Rc branch at code 32 was about 1 % higher and the least Rc step 0.6 % lower.

Most of what the extraction still adds at code 32 is in the devices themselves. Magic gives the
single 2/0.15 µm finger of the bit 5 switch about 90 Ω at its source and again at its drain, from
the diffusion between gate and contacts, and every joint between two unit resistors 3 to 6 Ω.
Both stay the same however the cell is wired.

| cell | size (µm) | area (µm²) |
|---|---|---|
| `lin_net` | 122.3 by 42.5 | 5199 |
| `rc_ladder` | 405.5 by 45.4 | 18410 |
| `bal_ladder` | 85.1 by 54.3 | 4622 |

Every cell passes DRC and LVS (`signoff run signoff/lin_ota.toml --only drc,lvs`). `lin_net` holds
resistors only, and Magic's R and C extraction still works on it, so it keeps `parasitics = "rc"`.

### The ladders after extraction

Rows of our own in signoff/lin_ota.toml hold the drawn ladders at every code (finding 27).
`benches/ladder_codes.tcl` puts one ladder per code into one deck on its extracted cell and runs
one AC point at 10 MHz. The balance ladder hangs on the schematic `lin_net`, as in `lin_ota`, and
its figure is the aux gate's share of the input at each of the 16 codes. The Rc ladder's figure is
the real part of the impedance at `t` at each of its 64 codes. `tests/ladder_codes.test` runs the
same decks on ideal two-bit ladders and holds every code within 0.01 % of the hand sum. From
`signoff sim signoff/lin_ota.toml ladder_balance ladder_rc`:

| corner | balance ends (%) | balance steps (%) | Rc at code 32 (% over nominal) | Rc steps (% of nominal) |
|---|---|---|---|---|
| tt | 0.02 | 0.621 to 0.680 | +5.60 | 2.22 to 3.59 |
| ss | 0.16 | 0.637 to 0.699 | +6.18 | 2.19 to 3.56 |
| ff | 0.20 | 0.605 to 0.661 | +5.08 | 2.24 to 3.61 |
| sf | 0.01 | 0.621 to 0.681 | +5.33 | 2.22 to 3.59 |
| fs | 0.02 | 0.620 to 0.680 | +5.90 | 2.21 to 3.59 |
| limit | ≤ 1 | 0 to 1 | −3 to +3 | 1.5 to 4.5 |

The balance ladder meets its rows with room at every corner. The Rc branch at the middle code is
5 to 6 % over the sizes file's nominal (4454 Ω), against our own ±3 %, which
`lin_ota:spec:rc_middle` lists. Its steps stay between 2.2 and 3.6 % of the nominal, so no code is
lost or doubled. The first drawing, with the current on thin channel tracks, gave 6.0 to 7.1 %
and steps from 1.6 to 4.3 %. Of what is left, about 35 Ω is wiring and about 150 Ω sits in the bit
5 switch as Magic extracts it (90 Ω at its source and at its drain, from the diffusion between
gate and contacts of its single 2/0.15 µm finger), with 3 to 6 Ω at each joint of the unit
resistors. Both are inside the devices, so the row can only be met by the sizing stage, with a
nominal that counts them or a wider bit 5 switch. The Rc search takes the offset up as it
stands, about two codes.

### Supplies

The supplies of these cells are drawn as those of `gmc_ota` and `gmc_bias`: a guard ring with
contact runs on all four sides and a tap stack up to the plate every 2 µm along its sides, and a
strip of via2 and via3 along every source bar and supply head. `benches/supply_pieces.tcl` counts
the resistors of an extracted netlist and those on a piece of VDD or VSS. We tried a redraw with
far fewer of them: the kit's ring with its contact runs on the two sides only and single cuts at
most 14 µm apart along top and bottom, one stack from the middle of each ring side, one 2 µm via
array at the middle of each source bar and one stack per chain of VSS resistor heads. The counts,
from signoff's extracted netlists of `ref_ota` for the OTA cells and `signoff extract
signoff/lin_ota.toml` for the others:

| cell | resistors, as drawn | on VDD or VSS, as drawn | resistors, redrawn | on VDD or VSS, redrawn |
|---|---|---|---|---|
| `gmc_ota` | 3628 | 2770 | 1553 | 695 |
| `gmc_bias` | 1325 | 969 | 804 | 448 |
| `ref_ota` | 6767 | 5539 | 2482 | 1249 |
| `lin_net` | 2369 | 2270 | 538 | 439 |
| `rc_ladder` (thin tracks) | 5559 | 5026 | 1836 | 1303 |
| `bal_ladder` | 1388 | 1056 | 486 | 154 |

`ref_ota` stayed SIGNOFF PASS on the redraw (`signoff run signoff/ref_ota.toml`), with IM3 within
0.07 dB and the supply current within 3.1 µA of the drawing before and the output common mode
2.1 mV higher, and its spec rows ran in 459 s against 996 s. It
failed on IM3 instead. The extracted `gmc_ota` and `gmc_bias` were placed into the `lin_ota`
schematic as the planning notes describe (the bench `ota` in the fixed form at tt, at the
recorded codes 6 and 32, one run on one core of a shared machine):

| netlist | IM3 lin_ota / ref_ota (dBc) | one deck run |
|---|---|---|
| schematic | −89.06 / −50.14 | 9 s |
| extracted OTAs and bias as drawn | −81.29 / −50.59 | 172 and 197 s |
| the same and the extracted network and ladders | not finished | over 1800 s, the bench's limit |
| redrawn OTAs and bias | the lin_ota deck fails its settling check | 350 and 476 s to the failure |
| only the source bars and heads redrawn | −76.00 / −50.53 | 158 s |
| only the rings redrawn | the reference deck fails its settling check | 655 s to the failure |
| redrawn OTAs, bias, network and ladders | not finished | over 1800 s |

With the fewer ring contacts the two-tone record is no longer periodic, and the twotone check
finds 8.8e-7 V in an empty bin, under 100 dB below the tone. We have not pinned the cause down
further. The likely one is that the bulk of every device is then tied to its supply through a
long network of well and substrate pieces, which settles too slowly for the 0.5 µs the bench
waits, and that would be a loss of the ring itself and not only of the count. The source bars fed
at their middle alone move IM3 at the recorded codes by 5 dB, most likely through the drop along
the bars of the NMOS sinks and the tail. The redraw was therefore taken back, and `lin_ota_plan:supply_pieces`
lists the item. The extracted network and ladders make a deck run take longer than the bench's
1800 s limit either way, which the CI count of the extracted `lin_ota` will have to meet
(`lin_ota_plan:ci_time`).

## Open items

Every row is held on the schematic only until the layout of `lin_ota` itself exists (step 7), so
each stays in signoff/pending. The layout must also bring the LVS fault (the aux output opened), the
trims table found again on the extracted netlist, the crossings on the extracted netlist, and the
timed extracted CI pass. The ladders are signed as cells, and of their rows the Rc branch at the
middle code is unmet (`lin_ota:spec:rc_middle`). The supplies are drawn as before, because the
redraw with fewer extraction nodes failed on IM3 (`lin_ota_plan:supply_pieces`). At the crossings
every binding row holds, and the stretch row misses at the five process corners at −40 °C with
resistors low and at ss with −40 °C and 1.62 V (`lin_ota_plan:crossing_stretch`). With the extracted
network, ladders and OTAs in the schematic top, the wiring of `lin_net` adds more to R1 and R2 than
to the aux divider. That moves the null below balance code 0 at every corner and costs gain, so the
recorded codes fail the improvement row, and the noise at 85 °C with resistors high fails its row at
those codes and has no margin left at balance code 0. The reference in the bench is the schematic
`ref_ota`, because signoff hands a command bench the netlist of its own cell only, and it must
become the extracted one with the layout (`lin_ota_plan:reference_view`).
