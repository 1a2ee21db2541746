=====================================
ZURAD cells: views, timing and limits
=====================================

The library holds the D2RA AND-NAND2 and XOR-XNOR2 and the single-height
cells of the two rival topologies: the NAND2 and the majority voters (drive
1 and 2) of the TMR triplet, the short and the long delay-and-guard-gate
filter, and the triple-parallel inverter that gives the rivals their true
output. A double-height fill closes the D2RA rows. The D2RA MUX2 has its
schematic (Section 5.3) but no layout yet. Every drawn cell comes from
``zurad cells`` and a plan that names the devices of its schematic. The
figures of Sections 1 to 3 come from ``signoff run signoff/zurad.toml`` on
the netlists that ``signoff`` extracts from the drawn layout (commit
310dfda, 8 cores, for the first four cells, the signoff stage of
``.ci/run`` on commit 3699608 for zr_inv3_1 and zr_filter_long_1, and
the whole ``signoff run`` on commit e73699a, 8 cores, for zr_maj3_2,
zr_d2ra_xorxnor2_1 and zr_fill_dh_1), and
Sections 3.2, 4 and 5 name their own runs. The topology comparison is the
study report, ``doc/study.rst``.


1. Cells
========

The following table gives the size of each drawn cell, its device count and
the wiring capacitance that ``signoff pex`` extracts. Every cell passes drc,
lvs, pex, lef, original and abutment.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 14 10 8 8

   * - Cell
     - Function
     - Site
     - Size (µm)
     - Area (µm²)
     - Devices
     - Wiring (fF)
   * - zr_d2ra_andnand2_1
     - D2RA AND-NAND2, Y = !(A·C), Z = A·C
     - zr_dh_site
     - 4.80 × 7.56
     - 36.288
     - 22
     - 6.19
   * - zr_d2ra_xorxnor2_1
     - D2RA XOR-XNOR2, Y = !(A ⊕ C), Z = A ⊕ C
     - zr_dh_site
     - 2.88 × 7.56
     - 21.773
     - 16
     - 4.42
   * - zr_nand2_1
     - Y = !(A·B)
     - CoreSite
     - 1.92 × 3.78
     - 7.258
     - 4
     - 1.23
   * - zr_maj3_1
     - X = A·B + A·C + B·C
     - CoreSite
     - 4.32 × 3.78
     - 16.330
     - 14
     - 3.29
   * - zr_maj3_2
     - X = A·B + A·C + B·C, drive 2
     - CoreSite
     - 4.80 × 3.78
     - 18.144
     - 16
     - 3.64
   * - zr_filter_short_1
     - X = A, pulses under the rejection width removed
     - CoreSite
     - 6.24 × 3.78
     - 23.587
     - 16
     - 5.20
   * - zr_filter_long_1
     - X = A, pulses under the rejection width removed
     - CoreSite
     - 6.72 × 3.78
     - 25.402
     - 16
     - 5.43
   * - zr_inv3_1
     - Y = !A, three inverters in parallel
     - CoreSite
     - 2.40 × 3.78
     - 9.072
     - 6
     - 1.54
   * - zr_fill_dh_1
     - fill with substrate and well ties
     - zr_dh_site
     - 0.48 × 7.56
     - 3.629
     - 0
     - 0.05

The kit's sg13g2_nand2_1 is also 1.92 µm wide. The majority voter is an
inverting majority of three two-high stacks, drawn in NMOS and PMOS alike
because the function is self-dual, followed by an inverter. zr_maj3_2 keeps
the stacks of zr_maj3_1 and gives the output inverter a second finger
(NMOS 2 × 0.72 µm, PMOS 2 × 1.12 µm), as the kit's drive-2 cells do. The
finger takes one more column at the cell's left edge and shares the X slot
with the first, so the cell grows by one site (11%) for two transistors.

The two halves of zr_d2ra_xorxnor2_1 are AOI22 gates of one circuit
(Design of CMOS logic gates tolerant of single-event effects for extreme
radiation environments, Section 4.2.2): Y pulls down through A·D + B·C and
Z through A·C + B·D. Both halves take the gate order A, D, B, C, so each
input is one poly line through all four rows. The Z half's A-C stack takes
the slots at both ends of its row, joined in Metal1, which keeps the cell on
six sites where a fifth column would need seven. At 1.36 µm² a transistor it
matches the kit's sg13g2_a22oi_1, against 1.45 µm² for sg13g2_xor2_1.

