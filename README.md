# ZURAD single-event-tolerant cells for IHP SG13G2

ZURAD is a library of logic cells for the IHP SG13G2 process that tolerate single-event transients. The same AND-NAND function is drawn in three rival topologies: D2RA double-rail cells, triple modular redundancy with a majority voter, and a delay-and-guard-gate filter. After extraction, each is compared with the kit's own `sg13g2_nand2_1` and `sg13g2_and2_1` in area, delay and switching energy.

Every cell is generated from C++17 source by the project's own geometry core, which writes GDSII and LEF directly. Schematics are written in SPICE apart from the layout, and `signoff` judges every view.

## 1. Commands

The following commands are given on a fresh machine with the kit in `$PDK_ROOT`.

| Command | Effect |
|---|---|
| `make` | installs what is missing, builds the toolchain and the views, characterises the cells, runs the full strike sweep, routes the trees, runs the study at typ and slow, routes the block, runs the tests and prints the strike and study tables |
| `make test` | unit tests (ctest), the checker on the D2RA schematics, the GDS readback tests, the bench tests on ideal stand-in cells, the second sources of the Liberty, the study, the tree table and the strike charge, the strike smoke set, the library through OpenROAD and ORFS (pytest), the gate-level simulation of the trees, and the datasheet's generator cases and its tables against the committed Liberty |
| `make strike` | `zurad strike`: the full strike sweep of every study row at typ and slow, into `build/strike/` |
| `make study` | `zurad study`: extracts every cell of the study's rows and writes the topology table at typ and slow to `build/study/` |
| `make block` | places and routes the block of `flow/` with OpenROAD and streams its GDS with Magic |

Further targets are `make views` (GDS, the library LEF and layout reports under `build/`), `make extract` (`signoff extract` of every drawn cell and the kit's sg13g2_nand2_1, sg13g2_and2_1 and sg13g2_inv_1 into `build/extracted/`), `make char` (Liberty and Verilog, and the kit reference Liberty under `build/ref/lib/`), `make truth` (the extracted D2RA truth tables), `make check` (the checker on the D2RA schematics), `make cases` (the test plans of `tests/cases` under `build/cases/`), `make trees` (each tree of `flow/trees` placed, routed, extracted and timed alone, under `build/trees/`), `make update-views` (copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`), `make update-study` (copies the study report into `doc/study.rst`), `make strike-smoke` (the strike smoke set of CI), `make strike-bench` (the full strike sweep timed apart, under `build/bench/`), `make char-bench` (one corner characterised with fixed and with adaptive steps, in ngspice CPU seconds, Section 6), `make update-strike` (copies the strike report into `doc/strike.rst`), `make datasheet` (the characterisation tables of `doc/cells.rst`, one a cell with one row a corner, from the committed Liberty of every corner of the specification), `make flow-tests` (the dont_touch and LEF order tests in OpenROAD, and the refusal of the routed goals without `FLOW_HOME`), `make orfs-tests` (the ORFS drop-in test), `make tree-sim` (the gate-level simulation of the trees of `flow/trees`) and `make signoff`.

## 2. Required tools

The project needs the following tools. `tools/install-deps` installs the Debian and PyPI packages, and the kit and the EDA tools are expected on the machine.

| Tool | Use |
|---|---|
| `signoff` | sign-off of every view, `signoff run signoff/zurad.toml` |
| IHP SG13G2 kit (`ihp-sg13g2` in `$PDK_ROOT`) | layers, rules, devices, DRC and LVS decks |
| CMake and g++ 12 | the `zurad` command |
| ccache | compiles through a cache under `build/ccache`, keyed without the folder or the locale, so a copy of the project in another folder (a fault of `signoff`) compiles only what its patch touches; without it the build compiles every file |
| ngspice | characterisation, truth tables, the study and the strike sweep (`zurad char`, `zurad truth`, `zurad study`, `zurad strike`), and called by `signoff` |
| OpenSTA (`sta`), OpenROAD | the routed trees and their timing, the routed block, second source of the study's kit delays, the dont_touch and LEF order tests |
| OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), Yosys | the platform's routing tracks for the routed trees and block, and the ORFS drop-in test of `tests/orfs` |
| Magic, Netgen, KLayout | called by `signoff` |
| Icarus Verilog (`iverilog`, `vvp`) | gate-level simulation of the trees (`make tree-sim`) |
| KLayout Python module, gdstk, pytest | independent GDS readers of the readback tests, and the bench and Liberty tests |

