==================================
ZURAD design review of the plan
==================================

The plan was examined by reviewers who had no part in it and were given only
the requirements and the plan. Each reported only the faults that it could show
with a failing case. The plan was fixed without easing any requirement, and
the architecture document holds the fixed version. Each row below keeps its
number and names the test or run that covers it, or the one that will cover a
fault of the next release.


1. Review of the plan
=====================

The first review hunted ordinary operation, limits and errors, and the
budgets across the whole plan. The following table gives its twelve faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CI budget summed to all 60 minutes, and the strike sweep could not
       fit its 12. About 300 cases a corner at 7 ladder runs and 10 bisection
       runs each is 7,000 to 8,000 ngspice runs, which needs under 0.2 s a run
       on two cores against 0.3 s measured for one small transient.
     - high
     - Cases share a deck as instances, and bisection runs 6 rounds on the
       logarithm of the charge. The full sweep and the study run in ``make``,
       CI runs a fixed smoke set, and 10 minutes are kept as margin (the
       architecture document, Sections 4.3, 4.4, 6.4 and 11).
     - * ``.ci/run``, which prints the minutes and ngspice runs of every
         stage and the core count.
       * ``tests/unit/test_strike.cpp``, "strike deck holds a row copy a case
         with ideal inputs, and its reading names a missing node" and "strike
         search bisects from the ladder to within 2% of the critical charge".
       * The strike smoke stage of ``.ci/run`` on a clean clone of commit
         2901d2b, two cores, took 0.8 minutes for 14 ngspice runs.
       * ``make strike`` on a clean clone of commit 51c16a5 ran the full
         sweep of 280 ngspice runs in 4.5 minutes on 8 workers.
   * - 2
     - Characterisation overran its 12 minutes. About 130 decks for two
       corners at 49 instances each, run until the 2.5 ns and 0.3 pF point
       settles at the slow corner with 1 ps steps, take 22 to 37 minutes on
       two cores.
     - high
     - One deck per arc and input transition holds the seven loads, and a
       D2RA cell gets one deck per pair edge (the architecture document,
       Section 4.3).
     - * ``tests/unit/test_char.cpp``, "decks: one per group and slew, then
         pins and leakage" and "decks: the largest step follows the fastest
         edge, bounded by count".
       * The characterisation stage of ``.ci/run`` (``zurad char`` and
         ``zurad truth``) on a clean clone of commit 3699608, two cores,
         took 8.3 minutes for 166 ngspice runs, with six cells at two
         corners. Six corners are row 26.
   * - 3
     - D2RA switching energy was booked twice. A legal A edge switches Y and
       Z in one event, so one run per arc booked the whole event on both the A
       to Y and the A to Z arc, and ``signoff arcs`` would see twice the
       supply energy, beyond its factor of 1.35.
     - high
     - Each pair edge is booked once, on the arc from the leading pin to Y
       (the architecture document, Section 7).
     - * ``tests/unit/test_char.cpp``, "decode: one A edge of the and-nand
         sums to one supply integral".
       * ``tests/char/test_second_sources.py``,
         ``test_d2ra_a_edge_energy_is_one_supply_integral``, which also
         fails a double booking. In ``make test`` on commit 36918d3 the
         booked energy was 0.12% off the supply integral, and a booking on A
         to Z as well missed it by 16.5%.
       * ``signoff arcs`` passed zr_d2ra_andnand2_1 at both corners in
         ``signoff run`` on commit 36918d3.
   * - 4
     - No input could reach both halves of the AND-NAND cell. Metal1 cannot
       cross the continuous middle VDD rail, and GatPoly over the full-width
       n-well tie under it forms a transistor, so LVS would see opens or extra
       devices.
     - medium
     - The middle tie is split, and inputs cross on GatPoly through the gaps
       at columns fixed by the template (the architecture document,
       Section 3.2).
     - * ``tests/unit/test_layout.cpp``, "and-nand2 split n-well tie meets
         Act.d".
       * ``signoff drc`` and ``signoff lvs`` on zr_d2ra_andnand2_1 in
         ``signoff run signoff/zurad.toml``.
   * - 5
     - The wrong-database-unit fault passed the readback. A writer that emits
       UNITS of 1e-3 and 1e-10 keeps every integer coordinate, so a
       comparison in database units still matches.
     - medium
     - The readback compares in micrometres and asserts UNITS of 1e-3 and
       1e-9 (the architecture document, Sections 5 and 10).
     - * ``tests/readback/test_readback.py``, ``test_units`` and
         ``test_other_unit_is_caught``.
       * ``tests/unit/test_gds.cpp``, "units record holds 1e-3 and 1e-9".
       * The fault wrong_database_unit
         (``tests/faults/wrong_database_unit.patch``), which must make
         ``make readback`` fail. ``signoff faults`` caught it in
         ``signoff run`` on commit 36918d3.
   * - 6
     - The worst critical charge of the D2RA row read "none up to 1000 fC"
       by construction. A strike on one half never moves the other output, so
       D2RA never has a least undetected charge, while for single-rail rows
       that figure is the least upset charge.
     - medium
     - Each topology reports its least unmasked charge, its least undetected
       charge and its count of undetected cases (the architecture document,
       Section 6.4).
     - * ``tests/unit/test_strike.cpp``, "strike classifier reads each
         recorded outcome of the D2RA cell and the kit AND2", "strike
         classifier turns on a pair just past VDD/2, in each sense" and
         "strike figures take the least charge of unequal cases in either
         order".
       * ``make strike`` on a clean clone of commit 51c16a5, 8 workers. The
         D2RA row read a worst critical charge of 49.9 fC at typ and 36.2 fC
         at slow, every case detected and none undetected up to 1000 fC.
   * - 7
     - The second-source checks could not catch a swapped strike sense or a
       swapped edge. A current source written the other way round integrates
       to the same Q, and the rise and fall of the kit NAND2 at the study
       point differ by only 28%.
     - medium
     - A precharged 10 fF capacitor struck with 5 fC must end at 0.7 V
       (n sense) or 0.5 V (p sense). The kit delay is compared at 0.0186 ns
       and 0.3 pF, where rise and fall differ by 47% (the architecture
       document, Sections 5 and 7).
     - * ``tests/char/test_second_sources.py``,
         ``test_reference_delay_against_kit_liberty``,
         ``test_delay_check_fails_on_swapped_edges`` and
         ``test_delay_check_fails_when_the_kit_edges_are_close``.
       * ``tests/study/test_second_sources.py``,
         ``test_kit_delays_against_opensta``.
       * ``tests/strike/test_strike_runs.cpp``, "strike of 5 fC moves a node
         held by 10 fF by 0.5 V, down on n-diffusion and up on p-diffusion".
         In the tests stage of ``.ci/run`` on a clean clone of commit
         2901d2b, two cores, it read 0.7000 V from 1.2 V in the n sense,
         0.5000 V from 0 V in the p sense and 5.000 fC each way.
   * - 8
     - Double-height cells were never abutted with kit cells. ``signoff``
       adds kit cells to abutment rows only on the kit site, and the kit
       NWell runs 0.24 µm past the sides of its cells.
     - medium
     - Double-height cells name kit cells in ``library.abuts``, and their
       NWell and pSD end at the kit heights (the architecture document,
       Sections 3.2 and 5).
     - * ``signoff abutment``, with sg13g2_nand2_1, sg13g2_inv_1 and
         sg13g2_fill_1 in ``library.abuts`` of ``signoff/zurad.toml``.
       * ``signoff routed`` on the block of ``make block``, where the kit
         fill closes the gaps beside the double-height cell.
   * - 9
     - The TMR and filter rows had only the NAND output, while the kit row
       counted NAND2 and AND2. A tree of NAND-only gates computes
       a·b + c·d, not the AND of four inputs.
     - medium
     - The rival rows take their true output through zr_inv3_1, which counts
       in area, energy and strikes, and the trees use it (the architecture
       document, Sections 8 and 9).
     - * ``tests/unit/test_study.cpp``, "study rows start with the kit and use
         the plan's cells".
       * ``tests/study/test_trees.py``,
         ``test_trees_hold_seven_gates_of_their_row``.
       * ``make tree-sim``, which simulates each tree against the NAND and
         AND of its eight inputs, and the faults tree_swapped_rails and
         tree_wrong_cell, which must make it fail.
   * - 10
     - The study stimulus hid the input load. A D2RA input pair switches
       about 17 fF of gate against 5 fF for the kit, and an ideal ramp
       supplies that charge and delay outside VDD.
     - medium
     - Every input is driven by a kit sg13g2_inv_1 from the ramp, whose
       delay and energy count, and the table gives the input capacitance
       (the architecture document, Section 8).
     - * ``tests/unit/test_study.cpp``, "study deck drives every D2RA pin
         through a kit inverter".
       * ``tests/study/test_second_sources.py``,
         ``test_kit_input_capacitance_against_the_kit_liberty``.
       * ``tests/study/test_capacitor.cpp``, "study energy of a plain
         capacitor is C V^2, and its charge is C V".
   * - 11
     - The named faults arrived two steps after the parts they test, so CI
       would have passed two landings without them.
     - low
     - The wrong-unit fault and the LVS halves of the layout faults come
       with the first layout, and the truth-table halves with the truth-table
       bench (the architecture document, Sections 10 and 13).
     - * ``signoff faults`` on wrong_database_unit, swapped_pair,
         cut_inner_node, swapped_pair_truth, cut_inner_node_truth and
         complementary_faulty_point caught all six in ``signoff run`` on
         commit 36918d3.
   * - 12
     - The plan gave 24 devices for adding A·B and C·D to the networks. The
       second pair, Y = A·(B + C) + C·D and Z = (A + C)·(B + D) + B·D, also
       has 22.
     - low
     - The count is corrected, and the thesis pair is built because the
       mission asks for it (the architecture document, Section 2.2).
     - * ``tests/unit/test_logic.cpp``, "and-nand: second network pair of
         architecture Section 2.2", which passes the checker and finds 00 at
         0011 and 1100.