zr_fill_dh_1 holds no device. Its rails, NWell, pSD and ties (p+ under both
VSS rails, n+ under the VDD rail) are those of the double-height template,
and each 0.48 µm by 0.30 µm tie holds one contact and exceeds the least
active area of 0.122 µm² (Act.d), so one site is enough.

zr_inv3_1 is the inverter of the thesis, Section 4.3.3: three inverters
share the input and the output, so a strike on one of them meets the drive
of the other two. Its three fingers share diffusion (VSS, Y, VSS, Y), and
five sites is the least that the rules allow, between the kit's
sg13g2_inv_2 (four) and sg13g2_inv_4 (six).


2. Pins
=======

The single-height cells use the kit's pin names, with X for a
non-inverting output. Every pin is Metal1 and holds a Via1.

.. list-table::
   :header-rows: 1
   :widths: 22 26 20 32

   * - Cell
     - Inputs
     - Output
     - Supplies
   * - zr_nand2_1
     - A, B
     - Y
     - VDD, VSS
   * - zr_maj3_1
     - A, B, C
     - X
     - VDD, VSS
   * - zr_maj3_2
     - A, B, C
     - X
     - VDD, VSS
   * - zr_filter_short_1
     - A
     - X
     - VDD, VSS
   * - zr_filter_long_1
     - A
     - X
     - VDD, VSS
   * - zr_inv3_1
     - A
     - Y
     - VDD, VSS

The D2RA cells take every input as a complementary pair and drive the
complementary pair Y (inverting) and Z (true). Input 00…0 gives 11, input
11…1 gives 00, and every other input with a broken pair gives an equal pair
(Section 5). The following table gives their pins and their functions at
correct inputs.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Cell
     - Input pairs
     - Y
     - Z
   * - zr_d2ra_andnand2_1
     - A, B = !A; C, D = !C
     - !(A·C)
     - A·C
   * - zr_d2ra_xorxnor2_1
     - A, B = !A; C, D = !C
     - !(A ⊕ C)
     - A ⊕ C
   * - zr_d2ra_mux2_1 (not drawn yet)
     - A, B = !A (data 0); C, D = !C (data 1); S, T = !S (select)
     - !(S ? C : A)
     - S ? C : A

The AND-NAND cell is also the library's OR-NOR gate (Design of CMOS logic
gates tolerant of single-event effects for extreme radiation environments,
Section 4.2.1). Each input pair enters with its rails exchanged, and the
outputs exchange their sense. The following table gives the map for an
OR-NOR of a and c.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - OR-NOR signal
     - Cell pin
     - Function
   * - a, !a
     - B, A
     - input pair
   * - c, !c
     - D, C
     - input pair
   * - a + c
     - Y
     - OR
   * - !(a + c)
     - Z
     - NOR

``zurad check`` reads the schematic through this map and ``zurad truth``
reads the extracted netlist through it once, at typ, and the checker holds
both tables to OR at Y and NOR at Z. The Liberty arcs stay those of the
cell's pins, so Y is timed from A and C, which carry !a and !c.

