==================================
ZURAD design review of the plan
==================================

The design review of the ZURAD plan found twelve faults, each shown by a
failing case, a review of the cell plans found four more, a review of the
routed trees four more, an ORFS run of the library three more, and the
second source of the routed D2RA tree's delay one more. The plan
was fixed without easing any requirement, and the architecture document
holds the fixed version. Each
fault below keeps the row that must cover it. The status of rows 1 to 12 is
given at the landing of the first central cell, zr_d2ra_andnand2_1
(issue 2), and that of rows 13 to 16 at the landing of the cell plans that
name the schematic's devices (issue 8). Rows 8 and 9 and the first case of
the second review are brought up to the landing of the central cells of the
rivals and the first routed block (issue 3). Rows 2, 3, 7, 11, 12 and 13 and
both cases of the second review are brought up to the landing of
characterisation, the truth tables and the checker (issue 4). Rows 1, 6, 7,
9, 10 and 17 to 20 and the first case of the second review are brought up to
the landing of zr_inv3_1, zr_filter_long_1 and the study table (issue 9).
Rows 21 to 23 and the first case of the second review are brought up to
the landing of the ORFS drop-in (issue 15), rows 1, 6, 7, 17 and 22 to
the landing of the strike sweep (issue 10), and rows 17 to 20 to the landing
of the routed trees (issue 16), which also adds row 24.


1. Design review of the plan
============================

The following table gives each fault with its failing case, its severity, the
fix and what covers it at this landing.

