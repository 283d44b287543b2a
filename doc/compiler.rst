.. ============================================================================
.. compiler.rst                      array compiler and the DCA banks
.. ============================================================================

=======================
Compiler and DCA banks
=======================

1  Design
=========

The array compiler (``mastro.compiler``) tiles a unit cell into a weighted
bank. It takes the unit, a weight for each bit and a pattern (``ROWSxCOLUMNS``)
and returns a Cell whose drawing and intent both come from one placement list.
Every pattern site holds one unit, and a ring of dummy units surrounds the
pattern. A dummy has its NMOS gate on VSS, its PMOS gate on VDD and both
terminals on VSS, so it never conducts.

The placement pairs every site with its image through the pattern's centre
and hands out the pairs nearest the centre first. Bits of odd weight and the
spare sites share the centremost pairs, one site each. Every other pair goes
to the bit that is furthest behind its share of the pairs given so far, so
each bit reaches every radius in proportion to its weight. A bit of even
weight therefore has its centroid exactly on the centre. The compiler refuses
a placement in which any bit's centroid lies more than one grid step from the
centre. The rule counts a row and a column as one step each, although a row
step is 4.4 to 5.7 times a column step in the drawn banks.

The intent (``compiler/intent.py``) writes one ``tgate_unit`` instance a site
with the nets the placement gives it. The router (``compiler/draw.py``) draws
the units, the dummy ties, the gate jogs, the code tracks, the terminal
straps and the buses from the same list but is separate code, so a wrong wire
in the drawing shows up in LVS against the intent. The netlister writes one
subcircuit a cell into build/netlist/cells/ from the jinja2 template, and
make joins each top with the subcircuits below it into build/netlist/CELL.spice,
as for the carrier's cells.

The compiler refuses, before it draws anything, weights that are not positive
integers, an empty weight list, a pattern that cannot be read, a pattern with
fewer sites than units or with a whole row or column spare, a unit without the
pins A, B, C, CB, VDD and VSS, and a cell name that is taken.

2  Unit and grid
================

The unit is the gallery's transmission gate (``tgate``, 0.3 um NMOS and
0.6 um PMOS, drawn here by the PCell route), whose subcircuit is the
hand-written leaf schematic/tgate_unit.spice. Its tap strips run across its
bottom (VSS) and top (VDD), with the contacts centred on the gate, so units
abut at a column pitch of 1.02 um, three contact pitches, where the contacts
of neighbouring strips coincide. Every other column is mirrored about the
gate. Neighbouring units then face each other A to A and B to B, which halves
the coupling across a bank (section 6).

Each row is followed by a band of Metal3 code tracks. The band holds the CB
lines of the row below, then the C lines of the row above, each only for the
bits present in that row. A gate reaches its track by a Metal2 jog in its own
column. Every C track lies above the CB gate and every CB track below the C
gate of the row above, so no two jogs of one column ever overlap. The row
pitch is the largest that any band needs. The metal layers are used as listed
in the following table.

.. list-table::
   :header-rows: 1

   * - layer
     - use in a bank
   * - Metal1
     - the unit's own wiring, tap strips, dummy gate ties
   * - Metal2
     - gate jogs, dummy terminal ties, supply bars left of the array
   * - Metal3
     - code tracks in the bands, the A strap of every row, the A bus
   * - Metal4
     - the B stack's pad, one vertical trunk a code line right of the array
   * - Metal5
     - the B strap of every row, the B bus

The A terminals of a row join a 0.32 um Metal3 strap at their stubs' feet and
the B terminals a 0.6 um Metal5 strap at their heads. Both straps run left to
their buses, and the code tracks run right to their trunks. A dcaN places
bank P and its mirror image, bank N, with their trunks facing each other, and
joins each pair of trunks with a Metal5 bar above the banks. The bars nest,
the outer lines' bars lowest, so bank P's trunks run on past every bar above
their own and end in one row of Metal4 pins at the cell's top edge, 0.5 um
apart, where the top cell's channel meets them.

3  DCA cells
============

Each dcaN is the H-bridge of architecture section 2.4 without its legs: bank P
between the leg output LP and OUTP and bank N between LN and OUTN, each with
2^i units on bit i. The legs stay in the carrier (cell leg). The sizes are
given in the following table, from ``python -m mastro.build`` at commit
aefed6c and the area figures of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - cell
     - pattern
     - units a bank
     - sites a bank, with dummies
     - row pitch (um)
     - size (um)
     - area (um2)
   * - dca4
     - 2x8
     - 15
     - 40
     - 4.53
     - 48.8 x 25.7
     - 1253.5
   * - dca6
     - 4x16
     - 63
     - 108
     - 5.79
     - 69.2 x 42.7
     - 2950.6
   * - dca8
     - 8x32
     - 255
     - 340
     - 5.79
     - 105.8 x 67.5
     - 7137.7