2. Second review of the plan
============================

A second review of the plan found two more cases, which carry no severity.
The following table gives each case with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 35 26 35

   * - Case
     - Fault and failing case
     - Fix
     - Covered by
   * - 1
     - The Liberty of zr_filter_short_1 and zr_filter_long_1 describes plain
       buffers. OpenROAD ``remove_buffers`` can therefore delete a filter, and
       ``repair_timing`` can remove one or put the short filter in place of
       the long. The netlist stays logically equal, so timing, DRC, LVS and
       gate-level simulation all pass with the filter gone or weaker.
     - Both filters are ``dont_use`` in Liberty, and
       ``flow/zurad_dont_touch.tcl`` marks every filter instance
       ``set_dont_touch``. The ORFS hooks are row 21.
     - * ``tests/flow/test_dont_touch.py``,
         ``test_script_keeps_every_filter`` and
         ``test_without_script_remove_buffers_deletes_filters``, on both
         filter trees (14 filters) against a 0.2 ns clock.
       * ``tests/unit/test_char.cpp``, "liberty: energy on Y only, dont_use
         on the filter".
   * - 2
     - The planned unit test held the Liberty energies of one A edge to the
       supply integral within 5%, so the tables would include the load
       energy. With 0.3 pF on Y and Z at 1.2 V, the rising output draws
       C·V² = 432 fJ from VDD, and OpenSTA adds ½·C·V² again for each
       switching output, which nearly doubles the reported power.
     - Liberty energy is the supply integral less leakage and less ½·C·V²
       for each switching output. The test compares the Liberty energy plus
       those load terms with the supply integral within 5%.
     - * ``tests/unit/test_char.cpp``, "decode: one A edge of the and-nand
         sums to one supply integral" and "decode: a rising load short of its
         rail is charged in full".
       * ``tests/char/test_second_sources.py``,
         ``test_d2ra_a_edge_energy_is_one_supply_integral`` and
         ``test_nand2_switching_energy_is_half_cv2``.


