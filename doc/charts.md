# Charts: gm/ID, gm2 and gm3 over corners

The charts describe each device the designs use by its gm/ID, gm2/ID and gm3/ID against inversion
level, at the five process corners. Our users' gm/ID charts stop at gm/ID, fT and intrinsic gain,
which size one device at a time. The distortion canceller is set by gm3, so the sizing stage reads
these tables instead. `lucid-gmc charts specs/charts.tcl charts` writes them, and `make charts`
also draws the plots below.

## Sweeps

Each ngspice run takes one device at one corner from `sky130.lib.spice` (the combined models of
sky130A) at 27 °C. Every size of that device sits on shared gate, drain, source and bulk nodes
behind zero-volt sources of its own, so one run serves all sizes. For each pair of VDS and VSB the
run does the following.

1. A DC sweep of VGS from 0 to 1.8 V in 1 mV steps gives the drain current.
2. At every sweep point a 1 kHz AC run with the gate driven gives gm1 (the real part of the drain
   current) and Cgg (the imaginary part of the gate current over ω).
3. At every table point a 1 kHz AC run with the drain driven gives gds.

gm1 is therefore the small-signal transconductance at each operating point, taken at the device's
terminals. The kit's model adds the diffusion resistance NRS·RSH outside the channel, and the
model's own `@m[gm]` is the intrinsic value, 0.08 % higher for the lvt device at W/L = 5/0.5 and
VGS = 0.5 V.
Both the IM3 check below and any circuit see the terminal value. gm2 and gm3 are central differences
of gm1 over the 1 mV grid. Cgg from the AC run includes the overlap capacitances, which `@m[cgg]`
leaves out (15.4 fF against 12.9 fF for the lvt device at W/L = 5/0.5 and VGS = 0.7 V).

The runs use the simulator settings of signoff's sky130 runs (`ngbehavior=hsa` and
`ng_nomodcheck`), so the tables describe the devices as sign-off simulates them. Without
`ng_nomodcheck` the kit's pfet_01v8 bin for L = 20 µm and W = 0.42 µm stops every ss run, because
BSIM4's parameter check finds a negative PCLM (−0.00102) in it.

| setting in specs/charts.tcl | value |
|---|---|
| devices and sizes (W/L, µm) | nfet_01v8_lvt 5/0.5, 5/1, 5/0.35, 26.8/4; nfet_01v8 5/1, 5/0.5, 5/2, 5/0.15; pfet_01v8 5/1, 5/0.5, 0.42/20, 5/0.15, 5/2; pfet_01v8_lvt 5/0.5, 5/1 (the short lengths are the trim switches and inverters of lin_ota, 26.8/4 the bias core at its own finger width, whose model bin is not the 5 µm one) |
| corners | tt, ss, ff, sf, fs |
| VDS | 0.2 V, 0.3 V, 0.9 V |
| VSB | 0 V, 0.3 V |
| sweep step, table step | 1 mV, 10 mV (rows from 0.01 to 1.79 V) |

Every length that a sizes file in design/ gives a transistor has a chart (a test holds this). A
size without a model bin stops the build with its name, for example "ngspice has no model bin for
sky130_fd_pr__nfet_01v8_lvt x2 (L 1 um, W 0.3 um)". An unknown device or kit also stops it.

## Tables

Each device and corner has two files, both generated and committed, with a first line naming the
generator and a last line that counts the records, so that a truncated file is refused.
`charts/DEVICE_CORNER.csv` holds the rows and `charts/DEVICE_CORNER_curves.csv` one line per
curve (a size at one VDS and VSB). All values are in SI units. For the pfet every voltage and
current is the source-referred magnitude (VSG, VSD, VBS and the source-to-drain current).

| column | meaning |
|---|---|
| `l`, `vds`, `vsb`, `vgs` | length (m) and bias (V) of the row |
| `id_w` | drain current per width (A/m) |
| `ic` | inversion coefficient ID/IS |
| `gm_id`, `gm2_id`, `gm3_id` | gm1/ID (1/V), gm2/ID (1/V²), gm3/ID (1/V³) |
| `gm_gds` | gm1/gds |
| `ft` | gm1/(2π·Cgg) (Hz) |

| curve column | meaning |
|---|---|
| `n` | slope factor, 1/(UT·max gm/ID) |
| `is` | specific current IS (A) at the curve's width |
| `gm3_zero_vgs`, `gm3_zero_ic` | the gm3 zero crossing, or `none` |
| `rows` | the number of rows of the curve |

gm1, gm2 and gm3 are the first three derivatives of ID with respect to VGS. The Taylor
coefficients are gm1, gm2/2 and gm3/6, and "Linearization and Efficiency Enhancement Techniques for RF and Baseband Analog Circuits" (Chapter II) writes the Taylor coefficients under
the names gm2 and gm3, so its formulas are converted before use. For two tones of amplitude A at
the gate of a single device the tables predict IM3 = gm3·A²/(8·gm1). For a pair with an ideal tail
and A across the gates, the source node moves with the even-order current and the prediction is
IM3 = (A²/32)·(gm3/gm1 − 3·(gm2/gm1)²), which in weak inversion is the tanh value −A²/(16·(n·UT)²).

