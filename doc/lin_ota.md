# lin_ota: the linearized OTA

`lin_ota` is the attenuation-predistortion transconductor of Chapter II of "Linearization and
Efficiency Enhancement Techniques for RF and Baseband Analog Circuits". A main `gmc_ota` sees the
input through the attenuation k1, an identical aux `gmc_ota` sees it through k2, and the aux
output, turned into a voltage by R, is summed into the main OTA's gates so that the main OTA's own
third-order current cancels. Both OTAs are the `gmc_ota` cell of `ref_ota` on one `gmc_bias`, and
every resistor of the network is a res_high_po unit, so the balance of the two paths holds to first
order over process. Two trims take up what does not: the Rc phase ladder on the direct path and the
balance ladder on the aux divider. Every figure below is from the schematic. The layout is step 7
of the plan.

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
| aux divider | 5 over 4 | k2 = 0.444 from the units, moved by the balance ladder |

| figure (sizing stage) | value |
|---|---|
| Geff over the pair's gm (alpha) | 0.402 |
| k1, u of the loaded network | 0.730, 0.739 |
| Geff | 0.780 mS (single-ended gm basis) |
| differential input resistance | 2.33 kΩ (the sizing stage's figure, before the trims' branches) |

The network has been chosen three times. The first tool sizes gave R1 = R2 = 1, R = 2 and a
divider of 5 over 3 (u = 0.956). The core resized for the spread of its bias currents ("Sizing",
The bias spread) gave R1 = 2, R2 = 3, R = 1 and 5 over 4 (u = 0.630). The core resized for the
fold rule ("Sizing", The folding current) has 120 µA and 1.94 mS in each input device instead of
153 µA and 2.45 mS, and with its lower gm and higher noise the stage's rules chose the present
network (u = 0.739). At 0.4 Vpp its main gate's fold ratio is at most 0.662 and its aux gate's,
at the top balance code, 0.741 (ff), both under the rule's 0.8.

| cell | contents |
|---|---|
| `rc_ladder` | six binary res_high_po bits between `top` and VSS, each shorted by an nfet_01v8 switch (gates `rc0` to `rc5`) |
| `bal_ladder` | four binary res_high_po branches from the aux gate, each switched to the input or to VCM by two nfet_01v8_lvt switches, with an inverter per bit (gates `bal0` to `bal3`) |
| `lin_ota` | `gmc_ota` twice (XM main, XA aux), `gmc_bias`, the network above, per side the Rc capacitor and `rc_ladder` from the tap, and the balance branches |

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
units, and 3.4° on the present one, with R1 of one unit (−0.68° at code 0 to −4.10° at code 63,
from `bench-codes-ac`). The best Rc codes now run from 43 to 50 (x from 0.71 to 0.51), leaving 13
to 20 codes, 0.9° to 1.5° of phase, above them.

### Balance ladder

The null's k2 moves over process, as the plan's study found with ideal resistors. A trim on the aux
divider moves k2 and nothing else. Each of the four binary branches runs from the aux gate to the
input when its bit is high and to VCM when it is low, so the divider's source resistance (1742 Ω)
and with it the aux gate's pole stay the same at every code. A first version added conductance
across the bottom resistor only. It moved the aux gate's phase by 0.30° over the codes, three times
the 0.1° that finding 19 allows, and left floating branch ends behind its off switches. The
switched version moves it by 0.082° at tt.

| figure | value |
|---|---|
| unit piece | 74.7 kΩ (res_high_po 0.35 by 74.12 µm); bit k is 2^(3−k) pieces |
| fixed branch | 3 pieces from the aux gate to VCM, always on |
| k2 range | 0.4216 (code 0, −5.1 %) to 0.4652 (code 15, +4.7 %) |
| step | 0.69 % of k2 at most |
| switches | nfet_01v8_lvt 5/0.35 µm per finger, 2^k fingers, 0.19 % of each branch |

