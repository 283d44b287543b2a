.. ============================================================================
.. synth_study.rst                   whole synthesizer study
.. ============================================================================

=========================
Whole synthesizer study
=========================

1  Design
=========

The top cell uwb_synth holds the carrier, the two DCA banks of dca8 and the
code buffers. The carrier lies on top. dca8 sits under its middle, with its
code stubs facing up, and the code buffers are drawn as two blocks, one each
side of the banks, with their pins facing up as well. One channel of Metal5
tracks above the banks and the buffers joins every buffer output to its
bank stub, brings the CODE inputs out to the left edge and carries the
buffers' supplies. Each leg output leaves its leg by the leg's outer side on
the leg's own track, and a Metal5 pad takes it on to the carrier's end. From
there it comes down beside the carrier on Metal4 and Metal5, runs under the
carrier on 3 um of Metal5 and comes down through the channel onto the banks'
leg bus, so that both legs see the same wire. The carrier's supplies run on
TopMetal1 (section 6). The banks' and buffers' supplies come down both sides
on Metal4 from the carrier's strap joins to the banks' supply bars, and
TopMetal1 bands over the buffers' rails are fed from those columns. With
``make pex`` the benches read the top's R and C extraction with each bit's
bank units and every device's parallel fingers merged and its resistor
network folded.

The ports are given in the following table. VDD and VSS carry labels on
TopMetal1, the others on Metal5, in the top cell.

========== ====== ==================================================
port       dir    place
========== ====== ==================================================
VDD, VSS   supply the carrier's TopMetal1 bars at its left end
EN, VCTRL  in     the carrier's left end
CODE7..0   in     the left edge, one channel track each
OUTP, OUTN out    the bottom edge, on the banks' output buses
========== ====== ==================================================

The outputs drive 100 ohm between OUTP and OUTN (two 50 ohm in series,
midpoint open) with 150 fF from each to VSS. Every figure and the code table
are for this load; with 50 ohm from each output to VSS the amplitude row
fails at ss_hot.

The cells and their areas are given in the following table, from the
layouts that ``make`` writes at commit c8239ff, which passed DRC, LVS and
extraction in ``make check`` at that commit.

================== ============ ===========
cell               size um      area um2
================== ============ ===========
uwb_synth          304.3 x 162.0 49289
carrier            295.9 x 70.8  20945
dca8               105.8 x 68.4  7234
code_buffers_left  72.5 x 41.3   2991
code_buffers_right 72.5 x 41.4   2998
================== ============ ===========

The top meets the area stretch row (50000 um2). The on-die decoupling of
architecture section 2.6 is not drawn. 200 pF undamped does not suffice
(section 6), and what it needs takes far more area than lies free in the
top.

2  Code buffers
===============

2.1  Design
-----------

Each bit inverts its CODE pin once and then splits, with three more
inverters to its true line Ci and two to its complement CBi. With the code at
0 every Ci is low and every CBi high, so both banks are open. The last stage
of every line works at a fan-out of 2.5 into its line's extracted load (wire
and bank gates), the true path's inner stages at 2.5 and the complement
path's inner stage at 8, so that both paths take about the same time. The
inner stages of each line are then trimmed, one factor a line, so that it
arrives in the middle of its spread over the code steps and corners.
``python study/top/sizing.py loop`` does this on the whole top's extraction
and writes the loads and trims into study/top/sizing.toml, from which
``python study/top/sizing.py write`` writes schematic/code_buffers.spice.

The code lines couple to each other more than to ground. In the extraction
of dca8, CB6 couples 165 fF to CB7 and C6 154 fF to C7 along the banks' code
tracks, against 340 fF to 370 fF of wire in all on each of them. A line whose
neighbours switch with it sees almost none of that coupling, and one whose
neighbours switch against it sees twice as much, so its delay changes with
the code step. A trim cannot follow that, but a stiffer last stage makes the
change smaller. The last stages of bits 6 and 7 are therefore three times
and those of bits 2 and 5 one and a half times the fan-out rule's size, and
those of bits 0 and 1 twice, because in the top their lines carry 45 fF to
55 fF of coupling to other lines against about 15 fF to ground.

