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
cell is A (section 10). Candidate B stops oscillating at every corner once its
load loop has settled (section 4).

With the wire load measured on the drawn ring, candidate A reaches 3.155 GHz
at ss_hot, not 5.0 GHz (section 6). No converter tried here brings the leg
gates to 90 % of VDD at any steady ring point at any corner, so the study has
no tuning range and the budget of the chain is not met (sections 5 and 7).
After extraction of the drawn cell the ring itself reaches 2.54 GHz at
ss_hot (section 12).

2  Testbench and loads
======================

The tables of sections 3 to 8 were made with ``study/ring/run.py`` of commit
66f431c on the leaf schematics of commit 3a3563a, before the clamps and the
enable inverter were enlarged (section 11). The candidate B tables of sections
4 and 8 are the exception: the driver of commit 3a3563a made them.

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

* Both converters (``cml2cmos``) on stage 3, one per polarity. The positive
  one takes INP from ring OUTP and INN from ring OUTN, the negative one the
  reverse.
* Wire capacitance on every ring node and on every converter node, from one
  of the two sets in the table below.
* Behind each converter, a chain of seven inverters tapered at a fan-out of
  1.661 from the converter's own output inverter, with 1 fF of wire per
  chain node.
* A leg gate on each chain, modelled as one inverter of 116 um PMOS and 58 um
  NMOS (l = 0.13 um) with 150 fF on its output, plus 20 fF of wire on the
  leg-gate net.

The two wire sets are given in the following table, in fF per node. The study
set was the first estimate (30 um of Metal2 at about 0.13 fF/um per ring
node). The layout set was measured on the drawn ring and converter. Of the 17
to 27 fF measured on the other ring nodes, the upper figure is used. The
driver takes ``--wire study`` or ``--wire layout`` (the default).

========================= ======= ========
node                      study   layout
========================= ======= ========
ring stage 3 outputs      4       30
other ring outputs        4       27
converter internal nodes  0       8
converter output          1       7
========================= ======= ========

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
converter swing (``conv %``) is the smaller of the two converters' outputs
over the window. The leg-gate swing (``gate %``) is the smallest swing of
either leg gate in any single ring period of the window, so a point passes
only if every period switches. Both are percentages of VDD, and figures above
100 % are overshoot beyond the rails. The duty-cycle difference (``duty %``)
is the difference between the two leg gates' duty cycles at VDD/2, each over
four whole periods, and is shown only where both gates switch.

3  Tuning of candidate A
========================

3.1  Measured wire load
-----------------------