The range is set from the full search at the five corners. On the present network the first full
search (with the old range of −3.3 % to +8.7 %) put every corner's null at codes 3 and 4, about
1 % under the units' k2, three codes from the range's lower end, so the range was centred there.
A range of −4.1 % to +3.8 % gave steps of 0.55 %, but its 94 kΩ pieces moved the aux gate's phase
by 0.103° over the codes, over the 0.1° that `bench-codes-ac-limits` holds. The range of −5.1 % to
+4.7 % has 75 kΩ pieces and moves it by 0.082°. On the network chosen before the fold rule every
corner's best code was 7, k2 = 0.4420 (−0.5 % of the units' 0.4444). On the present network the
best codes are 9 (fs) and 10 (tt, ss, ff, sf), k2 = 0.4478 and 0.4507 (+0.8 and +1.4 %), so the
range now leaves 9 or 10 codes (5.9 to 6.5 % of k2) below the null and 5 or 6 codes (3.2 to 3.9 %)
above it. The plan's planted k2 faults move k2 by 11 to 14 %, well past either end.

### What each code does

`tests/cases/lin_ota_codes_ac.sp` runs an AC analysis at 1 kHz and 10 MHz at every code of each
ladder at tt. Every Rc code moves the tap's phase at 10 MHz, from −0.68° at code 0 to −4.10° at
code 63, in 63 steps that all move it, while the main gate's weight at 1 kHz changes by less than
1e-6 %. Every balance code moves the aux gate's weight at 1 kHz, from 0.4216 to 0.4652 (10.4 %) in
15 steps, while its phase at 10 MHz stays within 0.082°. The test `bench-codes-ac` in `tests/lin_ota.test` holds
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

The model's deepest pairs lie on the balance code that the search then recorded at every corner,
and six to twelve Rc codes under it ("The cancellation model of lin_ota"), so the search moved
every start in its Rc code. At tt, ss, sf and fs it reached the pairs that the search from
the previous table had found. At ff, starting from the model's (10, 38), it found (10, 50) at
−85.7 dBc, 2.3 dB deeper than the previous (9, 43), which the previous start had not reached.

### The transient's step

The two-tone transient (`benches/lin_ota_tran.ctl`, shared by both decks) takes 1024 samples over
1 µs after 0.5 µs, and its maximum step is the sample interval (0.977 ns). The step was chosen by
measurement on the schematic at tt, one transient of lin_ota alone on one core each:

| maximum step | IM3 at (1, 47) (dBc) | IM3 at (4, 47) (dBc) | IM3 at (10, 47) (dBc) | time at (10, 47) (s) |
|---|---|---|---|---|
| 1/16 of the sample interval | −57.9741 | −61.4008 | −89.7704 | 19.5 |
| 1/4 | −57.9742 | −61.4010 | −89.7702 | 7.6 |
| 1/2 | −57.9739 | −61.4012 | −89.7699 | 5.6 |
| 1 | −57.9748 | −61.4028 | −89.7534 | 4.7 |

Near the −58 dBc row the step moves IM3 by less than 0.001 dB, and even at the null by 0.02 dB,
against fault margins of 3.4 dB and more (Planted faults). `bench-step` holds the bench's step
against a sixteenth of the sample interval at (1, 47) within 0.02 dB, and holds that the pair
still lies within 4 dB of the row.

## Results

Every row at the five corners on the schematic, from `signoff run signoff/lin_ota.toml` in its CI
form (SIGNOFF OPEN, every failing item being the missing layout). At every corner the recorded
pair met the binding rows and ran alone. "IM3 at tt codes" is the same bench with both codes held
at tt's pair (`LIN_OTA_FORM=fixed` and a trims file with (10, 47) at every corner, through
`signoff sim ... --schematic --samples 0` in a copy of the tree), which is the design without its
trims.

| corner | bal, rc | IM3 (dBc) | ref_ota IM3 (dBc) | improvement (dB) | IM3 at tt codes (dBc) | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | aux loop peak (dB) | VCM current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 47 | −89.8 | −50.1 | 39.6 | −89.8 | 1.043 | 32.7 | 70.3 | −10.5 | −0.2 |
| ss | 10, 45 | −88.9 | −50.5 | 38.4 | −86.1 | 1.058 | 32.6 | 70.0 | −10.6 | −0.5 |
| ff | 10, 50 | −85.7 | −49.8 | 35.9 | −83.2 | 1.029 | 32.6 | 70.7 | −10.5 | 0.1 |
| sf | 10, 44 | −84.8 | −50.0 | 34.7 | −82.4 | 1.041 | 32.6 | 70.1 | −10.6 | −2.2 |
| fs | 9, 43 | −84.8 | −50.3 | 34.5 | −82.3 | 1.052 | 32.7 | 70.7 | −10.6 | 1.9 |
| limit | | ≤ −58 (−65 stretch) | | ≥ 10 | | ≤ 1.6 | ≤ 40 | ≥ 50 | ≤ −6 | recorded |

