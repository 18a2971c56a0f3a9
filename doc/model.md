# The cancellation model of lin_ota

The model predicts lin_ota's two-tone IM3 at every pair of trim codes from the network alone, so
that the tool can say where the null lies before ngspice searches for it. It solves the differential
half circuit by nodal analysis, gives the third-order output by the Volterra kernels of the two
paths (`lib/lucidgmc/model.tcl`) and the output to every order by the periodic steady state
(`lib/lucidgmc/model_steady.tcl`), which the commands use, on a network built from the committed
sizes, the kit and one ngspice operating point at the corner (`lib/lucidgmc/model_network.tcl`).
`lucid-gmc model CORNER...` prints, per corner, the model's IM3 at the recorded pair, its best Rc
code at the recorded balance code and its deepest pair, and `lucid-gmc report` prints the same
beside the trims table. The tune stage (`make tune`, `lib/lucidgmc/tune.tcl`) starts the search over
both codes from the model's deepest pair ("lin_ota: the linearized OTA", The trims table). The
predicted IM3 is compared with ngspice and never used as a pass mark.

## The half circuit

Per side the input reaches the tap `t` through R1/2 and the main gate `m` through another R1/2, Rc
and C run from `t` to ground, R2 runs from `m` to the opposite aux output, and the aux divider runs
from the input to the aux gate `a` and on to ground. The divider is built as two equal strings in
parallel, which the model takes as one divider of half their resistance. In the half circuit the
opposite node is the negative of the own one, so R2 stamps +1/R2 into the off-diagonal terms where
an ordinary resistor stamps −1/R2. The aux output `x` carries R and the cell's own output
admittance, and the main output carries the bench's 1 kΩ and 1 pF per side with the same admittance.
The gates carry the pair devices' Cgg. Each balance branch runs from the aux gate to the input where
its bit is set and to ground (VCM) where it is clear, beside the divider's own units, so a code
moves k2 and leaves the aux gate's source resistance alone. Rc at each code is the ladder's own
value, segments and switches, as the sizes file builds them. A source resistance (`rsource`) can sit
between the source and each input pin, and the model with 125 Ω agrees with ngspice as the rest does
(`model-cubic-ngspice`).

Each OTA puts i = G v (1 + k3 v²) into its output for a half-circuit gate voltage v. For a pair of
differential transfer i_d = a1 v_d (1 + c3 v_d²) and v_d = 2v, k3 = 4 c3, and with the ideal-tail
pair formula of the charts

  c3 = (gm3/ID / gm/ID − 3 (gm2/ID / gm/ID)²) / 24,

read at the pair device's VGS and VSB from the operating point. G is the device's gm times the share
that reaches the cell's output (0.966 at tt, from the cell's short-circuit transconductance at
10 MHz), and it lags by the cell's own phase at 10 MHz (0.61° at tt), taken as a delay. Both figures
at tt are read from the model's network of the present design, built as `lucid-gmc model tt` builds
it.

## The kernels

For tones of phasors V1 and V2 at a gate, the cube's product at 2f1 − f2 is (3/4) V1² V2*. The
first-order solution at f1 and f2 gives both gates' phasors. The aux OTA's product current
(3/4) G k3 a1² a2* enters `x`, and the main OTA's (3/4) G k3 m1² m2* enters the output. The network
solved at 2f1 − f2 with the input at zero carries the first through R2 into `m`, where the main
OTA's linear G turns it into output current, and adds the second. The same with the tones swapped
gives 2f2 − f1, and IM3 is the larger product over the smaller tone at the output, as the bench's
FFT reads it. At low frequency, with no capacitance and the aux cubic off, this reduces to
(3/4) k3 (α A/2)² for the main OTA alone (`model-kernel-hand`), and the main gate's weight at 1 Hz
is the sizing stage's α (`model-low-frequency`).

