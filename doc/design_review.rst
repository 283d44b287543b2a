.. ============================================================================
.. design_review.rst                 review findings and their status
.. ============================================================================

=============
Design review
=============

1  Findings of the plan's review
================================

The findings below come from the design review of the plan, held before any
design work on the requirements and the plan alone. Each is a concrete failing
case worked through the plan without simulation. The following table keeps
each finding with its failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status at commit 66f431c or at
the later commit that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - At ss, 1.08 V a fan-out-3 inverter takes about 84 ps and its edge is longer
       than the 114 ps half period at 4.4 GHz, so the chain after the converter,
       not the ring, sets f_high and every pulse row fails at ss_hot.
     - high
     - The chain is tapered at a fan-out of 1.7 or less into the leg gates, the
       legs are sliced, and the chain has its own budget of 90 % of VDD at the
       leg gates at 5.0 GHz at ss_hot before layout. A current-mode path to the
       legs is the fallback.
     - Ring study, sections 5 and 7 (``python study/ring/run.py drive`` and
       ``sweep``; ``python study/ring/converter.py``).
     - Not met. No converter tried brings the leg gates above 0 % of VDD at
       5.0 GHz at ss_hot (section 2).
   * - R2
     - The only evidence for the ring's f_high (4.6 GHz at ss with fixed loads and
       10 fF a node) lies below the 5.0 GHz budget before layout, and symmetric
       loads add a diode gate and a drain to every node.
     - high
     - The ring study measures the chosen cell with the converter input and a
       wire load against 5.0 GHz before layout, and the tune bench measures the
       ring on the extracted netlist at every corner.
     - Ring study, sections 6 and 12; tune bench in CI (``f_ring_low_ghz``,
       ``f_ring_high_ghz``).
     - Not met. 5.21 GHz before layout with 4 fF a node, 3.16 GHz with the
       wire measured on the layout, 2.54 GHz on the extracted cell.
   * - R3
     - With the tails cut and one output pulled low, the diode-connected load on
       that node turns fully on against the pull-down (1 to 4 mA), and the bias
       and converter tails were not gated at all.
     - high
     - EN cuts every branch: a header in each delay cell, the bias powered down
       with VBN clamped to VSS and VBP to VDD, the converter tails switched by
       EN, and the outputs of every stage clamped to opposite rails.
     - leak bench in CI, each block on its own supply, at 27 C and 85 C.
     - Met for the ring, bias and converters. The extracted cell draws at most
       0.88 uW (ff_cold at 85 C), and each block's share is printed.
   * - R4
     - 40 Monte Carlo samples with trim runs and fault reruns on 2 cores exceed
       60 minutes at 2 to 10 s per simulated ns.
     - high
     - The CI budget is kept in simulated ns, the trim is a 4-run secant search,
       a testbench sequencer replaces the alignment run, and .ci/run stops itself
       before 60 minutes.
     - Ring study, section 13 (``python study/cost/run.py``); .ci/run prints the
       time of every step.
     - Open. The best form measured projects to 52 minutes for 1,220 ns, over
       the 50 minutes left for simulation, so the budget must fall to about
       950 ns.
   * - R5
     - A run with EN high from time zero starts at the balanced operating point,
       where start-up rests on numerical noise.
     - medium
     - Every deck passes through the operating point with EN low and steps EN at
       1 ns, with no .ic and no uic.
     - tests/test_benches.py reads every deck.
     - Met for tune, startup and leak.
   * - R6
     - A dead ring passes the pulse rows as a baseband staircase, and a gap in the
       tuning sweep leaves f_low and f_high taken from the other points.
     - medium
     - tune prints failing values when the points that oscillate with full swing
       are not contiguous; rejection and vpp checks are written with the pulse
       bench.
     - tests/test_measure.py and tests/test_benches.py (gapped sweep, swing just
       past 90 %, missing and garbled points); tests/test_spectrum.py (dead
       ring, staircase, carrier 0.49 % and 0.51 % off, one period short).
     - Met for tune. The pulse measurement (mastro/spectrum.py) gives a dead
       ring and a staircase -100 dB with its reasons, and takes vpp as twice
       the smaller excursion. The pulse bench that calls it is not built.
   * - R7
     - The msb_half_width patch cannot halve a unit at the kit's least width, and
       in the ideal model the real fault takes rejection only from about 22 dB to
       17 to 18 dB.
     - medium
     - The patch disconnects 64 of the 128 bit-7 units and ties them off; the
       envelope study predicts the faulted rejection from the committed table.
     - Envelope study and the fault's entry, when the banks exist.
     - Predicted a miss (envelope study, section 7, commit cce9ac4). Only the
       peak sample of the committed table sets bit 7, so the fault lowers the
       peak alone and the faulted rejection is 20.2 to 22.5 dB by the
       stand-in curves, and 18.10 dB for a linear DCA. tests/test_codes.py
       holds the prediction. The banks and the entry do not exist yet.
   * - R8
     - One stage's tail cut lowers the frequency at every VCTRL, so f_low still
       passes and only f_high at ss_hot fails.
     - medium
     - Two named fault entries for tail_shrunk, one for each row; the study finds
       what sets the low end at ff_cold.
     - [[fault]] entries tail_shrunk_f_low and tail_shrunk_f_high; ring study,
       section 6.
     - Met on the drawn carrier (commit ea2fe37). Under the fault f_high
       falls to 2.39 GHz at ss_hot, and at ff_cold the skewed ring leaves a gap
       in the tuning range, which fails both rows. The f_low entry is caught
       only through that gap, because the low end itself falls (1.12 GHz at
       ss_hot).
   * - R9
     - The yield row's thresholds would be constants in the bench's post script,
       outside the lock.
     - medium
     - meets reads both limits from signoff/uwb_synth.limits.toml.
     - Tests of meets, with the pulse bench.
     - Met in mastro/spectrum.py: meets reads both limits from the limits
       file and refuses a missing, non-numeric or NaN input
       (tests/test_spectrum.py, just past each limit in every combination).
       The pulse bench that prints it is not built.