The library ships one LEF, ``lef/zurad.lef``, with the site zr_dh_site ahead
of every macro, as the kit ships its own cells. A flow that reads LEF files
in name order therefore meets the site before the D2RA cell that names it.
Inputs carry the gate area on their net (ANTENNAGATEAREA) and outputs the
source and drain diffusion on their net (ANTENNADIFFAREA), both on Metal1,
so the router checks a net driven by a library cell with the diffusion that
protects it. Diffusion is the drawn Activ outside GatPoly on islands that
hold a contact of the net, and a node inside a stack has none. The
following table gives the figures of ``lef/zurad.lef`` as ``zurad cells``
wrote it at commit ece0e18, and at commit ca4415d for zr_maj3_2 and
zr_d2ra_xorxnor2_1.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Cell
     - Gate area, inputs (µm²)
     - Diffusion area, outputs (µm²)
   * - zr_d2ra_andnand2_1
     - A 0.7176, B 0.4784, C 0.7176, D 0.7176
     - Y 1.3496, Z 0.8224
   * - zr_d2ra_xorxnor2_1
     - A 0.4784, B 0.4784, C 0.4784, D 0.4784
     - Y 0.9152, Z 1.0352
   * - zr_nand2_1
     - A 0.2392, B 0.2392
     - Y 0.8608
   * - zr_maj3_1
     - A 0.4784, B 0.4784, C 0.4784
     - X 0.8280
   * - zr_maj3_2
     - A 0.4784, B 0.4784, C 0.4784
     - X 0.9016
   * - zr_filter_short_1
     - A 0.6734
     - X 0.8280
   * - zr_filter_long_1
     - A 0.8084
     - X 0.8280
   * - zr_inv3_1
     - A 0.7176
     - Y 1.3248

The unit test of ``tests/unit/test_lef.cpp`` holds Y of zr_nand2_1 to a hand
sum: the NMOS drain end of 0.34 µm by 0.72 µm and the shared PMOS drain of
0.55 µm by 1.12 µm give 0.2448 + 0.6160 = 0.8608 µm², the figure written.
The kit's sg13g2_nand2_1 gives 0.6772 µm².


3. Filters
==========

3.1 Circuit
-----------

Both filters have the same circuit. A feeds a two-stage delay chain and a guard gate. The guard gate is a static
C-element on A and the delayed copy (net ``delay``), so its output ``guard``
follows A only when both agree, and a weak keeper holds ``guard`` while they
disagree. An inverter drives X, so the cell is a buffer at steady state. A
pulse shorter than the chain delay never reaches both inputs at once and
leaves X alone. The following table gives the devices of the schematics
(``cells/zr_filter_short_1.spice`` and ``cells/zr_filter_long_1.spice``), with
the long filter's sizes in the second line where they differ.

.. list-table::
   :header-rows: 1
   :widths: 20 24 18 18 20

   * - Stage
     - Devices
     - NMOS W/L (µm)
     - PMOS W/L (µm)
     - Output net
   * - delay, first
     - XMDN1, XMDP1
     - 0.15 / 0.30, long 0.15 / 0.60
     - 0.50 / 0.30, long 0.40 / 0.60
     - delay_b
   * - delay, second
     - XMDN2, XMDP2
     - 0.72 / 0.13, long 0.72 / 0.40
     - 1.12 / 0.13, long 1.12 / 0.40
     - delay
   * - guard gate
     - two stacks, XMGN1 to XMGN4, XMGP1 to XMGP4
     - 0.72 / 0.13
     - 1.12 / 0.13
     - guard
   * - keeper
     - XMKN, XMKP
     - 0.15 / 0.50
     - 0.15 / 0.50
     - guard
   * - output
     - XMON, XMOP
     - 0.72 / 0.13
     - 1.12 / 0.13
     - X

The narrow, long first stage sets the rejection width. Its output carries only
a few fF, so wiring on ``delay_b`` moves the rejection by about 19 ps a fF at
the typical corner. Two guard stacks in parallel keep the 400 ps pulse close
to its width at the slow corner, where the pulse overlaps its delayed copy
for only about 90 ps. The long filter lengthens the gates of both chain
stages, because a longer first stage that charges the larger gate of a
longer second stage gives more delay per µm of cell width than further
stages. Its first-stage PMOS is narrower, to even the two senses at the slow
corner. The long filter takes 14 sites against 13 for the short one.

3.2 Stated limits
-----------------

The benches ``benches/filter_short.sp``, ``benches/filter_long.sp`` and
``benches/filter_hold.sp`` drive each cell from ideal ramps of 18.6 ps into a
0.0234 pF load, in both senses: a high-going pulse from a low steady state
and a low-going pulse from a high one. The short bench finds the rejection
width by bisection to 1.4 ps, and the long bench to 1.7 ps, and both err low.
The hold bench holds the net ``delay`` at the old level of A for 100 ns after
A steps, so both cells hold through the same keeper and output stage, and
their drifts agree. The limits bind at typ, slow and fast, and the 1.5 V
corners print their figures only.