Only the Rc code moves much (43 to 50), and the balance code between 9 and 10. Without its trims
the design keeps −82.3 dBc at every corner. The first sizes needed balance codes 4 to 11 and gave
−63.7 to −66.0 dBc at tt's codes, because their bias moved Gm·R by ±3.6 % over process and the
present one by ±0.7 % ("Sizing", What the new core costs). The VCM current was 4.9 to 11.6 µA on
the network chosen before the fold rule. The same change moved `ref_ota`'s output common mode from
25 to 33 mV below VCM to 7 to 13 mV below it, extracted, because the PMOS sources' ratio is now
rounded up ("Sizing", Sizes at tt). Which of the two changes lowered the VCM current was not
measured. The supply current at tt is 1.043 mA against the plan's budget of 1.25 mA, and 1.30 mA
with the 25 % rise of the low-resistor crossing, under the 1.6 mA row.

The table's pairs come from the `both` form (The trims table). On the network
chosen before the fold rule the table held balance code 7 at every corner. The first run on the
present network, started from those codes with the earlier full form of eight transients, found
(9, 42) at tt but stopped at −71 to −72.6 dBc at ss, ff, sf and fs, far from the null, which is
why the `both` form now runs the whole balance line and an Rc search after its phasor steps. The
lines at tt through the best pair, from the run that wrote the table:

| balance code at Rc 47 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −57.1 | −58.0 | −59.0 | −60.1 | −61.4 | −62.9 | −64.9 | −67.4 | −71.0 | −77.3 | −89.8 | −75.5 | −69.9 | −66.5 | −64.0 | −62.1 |

| Rc code at balance 10 | 0 | 8 | 16 | 24 | 32 | 40 | 44 | 46 | 47 | 48 | 52 | 56 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −72.5 | −73.5 | −74.5 | −75.6 | −77.4 | −80.6 | −84.8 | −89.1 | −89.8 | −89.5 | −81.8 | −75.5 | −70.7 | −67.9 |

One balance step is worth 12 to 14 dB next to the null, so the null is set by the balance code and
the Rc code trims the last 17 dB. The Rc lever is weaker than on the network chosen before the
fold rule, whose line ran from −77.9 dBc at code 0 to −62.1 dBc at code 63 around a deeper
centre, because the tap's phase span is half as wide (Rc phase ladder).

### Over mismatch

