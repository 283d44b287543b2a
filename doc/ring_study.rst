.. ============================================================================
.. ring_study.rst                    schematic-level ring oscillator study
.. ============================================================================

=====================
Ring oscillator study
=====================

1  Design
=========

The oscillator is a ring of three differential CML delay cells. Each cell has
an NMOS input pair, a tail NMOS biased at VBN and PMOS loads. Two cells were
compared, both with the same kind of control path, in which VCTRL drives an
NMOS whose current is mirrored through PMOS into the VBN diode.

Candidate A (``delay_cell``, ``ring_bias``) has symmetric loads, a
diode-connected PMOS in parallel with a PMOS biased at VBP, behind one EN
header shared by both halves. A half-scale replica of one load, fed by a
half-scale copy of the tail, sets VBP, so the low level of a cell sits at VBP.

Candidate B (``delay_cell_triode``, ``ring_bias_triode``) has plain triode PMOS
loads with no header. A replica half cell (load, input device held on by EN,
tail) and a five-transistor amplifier drive VBP so that the replica output
equals a reference at two thirds of VDD, taken from three stacked PMOS diodes.
With EN low, VBP is lifted to VDD, which cuts the loads.

Both cells clamp OUTP to VSS and OUTN to VDD with EN low, and the first
stage's crossed input then starts every pulse from the same state. The chosen
cell is A (section 8). Candidate B stops oscillating at every corner once its
load loop has settled (section 4).

2  Testbench and loads
======================

Every deck is written by ``study/ring/run.py`` into its own folder under
``build/study/ring/`` and run by ngspice 45 with one thread, at most four at a
time. Each run takes the operating point with EN low and steps EN at 1 ns.
The frequency is taken from nine rising zero crossings of the differential
output of stage 3 (eight periods), counted from 4 ns. The swings and supply
currents are taken over the same eight periods. A point is marked ``d``
where the largest differential excursion in the last period is below 80 % of
the one in the first period, so the ring is still dying out, and ``stops``
where fewer than nine crossings occur.

The ring carries the following loads.

* Both converters (``cml2cmos``) on stage 3, one per polarity.
* 4 fF of wire on every ring node. Metal2 at 0.2 um width is about 73 aF/um
  to substrate in the PDK's extraction table, sidewall coupling to the
  neighbours raises this to about 0.13 fF/um, and a ring node runs about 30 um
  from one cell to the next.
* Behind each converter, a chain of seven inverters tapered at a fan-out of
  1.661 from the converter's own output inverter, with 1 fF of wire per
  chain node.
* A leg gate on each chain, modelled as one inverter of 116 um PMOS and 58 um
  NMOS (l = 0.13 um) with 150 fF on its output, plus 20 fF of wire on the
  leg-gate net.

The leg-gate model was sized by its gate charge. A 0 to 1.2 V step at tt moves
334.5 fC into the gate, which is 279 fF against the 280 fF per side of the
budget (``python study/ring/run.py chain``). The chain widths are listed in the
following table.

======= ========== ==========
stage   NMOS (um)  PMOS (um)
======= ========== ==========
conv.   1.00       2.00
1       1.66       3.32
2       2.76       5.52
3       4.58       9.17
4       7.62       15.23
5       12.65      25.30
6       21.02      42.03
7       34.91      69.83
leg     58.0       116.0
======= ========== ==========

Supply currents are split into ring and bias (``ring mA``), both converters
(``conv mA``) and both chains with their leg gates (``chain mA``). The
converter and leg-gate swings are given as percentages of VDD, for the
positive converter and the smaller of the two leg gates. Figures above 100 %
are overshoot beyond the rails.

3  Tuning of candidate A
========================