The tables of this section were made by
``python study/ring/run.py sweep --candidate A``. The following table gives
candidate A at tt (1.2 V, 27 C).

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    stops   -          -       -       -       -       -       -        -        -
0.400    0.613d  0.523      0.881   1.181   96.9    0.0     -       0.180    0.692    0.178
0.450    1.108   0.440      0.940   1.168   41.5    0.0     -       0.374    0.686    0.175
0.500    1.695   0.454      0.924   1.152   23.9    0.0     -       0.672    0.669    0.000
0.550    2.360   0.515      0.878   1.135   34.2    0.0     -       1.095    0.650    0.001
0.600    3.089   0.589      0.822   1.117   39.3    0.0     -       1.658    0.623    0.003
0.650    3.814   0.672      0.761   1.097   37.8    0.0     -       2.335    0.587    0.002
0.700    4.411   0.758      0.700   1.079   33.2    0.0     -       3.033    0.549    0.001
0.750    4.760   0.837      0.648   1.067   29.9    0.0     -       3.598    0.519    0.000
0.800    4.902   0.888      0.616   1.061   28.5    0.0     -       3.943    0.503    0.000
0.850    4.954   0.913      0.601   1.058   28.0    0.0     -       4.123    0.496    0.000
0.900    4.976   0.926      0.593   1.057   27.8    0.0     -       4.221    0.493    0.000
0.950    4.988   0.933      0.589   1.056   27.7    0.0     -       4.281    0.491    0.000
1.000    4.994   0.937      0.586   1.056   27.6    0.0     -       4.321    0.490    0.000
1.050    4.999   0.940      0.585   1.056   27.6    0.0     -       4.349    0.489    0.000
1.100    5.002   0.942      0.583   1.055   27.6    0.0     -       4.370    0.489    0.000
1.150    5.004   0.944      0.583   1.055   27.5    0.0     -       4.386    0.489    0.000
1.200    5.005   0.945      0.582   1.055   27.5    0.0     -       4.399    0.488    0.000
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ss_hot (1.08 V, 85 C).

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    stops   -          -       -       -       -       -       -        -        -
0.400    0.327d  0.483      0.788   1.066   99.1    0.0     -       0.088    0.378    0.134
0.450    0.605d  0.563      0.733   1.057   101.3   0.0     -       0.197    0.366    0.344
0.500    1.024   0.472      0.798   1.042   78.9    0.0     -       0.375    0.364    0.325
0.550    1.506   0.500      0.773   1.026   54.9    0.0     -       0.642    0.349    0.149
0.600    2.035   0.561      0.727   1.009   44.4    0.0     -       1.004    0.329    0.001
0.650    2.543   0.638      0.673   0.992   34.3    0.0     -       1.434    0.305    0.000
0.700    2.903   0.721      0.618   0.979   27.0    0.0     -       1.840    0.282    0.000
0.750    3.061   0.783      0.580   0.972   23.8    0.0     -       2.109    0.269    0.000
0.800    3.114   0.814      0.562   0.970   22.8    0.0     -       2.244    0.264    0.000
0.850    3.133   0.830      0.553   0.968   22.4    0.0     -       2.312    0.261    0.000
0.900    3.143   0.838      0.548   0.968   22.2    0.0     -       2.352    0.260    0.000
0.950    3.148   0.843      0.546   0.967   22.1    0.0     -       2.378    0.259    0.000
1.000    3.152   0.846      0.544   0.967   22.0    0.0     -       2.396    0.259    0.000
1.050    3.154   0.848      0.542   0.967   22.0    0.0     -       2.409    0.258    0.000
1.100    3.155   0.850      0.541   0.967   22.0    0.0     -       2.419    0.258    0.000
1.150    3.157   0.851      0.541   0.967   21.9    0.0     -       2.427    0.258    0.000
1.200    3.158   0.852      0.540   0.967   21.9    0.0     -       2.433    0.258    0.000
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ff_cold (1.32 V, -40 C).

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    0.421d  0.485      1.033   1.307   21.7    0.0     -       0.112    1.161    0.138
0.400    0.927   0.421      1.080   1.297   10.2    0.0     -       0.288    1.151    0.000
0.450    1.588   0.439      1.065   1.285   9.4     0.0     -       0.590    1.136    0.000
0.500    2.370   0.492      1.025   1.271   22.4    0.0     -       1.037    1.121    0.000
0.550    3.283   0.553      0.978   1.255   34.3    0.0     -       1.667    1.099    0.003
0.600    4.288   0.623      0.924   1.235   40.1    0.0     -       2.499    1.068    0.011
0.650    5.311   0.700      0.864   1.214   40.3    0.0     -       3.509    1.023    0.012
0.700    6.246   0.781      0.803   1.194   36.8    0.0     -       4.611    0.970    0.006
0.750    6.939   0.861      0.746   1.176   33.0    0.0     -       5.638    0.919    0.003
0.800    7.322   0.928      0.700   1.165   31.0    0.0     -       6.418    0.883    0.001
0.850    7.491   0.971      0.673   1.159   30.1    0.0     -       6.901    0.864    0.001
0.900    7.563   0.993      0.659   1.156   29.8    0.0     -       7.174    0.854    0.001
0.950    7.597   1.005      0.652   1.155   29.6    0.0     -       7.333    0.849    0.001
1.000    7.615   1.012      0.648   1.154   29.5    0.0     -       7.433    0.846    0.001
1.050    7.627   1.016      0.645   1.154   29.4    0.0     -       7.502    0.845    0.001
1.100    7.634   1.019      0.643   1.153   29.4    0.0     -       7.551    0.844    0.001
1.150    7.639   1.021      0.642   1.153   29.3    0.0     -       7.588    0.843    0.001
1.200    7.643   1.022      0.641   1.153   29.3    0.0     -       7.617    0.842    0.001
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

3.2  Study wire load
--------------------