signoff runs 30 mismatch samples at tt for the Monte Carlo row, and our own rows hold the
specification's supply, noise and CMFB margin rows and our aux loop row in every one of them. A
sample runs the short form from tt's recorded pair (10, 47), which met the binding rows in all 30
and ran alone, so each sample's IM3 is an upper bound of its best Rc code's. The reference runs in
a deck of its own with the same seed, so its devices draw their own mismatch. From the same
`signoff run signoff/lin_ota.toml` (build/signoff/lin_ota/spec/values.csv and the samples' logs):

| figure | least | greatest | σ | row |
|---|---|---|---|---|
| supply current | 0.996 mA (sample 1) | 1.097 mA (sample 21) | 1.8 % | ≤ 1.6 mA (`idd_mc`) |
| noise at 10 MHz | 31.8 nV/√Hz | 33.4 nV/√Hz (sample 21) | 1.1 % | ≤ 40 (`noise_mc`) |
| CMFB phase margin | 68.9° (sample 8) | 71.3° | 0.8 % | ≥ 50° (`cmfb_pm_mc`) |
| aux loop peak | −11.0 dB | −10.2 dB (sample 14) | | ≤ −6 dB (`aux_cmfb_peak_mc`) |
| IM3 at tt's codes | −90.7 dBc | −65.9 dBc (sample 1) | median −76.0 dBc | 90 % at or under −55 dBc (stretch) |
| improvement at tt's codes | 15.6 dB (sample 1) | | | |

All 30 samples meet −55 dBc, so the stretch row `im3_mc_p90` is met (1.0 against 0.9), and all 30
meet the binding −58 dBc and 10 dB as well. Before the fold rule the same run gave IM3 up to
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
| `k2_ratio_high` | the aux divider's input-side resistor (`k2_top`) at six units in place of five, both sides | IM3, at most −58 dBc |
| `k2_ratio_low` | the same resistor at four units | IM3, at most −58 dBc |

A whole number of units gives exactly ±20 %, and the divider's k2 moves from 0.444 to 0.400
(−10 %) and 0.500 (+12.5 %). The full form's Rc search at the recorded balance code, on the
schematic at every corner (`tclsh benches/fault_study.tcl rc`), gave:

| fault | corner | balance, best Rc | IM3 (dBc) | improvement (dB) | fails its row by |
|---|---|---|---|---|---|
| `aux_half_width` | tt | 10, 31 | −47.2 | −2.9 | 12.9 dB |
| | ss | 10, 35 | −47.2 | −3.3 | 13.3 dB |
| | ff | 10, 31 | −47.2 | −2.6 | 12.6 dB |
| | sf | 10, 31 | −47.1 | −2.9 | 12.9 dB |
| | fs | 9, 31 | −47.1 | −3.1 | 13.1 dB |
| `k2_ratio_high` | tt | 10, 36 | −54.5 | 4.3 | 3.5 dB |
| | ss | 10, 36 | −54.6 | 4.1 | 3.4 dB |
| | ff | 10, 35 | −54.3 | 4.5 | 3.7 dB |
| | sf | 10, 36 | −54.0 | 4.0 | 4.0 dB |
| | fs | 9, 36 | −54.1 | 3.9 | 3.9 dB |
| `k2_ratio_low` | tt | 10, 63 | −51.6 | 1.5 | 6.4 dB |
| | ss | 10, 63 | −52.2 | 1.7 | 5.8 dB |
| | ff | 10, 63 | −51.2 | 1.4 | 6.8 dB |
| | sf | 10, 63 | −52.0 | 1.9 | 6.0 dB |
| | fs | 9, 63 | −52.1 | 1.8 | 5.9 dB |

Every fault fails its row at every corner. Each fault's run in CI is one row of our own that
repeats its binding row at the corner of the widest margin: `im3_improvement_ss` for the half-width
pair, `im3_sf` for the resistor high and `im3_ff` for it low. The healthy design meets all three
(38.4 dB, −84.8 and −85.7 dBc). The tune stage's new code at ff moved the widest corners of both
k2 faults, from ff to sf for the resistor high and from tt to ff for it low, and the rows moved
with them. In CI's `signoff run signoff/lin_ota.toml` the short form caught each with 7 transients,
within 0.05 dB of the full form. The low resistor's best Rc code is the range's end (63) at every
corner, where the search runs the end code as it must.

The margins are far wider than the plan's preview on the network before the fold rule (0.2 to
2.4 dB). With the balance code searched too (`tclsh benches/fault_study.tcl both`, a study), the
two k2 faults would reach the balance range's ends and come back close to the row:

| fault | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `aux_half_width`, IM3 / improvement | −48.0 / −2.1 | −48.0 / −2.5 | −48.1 / −1.7 | −47.9 / −2.1 | −48.1 / −2.2 |
| `k2_ratio_high`, IM3 / improvement | −58.5 / 8.3 | −58.5 / 8.1 | −58.2 / 8.4 | −57.8 / 7.8 | −58.9 / 8.6 |
| `k2_ratio_low`, IM3 / improvement | −59.7 / 9.6 | −60.9 / 10.5 | −58.8 / 9.0 | −60.6 / 10.6 | −59.3 / 9.0 |

(dBc / dB, at balance 15 for the first two and balance 0 with Rc 63 for the third). So a search
over both codes would re-cancel most of either k2 fault, as finding 18 warned, and only the
improvement row would still see them at most corners. Holding the recorded balance code is what
makes the IM3 row catch them.

### Crossings

The passive crossings and the two temperatures run outside CI with the `rc` form
(`LIN_OTA_FORM=rc signoff sim signoff/lin_ota_crossings.toml ota --schematic --samples 0`), each at
its process corner's recorded balance code with the Rc code searched:

