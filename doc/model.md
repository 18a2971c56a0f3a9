# The cancellation model of lin_ota

The model predicts lin_ota's two-tone IM3 at every pair of trim codes from the network alone, so
that the tool can say where the null lies before ngspice searches for it. It solves the
differential half circuit by nodal analysis at the tone and product frequencies and takes the
third-order output by the Volterra kernels of the two paths (`lib/lucidgmc/model.tcl`), on a
network built from the committed sizes, the kit and one ngspice operating point at the corner
(`lib/lucidgmc/model_network.tcl`). `lucid-gmc model CORNER...` prints, per corner, the model's IM3
at the recorded pair, its best Rc code at the recorded balance code and its deepest pair, and
`lucid-gmc report` prints the same beside the trims table. The tune stage (`make tune`) starts the
search over both codes from the model's deepest pair ("lin_ota: the linearized OTA", The trims
table). The predicted IM3 is compared with ngspice and never used as a pass mark.

## The half circuit

Per side the input reaches the tap `t` through R1/2 and the main gate `m` through another R1/2, Rc
and C run from `t` to ground, R2 runs from `m` to the opposite aux output, and the aux divider runs
from the input to the aux gate `a` and on to ground. In the half circuit the opposite node is the
negative of the own one, so R2 stamps +1/R2 into the off-diagonal terms where an ordinary
resistor stamps −1/R2. The aux output `x` carries R and the cell's own output admittance, and the
main output carries the bench's 1 kΩ and 1 pF per side with the same admittance. The gates carry
the pair devices' Cgg. The balance ladder keeps the divider's source resistance Rsrc at every code,
so a code enters as k2 alone, with top = Rsrc/k2 and bottom = Rsrc/(1 − k2). Rc at each code is the
ladder's own value, segments and switches, as the sizes file builds them. A source resistance
(`rsource`) can sit between the source and each input pin, and the model with 125 Ω agrees with
ngspice as the rest does (`model-cubic-ngspice`).

Each OTA puts i = G v (1 + k3 v²) into its output for a half-circuit gate voltage v. For a pair of
differential transfer i_d = a1 v_d (1 + c3 v_d²) and v_d = 2v, k3 = 4 c3, and with the ideal-tail
pair formula of the charts

  c3 = (gm3/ID / gm/ID − 3 (gm2/ID / gm/ID)²) / 24,

read at the pair device's VGS and VSB from the operating point. G is the device's gm times the share
that reaches the cell's output (0.963 at tt, from the cell's short-circuit transconductance at
10 MHz), and it lags by the cell's own phase at 10 MHz (0.71° at tt), taken as a delay.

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

The dissertation's ideal relation k1 − u·k2 = k2·u^(1/3) leaves out R2's load on the aux output and
the input's feed-through to it. On the present network it asks for k2 = 0.202 where the loaded
network's null lies at 0.4446 ("Sizing", The first lin_ota network), so only the full solution
is used. Its Rc condition of Section 2.3 assumes one pole in each path. Here the aux path also
lags by the cell's own phase, and the model takes that in as G's delay.

## Against ngspice with cubic OTAs

With each OTA a behavioral cubic source in ngspice (`tests/model.test`, the cube written as a
product), the model agrees within 0.5 dB at 10 mV per tone at three settings, near the null and
with Rc and the divider moved off it (`model-cubic-ngspice`). At the bench's 50 mV per tone it
misses by 2.8 to 9.6 dB, because the fifth order of one cubic acting on the other reaches the
products, which kernels of third order leave out. That case is a listed miss
(`model-cubic-large`).

## Against the schematic at five corners

From `./lucid-gmc report`, the model beside the trims table of the tune stage, at 50 mV per tone,
with ref_ota's IM3 from `signoff run signoff/lin_ota.toml`:

| corner | recorded pair (ngspice) | ngspice IM3 (dBc) | model IM3 there (dBc) | model's best Rc at that balance | model's deepest pair | ref_ota, ngspice / model (dBc) |
|---|---|---|---|---|---|---|
| tt | 10, 47 | −89.8 | −68.0 | 61 (−74.2 dBc) | 7, 37 (−85.4 dBc) | −50.1 / −49.6 |
| ss | 10, 45 | −88.9 | −68.5 | 60 (−74.8 dBc) | 7, 36 (−81.7 dBc) | −50.5 / −49.7 |
| ff | 9, 43 | −83.4 | −70.8 | 56 (−75.9 dBc) | 7, 37 (−87.2 dBc) | −49.8 / −49.4 |
| sf | 10, 44 | −84.8 | −69.4 | 59 (−75.3 dBc) | 8, 38 (−86.5 dBc) | −50.0 / −49.7 |
| fs | 9, 43 | −84.8 | −69.9 | 58 (−75.4 dBc) | 7, 37 (−90.5 dBc) | −50.3 / −49.4 |

The model puts the null two or three balance codes (1.3 to 2 % of k2) and six to ten Rc codes under
ngspice's, so it misses our own target of one balance code. Its reference OTA, one cell behind the
1/3 divider, gives (3/4)|k3|(A/6)², within 0.3 to 0.9 dB of ngspice at every corner and so within
our own 2 dB target. Two parts of the circuit are left out and are the likely reasons: the
fifth-order terms, which at 50 mV per tone move a null by a few percent of k2 even in the behavioral
network, and the cell's nonlinearity beyond its input pair (the folding node and the output
conductance at the aux output's swing). So the tune stage's search moved every corner's start, and
it took 33 to 36 transients at ss to fs to reach the table's pairs.