2  Status of the carrier path
=============================

The principal risk of the plan is the speed of the carrier path at the slow
corner. Its figures at commit 66f431c are given in the following table.

.. list-table::
   :header-rows: 1

   * - quantity
     - budget
     - measured
     - run
   * - ring f_high at ss_hot, pre-layout, 4 fF a node
     - >= 5.0 GHz
     - 5.21 GHz
     - ring study, section 7 (``run.py sweep --wire study``)
   * - ring f_high at ss_hot, pre-layout, wire of the layout
     - >= 5.0 GHz
     - 3.16 GHz
     - ring study, section 6
   * - ring f_high at ss_hot, extracted
     - >= 4.4 GHz
     - 2.54 GHz
     - ring study, section 12 (``study/ring/extracted.py``)
   * - leg-gate swing at 5.0 GHz at ss_hot, pre-layout
     - >= 90 % of VDD
     - 0 % (best converter output 26 %)
     - ring study, section 5
   * - CPU per simulated ns, full top projected
     - 1,220 ns in about 50 minutes on 2 cores
     - 52 minutes in the best form measured
     - ring study, section 13

Neither the ring nor the converter reaches its budget. The layout's wire
(15 to 32 fF on each ring node) halves the ring's frequency, and about three
times the ring current would restore 5.0 GHz before layout. The next steps are
a compact, folded ring layout, and the current-mode path to the legs that the
plan names as the fallback, or a converter placed with far less wire. No row
was eased.

3  Cases from a second review
=============================

A second review of the plan, made by reading the plan and the specification and
without simulation, reported the cases below. Each was run in the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - answer
     - status
   * - 1
     - With EN low only one output of the first stage is pulled down. The other
       ring nodes keep charge from the last pulse, so a second pulse starts with
       another phase and delay, while every bench fires one pulse from the
       operating point.
     - Both outputs of every stage are clamped to opposite rails with EN low (no
       static current, because the header and tail are cut). The startup bench
       fires a second pulse 1 ns after the first ends and prints the worse start
       time and the difference between the two.
     - Fixed in the ring. On the schematic the second pulse now starts within
       7.3 ps of the first at every corner, against up to 359 ps with the first
       clamps (ring study, section 11). The startup bench prints
       ``start_repeat_ps`` but times the converter outputs, which do not reach
       full swing yet. pulse_k5 is not built yet and must fire a second pulse
       too.
   * - 2
     - Merging the bank units leaves a C-only netlist, and the ideal supply hides
       the rail drop, so f_high would be signed off without wiring resistance.
     - The cost study measured that a C-only netlist reads the ring 9 % fast and
       that 5 ohm in each rail takes 16 % off the output swing. The project will
       simulate signoff's own RC extraction outside the banks, with each bank's
       units merged per bit and their wiring reduced, handed over through the
       ``extracted`` key.
     - Already handled for the ring, which is simulated with R and C. The merged
       bench netlist and its check for the resistors are not built until the banks
       exist.