| corner | balance, best Rc | IM3 (dBc) | ref_ota IM3 (dBc) | improvement (dB) | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | aux peak (dB) |
|---|---|---|---|---|---|---|---|---|
| ss, R and C low | 10, 28 | −66.0 | −51.8 | 14.2 | 1.267 | 29.1 | 69.7 | −11.1 |
| ss, R and C high | 10, 63 | −73.6 | −49.6 | 24.0 | 0.913 | 34.9 | 70.3 | −10.3 |
| ff, R and C low | 10, 28 | −68.4 | −51.0 | 17.4 | 1.234 | 29.4 | 70.3 | −10.8 |
| ff, R and C high | 10, 63 | −72.4 | −48.9 | 23.5 | 0.889 | 34.8 | 71.1 | −10.3 |
| sf, R and C low | 10, 28 | −65.7 | −51.2 | 14.5 | 1.248 | 29.1 | 69.8 | −11.0 |
| sf, R and C high | 10, 61 | −74.1 | −49.1 | 25.0 | 0.899 | 34.9 | 70.4 | −10.3 |
| fs, R and C low | 9, 28 | −65.8 | −51.5 | 14.3 | 1.257 | 29.2 | 70.4 | −11.0 |
| fs, R and C high | 9, 61 | −73.6 | −49.3 | 24.2 | 0.910 | 35.1 | 71.1 | −10.4 |
| tt, −40 °C | 10, 35 | −60.2 | −46.4 | 13.8 | 0.853 | 27.1 | 70.5 | −11.1 |
| tt, 85 °C | 10, 63 | −78.3 | −52.8 | 25.5 | 1.204 | 36.6 | 70.3 | −10.2 |

Every binding row and our own rows hold at every crossing, the closest being IM3 at −40 °C
(2.2 dB to spare) and the improvement there (3.8 dB). The stretch row of −65 dBc misses at
−40 °C by 4.8 dB, and the low-resistor corners of ss, sf and fs meet it by 0.7 to 1.0 dB. Three of
the best Rc codes are the range's end (63). The ff rows are from a second run after the tune stage
moved ff's recorded code to (10, 50), and the others are the same in both runs.

The crossings move the null in k2, not in phase. With the balance code held, the Rc line at the
low-resistor corners is flat within about 1 dB from code 0 to 40, so no Rc code helps. With both
codes searched (`LIN_OTA_FORM=both`, a study, run with the previous table) every crossing reaches
−86 to −96 dBc:

| corner | balance, Rc (both codes) | IM3 (dBc) |
|---|---|---|
| ss, ff, sf, fs with R and C low | 15, 51; 13, 40; 15, 50; 14, 49 | −95.4, −87.1, −96.0, −92.5 |
| ss, ff, sf, fs with R and C high | 7, 49; 6, 47; 7, 48; 6, 47 | −89.4, −86.3, −86.9, −89.3 |
| tt at −40 °C, 85 °C | 15, 47; 7, 48 | −88.7, −94.9 |

Low resistors and the cold move the null up by four or five balance codes, and high resistors and
the heat down by three. At ss and sf with low resistors and at −40 °C the null sits at the top of
the balance range (code 15), where IM3 falls by 15 to 16 dB from code 14, so low resistors at
−40 °C, which was not run, would ask for a code past the range. The range was centred on the
process corners' nulls at typical passives ("Balance ladder"). A balance code per crossing would
need a measure of the resistors and the temperature on the chip, which this design does not
have, so it keeps one code per process corner, and the binding rows hold with it.

### Source resistance

A resistor in series with each input of both blocks (`SIGNOFF_RSOURCE`, set by the corners of
signoff/lin_ota_source.toml) at tt and at the worst crossing (tt at −40 °C), with the `rc` form:

| point | source resistance per side (Ω) | balance, best Rc | IM3 (dBc) | improvement (dB) | noise (nV/√Hz) |
|---|---|---|---|---|---|
| tt | 0 | 10, 47 | −89.8 | 39.6 | 32.7 |
| tt | 50 | 10, 55 | −85.4 | 35.2 | 34.1 |
| tt | 125 | 10, 60 | −84.2 | 33.7 | 36.4 |
| tt | 250 | 10, 63 | −78.6 | 27.8 | 40.5 |
| tt, −40 °C | 0 | 10, 35 | −60.2 | 13.8 | 27.1 |
| tt, −40 °C | 50 | 10, 37 | −63.0 | 16.5 | 28.6 |
| tt, −40 °C | 125 | 10, 38 | −67.9 | 21.1 | 30.9 |
| tt, −40 °C | 250 | 10, 43 | −78.4 | 31.3 | 34.6 |