The widths of each stage, as PMOS/NMOS in um, are given in the following
table. The 96 devices add up to 1761 um of PMOS and 880 um of NMOS. The
input inverter of bit 7 is 39.8 um wide in all, about 46 fF at its CODE pin.

===  ===========  ===========  ===========  =============  ===========  =============
bit  input        true 1       true 2       Ci             complement   CBi
===  ===========  ===========  ===========  =============  ===========  =============
0    6.58/3.29    7.79/3.89    10.79/5.40   16.06/8.04     4.78/2.39    18.66/9.34
1    7.56/3.78    9.48/4.74    15.23/7.62   26.04/13.02    5.41/2.70    23.82/11.92
2    7.98/3.99    9.62/4.81    15.55/7.77   26.72/13.36    6.26/3.13    28.84/14.42
3    7.95/3.98    10.48/5.24   14.33/7.16   20.62/10.32    5.37/2.69    19.96/9.98
4    9.52/4.76    12.21/6.11   17.10/8.56   25.36/12.68    7.36/3.68    28.26/14.12
5    11.92/5.96   13.08/6.54   26.24/13.12  55.16/27.56    12.23/6.12   65.70/32.85
6    20.96/10.48  21.42/10.72  61.00/30.52  175.67/87.78   26.90/13.46  214.20/107.10
7    26.54/13.26  25.38/12.70  71.10/35.55  200.72/100.36  36.33/18.15  270.30/135.15
===  ===========  ===========  ===========  =============  ===========  =============

2.2  Skew
---------

The skew of a code step is the latest minus the earliest crossing of VDD/2
among the lines that switch (``mastro.measure.line_skew``), read on the line
nets of the whole top's merged extraction. Two testbenches read it.
``python study/top/sizing.py skew`` holds EN low and steps the code through
0, 127, 128, 255, 0, 255, 15, 16, 31, 32, 3, 4, 149, 160 and 0, 1 ns each.
The dca_curve bench (section 3) runs the carrier at 3993.6 MHz and steps
through its 31 codes, and prints the worst skew as ``skew_ps``, which the own
row code_skew holds to 20 ps. The worst steps are given in the following
table, both at commit 028c2ef.

=======  ==================  ==================  ===========
corner   EN low (ps, step)   carrier on (ps)     worst step
=======  ==================  ==================  ===========
tt       15.4, 127 to 128    18.9                191 to 192
ss_hot   23.0, 128 to 255    27.2                191 to 192
ff_cold  10.9, 127 to 128    13.6                191 to 192
=======  ==================  ==================  ===========

The skew misses 20 ps at ss_hot and stands in signoff/pending. At the worst
steps the spread lies between the coupled lines of bits 4 to 7 (CB4 first,
CB6 or C6 last). The two testbenches step through different codes, so their
figures differ by the steps as well as by the carrier.

The sizings that were tried are given in the following table. The first
four were run with the whole top's extraction by the sizing loop of section
2.1 and the last three by ``python study/top/buffers.py``, which drives the
extraction of dca8 alone with 10 fF more on each line and steps 0, 127, 128,
255, 0, 1, 0, 255 and 0 with the legs switching. Their netlists are not kept.
The sizings of the second bench used fingers of at most 2 um and were more
than twice as wide as the room beside the banks once drawn; refingered as in
the top, the last of them gave 16.9, 37.1 and 8.8 ps on its own bench.

.. list-table::
   :header-rows: 1

   * - sizing
     - tt (ps)
     - ss_hot (ps)
     - ff_cold (ps)
   * - fan-out 3.5 in the true path and 6 in the complement path, trimmed on
       five steps, EN low
     - 39.0
     - 58.3
     - 25.1
   * - fan-out 2.5 and 4, trimmed, EN low
     - 27.5
     - 41.5
     - 17.3
   * - last stages at fan-out 2.5, bits 5 to 7 stiffer, inner stages trimmed,
       five steps, EN low
     - 12.3
     - 19.1
     - 9.0
   * - as above with bits 0 and 1 stiffer, trimmed on the fifteen steps of
       section 2.2 (the committed sizing), EN low
     - 15.4
     - 23.0
     - 10.9
   * - last stages at a fan-out of 2, trimmed at tt (dca8 alone)
     - 11.6
     - 17.2
     - 10.5
   * - as above with bit 6's branches 1.6 times wider (dca8 alone)
     - 9.2
     - 16.8
     - 10.9
   * - four inverters in the complement path of bits 6 and 7, trimmed at
       three corners (dca8 alone)
     - 9.9
     - 14.2
     - 11.2