4  Findings of the review of the carrier change
===============================================

The carrier path was changed after the first cells missed their budget
(section 2). One fresh reviewer, given only the requirements and the changed
plan, worked concrete cases through it by reading and by small numpy and
ngspice operating-point calculations. The following table keeps each finding
with its failing case, its severity, the fix, the run that covers it, and its
status on the carrier schematic of commit 844b941.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R10
     - The bench windows are shorter than the definitions. A tune point at
       ss_hot needs 1 + 0.9 + 8 / 4.66 GHz = 3.6 ns against 3 ns, the budget is
       about 1,730 simulated ns (72 CPU minutes), and CI has little margin on
       2 cores.
     - medium
     - Tune and trim step EN at 0.2 ns, each tune point stops 8 periods after
       its start (4 below 2.5 GHz), leakage comes from the operating point, and
       the project keeps its own budget in simulated ns and CPU minutes.
     - Carrier study, section 9 (``study/carrier/run.py cost``); .ci/run prints
       the time of every step.
     - Met on the schematic. Tune, startup, leak and both tail_shrunk entries
       take 1,266 simulated ns and 13.7 CPU minutes at the three corners, the
       longest single run 99 s (carrier study, section 9). The pulse benches
       are not built.
   * - R11
     - A stage skew that the checks accept fails the rejection row at ss_hot:
       1.6 % of duty difference per 1 % of stage skew puts the duty at 54 % for
       a 5 % skew, and the 2 % duty budget allows only about 1.25 % of skew.
     - high
     - A layout rule bounds the capacitance difference between the ring stages'
       outputs and among the phase-buffer outputs; the starving devices are sized
       for matching; the chains keep a duty gain near 1 at 4 GHz at ss_hot; the
       sensitivity is measured at tt 1.08 V and ss_hot, and the duty in Monte
       Carlo.
     - Carrier study, sections 7, 8, 12 and 13 (``run.py skew``, ``run.py
       mc``, ``run.py cap``, ``run.py compare``); ``make rules`` with the
       planted case ring_node_loaded.
     - Not met. At tt and 1.08 V the chains' duty gain is about 1 and a 5 %
       stage skew gives 1.6 % of duty difference; at ss_hot the gain is about
       2 and 5 % gives 2.8 %. In mismatch 27 of 40 samples hold every duty and
       spur budget at tt and 1.08 V, and 15 of 40 at ss_hot (schematic of
       844b941). The layout rule holds on the drawn carrier (0.20 fF on the
       ring, 0.19 fF on the buffers, against 0.85 and 1.46 fF) and fails its
       planted case. After extraction, and a wider last NMOS in the chains,
       the leg gates' duties near the channel lie within 48.9 % and 51.6 %
       at every corner and are at most 1.26 % apart. In mismatch on the
       extraction 12 of 40 samples hold every budget at tt and 1.08 V and 1
       of 40 at ss_hot (carrier study, sections 13.1 and 13.4).
   * - R12
     - msb_half_width sits on the limit: the faulted rejection is 17.3 to
       18.05 dB for plausible transfer curves, so the fault is a likely miss.
     - medium
     - The prediction is made from the measured transfer curve with the
       committed table; within 0.5 dB of 18 dB the fault is listed as a miss.
     - Envelope study and the fault's entry.
     - Predicted a miss, well away from the limit: under the stand-in curves
       the fault raises the rejection or leaves it above 20 dB, because the
       compressive curve keeps the inner samples' codes below 128 (envelope
       study, section 7). The prediction from the measured curve waits for
       the banks.
   * - R13
     - The leakage row at 85 C would be read only at ss.
     - none
     - No change. The locked row runs every corner at 27 C and 85 C.
     - leak bench in CI.
     - Holds. The leak bench runs every corner at 27 C and 85 C, on the
       carrier too.
   * - R14
     - With EN low the XOR and XNOR rest at opposite levels, so one leg sits at
       VDD and a closed bank draws about 1.65 mA through the load before the
       pulse.
     - medium
     - With EN low both leg gates are held high, so both legs rest at VSS.
     - leak bench, once with code 0 and once with a bank stand-in closed
       (``leakage_armed_uw``, ``load_armed_ua``); carrier study, section 5.
     - Met on the schematic. With EN low both leg gates rest high at every
       corner, and with a bank stand-in closed the load carries under 0.1 pA
       (carrier study, section 5).