The following table gives the worst of both senses at each corner: the least
rejected width, the least and greatest output width, and the greatest drift.
The figures come from ``signoff run signoff/zurad.toml`` on commit dc913bd
(8 cores), read from its ``spec/values.csv``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 10

   * - Figure
     - Limit
     - typ
     - slow
     - fast
     - typ_1p50V
     - slow_1p35V
     - fast_1p65V
   * - short, widest rejected pulse (ps)
     - at least 150
     - 185.4
     - 308.4
     - 122.5
     - 134.8
     - 201.8
     - 93.8
   * - short, width of a 400 ps pulse at X (ps)
     - 320 to 480
     - 392.0 to 407.2
     - 382.6 to 395.8
     - 391.8 to 408.1
     - 395.4 to 404.5
     - 383.6 to 414.1
     - 399.2 to 400.7
   * - short, drift of X from its rail over 100 ns (%)
     - at most 10
     - 0.35
     - 0.37
     - 0.31
     - 0.31
     - 0.34
     - 0.28
   * - long, widest rejected pulse (ps)
     - at least 400
     - 483.9
     - 808.6
     - 325.0
     - 376.2
     - 574.5
     - 268.6
   * - long, width of a 1000 ps pulse at X (ps)
     - 800 to 1200
     - 974.5 to 1021.9
     - 929.8 to 947.2
     - 980.8 to 1019.0
     - 991.0 to 1008.5
     - 953.2 to 1027.5
     - 995.4 to 1004.6
   * - long, drift of X from its rail over 100 ns (%)
     - at most 10
     - 0.35
     - 0.37
     - 0.31
     - 0.31
     - 0.34
     - 0.28

Both filters miss their rejection at fast (122.5 ps against 150, and
325.0 ps against 400), where the two-stage chain that sets the rejection is
quickest. The least rejected width spreads 2.52 times (short) and 2.49
times (long) from fast to slow, while the two limits leave 400/150 = 2.67
and 1000/400 = 2.5 less the guard gate's overlap, so a plain chain cannot
hold both rows. The rows stand in
``signoff/pending`` until the filters are redrawn with a delay element that
spreads less.


4. Characterisation
===================

``zurad char`` characterises every drawn cell on its extracted netlist at the
kit's six Liberty corners, and ``signoff liberty``, ``logic`` and ``arcs``
pass on the Liberty and Verilog views at each of them. The following tables
give the figures of the Liberty at the study point of the topology
comparison, an input transition of 0.0966 ns and a load of 0.0234 pF, one
table a cell and one row a corner. Input capacitance is the largest of the
input pins, and delay is the slowest arc of the cell, each with its pin or
arc. Energy is the internal energy of one rise and one fall of the named
input (the supply integral less leakage and less ½·C·V² for each switching
output), and leakage is the mean over the steady input states. The tables
are generated by ``make datasheet`` from the Liberty committed with commit
4eee5bd, which ``zurad char`` wrote with its adaptive decks (198 ngspice
runs on 8 workers of an 8-core machine, 409.9 s).

.. Generated by tools/datasheet.py (make datasheet) from the Liberty of every corner. Do not edit.

.. list-table:: zr_d2ra_andnand2_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 7.14 (C)
     - 200.4 (C to Y)
     - 160.6 (B to Z)
     - 13.70 (A pair)
     - 321
   * - slow
     - 6.90 (C)
     - 299.2 (B to Z)
     - 243.2 (B to Z)
     - 11.36 (A pair)
     - 1412
   * - fast
     - 7.58 (C)
     - 136.3 (C to Y)
     - 119.8 (B to Z)
     - 16.35 (A pair)
     - 855
   * - typ_1p50V
     - 7.39 (C)
     - 144.9 (C to Y)
     - 115.2 (B to Z)
     - 21.62 (A pair)
     - 1049
   * - slow_1p35V
     - 7.13 (C)
     - 204.2 (C to Y)
     - 164.5 (B to Z)
     - 17.99 (A pair)
     - 2266
   * - fast_1p65V
     - 7.73 (C)
     - 103.7 (C to Y)
     - 91.1 (B to Z)
     - 27.93 (A pair)
     - 3664