IM3 meets −58 dBc at every point and −65 dBc at every point of tt. At −40 °C the source resistance
acts as about one balance code per 50 to 125 Ω, toward the cold's null, so IM3 improves with it
and meets −65 dBc from 125 Ω. The Rc code moves to the end of its range at 250 Ω at tt. The noise,
referred to the source, includes the source resistors and their division with the input
resistance of 2.33 kΩ, and passes the 40 nV/√Hz row up to 125 Ω per side (36.4) and misses it at
250 Ω by 0.5 nV/√Hz. So lin_ota allows 125 Ω per side for both IM3 rows and the noise row, against
the 125 Ω and 50 Ω at −65 dBc that the ideal-cubic network of the second review gave.

### Noise split

`benches/lin_ota_noise.tcl` runs `.noise` with ngspice's per-device contributions at the best pair
and sums them by group, referred to the input through the run's own gain. The groups sum to the
total within 0.1 %, which the script checks, and the load's share agrees with 4kT/R through the
output's resistance within 3 % (`noise-load-hand`).

| group | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| main OTA transistors | 21.5 | 21.5 | 21.4 | 21.5 | 21.5 |
| aux OTA transistors | 15.0 | 14.9 | 15.0 | 14.9 | 15.0 |
| aux divider and fixed branch | 13.3 | 13.1 | 13.4 | 13.2 | 13.3 |
| R1 | 9.7 | 9.6 | 9.7 | 9.6 | 9.7 |
| R to VCM | 4.3 | 4.3 | 4.3 | 4.3 | 4.3 |
| R2 | 3.6 | 3.5 | 3.6 | 3.6 | 3.6 |
| balance ladder | 2.8 | 2.8 | 2.8 | 2.8 | 2.8 |
| OTA sense resistors (main, aux) | 2.5, 1.8 | 2.5, 1.8 | 2.5, 1.8 | 2.6, 1.8 | 2.5, 1.8 |
| Rc network | 1.3 | 1.3 | 1.4 | 1.4 | 1.4 |
| bias | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| load (2 kΩ of the bench) | 7.9 | 7.9 | 7.9 | 8.0 | 7.9 |
| transistors | 26.2 | 26.2 | 26.1 | 26.1 | 26.2 |
| resistors of lin_ota | 17.9 | 17.7 | 18.0 | 17.8 | 17.9 |
| total | 32.7 | 32.6 | 32.7 | 32.6 | 32.7 |