The tables of this section were made by
``python study/ring/run.py sweep --candidate A``. The following table gives
candidate A at tt (1.2 V, 27 C).

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     stops   -          -       -       -       -       -        -        -
0.35     0.509d  0.491      0.861   1.185   78.5    106.3   0.073    0.701    0.147
0.40     1.029d  0.569      0.800   1.177   100.7   110.6   0.181    0.684    0.485
0.45     1.860   0.392      0.966   1.166   11.3    0.0     0.374    0.685    -0.000
0.50     2.787   0.431      0.935   1.151   19.5    0.0     0.672    0.671    0.000
0.55     3.847   0.494      0.887   1.135   36.0    0.0     1.095    0.654    0.001
0.60     5.013   0.565      0.831   1.115   45.7    0.0     1.658    0.632    0.007
0.65     6.168   0.645      0.771   1.094   49.2    0.0     2.335    0.603    0.012
0.70     7.116   0.729      0.710   1.076   49.0    0.0     3.033    0.570    0.012
0.75     7.666   0.806      0.659   1.064   48.4    0.0     3.598    0.545    0.011
0.80     7.888   0.857      0.627   1.057   48.3    0.0     3.942    0.531    0.011
0.85     7.968   0.882      0.612   1.055   48.3    0.0     4.122    0.524    0.011
0.90     8.002   0.894      0.604   1.054   48.3    0.0     4.220    0.521    0.011
0.95     8.020   0.901      0.600   1.053   48.3    0.0     4.280    0.520    0.011
1.00     8.030   0.906      0.597   1.052   48.3    0.0     4.320    0.519    0.011
1.05     8.037   0.909      0.596   1.052   48.3    0.0     4.348    0.518    0.011
1.10     8.041   0.911      0.595   1.052   48.3    0.0     4.369    0.518    0.011
1.15     8.044   0.912      0.594   1.052   48.3    0.0     4.385    0.517    0.011
1.20     8.047   0.913      0.593   1.052   48.3    0.0     4.398    0.517    0.011
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ss_hot (1.08 V, 85 C).

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     stops   -          -       -       -       -       -        -        -
0.35     stops   -          -       -       -       -       -        -        -
0.40     0.561d  0.514      0.729   1.061   101.4   112.2   0.089    0.374    0.230
0.45     1.024d  0.600      0.662   1.052   103.0   112.2   0.197    0.361    0.424
0.50     1.744   0.414      0.828   1.040   63.1    0.0     0.375    0.364    0.142
0.55     2.527   0.459      0.792   1.024   48.3    0.0     0.641    0.352    0.002
0.60     3.388   0.527      0.741   1.006   50.1    0.0     1.003    0.336    0.003
0.65     4.213   0.605      0.684   0.988   48.1    0.0     1.434    0.315    0.002
0.70     4.797   0.686      0.630   0.975   44.8    0.0     1.840    0.296    0.001
0.75     5.053   0.747      0.593   0.968   43.3    0.0     2.109    0.284    0.001
0.80     5.136   0.778      0.574   0.966   43.0    0.0     2.244    0.279    0.001
0.85     5.168   0.793      0.566   0.964   42.8    0.0     2.312    0.277    0.001
0.90     5.183   0.801      0.561   0.964   42.8    0.0     2.352    0.276    0.001
0.95     5.192   0.806      0.558   0.963   42.8    0.0     2.378    0.275    0.001
1.00     5.197   0.809      0.557   0.963   42.8    0.0     2.396    0.275    0.001
1.05     5.200   0.811      0.555   0.963   42.7    0.0     2.409    0.275    0.001
1.10     5.203   0.813      0.554   0.963   42.7    0.0     2.419    0.274    0.001
1.15     5.205   0.814      0.554   0.963   42.7    0.0     2.427    0.274    0.001
1.20     5.206   0.815      0.553   0.963   42.7    0.0     2.433    0.274    0.001
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ff_cold (1.32 V, -40 C).

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     0.269d  0.451      1.004   1.309   4.2     0.1     0.034    1.169    0.057
0.35     0.718d  0.521      0.953   1.304   68.1    109.7   0.113    1.152    0.388
0.40     1.555   0.378      1.103   1.296   2.3     0.0     0.288    1.152    0.000
0.45     2.589   0.419      1.075   1.284   7.0     0.0     0.590    1.137    0.000
0.50     3.814   0.475      1.034   1.272   20.6    0.0     1.037    1.122    0.000
0.55     5.238   0.536      0.986   1.255   35.8    0.0     1.667    1.104    0.004
0.60     6.800   0.604      0.932   1.235   45.6    0.0     2.499    1.079    0.022
0.65     8.387   0.679      0.872   1.213   50.0    0.0     3.509    1.044    0.038
0.70     9.827   0.758      0.811   1.192   50.6    0.0     4.611    1.001    0.041
0.75     10.887  0.837      0.754   1.174   49.9    0.0     5.638    0.958    0.039
0.80     11.469  0.904      0.709   1.163   49.6    0.0     6.416    0.927    0.038
0.85     11.723  0.946      0.682   1.157   49.6    0.0     6.899    0.910    0.037
0.90     11.831  0.968      0.668   1.154   49.6    0.0     7.172    0.901    0.037
0.95     11.882  0.980      0.661   1.153   49.6    0.0     7.331    0.897    0.037
1.00     11.909  0.986      0.657   1.152   49.6    0.0     7.431    0.894    0.037
1.05     11.926  0.991      0.654   1.152   49.7    0.0     7.500    0.893    0.037
1.10     11.937  0.994      0.652   1.151   49.7    0.0     7.549    0.892    0.037
1.15     11.945  0.996      0.651   1.151   49.7    0.0     7.586    0.891    0.037
1.20     11.950  0.997      0.650   1.151   49.7    0.0     7.615    0.891    0.037
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