The ideal relation k1 − u·k2 = k2·u^(1/3) is the condition under which the cubic terms of Eq. (2.2)
cancel, in Section 2.2.3 of "Linearization and Efficiency Enhancement Techniques for RF and
Baseband Analog Circuits", and at u = 1 it gives that section's k2 = k1/2. It leaves out R2's load
on the aux output and the input's feed-through to it. On the present network it asks for
k2 = 0.202 where the loaded network's null lies at 0.4455 ("Sizing", The first lin_ota network),
so only the full solution is used. The Rc condition of the dissertation, Section 2.3 (Eq. (2.15)),
takes each OTA as a transconductance without delay, so the only lag it equalizes is that of the
resistors and capacitances around the OTAs, their port capacitances included. Here the aux path
also lags by the cell's own phase, and the model takes that in as G's delay.

## To every order

The kernels stop at the third order, and at the bench's 50 mV per tone the fifth order of one cubic
acting on the other moves the null by a few percent of k2. The network needs no approximation to
take that in, because it is feedforward: the aux gate sees the input (and, with a source resistance,
the aux current through the pins), the main gate sees the input and the aux current, and the output
sees the main current. `lib/lucidgmc/model_steady.tcl` therefore takes each OTA as a memoryless odd
polynomial i = G (v + k3 v³ + k5 v⁵ + k7 v⁷) and solves the periodic steady state on the tones'
1 MHz grid with 512 samples. It forms the aux gate's waveform, the aux current's spectrum by FFT,
the main gate's spectrum through the network with that current at x, the main current's spectrum by
FFT, and the output through the load. With a source resistance the aux current is iterated to its
fixed point. One pair of codes took 66 ms in Tcl in a one-off timing of the 64 Rc codes at balance 6
at tt, on a shared and busy machine (commit 950d77e had recorded about 30 ms). A corner's 1024 pairs
therefore take a little over a minute, and `lucid-gmc report` took 8.5 minutes for the five corners.

The polynomial of each pair is fitted by least squares to the charts' large-signal pair current (the
fold rule's `pair_signal`, with VDS held at 0.9 V) up to 80 mV per side at the device's operating
point. At tt on the present design the fit gives k3 = −61.8 V⁻² against the pair formula's −63.8 V⁻²
(`model-pair-fit` holds them within 5 %), and k5 = +2460 V⁻⁴, the sign of a tanh. `lucid-gmc model`,
`report` and `tune` use this form.

## Against ngspice with cubic OTAs

With each OTA a behavioral cubic source in ngspice (`tests/model.test`, the cube written as a
product), the model agrees within 0.5 dB at 10 mV per tone at three settings, near the null and
with Rc and the divider moved off it (`model-cubic-ngspice`). At the bench's 50 mV per tone it
misses by 2.8 to 9.6 dB, because the fifth order of one cubic acting on the other reaches the
products, which kernels of third order leave out. That case is a listed miss
(`model-cubic-large`). The steady state agrees with ngspice within 0.5 dB at 50 mV per tone at the
same four settings (`model-steady-ngspice`), and with the kernels within 0.3 dB at 10 mV
(`model-steady-kernels`).