3. Review of the cell plans
===========================

The cell plans were changed from hand-placed contacts, wires and pins to plans
that name the devices of the schematic (the architecture document,
Section 3.5). The following table gives the four faults that a review of that
change found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The two layout faults could reach LVS only if the engine dropped
       checks. With gate nets taken from the schematic, a patch that puts the
       A pin on the B column is refused, which is no catch, and an engine
       that accepts it has lost a check. The same holds for a net left in two
       diffusion pieces with no route.
     - high
     - The engine keeps every refusal, and the faults are planted below them
       in what it draws. The A and B pin labels are exchanged as written, and
       the Metal1 route of nz_cd is left out.
     - * ``tests/unit/test_refusals.cpp``, "refused: pin on the gate column of
         another net" and "refused: net in two diffusion pieces with no
         route".
       * The faults swapped_pair and cut_inner_node
         (``tests/faults/swapped_pair.patch``,
         ``tests/faults/cut_inner_node.patch``) against lvs, and
         swapped_pair_truth and cut_inner_node_truth against spec:truth.
         ``signoff faults`` caught all four in ``signoff run`` on commit
         36918d3.
   * - 14
     - A contact only where a slot's net left its row would have left ny_or,
       py_mid, nz_cd and pz_mid bare, so the clean cell would fail LVS with
       four opens and the cut-node fault would change nothing.
     - medium
     - A contact goes on every slot whose net reaches anything beyond it.
     - * ``tests/unit/test_layout.cpp``, "and-nand2 contacts by net", which
         counts ny_or 4, nz_cd 4, py_mid 9 and pz_mid 6 and finds the five
         series nodes bare.
       * ``signoff lvs`` on zr_d2ra_andnand2_1.
   * - 15
     - Gate columns that carry no pin could not be joined, and a cut
       transmission-gate column needs two poly contacts in a gap of 620 nm
       that holds 780 nm of contact rules.
     - medium
     - Poly joins are written in the plan and refused where they meet
       another net, and poly contacts are drawn at pins and Metal1 gate
       routes. A row narrower than the template keeps its outer edge, so
       narrow devices on a cut column leave room for contacts on gap_low and
       gap_high.
     - * ``tests/unit/test_refusals.cpp``, "refused: poly join between gates
         of two nets", "builds: poly join between two columns of one net" and
         "builds: library AND-NAND with every route".
       * ``tests/unit/test_cases.cpp``, "cut column builds with a poly contact
         on each part" and "cut column contacts sit on gap_low and gap_high",
         on the test plan zr_case_cut_poly_1.
       * ``signoff drc`` judges a cut column only on a library cell that has
         one. None has yet, so the pending row plan:cut_column_drc stands.
   * - 16
     - The plan said that the column order sets the half spacing. Both rows
       of each half span the same columns in any order, so the spacings
       (1.20 µm and 2.94 µm) follow from the template's row limits alone.
     - low
     - The row limits set the spacing, and a spacing variant is a template
       parameter.
     - * ``tests/unit/test_layout.cpp``, "and-nand2 half spacing".
       * ``tests/readback/test_spacing.py``, ``test_half_spacing``, a KLayout
         separation check on the GDS.