The ports of a dcaN are listed in the following table. Every port is labelled
on its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - C0 to C(N-1)
     - Metal5
     - bit lines, high turns the bit's NMOS on
   * - CB0 to CB(N-1)
     - Metal5
     - complement lines, low turns the bit's PMOS on
   * - LP, LN
     - Metal3
     - leg outputs, on the banks' A buses
   * - OUTP, OUTN
     - Metal5
     - outputs to the pads, on the banks' B buses
   * - VDD, VSS
     - Metal3
     - n-well and substrate taps

4  Verification
===============

dca4, dca6 and dca8 are cells of signoff/uwb_synth.toml and are judged by
its DRC and LVS against their generated netlists. The fault entry
``leg_outputs_swapped`` (tests/faults/leg_outputs_swapped.patch) crosses the
two leg outputs at the banks in the drawing only, so bank P's leg-side bus
carries the LN pin. It must fail LVS. The results of ``make check`` at commit
aefed6c are given in section 8.

tests/test_compiler.py holds the compiler's own cases: the dca4 netlist
against device counts and bit nets worked out from the weights, every bit's
centroid within one grid step of the centre, every site used once and the
ring complete, the refusals (with the layout and the output folder left
unchanged), the limit of one spare row or column, the leaf schematic against
the drawn gate, the tap contacts of a mirrored unit, and a repeat of the
placement.

5  Merged extraction
====================

The benches will read dca8's extraction with each bit's parallel units merged
into one device with m equal to their count, by the same ``mastro.pex`` that
merges the carrier's fingers. ``make dca-pex`` writes both netlists, and
``python study/compiler/merge_check.py`` compares their DC bridge currents at
tt with LP at 1.2 V, LN at 0 V, the code on ideal sources and 100 ohm between
OUTP and OUTN. The merge turns 1360 devices into 34. The results at commit
aefed6c are given in the following table.

.. list-table::
   :header-rows: 1

   * - code
     - flat (mA)
     - merged (mA)
     - difference (%)
   * - 1
     - 0.104271
     - 0.104271
     - 0.000000
   * - 15
     - 1.473020
     - 1.473020
     - 0.000000
   * - 16
     - 1.565144
     - 1.565144
     - 0.000000
   * - 127
     - 7.738720
     - 7.738720
     - 0.000000
   * - 128
     - 7.765304
     - 7.765304
     - 0.000000
   * - 255
     - 9.660228
     - 9.660228
     - 0.000000

The limit is 0.5 %. The merge holds for the corners only. In the kit's
mismatch library a device's width and length offsets are not divided by m, so
a merged bit would draw one offset for all its units, and a mismatch run needs
the flat netlist or a merge that keeps the units apart. At code 255 the current gives 12.1 ohm a bank, or 3.09 kohm
a unit, with its PMOS (bank P) or NMOS (bank N) fully on and under 0.13 V
across it. That is a sixth of the 19 kohm measured at mid-rail with both
devices weak (doc/primitives.rst, section 5).

6  Isolation at code 0
======================

Code 0 opens every unit, but the wiring of a bank couples A to B. In dca8's
extraction at aefed6c the coupling between LP and OUTP is 102.9 fF, of which
about 74 fF is the units' own (0.29 fF each in the gallery's extraction). The
first layout, with every column the same way round and the A strap on Metal4,
had 212 fF.

``python study/compiler/feedthrough.py`` drives dca8's extraction with ideal
antiphase legs (0 to 1.2 V at 3993.6 MHz, 20 ps edges) into 100 ohm between
OUTP and OUTN and 150 fF from each to ground, and measures the last four of
twelve periods at tt. The carrier column is the amplitude of the output's
component at 3993.6 MHz. The results at commit aefed6c are given in the
following table.

.. list-table::
   :header-rows: 1

   * - code
     - Vpp (V)
     - carrier (V)
     - of code 255 (%)
   * - 0
     - 0.6918
     - 0.1670
     - 14.0
   * - 1
     - 0.6918
     - 0.1676
     - 14.0
   * - 16
     - 0.5765
     - 0.2338
     - 19.6
   * - 64
     - 1.0360
     - 0.6071
     - 50.8
   * - 128
     - 1.5530
     - 0.9349
     - 78.2
   * - 255
     - 1.9320
     - 1.1951
     - 100.0