`make`, `make trees` and `make block` stop with a message that names `FLOW_HOME` when it is unset or empty, or holds no `platforms/ihp-sg13g2/make_tracks.tcl`. The makefile refuses them as it is read, before the views, characterisation or OpenROAD run.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## 3. Cells

The following table gives the state of the cells of the first release.

| Cell | Function | Height | State |
|---|---|---|---|
| zr_d2ra_andnand2_1 | D2RA AND-NAND2 (OR-NOR2 by pin exchange) | double | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners, and its extracted truth table at every corner |
| zr_maj3_1 | majority of three, drive 1 | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners |
| zr_filter_short_1 | delay-and-guard-gate filter, short delay | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners, and its stated limits at typ and slow; its rejection misses at fast (pending) |
| zr_nand2_1 | NAND2 for the TMR triplet | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners |
| zr_maj3_2 | majority of three, drive 2 | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners |
| zr_filter_long_1 | delay-and-guard-gate filter, long delay | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners, and its stated limits at typ and slow; its rejection misses at fast (pending) |
| zr_d2ra_xorxnor2_1 | D2RA XOR-XNOR2 | double | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners, and its extracted truth table at every corner |
| zr_d2ra_mux2_1 | D2RA MUX2 | double | schematic only, held to its networks and the checker at switch level; not drawn (pending) |
| zr_inv3_1 | triple-parallel inverter | single | drawn, passes drc, lvs, pex, lef, original, abutment, logic, liberty and arcs at six corners |
| zr_fill_dh_1 | double-height fill | double | drawn, passes drc, lvs, pex, lef, abutment and liberty at six corners (original, logic and arcs judge no cell without devices); placed in the routed block |

Double-height cells sit on the site `zr_dh_site` (0.48 um by 7.56 um, symmetry X Y), with VSS on both outer rails and VDD on the shared middle rail. The Y half is placed in the lower row and the Z half, mirrored, in the upper row.

## 4. Templates and plans

Every cell is drawn from a plan on one of two templates. The template carries the site, the rails, ties, NWell and pSD of the kit's cells, and the tracks, and its numbers are derived in `src/layout/template.cpp` from the SG13G2 rules of `src/tech/sg13g2.hpp`, which a unit test compares with the kit's own technology data. The following table gives the two templates.

| Template | Site | Height | Rails |
|---|---|---|---|
| single_row | CoreSite (kit) | 3.78 um | VSS below, VDD above |
| double_row | zr_dh_site | 7.56 um | VSS, VDD, VSS |

The following table gives the numbers that both templates share, in local y of a half from its VSS rail.

| Figure | Value | Set by |
|---|---|---|
| slot to gate step, least | 0.255 um for a 0.13 um gate, 0.19 um plus half the gate for a longer one | contact to gate (Cnt.f) |
| NMOS row | bottom 0.72 um, top at most 1.44 um | NW.d below the kit's NWell edge |
| PMOS row | top 3.18 um, bottom at least 2.06 um | NW.c above the kit's NWell edge |
| contact tracks | n_low 0.87, n_high 1.29, p_low 2.21, p_mid 2.62, p_high 3.03 um | a contact stub beside a wire on the next track |
| poly contact tracks | gap_low 1.51, gap 1.75, gap_high 1.99 um | Cnt.e and Gat.b |

The engine widens a step where Metal1 of two nets on neighbouring columns would come within M1.b (0.34 um for two wires, 0.365 um for a pin beside a wire), and where a device is narrower than the slot beside it, so that the notch in the Activ keeps Gat.d from its gate. A row may therefore hold devices of several widths, and each column draws the gate length of its devices.

A plan names the devices of `cells/CELL.spice` column by column, one finger a column, with a flip mark, and the engine gives every slot its net and every column its gate net from the schematic. It puts a contact on every track of a slot whose net reaches beyond the slot, unless another net's metal crosses there. Poly joins, cuts, Metal1 routes and pins are written on grid indices and named tracks. A row narrower than the template keeps its outer edge, so a cut column with narrow devices has room for a poly contact on each part. Before anything is written, the engine refuses a plan whose devices disagree on a slot's net, whose gate nets differ along an unbroken poly line, whose joins, pins or routes meet another net, whose net lies in pieces with no route between them, which names a device, width or finger count that the schematic does not hold, or which reaches past the cell edge.