The third sizing met 20 ps on its five steps, and the fifteen steps of the
fourth found steps it had not seen (15 to 16 at 43 ps at ss_hot before it
was trimmed). With the CB6 to CB7 coupling taken out of an edited copy of
dca8's extraction, CB6's spread fell from 9.9 ps to under 0.5 ps on the dca8
bench, so wider spacing or shields between the code tracks of adjacent bits
in the banks is the next attempt, at no cost in energy.

3  Transfer curve
=================

The dca_curve bench (benches/dca_curve.sp, written by ``python
benches/dca_curve.py``) trims the carrier at code 0 by five secant runs on
the leg outputs' crossings, from 3.6 ns after EN rises at 0.2 ns, with VCTRL
kept within its port's range, 0 V to VDD, and then holds each of its codes
for five carrier periods from 4 ns on. Its post script reads the output's
component at the carrier over the last two periods of each hold and prints
it as twice its amplitude (``vpp_cN``). Over the same periods of each hold
of code 255 it reads the output as the amplitude row reads a pulse, twice
the smaller of its positive and negative excursions, and prints the lesser
of the two holds (``vpp_full``, the own row full_code_vpp), and the whole
swing alike (``pp_full``). The
codes are every power of two with its major-carry partner, the codes that
interpolate between them, 191 and the table's codes, rising from 0, then 255
to 0 and back. ``python study/top/curve.py`` runs the bench at the three
corners and writes benches/dca_curve.toml. The figures below are from its
run at commit 028c2ef, on the C-only extraction that the benches read then,
and the code table of benches/codes.toml is derived from them. On the R and
C extraction the bench reads the figures given in the following table, from
``make check`` at commit c8239ff. The table is not measured again, because
at ss_hot the trim cannot reach the channel (the f_high row).

======== ========= ========= ========= ========= ========= ========= ======= ========
corner   carrier   code 0    code 114  code 255  vpp_full  pp_full   falls   skew ps
======== ========= ========= ========= ========= ========= ========= ======= ========
tt       3.987     0.287     0.826     1.032     0.998     1.001     4       108.9
ss_hot   3.846     0.185     0.380     0.490     0.524     0.552     4       120.2
ff_cold  3.967     0.340     1.256     1.467     1.326     1.328     2       101.5
======== ========= ========= ========= ========= ========= ========= ======= ========

The carrier is in GHz and the outputs in V. At ss_hot the trim does not
reach the channel and ends at VDD, at 3.846 GHz. There the own row
full_code_vpp holds by under 5 %: the whole swing is 0.552 V, and twice the
smaller excursion 0.524 V, because the leg gates' duties differ by 7.4 % at
the top of VCTRL (carrier study, section 13.8).

The carrier at each corner is given in the following table.

=======  =========  ==========  ===============  ===============
corner   VCTRL V    carrier     code 0 (V p-p)   code 255 (V p-p)
=======  =========  ==========  ===============  ===============
tt       0.6137     3.9936 GHz  0.309            1.317
ss_hot   0.8286     3.9926 GHz  0.246            0.746
ff_cold  0.5233     3.9940 GHz  0.359            1.890
=======  =========  ==========  ===============  ===============

The curve at some of its codes is given in the following table, in V
peak-to-peak at the carrier.

=====  =======  ========  ========
code   tt       ss_hot    ff_cold
=====  =======  ========  ========
0      0.3095   0.2458    0.3594
2      0.3049   0.2434    0.3575
4      0.3081   0.2429    0.3695
8      0.3234   0.2450    0.4227
16     0.3850   0.2590    0.5756
32     0.5410   0.3098    0.8770
64     0.8059   0.4244    1.2904
127    1.1003   0.5878    1.6586
128    1.1029   0.5911    1.6620
255    1.3171   0.7465    1.8901
=====  =======  ========  ========