.. list-table::
   :header-rows: 1
   :widths: 3 36 6 27 28

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CI budget used all 60 minutes, and the strike sweep could not fit
       in its 12. About 300 cases a corner at 7 ladder runs and 10 bisection
       runs each give 7,000 to 8,000 ngspice runs. That needs under 0.2 s a
       run on two cores, while one small transient was measured at 0.3 s.
     - high
     - Cases share a deck as instances, and bisection runs 6 rounds on the
       logarithm of the charge. The full sweep and the study run in ``make``,
       CI runs a fixed smoke set, and 10 minutes are kept as margin (the
       architecture document, Sections 4.3, 4.4, 6.4 and 11).
     - ``.ci/run`` prints the minutes and the ngspice run count of every
       stage, together with the core count of the machine. The study stage
       runs ``make study`` whole at both corners, 10 ngspice runs in
       0.6 minutes in ``.ci/run`` on a clean clone of commit 3699608,
       pinned to two cores. ``zurad strike`` runs every case of a row, state
       and corner as copies of the row in one deck, the ladder in one run and
       both bisections together in 6 more, so the full sweep is 280 ngspice
       runs for both corners. It took 4.5 minutes on 8 workers
       (``make strike`` on a clean clone of commit 51c16a5), and runs in
       ``make`` alone. The smoke set of CI, the kit and D2RA rows at a=1 c=1
       and typ, took 0.8 minutes for 14 runs in ``.ci/run`` on a clean clone
       of commit 2901d2b, pinned to two cores.
   * - 2
     - Characterisation overran its 12 minutes. About 130 decks for two
       corners at 49 instances each, run until the 2.5 ns and 0.3 pF point
       settles at the slow corner with the 1 ps step of the fastest instance,
       take 22 to 37 minutes on two cores.
     - high
     - One deck per arc and input transition holds the seven loads, and a
       D2RA cell gets one deck per pair edge (the architecture document,
       Section 4.3).
     - ``zurad char`` runs one deck per input group and input transition,
       with the seven loads and every side state as instances, plus one
       pin-capacitance and one leakage deck a cell: 82 decks a corner for
       the six drawn cells, 164 in all. The largest step is a fifth of the
       input ramp, between 2 and 6 ps. The ceiling was 20 ps until
       zr_inv3_1, whose output at 1 fF switches in about 20 ps, made
       ``signoff arcs`` find its transitions up to 7 ps slow. In ``.ci/run``
       on a clean clone of commit 3699608, pinned to two cores, the
       characterisation stage (``zurad char`` and ``zurad truth``) took
       8.3 minutes for 166 ngspice runs, and the whole run 17.5 minutes.
   * - 3
     - D2RA switching energy was booked twice. A legal A edge switches Y and
       Z in one event, and one run per arc put the whole event on both the A
       to Y and the A to Z arc. ``signoff arcs`` would then see twice the
       supply energy, beyond its factor of 1.35.
     - high
     - Each pair edge is booked once, on the arc from the leading pin to Y
       (the architecture document, Section 7).
     - The unit case "decode: one A edge of the and-nand sums to one supply
       integral" books a known supply integral and finds one energy group
       for pins A and B. ``tests/char`` holds the Liberty of one A edge plus
       ½·C·V² for Y and Z against a separate ngspice deck on the extracted
       cell within 5% (0.12% off in ``make test`` on commit 36918d3), and
       shows that booking the edge on A to Z as well would miss by 16.5%. ``signoff arcs`` passes the energy of
       zr_d2ra_andnand2_1 at both corners in ``signoff run`` on commit
       36918d3.
   * - 4
     - No input could reach both halves of the AND-NAND cell. Metal1 cannot
       cross the continuous middle VDD rail, and GatPoly over a full-width
       n-well tie forms a transistor, so LVS would see opens or extra
       devices.
     - medium
     - The middle tie is split, and inputs cross on GatPoly through the gaps
       at columns fixed by the template (the architecture document,
       Section 3.2).
     - The n-well tie under the middle rail of zr_d2ra_andnand2_1 is split
       where the four inputs cross on GatPoly (columns G2, G4, G5 and G6 of
       the cell plan). ``signoff drc`` and ``signoff lvs`` pass on the cell
       in the run of ``signoff/zurad.toml``, and LVS matches 22 devices and
       8 ports.
   * - 5
     - The wrong-database-unit fault passed the readback. A writer that emits
       UNITS of 1e-3 and 1e-10 keeps every integer coordinate, so a
       comparison in database units still matches.
     - medium
     - The readback compares in micrometres and asserts UNITS of 1e-3 and
       1e-9 (the architecture document, Sections 5 and 10).
     - The readback test reads every GDS with KLayout and gdstk, compares in
       micrometres and asserts the UNITS record. The ``[[fault]]``
       wrong_database_unit (``tests/faults/wrong_database_unit.patch``) must
       make ``make readback`` fail, and ``signoff faults`` judges it.
   * - 6
     - The worst critical charge of the D2RA row read "none up to 1000 fC"
       by construction. A strike on one half never moves the other output,
       so D2RA never has a least undetected charge, while for single-rail
       rows that figure is the least upset charge.
     - medium
     - Each topology reports its least unmasked charge, its least undetected
       charge and its count of undetected cases (the architecture document,
       Section 6.4).
     - The study table and ``doc/strike.rst`` give the three figures of
       each row at both corners. The unit tests of ``tests/unit/test_strike.cpp``
       hold the classifier to recorded waveforms of each outcome and to pairs
       1 mV either side of VDD/2, and the row figures to the least of two
       unequal cases in both orders. In the full sweep of commit 51c16a5 the
       D2RA row reads a worst critical charge of 49.9 fC at typ and 36.2 fC
       at slow, every one detected, and no undetected case up to 1000 fC.
   * - 7
     - The second-source checks could not catch a swapped strike sense or a
       swapped edge. A current source written the other way round integrates
       to the same Q, and the rise and fall of the kit NAND2 at the study
       point differ by only 28%.
     - medium
     - A 10 fF capacitor precharged and struck with 5 fC must end at 0.7 V
       (n sense) or 0.5 V (p sense). The kit delay is compared at 0.0186 ns
       and 0.3 pF, where rise and fall differ by 47% (the architecture
       document, Sections 5 and 7).
     - ``tests/char`` runs ``zurad char`` on the extracted sg13g2_nand2_1
       and holds its A to Y delay at 0.0186 ns and 0.3 pF within 10% of the
       kit's typical Liberty, rise and fall each, and asserts that the kit's
       rise and fall there lie more than 20% apart. ``tests/study`` holds
       each of the study's eight kit-row delays, from a driver's ramp
       through sg13g2_inv_1 to Y or Z, to OpenSTA on the kit's Liberty at the
       same transition and load within 10% at both corners. On commit
       3699608 the study read them 2.6% to 7.1% faster than OpenSTA.
       ``tests/strike`` strikes a node held only by 10 fF with 5 fC through
       the sweep's own source line and requires 0.5 V within 5% and the
       sensed charge within 1%, with its sign. It read 0.7000 V from 1.2 V
       in the n sense and 0.5000 V from 0 V in the p sense, and 5.000 fC
       each way (the tests stage of ``.ci/run`` on a clean clone of commit
       2901d2b).
   * - 8
     - Double-height cells were never abutted with kit cells. ``signoff``
       adds kit cells to abutment rows only on the kit site, and the kit
       NWell runs 0.24 µm past the sides of its cells.
     - medium
     - Double-height cells name kit cells in ``library.abuts``, and their
       NWell and pSD end at the kit heights (the architecture document,
       Sections 3.2 and 5).
     - ``signoff/zurad.toml`` names sg13g2_nand2_1, sg13g2_inv_1 and
       sg13g2_fill_1 in ``library.abuts``. ``signoff abutment`` passes on
       rows of 7.56 µm that hold zr_d2ra_andnand2_1 with itself and with
       those kit cells, in every flip, and on rows of 3.78 µm that hold
       zr_nand2_1, zr_maj3_1 and zr_filter_short_1 with each other and with
       kit cells. NWell and pSD of the cell end at the kit heights at its
       sides. In the routed block (``make block``) the kit's single-height
       fill closes every gap beside the double-height cell in both of its
       orientations, and ``signoff routed`` finds no DRC violation.
   * - 9
     - The TMR and filter rows had only the NAND output, while the kit row
       counted NAND2 and AND2. A tree of NAND-only gates computes
       a·b + c·d, not the AND of four inputs.
     - medium
     - The rival rows take their true output through zr_inv3_1, which counts
       in area, energy and strikes, and the trees use it (the architecture
       document, Sections 8 and 9).
     - zr_inv3_1 is drawn (five sites) and passes every cell check. In
       ``zurad study`` the TMR, filter short and filter long rows take Z from
       zr_inv3_1, whose area, devices, delay and energy count in the row, and
       the routed block of ``flow/zr_block.v`` uses it in its TMR and both
       filter groups. The routed trees are pending (not built yet).
   * - 10
     - The study stimulus hid the input load. A D2RA input pair switches
       about 17 fF of gate against 5 fF for the kit, and an ideal ramp
       supplies that charge and delay outside VDD.
     - medium
     - Every input is driven by a kit sg13g2_inv_1 from the ramp, whose
       delay and energy count, and the table gives the input capacitance
       (the architecture document, Section 8).
     - ``zurad study`` drives every row input through a kit sg13g2_inv_1
       from a 0.0966 ns ramp, on its own supply that the energy counts, and
       measures the charge into each row input through a zero-volt source.
       The input capacitance column is compared with two hand checks in
       ``tests/study``: the kit row against the sum of the kit's Liberty pin
       capacitances of its NAND2 and AND2 within 10% (0.7% over at typ and
       3.3% over at slow on commit 3699608), and the
       charge of a plain 0.2 pF capacitor within 1%. At the typical corner a
       D2RA input takes 6.97 fF against 5.55 fF for a kit input, which feeds
       two gates (``doc/study.rst``, made at commit a75664c).
   * - 11
     - The named faults arrived two steps after the parts they test, so CI
       would have passed two landings without them.
     - low
     - The wrong-unit fault and the LVS halves of the layout faults come
       with the first layout, and the truth-table halves with the truth-table
       bench (the architecture document, Sections 10 and 13).
     - The wrong-unit fault and the LVS halves of swapped_pair and
       cut_inner_node are ``[[fault]]`` entries from the first layout on.
       Their truth-table halves (swapped_pair_truth, cut_inner_node_truth)
       and the checker fault complementary_faulty_point came with the truth
       bench and the checker. ``signoff faults`` caught all six in
       ``signoff run`` on commit 36918d3.
   * - 12
     - The plan gave 24 devices for adding A·B and C·D to the networks. The
       second pair, Y = A·(B + C) + C·D and Z = (A + C)·(B + D) + B·D, also
       has 22.
     - low
     - The count is corrected, and the thesis pair is built because the
       mission asks for it (the architecture document, Section 2.2).
     - The unit case of the second pair in ``tests/unit/test_logic.cpp``
       passes the checker over all 16 points and finds 00 at 0011 and
       1100.