A fill cell is a plan with no device rows, so it holds the template alone: rails, ties, NWell and pSD. zr_fill_dh_1 takes one site, because its 0.48 um by 0.30 um ties exceed the 0.122 um² of Act.d and each holds one contact. Its LEF macro is `CLASS CORE SPACER`, as the kit's fill cells are.

The test plans of `tests/cases` are not library cells: an inverter on CoreSite (zr_case_inv_1) and a transmission gate on a cut poly column of the double row (zr_case_cut_poly_1).

## 5. Layout figures

The following figures were made by `zurad cells` (`build/layout/CELL.json`) and read back by the readback tests. `doc/cells.rst` gives every drawn cell with its devices, wiring and the short filter's stated limits.

| Cell | Size | Area | Half spacing, any | Half spacing, opposite polarity |
|---|---|---|---|---|
| zr_d2ra_andnand2_1 | 4.80 um x 7.56 um | 36.29 um² | 1.20 um | 2.94 um |
| zr_nand2_1 | 1.92 um x 3.78 um | 7.26 um² | | |
| zr_maj3_1 | 4.32 um x 3.78 um | 16.33 um² | | |
| zr_maj3_2 | 4.80 um x 3.78 um | 18.14 um² | | |
| zr_filter_short_1 | 6.24 um x 3.78 um | 23.59 um² | | |
| zr_filter_long_1 | 6.72 um x 3.78 um | 25.40 um² | | |
| zr_d2ra_xorxnor2_1 | 2.88 um x 7.56 um | 21.77 um² | 1.20 um | 2.94 um |
| zr_inv3_1 | 2.40 um x 3.78 um | 9.07 um² | | |
| zr_fill_dh_1 | 0.48 um x 7.56 um | 3.63 um² | | |

## 6. Characterisation

`zurad char` characterises every drawn cell on the netlist that `signoff extract` writes, at the kit's six Liberty corners as the specification gives them, and writes one Liberty file a corner (`lib/zurad_CORNER.lib`, named as the kit's own) and one Verilog model a cell (`verilog/CELL.v`). The following table gives the corners. The cells are specified at 1.2 V within 10%, so the stated limits of the benches hold at typ, slow and fast, and the three 1.5 V corners serve timing, as the kit's do.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 °C | zurad_typ_1p20V_25C.lib |
| slow | mos_ss | 1.08 V | 125 °C | zurad_slow_1p08V_125C.lib |
| fast | mos_ff | 1.32 V | −40 °C | zurad_fast_1p32V_m40C.lib |
| typ_1p50V | mos_tt | 1.50 V | 25 °C | zurad_typ_1p50V_25C.lib |
| slow_1p35V | mos_ss | 1.35 V | 125 °C | zurad_slow_1p35V_125C.lib |
| fast_1p65V | mos_ff | 1.65 V | −40 °C | zurad_fast_1p65V_m40C.lib |

The tables follow the kit's conventions: the 7 by 7 grid of input transition (0.0186 to 2.5074 ns) and load (0.001 to 0.3 pF), delay at 50%, transition at 20% and 80%, and a straight input ramp. A delay table keeps the slowest side state that makes the output follow. Pin capacitance is charge over swing at 0.0966 ns into 0.0234 pF, and leakage is read in every steady input state (the legal ones of a D2RA cell), the gate current of high inputs included.

Each cell and corner is three ngspice decks. The first holds every input group (an input, or an input pair of a D2RA cell that switches together) with its side states and the seven loads, one instance each. Its control block runs two transient analyses an input transition, each from its own operating point, as separate decks would, after the group sources are moved to that transition with `alter`. The leading pin rises and then falls in the first analysis, and falls and then rises in the second, each edge followed by 10 ns of settling. Every edge is therefore simulated once from the operating point of its start state, as after an input held for a long time, and once 10 ns after the opposite edge. Each delay, transition and internal energy entry is taken from the edge that starts at the operating point, or from the edge after the opposite one where that is slower, because an inner node that floats in a held state can start at another level than a recent edge leaves it. The energy of an event follows the edge taken for the output that books it. The second deck holds one instance a group at 0.0234 pF and reads the pin capacitance in one analysis of 0.0966 ns in which the leading pin rises first. Every instance of a deck is evaluated at every step of every analysis, whether its inputs move or not, so the pin instances are kept out of the fourteen analyses of the first deck. The third deck reads the leakage. Setting up the instances of the kit's PSP models is a large share of a small deck's run, so the fourteen analyses share one set-up, and only the vectors that the measures read are saved, because a control block keeps every node otherwise. The steps come from ngspice's own error control, with breakpoints at the ramp corners, `trtol=0.5`, and `chgtol=1e-16` because the default of 10 fC exceeds the whole charge of a 1 fF load. The largest step is a tenth of the ramp, between 200 and 400 ps, which bounds only the flat windows and the slow tails of the largest loads.

