.. ============================================================================
.. primitives.rst                    primitives, routes and gallery
.. ============================================================================

==========
Primitives
==========

1  Design
=========

Every primitive is a generator that draws into a klayout.db layout and
returns a Cell: the drawn cell, its pins (name, metal, box) and its intent
(the devices with their nets and sizes). The netlister writes the intent as
the cell's schematic, so LVS compares the drawing with what the generator
meant to draw. Every coordinate is on the 5 nm grid.

The devices are sg13_lv_nmos and sg13_lv_pmos. Each generator takes
``route="pcell"`` or ``route="own"``. The PCell route places the kit's
SG13_dev PCells (nmos, pmos, ptap1, ntap1 and via_stack). The own route draws
the same shapes with klayout.db: the diffusion, gate fingers, contact columns,
strip Metal1, pSD and n-well of a device, the vias and metal of a stack, and
the diffusion, implant, contacts and Metal1 of a guard ring. Everything above
the fingers (gate straps, drain and source straps, heads, taps and pins) is
the library's own drawing on both routes. Both routes give the same intent.

2  Generators
=============

The generators are listed in the following table. Widths and lengths are in
um, currents in A.

.. list-table::
   :header-rows: 1

   * - generator
     - parameters
     - content
     - pins
   * - ``mos_cell``
     - model, w, l, ng, route, top, current
     - one device of ng fingers with gate, drain and source straps, in a
       guard ring of its bulk (ptap around an NMOS, ntap around a PMOS)
     - G on Metal2, D and S on ``top`` through stacks sized for ``current``,
       B on the ring's Metal1
   * - ``mos``
     - model, w, l, ng, rail, route
     - the device alone with its three terminals, as the blocks place it
     - none (terminal points)
   * - ``via_stack``, ``via_cell``
     - bottom, top, current or columns, rows, route
     - Metal1 to Metal5 stack, the least number of columns whose vias (and
       Metal1 pads, where it starts on Metal1) carry the current
     - A on the bottom and top metal
   * - ``guard_ring``
     - inner box, kind (ptap, ntap), route, width
     - closed, contacted diffusion ring with a Metal1 band; an ntap ring fills
       its inside with n-well
     - none (the caller labels the band)
   * - ``tgate``
     - wn, wp, l, route
     - unit transmission gate: NMOS below PMOS on the same two strip columns,
       NMOS gate out below, PMOS gate out above, substrate and well tap strips
       at the bottom and top
     - A and B on Metal2, C and CB on Metal1, VSS and VDD on the tap strips
   * - ``matched_pair``
     - model, w, l, fingers, route
     - devices A and B of ``fingers`` fingers each, sharing source S in one
       diffusion as two-finger units in the order A B B A, a dummy finger at
       each end (gate, drain and source on S), in a guard ring of its bulk
     - GA and GB on Metal1, DA and DB on Metal3, S on Metal2, B on the ring
   * - ``delay_cell``
     - schematic folder, route
     - the ring's stage (``schematic/ring_stage.spice``) drawn as an n-row and
       a p-row about one routing channel, in its own guard ring
     - every port on Metal4 at the top edge

A device is refused with a DeviceError, and nothing is drawn, for an unknown
model (the tests use nokit_nmos), an unknown route, a finger count that is not
a positive integer, a total or finger width off the 5 nm grid, a finger below
the kit's least width of 0.15 um, and a length below 0.13 um or off the grid.
A guard ring is refused for an unknown kind, a width below one contacted row
(0.3 um) or not a multiple of 10 nm, and a box off the grid. A stack is refused
for a current that is negative, NaN or infinite, and for a top metal at or
below its bottom metal.

The stack sizing takes 0.4 mA a via and, for Metal1, 0.36 mA up to 0.36 um of
width and 1 mA/um above (SG13G2 process specification, section 2.15). A
single-column stack from Metal1 therefore carries 0.36 mA, and 2 mA from
Metal2 takes five columns.

3  What each route cannot draw
==============================

The limits of the two routes are given in the following table.

.. list-table::
   :header-rows: 1

   * - route
     - cannot draw
     - reason
   * - pcell
     - a finger whose width is not a multiple of 10 nm
     - Below 0.3 um the PCell halves the difference to the contact row and
       lands off the grid, drawing no contacts. The route keeps the same
       rule for every finger.
   * - pcell
     - an ntap ring narrower than 0.52 um
     - ntap1 draws nBuLay 0.24 um beyond its diffusion, which must be 1 um
       wide (NBL.a). Both routes therefore draw an ntap ring 0.52 um wide.
   * - own
     - nothing that the PCell route draws
     - On a finger of more than three contacts the contacts are spread by a
       uniform step, so the last may sit up to 30 nm from the PCell's. The
       diffusion, gates and implants are the same.