## Faults predicted

Each planted fault in a patched copy of the tree, with the model built from the copy's own sizes and
netlists (`tclsh benches/fault_study.tcl model`), at the recorded balance code with the Rc code
searched, beside the full form's Rc search in ngspice ("lin_ota: the linearized OTA", Planted
faults), and over both codes beside the same search in ngspice:

| fault | corner | model at the recorded code: best Rc, IM3 (dBc) | ngspice: best Rc, IM3 (dBc) | model over both codes | ngspice over both codes |
|---|---|---|---|---|---|
| `aux_half_width` | tt | 34, −46.7 | 31, −47.2 | 15, 34, −47.5 | 15, 31, −48.0 |
| | ss | 34, −46.6 | 35, −47.2 | 15, 34, −47.4 | 15, 35, −48.0 |
| | ff | 34, −46.7 | 31, −47.1 | 15, 34, −47.7 | 15, 31, −48.1 |
| | sf | 34, −46.9 | 31, −47.1 | 15, 34, −47.7 | 15, 31, −47.9 |
| | fs | 34, −46.4 | 31, −47.1 | 15, 34, −47.4 | 15, 35, −48.1 |
| `k2_ratio_high` | tt | 35, −55.1 | 36, −54.5 | 15, 35, −60.3 | 15, 31, −58.5 |
| | ss | 35, −55.1 | 36, −54.6 | 15, 35, −60.2 | 15, 37, −58.5 |
| | ff | 35, −54.3 | 35, −53.7 | 15, 35, −60.2 | 15, 36, −58.2 |
| | sf | 35, −55.0 | 36, −54.0 | 15, 35, −59.8 | 15, 36, −57.8 |
| | fs | 35, −54.4 | 36, −54.1 | 15, 35, −60.5 | 15, 36, −58.9 |
| `k2_ratio_low` | tt | 63, −49.4 | 63, −51.6 | 0, 63, −56.1 | 0, 63, −59.7 |
| | ss | 63, −49.7 | 63, −52.2 | 0, 63, −56.5 | 0, 63, −60.9 |
| | ff | 63, −49.7 | 63, −51.7 | 0, 63, −55.9 | 0, 63, −58.8 |
| | sf | 63, −49.9 | 63, −52.0 | 0, 63, −56.8 | 0, 63, −60.6 |
| | fs | 63, −49.6 | 63, −52.1 | 0, 63, −55.7 | 0, 63, −59.3 |

At the recorded code the model predicts every fault caught at every corner, as ngspice finds. It
is within 0.7 dB of ngspice for the half-width pair and within 1.0 dB for the resistor high, and
2.0 to 2.5 dB above ngspice for the resistor low, a little over our own 2 dB target, because the
fifth-order terms weigh more where the null is far off. Over both codes the model finds the same
ends of the balance range as ngspice, and it too shows that searching the balance code would
re-cancel part of either k2 fault. No fault is predicted to survive, so none is listed.

## Sensitivity at tt

A main/aux transconductance mismatch and an Rc error at the recorded pair (10, 47), as Section 2.5
studies them, from `tclsh benches/model_sensitivity.tcl` (outside CI). ngspice runs copies of the
netlists under build/sensitivity, never the product, with the aux cell's tail width scaled to give
the aux pair about 0.90 to 1.10 of the main pair's gm (read from each run's operating point), and
with the Rc ladder's segment lengths scaled. The model scales the aux G by the same gm ratio and
rebuilds the Rc ladder at the scaled segment length.

| aux / main gm | ngspice IM3 (dBc) | model IM3 (dBc) |
|---|---|---|
| 0.900 | −59.6 | −58.4 |
| 0.950 | −65.7 | −67.4 |
| 1.000 | −89.8 | −68.0 |
| 1.050 | −65.2 | −58.3 |
| 1.100 | −59.2 | −53.7 |

| segment length | Rc at code 47 (Ω) | ngspice IM3 (dBc) | model IM3 (dBc) |
|---|---|---|---|
| 0.8 | 2460 | −88.6 | −68.4 |
| 0.9 | 2560 | −89.6 | −68.2 |
| 1.0 | 2659 | −89.8 | −68.0 |
| 1.1 | 2758 | −89.3 | −67.8 |
| 1.2 | 2856 | −87.6 | −67.6 |

![IM3 against gm mismatch and Rc error](model_sensitivity.png)

A 5 % mismatch costs 24 dB in ngspice. The Rc code gives little of it back, because it moves phase
and the mismatch is in magnitude: a search of all 64 Rc codes at balance 10 reached −66.7 dBc at
−5 % and −73.4 dBc at +5 % (at code 63, the range's end), while the balance code takes it up, at
codes 14 and 6 (−82.2 and −82.4 dBc), and at −10 % reaches the range's top (15, −69.1 dBc). These
searches were one-off runs of the same copies on this machine. A ±20 % change of segment length
moves Rc at code 47 by only ±7.4 %, because the segments' heads and the switches do not scale, and
costs at most 2.1 dB. The model, whose null lies two or three balance codes away, follows the
mismatch curve within 1.7 dB on the low side and 5.5 to 6.9 dB off it on the high side,
and its Rc curve is flat, because away from its own null the residue it sees is one of magnitude.