`zurad char --stepping fixed` keeps the deck layout and the steps of the two-corner library: a deck for each input group and transition and one for the pins, each from its own set-up, with every step at most a fifth of the ramp, between 2 and 6 ps. Its analyses start as the adaptive ones do. On commit f0b439f, before each edge was also run from its held state, it gave the committed Liberty of that library again at the slow corner, figure for figure (`make char-bench`); the typ corner was not run that way. `make char-bench` characterises one corner (`BENCH_CORNER`, default slow) both ways and prints the ngspice CPU seconds of each, their ratio, the core count, and the largest difference of each kind of figure between the two Liberty files (`tools/char_bench.py`, `tools/liberty_diff.py`). It is a benchmark, not a test.

A fill cell is not simulated and needs no extracted netlist. `zurad char` writes it as the kit writes `sg13g2_fill_1`: a Liberty cell with its area, `cell_footprint : "fill"`, zero leakage, `dont_touch`, `dont_use` and `is_filler_cell`, and a Verilog module with no ports. The datasheet gives it no table.

Liberty energy is the supply integral of an input event less the leakage of its two states and less ½·C·V² for each output that switches, because power tools add ½·C·V² for every output transition. A rising output therefore books about +½·C·V² and a falling one about −½·C·V² beside the internal energy, and their sum over a cycle is the internal energy. The event of a D2RA input pair switches Y and Z at once and is booked once, on the arc from the leading pin (A or C) to Y. Every cell is `dont_use`, so synthesis and the resizer never choose one, and `doc/cells.rst` (Section 6) gives the reason for each.

In legal operation each output of a D2RA cell is moved by one rail of each input pair alone: Y follows A and C, and Z follows B and D, whichever way the other rail goes. Liberty therefore gives Y = !(A&C) and Z = !(B|D), which equal the transistor functions at every legal input, with arcs from those rails only. `zurad char` derives the rail that moves each output from its transistor function and refuses a Liberty function that names other pins or differs at a legal input. With an arc from both rails, OpenSTA would time an output from the later rail of a pair that arrives skewed, which is the rail that does not move it.

The Verilog models give each output as the transistor-level function of every input, faulty points of the D2RA cells included, and their `specify` delays are those of the typ Liberty at 0.0966 ns and 0.0234 pF at every corner, because one model serves all six. Both views are generated and committed, and `signoff rebuilt` compares them with the rebuilt ones.

The same `zurad char` run characterises the kit's sg13g2_and2_1, sg13g2_nand2_1 and sg13g2_inv_1 on their extracted netlists, in the same pool of ngspice runs, into a reference Liberty at each of the six corners (`build/ref/lib/zurad_kitref_CORNER.lib`). The timing of the routed AND-NAND trees reads it for the kit tree, so that the kit tree and the rival trees are timed by the same characteriser and no ratio divides the figures of two characterisers. The reference Liberty is built and never shipped or committed, because a design that uses kit cells times them with the kit's own Liberty. Its library name differs from the shipped one, because OpenSTA reads both in one run. `zurad char --kit CELL ...` writes it alone, for the named kit cells. The tests of `tests/char` hold the A arc of each reference cell at 0.0186 ns and 0.3 pF to the kit's typical Liberty within 10%, rise and fall, and that of sg13g2_nand2_1 to the kit's Liberty of each of the six corners. At that point the kit's own rise and fall differ by 39% to 58%, so a swapped edge fails.

`zurad truth` drives every input point of each D2RA cell twice, at typ and slow, once after all inputs low and once after all inputs high, so that an output left floating keeps a wrong level. Each output must end within 10% of the rail that the model gives, and the checker reads the table: correct points give the complementary function, 0000 gives 11, 1111 gives 00 and every other faulty point an equal pair. `zurad check` runs the same checker on the switch-level table of every D2RA schematic of the library, and a unit test holds the schematic of zr_d2ra_mux2_1, which has no plan yet, the same way. `signoff` runs the truth bench (`zurad truth --signoff`) at every corner of the specification, one bench a D2RA cell, and the study and the strike sweep stay at typ and slow.