2. Second review
================

A second review of the plan (issue 6) found two more cases. Both hold for the
plan as written, and neither was simulated because neither part exists yet.
The following table gives each case with the rule that the part must follow
when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 44 36 16

   * - Case
     - Fault and failing case
     - Rule
     - Status
   * - 1
     - The Liberty of zr_filter_short_1 and zr_filter_long_1 describes plain
       buffers. OpenROAD ``remove_buffers`` can therefore delete a filter,
       and ``repair_timing`` can remove one or replace the long filter with
       the faster short one. The netlist stays logically equal, so timing,
       DRC, LVS and gate-level simulation all pass while the transient filter
       is gone or weaker.
     - Both filters are marked ``dont_use`` in Liberty, and the library ships
       a ``set_dont_touch`` script for their instances. A test must show that
       ``remove_buffers`` and ``repair_timing`` leave every filter instance
       of a routed tree unchanged.
     - zr_filter_short_1 and zr_filter_long_1 are ``dont_use`` in Liberty,
       and ``flow/zurad_dont_touch.tcl`` marks every filter instance
       ``set_dont_touch``. ``tests/flow`` places a small block that holds
       one filter of each kind on a path that misses a 0.2 ns clock: with
       the script, ``remove_buffers`` and ``repair_timing`` leave both
       filters in place, and without it ``remove_buffers`` deletes them.
       In ORFS, the hooks of ``flow/orfs/zurad.mk`` keep both filters
       through placement (row 21). Every cell is now ``dont_use``. The
       routed trees will be placed by the same script when they are built.
   * - 2
     - The planned unit test holds the Liberty energies of one A edge to the
       supply integral within 5%, so the tables would include the load
       energy. With 0.3 pF on Y and Z at 1.2 V, the rising output draws
       C·V² = 0.3 pF × 1.44 V² = 432 fJ from VDD. OpenSTA adds ½·C·V² again
       for each switching output net, which nearly doubles the reported
       power.
     - The characteriser (issue 4) books as Liberty energy the supply
       integral less leakage and less ½·C·V² for each switching output load.
       The unit test compares the Liberty energy plus those load terms with
       the supply integral within 5%.
     - ``zurad char`` books the supply integral less the leakage of the two
       steady states and less ½·C·V² for each switching output. The unit
       case and the ``tests/char`` case of row 3 hold that sum, and a
       rising load still short of its rail at the end of the window is
       charged in full.