The banks pass the legs' swing at code 0 through the open units' and the
wiring's capacitance, 23 % of the full-code output at tt (14 % in dca8 with
ideal legs, compiler study, section 6). Over the lowest codes the first
units' conductance adds to that current out of phase with the load, so the
output falls from code 0 to code 2 at tt and to code 4 at ss_hot before it
rises. The own row dca_rises counts those steps and stands in
signoff/pending, and the curve reader accepts a dip below code 8. The
envelope's codes lie above code 21, where the curve rises at every step. At
each major carry the curve still rises, by 0.24 % from 127 to 128 at tt.

The code table (benches/codes.toml) comes from the tt curve, by
``python benches/codes.py``: K=5 codes 32, 114, 255, 114 and 32, and K=7
codes 21, 64, 151, 255, 151, 64 and 21. Measuring the curve again with those
codes in the bench gave the same table.

4  Fault prediction
===================

msb_half_width disconnects 64 of the 128 bit-7 units in both banks, so a
code above 127 acts as 64 units fewer. ``python benches/codes.py fault``
reads the measured curve at each corner at the committed K=5 codes and at
their faulted counts, and takes the rejection of the ideal sample-and-hold
pulse on those levels. The figures are given in the following table, at
commit 028c2ef.

=======  ===========  ===========  ===================
corner   nominal dB   faulted dB   faulted peak level
=======  ===========  ===========  ===================
tt       22.41        22.51        0.943
ss_hot   22.47        22.62        0.919
ff_cold  22.23        21.07        0.959
=======  ===========  ===========  ===================

Only the peak sample sets bit 7, so the fault lowers the peak by 4 % to 8 %
and the envelope gets flatter, which costs the rejection at most 1.2 dB. The
faulted rejection lies above 17.5 dB at every corner, so the fault is
predicted a miss of the rejection row. The prediction is written into the
rejection_k5 row of signoff/pending until the [[fault]] entry comes with the
pulse bench. A row of its own (uwb_synth:faults:msb_half_width) was refused
by signoff, because nothing fails under it while the entry is missing, and
the locked list holds no project row that would cover it.

5  Carrier range on the whole top
=================================

The tune bench and the tail_shrunk entries stay on the carrier cell, whose
legs are loaded by 150 fF each. ``python study/top/range.py`` runs the tune
bench at tt on the carrier and on the whole top with the code at 0 and the
2 x 50 ohm load, and compares them. The figures are given in the following
table, at commit 028c2ef.

================  =========  =========  =======
figure            carrier    top        change
================  =========  =========  =======
f_low_ghz         1.3143     1.3143     0.00 %
f_high_ghz        7.1740     7.1743     0.00 %
f_op_ghz          3.8016     3.8016     0.00 %
kvco_ghz_per_v    6.8938     6.8941     0.00 %
================  =========  =========  =======

The range and the point nearest the channel agree within 0.01 %, well
inside the 2 % allowed for keeping those benches on the carrier cell. The
ring sets the frequency, and the phase buffers, the doubler and the chains
keep the legs' load away from it. The leg-gate duties at the top of the
range differ by 0.02 to 0.04 points between the two.

6  Supply network and wire resistance
====================================

Every block carries Metal5 rails over its n-well tap strip and over its
ring's lower side, stitched down to the Metal1 straps every 3 um by stacks
of six Via1 cuts in a row and twelve cuts, two rows of six, on each level
above. Over each row of the carrier a TopMetal1 band joins the
VDD rails and the carrier's Metal5 VDD strap, and a TopMetal1 plate beyond it
joins the VSS rails, stepping with the blocks' heights. Bars at both ends of
the carrier join the two rows, and TopVia1 grids join TopMetal1 to every
rail and strap under it. The VDD and VSS ports lie on the left bars. The
ring's starved nets, the nets of the phase buffers and legs, the chains'
input, output and footer nets and the carrier's leg-gate nets run on 640 nm
tracks with two vias a stub, and a drain on such a net takes a stub over
every drain strip. Fingers of 4 um and more take Via1 along their drain
strips, and the chains' last two stages are drawn as two devices each, so
that each half has its own gate contact.