.. list-table:: zr_maj3_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 6.00 (A)
     - 192.6 (B to X)
     - 208.6 (A to X)
     - 20.85 (C)
     - 231
   * - slow
     - 5.81 (A)
     - 290.2 (B to X)
     - 318.9 (B to X)
     - 17.12 (C)
     - 1025
   * - fast
     - 6.26 (A)
     - 138.0 (B to X)
     - 143.6 (A to X)
     - 25.32 (C)
     - 599
   * - typ_1p50V
     - 6.10 (A)
     - 138.0 (B to X)
     - 149.0 (B to X)
     - 32.94 (C)
     - 742
   * - slow_1p35V
     - 5.89 (A)
     - 196.5 (B to X)
     - 214.8 (B to X)
     - 26.69 (C)
     - 1626
   * - fast_1p65V
     - 6.35 (A)
     - 102.9 (B to X)
     - 107.8 (B to X)
     - 41.82 (C)
     - 2562

.. list-table:: zr_filter_short_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 7.19 (A)
     - 296.9
     - 312.2
     - 50.88
     - 309
   * - slow
     - 6.89 (A)
     - 470.9
     - 473.4
     - 40.33
     - 1212
   * - fast
     - 7.58 (A)
     - 200.6
     - 217.7
     - 63.63
     - 811
   * - typ_1p50V
     - 7.43 (A)
     - 217.3
     - 221.8
     - 80.72
     - 1015
   * - slow_1p35V
     - 7.13 (A)
     - 326.9
     - 321.0
     - 63.87
     - 1893
   * - fast_1p65V
     - 7.77 (A)
     - 153.4
     - 162.8
     - 102.04
     - 3412

.. list-table:: zr_nand2_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 3.08 (A)
     - 120.7 (B to Y)
     - 156.6 (B to Y)
     - 5.89 (B)
     - 73
   * - slow
     - 2.97 (A)
     - 167.6 (B to Y)
     - 239.1 (B to Y)
     - 4.96 (B)
     - 309
   * - fast
     - 3.21 (A)
     - 89.3 (B to Y)
     - 115.1 (A to Y)
     - 7.14 (B)
     - 165
   * - typ_1p50V
     - 3.13 (A)
     - 92.6 (B to Y)
     - 110.6 (A to Y)
     - 9.63 (B)
     - 213
   * - slow_1p35V
     - 3.03 (A)
     - 122.5 (B to Y)
     - 158.8 (B to Y)
     - 7.77 (B)
     - 492
   * - fast_1p65V
     - 3.24 (A)
     - 70.7 (B to Y)
     - 87.8 (A to Y)
     - 12.69 (B)
     - 668

.. list-table:: zr_maj3_2
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 6.00 (A)
     - 173.0 (B to X)
     - 196.5 (B to X)
     - 26.77 (C)
     - 288
   * - slow
     - 5.78 (A)
     - 260.0 (B to X)
     - 296.3 (C to X)
     - 21.74 (C)
     - 1326
   * - fast
     - 6.25 (A)
     - 126.4 (B to X)
     - 135.8 (B to X)
     - 32.87 (C)
     - 705
   * - typ_1p50V
     - 6.10 (A)
     - 123.3 (B to X)
     - 139.8 (B to X)
     - 42.77 (C)
     - 895
   * - slow_1p35V
     - 5.89 (A)
     - 174.4 (B to X)
     - 198.8 (B to X)
     - 34.26 (C)
     - 2098
   * - fast_1p65V
     - 6.35 (A)
     - 94.4 (B to X)
     - 101.7 (B to X)
     - 55.05 (C)
     - 2994

.. list-table:: zr_filter_long_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 8.70 (A)
     - 600.7
     - 628.3
     - 59.95
     - 488
   * - slow
     - 8.26 (A)
     - 982.8
     - 979.7
     - 46.97
     - 2069
   * - fast
     - 9.30 (A)
     - 405.9
     - 429.9
     - 76.40
     - 1296
   * - typ_1p50V
     - 9.05 (A)
     - 460.2
     - 457.7
     - 97.60
     - 1631
   * - slow_1p35V
     - 8.64 (A)
     - 718.3
     - 688.8
     - 76.41
     - 3149
   * - fast_1p65V
     - 9.66 (A)
     - 327.8
     - 329.8
     - 125.67
     - 5421

