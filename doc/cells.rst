=====================================
ZURAD cells: views, timing and limits
=====================================

The library holds the D2RA AND-NAND2 and the central single-height cells of
the two rival topologies: the NAND2 and majority voter of the TMR triplet and
the short delay-and-guard-gate filter. Every cell is drawn by ``zurad cells``
from a plan that names the devices of its schematic. The figures of
Sections 1 to 3 come from ``signoff run signoff/zurad.toml`` on commit
310dfda (8 cores), on the netlists that ``signoff`` extracts from the drawn
layout, and Sections 4 and 5 name their own runs.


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
   * - zr_filter_short_1
     - X = A, pulses under the rejection width removed
     - CoreSite
     - 6.24 × 3.78
     - 23.587
     - 16
     - 5.20

The kit's sg13g2_nand2_1 is also 1.92 µm wide. The majority voter is an
inverting majority of three two-high stacks, drawn in NMOS and PMOS alike
because the function is self-dual, followed by an inverter.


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
   * - zr_filter_short_1
     - A
     - X
     - VDD, VSS


3. Short filter
===============

3.1 Circuit
-----------

A feeds a two-stage delay chain and a guard gate. The guard gate is a static
C-element on A and the delayed copy (net ``delay``), so its output ``guard``
follows A only when both agree, and a weak keeper holds ``guard`` while they
disagree. An inverter drives X, so the cell is a buffer at steady state. A
pulse shorter than the chain delay never reaches both inputs at once and
leaves X alone. The following table gives the devices of the schematic
(``cells/zr_filter_short_1.spice``).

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
     - 0.15 / 0.30
     - 0.50 / 0.30
     - delay_b
   * - delay, second
     - XMDN2, XMDP2
     - 0.72 / 0.13
     - 1.12 / 0.13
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
for only about 90 ps.

3.2 Stated limits
-----------------

The benches ``benches/filter_short.sp`` and ``benches/filter_hold.sp`` drive
the cell from ideal ramps of 18.6 ps into a 0.0234 pF load, in both senses: a
high-going pulse from a low steady state and a low-going pulse from a high
one. The rejection width is found by bisection to 1.4 ps and errs low. The
hold bench holds the net ``delay`` at the old level of A for 100 ns after A
steps. The following table gives the figures at both corners (typ: tt,
1.2 V, 25 °C; slow: ss, 1.08 V, 125 °C).

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Figure
     - Limit
     - typ, high
     - typ, low
     - slow, high
     - slow, low
   * - widest rejected pulse (ps)
     - at least 150
     - 185.4
     - 203.1
     - 308.4
     - 312.5
   * - width of a 400 ps pulse at X (ps)
     - 320 to 480
     - 407.2
     - 392.0
     - 382.6
     - 395.8
   * - drift of X from its rail over 100 ns (%)
     - at most 10
     - 0.35
     - 0.33
     - 0.37
     - 0.35

In the hold row, high and low name the rail at which X is held.


4. Characterisation
===================

``zurad char`` characterises every drawn cell on its extracted netlist, and
``signoff liberty``, ``logic`` and ``arcs`` pass on the Liberty and Verilog
views at both corners. The following table gives the figures of the Liberty
at the study point of the topology comparison, an input transition of
0.0966 ns and a load of 0.0234 pF. Delay is the slowest arc of the cell,
energy is the internal energy of one rise and one fall of the named input
(the supply integral less leakage and less ½·C·V² for each switching
output), and leakage is the mean over the steady input states. The figures
come from ``zurad char`` on commit 70a3471 (6 workers on an 8-core machine).

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 14 14 16 14

   * - Cell
     - Corner
     - Input cap. (fF)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - zr_d2ra_andnand2_1
     - typ
     - 7.21 (C)
     - 200.0 (A to Z)
     - 160.2 (A to Z)
     - 13.71 (A pair)
     - 321
   * - zr_maj3_1
     - typ
     - 5.98 (A)
     - 192.9 (B to X)
     - 207.0 (B to X)
     - 20.65 (C)
     - 231
   * - zr_filter_short_1
     - typ
     - 7.15 (A)
     - 297.8
     - 312.8
     - 50.59
     - 309
   * - zr_nand2_1
     - typ
     - 3.08 (A)
     - 120.5 (B to Y)
     - 156.4 (B to Y)
     - 5.79 (B)
     - 73
   * - zr_d2ra_andnand2_1
     - slow
     - 6.90 (C)
     - 299.0 (A to Z)
     - 242.8 (A to Z)
     - 11.46 (A pair)
     - 1412
   * - zr_maj3_1
     - slow
     - 5.78 (A)
     - 290.0 (B to X)
     - 316.4 (C to X)
     - 16.88 (C)
     - 1025
   * - zr_filter_short_1
     - slow
     - 6.88 (A)
     - 471.1
     - 473.5
     - 40.24
     - 1212
   * - zr_nand2_1
     - slow
     - 2.97 (A)
     - 167.2 (B to Y)
     - 238.8 (B to Y)
     - 4.87 (B)
     - 309

The D2RA pins switch in pairs, so the energy of an A edge includes the
charge of pin B and both outputs, and it is booked on the arc from A to Y
alone. The input capacitance of the pair A and B is 11.8 fF at the typical
corner, against 3.1 fF for an input of zr_nand2_1.

The tests of ``tests/char`` compare the characteriser with second sources,
and the following figures come from their run in ``make test`` on commit
36918d3. ``zurad char`` on the kit's extracted sg13g2_nand2_1 gives an A to
Y delay at 0.0186 ns and 0.3 pF of 846 ps rising and 1244 ps falling, each
within 0.6% of the kit's typical Liberty (851 and 1252 ps). The energy of one
A edge of zr_d2ra_andnand2_1 plus its two load terms is within 0.12% of the
supply integral of a separate ngspice deck, and the rise energy of zr_nand2_1
grows by ½·C·V² within 0.2% from 0.001 to 0.3 pF. A run of ``zurad char
--kit sg13g2_nand2_1 --corner slow`` on the same commit gives 1321 ps rising
and 2063 ps falling at that point, within 0.5% of the kit's slow Liberty, and
the test holds the typical corner only.


5. D2RA truth table
===================

``zurad truth`` (commit 70a3471) drives all 16 input points of
zr_d2ra_andnand2_1 on its extracted netlist, once after every input was low and once after every input
was high, and reads both outputs 5 ns later. At both corners every output
ends within 10% of the rail of the model, and the checker finds nothing. The
following table gives the model, which the schematic gives at switch level
and the Verilog view states. Points are written ABCD, and correct points have
B = !A and D = !C.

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