The tables of this section were made by
``python study/ring/run.py --wire study sweep --candidate A``, with the
drafted converter of section 5.1. The following table gives candidate A at tt.

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    0.509d  0.491      0.861   1.185   78.5    0.0     -       0.073    0.701    0.147
0.400    1.029d  0.569      0.800   1.177   100.7   0.0     -       0.181    0.684    0.485
0.450    1.860   0.392      0.966   1.166   10.9    0.0     -       0.374    0.685    -0.000
0.500    2.787   0.431      0.935   1.151   19.5    0.0     -       0.672    0.671    0.000
0.550    3.847   0.494      0.887   1.135   36.0    0.0     -       1.095    0.654    0.001
0.600    5.013   0.565      0.831   1.115   45.7    0.0     -       1.658    0.632    0.007
0.650    6.168   0.645      0.771   1.094   49.2    0.0     -       2.335    0.603    0.012
0.700    7.116   0.729      0.710   1.076   49.0    0.0     -       3.033    0.570    0.012
0.750    7.666   0.806      0.659   1.064   48.4    0.0     -       3.598    0.545    0.011
0.800    7.888   0.857      0.627   1.057   48.3    0.0     -       3.942    0.531    0.011
0.850    7.968   0.882      0.612   1.055   48.3    0.0     -       4.122    0.524    0.011
0.900    8.002   0.894      0.604   1.054   48.3    0.0     -       4.220    0.521    0.011
0.950    8.020   0.901      0.600   1.053   48.3    0.0     -       4.280    0.520    0.011
1.000    8.030   0.906      0.597   1.052   48.3    0.0     -       4.320    0.519    0.011
1.050    8.037   0.909      0.596   1.052   48.3    0.0     -       4.348    0.518    0.011
1.100    8.041   0.911      0.595   1.052   48.3    0.0     -       4.369    0.518    0.011
1.150    8.044   0.912      0.594   1.052   48.3    0.0     -       4.385    0.517    0.011
1.200    8.047   0.913      0.593   1.052   48.3    0.0     -       4.398    0.517    0.011
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ss_hot.

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    stops   -          -       -       -       -       -       -        -        -
0.400    0.561d  0.514      0.729   1.061   101.4   0.0     -       0.089    0.374    0.230
0.450    1.024d  0.600      0.662   1.052   103.0   0.0     -       0.197    0.361    0.424
0.500    1.744   0.414      0.828   1.040   49.4    0.0     -       0.375    0.364    0.142
0.550    2.527   0.459      0.792   1.024   47.2    0.0     -       0.641    0.352    0.002
0.600    3.388   0.527      0.741   1.006   50.1    0.0     -       1.003    0.336    0.003
0.650    4.213   0.605      0.684   0.988   48.1    0.0     -       1.434    0.315    0.002
0.700    4.797   0.686      0.630   0.975   44.8    0.0     -       1.840    0.296    0.001
0.750    5.053   0.747      0.593   0.968   43.3    0.0     -       2.109    0.284    0.001
0.800    5.136   0.778      0.574   0.966   43.0    0.0     -       2.244    0.279    0.001
0.850    5.168   0.793      0.566   0.964   42.8    0.0     -       2.312    0.277    0.001
0.900    5.183   0.801      0.561   0.964   42.8    0.0     -       2.352    0.276    0.001
0.950    5.192   0.806      0.558   0.963   42.8    0.0     -       2.378    0.275    0.001
1.000    5.197   0.809      0.557   0.963   42.8    0.0     -       2.396    0.275    0.001
1.050    5.200   0.811      0.555   0.963   42.7    0.0     -       2.409    0.275    0.001
1.100    5.203   0.813      0.554   0.963   42.7    0.0     -       2.419    0.274    0.001
1.150    5.205   0.814      0.554   0.963   42.7    0.0     -       2.427    0.274    0.001
1.200    5.206   0.815      0.553   0.963   42.7    0.0     -       2.433    0.274    0.001
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

The following table gives candidate A at ff_cold.

======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
VCTRL V  f GHz   diff pp V  low V   high V  conv %  gate %  duty %  ring mA  conv mA  chain mA
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========
0.300    stops   -          -       -       -       -       -       -        -        -
0.350    0.718d  0.521      0.953   1.304   68.1    0.0     -       0.113    1.152    0.388
0.400    1.555   0.378      1.103   1.296   2.3     0.0     -       0.288    1.152    0.000
0.450    2.589   0.419      1.075   1.284   7.0     0.0     -       0.590    1.137    0.000
0.500    3.814   0.475      1.034   1.272   20.6    0.0     -       1.037    1.122    0.000
0.550    5.238   0.536      0.986   1.255   35.8    0.0     -       1.667    1.104    0.004
0.600    6.800   0.604      0.932   1.235   45.6    0.0     -       2.499    1.079    0.022
0.650    8.387   0.679      0.872   1.213   50.0    0.0     -       3.509    1.044    0.038
0.700    9.827   0.758      0.811   1.192   50.6    0.0     -       4.611    1.001    0.041
0.750    10.887  0.837      0.754   1.174   49.9    0.0     -       5.638    0.958    0.039
0.800    11.469  0.904      0.709   1.163   49.6    0.0     -       6.416    0.927    0.038
0.850    11.723  0.946      0.682   1.157   49.6    0.0     -       6.899    0.910    0.037
0.900    11.831  0.968      0.668   1.154   49.6    0.0     -       7.172    0.901    0.037
0.950    11.882  0.980      0.661   1.153   49.6    0.0     -       7.331    0.897    0.037
1.000    11.909  0.986      0.657   1.152   49.6    0.0     -       7.431    0.894    0.037
1.050    11.926  0.991      0.654   1.152   49.7    0.0     -       7.500    0.893    0.037
1.100    11.937  0.994      0.652   1.151   49.7    0.0     -       7.549    0.892    0.037
1.150    11.945  0.996      0.651   1.151   49.7    0.0     -       7.586    0.891    0.037
1.200    11.950  0.997      0.650   1.151   49.7    0.0     -       7.615    0.891    0.037
======== ======= ========== ======= ======= ======= ======= ======= ======== ======== =========