.. list-table:: zr_d2ra_xorxnor2_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 5.10 (D)
     - 208.2 (C to Y)
     - 163.7 (A to Y)
     - 15.18 (C pair)
     - 259
   * - slow
     - 4.85 (D)
     - 311.9 (A to Z)
     - 250.8 (C to Y)
     - 12.61 (C pair)
     - 1353
   * - fast
     - 5.31 (D)
     - 138.5 (C to Y)
     - 121.9 (A to Y)
     - 18.73 (C pair)
     - 592
   * - typ_1p50V
     - 5.18 (D)
     - 146.9 (C to Y)
     - 117.3 (A to Y)
     - 24.74 (C pair)
     - 772
   * - slow_1p35V
     - 5.01 (D)
     - 211.7 (C to Y)
     - 167.7 (A to Y)
     - 20.11 (A pair)
     - 2135
   * - fast_1p65V
     - 5.41 (D)
     - 104.7 (C to Z)
     - 92.6 (A to Y)
     - 31.71 (C pair)
     - 2483

.. list-table:: zr_inv3_1
   :header-rows: 1
   :widths: 14 18 20 20 16 12

   * - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - typ
     - 8.77 (A)
     - 69.8
     - 66.4
     - 8.31
     - 172
   * - slow
     - 8.38 (A)
     - 89.8
     - 85.8
     - 6.95
     - 903
   * - fast
     - 9.15 (A)
     - 51.8
     - 51.3
     - 11.41
     - 319
   * - typ_1p50V
     - 8.91 (A)
     - 52.0
     - 48.1
     - 16.07
     - 460
   * - slow_1p35V
     - 8.59 (A)
     - 68.3
     - 64.9
     - 11.29
     - 1418
   * - fast_1p65V
     - 9.22 (A)
     - 38.3
     - 36.6
     - 28.65
     - 1295

.. End of the part generated by tools/datasheet.py.

Each D2RA output is timed from the rail that moves it. In legal operation Y
follows A and C alone, and Z follows B and D alone, so the Liberty gives
Y = !(A·C) and Z = !(B + D), equal to the transistor functions at every
legal input, with arcs from those rails only. The Verilog model keeps the
transistor functions, faulty points included. An arc from both rails would
let OpenSTA time an output from the later rail of a skewed pair, which does
not move it (design review row 24).

The D2RA pins switch in pairs, so the energy of an A edge includes the
charge of pin B and both outputs, and it is booked on the arc from A to Y
alone. The input capacitance of the pair A and B is 11.6 fF at the typical
corner, against 3.1 fF for an input of zr_nand2_1.

Each cell and corner is characterised in three decks, one for the arcs,
whose control block runs two analyses a slew, one from each state of the
leading pin, one for the pin capacitance and one for the leakage, with
ngspice's own error control (README, Section 6). The whole library at six
corners took 3259.6 ngspice CPU seconds on commit 816f3b3 (``zurad char
--jobs 8`` on 8 cores).

``make char-bench`` on commit 816f3b3, eight workers on eight cores,
characterised the slow corner in 3439.8 ngspice CPU seconds with the fixed
steps and in 496.3 with the adaptive decks, 6.93 times less. Against the
fixed steps every delay of both Liberty files lies within 0.71%, every
transition within 1.39% and every pin capacitance within 1.11%. Energies
lie outside 2% at 91 points of 7520, by at most 0.77 fJ. The largest is the
A to Y rise energy of zr_d2ra_andnand2_1 at 2.5074 ns and 0.3 pF, where the
held and the following edge are less than 0.2 ps apart in delay and the two
steppings take different edges.