4. Review of the routed trees
=============================

The routed trees of the architecture document (Section 9) were examined
against the committed Verilog and schematics. The tree logic held, and the
following table gives the four faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The study was to run whole in CI within 6 minutes, but its critical
       charge columns need the full strike sweep of about 330 decks, which
       only ``make`` runs.
     - high
     - CI runs the study's area, delay, energy and tree tables and prints the
       critical charge columns as not run. ``make`` runs the full sweep and
       the whole table (the architecture document, Sections 4.4 and 11).
     - * ``tests/unit/test_study.cpp``, "study table prints the strike
         figures of its row, or not run".
       * ``tests/unit/test_strike.cpp``, "strike summary is read back only
         from a full sweep".
       * The study stage of ``.ci/run`` on a clean clone of commit 3699608,
         two cores, took 0.6 minutes for 10 ngspice runs.
   * - 18
     - Tree figures taken from one shared block, with its pins placed before
       global placement, are dominated by port wiring and move whenever a
       cell is added to the block.
     - medium
     - Each tree is placed and routed alone, with its pins placed again after
       global placement, and wire length counts only the nets between the
       tree's own cells (the architecture document, Section 9).
     - * ``tests/study/test_trees.py``,
         ``test_wire_is_the_routed_length_of_internal_nets`` and
         ``test_def_reader_adds_manhattan_steps``.
       * ``make trees`` on the work tree of commit a5827a3 gave 32.2 µm for
         the 6 internal nets of the kit tree and 146.3 µm for the 12 of the
         D2RA tree.
   * - 19
     - Tree delays timed from ideal port ramps hide each row's leaf input
       load.
     - low
     - Every tree port is driven inside the netlist by a kit sg13g2_inv_1,
       and delays run from the drivers' inputs at 0.0966 ns (the
       architecture document, Section 9).
     - * ``tests/study/test_trees.py``,
         ``test_trees_hold_seven_gates_of_their_row``, which counts 8
         sg13g2_inv_1 drivers a tree and 16 on the D2RA tree.
       * ``tests/trees/test_tree_sim.py``,
         ``test_committed_trees_match_generator``.
   * - 20
     - The kit tree would be timed on IHP's Liberty and every rival on the
       project's own, so each ratio would divide the figures of two
       characterisers.
     - low
     - ``zurad char`` also characterises the kit's and2_1, nand2_1 and inv_1
       into a reference Liberty that the tree STA reads (the architecture
       document, Section 9).
     - * ``tests/char/test_second_sources.py``,
         ``test_reference_delay_against_kit_liberty`` and
         ``test_reference_library_is_kept_apart``.
       * ``tests/unit/test_char.cpp``, "kit cell: the kit's pins and
         functions, and an unknown cell refused" and "liberty: the reference
         library is named apart from the shipped one".
       * The reference Liberty of ``make char`` on the work tree of commit
         a5827a3 is 5.7% to 12.6% faster than the kit's at 0.0966 ns and
         0.0234 pF at both corners, which is the spread that this row keeps
         out of the ratios.