These tests hold a fixed network close to the design of commit 950d77e (Rc of 2659 Ω, that
design's code 47), so they do not follow the present sizes. The figures of this section were
measured on that commit, and the tests were not rerun for the present design.

## Against the schematic at five corners

The table is from `./lucid-gmc report` (the steady state), which prints the model beside the
trims table of the tune stage, at 50 mV per tone. ref_ota's ngspice IM3 is read from `signoff run
signoff/lin_ota.toml` on the present design, which was not rerun for this note.

| corner | recorded pair (ngspice) | ngspice IM3 (dBc) | model IM3 there (dBc) | model's best Rc at that balance | model's deepest pair | ref_ota, ngspice / model (dBc) |
|---|---|---|---|---|---|---|
| tt | 6, 32 | −89.1 | −84.8 | 25 (−91.2 dBc) | 6, 25 (−91.2 dBc) | −50.1 / −49.6 |
| ss | 6, 31 | −83.7 | −84.9 | 27 (−85.6 dBc) | 6, 27 (−85.6 dBc) | −50.5 / −49.7 |
| ff | 5, 31 | −87.3 | −78.1 | 31 (−78.1 dBc) | 6, 26 (−87.4 dBc) | −49.8 / −49.4 |
| sf | 6, 31 | −88.1 | −82.1 | 29 (−82.3 dBc) | 7, 15 (−83.1 dBc) | −50.0 / −49.7 |
| fs | 6, 32 | −82.6 | −82.3 | 24 (−85.3 dBc) | 6, 24 (−85.3 dBc) | −50.3 / −49.4 |

The model's best balance code is ngspice's at tt, ss and fs and one code above it at ff and sf, so
it still meets our own target of one balance code. On commit 950d77e the kernels alone had put it
two or three codes under, and the difference was the fifth-order term of the pairs. The search over
both codes moved off the model's start at every corner (the trims table's `moved` column). At tt, ss
and fs it kept the balance code and moved Rc up by four to eight codes. At ff it took one balance
code down and five Rc codes up, and at sf one balance code down and sixteen Rc codes up, where the
model's surface is shallow (its deepest pair lies only about 1 dB under its IM3 at the recorded
pair). On commit 950d77e the model's start at ff had led the tune stage to a pair 2.3 dB deeper than
the one that the search from the table before had recorded.

At the recorded balance code the model's best Rc code lies four to eight codes under ngspice's at
tt, ss and fs and two under at sf. A lower code has more Rc and gives the direct path less lag, so
the model sees less lag in the aux path than the schematic has, probably from the folded cascode's
inner poles, which it takes as one delay measured at 10 MHz on a cell with its outputs shorted. At
ff the model's best Rc at balance 5 is the recorded 31, but its null lies at balance 6 and the line
at balance 5 reaches only −78.1 dBc. Its IM3 at the recorded pair therefore runs from 1.2 dB under
ngspice's (ss) to 9.2 dB above it (ff), with 0.3 dB at fs, 4.2 dB at tt and 6.1 dB at sf. The depth
of its own null is closer. At its deepest pair the model reads within 2.8 dB of ngspice's recorded
IM3 at tt, ss, ff and fs (deeper at all four), and 5.0 dB shallower at sf. Its reference OTA, one
cell behind the 1/3 divider, gives (3/4)|k3|(A/6)², within 0.3 to 0.9 dB of ngspice at every corner
and so within our own 2 dB target. The tune stage starts ngspice's search from the model's deepest
pair ("lin_ota: the linearized OTA", The trims table).

## Faults predicted

Each planted fault is applied to a patched copy of the tree, with the model built from the copy's
own sizes and netlists (`tclsh benches/fault_study.tcl model`). The model is read at the recorded
balance code with the Rc code searched, beside the full form's Rc search in ngspice (`tclsh
benches/fault_study.tcl rc`, "lin_ota: the linearized OTA", Planted faults), and over both codes
beside the same search in ngspice (`tclsh benches/fault_study.tcl both`). Every run holds the
present trims table, so the recorded balance code is 6 (5 at ff). The two ngspice studies were
run on the present design and read from their summaries for this note:

| fault | corner | model at the recorded code: best Rc, IM3 (dBc) | ngspice: best Rc, IM3 (dBc) | model over both codes | ngspice over both codes |
|---|---|---|---|---|---|
| `aux_half_width` | tt | 34, −46.7 | 31, −47.2 | 15, 34, −48.1 | 15, 31, −48.7 |
| | ss | 34, −46.9 | 35, −47.1 | 15, 34, −48.2 | 15, 31, −48.6 |
| | ff | 34, −46.4 | 31, −47.1 | 15, 34, −48.0 | 15, 31, −48.9 |
| | sf | 34, −46.4 | 31, −47.1 | 15, 34, −47.8 | 15, 31, −48.6 |
| | fs | 34, −46.9 | 31, −47.3 | 15, 34, −48.3 | 15, 31, −48.8 |
| `k2_ratio_high` | tt | 34, −54.1 | 35, −54.3 | 15, 34, −63.9 | 15, 31, −64.3 |
| | ss | 34, −54.3 | 36, −54.3 | 15, 34, −63.7 | 15, 36, −63.9 |
| | ff | 34, −53.2 | 35, −53.7 | 15, 34, −63.8 | 15, 35, −64.5 |
| | sf | 34, −53.6 | 35, −54.0 | 15, 34, −62.8 | 15, 35, −63.3 |
| | fs | 35, −54.4 | 36, −54.6 | 15, 34, −64.6 | 15, 36, −65.0 |
| `k2_ratio_low` | tt | 63, −51.7 | 63, −51.8 | 0, 63, −55.9 | 0, 63, −56.0 |
| | ss | 63, −52.3 | 63, −52.5 | 0, 63, −56.6 | 0, 63, −57.0 |
| | ff | 63, −51.8 | 63, −51.8 | 0, 63, −55.3 | 0, 63, −55.1 |
| | sf | 63, −51.8 | 63, −52.1 | 0, 63, −56.1 | 0, 63, −56.4 |
| | fs | 63, −51.7 | 63, −51.7 | 0, 63, −55.8 | 0, 63, −55.8 |

At the recorded code the model predicts every fault caught at every corner, as ngspice finds. It
is within 0.7 dB of ngspice for the half-width pair, 0.6 dB for the resistor high and 0.3 dB for
the resistor low, inside our own 2 dB target, and it reads the same Rc code (63) for the resistor
low. On commit 950d77e the kernels alone had put the resistor low 2.0 to 2.5 dB off. Over both
codes the model finds the same ends of the balance range as ngspice at every corner, and its IM3
is within 0.9 dB of ngspice's. It therefore shows what ngspice shows. A search of the balance code
would re-cancel the resistor-high fault to −62.8 to −64.6 dBc, under the −58 dBc IM3 row, while
the resistor-low fault would stay above that row at −55.3 to −56.6 dBc. The bench holds the
recorded balance code, so no fault is predicted to survive it, and none is listed.

## Sensitivity at tt

A main/aux transconductance mismatch and an Rc error at the recorded pair (6, 32), as Section 2.5
of "Linearization and Efficiency Enhancement Techniques for RF and Baseband Analog Circuits"
studies them, from `tclsh benches/model_sensitivity.tcl` (outside CI). ngspice runs copies of the
netlists under build/sensitivity, never the product, with the aux cell's tail width scaled to give
the aux pair 0.90 to 1.10 of the main pair's gm (read from each run's operating point), and with
the Rc ladder's segment lengths scaled. The model scales the aux G by the same gm ratio and
rebuilds the Rc ladder at the scaled segment length.

| aux / main gm | ngspice IM3 (dBc) | model IM3 (dBc) |
|---|---|---|
| 0.900 | −59.7 | −56.7 |
| 0.950 | −66.0 | −62.7 |
| 1.000 | −89.1 | −84.8 |
| 1.050 | −65.2 | −62.1 |
| 1.100 | −59.3 | −56.0 |

| segment length | Rc at code 32 (Ω) | ngspice IM3 (dBc) | model IM3 (dBc) |
|---|---|---|---|
| 0.8 | 4113 | −86.4 | −82.8 |
| 0.9 | 4302 | −87.7 | −83.8 |
| 1.0 | 4492 | −89.1 | −84.8 |
| 1.1 | 4681 | −88.4 | −86.0 |
| 1.2 | 4870 | −87.5 | −87.5 |

The figure below was drawn by the same run of `tclsh benches/model_sensitivity.tcl`.

![IM3 against gm mismatch and Rc error at tt at (6, 32), from benches/model_sensitivity.tcl](model_sensitivity.png)

A 5 % mismatch costs 23 to 24 dB in ngspice. The Rc code gives little of it back, because it moves
phase and the mismatch is in magnitude. This was measured on commit 950d77e at that design's pair
(10, 47) and not repeated on the present design. There a search of all 64 Rc codes at balance 10
reached −66.7 dBc at −5 % and −73.4 dBc at +5 % (at code 63, the range's end), while the balance
code took it up, at codes 14 and 6 (−82.2 and −82.4 dBc), and at −10 % reached the range's top
(15, −69.1 dBc). Those searches were one-off runs of the same copies.

A ±20 % change of segment length moves Rc at code 32 by only ±8.4 %, because the segments' heads
and the switches do not scale, and costs at most 2.6 dB. The model follows the mismatch curve 3.0
to 3.3 dB above ngspice at ±5 % and ±10 %, and at the null it reads 4.2 dB shallower. Its IM3
improves with longer segments, because its own best Rc code at balance 6 is 25 (5347 Ω), whose Rc
is higher than code 32's, so a longer segment moves code 32 toward the model's null. At 1.2 times
the segment length the two meet at −87.5 dBc.