The merged extraction gave the same figures to four decimals. A hand
calculation agrees. Each bank's 102.9 fF is 387 ohm at 3993.6 MHz, and the
load is 100 ohm in parallel with the pads' 75 fF in series (531 ohm), so the
carrier of the legs' difference (1.53 V) reaches the output divided by about
8.1, which is 0.19 V against the simulated 0.167 V.

This matters for the pulse. With EN high and the code at 0, the output still
carries 14 % of the full-code carrier, while architecture section 4.2 accepts
nothing above 5 % of the peak outside the pulse's K D + 1 periods, and the
sequencer of the pulse bench holds the code at 0 for the settling periods
after EN rises. The low codes are also lifted and shifted in phase, so code 16
gives a carrier only 1.4 times that of code 0. A layout change alone cannot
reach 5 %, because the units' own 74 fF give about 11 %. The candidates for the
step that draws the whole synthesizer are to keep the legs still until the
first code (the chains already have their own enable), a switch across OUTP
and OUTN that is closed at code 0, or a unit of two gates in series with their
middle node tied to a supply when off.

7  Loads
========

The wiring capacitance of dca8's extraction at aefed6c, from each net to all
others, is 170.3 fF on LP and LN and 161.0 fF on OUTP and OUTN. The code lines
carry from 39 fF (C0) and 45 fF (CB0) to 317 fF (C6) and 342 fF (CB6), wiring
only. Bits 6 and 7 load their lines alike because both have tracks in every
row, so equal delay into each bit's load (architecture section 2.4) must be
sized from these figures and the gates, not from the bit weight.

8  Cost and results
===================

A whole ``make`` on a clean build folder with the Python environment in place
took 2.4 s at commit aefed6c on this 8-core machine (``time make`` after
``rm -rf build``). Of this, ``make layouts`` took 1.4 s, ``make netlists``
0.3 s and ``make gallery`` 1.0 s. ``python study/compiler/cost.py`` gives
the CPU time of each generator and of each cell's files, the least of three
runs for the banks. Its figures at aefed6c are given in the following two
tables.

.. list-table::
   :header-rows: 1

   * - generator
     - drawing (ms)
   * - uwb_synth (carrier and its blocks)
     - 350.7
   * - tgate_unit
     - 3.4
   * - dca4 (both banks)
     - 10.5
   * - dca6 (both banks)
     - 24.3
   * - dca8 (both banks)
     - 74.2

Every cell's GDS took under 8 ms and every generated subcircuit about 1 ms
or less (bank8 1.02 ms). A bank's compile time grows with its sites, dummies
included, at about 0.21 ms a site, as the following table shows.

.. list-table::
   :header-rows: 1

   * - bits
     - pattern
     - units
     - sites
     - compile (ms)
   * - 4
     - 2x8
     - 15
     - 40
     - 8.4
   * - 5
     - 4x8
     - 31
     - 60
     - 13.4
   * - 6
     - 4x16
     - 63
     - 108
     - 23.0
   * - 7
     - 8x16
     - 127
     - 180
     - 39.6
   * - 8
     - 8x32
     - 255
     - 340
     - 73.1

``make check`` on a clean clone of aefed6c took 10 min 21 s, while the
feedthrough study ran beside it on the same cores. pytest passed 556 cases.
``signoff run signoff/uwb_synth.toml`` passed DRC on all 11 cells in 61 s and
LVS on all 22 items in 12 s, dca4, dca6 and dca8 among them, and ended
SIGNOFF OPEN on the pulse rows of signoff/pending. All five fault entries
were caught in 397 s, ``leg_outputs_swapped`` by LVS on dca4 (the first cell
it reached), with bank P's devices found between LN and OUTP.

9  Kit notes
============

Magic reads a via level by growing each cut by 5 nm and then closing gaps of
up to 210 nm, so two cuts of one level at the kit's least spacing of 220 nm
become one contact and short their nets, although the kit's DRC deck passes
them. The compiler puts the last CB track and the first C track of a band
420 nm apart instead of 410 nm, so that their cuts, which can meet in one
column, are 230 nm apart.

10  Open items
==============

- The banks pass 14 % of the full-code carrier at code 0 (section 6). The
  remedy belongs to the step that draws the whole synthesizer and its
  sequencer.
- The ring is not yet tiled by the compiler (``project:ring_compiler``).
- The banks were extracted with capacitance only. The resistance of the
  straps and buses is left to the whole top's RC check.