The ring runs steadily from VCTRL 0.45 V at tt, 0.50 V at ss_hot and 0.40 V
at ff_cold up to VDD. The frequency rises steeply at first (about 21 GHz/V at
tt between 0.45 V and 0.70 V) and saturates above about 0.8 V, where the bias
mirror runs out of headroom. At the two lowest running points of every corner
the ring is still dying out at the end of the run, and the large leg-gate
swings there belong to that transient, not to a steady oscillation.

No steady point at any corner brings the leg gates to 90 % of VDD, so
candidate A as it stands has no tuning range by the bench's definition. The
converter sets this, not the ring (sections 5 and 7).

4  Tuning of candidate B
========================

The tables of this section were made by
``python study/ring/run.py sweep --candidate B``. The following table gives
candidate B at tt.

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     stops   -          -       -       -       -       -        -        -
0.35     stops   -          -       -       -       -       -        -        -
0.40     stops   -          -       -       -       -       -        -        -
0.45     stops   -          -       -       -       -       -        -        -
0.50     stops   -          -       -       -       -       -        -        -
0.55     stops   -          -       -       -       -       -        -        -
0.60     stops   -          -       -       -       -       -        -        -
0.65     stops   -          -       -       -       -       -        -        -
0.70     stops   -          -       -       -       -       -        -        -
0.75     stops   -          -       -       -       -       -        -        -
0.80     stops   -          -       -       -       -       -        -        -
0.85     stops   -          -       -       -       -       -        -        -
0.90     stops   -          -       -       -       -       -        -        -
0.95     stops   -          -       -       -       -       -        -        -
1.00     stops   -          -       -       -       -       -        -        -
1.05     stops   -          -       -       -       -       -        -        -
1.10     stops   -          -       -       -       -       -        -        -
1.15     stops   -          -       -       -       -       -        -        -
1.20     stops   -          -       -       -       -       -        -        -
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

The following table gives candidate B at ss_hot.

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     stops   -          -       -       -       -       -        -        -
0.35     stops   -          -       -       -       -       -        -        -
0.40     stops   -          -       -       -       -       -        -        -
0.45     0.882d  0.114      0.953   1.046   57.4    0.0     0.257    0.410    0.079
0.50     stops   -          -       -       -       -       -        -        -
0.55     stops   -          -       -       -       -       -        -        -
0.60     stops   -          -       -       -       -       -        -        -
0.65     stops   -          -       -       -       -       -        -        -
0.70     stops   -          -       -       -       -       -        -        -
0.75     stops   -          -       -       -       -       -        -        -
0.80     stops   -          -       -       -       -       -        -        -
0.85     stops   -          -       -       -       -       -        -        -
0.90     stops   -          -       -       -       -       -        -        -
0.95     stops   -          -       -       -       -       -        -        -
1.00     stops   -          -       -       -       -       -        -        -
1.05     stops   -          -       -       -       -       -        -        -
1.10     stops   -          -       -       -       -       -        -        -
1.15     stops   -          -       -       -       -       -        -        -
1.20     stops   -          -       -       -       -       -        -        -
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

The following table gives candidate B at ff_cold.

