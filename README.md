# lucid-gmc

lucid-gmc sizes linearized transconductors on SKY130 1.8 V devices. It is a Tcl tool that charts
the kit's devices by gm/ID, gm2 and gm3, sizes a block from those charts, writes its SPICE
netlists, draws its layout with Magic and hands both to sign-off, where every row of the
specification is simulated on the extracted netlist at each process corner. The circuit is the attenuation-predistortion OTA of "Linearization and Efficiency
Enhancement Techniques for RF and Baseband Analog Circuits" (Chapter II), built from two matched
folded-cascode OTAs and res_high_po attenuators, and later a second-order Gm-C lowpass.

The first block is `ref_ota`: one folded-cascode OTA with its CMFB error amplifier and a
constant-gm bias, behind a 1/3 res_high_po input divider. It is the baseline of the linearized
OTA's improvement row. Its design and measured figures are in the design note "ref_ota: the
reference OTA", and its present sizes, which the sizing stage writes, in "Sizing: the core, bias
and reference from the charts, and the first lin_ota network".

The second block is `lin_ota`, the linearized OTA itself: a main and an aux `gmc_ota` in the
attenuation-predistortion network, with a 6-bit Rc phase ladder on the direct path and a 4-bit
balance ladder on the aux divider. Its testbench searches both codes on the two-tone transient and
measures every row at the pair it finds. It is built and signed off on the schematic so far. Its
network and ladders are drawn as cells of their own, and lin_ota's own layout is a later step. The
design note "lin_ota: the linearized OTA" gives the circuit, the trims and the results at five
corners.

## Use

Two commands do all the set-up on a fresh machine of the chip kind (Debian packages are installed
when missing, so run them as root there):

    make          # netlists, layout and sign-off of the default design (ref_ota)
    make test     # unit tests, then the sign-off of ref_ota and lin_ota, the open items and a pass/fail count

`make` and `make test` share what they build: the netlists, the layout, the checks of the charts
and sizes, and the sign-off of `ref_ota` stand until a tracked file changes, so `make test` after
`make` signs `ref_ota` off once. `make netlist` rewrites the committed netlists in cells/ after a
change of design/*.sizes.tcl, and `make layout` writes build/gds/*.gds. Nothing under build/ is
committed.

Outside CI:

| command | what it does |
|---|---|
| `make tune` | the tune stage of `lin_ota` (about 10 minutes on eight cores): the cancellation model's deepest pair at each corner starts the search over both codes, and the stage writes design/lin_ota.trims.csv, whose balance code every run of the bench holds while it searches the Rc code; the table names a digest of its sources, and the tests fail a stale one |
| `./lucid-gmc model tt ss ff sf fs`, `./lucid-gmc report` | the cancellation model's IM3 and best codes at each corner, alone or beside the trims table (design note "The cancellation model of lin_ota") |
| `tclsh benches/model_sensitivity.tcl` | the gm-mismatch and Rc-error study of that note, with doc/model_sensitivity.png |
| `tclsh benches/fault_study.tcl rc`, `both` or `model` | the three planted `lin_ota` faults at the five corners, with the Rc search, the search over both codes or the model |
| `tclsh benches/gm_r.tcl` | Gm·R of lin_ota's OTAs at every corner and crossing of signoff/lin_ota_crossings.toml, with the pair's gm, the fold share, the network's unit and the bias resistor's and balance units' ratios to it (design note "lin_ota: the linearized OTA", Crossings) |
| `tclsh benches/supply_pieces.tcl NETLIST...` | the resistors of extracted netlists, all and those on a piece of VDD or VSS (for example build/signoff/ref_ota/netlists/*.spice; design note "lin_ota: the linearized OTA", Layout) |
| `make sweep` | `lin_ota` beside `ref_ota` over input amplitude and tone frequency at tt (339 s with `SWEEP_WORKERS=2` while other runs shared the machine), drawing doc/sweep_amplitude.png and doc/sweep_frequency.png |

`make charts` rebuilds every gm/ID, gm2 and gm3 table in charts/ from specs/charts.tcl (three
devices at five corners, under a minute on eight cores) and draws doc/charts/*.png. `make sizes`
rewrites design/ref_ota.sizes.tcl and design/lin_ota.sizes.tcl from specs/ref_ota.tcl and
specs/lin_ota.tcl and the charts, and prints each size table with the predicted spread of the
bias currents beside 30 mismatch samples and, for the largest input each spec names, every input
pair's signal current against its folding branch at each corner; run `make netlist` after it. The
method and the figures are in the design note "Sizing: the core, bias and reference from the
charts, and the first lin_ota network". CI
rebuilds one of the tables and signoff compares it with the committed one. `make im3check` holds
the tables against two-tone simulations of single devices and pairs. The method and the results
are in the design note "Charts: gm/ID, gm2 and gm3 over corners".

## Tools

The flow needs ngspice, Magic, netgen, KLayout, tclsh with tcllib, gnuplot, the sky130A kit under
$PDK_ROOT, and `signoff`, the sign-off command of this machine kind. `signoff run
signoff/ref_ota.toml` runs DRC, LVS, extraction, every specification row at the five process
corners and the rebuilt-view comparison, and `signoff run signoff/lin_ota.toml` does the same for
`lin_ota`, whose rows are held on the schematic until its layout exists. Only a run whose last line is SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending with
its reason, and `make test` prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| specs/ | chart plan, the two-tone checks of the charts, and each design's targets for the sizing stage |
| charts/ | gm/ID, gm2 and gm3 tables written by `lucid-gmc charts` (committed) |
| design/ | sizes files written by `lucid-gmc size` (committed) |
| cells/ | SPICE netlists written by `lucid-gmc netlist` (committed, rebuilt in CI) |
| layout/ | Magic Tcl generators, one per cell, and the placer and router they share (lib.tcl and the files it sources) |
| benches/ | ngspice testbenches |
| lib/lucidgmc/ | the tool's code |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tcltest tests, test decks in tests/cases/ |
| doc/ | design notes, chart plots and the review table |