The ring runs steadily from VCTRL 0.45 V at tt, 0.50 V at ss_hot and 0.40 V
at ff_cold up to VDD, with either wire set. The frequency rises steeply at
first and saturates above about 0.8 V, where the bias mirror runs out of
headroom. At the two lowest running points of every corner the ring is still
dying out at the end of the run. No point at any corner and with either wire
set brings the leg gates to 90 % of VDD in every period.

4  Tuning of candidate B
========================

The tables of this section were made with the study wire load, before the
driver took the measured set and the per-period leg-gate swing, by the
command that is now
``python study/ring/run.py --wire study sweep --candidate B``. The following
table gives candidate B at tt.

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

5  Converter
============

5.1  Drafted converter
----------------------

The drafted converter is a mirror-loaded NMOS pair with an EN switch as tail
and a 2 um / 1 um output inverter. With the study wire load, candidate A
reaches 5.053 GHz at ss_hot at VCTRL 0.75 V (section 3.2). There the converter
output swings 43.3 % of VDD and the leg gates do not switch, so the leg-gate
swing at 5.0 GHz is 0 % of VDD against a budget of at least 90 %.

The first version of the driver also drove the converter from a differential
sine source at the ring's common mode and swing at that point (0.78 V,
0.75 Vpp), with the study wire load. The following table gives the result at
ss_hot.

========== ================ ================
F (GHz)    converter (%)    leg gate (%)
========== ================ ================
1          105.2            112.2
2          106.0            112.2
3          94.7             92.4
4          74.3             0.0
5          47.4             0.0
========== ================ ================

The drafted converter follows a good input up to about 3 GHz at ss_hot with
the study wire load. With 8 fF on each of its nodes and 7 fF on its output its
swing at 5 GHz falls to 4.2 % (section 5.2). Its low end fails for a second
reason. At low tail current the ring's swing falls towards a PMOS threshold
and its low level rises (1.080 V low level and 0.421 Vpp differential at
ff_cold, VCTRL 0.40 V), while the EN switch leaves the pair with a large
overdrive, so the pair hardly steers.

5.2  Topologies tried
---------------------

Each trial converter was driven from the differential sine source with the
ring's bias block running at the VCTRL of the ring point it stands for, and
with the measured converter wire load (8 fF per internal node, 7 fF on the
output). The four ring points come from the study-wire sweep, as in the
following table.

============= ========== ============= ============ =========
point         f (GHz)    common (V)    swing (Vpp)  VCTRL (V)
============= ========== ============= ============ =========
ss_hot 5.0    5.0        0.78          0.75         0.75
ss_hot 3.1    3.1        0.89          0.50         0.58
tt 3.1        3.1        1.03          0.44         0.50
ff_cold 2.8   2.8        1.18          0.42         0.46
============= ========== ============= ============ =========

The topologies are listed below. Their sizes are in ``study/ring/converter.py``.

* ``drafted``, the converter of section 5.1.
* ``mirror_x2``, the same with pair, mirror and tail doubled.
* ``sourced``, ``sourced_wide``, an NMOS pair on a VBN tail into PMOS current
  sources at VBP, then a pseudo-differential pair of inverters with weak
  cross-coupling and an output inverter.
* ``symmetric``, ``symmetric_1mA``, an NMOS pair on a VBN tail with PMOS diode
  loads, mirrored by PMOS and NMOS into one push-pull node.
* ``complementary``, the self-biased complementary amplifier (NMOS and PMOS
  pairs sharing the output, both tails at the self-bias node, cut by EN and
  ENB).
* ``follower``, NMOS source followers on VBN sinks into cross-coupled
  inverters.

The following table gives, for each topology and point, the converter output
swing and the smallest leg-gate swing in % of VDD and the current of both
converters in mA. It was made by ``python study/ring/converter.py``.