5  Status of the drawn carrier
==============================

The carrier path is drawn and signed off on its extraction. Its figures on
the design of commit 539056a are given in the following table, from ``signoff
run signoff/uwb_synth.toml``, ``make crossings`` and ``python
study/carrier/run.py compare`` (carrier study, sections 13.1 and 13.5). The
duties are read at the point trimmed to 3993.6 MHz.

.. list-table::
   :header-rows: 1

   * - quantity
     - budget
     - measured
   * - carrier f_high at ss_hot, extracted
     - >= 4.4 GHz (row 4.0 GHz)
     - 4.398 GHz
   * - carrier f_high at every crossing
     - >= 4.2 GHz
     - 4.223 GHz at ss, 1.08 V, -40 C
   * - carrier f_low at ff_cold, extracted
     - <= 2.8 GHz (row 3.1 GHz)
     - 2.049 GHz
   * - leg-gate swing above 3.99 GHz
     - >= 90 % of VDD
     - 97.8 % or more at the sign-off corners, 91.7 % or more at the
       crossings
   * - grid points above the top that lose the carrier (lost_top row)
     - 0
     - 0 at the sign-off corners and seven crossings, 4 at ss, 1.08 V, -40 C
   * - extracted wire on a ring node
     - <= 8 fF
     - 31 to 32 fF of extracted capacitance, about 24 fF of it wire
   * - leg-gate duty near 3993.6 MHz, each
     - 40 % to 60 %
     - 47.0 % to 54.6 % over the sign-off corners and the crossings
   * - leg-gate duty difference near 3993.6 MHz
     - <= 2 %
     - 0.11 % at tt, 0.95 % at ss_hot, 0.05 % at ff_cold, 1.20 % at most at
       the crossings
   * - ring and buffer load matching (own rule)
     - 0.85 fF and 1.46 fF
     - 0.27 fF and 0.22 fF

The ring reaches its range only because its stage and bias were made 1.5
times as wide after the first extraction; at the study's sizes f_high was
3.65 GHz at ss_hot. Both tail_shrunk entries are caught on the extraction:
the f_high entry because f_high falls to 2.51 GHz at ss_hot, and both entries
because the skewed ring leaves a gap in the tuning range at ff_cold, where the
tune bench then prints a failing range. No row was eased.

6  Corrections from the drawn carrier
=====================================