The benches read signoff's R and C extraction of the carrier and of the top
(``parasitics = "rc"``). ``make pex`` merges the fingers of each device, and
each bit's bank units, by the nets of their terminals, joining the pieces of
each terminal, and then folds the resistor network exactly (parallel,
series and dangling pieces). The simulations use the KLU solver. The
resistance from a net's own node to its device terminals (1 um wide and
more) is given in the following table, from ``python study/top/wires.py`` on
the extractions of ``make pex`` at commit c8239ff, in ohm. A net's own node
is the piece that Magic names after the net, and the last column joins all
the terminals, as a device's parallel fingers act.

==========  ==========================================  ========  ========  ========
cell        net                                         median    worst     joined
==========  ==========================================  ========  ========  ========
carrier     VDD from its pin                            5.80      8.60      0.26
carrier     VSS from its pin                            6.29      9.32      0.69
carrier     LP from its pin to the leg                  16.30     16.87     3.63
uwb_synth   VDD from its pin                            6.08      24.49     0.26
uwb_synth   VSS from its pin                            5.84      9.11      0.67
uwb_synth   C6 from its own node to its driver          169.04    171.99    163.26
uwb_synth   LP from its own node to the leg             66.81     67.38     54.14
==========  ==========================================  ========  ========  ========

Between the starving devices and the inverters of a ring stage each starved
net carries 21.3 ohm to 30.2 ohm (``--split 5`` on all sixteen starved nets).
The worst VDD terminal of the top is in the code buffers, which reach the pin
through the carrier's strap joins and the Metal4 columns. LP's own node in
the top is one bank unit's terminal, so its figure holds that unit's own
stub, which carries only that unit's current; in the carrier, from the pin,
the legs' drains joined lie 3.63 ohm away. The code lines keep about 165 ohm between their
drivers and a bank unit; that they set the code skew of section 2 is likely
but was not separated by a run.

The merged netlist stands in for the full extraction (23054 resistors and
2468 devices against 9156 and 273). ``python study/top/rc.py`` runs the same
K=5 pulse at tt on both, timed once from ideal sources, with VCTRL at the tt
trim of benches/dca_curve.toml. Its figures are given in the following table,
from the run at commit 014d814.

============  ========  ========  ==========  =========
figure        merged    full      change      allowed
============  ========  ========  ==========  =========
vpp_v         1.0187    1.0074    -1.10 %     2 %
energy_pj     122.07    121.93    -0.11 %     2 %
carrier_ghz   3.4818    3.4751    -0.19 %     2 %
rejection_db  refused   refused               0.3 dB
============  ========  ========  ==========  =========

No figure moves past its allowance. The table's trim, 0.6137 V, was measured
on the C-only extraction, and on the R and C extraction it puts the carrier
at 3.48 GHz, 12.8 % below the channel, so both pulses are refused and the
rejection is not compared.

The benches drive VDD and VSS from ideal sources at the pins. Every figure
holds for a stiff supply at the pins. The carrier's frequency follows VDD,
so a supply through bond wires, without on-die decoupling that keeps their
resonance away from the pulse, fails the rejection row; 200 pF undamped does
not suffice, and the decoupling is not drawn (section 1).

7  Leakage
==========

The leak bench reads the whole top with EN low and the code at 0, and again
at code 255 with EN low, and every block on a supply of its own. The
figures are given in the following table, from ``signoff sim
signoff/uwb_synth.toml leak`` at commit 028c2ef, in uW.

=======  =====  =======  =============  ===========  =============
corner   temp   whole    code buffers   banks        code 255
=======  =====  =======  =============  ===========  =============
tt       27     0.158    0.094          0.001        0.159
tt       85     1.538    0.838          0.007        1.552
ss_hot   27     0.013    0.008          0.000        0.013
ss_hot   85     0.149    0.078          0.004        0.151
ff_cold  27     1.308    0.749          0.003        1.366
ff_cold  85     9.884    5.345          0.014        10.247
=======  =====  =======  =============  ===========  =============

The stretch row (5 uW) is missed at ff_cold and 85 C, where the code
buffers leak more than the carrier (4.53 uW). The buffers' leakage follows
their width, most of it in the stiff last stages of bits 6 and 7. With a
bank closed and EN low the load carries under 1 pA, because both legs rest
at VSS.