=============== ==================== ==================== ==================== ====================
topology        ss_hot 5.0           ss_hot 3.1           tt 3.1               ff_cold 2.8
=============== ==================== ==================== ==================== ====================
drafted         4.2 / 0.0 / 0.26     6.1 / 0.0 / 0.33     5.4 / 0.0 / 0.66     3.2 / 0.0 / 1.14
mirror_x2       17.0 / 0.0 / 0.57    17.7 / 0.0 / 0.71    7.4 / 0.0 / 1.38     2.5 / 0.0 / 2.36
sourced         1.6 / 0.0 / 0.64     19.4 / 0.0 / 0.39    99.8 / 0.0 / 0.53    70.2 / 0.0 / 0.79
sourced_wide    1.5 / 0.0 / 0.79     46.2 / 0.0 / 0.45    8.6 / 0.0 / 0.57     68.2 / 0.0 / 0.84
symmetric       25.7 / 0.0 / 0.62    60.8 / 0.0 / 0.27    10.2 / 0.0 / 0.26    7.9 / 0.0 / 0.30
symmetric_1mA   22.7 / 0.0 / 3.25    53.0 / 0.0 / 1.49    64.2 / 0.0 / 1.41    84.0 / 55.6 / 1.62
complementary   33.1 / 0.0 / 0.03    0.6 / 0.0 / 0.01     0.2 / 0.0 / 0.00     0.1 / 0.0 / 0.00
follower        0.3 / 0.0 / 0.46     48.0 / 0.0 / 0.26    0.7 / 0.0 / 0.26     0.5 / 0.0 / 0.38
=============== ==================== ==================== ==================== ====================

No topology gives 90 % at the leg gates at any of the four points, and none
comes near at ss_hot and 5 GHz, where the best converter output of a biased
topology is 26 %. The reasons differ by topology.

* The complementary amplifier has no operating point here. With the input
  common mode at 0.72 to 0.89 of VDD the PMOS pair is off, so the self-bias
  node falls and turns the NMOS tail off too. It draws 0.03 mA for both
  converters at ss_hot and 5 GHz and nothing at the other points.
* The source followers shift the common mode down by an NMOS gate-source
  voltage, which puts it near 0.3 V at ss_hot and near 0.8 V at ff_cold, so
  no inverter threshold lies inside the shifted swing at every corner.
* The current-source loads rely on VBP. Once the bias mirror saturates (VCTRL
  above about 0.7 V at ss_hot) the replica no longer tracks, and VBP falls to
  0.187 V at VCTRL 0.75 V with VBN at 0.740 V (``python study/ring/run.py
  drive --corner ss_hot --freq 5 --common 0.78 --swing 0.75 --vctrl 0.75``),
  while the ring's own low level there is 0.593 V (section 3.2).
  The loads then outrun the tail and the stage output no longer crosses the
  inverter threshold.
* The mirror-based topologies work at low frequency and all corners, but the
  high-impedance output node slews at the mirrored current into about 15 fF.
  At ss_hot and 5 GHz the symmetric version stays at 23 % of VDD even at
  1.6 mA per converter.

The rising common mode at low current (0.89 of VDD at ff_cold) rules out any
PMOS input stage and any direct inverter input, and the weak PMOS at ss_hot
and 1.08 V sets the current a static NMOS-input stage needs for 5 GHz. With
8 fF of wire on every converter node, no topology tried met the budget at up
to 1.6 mA per converter. Because no trial met the budget,
``schematic/cml2cmos.spice`` keeps the drafted converter.

6  Ring under the measured wire load
====================================

With the measured wire load, candidate A's f_high at ss_hot (VCTRL at VDD)
falls from 5.206 GHz to 3.155 GHz, which is 37 % below the 5.0 GHz pre-layout
budget. The wire now outweighs the cell's own capacitance, so the devices that
carry the ring current (input pairs, tails, headers, loads, and the replica
load, header and tail of the bias block) were scaled together. The clamps and
the VCTRL mirror were kept, so the tail current at a given VBN scales with the
cell. The following table gives f_high at ss_hot and the ring and bias current
there, made by ``python study/ring/run.py scale --factor F --corner ss_hot
--vctrl 1.08``.

======== ========= ========= ================
factor   f GHz     ring mA   current ratio
======== ========= ========= ================
1        3.155     2.415     1.00
2        4.253     4.145     1.72
3        4.781     5.871     2.43
4        5.103     7.555     3.13
======== ========= ========= ================

Restoring 5.0 GHz needs a factor between 3 and 4, about three times the ring
current. Doubling the devices costs 1.72 times the current and reaches
4.253 GHz, still 15 % short. Neither was applied, because the first costs
more than twice the current and the second does not restore the budget. The
sizes of ``delay_cell`` and ``ring_bias`` are unchanged.