3. Review of the cell plans
===========================

The cell plans were changed from hand-placed contacts, wires and pins to plans
that name the devices of the schematic (the architecture document,
Section 3.5). A review of that change found four faults. The following table
gives each one with what covers it at this landing.

.. list-table::
   :header-rows: 1
   :widths: 3 36 6 27 28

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
       in what it draws.
     - ``tests/faults/swapped_pair.patch`` exchanges the A and B labels as
       the engine writes them, and ``tests/faults/cut_inner_node.patch``
       leaves the Metal1 route of nz_cd out of the drawing after the plan
       has been checked with it. ``signoff faults`` judges both against lvs
       in the run of ``signoff/zurad.toml``. Each refusal has a unit case in
       ``tests/unit/test_refusals.cpp``, among them the AND-NAND plan with
       the nz_cd route removed. The truth-table halves of both faults fail
       ``spec:truth`` in ``signoff run`` on commit 36918d3, with 2 and 4
       points off their rail.
   * - 14
     - A contact only where a slot's net left its row would have left ny_or,
       py_mid, nz_cd and pz_mid bare, so the clean cell would fail LVS with
       four opens and the cut-node fault would change nothing.
     - medium
     - A contact goes on every slot whose net reaches anything beyond it.
     - The unit case "and-nand2 contacts by net" counts the contacts of every
       net (ny_or 4, nz_cd 4, py_mid 9, pz_mid 6) and finds the five series
       nodes bare. ``signoff lvs`` matches 22 devices and 8 ports.
   * - 15
     - Gate columns that carry no pin could not be joined, and a cut
       transmission-gate column needs two poly contacts in a gap of 620 nm
       that holds 780 nm of contact rules.
     - medium
     - Poly joins are written in the plan and refused where they meet
       another net. Poly contacts are drawn at pins and at Metal1 gate
       routes. Rows narrower than the template keep their outer edge, so
       narrow devices on a cut column open the gap for contacts on the tracks
       gap_low and gap_high.
     - The AND-NAND plan joins its columns with three poly joins and passes
       every layout check. The test plan zr_case_cut_poly_1 in
       ``tests/cases`` (a 0.42 um NMOS and a 0.80 um PMOS on one cut column)
       builds, and ``tests/unit/test_cases.cpp`` finds a contact on each part
       and Gat.b between them. ``signoff drc`` judges a cut column on the
       first library cell that has one (a pending row).
   * - 16
     - The plan said that the column order sets the half spacing. Both rows
       of each half span the same columns in any order, so the spacings
       (1.20 um and 2.94 um) follow from the template's row limits alone.
     - low
     - The row limits set the spacing, and a spacing variant is a template
       parameter.
     - The unit case "and-nand2 half spacing" derives both spacings from the
       row limits of the double-row template, and
       ``tests/readback/test_spacing.py`` measures them on the GDS with a
       KLayout separation check.



