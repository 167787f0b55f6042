Design review
=============

The plan of cicala was reviewed before any design work, by reviewers who had only the
requirements, the plan, the locked specification and the reference documents. They worked
concrete cases through the plan at the worst corner and reported only faults that they could
show. Every finding below changed the plan; no limit of the specification was changed.

The last column names what covers each finding in the project. A test named there is in
``tests/``; "not built yet" means that the part is still on ``signoff/pending`` and the
planned test is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The schematic's ``inductor2`` instance carries w, s, d and nr_r for LVS, and signoff
       passes them to ngspice. A model subcircuit that declares no parameters stops ngspice
       ("0 formal but 4 actual params"), which voids every bench. signoff also holds these
       values to 1 percent, not to the kit deck's 5 percent.
     - The model declares w, s, d, nr_r and shunt. The netlist writer computes the deck's
       reading from the drawn spiral, in the same way as the deck.
     - ``tests/test_model.py::test_instance_line_runs_against_the_model`` (the schematic's
       instance line in ngspice against the emitted model, with L read back from the AC
       run); ``tests/test_netlist.py`` (the instance's w, s, d and nr_r against a hand
       calculation for the first-cut spiral) and ``tests/test_spiral.py`` (the reading of
       the drawn cell); signoff lvs of ``tia`` with the kit's deck, and every bench of
       ``signoff run``, which would be void if the instance stopped ngspice.
   * - R2
     - high
     - gm/ID capacitances taken from PSP operating-point values leave out overlap and
       junction parts (Cgg 4.4 fF against 13.3 fF in AC at W = 10 um), so the fast model
       would rank designs on capacitance that is not there. Current per width also moves
       by 17 to 44 percent with finger width.
     - Capacitances from an AC solve at each point, and finger width as a table axis that
       the record, the schematic and the layout all carry.
     - ``tests/test_views.py`` and ``tests/test_gmid.py::test_record_schematic_and_layout_agree_on_fingers``
       (finger width and count agree between the record, the schematic and the drawn
       PCells). ``tests/test_gmid.py``: the tables' Cgg against a separate AC run (13.909 fF
       in both, where PSP's operating point gives 4.59 fF), fT against PSP's fug, gm against
       the difference of ID, and gamma against a separate noise run.
   * - R3
     - high
     - Removing a spiral turn at fixed d_out takes away the innermost turn, which carries
       only 14 to 19 percent of L on a hollow spiral, so the bandwidth moves by about
       5 percent and ``spec:bandwidth`` could still pass.
     - The fault is planted twice, outermost turn and innermost turn. A miss stays listed
       and the guard band is not touched.
     - The [[fault]] entries ``spiral_outer_turn_removed`` and ``spiral_inner_turn_removed``
       of ``signoff/tia.toml``, both with fails = "spec:bandwidth". In the run recorded in
       ``doc/design.md`` both are caught at ss_hot on the sized design, at 3.13 GHz and
       3.34 GHz, and the fast model gives 3.12 and 3.33 GHz for the same two faulted records.
   * - R4
     - medium
     - The budgets did not close: the inverter core's gate capacitance was 10 times low,
       the common-source gain is capped at (gm/ID)(VDD - VGS), RF A/(1 + A) overstates the
       transimpedance by 2 to 3 dB, and the single-stage peaking rule does not hold in the
       cascade.
     - Budgets rewritten from the review's runs, with the common-source core as the lead
       and the full transimpedance expression.
     - ``tests/test_fastmodel.py::test_midband_transimpedance_by_hand`` holds the fast
       model's transimpedance against the full expression (1 - gm RF)/(1/RL + gds + gm) times
       the post-stage gain at all 13 members of the corner set, within 0.05 dB;
       ``test_against_the_extracted_block`` holds the fast model against the extracted runs
       (``doc/fastmodel.md``), and ``doc/sizing.md`` prints the fast model beside the
       extracted runs of each of the five candidates of the sizing at all 13 members.
   * - R5
     - medium
     - The spiral's shunt capacitance was the area term only. TopMetal2 sits 9.73 um over
       the Metal1 shield, so the fringe is as large as the area term and the SRF falls from
       28 GHz to about 20 GHz.
     - Cox is area plus fringe from the kit's stack.
     - ``tests/test_kit.py`` holds the 9.73 um height over Metal1;
       ``tests/test_model.py::test_capacitances_against_hand_calculation`` holds the model's
       Cox against a hand sum of area and fringe.
       ``tests/test_model.py::test_shunt_capacitance_against_magic`` holds it against Magic's
       extraction of ``spiral`` and misses (listed miss, finding M1 below).
   * - R6
     - medium
     - One model file could not both hold the spiral's shunt capacitors for schematic runs
       and lack them in the extracted netlist, where they stand as plain elements.
     - A shunt parameter, 1 on the schematic's instance and 0 on the extracted one.
     - ``tests/test_pex.py::test_each_spiral_capacitor_appears_once`` (one ``inductor2``
       instance with shunt=0, and each half of Cox once as a plain capacitor); signoff pex
       on ``build/pex/tia.spice`` (114.7 fF against Magic's whole ``tia``) and spec on the
       same netlist.
   * - R7
     - medium
     - The hexagon points of the Greenhouse sweep cannot be drawn with 0, 45 and 90 degree
       edges, the inclined-pair term was given for 45 and 135 degrees only, grid snapping
       breaks exact parallel matching, and the sweep's budget did not fit one core.
     - A sweep-only 60 degree mode, pairing within an angle tolerance, the inclined-pair
       term for any angle, and two workers.
     - ``tests/test_greenhouse.py``: the N = 6 read-back holds only 0, 60 and 120 degree
       directions, the 45 and 60 degree pairs (touching and apart) and a crossing pair are
       held against a numerical Neumann integral, and the whole sweep runs on two workers
       (0.6 s for 72 points in ``make benchmark``).
   * - R8
     - medium
     - Headroom and current were budgeted at ff_cold, but the drop across RD is largest at
       ff, 85 C, 1.14 V with RD at wcs, where a design at the ff_cold limit puts M3 in
       triode.
     - Headroom and current constrained at that crossing.
     - The crossing ``ff_hot_low_wcs`` of ``designs/corners.toml``, run by ``make crossings``
       (``doc/crossings.md``, printed by the op bench), and the optimiser holds the headroom
       at every member: the sized design has 0.561 V at ``ff_hot_low``, its least.
   * - R9
     - high
     - The plan drew each turn as a closed octagon with one jog to the next. Built that way,
       the generator drew 2 of the 24 octagon points of the Greenhouse sweep. At 2 turns and
       rho = 0.8 the track is 41.9 um wide and the innermost flat 9.2 um long, while a jog
       needs more than a pitch of 46.9 um. The Greenhouse check could not run on generated
       GDS, and the optimiser's range would hold spirals that cannot be drawn.
     - A jog-free spiral whose sides keep their direction and step in by (w + s)/N, and the
       range's corners drawn as standalone cells through the kit's DRC and LVS.
     - ``tests/test_spiral.py::test_every_sweep_point_draws``: all 72 points draw. Eight of
       the fullest (rho = 0.8, and 2 turns at 0.7) leave no face across the last sides of
       their inner turn that holds the via landing, so in the sweep's mode only their track
       stops on a face that fits, without the landing, and ``doc/greenhouse.md`` marks them;
       the record's mode still refuses them. ``tests/test_spiral.py::test_turns_stay_one_space_apart``
       and ``test_every_side_keeps_its_direction``; ``tests/test_greenhouse.py`` reads every
       drawn point back; ``signoff run signoff/spirals.toml --only drc,lvs`` in CI on the
       range's corners.

Crossings of the signed-off block
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - high
     - The plan crossed passives against transistors at 27 C only. The signed-off block
       with ss transistors, bcs passives and 85 C gives 53.32 dBOhm on its extracted
       netlist, under the 54 dBOhm row. The rppd corner and the core's gain both lower the
       transimpedance, and nothing sized against the two together.
     - Passives crossed at both temperature extremes; a crossing that misses is mended and
       kept as a corner of ``signoff/tia.toml``; the optimiser holds every member.
     - ``make crossings`` measured 53.32 dBOhm at ``ss_hot_bcs`` on the first cut. The sized
       design gives 54.41 dBOhm there (``doc/crossings.md``), ``ss_hot_bcs`` is a [[corner]]
       of ``signoff/tia.toml``, and the optimiser holds every member of the corner set.

Review of the optimiser plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - The best five were to be checked on their schematics, which sign-off never measures:
       the block reads 6.72 GHz at ss_hot on its schematic and 5.70 GHz extracted. Magic
       writes one instance per finger with pre_layout=0, whose Cgd per width is higher than
       the schematic's or the old tables'.
     - The tables describe each device as Magic's extraction does; the fast model carries
       the wiring capacitance of the extraction and is held against extracted runs.
     - ``tests/test_gmid.py`` (Cgd in the extraction's form against a one-device run, and
       the three descriptions: 0.433, 0.466 and 0.494 fF/um in our runs, ``doc/gmid.md``);
       ``tests/test_fastmodel.py::test_against_the_extracted_block`` at all 13 members for
       the record design and a second design (worst bandwidth difference 0.2 and 0.6
       percent, ``doc/fastmodel.md``). ``make size`` draws, extracts and simulates the best
       five at all 13 members (``doc/sizing.md``: the kept design's worst bandwidth difference
       is 0.6 percent).
   * - O2
     - high
     - The tables held VDS at 0.3, 0.6 and 0.9 V only and refused any other value, while M1
       sits at 0.59 to 0.75 V and M3 at 0.83 to 0.95 V. They had no VDS,sat for the
       headroom constraint.
     - VDS from 0.1 to 1.2 V in 0.1 V steps, interpolated, an error outside; vdss stored.
     - ``tests/test_gmid.py``: a lookup at VDS 0.65 V and VGS 0.705 V against a one-device
       run (105.932 against 105.931 uA), vdss against the model's operating point, VDS
       0.05 and 1.25 V refused. ``tests/test_fastmodel.py::test_bias_against_ngspice_at_ss_hot``:
       X and OUT within 10 mV of ngspice's operating point (0.6949 and 0.9175 V in both).
   * - O3
     - medium
     - Supply current and headroom were held only at ff, 85 C, 1.14 V with wcs resistors.
       The rppd load sets this core's current, so it is greatest with bcs resistors at full
       supply and hot, and the headroom corner was in no simulation.
     - The crossings ``ff_hot`` and ``ff_hot_low_wcs`` added, with op printing M3's VDS less
       its VDS,sat.
     - ``make crossings``: 6.62 mA at ``ff_hot`` and 0.585 V of headroom at
       ``ff_hot_low_wcs`` (``doc/crossings.md``); ``tests/test_fastmodel.py`` picks the worst
       member with unequal values in both orders. The optimiser holds the supply current at
       every member: the sized design draws 8.34 mA at ``ff_cold`` and 9.14 mA at ``ff_hot``.
   * - O4
     - medium
     - Neither time budget closed: the full table took 431 s on 2 workers, and the finer
       VDS axis would push CI past 60 minutes if CI built all of it.
     - A sizing and CI build only the tables they read; 1,500 trials by default.
     - ``make tables`` builds the sizing's seven tables in 166 s on 2 workers, and
       ``scripts/benchmark_gmid.py`` times it (159 s); ``scripts/benchmark_fastmodel.py``
       times one solve of all 13 members (15 ms against 20 ms). ``scripts/benchmark_sizing.py``
       times one whole sizing of 3,000 trials on 2 cores: 382 s, of which the tables take
       138 s, the trials 180 s and the five candidates 63 s, against 600 s.

Second review
-------------

The cases of the second review were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The far quadrants of the shield reach VSS only through Metal1 drawn in ``spiral``.
       If one link is missing, the planned shield rule still passes (it checks existence,
       coverage, slots and loops), DRC passes, LVS sees no device on the floating metal, and
       the extracted netlist ties the spiral's capacitors to VSS by construction. The
       opposite error also escapes: an open outer ring whose two ends land on the core's
       VSS rail closes the loop outside ``spiral``.
     - The shield rule runs on the flattened ``tia``: every finger connects to the VSS
       port, and no VSS metal, the core's included, closes a loop around the spiral's
       centre. A failing case for each.
     - ``cicala.rules.shield`` in ``make rules`` on every CI run (``doc/rules.md``).
       ``tests/test_rules_shield.py`` cuts a quadrant's spine and a single finger from VSS,
       and adds an outer ring that closes only through the core's VSS strips, on copies of
       ``tia``: the rule fails each, and holds on the same ring left open at the core. The
       faults ``shield_deleted`` and ``shield_slots_closed`` in ``signoff/tia.toml``.

Findings of the first measured run
----------------------------------

Found while the first spiral model was held against Magic, by extracting the ``spiral`` cell
with and without its fill-block layers.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - Magic's extraction of the ``spiral`` cell is not a fair reference for the model's
       shunt capacitance. The kit's Magic technology reads the fill-block layers over the
       marker as obstruction metal on every level, and the first-cut cell then gives 25.8 fF,
       about the area term of the drawn metal alone, so an area-only model would pass the
       planned 20 percent test and the model with fringe (61.4 fF) fails it. Without the
       fill-block layers Magic gives 88.6 fF, because it keeps the full fringe of every
       track although the turns are 2 um apart and 9.73 um over the shield.
     - The model keeps area plus fringe, with the gaps between turns closed and fringe only
       on the free edges (``doc/design.md``, Spiral model). The fill-block layers stay, since
       they keep fill out of the inductor. The signoff pex rule is not affected, since the
       own netlist holds more than Magic's capacitance.
     - ``tests/test_model.py::test_shunt_capacitance_against_magic``, a listed miss
       (``cicala:tests:model:magic_capacitance``) with both figures. An independent
       reference for the capacitance (a field solve) is not built yet.

Review of the sizing
--------------------

The optimiser's constraint set was changed before the first sizing, because with the guard
band at every member of the corner set no design in the range met it: TPE over 1,500 trials
found none, and a local search from the first cut reached at best 54.98 dBOhm against the
55.05 dBOhm held, at 5.55 GHz, with 8.87 mA and a 200 um spiral in a block of 56,000 um2. The
transimpedance is worst with bcs passives (ss_hot_bcs) and the bandwidth with wcs passives
(ff_hot_low_wcs), so a guard at both ends of the passives' range costs both. The changed
section 5 keeps the guard band at the specification's three corners and holds each crossing
at the limit, with the fast model's own margin everywhere. One fresh reviewer had the
requirements and the changed section, ran the optimiser's evaluator, searches with other
seeds, the candidate check and mismatch samples, and reported the four faults below. Each
was checked against the reviewer's runs before the plan was changed again; no limit moved.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The transimpedance miss was counted as a fraction of 54 dBOhm, so 1 dB short (11
       percent of the ohms) weighed as 1.9 percent of bandwidth and TPE hardly saw it.
       Without the first cut as a start, 1,433 of 1,500 trials missed the transimpedance and
       none was feasible; with the miss counted in ohms, 37 were.
     - The transimpedance's violation is counted in ohms, and the search starts from no
       given design.
     - ``tests/test_optimise.py::test_a_transimpedance_shortfall_is_weighed_in_ohms``. The
       sizing of ``doc/sizing.md`` starts from no given design: its first feasible trial is
       number 606 of 3,000, and 616 are feasible.
   * - P2
     - medium
     - The least area depended on the seed: 18,337, 28,003 and 20,079 um2 for three seeds
       with the first cut as a start, and every winner kept the start's finger width and
       length.
     - The trials end with a refinement that steps from the least feasible area found so far,
       or from the least violation while none is feasible.
     - ``tests/test_optimise.py::test_the_kept_area_does_not_hang_on_the_seed``, a listed
       miss (``cicala:tests:optimiser:seed_spread``): seeds 1, 2 and 3 give 16,051, 19,073
       and 13,462 um2 in the fast model, against the 15 percent that it allows. Without the
       step from the least violation, seed 3 found no feasible design in 3,000 trials.
   * - P3
     - medium
     - The area row was held nowhere: a design of 57,523 um2 (RF 630 Ohm, RD 61 Ohm, a
       2-turn spiral with d_out = 200 um) passed every constraint.
     - The estimated area is a constraint of every trial, and the drawn area is judged with
       the extracted figures of each candidate.
     - ``tests/test_optimise.py::test_a_design_over_the_area_limit_is_infeasible`` and
       ``test_a_drawn_area_over_the_limit_is_a_miss``.
   * - P4
     - medium
     - Held at the bare limit, the search's first winner sat 0.056 dB over 54 dBOhm at
       ss_hot_bcs, and 2 of 40 mismatch samples there fell under it (mean 54.131, sigma
       0.094, least 53.971 dBOhm). Sign-off runs the mismatch rows at tt only, so it would
       still pass.
     - At the crossings the transimpedance keeps 0.3 dB and the bandwidth 4 percent of room
       for mismatch, about three sigma.
     - ``tests/test_optimise.py::test_the_crossings_keep_room_for_mismatch``. 40 mismatch
       samples of the kept design at ss_hot_bcs lie from 54.40 to 55.23 dBOhm (``signoff sim
       signoff/tia.toml ac --corner ss_hot_bcs --samples 40``). Its sigma there is 0.203 dB,
       twice the first winner's, so the 0.3 dB of room is 1.5 sigma for it; the room does
       not follow the design's own spread.