We take n from the weak-inversion slope, n = 1/(UT·max gm/ID) with UT = kT/q = 25.865 mV, and IS
from the point where gm·n·UT/ID falls to 0.5, which is IC = 2 in the EKV relation
gm·n·UT/ID = 2/(1 + √(1 + 4·IC)). So IS is half the current at that point, and IC = ID/IS. The
gm3 zero crossing is the first point above the gm/ID maximum where gm3 falls through zero, found on
the 1 mV grid and interpolated linearly.

### A check of IC

We take the lvt device at W/L = 5/0.5 µm, VDS = 0.9 V and VSB = 0 at tt, whose curve gives
n = 1.36952 and IS = 10.105 µA. The row at VGS = 0.6 V gives ID/W = 3.10237 A/m, so
ID = 15.512 µA and IC = 15.512/10.105 = 1.535, which is the table's 1.53507. With that IC the EKV
relation gives gm·n·UT/ID = 2/(1 + √7.140) = 0.5445, and the table's gm/ID of 15.3445 /V gives
15.3445 × 1.36952 × 0.025865 = 0.5435, within 0.2 %. The tests also hold the extraction against
the EKV model in closed form (ID = IS·ln²(1 + e^x)), whose n, IS, gm3 crossing and derivatives
they recover within 0.1 to 0.2 % and 1 mV.

## Results

The full build (`make charts`, run on this 8-core machine) made 15 ngspice runs, one per device and
corner, with 90 DC sweeps in all, and took 42.8 s of wall time on 8 workers. Before the short
lengths of lin_ota's trim switches were added it took 43.1 s with 178,200 AC points.
One run takes 10 to 15 s on one core, so CI rebuilds one table (nfet_01v8_lvt at tt) and signoff's
rebuilt check compares it with the committed one. The build is repeatable to the byte. The 0.2 V
curves were added for the sizing stage, whose mirrors and tail sit at 0.24 to 0.27 V; the other
curves did not change.