5. Findings of the project's runs
=================================

Rows 21 to 23 came from a run of a small design through ORFS's own Makefile
flow on the ihp-sg13g2 platform, with the library added as a user adds it. Row
24 came from the ngspice second source of the routed D2RA tree's delay, row
30 from a D2RA arc timed from a held input state, and row 31 from a strike on
two nodes at once. The following table gives the six faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - ORFS deleted both filters without a warning (``RSZ-0026 Removed 2
       buffers`` in global placement), because the Liberty gives X the
       function of A. Neither ``dont_use`` nor a Liberty ``dont_touch`` stops
       it, and ``set_dont_touch`` before the power grid leaves the filters
       unpowered, because ``global_connect`` skips dont_touch instances
       (``ODB-0383``).
     - high
     - ``flow/orfs/zurad.mk`` adds the library's views and sets three hooks,
       which mark every filter dont_touch after synthesis, lift it before the
       power grid and set it again after.
     - * ``tests/orfs/test_orfs.py`` in ``make orfs-tests``,
         ``test_every_drawn_instance_is_placed``,
         ``test_filter_supplies_are_connected``,
         ``test_filters_stay_dont_touch``,
         ``test_no_buffer_removed_and_no_site_unknown`` and
         ``test_check_placement_is_clean``.
       * Its control, ``test_without_hooks_the_filters_are_deleted``, printed
         ``RSZ-0026 Removed 2 buffers`` in the tests stage of ``.ci/run`` on
         a clean clone of commit 10e87d0.
   * - 22
     - With the LEF files read in name order, zr_d2ra_andnand2_1.lef came
       ahead of zr_dh_site.lef (``ODB-0186`` unknown site, then ``DPL-0036``
       detailed placement failed).
     - high
     - The library ships one LEF, with the site ahead of every macro, read
       after the kit's cell LEF as ORFS reads a platform.
     - * ``tests/flow/test_lef_order.py``,
         ``test_lef_files_read_in_name_order``,
         ``test_double_height_cell_is_legalised`` and
         ``test_site_after_its_macro_fails``.
       * ``tests/unit/test_lef.cpp``, "library LEF: site ahead of every
         macro".
   * - 23
     - Output pins carried no ANTENNADIFFAREA, so the router checked nets
       driven by library cells at the ratio for nets with no diffusion.
       Synthesis also mapped five zr_maj3_1 into the adder's carry chain,
       where the single drive cannot be upsized.
     - medium
     - Output pins carry the drawn source and drain diffusion of their net.
       Every cell is ``dont_use``, with the reason for each given in the cell
       datasheet, Section 6.
     - * ``tests/unit/test_lef.cpp``, "output diffusion area against a hand
         sum" and "output diffusion of both halves of a D2RA cell".
       * ``tests/orfs/test_orfs.py``,
         ``test_synthesis_maps_nothing_onto_the_library``, over an 8-bit
         adder.
   * - 24
     - Each D2RA output had timing arcs from both rails of each input pair.
       In legal operation an output is moved by one rail alone (Y by A and
       C, Z by B and D), and a tree delivers each pair skewed, so OpenSTA
       timed the output from the later rail. On the routed D2RA tree this
       gave 498.6 ps against 443.3 ps in ngspice on the same path (a work
       tree of commit fda5d51).
     - medium
     - Liberty gives each D2RA output its function over the rails that move
       it (Y = !(A&C), Z = !(B|D)) with arcs from those rails only, and
       ``zurad char`` derives the rails from the transistor function.
     - * ``tests/study/test_tree_delay.cpp``, "routed D2RA tree: ngspice on
         the lumped SPEF within 10% of OpenSTA at typ". On the work tree of
         commit a5827a3 it read 475.4 ps in ngspice against 457.7 ps from
         OpenSTA (ratio 1.039).
       * ``tests/unit/test_char.cpp``, "arcs: each D2RA output keeps the rail
         that moves it alone", "arcs: a Liberty function must agree at legal
         states and name the kept rails" and "liberty: a D2RA output gives
         its function and arcs over the rails that move it".
       * ``signoff liberty``, ``signoff logic`` and ``signoff arcs`` in
         ``signoff run signoff/zurad.toml``.
   * - 30
     - Falling edges were timed 10 ns after rising ones, so the D2RA C to Y
       rise read 18% fast against a held input.
     - high
     - Each edge runs from its held state and after the opposite edge, the
       slower taken.
     - ``tests/char/test_held_state.py``
   * - 31
     - Both strike reports gave the D2RA rows no undetected case up to
       1000 fC without saying that each case strikes one node.
     - low
     - The reports and the README say so.
     - Words only, no test.