A via stack or guard ring alone has no device, and signoff's LVS refuses a
schematic without one. The gallery therefore shows the stacks on a device's
drain and source (``mos_vias``) and the rings of both kinds around devices.

4  Gallery
==========

The gallery (``python -m mastro.gallery``, ``make gallery``) builds every
primitive by both routes into build/gds and build/netlist, and
``signoff run signoff/primitives.toml`` runs the kit's DRC deck, LVS,
extraction and one bench over the three corners of the synthesizer (tt,
ss_hot and ff_cold). The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - content
     - area (um2)
   * - ``mos_n``
     - NMOS 2 / 0.13 in 4 fingers, ptap ring
     - 25.1
   * - ``mos_p``
     - PMOS 3 / 0.2 in 3 fingers, ntap ring
     - 32.6
   * - ``mos_least``
     - NMOS 0.15 / 0.13, the kit's least width
     - 17.8
   * - ``mos_narrow`` (own route only)
     - NMOS 0.155 / 0.13, a narrow finger off the 10 nm grid
     - 17.8
   * - ``mos_vias``
     - NMOS 4 / 0.13 in 4 fingers, drain and source to Metal5 for 2 mA
     - 28.1
   * - ``tgate``
     - unit transmission gate, 0.3 N / 0.6 P
     - 9.3
   * - ``pair_n``
     - NMOS pair of 1 / 0.13 each in 4 fingers, with dummies
     - 48.3
   * - ``pair_p``
     - PMOS pair of 2 / 0.13 each in 2 fingers, with dummies
     - 46.9
   * - ``delay_cell``
     - the ring's stage
     - 1786.6

The bench ``benches/primitives/routes.sp`` biases each pair of cells alike
and prints the own route's current against the PCell route's, in percent.
Each is a row of the gallery's own, at most 1 %. The gallery's corners and
rows are its own because no limits file is locked for it.

5  Results
==========

At commit 44d4206, ``signoff run signoff/primitives.toml`` passed DRC and LVS
on all 17 cells. Every row of the routes bench read 0 % at all three corners
(the delay cell 1e-11 %), because the two routes draw the same diffusion and
gates and Magic extracts the same devices from them. The row of the stack
primitive is open (section 7). The fault entry ``pair_drain_crossed``, which
draws the drains of the first two units of a pair onto the other device's
strap, is caught by LVS.

The same run prints the unit transmission gate's resistance at mid-rail with
50 mV across it, shown in the following table beside the figures of
architecture section 2.4, which came from a schematic of the same sizes.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted tgate (kohm)
     - architecture 2.4 (kohm)
   * - tt
     - 19.06
     - 19
   * - ss_hot
     - 67.05
     - 68
   * - ff_cold
     - 8.04
     - not given

The unit is 9.3 um2, so the 510 units of both 8-bit banks take about
4,800 um2 before their bit lines and dummies.

The narrow finger that only the own route draws (0.155 um) carried 0.998
times the current of the 0.15 um device at tt, 0.990 at ss_hot and 1.006 at
ff_cold, not the 1.033 of the widths' ratio. A schematic run of the two
devices at tt with the kit's models (ngspice, both at 1.2 V on gate and drain)
gave the same 0.998, and a 0.3 um device 1.42 times the 0.15 um one, so this
is the model's narrow-width behaviour and not the drawing.

6  Cost
=======

In the CI run of commit 44d4206 (``.ci/run`` on a clean clone, 8 cores, 249 s
in all) the gallery's sign-off took 9 s of DRC, 2 s of LVS, 2 s of
extraction, 3 s for the routes bench (an operating point at each corner, no
simulated time) and 4 s for the fault entry. It was not timed on 2 cores.

7  Open items
==============

- The stack primitive (head, PMOS, NMOS and tail in one diffusion column) is
  not drawn, so the routes bench has no stack cell, and its row stands in
  signoff/pending. It is what the compact ring of architecture section 6.2
  needs.
- The delay cell is drawn as two rows about a channel, as the carrier's
  blocks are, and takes 1787 um2. The quadrature ring still draws both stages
  in one block from the leaf schematic (``quad_ring``), with the stage's
  device order taken from the delay cell.
- The unit transmission gate has its supplies as tap strips across its
  bottom and top, so that units abut on them. The compiler abuts units at a
  column pitch of 1.02 um, where their tap contacts coincide, and keeps the A
  and B pins in the middle (doc/compiler.rst).