4. Review of the routed trees
=============================

The design review document gives four faults of the routed trees of the
architecture document (Section 9), and the second source of the D2RA tree's
delay found a fifth in the Liberty of the D2RA cell (row 24). The following
table gives each one with what covers it at this landing.

.. list-table::
   :header-rows: 1
   :widths: 3 36 6 27 28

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
     - CI runs the study's area, delay, energy and tree tables and prints
       the critical charge columns as not run.
     - The study stage of ``.ci/run`` runs the area, delay, energy and
       leakage tables at both corners and prints its minutes and ngspice
       runs (0.6 minutes for 10 runs on two cores, commit 3699608). It reads
       the strike summary of the full sweep when one is there, and CI, which
       runs only the smoke set into its own folder, prints the three strike
       columns as not run. ``make`` runs the full sweep ahead of the study,
       and ``doc/study.rst`` names the sweep's commit. The tree table comes
       from the trees stage of ``.ci/run`` (``make trees``), which runs
       ahead of the study and prints its minutes, and the study prints it
       at both corners.
   * - 18
     - Tree figures taken from one shared block are dominated by port
       wiring, and move whenever a cell is added to the block.
     - medium
     - Each tree is placed and routed alone, with its pins placed again
       after global placement, and only nets between its own cells count.
     - ``flow/zr_tree.tcl`` places and routes each tree alone at 40%
       utilisation and places its pins again after global placement. Wire
       counts only nets with no port and no driver on them, and the test of
       ``tests/study/test_trees.py`` holds it to the routed segments of the
       tree's DEF, summed apart from OpenROAD (the kit tree's 6 internal nets
       are 32.2 µm in ``make trees`` on the work tree of commit a5827a3,
       against 146.3 µm for the D2RA tree's 12). The routed block no longer
       gives any tree figure.
   * - 19
     - Tree delays timed from ideal port ramps hide each row's leaf input
       load.
     - low
     - Every tree port is driven inside the netlist by a kit sg13g2_inv_1.
     - The netlists of ``flow/trees`` drive every port through a kit
       sg13g2_inv_1 (8 drivers, 16 on the D2RA tree), which
       ``tests/study/test_trees.py`` counts, and OpenSTA times each tree
       from the drivers' inputs at 0.0966 ns.
   * - 20
     - The kit tree would be timed on IHP's Liberty and every rival on the
       project's own, so each ratio would divide the figures of two
       characterisers.
     - low
     - ``zurad char`` also characterises the kit's and2_1, nand2_1 and inv_1
       into a reference Liberty that the tree STA reads.
     - ``make char`` writes ``build/ref/lib/zurad_kitref_*.lib``, never
       shipped, and ``make trees`` times every cell on Liberty from
       ``zurad char``. ``tests/char`` holds the A arc of each reference cell
       at 0.0186 ns and 0.3 pF to the kit's Liberty within 10% (0.6% to
       2.1% at the typical corner). At 0.0966 ns and 0.0234 pF the
       reference is 5.7% to 12.6% faster than the kit's Liberty at both
       corners (the reference Liberty of ``make char`` on the work tree of
       commit a5827a3), which is the spread between two extractions that
       this row guards the ratios against.
   * - 24
     - Each D2RA output had timing arcs from both rails of each input
       pair. In legal operation an output is moved by one rail alone (Y by
       A and C, Z by B and D), and a tree delivers each pair skewed, so
       OpenSTA timed the output from the later rail. On the routed D2RA
       tree this gave 498.6 ps against 443.3 ps in ngspice on the same
       path, outside the 10% of the second source (a work tree of commit
       fda5d51, with the kit cells on the kit's Liberty).
     - medium
     - Liberty gives each D2RA output its function over the rails that move
       it (Y = !(A&C), Z = !(B|D)) with arcs from those rails only, and
       ``zurad char`` derives the rails from the transistor function.
     - The ngspice second source of the D2RA tree's worst delay
       (``tests/study/test_tree_delay.cpp``), 475.4 ps against 457.7 ps
       from OpenSTA (ratio 1.039) on the work tree of commit a5827a3, the
       unit tests of the kept arcs and of the Liberty function, and
       ``signoff liberty``, ``logic`` and ``arcs`` on the regenerated views.


5. Findings of an ORFS run
==========================

A small design of flip-flops, an adder, two D2RA cells with kit inverters on
B and D, a TMR triplet and two short filters was run through ORFS's own
Makefile flow on the ihp-sg13g2 platform, with the library added as a user
adds it. The flow routed without violations, and three faults showed. The
following table gives each one with what covers it at this landing.

.. list-table::
   :header-rows: 1
   :widths: 3 36 6 27 28

   * - No.
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - ORFS deleted both filters without a warning (``RSZ-0026 Removed 2
       buffers`` in global placement), because the Liberty gives X the
       function of A. Neither ``dont_use`` nor a Liberty ``dont_touch``
       stops it, and ``set_dont_touch`` before the power grid leaves the
       filters unpowered, because ``global_connect`` skips dont_touch
       instances (``ODB-0383``).
     - high
     - ``flow/orfs/zurad.mk`` adds the library's views and sets three hooks:
       dont_touch on every filter after synthesis, lifted before the power
       grid and set again after it.
     - ``make orfs-tests`` runs ``tests/orfs`` through ORFS to detailed
       placement. Every filter and D2RA instance is placed, both filters'
       VDD and VSS are connected, no buffer is removed and
       ``check_placement`` is clean. A control run with the hooks emptied
       loses both filters (``RSZ-0026 Removed 2 buffers`` in ``.ci/run`` on
       a clean clone of commit 10e87d0).
   * - 22
     - With the LEF files read in name order, zr_d2ra_andnand2_1.lef came
       ahead of zr_dh_site.lef (``ODB-0186`` unknown site, then
       ``DPL-0036`` detailed placement failed).
     - high
     - The library ships one LEF, ``lef/zurad.lef``, with the site ahead of
       every macro, as the kit ships its cells. The sign-off configuration,
       the routed block and the dont_touch test read it.
     - ``tests/flow/test_lef_order.py`` reads the kit's tech and cell LEF,
       then the library's LEF files in name order, into OpenROAD and
       legalises a D2RA cell with ``detailed_placement`` and a clean
       ``check_placement``. Its control cuts the shipped LEF into a file a
       macro and shows ``ODB-0186`` and ``DPL-0036``. The test first sorted
       the kit's cell LEF in with the library's, so the order followed the
       checkout's path: under ``/check`` the library came ahead of the
       kit's CoreSite (``ODB-0186`` for every single-height cell, CI of
       commit 7036371). The kit's LEF now comes first, as ORFS reads a
       platform ahead of ``ADDITIONAL_LEFS``.
   * - 23
     - Output pins carried no ANTENNADIFFAREA, so the router checked nets
       driven by library cells at the ratio for nets with no diffusion.
       Synthesis also mapped five zr_maj3_1 into the adder's carry chain,
       where the single drive cannot be upsized.
     - medium
     - Output pins carry the drawn source and drain diffusion of their net.
       Every cell is ``dont_use``, with the reason given for each in the
       datasheet (``doc/cells.rst``, Section 6).
     - A unit case of ``tests/unit/test_lef.cpp`` holds Y of zr_nand2_1 to a
       hand sum (0.8608 µm²). The ORFS test requires that synthesis adds no
       ZURAD cell to those of the netlist, over an 8-bit adder.