``make char-bench`` on commit f0b439f, on two cores with nothing else
running, characterised the slow corner in 883.3 ngspice CPU seconds with the
layout and the fixed steps of 2 to 6 ps that the two-corner library used,
and in 151.2 with the adaptive decks of one analysis a slew, 5.84 times
less. With every core busy the same benchmark gave 4.41 (1184.9 against
268.6 CPU seconds, six workers on commit d4a525e while ``.ci/run`` took the
other two cores), because the CPU seconds of a run grow with the load on its
neighbours. Against the Liberty committed before the adaptive decks, every
delay, transition and pin capacitance of the typ and slow Liberty lies within
2% or 2 ps. The energies lie within 2% but at 16 points (4 at typ, 12 at
slow), all at a load of 1 or 23.4 fF and at most 0.1 fJ apart, but for one:
the rise energy of zr_inv3_1 at 0.0186 ns and 1 fF at slow, 8.68 fJ against
8.51 fJ. The same deck run once with a fixed step of 0.5 ps draws 0.16 fC
more from VDD over that edge than with 6 ps, which puts the energy at
8.68 fJ, so the committed figure carried the error.

The tests of ``tests/char`` compare the characteriser with second sources,
and the following figures come from their run on the Liberty of commit
4eee5bd. The reference Liberty of the kit's sg13g2_nand2_1 gives an A to Y
delay at 0.0186 ns and 0.3 pF within 1.2% of the kit's own Liberty at every
corner, rise and fall, and the test holds it within 10%. The following table
gives that point.

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Corner
     - Rise (ps)
     - Kit rise (ps)
     - Fall (ps)
     - Kit fall (ps)
   * - typ
     - 846.7
     - 851.5
     - 1244.4
     - 1251.9
   * - slow
     - 1322.6
     - 1327.7
     - 2062.8
     - 2070.4
   * - fast
     - 539.7
     - 544.8
     - 854.8
     - 862.4
   * - typ_1p50V
     - 603.7
     - 608.0
     - 837.7
     - 844.2
   * - slow_1p35V
     - 899.0
     - 903.3
     - 1319.9
     - 1326.2
   * - fast_1p65V
     - 401.5
     - 406.2
     - 611.6
     - 618.1

At that point the kit's rise and fall differ by 39% to 58%, so a swapped
edge fails the test. The energy of one A edge of zr_d2ra_andnand2_1 plus its
two load terms is within 5% of the supply integral of a separate ngspice
deck, and the rise energy of zr_nand2_1 grows by ½·C·V² within 0.2% from
0.001 to 0.3 pF (0.02% in the same run).


5. D2RA truth tables
====================

