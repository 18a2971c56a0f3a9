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
from `bench-codes-ac`). The best Rc codes now run from 43 to 47 (x from 0.71 to 0.60), leaving 16
to 20 codes, about 1.2° of phase, above them.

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
best codes are 9 (ff, fs) and 10 (tt, ss, sf), k2 = 0.4478 and 0.4507 (+0.8 and +1.4 %), so the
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
command bench, because a deck cannot learn which corner it runs at and the short form starts from
that corner's recorded codes. The runner writes the deck around signoff's header and the lin_ota
netlist, adds the rebuilt `ref_ota` netlist, writes the start codes beside it and runs ngspice once.
One run measures every row at the codes its own search finds and prints each figure once.

| figure | meaning |
|---|---|
| `idd_ma` | VDD current plus the currents of VCM, both inputs and every code pin, at the start codes |
| `ivcm_ua` | DC current the VCM source drives into the pin |
| `pm_deg` | phase margin of the worse CMFB loop that crosses unity (the main loop) |
| `aux_cmfb_peak_db` | peak gain of the aux CMFB loop, which stays below unity |
| `im3_bB_rR` | IM3 at balance code B and Rc code R, once per pair run |
| `bal_best`, `rc_best`, `im3_dbc` | the best pair and its IM3 |
| `ref_im3_dbc`, `im3_improvement_db` | a `ref_ota` driven alike in the same transient, and the difference |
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

The short form runs in CI. It starts from the corner's codes in design/lin_ota.trims.csv, runs the
balance code and its two neighbours at the recorded Rc code, and stops when the centre is best.
When a neighbour is best it runs the range's end code on that side and then bisects the bracket
around the best code, at most four transients more, so it never stops short of the end code. A
best code at the end is reported as `bal_at_end = 1` with a line saying so. A mismatch sample runs
the recorded pair alone, and a later code must be strictly better to replace an earlier one.

The full form runs outside CI (`make lin-full`). Near the null both IM3 products, taken as phasors
against the tones, move linearly with the codes, so from the start pair it runs one balance step
and one Rc step of four codes, solves the least-squares step to the null of all four real parts,
takes it twice from the best pair so far and spends what is left of its eight transients on the
best pair's neighbours. At tt it then runs every balance code at the best Rc code and every Rc code
at the best balance code. Its best pairs are recorded in design/lin_ota.trims.csv.

## Results

Every row at the five corners on the schematic, from `signoff run signoff/lin_ota.toml` with the
short form (SIGNOFF OPEN, every failing item being the missing layout). "IM3 at tt codes" is the
same bench with both codes held at tt's pair (`LIN_OTA_FORM=fixed` and a trims file with (10, 47)
at every corner, through `signoff sim ... --schematic --samples 0` in a copy of the tree), which
is the design without its trims.

| corner | bal, rc | IM3 (dBc) | ref_ota IM3 (dBc) | improvement (dB) | IM3 at tt codes (dBc) | supply (mA) | noise (nV/√Hz) | CMFB PM (°) | aux loop peak (dB) | VCM current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 47 | −89.8 | −50.1 | 39.6 | −89.8 | 1.043 | 32.7 | 70.3 | −10.5 | −0.2 |
| ss | 10, 46 | −88.1 | −50.5 | 37.6 | −86.1 | 1.058 | 32.6 | 70.0 | −10.6 | −0.5 |
| ff | 9, 43 | −83.3 | −49.8 | 33.5 | −83.3 | 1.029 | 32.7 | 70.7 | −10.5 | 0.1 |
| sf | 10, 43 | −84.4 | −50.0 | 34.4 | −82.4 | 1.041 | 32.6 | 70.1 | −10.6 | −2.2 |
| fs | 9, 43 | −84.8 | −50.3 | 34.5 | −82.3 | 1.052 | 32.7 | 70.7 | −10.6 | 1.9 |
| limit | | ≤ −58 (−65 stretch) | | ≥ 10 | | ≤ 1.6 | ≤ 40 | ≥ 50 | ≤ −6 | recorded |

Only the Rc code moves much (43 to 47), and the balance code between 9 and 10. Without its trims
the design keeps −82.3 dBc at every corner. The first sizes needed balance codes 4 to 11 and gave
−63.7 to −66.0 dBc at tt's codes, because their bias moved Gm·R by ±3.6 % over process and the
present one by ±0.7 % ("Sizing", What the new core costs). The VCM current was 4.9 to 11.6 µA on
the network chosen before the fold rule. The same change moved `ref_ota`'s output common mode from
25 to 33 mV below VCM to 7 to 13 mV below it, extracted, because the PMOS sources' ratio is now
rounded up ("Sizing", Sizes at tt). Which of the two changes lowered the VCM current was not
measured. The supply current at tt is 1.043 mA
against the plan's budget of 1.25 mA, and 1.30 mA with the 25 % rise of the low-resistor crossing,
under the 1.6 mA row.

The trims come from `make lin-full`, run twice. The first run started from the codes of the network
chosen before the fold rule (7, 8 to 20) and found (9, 42) at tt, but at ss, ff, sf and fs its
eight transients stopped at −71 to −72.6 dBc, far from the null. The second run started every
corner from tt's (9, 42) and gave the pairs in the table. Its lines at tt, through the best pair:

| balance code at Rc 47 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −57.1 | −58.0 | −59.0 | −60.1 | −61.4 | −62.9 | −64.9 | −67.4 | −71.0 | −77.3 | −89.8 | −75.5 | −69.9 | −66.5 | −64.0 | −62.1 |