The plan's review was extended after the drawn carrier was run at eight
crossings of the specification's ranges and a K=5 pulse was run on its
extraction with stand-ins of the banks. The plan took two findings from those
runs. The following table keeps each with its failing case, its severity, the
fix, the run that covers it, and its status at commit 539056a.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R11 (revised)
     - The duty budget of 48 % to 52 % on each leg gate came from a
       square-wave model in which a 4 % shift of one duty was a difference of
       8 %. Equal duties keep the output's half-wave symmetry (23.4 dB at
       46/46 % and 23.9 dB at 50/48 % in the envelope model), and over 40
       mismatch samples the duties spread from 46 % to 51 % while the
       rejection stayed within 19.88 dB to 20.15 dB.
     - medium
     - The budget is the difference of the two leg gates' duties, at most
       2 %, with each duty within 40 % and 60 %. The tune bench, the study's
       mismatch run and the crossings table judge against it.
     - Carrier study, sections 13.4 and 13.5 (``run.py mc --extracted``,
       ``make crossings``); ``duty_faults`` cases just past each bound.
     - Met at every corner and crossing at the point trimmed to 3993.6 MHz
       (each duty 47.0 % to 54.6 %, at most 1.20 % apart). Not met in
       mismatch. At tt and 1.08 V every sample's duties lie within 40 % to
       60 %, but 19 of 40 samples hold the 2 % difference and both spur
       budgets (71 of 120 in a longer run, against 70 of 120 before the
       change made for R15a); at ss_hot 4 of 40 do. The seeds now
       reach the kit's mismatch draws; the earlier mismatch runs of the
       carrier study were random draws that cannot be repeated.
   * - R15a
     - At ss, 1.08 V and -40 C the chains, not the ring, set the top: f_high
       was 4.09 GHz and above VCTRL 0.80 V the leg gates lost the carrier,
       which no bench reported because the lost points lie above the range.
       The same run on the drawn carrier of commit f23c92d showed the carrier
       lost above the top at ff_cold (4 grid points), sf, fs (4 each) and ff
       at 1.08 V and 85 C (1).
     - high
     - The tune bench prints ``lost_top``, the grid points above f_high's
       point that lose the carrier, and the own row lost_top holds it at 0.
       ``make crossings`` runs tune, startup and leak at the eight crossings
       outside CI. Stage 2 of each chain is wider at a P/N ratio of 2.05, and
       the control branch's degeneration holds the ring's top about 3 %
       lower.
     - lost_top row in CI at tt, ss_hot and ff_cold; ``make crossings``
       (carrier study, sections 13.5 and 13.6).
     - Met at the three sign-off corners and at seven crossings (lost_top 0).
       Not met at ss, 1.08 V, -40 C: f_high is 4.223 GHz, above the 4.2 GHz
       aim, but lost_top is 4. Three recorded attempts (chain P/N, the
       doubler's output, the ring's top held lower) did not reach it; the
       doubler's pass gates hardly conduct at mid-supply there, and the
       chains' duty gain is about 3 at 4.4 GHz and 5.5 at 4.8 GHz. The crossing stands in
       signoff/pending. f_high at ss_hot fell from 4.532 GHz to 4.398 GHz,
       0.002 GHz under its 4.4 GHz budget; the row's 4.0 GHz holds.

7  Status of the whole synthesizer
==================================

The whole top (carrier, dca8 and the code buffers) is drawn and signed off
for DRC, LVS and extraction at commit 028c2ef. The pulse path review's
finding R15 and the second review's case 2 bear on it. The following table
keeps each with what covers it now and its status. The figures are those of
the synthesizer study (doc/synth_study.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R15
     - The first samples fall in the bias settling (ring periods of 550,
       496 and 495 ps before 494 ps at ss_hot), which takes the model's
       rejection from 24.1 dB to 18.8 dB, and a code armed before EN puts a
       DC step on the load while one leg output holds VDD until the ring's
       first edge, 1.2 ns to 2.9 ns after EN.
     - high
     - The code stays 0 while EN rises, and the sequencer applies the first
       code a fixed count of carrier periods after the start, once the
       period has settled within 0.2 %. With EN low both leg gates rest
       high. A faster bias start remains the target.
     - The leak bench at code 255 with EN low (``load_armed_ua``); the code
       buffers, which hold both banks open at code 0; the dca_curve bench,
       whose first code comes 3.8 ns after EN; pulse_k5 with its sequencer
       in the next step.
     - Half met. An armed code no longer reaches the load: with every bank
       unit closed and EN low the load carries under 1 pA at every corner
       and temperature. The sequencer and pulse_k5 are not built. At code
       0 with EN high the open banks still pass 0.309 V peak-to-peak of
       carrier at tt, 23 % of the full-code output, which the pulse
       acceptance will refuse during the settling wait (study, section 3).
   * - case 2
     - Merging the bank units leaves a C-only netlist, and the ideal supply
       hides the rail drop, so the pulse figures would be signed off
       without wiring resistance.
     - medium
     - A K=5 pulse at tt on signoff's RC extraction of the whole top,
       supplies drawn to their pins, against the merged C-only netlist.
       Where Vpp, energy or the carrier moves by more than 2 % or the
       rejection by more than 0.3 dB, the benches' netlist keeps the
       supplies' and the carrier nets' resistance.
     - Every bench on signoff's R and C extraction; ``python
       study/top/rc.py`` compares the merged netlist with the full one
       (study, section 6).
     - Half met. The benches keep the wiring's resistance; the supplies run
       on TopMetal1 and the leg outputs leave by the legs' sides. At ss_hot
       f_high is 3.83 GHz against 4.0 GHz and the full-code output 0.52 V
       (study, section 3).