``zurad truth`` drives every input point of each D2RA cell on its extracted
netlist, once after every input was low and once after every input was
high, and reads both outputs 5 ns later. Each output must end within 10% of
the rail of the model, and the checker reads the table. The following table
gives the run of ``zurad truth --jobs 6`` at commit 5f059b2 (8 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - Points
     - Corners
     - Off the model's rail
     - Checker findings
   * - zr_d2ra_andnand2_1
     - 16
     - typ, slow
     - 0
     - 0
   * - zr_d2ra_andnand2_1 as OR-NOR
     - 16
     - typ
     - 0
     - 0
   * - zr_d2ra_xorxnor2_1
     - 16
     - typ, slow
     - 0
     - 0

5.1 AND-NAND2
-------------

The following table gives the model of zr_d2ra_andnand2_1, which the
schematic gives at switch level and the Verilog view states. Points are
written ABCD, and correct points have B = !A and D = !C.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Points
     - Class
     - Y
     - Z
   * - 0101, 0110, 1001
     - correct, A·C = 0
     - 1
     - 0
   * - 1010
     - correct, A·C = 1
     - 0
     - 1
   * - 0000, 0001, 0010, 0011, 0100, 1000, 1100
     - gravity point 0000 and faulty points above no correct point
     - 1
     - 1
   * - 0111, 1011, 1101, 1110, 1111
     - gravity point 1111 and faulty points above a correct point
     - 0
     - 0

The thesis gives Z Y = 0 0 at input 1000 in Table 3.1 (after synthesis),
while its Equations (3.1a) and (3.2a) and the schematic give 1 1. Both are
equal pairs, so the checker accepts either, and a unit case with the thesis
row in ``tests/fixtures`` records the difference.

Read through the OR-NOR map of Section 2, with points written in the order
(a, !a, c, !c), the same cell gives Y = a + c and Z = !(a + c) at the four
correct points and an equal pair at every other point.

5.2 XOR-XNOR2
-------------

The following table gives the model of zr_d2ra_xorxnor2_1, whose halves
pull down through A·D + B·C (Y) and A·C + B·D (Z).

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Points
     - Class
     - Y
     - Z
   * - 0101, 1010
     - correct, A = C
     - 1
     - 0
   * - 0110, 1001
     - correct, A ≠ C
     - 0
     - 1
   * - 0000, 0001, 0010, 0011, 0100, 1000, 1100
     - gravity point 0000 and faulty points above no correct point
     - 1
     - 1
   * - 0111, 1011, 1101, 1110, 1111
     - gravity point 1111 and faulty points above a correct point
     - 0
     - 0

5.3 MUX2
--------

zr_d2ra_mux2_1 is synthesised by the cover method of the thesis
(Section 3.1.2) over its 64 points, written ABCDST. The 8 correct points fix
the outputs, the 19 faulty points above a correct point give 00 and the 19
below one give 11. The other 18 faulty points hold a broken pair at 00 and
another at 11 (for example 000011), so they are comparable with no correct
point and either equal pair is legal there. As the thesis does for its
three-input example (Section 3.3), the cell fills them in both halves alike
so as to need the fewest literals: 9 give 00 (those above C·D·T, S·T or
A·B·S) and 9 give 11. The pull-downs become the following.

.. list-table::
   :header-rows: 1
   :widths: 12 60 14 14

   * - Half
     - Pull-down
     - NMOS
     - PMOS
   * - Y
     - T·(A·C + A·D + C·D + S) + S·(A·C + B·C + A·B)
     - 13
     - 13
   * - Z
     - T·(B·C + B·D + C·D + S) + S·(A·D + B·D + A·B)
     - 13
     - 13

Each half is seven products of 20 literals. Left at 11, the same 18 points
would need seven products of 24 literals a half (T·A·C + T·A·D + S·A·C +
S·B·C + B·C·D·T + B·D·S·T + A·B·D·S for Y). Each majority term is drawn as
A·(C + D) + C·D, and each pull-up is the series-parallel dual of its
pull-down. A unit test holds the networks to the synthesis rule at every
comparable point and records the 9 points filled with 00, and another holds
the schematic (``cells/zr_d2ra_mux2_1.spice``) to the networks and the
checker at switch level over all 64 points. The cell has no plan or layout
yet, so it has no extracted truth table.


6. Use in synthesis
===================

Every ZURAD cell is ``dont_use`` in Liberty, so synthesis and the resizer
never choose one, and each is placed only where the netlist names it. The
following table gives the reason for each cell.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cell
     - Reason
   * - zr_d2ra_andnand2_1, zr_d2ra_xorxnor2_1
     - Correct only on complementary input pairs, and the Z half costs a
       second row. Mapping single-rail logic onto them spends the area and
       leaves the pair unchecked.
   * - zr_nand2_1
     - The gate of the TMR triplet, drive 1 with no sized sibling, so the
       resizer could not upsize it where ABC put it. The kit's NAND2
       family serves ordinary logic.
   * - zr_maj3_1, zr_maj3_2
     - The voters. ABC maps a carry onto a majority gate, so an adder would
       be built of voters, and a strike on a carry would sit in a cell
       meant to mask one. A netlist that needs the stronger voter names
       zr_maj3_2.
   * - zr_filter_short_1, zr_filter_long_1
     - Buffers by function, which the resizer would insert or remove as
       plain buffers. Their instances are also kept ``dont_touch`` (Section 7
       of the README).
   * - zr_inv3_1
     - The true output of the TMR and filter rows. The kit's inverters give
       ordinary logic every drive at less area.
   * - zr_fill_dh_1
     - A fill cell, ``dont_touch`` and ``is_filler_cell`` as the kit's fill
       cells are. It is placed by name in the double-height rows, because
       ``filler_placement`` fills single-height gaps only (README,
       Section 7).