7  Frequency range limits
=========================

The following table gives the range of candidate A at each corner with the
measured wire load, over the points where the ring runs steadily (section
3.1).

========= ==================== ==================== ====================
corner    lowest steady point  highest point        leg gates at 90 %
========= ==================== ==================== ====================
tt        1.108 GHz (0.45 V)   5.005 GHz (1.20 V)   none
ss_hot    1.024 GHz (0.50 V)   3.158 GHz (1.20 V)   none
ff_cold   0.927 GHz (0.40 V)   7.643 GHz (1.20 V)   none
========= ==================== ==================== ====================

At ss_hot the ring with the measured wire does not reach 4.0 GHz, so the
high end of the range fails there before any converter is considered. At tt
and ff_cold it passes 4.0 GHz (at VCTRL 0.70 V and 0.60 V), and at every
corner it runs steadily below 2.8 GHz, so the ring alone would allow the
required range except at ss_hot. The converter sets both ends.

The duty-cycle difference between the two chains at 4.0 GHz could not be
measured, because the leg gates do not switch at any steady point.

8  Off state
============

With EN low and VCTRL at VDD, the supply current of each group was taken from
the operating point. Two extra corners, tt and ff at 85 C, cover the leakage
rows. The column ``worst rail error`` is the largest distance from a rail of
any ring output, converter output or leg gate, and ``conv node`` the largest
of any converter internal node. The following table gives candidate A with
the drafted converter and the measured wire load, made by
``python study/ring/run.py off --candidate A``.

======== ============= ======== ========= ==================== =============
corner   bias+ring uW  conv uW  chain uW  worst rail error mV  conv node mV
======== ============= ======== ========= ==================== =============
tt       0.008         0.000    0.033     0.01                 172.3
ss_hot   0.008         0.000    0.027     0.01                 162.6
ff_cold  0.008         0.001    0.059     0.01                 185.3
tt_hot   0.089         0.004    0.300     0.08                 179.9
ff_hot   0.625         0.032    2.191     0.35                 189.8
======== ============= ======== ========= ==================== =============

Bias, ring and converters together draw 0.66 uW in the worst case (ff at
85 C), and every output sits within 0.35 mV of a rail. The chain column is
the chain and leg-gate model of section 2, not part of the oscillator. The
converter's tail node is left floating between the cut EN switch and the pair
and rests 163 to 190 mV below VDD, not at mid-supply, and it draws no current.

The following table gives candidate B, made by the same earlier driver with
the study wire load.

======== ============= ======== ========= ====================
corner   bias+ring uW  conv uW  chain uW  worst rail error mV
======== ============= ======== ========= ====================
tt       25.687        0.000    0.033     0.03
ss_hot   9.506         0.000    0.027     0.01
ff_cold  26.824        0.001    0.059     0.01
tt_hot   30.658        0.004    0.300     0.59
ff_hot   93.524        0.032    2.191     16.79
======== ============= ======== ========= ====================

Candidate A shares one header between the two halves of a cell, where the
plan has one per half. In the off state this does not matter. The header cuts
both diode loads, the shared node has no path to VSS except through the load
on the clamped-low output, and the table shows only leakage. In operation a
shared header carries the constant total tail current, so its drop does not
move with the signal. The header drop itself was not measured.

9  Converter ports
==================

The port list of ``cml2cmos`` is unchanged and given in the following table.

======= ========================================
port    function
======= ========================================
INP     ring output of the chain's own polarity
INN     ring output of the other polarity
OUT     CMOS output, high while INP is above INN
EN      enable, tail switch and output pull-up
VDD     supply
VSS     ground
======= ========================================

10  Chosen cell
===============

Candidate A is chosen. It is the only candidate that oscillates, it holds the
off state at 0.66 uW or less, and with the study wire load its ring alone
meets the 5.0 GHz pre-layout f_high at ss_hot. Its biased load is four times
its diode, because the diode's gate is the largest capacitance on the node.
The draft had equal loads and reached 2.2 GHz at tt. The sizes in
``schematic/delay_cell.spice`` and ``schematic/ring_bias.spice`` are given in
the following table (l = 0.13 um throughout).