6. Review of the next release
=============================

The plan for the flip-flop, the clock edge detector and the six corners was
examined against the requirements, the locked limits and the thesis, with
schematic-level ngspice cases of the filters and the detector. The following
table gives its five faults, with the test or run that covers each or will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A filter tuned to reject its width at fast cannot pass its test pulse
       at slow. Plain, stacked and MOS-loaded chains spread 2.40 to 2.49
       times from fast to slow, and the rows allow 2.67 (short) and 2.5
       (long) less the guard gate's overlap. A short filter that rejected
       159 ps at fast rejected 389 ps at slow and passed a 400 ps pulse as
       254 ps.
     - high
     - Each filter is sized against both rows, with a delay element that
       spreads less than about 2.3 (short) and 2.2 (long), such as a
       current-starved chain biased from a replica, shown on the schematic
       at fast and slow before layout (the architecture document,
       Section 7.2).
     - ``signoff run`` holds both filters' rows at typ, slow and fast, and
       at fast they miss their rejection: 122.5 ps (short) and 325.0 ps
       (long) on commit dc913bd, rows of ``signoff/pending``. Will be
       covered by those rows passing after the redesign, as schematic items
       first, and by a case at the rejection plus 5%. Not covered yet.
   * - 26
     - The six-corner budget did not add up. Ten cells at six corners are
       five times the two-corner characterisation runs, so a third of the
       two-corner cost a corner gives 23.5 minutes against 15. The sign-off's
       30 minutes held only if its per-corner checks took under 0.7 of the
       16.6 minutes measured.
     - high
     - Characterisation must cost a fifth of the two-corner cost a cell and
       corner, and the budget counts the twelve cells of the release. The
       fault stage was nearly all the C++ toolchain compiled again in each
       fault's copy, so the build must survive the copy and compile only
       what a patch touches (the architecture document, Section 11).
     - ``make char-bench`` on commit f0b439f, two cores and nothing else
       running: the slow corner took 883.3 ngspice CPU seconds in the
       two-corner layout with fixed steps, which gives the Liberty of that
       library again, and 151.2 with the adaptive decks, 5.84 times less.
       ``.ci/run`` on a clean clone of commit bc9b616 on two cores: 110
       characterisation runs at six corners in 10.8 minutes, the sign-off
       in 5.0 minutes with its fault stage in 109 s (8 of 8), and 24.8
       minutes in all. ``signoff run signoff/zurad.toml --only faults``
       took 22.1 minutes on commit 882ab96 and 6.8 on commit 55580a2, two
       cores each.
   * - 27
     - The detector held only by winning a race. Its multiplexer's selected
       pair is the clock pair itself, so when CKN alone falls every pull-down
       term is off until the select moves. CKO rose to 29% of VDD at typ for
       a 50 ps pulse, against a limit of 20%.
     - high
     - Hold comes before the break by construction. The data pair is delayed
       behind the select at every corner, or each output rail is held by a
       guard gate (3% in the same runs), and F3 is shown by a simulation with
       delays (the architecture document, Section 2.5).
     - Will be covered by the ced_glitch bench on the schematic at typ, slow
       and fast, with pulses of 50 ps to 5 ns on each rail in both senses at
       the lightest load. Not covered yet.
   * - 28
     - The flip-flop sweep had Q = D in every state, so a strike on the clock
       path that copies D into the slave read masked, and F4 read "no change"
       by construction. A 100 fC strike on CKO with CK low, D = 1 and Q = 0
       breaks the slave's select while its data pairs disagree.
     - medium
     - The sweep holds eight states, CK low with Q equal and unequal to D and
       CK high with the master equal and unequal to D, each at D = 0 and 1
       (the architecture document, Section 6.5).
     - Will be covered by a case in ``tests/cases`` for the CKO strike above,
       which must not come out masked, and by a unit test that the case list
       holds all eight states. Not covered yet.
   * - 29
     - The kit flip-flop was classified as a dual-rail cell. In
       sg13g2_dfrbp_1 a p-sense strike on net1 with Q = 1 pulls Q low while
       Q_N stays low, which read detected although nothing checks the pair,
       so the least undetected charge of the kit row was overstated. The plan
       also named sg13g2_dfrbpq_1 in one section and sg13g2_dfrbp_1 in two
       others.
     - medium
     - Every flip-flop row but D2RA is classified on its true output alone,
       and sg13g2_dfrbp_1 with RESET_B high is named throughout (the
       architecture document, Sections 2.5, 6.5 and 8.1).
     - Will be covered by a classifier unit test in which Q crosses VDD/2 on
       a single-rail row while Q_N stays, which must read undetected, and by
       a sweep case on net1 of the kit flip-flop. Not covered yet.
