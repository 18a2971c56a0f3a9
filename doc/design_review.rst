Design review
=============

We review a change to the architecture before it is built. One reviewer who has not worked on
the change is given the requirements and the plan, and reports only faults that come with a
failing case, that is a circuit, a corner or a count at which the plan as written misses a row or
a requirement. The tables below record every finding with its severity, the fix or the reason
for none, and what covers it. A finding is covered by a test or run in this repository, or else by
the step of the plan's "Order of work" that will build the cover, together with its key in
``signoff/pending``. Where the cover is not built yet, the row says so.

First review
------------

The twelve findings of "Design review of the plan" keep their numbers here. They were raised
against the first plan, and "lucid-gmc architecture" (the plan) now carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Gm = 1.5 mS, R = 2 kΩ, R1 = 1 kΩ, R2 + Rc = 2 kΩ and k2 = 1/3, ideal cubic OTAs gave
       Geff = 0.75 mS instead of 0.50 mS and IM3 4.9 dB worse than the reference. The summing
       network loads the aux output and feeds the input through to it.
     - serious
     - The tool solves the whole network by nodal analysis, and a tcltest case holds it against
       the ideal-cubic network in ngspice.
     - ``tests/network.test`` holds the nodal solution against ngspice on the same resistors with
       ideal cubic OTAs (network-sim-1, and network-sim-3 for the null at 5 mV per tone), and
       ``tests/model.test`` does the same for the cancellation model's IM3 (model-cubic-ngspice,
       model-steady-ngspice, "The cancellation model of lin_ota", Against ngspice with cubic
       OTAs).
   * - 2
     - In an AC sweep of the first plan's network, Rc from 1 Ω to 1.13 kΩ at the shared gate node
       left the aux path's phase at −2.27° (10.5 MHz) and moved only its magnitude (−17 %).
     - serious
     - Rc sits on the direct path only, in a branch with no low-frequency current. The tool
       prints each code's phase and balance shift.
     - ``rc_ladder`` hangs a series Rc and C from the tap of R1 to ground, and at tt every Rc code
       moves the tap's phase at 10 MHz while the main gate's weight at 1 kHz changes by under
       1e-6 % (bench-codes-ac, "lin_ota: the linearized OTA", What each code does). The sizing
       stage prints each ladder's range and step (bench-codes-ac-ladder-report) but no phase per
       code, and ``signoff/pending`` has no row for that print.
   * - 3
     - The Rc search re-cancelled the planted faults. With k2 off by 20 % it reached −68.5 dBc,
       and the half-width aux pair gave a 25 dB improvement.
     - serious
     - The ladder has no balance reach, and its range comes from the spread of the best code over
       corners and mismatch with a stated margin. The model predicts each fault at the best
       reachable code, and a fault predicted to survive is listed as a miss.
     - The Rc code has no balance reach (bench-codes-ac), and the balance range is set from the
       full search at the five corners ("lin_ota: the linearized OTA", Balance ladder). The
       three planted faults fail their rows at every corner with the balance code held and the Rc
       code searched ("lin_ota", Planted faults), and the model predicts each within 0.8 dB with
       none surviving ("The cancellation model of lin_ota", Faults predicted).
   * - 4
     - The requirements name an opened aux-to-main output join that must fail LVS, and the first
       plan had two faults.
     - serious
     - A ``[[fault]]`` with ``fails = "lvs"`` whose patch removes the join in the layout
       generator and whose build regenerates the GDS.
     - Not built yet. Step 7, ``lin_ota_plan:fault_aux_output_open``.
   * - 5
     - A patch to the sizes file without a rebuild does not reach the extracted netlist, and with
       one shared cell "aux at half width" had no place to be written.
     - serious
     - The sizes file sizes the main and aux pairs apart, the generators draw what it says, and
       every fault's build regenerates netlists and GDS.
     - ``tests/netlist.test`` (netlist-follows-sizes, netlist-committed, and
       netlist-lin-aux-differs for an aux pair unlike ``in_main``) and the ``[[rebuilt]]`` check
       of ``signoff/ref_ota.toml``. Each ``lin_ota`` fault's build in ``signoff/lin_ota.toml``
       rewrites the netlists from the patched sizes file, and the GDS joins it with the layout
       (``lin_ota_plan:layout``).
   * - 6
     - At 0.65 mA per core and 0.2 mA of bias the reference drew 0.85 mA against 0.8 mA, and the
       constant-gm bias puts ``lin_ota`` near 1.84 mA at the low-resistor corner.
     - serious
     - Budgets at tt of 1.25 mA (``lin_ota``), 0.62 mA (``ref_ota``), 0.52 mA per core and
       0.10 mA of bias, with the supply current run at the low-resistor crossing. A fixed bias
       was rejected because Gm·R would then move by ±14 %.
     - The supply rows of ``signoff/ref_ota.toml`` and ``signoff/lin_ota.toml`` and both crossings
       runs, whose worst cases at ss with low resistors are 0.666 mA extracted ("Sizing", ref_ota
       with the tool's sizes) and 1.267 mA on the schematic ("lin_ota: the linearized OTA",
       Crossings). The sizing stage refuses a design over a budget or the 1.25 rise
       (size-budget-1 to 3), and the extracted ``lin_ota`` row is open (``lin_ota:spec:idd``).
   * - 7
     - Two test OTAs at 0.53 mA each gave 50.0 nV/√Hz at 10 MHz (40.8 from the transistors, 32.8
       from the resistors), and flicker noise still showed at 10 MHz.
     - serious
     - A noise split in the budgets (28 and 25 nV/√Hz, 37.5 in all at tt), sizing for noise
       first, k1 and k2 chosen by the tool, and the noise simulated at the crossings before
       layout.
     - The noise rows of ``signoff/ref_ota.toml`` and ``signoff/lin_ota.toml``, the sizing
       stage's prediction held to ``.noise`` within 15 % (size-core-5) and its split of 27, 24 and
       36.5 nV/√Hz (network-budget-1 to 3, finding 16). ``lin_ota`` meets the split on the
       schematic at the five corners and the 40 nV/√Hz row at every crossing ("lin_ota: the
       linearized OTA", Noise split and Crossings), and the extracted row is open
       (``lin_ota:spec:noise``).
   * - 8
     - A noise deck in its own run folder cannot learn the code that the two-tone search found,
       and printing ``im3_dbc`` at every searched code judges the worst code.
     - serious
     - One deck per block measures every row at the code its own search found and prints each
       figure once. Per-code results carry their own names.
     - ``benches/ref_ota.sp`` measures every ``ref_ota`` row in one deck, and
       ``tests/twotone.test`` (twotone-1.6) holds the per-code names. ``benches/lin_ota.sp``
       measures every ``lin_ota`` row in one run at the pair its search finds, prints each pair as
       ``im3_bB_rR`` once, and its runner fails a figure printed twice (``tests/lin_ota.test``
       figures-twice).
   * - 9
     - The first plan allowed 90 minutes of CI against the required 60, for 415 to 520 extracted
       transients, with the extracted slowdown unmeasured.
     - serious
     - 60 minutes, 50 deck runs, at most 6 transients per search, the slowdown measured on the
       first block, and a narrower mismatch search if needed.
     - ``.ci/run`` prints the CI time. The extracted ``ref_ota`` runs a two-tone transient 100
       times slower than its schematic in CI's ngspice ("ref_ota: the reference OTA", Simulation
       time), and one timed deck run with extracted OTAs projects the extracted ``lin_ota`` pass
       to about 2,200 core-seconds ("lin_ota: the linearized OTA", CI time). It stays open until
       the ``lin_ota`` layout is extracted (``lin_ota_plan:ci_time``).
   * - 10
     - The crossings of passives against transistors were missing, so the worst supply case
       (ss with low resistors, +27 %) was never run.
     - serious
     - The five process corners run in CI, and the crossings run once outside CI with
       ``signoff sim``. A crossing that fails is mended and kept as a corner, or listed.
     - ``signoff/ref_ota_crossings.toml`` (extracted) and ``signoff/lin_ota_crossings.toml``
       (schematic), run outside CI with ``signoff sim``, meet every binding row ("Sizing", ref_ota
       with the tool's sizes, and "lin_ota: the linearized OTA", Crossings). Still open are the
       ``lin_ota`` stretch row at −40 °C (``lin_ota_plan:crossing_stretch``) and the ``lin_ota``
       crossings on the extracted netlist, which wait for its layout (``lin_ota_plan:layout``).
   * - 11
     - The summing network and a k2 divider give ``lin_ota`` about 1.5 kΩ of differential input
       resistance. An integrator node driving two inputs then has a DC gain of 0.4 and a Q of at
       most 0.53.
     - serious (later work)
     - The tool reports the input resistance, and the biquad compensates it within its own
       budget. Case 2 of the second review narrows this to input buffers.
     - The sizing stage prints every candidate network's input resistance and writes the chosen
       one's to the sizes file (``rin_ohm``, "Sizing", The first lin_ota network), held against
       ngspice within 0.1 % by network-sim-1. The biquad's side, now the input buffers of case 2,
       is open until step 8 (``biquad:input_buffers``).
   * - 12
     - Release 3, the review table, ``tests/cases/``, ``tests/fixtures/`` and the ban on ``m=``
       in our own subcircuits were missing from the first plan.
     - not rated
     - All are in the plan now.
     - This document, the two test folders, and ``tests/netlist.test`` (netlist-no-multiplier).
       Release 3 is not built yet (step 8, ``lucidgmc:release3``).

Second review
-------------

Two cases were filed against the plan from reading alone. We checked each with the shortest
simulation that shows it, at one corner, in the ideal network described below. Both hold. Both
fixes change the biquad's architecture, and each goes through the review described at the top
before the biquad is built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bias tuning cannot raise the biquad's cutoff. At the resistors-high crossing the cutoff
       falls to 17.5 MHz, and a 14 % bias increase lowers it to 17.2 MHz while the IM3 rises from
       −65.3 to −51.3 dBc. Holds.
     - serious (later work)
     - Tune with switched cap_mim_m3_1 segments and keep the constant-Gm·R bias. This is an
       architecture change.
     - Not built yet. Step 8, ``biquad:tuning`` and ``biquad:spec:fc``. The case is
       ``tests/cases/review_bias_tuning.sp`` and ``review_passive_spread.sp``.
   * - 2
     - A third of the aux OTA's third-order current flows back out of the ``lin_ota`` inputs,
       −54.5 dBc of Geff·v into an ideal source. On an integrator node with a negative
       conductance it gives −46.8 dBc, over the biquad's −55 dBc. Holds.
     - serious (later work)
     - ``lin_ota`` allows at most 125 Ω per side of source impedance. The biquad buffers each
       ``lin_ota`` input and drops the negative-conductance option. This is an architecture
       change.
     - ``signoff/lin_ota_source.toml`` repeats the sweep on the schematic, where at tt
       ``lin_ota`` meets both IM3 rows and the noise row up to 125 Ω per side ("lin_ota: the
       linearized OTA", Source resistance). The buffers are open until step 8
       (``biquad:input_buffers``, ``biquad:spec:im3``), and the case is
       ``tests/cases/review_source_impedance.sp`` and ``review_integrator_node.sp``.

The ideal-cubic network
~~~~~~~~~~~~~~~~~~~~~~~

Every deck uses the plan's point with real resistor values. Per side R1 = R2 = R = 1.5 kΩ and
the aux divider is 1 kΩ over 0.5 kΩ (k2 = 1/3). With a half-circuit Gm of 2 mS this gives
k1 = (R2 + R)/(R1 + R2 + R) = 2/3, u = (1 − k1)·Gm·R = 1 and Geff = Gm·(k1 − u·k2) = 0.667 mS.
The ``lin_ota`` input conductance is then 1.11 mS per side (900 Ω).

Each OTA is a B-source i = Gm·v + a3·v·v·v on its half-circuit input voltage. The cube is written
as a product because ngspice 45 returns +|v|³ for ``v^3``, ``pow(v,3)`` and ``v**3`` at negative
v. We set a3/Gm = −108 V⁻² so that the reference OTA behind its 1/3 divider gives −45 dBc. It
measures −44.85 dBc, because the cubic also compresses the tones by 0.15 dB. The two-tone run is
the plan's (10 and 11 MHz, 50 mV peak differential each, 1024 samples over 1 µs after 0.5 µs, no
window), and IM3 is the larger of bins 9 and 12 over the smaller of bins 10 and 11. With a3 = 0
every product is below −160 dBc.

Note that the balanced network does not cancel completely. It leaves −65.3 dBc, which is fifth
order (the main OTA's cubic acting on its predistorted gate voltage), since it falls to
−89.6 dBc when both tones are halved. This is right at the −65 dBc stretch row. In the ideal
model the term grows with the square of a3, and the cancellation model carries it by solving the
periodic steady state ("The cancellation model of lin_ota", To every order).

Case 1. Bias tuning of the biquad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's biquad sets its cutoff by tuning the bias. At the resistors-high crossing R is 14 %
up. The constant-gm bias holds Gm·R, and Gm, Geff and the cutoff fall to 1/1.14 of nominal,
which is 17.5 MHz against the row's 18 to 22 MHz. Raising the bias by a gain g at fixed R raises
u to g as well. Geff = Gm·(k1 − u·k2) then scales as g·(2 − g), which has its maximum at g = 1,
and the cancellation, which depends on u alone, is lost.

``review_bias_tuning.sp`` raises every resistor by 14 % and sets Gm = g·2 mS/1.14, with a3
following Gm. The cutoff is 20 MHz times Geff over its nominal 0.667 mS, because with equal
integrators the cutoff is Geff/C. Geff comes from a small-signal run at 10 MHz.

.. list-table::
   :header-rows: 1

   * - g
     - Geff (mS)
     - cutoff (MHz)
     - third-order current over the reference's, ideal model
     - same, ngspice
     - IM3 (dBc)
   * - 1.00
     - 0.585
     - 17.54
     - 0
     - 0.096
     - −65.3
   * - 1.07
     - 0.582
     - 17.46
     - 0.266
     - 0.176
     - −59.5
   * - 1.14
     - 0.573
     - 17.20
     - 0.504
     - 0.422
     - −51.3

The ideal model is the plan's a3·[(k1 − u·k2)³ − u·k2³]. Geff agrees with it to the last digit.
The third-order ratio is lower in ngspice because, for g above 1, the fifth-order residual has
the opposite sign to the third-order one. At nominal resistors the same gains give 20.0, 19.9 and
19.6 MHz with the same IM3.

The capacitors move with the resistors. ``review_passive_spread.sp`` reads a res_high_po unit of
1.41 by 8 µm and a cap_mim_m3_1 of 10 by 10 µm from the PDK at typical passives and at both
crossings.

.. list-table::
   :header-rows: 1

   * - passives
     - res_high_po (Ω)
     - cap_mim_m3_1 (fF)
     - cutoff at constant Gm·R (MHz)
   * - typical
     - 2120
     - 206.0
     - 20.0
   * - high
     - 2411
     - 234.1
     - 15.5
   * - low
     - 1812
     - 180.0
     - 26.8

The case holds. At the plan's point no bias setting raises the cutoff, and g = 1.14 takes the IM3
to −51.3 dBc, which fails the ``lin_ota`` IM3 row, leaves 6.4 dB of the 10 dB improvement row
and misses the biquad's −55 dBc. A design point with u below 1 gains a few percent at most (5 %
at u = 0.5 in the ideal model) and loses the cancellation in the same way. With the capacitors
included the high crossing starts from 15.5 MHz, not 17.5 MHz.

The rule for the biquad:

   The biquad tunes its cutoff with switched cap_mim_m3_1 segments at the integrator nodes, and
   every ``lin_ota`` keeps its constant-Gm·R bias, because a change of Gm at fixed R moves u and
   loses the cancellation. Before margin the capacitance must reach 0.77 to 1.34 times its
   nominal value to cover both passive crossings. The cutoff and IM3 rows are measured at the
   same capacitor code, at every corner and at the passive crossings.

The switches' resistance and off-state capacitance are left to the review of this change. The fc
row keeps its limit, but its description in the locked limits still names bias tuning, so that
review must also settle whether the requirement admits capacitor tuning.

Case 2. Distortion flowing back into the source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The aux OTA's third-order current splits at its output, and R/(R + R1 + R2) = 1/3 of it flows
through R2 and R1 and out of the opposite input pin. The ``lin_ota`` rows are measured from an
ideal source, which absorbs this current, and none of them can see it. A real source turns it
into a third-order voltage at the pins, which ``lin_ota`` then passes on like any signal.

``review_source_impedance.sp`` drives the network through Zs per side and raises the source
amplitude by the input loading, so the pins always see 25 mV per tone and side. The back-flow
column is the third-order current into the source over the output signal current Geff·v, in the
balanced network. Besides the balanced network we detuned the aux Gm to put the ideal-source IM3
at −58 dBc with each sign of residual (+10.3 % and −4.1 %), and at −65 dBc with the sign that
adds to the back-flow term (+6.3 %).

.. list-table::
   :header-rows: 1

   * - Zs per side (Ω)
     - back-flow (dBc)
     - IM3, balanced (dBc)
     - IM3, −58 adding (dBc)
     - IM3, −58 opposing (dBc)
     - IM3, −65 adding (dBc)
   * - 0
     - −54.5
     - −65.3
     - −58.0
     - −58.0
     - −65.1
   * - 50
     - −55.0
     - −66.3
     - −57.6
     - −58.4
     - −64.2
   * - 75
     - −55.2
     - −66.8
     - −57.5
     - −58.6
     - −63.9
   * - 100
     - −55.4
     - −67.3
     - −57.3
     - −58.8
     - −63.5
   * - 125
     - −55.6
     - −67.8
     - −57.1
     - −59.0
     - −63.2
   * - 150
     - −55.9
     - −68.3
     - −57.0
     - −59.2
     - −62.9
   * - 500
     - −58.3
     - −76.9
     - −55.6
     - −61.3
     - −60.4
   * - 1000
     - −61.0
     - −86.4
     - −54.7
     - −63.5
     - −58.8
   * - 2000
     - −64.6
     - −72.6
     - −53.8
     - −66.3
     - −57.5

Into an ideal source the back-flow is −54.5 dBc, as the case says. It falls as Zs grows because
more of it circulates in the ``lin_ota`` input network, but the voltage it leaves at the pins
grows. Whether that term adds to the rest of the IM3 or takes from it depends on the sign of the
residual. Only the adding columns set a limit. With the residual at −58 dBc the output stays
within 1 dB of its ideal-source value up to 125 Ω (+0.9 dB, and +1.1 dB at 150 Ω). With the
residual at −65 dBc the same 1 dB allows 50 Ω (+0.9 dB, and +1.3 dB at 75 Ω).

``review_integrator_node.sp`` reads the balanced network from a 20 MHz integrator node instead,
5.3 pF per side fed by a current source, again with 25 mV per tone and side at the pins.

.. list-table::
   :header-rows: 1

   * - node
     - node IM3 (dBc)
     - ``lin_ota`` output IM3 (dBc)
   * - capacitance with an ideal negative conductance that cancels the input conductance
     - −46.8
     - −47.2
   * - capacitance loaded by the ``lin_ota`` input
     - −59.2
     - −64.6
   * - capacitance, then a unity buffer with 125 Ω output
     - −97.5
     - −67.7

With the negative conductance the node keeps only its capacitance, whose impedance at 9 MHz is
2.2/Geff, and the returned current gives −46.8 dBc there. That is worse than the case's estimate
and comes before the negative-conductance circuit adds any distortion of its own. The bare node
stays at −59.2 dBc, but with the DC gain and Q of finding 11. Behind a 125 Ω buffer the node is
clean and the output matches the 125 Ω row above.

The case holds. An ideal source hides the returned current, and on a compensated integrator
node it breaks the biquad's −55 dBc row.

The rule for ``lin_ota``:

   ``lin_ota`` allows a source impedance of at most 125 Ω per side in magnitude (250 Ω
   differential) from 9 to 12 MHz. At 125 Ω the IM3 of the ideal-cubic network stays within 1 dB of its ideal-source
   value of −58 dBc when the residual and the returned current add. Where ``lin_ota`` reaches
   −65 dBc the same 1 dB allows only 50 Ω. The ``lin_ota`` deck repeats this sweep on the
   schematic, and its figure replaces these.

The rule for the biquad:

   Each ``lin_ota`` input in the biquad is driven by a buffer whose output impedance is within
   the source impedance that ``lin_ota`` allows, and the buffers' own distortion is part of the
   biquad's IM3 budget. No negative-conductance OTA is placed at an integrator node, because it
   cancels the input conductance but not the current that flows back, and it adds uncancelled
   distortion of its own.

Running the cases
-----------------

Each deck runs on its own in a scratch folder and prints one line per setting, for example::

   mkdir -p build/runs/review && cd build/runs/review
   ngspice -b ../../../tests/cases/review_bias_tuning.sp | grep '^rscale'

``review_passive_spread.sp`` changes into the PDK's model folder to load each corner, because
``circbyline`` lowercases the path to sky130A.

Review of the plan's changes after the first block
--------------------------------------------------

Findings 13 to 17 of "Design review of the plan", raised by one reviewer against the plan's
changes after ``ref_ota`` was signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - 45 extracted ``lin_ota`` deck runs of 6 transients, at 35 s each and about 41 s outside
       the transients, take 79 minutes on 2 cores before ``ref_ota``'s 10.
     - serious
     - CI runs the short form of the benches and the full form runs outside CI. The count is
       redone from one timed extracted ``lin_ota`` deck run.
     - The short form runs in CI from the codes in ``design/lin_ota.trims.csv`` (1 transient per
       healthy corner and sample, 7 per fault, 56 in a pass) and the longer forms outside CI. A
       deck run at tt with the extracted OTAs of ``ref_ota``, timed, projects the extracted pass
       to about 2,200 core-seconds ("lin_ota", CI time). The count stays open until the whole
       ``lin_ota`` layout is extracted (``lin_ota_plan:ci_time``).
   * - 14
     - With R from each aux output to VCM and R2 + R1 back to the input, the aux OTA's CMFB loop
       gain is −9.4 to −9.7 dB and never reaches unity, so the loop-gain script printed no
       ``pm_deg``.
     - serious
     - R goes to VCM, the network sets the aux output common mode, the loop-gain script gets a
       defined result for such a loop (its peak gain) and a row of our own holds it at or below
       −6 dB.
     - The sizing stage predicts the aux loop's peak for every candidate network and takes none
       above −6 dB (network-budget-4, with the CMFB transconductance held in size-core-6).
       ``benches/loopgain.ctl`` reports a loop that never reaches unity by its peak gain
       (``tests/loopgain.test``), and the row ``aux_cmfb_peak`` of ``signoff/lin_ota.toml`` holds
       it at −10.5 to −10.6 dB on the schematic ("lin_ota: the linearized OTA", Results).
   * - 15
     - ``option klu`` is lost at every ``reset``, so 5 of 6 transients of a search ran on the
       default solver without a message.
     - minor
     - The deck gives ``option klu`` again after every ``reset``, and a test counts the "Using
       KLU" lines against the transients.
     - The search alters the code sources and never resets, ``option klu`` is given in the deck
       before it, and the runner fails a run unless every transient logged "Using KLU"
       (klu-count, bench-short-tt). KLU and the default solver agree within 0.05 dB on one
       transient at tt (bench-solvers). See also the two ngspice traps below.
   * - 16
     - The budget of 37.5 nV/√Hz times √1.14 is 40.04 at the high-resistor crossing, and the
       transistor share at the point of Section 2.2.3 of "Linearization and Efficiency
       Enhancement Techniques for RF and Baseband Analog Circuits" (R2 = 2·R1, u = 1) was 27.2 on
       the schematic against 28.
     - minor
     - At tt on the extracted netlist the total is at most 36.5 nV/√Hz, 27 from transistors and
       24 from resistors, and the sizing stage sizes to that.
     - ``specs/lin_ota.tcl`` holds the split, and the sizing stage refuses a network over it
       (network-budget-1 to 3), keeping 8 nV/√Hz of the resistor share for the Rc network. The
       point of the dissertation, Section 2.2.3, misses the split as built and the chosen network
       meets it ("Sizing", The first lin_ota network), and the extracted row is open (step 7,
       ``lin_ota:spec:noise``).
   * - 17
     - The aux common-mode imbalance flows into VCM through R (2.2 to 11.6 µA over the corners),
       and a first network that leaves out the aux cell's sense resistors has u 9.3 % low.
     - minor
     - The port table says VCM carries that current, the biquad budgets it, and u counts the
       aux cell's own sense resistors.
     - The network solution puts the aux cell's 9.77 kΩ sense resistor from each aux output to
       VCM, so u counts it, and ``tests/network.test`` holds that solution against the same
       network in ngspice (network-sim-1 to 3). The bench prints ``ivcm_ua``, recorded by the
       stretch row ``ivcm`` against the port table's 12 µA: −2.2 to 1.9 µA on the schematic.

Review of the balance trim
--------------------------

Findings 18 to 20 of "Design review of the plan", raised by one reviewer against the balance trim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A 20 % error in one divider resistor moves k2 by 11 to 14 %, and with the trim at the end
       of its ±6 % reach the fault was caught only at ss and fs, by 3 to 4 dB.
     - serious
     - The fault is one named resistor with a sign, planted with both signs as two faults, and
       the tool records which corners catch each. The design is not weakened.
     - ``k2_ratio_high`` and ``k2_ratio_low`` in ``signoff/lin_ota.toml`` put ``k2_top`` at six
       and four units. At the recorded balance code with the Rc code searched, every corner
       catches both, by 3.4 to 4.0 dB and 5.8 to 6.8 dB (``tclsh benches/fault_study.tcl rc``,
       "lin_ota", Planted faults). CI runs each at its widest corner (``im3_sf``, ``im3_ff``).
   * - 19
     - A trim on R cannot reach the null at ff and sf (+9 to 12 % of R) and lifts the aux CMFB
       loop above −6 dB.
     - serious
     - The trim is on the aux input divider only.
     - ``bal_ladder`` switches binary branches of the aux divider between the input and VCM. Every
       balance code moves the aux gate's weight (10.4 % over the range) and its phase by 0.082° at
       most (bench-codes-ac). The aux loop peaks at −10.5 to −10.6 dB at every corner.
   * - 20
     - A search that extends one code at a time while the minimum is at an end walked every fault
       run to the range's end, 170 transients in a CI pass.
     - serious
     - At an end the search bisects toward the falling side, at most 4 more transients, ending
       at the range's end code if need be, and never stops short of it.
     - ``benches/lin_ota_rc_line.ctl``, on the Rc code since the balance code is held (finding 25).
       ``tests/lin_ota.test`` holds the least one code down and one code up (search-lower,
       search-upper), at the range's end (search-end, which also checks the report), at a
       recorded end code (search-start-at-end) and far away (search-far, 7 transients). Each
       fault's CI run took 7 transients.

Review of the core's swing, bias spread and the CI cuts
-------------------------------------------------------

Findings 21 to 24 of "Design review of the plan", raised by one reviewer against the plan's
"Signal swing", the mismatch paragraph of "Bias" and the cuts of "Short form in CI".

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The folding current for 0.4 Vpp needs about 40 % more current in the PMOS sources. If the
       CMFB drove them, its loop gain would rise by up to 3.7 dB, against 4.7 dB of margin on the
       aux loop's row.
     - moderate
     - The extra current goes into the fixed sources, the CMFB keeps its own small pair, and the
       sizing stage holds the aux loop's predicted peak at or below −7 dB at tt.
     - The fold rule ("Sizing", The folding current) holds every input pair at or under 0.8 of
       its folding branch at 0.4 Vpp at every corner, with the extra current in the sinks and the
       fixed PMOS sources (``src_p``) while the CMFB drives only MC1 and MC2 (``src_c``).
       ``tests/size.test`` holds the rule (fold-\*, fold-network-weight), network-sizes-3 the
       committed network's −10.08 dB against −7 dB, and ``aux_cmfb_peak`` and
       ``aux_cmfb_peak_mc`` the schematic's −10.5 to −10.6 dB and −10.2 dB at worst.
   * - 22
     - A third- and fifth-order residue nulled at 0.2 Vpp gives −49.6 to −51.3 dBc at 0.4 Vpp
       even with the folding branch fully fed, so −58 dBc at 0.4 Vpp is out of reach of the fold
       rule alone.
     - moderate
     - Our own goals become an improvement of at least 10 dB over ``ref_ota`` up to 0.4 Vpp and
       IM3 at or below −58 dBc up to 0.3 Vpp, at tt, from a sweep that reports both.
     - ``make sweep`` (``benches/sweep.tcl``, outside CI) prints both goals with the worst point
       of each. At tt on the schematic both are met, at 10.21 dB (0.4 Vpp) and −60.84 dBc
       (0.3 Vpp) ("lin_ota: the linearized OTA", Signal swing). ``tests/sweep.test`` holds the pick of the
       worst point and both limits (goal-improvement-limit, goal-im3-limit).
   * - 23
     - A fault entry runs its row at every corner, each with the short search, so the three
       simulated faults cost about 105 ``lin_ota`` transients, three times the healthy corners'
       and samples'.
     - serious
     - For each simulated fault a row of our own repeats the binding row's figure and limit at the
       corner where the full form shows it failing by the widest margin, with ``corners`` and a
       reason, and the fault names that row. The healthy design meets it too.
     - ``im3_improvement_ss``, ``im3_sf`` and ``im3_ff`` in ``signoff/lin_ota.toml``, each with
       ``corners`` and its reason, named by the three faults' ``fails``. The healthy design meets
       them at 38.4 dB, −84.8 dBc and −85.7 dBc. A CI pass runs 56 transients on the schematic
       ("lin_ota", CI time).
   * - 24
     - A reference moved into a deck of its own but loaded from the ``lin_ota`` deck's control
       block would not carry signoff's header, so it would run at one fixed corner without
       mismatch in every corner and sample.
     - serious
     - The runner writes the reference's deck around the same ``$SIGNOFF_HEADER`` as the
       ``lin_ota`` deck, and a test holds that every deck it writes includes it.
     - ``benches/lin_ota_ref.sp``, written by ``lin_ota_bench::decks`` around the ``lin_ota``
       deck's header, and decks-header and decks-reference-alone (``tests/lin_ota.test``), which
       hold that both decks include the header first and each holds only its own block. The
       reference's IM3 per corner agrees with the shared deck's within 0.002 dB.

Review of the balance code held per corner and of the transient's step
-----------------------------------------------------------------------

Findings 25 to 29 of "Design review of the plan", raised by one reviewer against the rows that
search the Rc code alone at the balance code recorded per corner, and against a step chosen by
measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The recorded balance code decides whether a k2 fault is caught, and nothing tied the table
       to the healthy design.
     - serious
     - The table takes per corner the healthy design's deepest IM3 over both codes at typical
       passives, a tie to the code nearer the middle, and names the sizes file and a digest of
       the sources. No build target that CI or a fault runs writes it.
     - ``make tune`` (``lucid-gmc tune``) writes it through ``lucidgmc::trims``, starting from the
       model's deepest pair. trims-pick-deeper, trims-pick-tie, trims-pick-equal-distance,
       trims-check-stale, trims-check-missing-row, trims-check-garbled-row, trims-committed and
       trims-balance-pins (``tests/lin_ota.test``).
   * - 26
     - The fault prediction searched both codes, which would list both k2 faults as survivors.
     - moderate
     - Predict at the recorded balance code with the best Rc code, and print the search over
       both codes beside it.
     - Both simulated tables are in "lin_ota", Planted faults, and the model's prediction at the
       recorded code with both codes beside it in "The cancellation model of lin_ota", Faults
       predicted (``tclsh benches/fault_study.tcl model``).
   * - 27
     - No row drives the balance ladder away from its recorded code, so a layout error in a
       branch would pass every check.
     - moderate
     - A row of our own on the extracted netlist prints the aux gate's ratio at all sixteen codes
       and holds the step and the reach.
     - The rows ``bal_ends``, ``bal_step_most`` and ``bal_step_least`` of
       ``signoff/lin_ota.toml`` on the extracted ``bal_ladder``, and ``rc_middle``,
       ``rc_step_most`` and ``rc_step_least`` on the extracted ``rc_ladder``
       (``benches/ladder_codes.tcl``, checked against hand sums in ``tests/ladder_codes.test``).
       On the schematic, bench-codes-ac-sense and bench-codes-ac-ladder-report hold the same
       figures.
   * - 28
     - At the null the coarse step reads 0.6 dB shallower, so a comparison held there fails.
     - moderate
     - The kept comparison runs at codes near the row.
     - bench-step (``tests/lin_ota.test``) at codes (14, 32), −57.71 dBc, within 0.02 dB of a
       sixteenth of the sample interval. At the present null the step moves IM3 by 0.04 dB.
   * - 29
     - The plan blamed u = 0.63 for the thin fault margins.
     - minor
     - The plan states the measured sensitivity and names the network's loading and
       feed-through as the likely reason.
     - On the present network (u = 0.739) the margins are 3.4 dB and more ("lin_ota", Planted
       faults).

Review of the crossings
-----------------------

Finding 30 of "Design review of the plan", raised by one reviewer against the crossings that the
plan ran. The fix widened the crossings to the whole range, and the mend went into the sizes,
without a change of topology.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At the recorded balance codes with the Rc code searched, ss at −40 °C and 1.62 V gave
       −55.6 dBc and 9.1 dB, and each process corner at −40 °C with R and C low gave −56.2 to
       −57.3 dBc and 8.9 to 9.8 dB, because the cold, the low resistors and the low supply move
       Gm·R and with it the null.
     - serious
     - The crossings cover −40 to 85 °C and 1.62 to 1.98 V, and the bias holds Gm·R there: a
       core in the pair's device, PMOS cascodes with room at 1.62 V, and a balance range centred
       on the crossings' nulls.
     - ``signoff/lin_ota_crossings.toml`` and ``signoff/ref_ota_crossings.toml`` (38 crossings),
       where every binding row holds, and ``benches/gm_r.tcl`` for Gm·R ("lin_ota: the linearized
       OTA", Crossings). The stretch row's misses are ``lin_ota_plan:crossing_stretch``.

Findings while mending the crossings
------------------------------------

These were found by our own runs at the crossings of finding 30.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 85 °C with resistors high the noise of ``lin_ota`` reached 40.2 to 40.4 nV/√Hz on the
       schematic and that of ``ref_ota`` 40.7 to 41.1 nV/√Hz extracted, because Geff falls with
       1/R and every source rises with T. The plan's budget had the high resistors only.
     - serious
     - The aux divider is two parallel strings and the reference's divider is drawn at 2.85 µm,
       and the sizing stage holds the total times the extracted and crossing rises under the row.
     - The noise row at every crossing ("lin_ota", Crossings, and "Sizing", ref_ota with the
       tool's sizes), and the network's noise check of ``make sizes``.
   * - At 1.62 V the NMOS that sinks the PMOS cascode's bias diode (MB7) left saturation at every
       corner, the PMOS sources kept 25 mV at ss and −40 °C, and the OTA's fold share fell from
       0.963 to 0.856, which moved Gm·R by −15 %.
     - serious
     - The PMOS cascodes and their bias diode are pfet_01v8_lvt, which raises the cascode gate by
       about 0.35 V.
     - The fold share and Gm·R of ``benches/gm_r.tcl`` at every crossing, and ``tests/gm_r.test``.
   * - At 1.62 V and −40 °C the bias rested after the supply ramp at 9 µA (tt) and 7 to 12 µA (ss,
       ff) instead of about 58 µA, and at tt its operating point did too. With the core's diode node
       at 0.42 V the start-up pull-down MS2 stayed below threshold, so MS3 kept joining vbp to
       that node and the core could not regenerate. The design before the mend rested at 1.8 µA
       at ss.
     - serious
     - MS2 is ten times wider (eight fingers of 5/0.5 µm), so it turns the start-up off at a lower
       node voltage, and the bias starts at every crossing.
     - The rows ``bias_startup`` and ``bias_current`` of ``signoff/ref_ota.toml`` at every crossing
       of ``signoff/ref_ota_crossings.toml`` (``signoff sim signoff/ref_ota_crossings.toml startup``).
   * - The core at K = 32 and L = 4 µm with 6.7 µm fingers drew ``ref_ota`` at 51223 µm², over its
       30000 µm² row.
     - serious
     - The core takes 26.8 µm fingers, one for the diode and 32 for its K-times partner, charted
       at that width because its model bin differs from the 5 µm one.
     - The row ``ref_area`` of ``signoff/ref_ota.toml``.

Repairs after the ``lin_ota`` schematic
---------------------------------------

A review of the built ``lin_ota`` schematic and its tests asked for these repairs. Each came with
a case that the code of the time let through, and each test below fails on that code.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A deck with an ``alter`` of a source it does not hold exits 0 after ngspice's "Error: no
       such device or model name", and the runner took its figures.
     - serious
     - ``lin_ota_bench::simulate`` reads the log with ``lucidgmc::runs::problem``, which fails an
       ``Error`` line and, new, the text US_SIMVAR, whatever the exit status.
     - run-missing-source (``tests/lin_ota.test``, with ``tests/cases/lin_run_missing_source.sp``),
       runs-8.
   * - Tcl's ``string is double`` takes nan, -nan, inf and -inf, so a figure printed as nan
       passed the runner's reader.
     - serious
     - One check of a finite number, ``lucidgmc::runs::finite``, in every reader of simulated
       figures: the runner, the test decks' reader, the charts, the two-tone check, the sizing
       stage, the noise split and the supply drop.
     - figures-nan, figures-minus-nan, figures-inf, figures-minus-inf, figures-other-spellings,
       noise-not-finite, ``tests/spice.test``, runs-10, charts-read-17, charts-read-18,
       charts-columns-1, im3check-log-8, size-printed-1, supply-not-finite.
   * - A listed known miss whose body raised an error (ngspice missing, a deck the two-tone reader
       refuses) counted as a known miss.
     - serious
     - Only a clean wrong result is a known miss. An error fails the test.
     - known-miss-error, with known-miss-wrong and known-miss-passes (``tests/known_misses.test``).
   * - The codes AC test counted the moving steps only, so a ladder with two bits swapped passed.
     - serious
     - It holds the sense: every balance code raises the aux weight, every Rc step moves the tap's
       phase the same way, and the aux weights at balance codes 0 and 15 agree with the sizes
       file's k2 within 1 %.
     - bench-codes-ac-sense. Two planted patches applied to a copy of the netlists
       (``tests/faults/lin_ota_balance_swap.patch``, ``tests/faults/lin_ota_rc_swap.patch``) must
       fail it (bench-codes-ac-balance-swapped, bench-codes-ac-rc-swapped).
   * - The pick of the worse CMFB loop that crosses unity was written into the deck with no test,
       and a missing or garbled crossing flag still printed a margin.
     - moderate
     - ``benches/lin_ota_margin.ctl`` takes the smaller margin of the loops that cross and stops on
       a missing flag or margin, or when neither crosses. ``bench-short-tt`` holds ``pm_deg``
       against the row.
     - margin-main-less, margin-aux-less (both orders), margin-main-only, margin-aux-only,
       margin-neither, margin-missing, margin-garbled (``tests/loopgain.test``).
   * - Two known-miss reasons printed as ``{out;}`` and ``{it;}``, and charts.test and
       im3check.test left files in the test folder.
     - minor
     - The reason is the text after the test's name, and a test file removes its scratch folder
       before ``cleanupTests``.
     - known-miss-reason, known-miss-no-reason, known-miss-twice, and no "files left behind"
       warning in ``tclsh tests/all.tcl``.
   * - Three of the sizing stage's figures had never been held against the schematic.
     - moderate
     - Each is compared at tt within a tolerance that a factor of 2 breaks: the aux CMFB peak
       within 1.5 dB, the ladder's k2 at codes 0 and 15 within 1 % and its largest step within 5 %,
       and the OTAs' transistor noise within 10 %.
     - bench-cmfb-peak-sizing, bench-codes-ac-ladder-report, noise-transistors-sizing.
   * - ``tests/all.tcl`` ran tcltest's default ``-notfile l.*.test``, so ``lin_ota.test`` and
       ``loopgain.test`` never ran in ``make test`` or CI.
     - serious
     - ``tests/all.tcl`` passes ``-notfile {}``.
     - Both files now run in every ``make test``, and the count of tests includes them.

Findings while building ``lin_ota``
-----------------------------------

These were found by our own runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``option klu`` inside a script sourced from the deck did not reach the circuit, so every
       transient of the search ran on the default solver, without a message.
     - minor
     - ``option klu`` is given in the deck itself before the search.
     - The runner's KLU count (klu-count, bench-short-tt), which failed the first full run at tt
       with none of its 82 transients on KLU.
   * - ``unset klu`` before ``.noise`` printed "it's a US_SIMVAR!" and ngspice 45 crashed with
       signal 11 in a later analysis.
     - serious
     - No simulator option is unset. ``option sparse`` switches back before ``.noise``.
     - bench-short-tt runs the deck through noise at tt.
   * - With the LSB of the Rc ladder next to the capacitor, its 32-finger switch's channel
       capacitance made bit 0 move the phase as much as bit 1, so the code was not monotonic.
     - minor
     - The bits run from the MSB at the capacitor to the LSB at VSS.
     - bench-codes-ac: all 63 steps move the phase, and ``tests/netlist.test`` netlist-rc-binary
       holds the order.
   * - A first balance ladder added conductance across the bottom resistor only. It changed the
       divider's source resistance with the code and moved the aux gate's phase by 0.30°, over
       the 0.1° that finding 19 allows.
     - serious
     - Every branch is always at the aux gate and switched between the input and VCM, so the
       source resistance is the same at every code.
     - bench-codes-ac (0.066°) and netlist-bal-binary.
   * - Adding the bias spread per stage (the core, then each mirror's ratio error) gives the tail
       1.88 % from the figures of "Sizing", The bias spread, against 2.08 % per device and 2.24 %
       in 30 samples, because MB4's offset reaches every copy twice, through the core's PMOS
       mirror and through the copy's own ratio.
     - moderate
     - The sizing stage adds the spread per device, with each device's coefficient along the
       current's path.
     - spread-monte-carlo and spread-within (``tests/size.test``): every current within 35 % of 30
       samples and under 3 %. "Sizing", The bias spread.
   * - With 5 µm fingers at L = 2 µm the rows of ``gmc_ota`` and ``gmc_bias`` grew long, and
       ``ref_ota`` came to 32173 µm² against its 30000 µm² row.
     - serious
     - Every mirror takes its diode's finger width, 8.4 µm for the NMOS and 10 µm for the PMOS
       ones, and the core 10 µm. ``ref_ota`` is 18735 µm² with the present sizes.
     - The row ``ref_area`` of ``signoff/ref_ota.toml``.
   * - The bias core moved from the pair's nfet_01v8_lvt to nfet_01v8 at L = 2 µm for its
       matching, so the pair's gm no longer follows 1/R exactly: Gm·R moves −3.9 to +2.8 % over the
       process and passive crossings, against −4.0 to +3.7 % before.
     - minor
     - Superseded by finding 30. The core is the pair's nfet_01v8_lvt again, at L = 4 µm and
       K = 32 for its matching.
     - ``tclsh benches/gm_r.tcl`` ("lin_ota: the linearized OTA", Crossings).
   * - With the extracted ``lin_net``, ladders and OTAs in the schematic top, wiring adds more to
       R1 and R2 than to the aux divider: every corner's null lies below balance code 0.
     - serious
     - None in the circuit yet.
     - ``lin_ota:spec:im3_improvement`` and ``lin_ota:spec:noise``.

Findings while sizing for the core's swing
------------------------------------------

These were found by our own runs while building the fold rule of finding 21.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the supply budget of a ``gmc_ota`` (0.52 mA) the folding branch cannot be raised at the
       first pair current: each step of the sink ratio costs 27 µA per side, and the first core
       (tail 23, sink 6) reached only 0.223 Vpp at the gate weight 0.49.
     - serious
     - The sizing stage trades the pair's current against the folding current over tail ratios 17
       to 23 and sink ratios 6 to 12, and takes the core that reaches the largest input up to
       0.4 Vpp within every budget (tail 18, sink 8: 0.423 Vpp, 0.493 mA).
     - fold-choose-input, fold-choose-capped, fold-choose-current and fold-choose-budget
       (``tests/size.test``), and the trade table printed by ``make sizes`` ("Sizing", The
       folding current).
   * - With the PMOS sources' ratio rounded to the nearest (12), the CMFB part needed more than
       the error amplifier's balanced current, and the extracted ``ref_ota`` at ff settled with its
       output common mode 51.6 mV below VCM, past our own ±50 mV row.
     - serious
     - The ratio is the least at which the CMFB part needs at most its balanced current (13), and
       the output common mode is −6.6 to −13.3 mV extracted.
     - fold-cmfb-part (``tests/size.test``), and the ``ref_ota`` row on the output common mode in
       ``signoff run signoff/ref_ota.toml``.
   * - With the core sized for a gate weight of 0.47 (the aux gate's own weight rounded up), the
       trade took the 19 and 8 core (126.6 µA in the pair), where no ``lin_ota`` network met the
       noise budgets, the −7 dB aux CMFB rule and the fold rule together.
     - moderate
     - The spec names a gate weight of 0.49, which leaves room for a network of slightly higher
       k2. The trade takes tail 18 and sink 8, and the chosen network holds both gates under the
       largest weight the core allows (0.518).
     - fold-network-weight (``tests/size.test``), and fold-core-rule for the committed core's
       ratios at its largest input.
   * - The sizing passes did not settle: the cascode bias diode's finger alternated between 1.0
       and 1.05 µm, a step of the 0.05 µm grid, and the sizes file changed on every pass.
     - minor
     - The passes end when the sizes file returns to sizes it had before, and the stage keeps the
       sizes it met again.
     - ``make sizes-check``, which signoff compares with the committed sizes files.
   * - ``make lin-full`` started from the codes of the network before the fold rule stopped at
       −71 to −72.6 dBc at ss, ff, sf and fs, because its eight transients did not reach a null
       that had moved to balance 9 or 10 and Rc 43 to 47.
     - moderate
     - A second ``make lin-full`` started every corner from tt's best pair of the first (9, 42),
       and found −83.3 to −89.8 dBc. The tune stage of step 5 starts from the model's best pair.
     - The trims table, which ``make tune`` now writes from the model's deepest pair at each
       corner ("lin_ota: the linearized OTA", The trims table).

Findings while building the faults and the CI form
--------------------------------------------------

These were found by our own runs while building the planted faults, the crossings and the source
resistance of ``lin_ota``.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A source resistor of 0 Ω in series with each input made ngspice (hsa mode) report
       244 µA through each drive source, so the supply figure read 1.53 mA at tt in place of
       1.04 mA and missed its row at one crossing, while IM3 did not move.
     - serious
     - At 0 Ω the runner writes a 0 V source in place of the resistor.
     - decks-source (``tests/lin_ota.test``) and the supply of every run (1.043 mA at tt).
   * - The search over both codes ran every code of both lines at every corner of the tt
       process (the temperatures and the source-resistance points), about 80 transients each.
     - minor
     - The lines run at the corner named tt only.
     - ``benches/lin_ota.tcl``, whose ``both`` form ran 79 transients at tt and 31 or 32 elsewhere
       ("lin_ota: the linearized OTA", Run time).
   * - At the low-resistor crossings and at −40 °C the null moves four or five balance codes up,
       to the top of the range, so with the recorded code held IM3 reaches only −60.2 dBc at
       −40 °C, under the stretch row of −65 dBc.
     - moderate
     - None in the design yet. Every binding row holds at every crossing. The case is listed.
     - ``signoff/lin_ota_crossings.toml`` ("lin_ota", Crossings) and
       ``lin_ota_plan:crossing_stretch``.

Findings while building the cancellation model
----------------------------------------------

These were found by our own runs while building the model, the tune stage and the report.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Third-order kernels alone put the null two or three balance codes under the schematic's at
       every corner, and missed cubic behavioral OTAs in ngspice by 2.8 to 9.6 dB at 50 mV per
       tone, because the fifth order of one cubic acting on the other reaches the products.
     - serious
     - The network is feedforward from the input to the aux gate, the main gate and the output, so
       the model solves the periodic steady state with each OTA an odd polynomial to the seventh
       order fitted to the charts' pair current. Its best balance code is now ngspice's at every
       corner.
     - model-steady-ngspice (within 0.5 dB at 50 mV per tone), model-cubic-large (the kernels'
       listed miss), model-pair-fit, and "The cancellation model of lin_ota", Against the
       schematic.
   * - The table's search had stopped at ff at (9, 43), −83.4 dBc. Started from the model's pair, it
       found (10, 50) at −85.7 dBc, which moved the corners where the k2 faults fail by the widest
       margin.
     - moderate
     - The tune stage starts from the model's pair. The fault rows follow the widest corners:
       ``im3_sf`` for the resistor high and ``im3_ff`` for it low.
     - The trims table, ``tclsh benches/fault_study.tcl rc`` and the faults check of
       ``signoff run signoff/lin_ota.toml``.
   * - A model run beside the sizing stage shared its ngspice folder (build/runs/size), and one
       run read the other's log.
     - minor
     - The model's kit runs go to build/runs/model.
     - ``lucidgmc::size::run_folder``, set by ``lucidgmc::model::design``.

Findings while building ``ref_ota``
-----------------------------------

These were found by our own runs, not by a review of the plan, and are kept here with their cases.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At tt and -40 °C the standalone bias rested at 3.4 µA instead of 58 µA, in a state that
       its own start-up device sustained, because the nfet_01v8 pull-down stayed below threshold.
     - serious
     - The pull-down MS2 is an nfet_01v8_lvt at the bias diode's length.
     - The start-up rows ``bias_startup`` and ``bias_current`` of ``signoff/ref_ota.toml`` at
       -40, 27 and 85 °C on every corner, and the planted fault ``no_startup``, which is caught
       only at -40 °C because leakage starts the core at 27 °C.
   * - The first layout routed VDD and VSS on minimum-width tracks. After extraction the NMOS
       current sources saw 24 mV of VSS drop, the tail carried 272 µA instead of 323 µA and the
       output common mode sat 40 mV high.
     - serious
     - Metal4 supply plates per device group and metal5 trunks to supply bands. The worst
       static drop is 0.06 mV.
     - The rows ``vss_drop`` and ``vdd_drop`` (every supply piece within 5 mV of its port),
       measured by ``benches/supply_drop.tcl`` after each run of the bench. The first layout
       passed every other row (0.51 mA, +40 mV of common-mode error against ±50 mV) and gives
       25.4 and 19.0 mV here, which ``tests/supply_drop.test`` keeps as a case.