============ ============================= ========== =====
cell         device                        w (um)     ng
============ ============================= ========== =====
delay_cell   XM1, XM2 input pair           12         6
delay_cell   XM3 tail                      12         6
delay_cell   XM4 EN header                 24         12
delay_cell   XM5, XM7 diode loads          2          1
delay_cell   XM6, XM8 biased loads         8          4
delay_cell   XM9, XM10 output clamps       0.5, 1     1
delay_cell   XM11 header node clamp        0.5        1
ring_bias    XM1, XM2 EN inverter          8, 4       4, 2
ring_bias    XM3 header                    16         8
ring_bias    XM4 VCTRL device              8          4
ring_bias    XM5, XM6 PMOS mirror          8          4
ring_bias    XM7 VBN diode                 4          2
ring_bias    XM8 replica header            12         6
ring_bias    XM9 replica load              5          5
ring_bias    XM10 replica tail             6          3
ring_bias    XM11, XM12 VBN, VBP clamps    1, 4       1, 2
ring_bias    XM13, XM14 header node clamps 0.5        1
============ ============================= ========== =====

The tail is three times the VBN diode, so every tail carries three times the
mirrored VCTRL current. ``schematic/cml2cmos.spice`` keeps the drafted sizes,
because no converter tried here passes (section 5.2). The clamps, the header
node clamps and the enable inverter were enlarged after the sweeps of
sections 3 to 8 (section 11), which were made with 0.3 um clamps and a
2 um / 1 um enable inverter.

11  Start-up state and repeated pulses
======================================

Every pulse must start from the same state. With EN low, both outputs of
every stage are clamped to opposite rails, the shared header node of every
cell and the two header nodes of the bias block are pulled to VSS, VBN is
clamped to VSS and VBP to VDD. None of these clamps carries current, because
the headers and tails are cut.

A second pulse was fired 1 ns after the first ended (EN high from 1 to 4 ns
and again from 5 ns), and the third crossing of the ring's differential
output after each EN edge was compared. With the first clamps (0.3 um) and a
2 um / 1 um enable inverter, VBP, ENB and the header nodes had not returned to
their rails within the 1 ns gap, and the second pulse started early. The
clamps were enlarged and clamps added on the header nodes, and the enable
inverter was made four times wider, which also shortens the first start. The
following table gives the difference, made by
``python study/ring/repeat.py --corner C`` on the schematic netlist at VCTRL
0.6 V (first row at commit 3a3563a, second at commit 66f431c).

============================ ========== ========== ==========
clamps                       tt         ss_hot     ff_cold
============================ ========== ========== ==========
0.3 um, no header clamps     -116.6 ps  -359.2 ps  -34.6 ps
enlarged, header clamps      -6.7 ps    -7.3 ps    -6.4 ps
============================ ========== ========== ==========

At tt the third crossing now comes 871 ps after EN, against 1,091 ps with the
first clamps. The startup bench fires the same two pulses on the extracted
netlist and prints the worse start time and the difference
(``start_repeat_ps``), but it times the converter outputs, which do not reach
90 % of VDD at any corner, so it prints its failing value (99 ns) everywhere.

12  After extraction
====================

The layout places every device of a block in one row under a ptap guard ring,
with a channel of Metal3 tracks above it and a Metal2 stub from every
terminal. The ring, the bias block and the two converters are placed side by
side and joined through a second channel. The whole cell passes the kit's DRC
deck and LVS in signoff. Its extracted wiring capacitance on the main nets is
given in the following table, made by ``python study/ring/wire.py`` on the
netlist of ``signoff extract signoff/uwb_synth.toml`` (R and C, commit
66f431c).

=================== ========== ===================================
net                 fF         node
=================== ========== ===================================
rp, rn              31.7, 31.4 ring output, both converter inputs
xring_p1, xring_n1  15.9, 15.1 stage 1 outputs
xring_p2, xring_n2  16.0, 25.3 stage 2 outputs
xring_x1_top        13.7       shared header node, stage 1
xring_x1_tail       8.8        tail node, stage 1
vbn, vbp            67.4, 91.1 bias lines
enb, EN             105, 112   enable lines
CKP, CKN            8.4, 8.2   converter outputs
=================== ========== ===================================

This is four to eight times the 4 fF per ring node of the first sweeps. The
ring of the extracted cell was run with EN stepped at 1 ns, and its frequency
was taken from the ring's own outputs over eight periods from 3 ns. The
following table gives the result, made by ``python study/ring/extracted.py``
(commit 66f431c). The last column is the least converter output swing in any
period, as a share of VDD.

========= ========= ========= =========
corner    VCTRL V   f GHz     conv %
========= ========= ========= =========
tt        0.50      1.418     4.7
tt        0.60      2.436     25.8
tt        0.70      3.312     34.0
tt        0.80      3.655     34.1
tt        1.00      3.677     35.7
ss_hot    0.50      stops     -
ss_hot    0.60      1.687     27.8
ss_hot    0.70      2.383     26.1
ss_hot    0.80      2.530     25.2
ss_hot    1.00      2.539     25.6
ff_cold   0.50      1.867     5.2
ff_cold   0.60      3.084     29.5
ff_cold   0.70      4.163     44.3
ff_cold   0.80      4.830     43.7
ff_cold   1.00      4.956     45.4
========= ========= ========= =========