The AND-NAND cell also serves as OR-NOR when each pair enters with its rails exchanged, (B, A, D, C) in place of (A, B, C, D), which gives Y = a + c and Z = !(a + c) (Design of CMOS logic gates tolerant of single-event effects for extreme radiation environments, Section 4.2.1). The library registers this pin exchange with the cell, and `doc/cells.rst` (Section 2) gives the map. `zurad check` reads the schematic through it, and `zurad truth` reads the extracted netlist through it once, at typ, into `build/truth/zr_d2ra_andnand2_1_or_nor_typ.csv`. The checker holds that table to OR at Y and NOR at Z.

## 7. Routed block

`make block` places and routes `flow/zr_block.v`, which holds the five AND-NAND trees of Section 8.1 (84 library cells, the kit tree's 8 gates and 48 kit drivers), one zr_d2ra_xorxnor2_1, one zr_maj3_2 and two zr_fill_dh_1, and writes `build/block/zr_block/final.odb`, `final.def` and `final.gds`. The four single-rail trees and the D2RA tree's true rails share the inputs `in0` to `in7`, and the D2RA complements come in on `inb0` to `inb7`. The cells outside the trees take their inputs from the same ports and drive ports of their own. The block uses every drawn row cell of the first release, and `signoff routed` judges it with the kit's DRC and LVS. zr_d2ra_mux2_1 joins it when it is drawn.

`filler_placement` fills single-height gaps only: given zr_fill_dh_1 with the kit's fill cells it placed none, and given it alone it stopped on the first single-height gap (DPL-0002). The block therefore names its double-height fill as instances, which detailed placement puts in the double-height rows, and the kit's fill cells close every other gap.

Both filters are buffers by function, so `flow/zurad_dont_touch.tcl` marks every filter instance `set_dont_touch`. The script must be sourced after `global_connect`, which skips the supply pins of dont_touch instances. `tests/flow` places the short and the long filter tree (14 filters) against a 0.2 ns clock that they cannot meet, and shows that `remove_buffers` and `repair_timing` keep every filter with the script, while `remove_buffers` deletes them without it.

### 7.1 Use in ORFS

The library is shipped as one LEF, `lef/zurad.lef`, with the site ahead of the macros, the Liberty files of `lib/`, and GDS that `make views` builds under `build/gds`. The LEF is read after the kit's `sg13g2_stdcell.lef`, as ORFS reads `ADDITIONAL_LEFS` after the platform's, because its single-height cells name the kit's CoreSite. A design of OpenROAD-flow-scripts on the ihp-sg13g2 platform adds it with the following lines of its `config.mk`, after `PLATFORM` is set.

```make
export PLATFORM = ihp-sg13g2
ZURAD_HOME := /path/to/zurad
include $(ZURAD_HOME)/flow/orfs/zurad.mk
```

The fragment adds the LEF to `ADDITIONAL_LEFS`, the GDS to `ADDITIONAL_GDS` and `zr_dh_site` to `ADDITIONAL_SITES`. It adds one Liberty file to each of the platform's three corners, as the following table gives, and a design is refused when one of them is missing from `lib/`.

| Variable | Liberty | Process, VDD, temperature |
|---|---|---|
| `ADDITIONAL_TYP_LIBS` | `lib/zurad_typ_1p20V_25C.lib` | tt, 1.20 V, 25 °C |
| `ADDITIONAL_SLOW_LIBS` | `lib/zurad_slow_1p08V_125C.lib` | ss, 1.08 V, 125 °C |
| `ADDITIONAL_FAST_LIBS` | `lib/zurad_fast_1p32V_m40C.lib` | ff, 1.32 V, −40 °C |

The platform builds `FAST_LIB_FILES` from the kit's fast Liberty and `ADDITIONAL_FAST_LIBS`, and `LIB_FILES` from the typ list alone. Synthesis always reads `LIB_FILES`. The OpenROAD steps read `LIB_FILES` too, unless the design sets `CORNERS` (for example `export CORNERS = slow fast`). Then ORFS's `scripts/read_liberty.tcl` reads each named corner's list with `read_liberty -corner` in every step that loads the design, from the synthesised netlist through floorplan, placement and routing. The slow and fast Liberty are therefore read only by a design that names those corners. OpenSTA needs every linked cell in each named corner, so a corner without the ZURAD Liberty stops the flow at its first OpenROAD step with STA-1112.

The fragment also sets three hooks of the flow, which keep every filter `dont_touch` from the synthesised netlist through routing while its supplies are connected. The following table gives them.

| Hook | Script | Effect |
|---|---|---|
| `POST_SYNTH_TCL` | `flow/zurad_dont_touch.tcl` | filters dont_touch ahead of the floorplan's `remove_buffers` and timing repair |
| `PRE_PDN_TCL` | `flow/orfs/release_filters.tcl` | dont_touch lifted, so that `global_connect` connects VDD and VSS |
| `POST_PDN_TCL` | `flow/zurad_dont_touch.tcl` | dont_touch set again for placement, clock tree and routing |

A design that sets one of these hooks itself is refused with a message, and its own script must source the named one. `make orfs-tests` runs `tests/orfs/zr_orfs_test.v` through ORFS's Makefile to detailed placement. The design holds an adder and registers beside the D2RA cell with kit inverters on B and D, the TMR triplet with its voter and zr_inv3_1, and both filters. The test requires every drawn instance in the placed netlist, no further ZURAD cell from synthesis, both filters' VDD and VSS connected, no buffer removed and a clean `check_placement`. Its step logs from floorplan to detailed placement must read the typ Liberty of `lib/` and no other. A second run with `CORNERS=slow fast` must read the slow and fast Liberty of `lib/` at their corners in each of those steps and place every drawn instance legally. Its logs must hold no warning or error that names a ZURAD Liberty, and its steps to detailed placement no warning or error code that the first run lacks. ORFS's own `print-FAST_LIB_FILES` on the test design must list the kit's fast Liberty and then the library's. A control run with the hooks emptied on the command line loses both filters in global placement (`RSZ-0026 Removed 2 buffers` in the tests stage of `.ci/run` on a clean clone of commit 10e87d0).

### 7.2 Tree netlists

`flow/trees/trees.py` writes one structural netlist a row, `flow/trees/zr_tree_ROW.v`, and with `--check` it compares the committed files with its output instead. Each netlist is an eight-input AND-NAND tree of seven gates in three levels, which gives the NAND of its inputs at `y` and the AND at `z`. Every port `inN` drives a kit sg13g2_inv_1 inside the netlist, whose output is the tree input `aN`, and the D2RA tree also has ports `inbN` for the complement rail `abN`.

`make tree-sim` simulates every tree in Icarus Verilog (`tests/trees/run_trees.py` with `tests/trees/tree_tb.v`) on the kit's Verilog model where it lies in `$PDK_ROOT` and on the models of `verilog/` with their `specify` delays. Each vector is held for 10 ns, and nothing is taken from `build/`. The following table gives the checks.

| Tree | Vectors | Required at the root |
|---|---|---|
| every row | the 256 legal input vectors | y is the NAND and z the AND of a0 to a7 |
| D2RA | one input pair held at 00 or 11 for each of the 128 legal vectors of the other seven inputs (2048) | y equals z |

A wrong vector fails the run with a line that names the tree, the vector and both outputs. The runner also fails when a tool, the testbench, a netlist or a model file is missing. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for cells of the kit model that no tree places, and every kit path delay is 0.0, so the runner drops those lines. A message inside a placed cell fails the tree. The tests of `tests/trees` cover the missing model files, these messages on a stand-in kit model and the generator check. The planted faults `tree_swapped_rails` (true and complement inputs of one D2RA gate exchanged) and `tree_wrong_cell` (an sg13g2_or2_1 in place of one AND2 of the kit tree) are fault entries of the sign-off, which must see `make tree-sim` fail.

## 8. Study

`zurad study` answers the project's question for every topology: what an AND-NAND that gives NAND (Y) and AND (Z) costs beside the kit's sg13g2_nand2_1 and sg13g2_and2_1. It extracts every cell of every row with `signoff extract`, drives each input through a kit sg13g2_inv_1 from a 0.0966 ns ramp, loads each output with 0.0234 pF and runs one ngspice deck a row and corner. The following table gives the rows.

| Row | Cells |
|---|---|
| kit | sg13g2_nand2_1, sg13g2_and2_1 |
| D2RA | zr_d2ra_andnand2_1 |
| TMR | three zr_nand2_1, zr_maj3_1, zr_inv3_1 |
| filter short | zr_nand2_1, zr_filter_short_1, zr_inv3_1 |
| filter long | zr_nand2_1, zr_filter_long_1, zr_inv3_1 |

Each deck switches a and c through six events, so each input makes the outputs rise and fall once and all four input states are held. Delays run from the middle of a driver's ramp to the crossing of VDD/2 inside that event's 4 ns window, energy is the charge from both supplies less the leakage of the states held, input capacitance is the charge through a zero-volt source at each row input over VDD, and leakage is read on four static copies of the row, with the gate current of high inputs as Liberty books it. `build/study/` holds `study.csv` (the table with ratios to the kit row), `delays.csv` (every delay) and `study.rst`, which `make update-study` copies to `doc/study.rst`. The tests of `tests/study` hold the kit row's delays to OpenSTA on the kit's Liberty within 10%, rise and fall, its input capacitance to the kit's Liberty within 10% and its leakage within 20%, the area to the LEF sizes and the devices to the schematics, and the energy of a plain 0.2 pF capacitor to C·V² within 5%.

### 8.1 Routed trees

The cell table gives the cost of one gate. The trees give the cost once the gates of a topology are placed, wired to one another and routed. Each row is built as the eight-input AND-NAND tree of Section 7.2, and the following table gives the gate of each tree and what the next level reads.

| Tree | One gate | The next level reads |
|---|---|---|
| kit | sg13g2_and2_1, with sg13g2_nand2_1 beside it at the root | the AND output |
| D2RA | zr_d2ra_andnand2_1 | Z as the true input, Y as its complement |
| TMR | three zr_nand2_1, zr_maj3_1 and zr_inv3_1 | the inverter's output |
| filter short | zr_nand2_1, zr_filter_short_1 and zr_inv3_1 | the inverter's output |
| filter long | zr_nand2_1, zr_filter_long_1 and zr_inv3_1 | the inverter's output |

`make trees` places and routes each tree alone with `flow/zr_tree.tcl`, at 40% utilisation for every row, with the same power grid as the block. The pins are placed again after global placement, so each port sits beside its driver. OpenROAD extracts a SPEF with the platform's RCX rules (`rcx_patterns.rules`), and `flow/zr_tree_sta.tcl` times the tree in OpenSTA at both corners. Every driver input has a transition of 0.0966 ns and each root output a load of 0.0234 pF. Every cell is timed on Liberty from `zurad char` on its `signoff extract` netlist, the kit's cells on the reference Liberty of Section 6, so that no ratio divides the figures of two characterisers. `build/trees/ROW/` holds `tree.txt` (cells, cell area, internal nets and their routed length), `sta_typ.txt` and `sta_slow.txt` (the slowest path of every edge pair and the worst one) and the report of the worst path.

`zurad study` reads these files before any deck and adds the tree table at typ and slow to `study.txt` and `study.rst`, and writes `build/study/trees.csv`. Its columns are the cell area without the drivers, the routed length of the nets between the tree's own cells, and the worst delay from a driver input to either root output, each with its ratio to the kit tree. A missing or garbled file, a row without its tree and trees placed at different utilisations stop the study.

The tests of `tests/study` hold the cell area to the LEF sizes of the netlist's cells, drivers left out, and the wire to a sum of the routed segments of the DEF, read apart from OpenROAD, within 0.01 µm a net. The worst delay of the routed D2RA tree has a second source in ngspice. The worst line of `build/trees/d2ra/sta_typ.txt` names an input, an output and their edges, and an ngspice deck is built from `flow/trees/zr_tree_d2ra.v` on the extracted netlists at the typical corner. Every net carries its SPEF total capacitance to ground, coupling included, and Y and Z are loaded with 0.0234 pF. The named input and its pair partner ramp in opposite directions at the same time, and every other pair is held true. The delay from the middle of the ramp to the output's crossing of VDD/2 must be within 10% of the OpenSTA figure.

## 9. Strike sweep

`zurad strike` finds what charge upsets each topology. It reads the extracted netlist of every cell of every study row and strikes every node that touches device diffusion, supplies left out, with the double-exponential current of Design of CMOS logic gates tolerant of single-event effects for extreme radiation environments, Section 5.2.3 (Equation 5.1). The current is an ngspice EXP source with equal delays. Its collection constant (tau1) is 200 ps and its track constant (tau2) 50 ps, set once beside the study's stimulus and printed with every table. Each case strikes one node. Charge collected by two nodes at once is not simulated. An n-diffusion node loses the charge and a p-diffusion node gains it, and a node with both is struck in both senses. The row inputs are held by ideal sources in each of the four steady states, which are the legal ones on the D2RA row. After the study rows the sweep strikes the TMR row again with zr_maj3_2 as its voter, and zr_d2ra_xorxnor2_1 alone as a row of its own, whose outcomes are read against XNOR at Y. The sweep also holds the eight states of a MUX2 row and its selected input, for zr_d2ra_mux2_1 once it is drawn. Each output drives 0.0234 pF, as in the study, and the outputs are watched for 3 ns from the strike at 0.2 ns.

The following table gives the outcomes. An output crosses when it passes VDD/2, taken as a straight line between samples.

| Outcome | D2RA row (output pair) | Single-rail rows |
|---|---|---|
| masked | neither output crosses | neither output crosses |
| detected | one output crosses at some time, and never both at once | not possible |
| undetected | both outputs are crossed at one time | either output crosses |

Each case takes the ladder 1, 3, 10, 30, 100, 300 and 1000 fC, then 6 rounds of bisection on the logarithm of the charge between the last masked and the first unmasked rung. On the D2RA row a second bisection runs between the last rung short of undetected and the first undetected one, in the same rounds. Every case of one row, state and corner is a copy of the row in one deck, so a round is one ngspice run, and every row, state and corner is a chain of 7 runs on a shared pool of workers. A case whose outcome is better at a higher charge is listed as non-monotonic.

Each row and corner gets three figures: the worst critical charge (the least charge that is not masked, over every case), the least undetected charge or "none up to 1000 fC", and the count of undetected cases. The D2RA row also prints the two half spacings of its cell from the layout report. `build/strike/` holds `summary.csv`, `cases.csv` (every case with its trials), `undetected.csv` (every undetected case), one case list a row and corner (`ROW_CORNER.csv`), `strike.txt` and `strike.rst`, which `make update-strike` copies to `doc/strike.rst`, with every undetected case listed. `zurad study` reads `summary.csv` of the full sweep when it is there, and prints "not run" otherwise.

CI runs a fixed smoke set, the kit and D2RA rows in the state a=1 c=1 at the typical corner (14 ngspice runs), into `build/strike/smoke/`, and prints its minutes. The full sweep runs in `make` and `make strike`, and `make strike-bench` times it apart. The tests of `tests/strike` strike a node held only by 10 fF with 5 fC and require 0.5 V within 5%, down from 1.2 V in the n sense and up from 0 V in the p sense, with the sensed charge within 1%. They also stop the sweep on an ngspice that crashes, on a garbled waveform file and on a run that writes none. The unit tests hold the classifier to recorded waveforms of each outcome (`tests/cases/strike`, written by `record.sh`) and to pairs 1 mV either side of VDD/2.

## 10. Folders

| Folder | Contents |
|---|---|
| src/, tools/ | the C++ library and the `zurad` command |
| cells/ | schematics written directly in SPICE |
| benches/ | SPICE benches of the stated limits (filter_short, filter_long, filter_hold) |
| flow/ | the routed block (structural Verilog, OpenROAD Tcl, Magic Tcl), the tree netlists of `flow/trees` with their generator, the dont_touch script and the ORFS drop-in of `flow/orfs` |
| lef/ | the committed library LEF, generated by `zurad cells` and compared with the rebuilt one |
| lib/, verilog/ | committed Liberty and Verilog views, generated by `zurad char` and compared with the rebuilt ones |
| signoff/ | `zurad.toml` and the pending list |
| tests/ | unit tests, readback tests, bench tests (`tests/benches/`), Liberty second sources (`tests/char/`), the Liberty comparison and the characterisation benchmark's reader (`tests/char_tools/`), the datasheet generator (`tests/datasheet/`), study second sources (`tests/study/`), strike runs (`tests/strike/`), the dont_touch, LEF order and FLOW_HOME tests (`tests/flow/`), the ORFS drop-in test (`tests/orfs/`), the tree simulation (`tests/trees/`), test plans, stand-in cells and recorded strike waveforms (`tests/cases/`), Table 3.1 of the thesis (`tests/fixtures/`), fault patches (`tests/faults/`) |
| doc/ | the cell datasheet, the study report (generated by `zurad study`), the strike report (generated by `zurad strike`) and the design review table |