The gm3 zero crossing at tt, VGS with IC in parentheses (from charts/*_tt_curves.csv):

| device | L (µm) | VDS 0.3, VSB 0 | VDS 0.3, VSB 0.3 | VDS 0.9, VSB 0 | VDS 0.9, VSB 0.3 |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.630 V (2.23) | 0.677 V (2.39) | 0.635 V (2.51) | 0.682 V (2.71) |
| nfet_01v8_lvt | 1 | 0.603 V (3.08) | 0.651 V (3.11) | 0.609 V (3.57) | 0.657 V (3.63) |
| nfet_01v8 | 0.5 | 0.744 V (2.21) | 0.802 V (2.39) | 0.751 V (2.45) | 0.809 V (2.66) |
| nfet_01v8 | 1 | 0.714 V (2.26) | 0.776 V (2.40) | 0.720 V (2.50) | 0.783 V (2.67) |
| nfet_01v8 | 2 | 0.684 V (1.73) | 0.746 V (1.82) | 0.687 V (1.84) | 0.749 V (1.94) |
| pfet_01v8 | 0.5 | 1.114 V (6.11) | 1.180 V (5.78) | 1.130 V (6.85) | 1.194 V (6.48) |
| pfet_01v8 | 1 | 1.152 V (5.77) | 1.220 V (5.44) | 1.172 V (6.56) | 1.238 V (6.19) |
| pfet_01v8 | 20 | 1.057 V (3.16) | 1.120 V (2.36) | 1.636 V (38.2) | 1.159 V (2.80) |

Over the corners the crossing keeps its inversion level and moves in VGS. At VDS = 0.9 V and
VSB = 0:

| device | L (µm) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.635 V (2.51) | 0.658 V (2.52) | 0.612 V (2.50) | 0.600 V (2.54) | 0.669 V (2.48) |
| nfet_01v8 | 1 | 0.720 V (2.50) | 0.735 V (2.47) | 0.705 V (2.52) | 0.692 V (2.52) | 0.748 V (2.47) |
| pfet_01v8 | 1 | 1.172 V (6.56) | 1.183 V (6.52) | 1.161 V (6.60) | 1.214 V (6.48) | 1.130 V (6.65) |

So a bias that holds the inversion level, as a current mirror does, holds the crossing over
process, while a fixed gate voltage misses it by up to 35 mV. Note that in this kit's parameter
files sf lowers the nfet_01v8 threshold by 27 mV and fs raises it, the opposite of the corner
comments at the top of `sky130.lib.spice`. The charts follow the parameter files, which is why the
nfet crossings sit lowest at sf.

![nfet_01v8_lvt](charts/nfet_01v8_lvt.png)
![nfet_01v8](charts/nfet_01v8.png)
![pfet_01v8](charts/pfet_01v8.png)

The plots are written by `lucid-gmc plots` from the tables. Each shows a device's first size in
the plan at VDS = 0.9 V and VSB = 0, with the crossings marked. The pfet's gm/ID has a shoulder
between IC = 0.03 and 0.5, which comes from the kit's model. Below IC = 10⁻⁵ to 10⁻⁴ every curve
meets a leakage floor in the drain current, so gm/ID peaks there (which is where n is taken) and
falls again toward VGS = 0, and the rows below that point describe the leakage. For the 20 µm pfet
the floor (about 1 pA) covers most of its weak inversion, so its n reads 1.7 to 1.95. At
VDS = 0.9 V its gm3 comes within 1.3 /V³ of zero near 1.13 V without crossing, and crosses at
1.64 V. That device is the bias cell's start-up pull-up and is not sized from the charts.

## Two-tone check

`make im3check` (the same checks run in CI as tests/im3check.test) takes each check of
specs/im3_checks.tcl to a table row 0.15 V below or above the device's gm3 zero crossing, predicts
the IM3 from that row, and simulates the same device at the same bias with the coherent two-tone
test of the benches (10 and 11 MHz, 1024 samples over 1 µs after 0.5 µs). A single device has its
drain, source and bulk on sources and A = 10 mV per tone at its gate. A pair has an ideal tail at
twice the row's current, drains and bulks that follow the common source by the row's VDS and VSB,
and A = 20 mV per tone across the gates. The simulated IM3 carries the sign of the product against
the tones, read from X9·X11/X10² of the spectrum, which is real for a memoryless circuit and has the
sign of a3/a1. A check passes when the signs agree and the levels lie within 1 dB, so a table with
gm3 of the wrong sign fails on one side of the crossing or the other.

| device | circuit | crossing (V) | VGS (V) | predicted (dBc) | simulated (dBc) | difference (dB) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt 5/0.5 | single | 0.635 | 0.48 | −46.66 (+) | −46.78 (+) | −0.13 |
| nfet_01v8_lvt 5/0.5 | single | 0.635 | 0.78 | −81.27 (−) | −81.26 (−) | 0.00 |
| nfet_01v8_lvt 5/0.5 | pair | 0.635 | 0.48 | −38.92 (−) | −39.20 (−) | −0.28 |
| nfet_01v8_lvt 5/0.5 | pair | 0.635 | 0.78 | −67.67 (−) | −67.63 (−) | 0.04 |
| nfet_01v8 5/1, VDS 0.3 | single | 0.714 | 0.56 | −46.56 (+) | −46.69 (+) | −0.14 |
| nfet_01v8 5/1, VDS 0.3 | single | 0.714 | 0.86 | −74.48 (−) | −74.48 (−) | 0.00 |
| nfet_01v8 5/1, VDS 0.3 | pair | 0.714 | 0.56 | −38.86 (−) | −39.19 (−) | −0.33 |
| nfet_01v8 5/1, VDS 0.3 | pair | 0.714 | 0.86 | −67.30 (−) | −67.27 (−) | 0.03 |
| pfet_01v8 5/1, VDS 0.3 | single | 1.152 | 1.00 | −52.21 (+) | −52.31 (+) | −0.10 |
| pfet_01v8 5/1, VDS 0.3 | single | 1.152 | 1.30 | −71.97 (−) | −72.01 (−) | −0.03 |
| pfet_01v8 5/1, VDS 0.3 | pair | 1.152 | 1.00 | −43.68 (−) | −43.89 (−) | −0.22 |
| pfet_01v8 5/1, VDS 0.3 | pair | 1.152 | 1.30 | −67.72 (−) | −67.71 (−) | 0.00 |

All checks are at tt, and the lvt rows are at VDS = 0.9 V. Every check holds within 0.33 dB. The
pair's prediction with the gm3 term's sign flipped would lie 4.7 to 18 dB away, so the pair
checks catch a sign error as well as the single ones.

The prediction is third-order only. The lvt pair above its crossing at 100 mV per tone gives
−39.72 dBc predicted against −38.65 dBc simulated, 1.07 dB apart, because the fifth-order terms
that a third-order prediction leaves out grow with A². This case stays in the tests as a listed
miss (`im3check-large-1`). The pair in `ref_ota` sees 16.7 mV per tone.

## The reference OTA's pair

"ref_ota: the reference OTA" found the square law 6 dB optimistic for its input pair. Its lvt
pair runs at gm/ID = 16.15 (L = 0.5 µm, with its tail node at 0.27 V). The row of the VDS = 0.9 V, VSB = 0.3 V
curve at VGS = 0.64 V has gm/ID = 16.08 and IC = 1.47, and the pair formula at 16.7 mV per tone
gives −50.2 dBc, against −49.3 dBc for the whole OTA at tt and −55.4 dBc from the square law. The
remaining 0.9 dB is left to the folding nodes, the cascodes and the finite tail, which the pair
formula leaves out.