All in nV/√Hz at 10 MHz, at each corner's best pair (`tclsh benches/lin_ota_noise.tcl CORNER BAL
RC` at the pairs of the Results table). The budget is 27 for the transistors, 24 for the resistors
and 36.5 in all, the last on the extracted netlist, and the schematic meets all three, the
transistors with 0.8 nV/√Hz to spare. The sizing stage predicted 25.8, 18.3 and 32.5. The bias
cancels because it reaches both sides alike, and the Rc network costs 1.4 nV/√Hz of the 8 that
the sizing stage kept for it. The transistors now carry most of the noise: the fold rule lowered
the pair's gm from 2.45 to 1.94 mS and put a third more current into the sinks, and u = 0.739
gives the aux OTA a larger share than on the network before (15.0 against 10.7 nV/√Hz), while R1
and R2 of one unit each carry less (9.7 and 3.6 against 13.1 and 8.2).

### The sizing stage against the schematic

Three of the sizing stage's figures are held against the schematic at tt, each at one point. The
predictions are read from design/lin_ota.sizes.tcl and from the stage's printed report
(build/design/lin_ota.size.txt), so the tests follow the sizes when they change.

| figure | sizing stage | schematic at tt | test |
|---|---|---|---|
| aux CMFB loop peak | −10.1 dB | −10.5 dB | `bench-cmfb-peak-sizing` |
| k2 at balance codes 0 and 15 | 0.4216, 0.4652 | 0.4216, 0.4652 | `bench-codes-ac-ladder-report` |
| largest balance step | 0.69 % | 0.69 % | `bench-codes-ac-ladder-report` |
| main OTA transistors | 20.8 nV/√Hz | 21.5 nV/√Hz | `noise-transistors-sizing` |
| aux OTA transistors | 15.3 nV/√Hz | 15.0 nV/√Hz | `noise-transistors-sizing` |

The CMFB peak is 0.4 dB lower on the schematic because the stage leaves out the output
conductances at the error amplifier's load diode and at the fold node (1.0 dB on the network
before the fold rule).

The stage refers both noise terms through the network at low frequency, and the schematic at
10 MHz puts the main term 3 % higher and the aux term 2 % lower. At 10 MHz the gain from the input
to the main gate is lower than at low frequency, which accounts for most of the main term's rise.

### Signal swing

`make sweep` runs `benches/sweep.tcl` outside CI. It drives lin_ota and ref_ota as the testbench
does, at tt on the schematic and at tt's recorded codes (10, 47), once over the input amplitude
with the tones at 10 and 11 MHz and once over the tone pair at 0.2 Vpp. An input of A Vpp puts A/4
V peak on each tone, so 0.2 Vpp is the testbench's own point, where the sweep gives the bench's
−89.77 and −50.13 dBc. Each point is one ngspice run of `benches/sweep.sp` in its own folder under
build/runs/sweep/, and the figures go to build/sweep/amplitude.csv and frequency.csv, from which
`benches/sweep.gp` draws the plots below. The tables are from `SWEEP_WORKERS=4 make sweep` on the
committed sizes and trims.

| input (Vpp) | 0.1 | 0.15 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 | 0.6 | 0.8 |
|---|---|---|---|---|---|---|---|---|---|---|
| lin_ota IM3 (dBc) | −83.2 | −80.5 | −89.8 | −71.2 | −60.8 | −53.8 | −48.3 | −39.9 | −33.7 | −24.1 |
| ref_ota IM3 (dBc) | −62.2 | −55.1 | −50.1 | −46.3 | −43.1 | −40.4 | −38.1 | −34.3 | −31.1 | −26.3 |
| improvement (dB) | 21.1 | 25.3 | 39.6 | 24.9 | 17.7 | 13.4 | 10.2 | 5.7 | 2.6 | −2.2 |

| tones (MHz) | 2, 3 | 5, 6 | 10, 11 | 15, 16 | 20, 21 | 29, 30 |
|---|---|---|---|---|---|---|
| lin_ota IM3 (dBc) | −64.1 | −67.4 | −89.8 | −67.5 | −62.8 | −59.5 |
| ref_ota IM3 (dBc) | −50.1 | −50.1 | −50.1 | −50.1 | −50.2 | −50.2 |
| improvement (dB) | 14.1 | 17.3 | 39.6 | 17.3 | 12.7 | 9.4 |

Our own goals from finding 22 are an improvement of at least 10 dB up to 0.4 Vpp and lin_ota IM3
at or below −58 dBc up to 0.3 Vpp, both at tt. They are printed and gate nothing. Both are met,
the least improvement being 10.21 dB at 0.4 Vpp and the highest IM3 −60.84 dBc at 0.3 Vpp, with
0.2 dB and 2.8 dB to spare. Over frequency the improvement falls to 9.4 dB at 29 and 30 MHz,
which no goal covers.

![IM3 against input amplitude](sweep_amplitude.png)

The null is set at 0.2 Vpp, where the third- and fifth-order terms cancel, and on either side of
it they no longer do (−80.5 dBc at 0.15 Vpp). Above the null lin_ota's IM3 rises by 5 to 7 dB per
0.05 Vpp up to 0.4 Vpp, and from 0.8 Vpp it is worse than ref_ota's. Over frequency ref_ota stays
within 0.1 dB, while lin_ota's null is narrow, because the Rc code matches the two paths' phase at
10 MHz only.

What the fold rule bought and cost, against the same sweep on the core before it (153 µA in each
input device and 80 µA in its folding branch, network 2 3 1 5 4, codes 7 and 13):

| input (Vpp) | 0.1 | 0.15 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 | 0.6 | 0.8 |
|---|---|---|---|---|---|---|---|---|---|---|
| lin_ota IM3 before (dBc) | −86.5 | −83.4 | −88.4 | −76.2 | −68.7 | −58.0 | −52.8 | −25.4 | −19.4 | −14.9 |
| lin_ota IM3 now (dBc) | −83.2 | −80.5 | −89.8 | −71.2 | −60.8 | −53.8 | −48.3 | −39.9 | −33.7 | −24.1 |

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
present one −135.1 dBc at 0.3 Vpp, −116.8 dBc at 0.4 Vpp and −67.5 dBc at 0.8 Vpp, where the
100 dB floor can no longer tell leakage from distortion. Both outputs are therefore measured
without it, and two other checks stand in. The ideal drive must meet the 100 dB floor, which it
does by 64 dB or more (−164.1 dBc at worst), so the tones lie on their bins. A second transient
measures a window one microsecond later, whose IM3 must agree within 0.05 dB for both cells, so
both have settled. The largest change at any point is 0.0008 dB. The floors are kept in the CSV
files.

Each point runs both transients, and the 16 points took 76 s on 4 workers of this machine.

### Run time

On the schematic, five corners at once on the eight cores of this machine, from the `deck_s`
figure of each run (both decks, every analysis):

| form | transients per corner | time per corner (s) | run |
|---|---|---|---|
| short, recorded pair alone (every healthy corner) | 1 | 4.1 to 5.7 | `signoff run signoff/lin_ota.toml` |
| short, a mismatch sample | 1 | 2.4 to 5.2 | the same run |
| short, a fault's run | 7 | 8.8 to 9.3 | the same run |
| rc, a fault at each corner | 12 to 15 | 13.9 to 17.9 | `tclsh benches/fault_study.tcl rc` |
| both, at ss, ff, sf and fs | 31 or 32 | 37.8 to 39.0 | the `both` form from the previous table |
| both at tt with both lines | 79 | 89.9 | the same |
| both, a fault at ss, ff, sf and fs | 33 to 37 | 41.5 to 49.3 | `tclsh benches/fault_study.tcl both` |

A transient of `lin_ota` alone costs about 1 s on the schematic at the bench's step, and the rest
of a run (the reference's deck, operating point, four AC sweeps, noise and reading the models)
2 to 4 s. The whole `signoff run signoff/lin_ota.toml`, with the 30 mismatch samples and the three
faults, took 38 s on eight cores, 24 s of it in the spec stage and 13 s in the faults.

### CI time

The CI pass of `lin_ota` on the schematic, from `signoff run signoff/lin_ota.toml` on this machine:

| part | deck runs | transients | core-seconds (sum of `deck_s`) |
|---|---|---|---|
| five corners, each at its recorded pair | 5 | 5 | 24.5 |
| 30 mismatch samples, each at tt's recorded pair | 30 | 30 | 108.3 |
| three faults, each at one corner with the Rc neighbours and the bisection | 3 | 21 | 27.4 |
| the faults' rebuilds (netlists only) | | | under 1 each |
| in all | 38 | 56 | about 160 |

The whole run took 38 s on eight cores. Before the CI cuts of this step a pass held 90 to 170
transients with the reference in every one of them, at a quarter of the sample interval.

One whole deck run at tt with signoff's extracted `gmc_ota` and `gmc_bias` of `ref_ota` placed into
the `lin_ota` schematic (the network and the ladders still schematic), as "Extracted OTAs in the
lin_ota schematic" of the planning notes describes, gave on one core of this machine while other
runs shared it:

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

## Open items

Every row is held on the schematic only until the layout exists (step 7), so each stays in
signoff/pending. The layout must also bring the LVS fault (the aux output opened), the ladder row
of finding 27, the trims table found again on the extracted netlist, and the timed extracted CI
pass. At the crossings the stretch row misses at −40 °C (`lin_ota_plan:crossing_stretch`), and the
balance range's top is reached there and at the low-resistor corners. The improvement at 0.4 Vpp
keeps 0.2 dB over our own goal, and at 29 and 30 MHz it is 9.4 dB, which no goal covers. The
reference in the bench is the schematic `ref_ota`, because signoff hands a command bench the
netlist of its own cell only, and it must become the extracted one with the layout
(`lin_ota_plan:reference_view`).