Runs of the sized block and review of the robust sizing plan
------------------------------------------------------------

R12 to R15 were found by running the signed-off block (main at 652a6e1) outside CI: its
extracted netlist through ``signoff sim`` with 40 mismatch samples, an independent filament
sum of the record's spiral, and the optimiser at other seeds. T1 to T5 were then found in the
changed plan by one fresh reviewer who had only the requirements and the plan. No limit moved.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - The corner set crossed the supply only at ff. At ss, 85 C and 1.14 V with bcs
       passives the block gives 53.97 dBOhm, and 53.76 dBOhm in the worst of 40 samples,
       under the 54 dBOhm row. With wcs passives at the same point it reaches 5.77 GHz
       nominal, but its worst sample drops to 4.86 GHz.
     - The sizing and the crossing runs use the whole cube of 135 points (the plan, section
       1.4). The two slow crossings at low supply are named, kept in CI with mismatch rows
       and held by the optimiser.
     - ``signoff run`` with the project rows ``transimpedance_low_supply`` and
       ``transimpedance_low_supply_mismatch`` on the kept corner ``ss_hot_bcs`` at 1.14 V,
       and ``bandwidth_low_supply`` and ``bandwidth_low_supply_mismatch`` on ``ss_hot`` at
       1.14 V (40 samples for each mismatch row). ``make crossings`` runs the corner set's
       ``ss_hot_low`` and ``ss_hot_low_bcs``, and ``make cube`` (``doc/cube.md``) prints the
       worst point of each row over the 135 points of the cube. The sizing against these
       cases is not built yet (issue 23).
   * - R13
     - high
     - Mismatch was held at tt only, where its spread is smallest. At ss_hot the worst of 40
       samples reads 5.08 GHz against 5.93 GHz nominal. The fixed room at the crossings (4
       percent and 0.3 dB) came from the spread of an earlier design at tt. The response
       runs flat just above its -3 dB line, so a tenth of a decibel can shift the bandwidth
       by a gigahertz.
     - The specification's mismatch rows are run at tt, ss_hot and ff_cold with the same
       limits. The room for mismatch is taken from the drops measured on extracted designs,
       and a level guard keeps the response above its -3 dB line up to 5 GHz (the plan,
       section 5).
     - The specification's mismatch rows ``transimpedance_mismatch`` and
       ``bandwidth_mismatch``, held at tt, ss_hot and ff_cold in ``signoff run``. The room
       for mismatch from measured drops is not built yet (issue 23), and its planned tests
       cover the room's pick and the level guard.
   * - R14
     - high
     - The block meets the bandwidth row only with the current-sheet inductance. At the
       read-back geometry of the record's spiral the current sheet gives 3.249 nH, while the
       project's Greenhouse sum gives 3.017 nH and an independent filament sum 3.020 nH. That
       filament sum lies within 1 percent of IHP's field solution for a 2-turn octagon. With
       the Greenhouse inductance the block gives 5.48 GHz at ss_hot, and 4.60 GHz in its
       worst sample.
     - A slow spiral with the Greenhouse inductance becomes a corner of its own, kept in CI
       with its mismatch row, and the optimiser holds it (the plan, sections 1.4 and 2.4).
     - ``signoff run`` at the kept corner ``ss_hot_slow_spiral`` (ss_hot with ``spiral_l``
       = 1) and the project row ``bandwidth_slow_spiral_mismatch`` (40 samples).
       ``tests/test_spiral_corners.py::test_each_setting_moves_the_extracted_spiral`` (one AC
       point of the extracted netlist's spiral through ``signoff sim`` at each setting) and
       ``test_slow_spiral_inductance_against_greenhouse``. The optimiser's hold on this
       corner is not built yet (issue 23).
   * - R15
     - high
     - The least area depends on the seed. Seeds 1, 2 and 3 give 16,051, 19,073 and 13,462
       um2 in the fast model, and seed 7 keeps a design of 26,808 um2, against 15,484 um2 for
       the committed seed. Every kept design of the tradeoff ends on the range's bound of 6
       turns.
     - The search runs one study for each turn count and then a deterministic descent, and
       the range of turns goes up to 8 (the plan, section 5).
     - Not built yet (issue 24). The planned cover is the descent's five-start test in CI and
       five seeds under ``make benchmark``. Until then the listed miss
       ``cicala:tests:optimiser:seed_spread`` stands on ``signoff/pending``.
   * - T1
     - high
     - The planned slow spiral took the larger capacitance, but below the SRF more
       capacitance at PK adds bandwidth. With the Greenhouse inductance and 98 fF (the sum of
       Magic's coefficients) ss_hot gives 6.16 GHz, above the block's present 5.93 GHz. With
       the current-sheet inductance the same capacitance raises the peaking at ff_cold from
       0.16 to 0.50 dB and pulls the SRF down to about 14 GHz. The extracted netlist also
       carries the shunt capacitors as plain elements beside an instance with shunt=0, so a
       model parameter could move only L there.
     - Two spiral corners. The slow one, for bandwidth, pairs the Greenhouse inductance with
       the model's capacitance. The fast one, for peaking and the SRF, pairs the current-sheet
       inductance with Magic's extracted capacitance without the fill-block layers. Two model
       parameters select them, and the subcircuit adds the capacitance difference at LA and
       LB whatever shunt is set to (the plan, sections 1.4 and 2.4).
     - The model parameters ``spiral_l`` and ``spiral_c``, with the capacitance difference
       added at LA and LB whatever shunt is.
       ``tests/test_spiral_corners.py::test_each_setting_moves_the_extracted_spiral`` and
       ``test_fast_spiral_capacitance_against_magic``. The kept corners
       ``ss_hot_slow_spiral`` and ``ff_cold_fast_spiral`` in ``signoff run``.
   * - T2
     - high
     - Three sigmas of room is less than mismatch takes. At ss_hot the worst sample sits 3.8
       sigma under the nominal (5.93 against 5.08 GHz). The samples raise the 100 MHz
       transimpedance, so the level at 5 GHz falls from 0.70 to 0.06 dB above the -3 dB line,
       a larger drop than the planned 0.5 dB. The five candidates were one design (15,484 to
       15,489 um2) and would all fail together, and the plan gave no next step.
     - The room is the measured drop from the nominal to the worst sample, with three sigmas
       as a floor, and the candidates come from at least two turn counts. When all five fail,
       the room is raised to the drop measured on them and the search runs again, for at
       most three rounds (the plan, section 5).
     - Not built yet (issue 23). The planned tests cover the room's pick, with unequal values
       in both orders, and the rerun, and the sizing report will print the rounds.
   * - T3
     - high
     - At 1.26 V, which is inside the cube, the block draws 10.07 mA at ff, 85 C with bcs
       passives (9.25 mA at 1.2 V), over the 10 mA row. The peaking at ff, -40 C, 1.26 V, bcs
       is 0.18 dB, more than at the crossing named for peaking. No member of the constraint
       set was at 1.26 V, and the cube was read only after a record had been kept.
     - The supply current and the peaking are crossed at 1.26 V, and the current crossing is
       kept in CI. Every candidate is checked over the whole cube before its record is
       written (the plan, section 1.4).
     - ``signoff run`` with the project row ``supply_current_high_supply`` on the kept
       corner ``ff_hot`` (ff, 85 C, bcs) at 1.26 V. The corner set's ``ff_hot_high`` and
       ``ff_cold_high`` crossings are run by ``make crossings``, and the cube by ``make
       cube``, with ``tests/test_cube.py``. The rejection
       of a candidate that misses one point of the cube is not built yet (issue 23).
   * - T4
     - medium
     - The budgets did not close. The cube needs tables for 15 process and temperature
       pairs, and only 7 were built. One trial costs about 95 ms with both spiral corners,
       so seven studies of 1,500 trials and the five candidates leave about 50 s for the
       descent in 10 minutes on 4 cores. Five whole sizings in CI would take about 40 minutes
       on 2 cores.
     - The tables cover the cube's 15 pairs. The inputs set a trial count per study and a
       cap on the descent, and Greenhouse values are cached. Five seeds run under ``make
       benchmark``, and CI runs a deterministic descent from five starts instead (the plan,
       sections 4, 5 and 9).
     - ``make tables`` builds the 15 process and temperature pairs of the cube. The trial
       count per study, the descent's cap and ``make benchmark`` of a whole sizing are not
       built yet (issue 24).
   * - T5
     - low
     - The planned package order (kit, model, circuit, sizing, layout and the rest) allowed
       no import of a later package, and the flow cannot keep to it. The search draws and
       extracts, the area estimate reads the generators, and the core generator reads the
       design record.
     - Kit and record come first, then model, layout, circuit, characterise, sizing, rules
       and views, and the fast model takes the spiral's pi model as an input (the plan,
       section 10).
     - Not built yet (issue 25). The planned test is an import check over ``src/cicala``
       that finds no cycle and no import of a later package.

The spiral's inductance in band
-------------------------------

L1 was found by holding the signed-off block (main at c9cc725) at ff_cold with the spiral's reactance
at its own readings. The changed plan (sections 1.4, 2.3, 2.4 and 5: a ladder that holds the current
sheet, the metals' temperature coefficients, the inductance bench and the fast spiral at the current
sheet) then went to one fresh reviewer, who had only the requirements and the changed plan and
worked the record's spiral and a linear stand-in of the post-stage in ngspice. I1 to I6 are its
findings. No limit moved.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The ladder gave 1.90 nH at 5 GHz against the current sheet's 2.148 nH, so the drawn spiral
       peaked 2.10 dB at ff_cold, not 1.11 dB.
     - The ladder holds the current sheet, and the block was re-sized.
     - The two inductance rows of ``signoff run``.
   * - I1
     - high
     - The worst peaking that the readings allow, ff at -40 C and 1.26 V with Magic's capacitance and
       the current sheet flat, was held by no row. The fast model put the earlier record at 3.40 dB
       there, 0.55 dB over the case that was held, against a guard of 0.3 dB.
     - The peaking rows hold ff_cold and ff_cold_fast_spiral at 1.2 V and 1.26 V. The fast model's
       fast spiral takes the current sheet flat across the band, and the peaking's margin is the
       fast model's measured 0.12 dB.
     - ``signoff run`` with the two peaking rows at four cases each; ``make cube``.
   * - I2
     - medium
     - Every reading takes the metals at their typical sheet resistance and width. At the
       specification's minima and maxima (TopMetal2 7.5 to 14.5 mOhm, a width delta of -0.34 to
       +0.14 um) the stand-in peaked 1.50 dB at ff_cold where it peaked 1.36 dB, and lost 2.7 percent
       of bandwidth at ss_hot.
     - None here. No corner of the block moves the metals.
     - Listed as ``cicala:model:resistance:metal_spread``.
   * - I3
     - medium
     - Eq. 4 was called a reading of the resistance but gated no row, and at 85 C it gives 19.0 Ohm
       at 5 GHz against the ladder's 9.5 Ohm. In the stand-in the bandwidth at ss_hot fell 2.8 percent
       with it. A two-dimensional solve of the current in the 2 um x 3 um track gave 1.14 times the
       DC resistance at 5 GHz, where eq. 4 gives 2.57 times.
     - The bench holds the bandwidth with eq. 4 and the Greenhouse sum at ss_hot at 1.2 V and
       1.14 V, and 40 mismatch samples at 1.14 V. The ladder stays under eq. 4 in band, a listed miss.
     - ``bandwidth_greenhouse_eq4_resistance`` and its mismatch row; ``cicala:tests:loss:ladder_resistance``.
   * - I4
     - low
     - Least loss is not always worst for peaking. In the stand-in eq. 4's resistance peaked more
       than the ladder's at ff_cold with the Greenhouse sum (1.192 against 1.169 dB).
     - The bench holds the peaking with eq. 4's resistance as well.
     - ``peaking_sheet_eq4_resistance`` at the four peaking cases.
   * - I5
     - low
     - Proximity between turns takes away more inductance than the track's internal inductance at
       high frequency (0.112 against 0.050 nH/mm by 100 GHz in the reviewer's solve). In band the
       effect is small, 0.85 Ohm of rise at 5 GHz against the ladder's 0.70 Ohm.
     - None. The rows hold the current sheet flat, which covers a smaller L, and eq. 4, which covers
       a larger R.
     - The inductance bench's rows.
   * - I6
     - low
     - The bench left out the underpass's 0.4 fF across the spiral, which moved the peaking by
       0.011 dB in the stand-in.
     - The reading's impedance takes Cs across it.
     - ``tests/test_inductance_bench.py::test_the_figures_of_a_run_against_a_hand_calculation``.