======== ======= ========== ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======== ======== =========
0.30     stops   -          -       -       -       -       -        -        -
0.35     stops   -          -       -       -       -       -        -        -
0.40     stops   -          -       -       -       -       -        -        -
0.45     stops   -          -       -       -       -       -        -        -
0.50     stops   -          -       -       -       -       -        -        -
0.55     stops   -          -       -       -       -       -        -        -
0.60     stops   -          -       -       -       -       -        -        -
0.65     stops   -          -       -       -       -       -        -        -
0.70     stops   -          -       -       -       -       -        -        -
0.75     stops   -          -       -       -       -       -        -        -
0.80     stops   -          -       -       -       -       -        -        -
0.85     stops   -          -       -       -       -       -        -        -
0.90     stops   -          -       -       -       -       -        -        -
0.95     stops   -          -       -       -       -       -        -        -
1.00     stops   -          -       -       -       -       -        -        -
1.05     stops   -          -       -       -       -       -        -        -
1.10     stops   -          -       -       -       -       -        -        -
1.15     stops   -          -       -       -       -       -        -        -
1.20     stops   -          -       -       -       -       -        -        -
======== ======= ========== ======= ======= ======= ======= ======== ======== =========

Candidate B runs only while VBP is still slewing down from VDD after EN rises.
With the frequency window started at 2.5 ns instead of 4 ns, ss_hot showed
4.6 GHz at VCTRL 0.9 V and 5.8 GHz at 1.08 V, both still dying out. Once the
amplifier holds the replica at two thirds of VDD, the cell's gain (about the
single-ended swing over the pair's overdrive) falls below the 2 that a
three-stage ring needs, and the ring stops. The amplifier also takes 3 to
4 ns to bring VBP down at ss_hot, because its input common mode (about 0.65 V
at 1.08 V) leaves its NMOS pair little overdrive. Making B work needs a larger
swing or a wider pair, and a faster load loop.

5  Converter and chain at 5.0 GHz
=================================

At ss_hot, candidate A reaches 5.053 GHz at VCTRL 0.75 V with its own
converters and chains as load (section 3). There the converter output swings
43.3 % of VDD and the leg gates do not switch (0.0 %), so the leg-gate swing
at 5.0 GHz is 0 % of VDD against a budget of at least 90 %.

The converter was also driven from a differential sine source with the ring's
common mode and swing at that point (0.78 V, 0.75 Vpp), in place of the ring.
The following table gives the result at ss_hot, made by
``python study/ring/run.py drive --corner ss_hot --freq F --common 0.78 --swing 0.75``.

========== ================ ================
F (GHz)    converter (%)    leg gate (%)
========== ================ ================
1          105.2            112.2
2          106.0            112.2
3          94.7             92.4
4          74.3             0.0
5          47.4             0.0
========== ================ ================

The converter and chain follow a good input up to about 3 GHz at ss_hot and
fail above it. The converter is the drafted one, a mirror-loaded pair with an
EN switch as tail and a 2 um / 1 um output inverter. Doubling its pair and
mirror was tried in trial runs and still gave 0 % at the leg gates at 5 GHz, with a
converter output of 68 to 80 %. The chain itself was not changed.

6  Frequency range limits
=========================

The following table gives the range of candidate A at each corner, over the
points where the ring runs steadily, with converters and chains as load.

========= ==================== ==================== ====================
corner    lowest steady point  highest point        leg gates at 90 %
========= ==================== ==================== ====================
tt        1.860 GHz (0.45 V)   8.047 GHz (1.20 V)   none
ss_hot    1.744 GHz (0.50 V)   5.206 GHz (1.20 V)   none
ff_cold   1.555 GHz (0.40 V)   11.950 GHz (1.20 V)  none
========= ==================== ==================== ====================

The ring's own f_high at ss_hot before layout is 5.206 GHz, 4 % above the
5.0 GHz budget. Because the frequency is flat above VCTRL 0.8 V, extra
capacitance after extraction will move f_high down almost in proportion.

At ff_cold the ring runs steadily down to 1.555 GHz and only dies out below
VCTRL 0.40 V, far under the 2.8 GHz budget. What sets the low end there is
the converter. At low tail current the symmetric load's swing falls towards a
PMOS threshold and its low level rises (1.103 V low level and 0.378 Vpp
differential at VCTRL 0.40 V), so the converter input sits close to VDD with
little swing, and the converter output moves only 2.3 % of VDD at 1.555 GHz
and 20.6 % at 3.814 GHz. The same happens at tt and ss_hot. The converter
needs a common-mode range up to the ring's high level and must resolve about
0.35 Vpp.

7  Off state
============

With EN low and VCTRL at VDD, the supply current of each group was taken from
the operating point. Two extra corners, tt and ff at 85 C, cover the leakage
rows. The last column is the largest distance from a rail of any ring output,
converter output or leg gate. The following table gives candidate A, made by
``python study/ring/run.py off --candidate A``.