The extracted ring reaches 2.54 GHz at ss_hot, against 4.4 GHz for the
extracted budget and 4.0 GHz for the f_high row, so R2 is not met after
layout. At tt it reaches 3.68 GHz. The ring still runs below 2.8 GHz at every
corner, so the low end of its own range would pass. The tune bench of
signoff, which reads the converter outputs, prints its failing values
(``f_ring_low_ghz = 99``, ``f_ring_high_ghz = 0``) at every corner, because the
converter outputs never swing 90 % of VDD. The one-row layout costs about half
of the frequency, so the ring needs a compact layout (both rows of a stage
facing one short channel, the stages folded) as well as a converter that
works.

13  Cost of a simulated nanosecond
==================================

The CPU time of one transient was measured on the extracted top cell and on a
stand-in of the whole synthesizer, as described in the cost study
(``study/cost/README.rst``, made by ``python study/cost/run.py`` from an
intermediate build between commits bb9cc50 and 3a3563a, with the drafted ring
of 152 extracted devices). The main figures are given in the following table
(tt, one thread, ``tran 2p 10n 0 5p``).

=================================================== =========== =============
form                                                s/ns        1,220 ns on
                                                                2 cores
=================================================== =========== =============
extracted core as signoff writes it (R and C)       1.6         not projected
stand-in, every bank unit separate, at 1,500        14.2        144 minutes
devices
stand-in, bank units merged per bit                 6.6         67 minutes
stand-in, merged, R kept outside the banks, KLU     5.1         52 minutes
stand-in, C only and merged, with rail resistance   1.14        12 minutes
=================================================== =========== =============

The project will simulate the third form of the table, which keeps the
resistance extracted by signoff on the supply, ring and carrier nets and
merges only each bank's units (with their wiring reduced per bit, which is
exact for identical units), handed to signoff through its ``extracted`` key
once the banks exist. Until then the benches run on signoff's own R and C
extraction, which cost 1.6 s per simulated ns on the drafted ring (152
extracted devices). Even the chosen form projects to 52 minutes for the 1,220 ns of the
budget, more than the 50 minutes that CI leaves for simulation, so the budget
in simulated ns must fall to about 950 ns before the full top is simulated in
CI. A C-only netlist would fit, but it reads the ring 9 % fast. A whole sign-off
run of the present cell, with the two tail_shrunk faults, took 6 minutes 47
seconds of wall time here (``signoff run signoff/uwb_synth.toml``, commit
66f431c, on 8 cores).

14  Open issues
===============

* The budget of the chain is not met. No converter tried brings the leg gates
  to 90 % of VDD at 5.0 GHz at ss_hot, or at any steady point of any corner
  with the measured wire load. The best converter output at ss_hot and 5 GHz
  is 26 % of VDD. The current-mode fallback to the legs, or a converter
  placed with far less wire than 8 fF per node, is the next step.
* With the measured wire load the ring's f_high at ss_hot is 3.155 GHz, 37 %
  below the 5.0 GHz pre-layout budget and 28 % below the 4.4 GHz extracted
  budget. About three times the ring current restores 5.0 GHz (section 6).
* The bias mirror saturates above VCTRL of about 0.7 to 0.8 V, and VBP then
  stops tracking the load replica (0.187 V at ss_hot, VCTRL 0.75 V), so VBP
  cannot bias anything outside the ring in that region.
* The drafted converter's tail node floats in the off state, about 0.17 V
  below VDD.
* The ring and bias draw up to 4.4 mA at tt, 2.4 mA at ss_hot and 7.6 mA at
  ff_cold with VCTRL at VDD, well above the plan's estimate of about 2 mA.
* The tuning gain is steep (about 21 GHz/V at tt with the study wire load),
  which the trim search and any noise on VCTRL must tolerate.
* The startup bench cannot time the start, because the converter outputs
  never reach 90 % of VDD. On the schematic the ring's third crossing comes
  871 ps after EN at tt (section 11).
* After extraction the ring reaches 2.54 GHz at ss_hot, 3.68 GHz at tt and
  4.96 GHz at ff_cold (section 12). The one-row layout must give way to a
  compact, folded ring.
* The sweeps of sections 3 to 8 use a fixed VCTRL grid of 0.30 to 1.20 V. At
  ss_hot the points above 1.08 V lie outside the port's range, and at ff_cold
  the points at 1.25 and 1.30 V were not run. The frequency is flat there, so
  the ranges change by less than 0.2 %.