| Rc code at balance 10 | 0 | 8 | 16 | 24 | 32 | 40 | 44 | 46 | 47 | 48 | 52 | 56 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 (dBc) | −72.5 | −73.5 | −74.5 | −75.6 | −77.4 | −80.7 | −84.8 | −89.2 | −89.8 | −89.5 | −81.8 | −75.5 | −70.7 | −67.9 |

One balance step is worth 12 to 14 dB next to the null, so the null is set by the balance code and
the Rc code trims the last 17 dB. The Rc lever is weaker than on the network chosen before the
fold rule, whose line ran from −77.9 dBc at code 0 to −62.1 dBc at code 63 around a deeper
centre, because the tap's phase span is half as wide (Rc phase ladder).

The short form's best agrees with the full form's at every corner, because it starts from the pairs
the full form recorded and the centre is the best of the three it runs.

### Over mismatch

signoff runs 30 mismatch samples at tt for the Monte Carlo row, and our own rows hold the
specification's supply, noise and CMFB margin rows and our aux loop row in every one of them. A
sample of the short form runs tt's recorded pair (10, 47) alone, so its IM3 is an upper bound of
the best pair's. From the same `signoff run signoff/lin_ota.toml`
(build/signoff/lin_ota/spec/values.csv and the samples' logs):

| figure | least | greatest | σ | row |
|---|---|---|---|---|
| supply current | 0.996 mA (sample 1) | 1.097 mA (sample 21) | 1.8 % | ≤ 1.6 mA (`idd_mc`) |
| noise at 10 MHz | 31.8 nV/√Hz | 33.4 nV/√Hz (sample 21) | 1.1 % | ≤ 40 (`noise_mc`) |
| CMFB phase margin | 68.9° (sample 8) | 71.3° | 0.8 % | ≥ 50° (`cmfb_pm_mc`) |
| aux loop peak | −11.0 dB | −10.2 dB (sample 14) | | ≤ −6 dB (`aux_cmfb_peak_mc`) |
| IM3 at tt's codes | −90.7 dBc | −65.9 dBc (sample 1) | median −76.0 dBc | 90 % at or under −55 dBc (stretch) |
| improvement at tt's codes | 15.3 dB (sample 1) | | | |

All 30 samples meet −55 dBc, so the stretch row `im3_mc_p90` is met (1.0 against 0.9), and all 30
meet the binding −58 dBc and 10 dB as well. Before the fold rule the same run gave IM3 up to
−62.9 dBc and an improvement down to 13.5 dB, and with the first sizes a supply current of 0.854
to 1.45 mA (σ 13 %), a noise of 44.0 nV/√Hz in sample 14 and IM3 up to −50.7 dBc, with 26 of 30
samples at or under −55 dBc. The bias itself now spreads by σ 2.1 % in each OTA current
("Sizing", The bias spread). What is left is the main and aux OTAs' own mismatch and the
resistors', which a search in every sample (step 6) can take out.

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

On the schematic, five corners at once on eight cores of this machine, from the `deck_s` figure
of each deck run:

| form | transients per corner | time per corner (s) | run |
|---|---|---|---|
| short (CI) | 3 | 23.7 to 25.3 | `signoff run signoff/lin_ota.toml` on the present sizes |
| recorded pair alone (a mismatch sample) | 1 | 6.7 to 11.8 | the same run |
| recorded pair alone at every corner | 1 | 6.6 to 8.8 | `LIN_OTA_FORM=fixed`, the Results table's tt codes |
| full | 6 to 8 | 39.6 to 48.3 | `make lin-full` on the first sizes |
| full at tt with both sweeps | 82 | 462 | the same |

A transient of `lin_ota` with its `ref_ota` costs 5 to 10 s on the schematic, and the rest of a
run (operating point, four AC sweeps, noise and reading the models) 2 to 3 s. The whole
`signoff run signoff/lin_ota.toml`, with the 30 mismatch samples beside the corners, took 55 s on
eight cores, 54 s of it in the spec stage.

### CI time on the extracted netlist

The CI pass runs 5 corners, 30 samples and the three simulated faults at 5 corners, 50 deck runs.
The short form needs 3 transients per corner or fault and at most 4 more, and a sample needs 1, so
a pass holds 90 to 170 transients. The extracted `ref_ota` ran its transient 46 times slower than
its schematic under KLU (58 s against 1.27 s, "ref_ota: the reference OTA", Simulation time). At
that ratio a `lin_ota` transient with its reference takes about 230 s, and 90 transients take about
20,700 core-seconds, besides about 41 s outside the transients per run (2,050 core-seconds). That
is about three times the 7,200 core-seconds of a 60-minute CI on 2 cores, before the `ref_ota`
sign-off. With the supply pieces joined, the bound measured on `ref_ota` (13.9 times its
schematic), the same pass still takes about 8,300 core-seconds. So the count does not fit as the
schematic stands, and the plan's cuts in its order (fewer supply extraction nodes in the layout, a
shorter settling time, our own extraction) are needed. The figure must come from one timed
extracted run of the `lin_ota` deck once the layout exists (`lin_ota_plan:ci_time` in
signoff/pending).

## Open items

Every row is held on the schematic only until the layout exists (step 7), so each stays in
signoff/pending. The planted faults, the recorded balance code in every run, the crossings and the
source-impedance sweep come next. Their previews were made on the network before the fold rule
and must be run again on the present one, whose best Rc codes lie 16 to 20 codes under the top of
the range. The improvement at 0.4 Vpp keeps 0.2 dB over our own goal, and at 29 and 30 MHz it is
9.4 dB, which no goal covers. The reference in the bench is the schematic `ref_ota`, because
signoff hands a command bench the netlist of its own cell only, and it must become the extracted
one with the layout (`lin_ota_plan:reference_view`).