======== ============= ======== ========= ====================
corner   bias+ring uW  conv uW  chain uW  worst rail error mV
======== ============= ======== ========= ====================
tt       0.008         0.000    0.033     0.01
ss_hot   0.008         0.000    0.027     0.01
ff_cold  0.008         0.001    0.059     0.01
tt_hot   0.089         0.004    0.300     0.08
ff_hot   0.625         0.032    2.191     0.35
======== ============= ======== ========= ====================

The following table gives candidate B, made by
``python study/ring/run.py off --candidate B``.

======== ============= ======== ========= ====================
corner   bias+ring uW  conv uW  chain uW  worst rail error mV
======== ============= ======== ========= ====================
tt       25.687        0.000    0.033     0.03
ss_hot   9.506         0.000    0.027     0.01
ff_cold  26.824        0.001    0.059     0.01
tt_hot   30.658        0.004    0.300     0.59
ff_hot   93.524        0.032    2.191     16.79
======== ============= ======== ========= ====================

For candidate A, bias, ring and converters together draw 0.66 uW in the worst
case (ff at 85 C), and every output sits within 0.35 mV of a rail. The chain
column is the chain and leg-gate model of section 2, not part of the
oscillator. Candidate B draws 9.5 to 94 uW, because the amplifier's PMOS
output device conducts backwards from the clamped VBP into the cut header node
and powers the reference stack.

Candidate A shares one header between the two halves of a cell, where the
plan has one per half. In the off state this does not matter. The header cuts
both diode loads, the shared node has no path to VSS except through the load
on the clamped-low output, and the table shows only leakage. In operation a shared header carries the
constant total tail current, so its drop does not move with the signal. The
header drop itself was not measured.

8  Chosen cell
==============

Candidate A is chosen. It is the only candidate that oscillates, it holds the
off state at 0.66 uW or less, and its ring alone meets the 5.0 GHz pre-layout
f_high at ss_hot. Its biased load is four times its diode, because the diode's
gate is the largest capacitance on the node. The draft had equal loads and
reached 2.2 GHz at tt. The sizes in ``schematic/delay_cell.spice`` and
``schematic/ring_bias.spice`` are given in the following table (l = 0.13 um
throughout).

============ ============================= ========== =====
cell         device                        w (um)     ng
============ ============================= ========== =====
delay_cell   XM1, XM2 input pair           12         6
delay_cell   XM3 tail                      12         6
delay_cell   XM4 EN header                 24         12
delay_cell   XM5, XM7 diode loads          2          1
delay_cell   XM6, XM8 biased loads         8          4
delay_cell   XM9, XM10 clamps              0.3        1
ring_bias    XM1, XM2 EN inverter          2, 1       2, 1
ring_bias    XM3 header                    16         8
ring_bias    XM4 VCTRL device              8          4
ring_bias    XM5, XM6 PMOS mirror          8          4
ring_bias    XM7 VBN diode                 4          2
ring_bias    XM8 replica header            12         6
ring_bias    XM9 replica load              5          5
ring_bias    XM10 replica tail             6          3
ring_bias    XM11, XM12 clamps             0.3        1
============ ============================= ========== =====

The tail is three times the VBN diode, so every tail carries three times the
mirrored VCTRL current. ``schematic/cml2cmos.spice`` keeps the drafted sizes,
because no converter variant tried here passed at 5 GHz and the draft is the
one that passes up to 3 GHz from a source. The subcircuit names and ports of
the three files are unchanged.

9  Open issues
==============

* The converter fails the budget. The leg gates do not switch at 5.0 GHz at
  ss_hot, and no steady ring point at any corner reaches 90 % at the leg
  gates. The converter needs a redesign (a tail set by a bias instead of the
  EN switch, an input range up to the ring's high level, and more speed), or
  the current-mode fallback to the legs.
* The ring and bias draw up to 4.4 mA at tt, 2.4 mA at ss_hot and 7.6 mA at
  ff_cold with VCTRL at VDD, well above the plan's estimate of about 2 mA.
  Near 4 GHz they draw about 1.1 mA at tt and 1.4 mA at ss_hot.
* The tuning gain is steep (about 21 GHz/V at tt), which the trim search and
  any noise on VCTRL must tolerate.
* The f_high margin at ss_hot is 4 % before layout.
* Start-up time was not measured.
