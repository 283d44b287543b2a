.. ============================================================================
.. envelope_study.rst                envelope, rejection and code table study
.. ============================================================================

====================================
Envelope, rejection and code table
====================================

1  Envelope
===========

The pulse is a sample-and-hold Gaussian envelope on a sine carrier at f_M, as
in "Pulse design method for complexity reduction of IEEE IR-UWB pulse
synthesizers" (section II). The Gaussian e(t) = A exp(-beta t^2) has the rate
beta = pi^2 BW^2 / (2 ln 10^(X/10)) for a spectrum X dB down over BW. It is
truncated to T = K tau, where tau = D / f_M and D is 2 to 5, and sampled K
times at k tau - (K - 1) tau / 2. Each sample is held for tau, so every step
falls on a zero crossing of the carrier. The model is mastro/envelope.py.

For a given K, D and f_M the duration T is fixed, so the truncation (the
envelope at the ends of T, as a share of A) sets beta, and the bandwidth
follows from it. The envelopes chosen for the synthesizer are given in the
following table (3993.6 MHz, bandwidths in MHz). The choice is made in
section 4.

.. list-table::
   :header-rows: 1

   * - envelope
     - K
     - D
     - truncation
     - BW at -3 dB
     - BW at -10 dB
     - BW at -18 dB
     - levels
     - rejection_db
     - rejection10_db
   * - k5
     - 5
     - 3
     - 0.25
     - 234.6
     - 428.3
     - 574.6
     - 0.412, 0.801, 1, 0.801, 0.412
     - 22.42
     - 23.40
   * - k7
     - 7
     - 2
     - 0.22
     - 262.7
     - 479.5
     - 643.4
     - 0.329, 0.610, 0.884, 1, 0.884, 0.610, 0.329
     - 25.98
     - 16.42

Against the rows, k5 holds 4.42 dB over the 18 dB of rejection_k5 and 13.40 dB
over the 10 dB of mask10, and k7 holds 5.98 dB over the 20 dB of
rejection_k7. Every figure in this study was run at commit cce9ac4 by the
command named with its table, unless a section names another commit. Every
rejection is that of the ideal pulse with the levels that its table names.

2  Measurement
==============

The pulse benches and this study measure a pulse with mastro/spectrum.py. The
waveform is resampled on 2 ps and zero-padded to 100 ns, and its periodogram
(rectangular window, no detrending) gives the PSD on 10 MHz bins. f_c is the
PSD peak, refined by a parabola through the three highest bins in dB, which is
exact for a Gaussian main lobe. rejection_db is the peak PSD over the highest
PSD in 3.1 to 10.6 GHz at more than 0.8 / Tp (400 MHz) from f_c, and
rejection10_db the same for 0.65 / Tp to 0.8 / Tp. The PSD at each end of
these ranges is interpolated between bins and counted, because the highest
value of a continuous spectrum over an open range is reached at its end.
Before the ends were counted, rejection10_db of k7 read 17.28 dB, 0.86 dB high
(a run of the earlier form, not kept). With 0.5 MHz bins instead of 10 MHz,
rejection_db moves by 0.002 dB and rejection10_db by up to 0.08 dB, from
``python study/envelope/run.py bins`` at commit 8c23adb.

A waveform is a pulse only where f_c lies within 0.5 % of 3993.6 MHz and the
output alternates for at least K D whole periods, each lobe passing 10 % of
the peak excursion. Anything else gets -100 dB for both rejections and its
reasons are printed, so a dead ring or a baseband staircase never passes.
vpp_diff_v is twice the smaller of the largest positive and the largest
negative excursion. meets is 1 where both rejection_k5 and amplitude are met,
with both limits read from signoff/uwb_synth.limits.toml, and a missing or
non-numeric input is refused.

Note that the PSD peak of a sample-and-hold pulse does not sit on f_M. For k5
it lies at 3989.9 MHz, 0.09 % below the carrier, so the carrier check has
0.41 % left below the channel and 0.59 % above it (section 5).

3  Claims of the method
=======================

The paper states that K = 5 reaches 18 dB for IEEE 802.15.4 channel 3 (D = 3)
and K = 7 reaches 20 dB for IEEE 802.15.6 channel 1 (D = 2). These claims are
recomputed by the rejection of section 2, which is the -18 dBr part of the
IEEE 802.15.4 mask with Tp = 2 ns, so the main lobe's skirt beyond 400 MHz
counts as well as the sidelobes. The highest rejection over the truncation
(0.02 to 0.96 in steps of 0.01) is given in the following table, from
``python study/envelope/run.py claims`` (bandwidths in MHz).

.. list-table::
   :header-rows: 1

   * - case
     - K
     - D
     - f_M (MHz)
     - truncation
     - BW at -3 dB
     - BW at -18 dB
     - rejection_db
     - rejection10_db
   * - IEEE 802.15.4 channel 3
     - 5
     - 3
     - 4492.8
     - 0.37
     - 223.5
     - 547.4
     - 20.39
     - 20.02
   * - IEEE 802.15.6 channel 1
     - 7
     - 2
     - 3993.6
     - 0.22
     - 262.7
     - 643.4
     - 25.98
     - 16.42
   * - synthesizer, K = 5
     - 5
     - 3
     - 3993.6
     - 0.30
     - 218.6
     - 535.5
     - 22.66
     - 23.43
   * - synthesizer, K = 7
     - 7
     - 2
     - 3993.6
     - 0.22
     - 262.7
     - 643.4
     - 25.98
     - 16.42

Both claims hold, with 2.39 dB and 5.98 dB to spare. Channel 3 lies at
4492.8 MHz in the channel plan on a 499.2 MHz raster and in the dissertation's
table of IEEE 802.15.6 channels, while its table of IEEE 802.15.4 channels
prints 4482.8 MHz. The study uses 4492.8 MHz. At 3993.6 MHz the K = 5 pulse
gains 2.27 dB over channel 3, because the 400 MHz distance is a larger share
of its narrower bandwidth.

4  Sweep and choice
===================

The highest rejection over the truncation for every K and D at 3993.6 MHz is
given in the following table, with the truncation that reaches it, from
``python study/envelope/run.py sweep``.

.. list-table::
   :header-rows: 1

   * - K
     - D = 2
     - D = 3
     - D = 4
     - D = 5
   * - 3
     - 5.77 (0.96)
     - 15.34 (0.64)
     - 16.42 (0.57)
     - 16.63 (0.58)
   * - 4
     - 12.05 (0.96)
     - 20.75 (0.36)
     - 18.93 (0.46)
     - 19.58 (0.67)
   * - 5
     - 17.57 (0.49)
     - 22.66 (0.30)
     - 21.20 (0.53)
     - 21.44 (0.53)
   * - 6
     - 23.16 (0.28)
     - 24.52 (0.33)
     - 22.69 (0.43)
     - 23.28 (0.60)
   * - 7
     - 25.98 (0.22)
     - 25.77 (0.28)
     - 24.96 (0.46)
     - 24.49 (0.51)
   * - 8
     - 27.18 (0.21)
     - 26.83 (0.25)
     - 26.83 (0.36)
     - 25.87 (0.57)
   * - 9
     - 28.21 (0.20)
     - 27.95 (0.25)
     - 28.07 (0.33)
     - 26.87 (0.50)

With D = 3, K = 4 already reaches 20.75 dB at this channel in the ideal
model. K = 5 is kept, because it is the row's case and leaves 1.9 dB more for
the circuit. With D = 2 a pulse of 5 samples lasts only 2.5 ns and misses
18 dB, and D = 4 and 5 leave the sample images of the hold closer to the
carrier.

The rejection of K = 5, D = 3 against the truncation is given in the
following table, from ``python study/envelope/run.py truncation``.

.. list-table::
   :header-rows: 1

   * - truncation
     - BW at -3 dB (MHz)
     - BW at -18 dB (MHz)
     - rejection_db
     - rejection10_db
     - outer level
   * - 0.10
     - 302.3
     - 740.5
     - 21.16
     - 14.33
     - 0.229
   * - 0.20
     - 252.7
     - 619.1
     - 22.11
     - 19.99
     - 0.357
   * - 0.25
     - 234.6
     - 574.6
     - 22.42
     - 23.40
     - 0.412
   * - 0.30
     - 218.6
     - 535.5
     - 22.66
     - 23.43
     - 0.463
   * - 0.35
     - 204.1
     - 500.0
     - 21.03
     - 21.27
     - 0.511
   * - 0.40
     - 190.7
     - 467.1
     - 19.64
     - 19.74
     - 0.556
   * - 0.50
     - 165.9
     - 406.3
     - 17.62
     - 17.63
     - 0.642

The nominal optimum at 0.30 is sharp on its upper side. The envelope is
therefore chosen on the worst rejection over the error cases of section 5,
which is given in the following table, from ``python study/envelope/run.py
robust``.

.. list-table::
   :header-rows: 1

   * - truncation
     - nominal (dB)
     - worst (dB)
     - worst case
   * - 0.20
     - 22.11
     - 20.99
     - first and last sample one period longer
   * - 0.24
     - 22.36
     - 21.28
     - first and last sample one period longer
   * - 0.26
     - 22.47
     - 21.27
     - peak level -10 %
   * - 0.28
     - 22.58
     - 20.61
     - peak level -10 %
   * - 0.30
     - 22.66
     - 20.00
     - peak level -10 %
   * - 0.34
     - 21.33
     - 18.94
     - peak level -10 %

The worst case is flat from 0.24 to 0.26, and the truncation 0.25 is chosen
for k5 (22.42 dB nominal, 21.35 dB at its worst case). For k7 the same run
(``python study/envelope/run.py robust --samples 7 --d 2``) gives 22.11 dB at
worst from 0.20 to 0.24, set by the 5 % duty case alone, so its nominal
optimum 0.22 is kept.

5  Errors
=========

The rejection of k5 under each error is given in the following table, from
``python study/envelope/run.py errors``. A level error scales one sample or a
group of them. A lengthened sample lasts one more carrier period. A trim error
moves the carrier, and the samples with it, because the sequencer counts
carrier periods. The duty cases put a second harmonic of cos(pi d) on the
carrier, which is what a leg-gate duty difference does to the differential
output. The rectangular cases replace the sine by the bridge's two-level
output with all its harmonics.

.. list-table::
   :header-rows: 1

   * - case
     - rejection_db
     - rejection10_db
     - carrier check
   * - nominal
     - 22.42
     - 23.40
     - pass
   * - one level +10 % (worst, the peak)
     - 22.25
     - 20.83
     - pass
   * - one level -10 % (worst, the peak)
     - 21.65
     - 22.66
     - pass
   * - all but the peak +10 %
     - 21.93
     - 22.98
     - pass
   * - all but the peak -10 %
     - 22.23
     - 20.59
     - pass
   * - leading two levels +10 %
     - 22.49
     - 24.45
     - pass
   * - last sample one period longer
     - 22.33
     - 25.80
     - pass
   * - first and last sample one period longer
     - 21.35
     - 34.63
     - pass
   * - trim error +0.5 %
     - 22.41
     - 22.95
     - pass
   * - trim error -0.5 %
     - 22.42
     - 23.87
     - fails, f_c 0.59 % low
   * - duty difference 2 %, second harmonic
     - 22.41
     - 23.40
     - pass
   * - duty difference 5 %, second harmonic
     - 22.10
     - 23.40
     - pass
   * - rectangular carrier, 50 %
     - 24.08
     - 22.73
     - pass
   * - rectangular carrier, 5 % difference
     - 22.40
     - 22.96
     - pass

Every error keeps at least 3.35 dB over the row. Three results need a note.

- A second harmonic of cos(pi d) caps the rejection at -20 log cos(pi d),
  which is 30.1 dB for a 2 % duty difference and 22.1 dB for 5 %. At 2 % it
  lies under the sidelobes. At 5 % it sets the rejection of both envelopes
  (22.10 and 22.11 dB), so the duty budget of the carrier study, not the
  envelope, bounds what the carrier may add.
- The rectangular carrier reads higher than the sine. Its third harmonic
  (11.98 GHz) lies above the band, but the images of the hold fall on a grid
  of f_M / D for every harmonic, and near 5.3 GHz the third harmonic's image
  partly cancels the fundamental's highest sidelobe. The real output lies
  between the two, filtered by the pad, and only the pulse bench can give it.
- The rejection itself does not move with a 0.5 % trim error, but at -0.5 %
  the PSD peak lies 0.59 % below the channel and the carrier check fails
  (section 2). A trim that lands between -0.5 % and -0.41 % therefore fails
  the pulse rows. The pulse benches must trim closer than the 0.5 % of the
  definition, or aim above the channel. This is open for the pulse bench.

For k7 (``python study/envelope/run.py errors --samples 7 --d 2``) the worst
cases are the 5 % duty difference (22.11 dB) and a -10 % peak level
(23.26 dB), and the -0.5 % trim fails the carrier check in the same way
(f_c 0.61 % low). rejection10_db of k7 lies between 15.4 and 21.0 dB.

6  Code table
=============

The table benches/codes.toml holds the codes of k5 and k7. It is written by
benches/codes.py (``make codes``) and is never regenerated by the build. Each
level is quantised to the 8-bit code whose output is nearest to it, with the
peak at code 255, first for a linear DCA and then through the transfer curve
of the bridge,

    Vpp = 2 VDD R_L / (R_L + 2 R_leg + 2 R_u / c),  R_L = 100 ohm,

as a stand-in until the DCA's measured curve exists. R_leg and R_u were
measured at full code by DC operating points of a static bridge (legs of
32 / 64 um, one unit transmission gate of 0.3 / 0.6 um with m = c in each
bank), by ``python study/envelope/dca.py``. Each R is the mean of the P and N
sides, which is exact because only their sums enter the formula. The values
are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - R_leg (ohm)
     - R_u (ohm)
     - static Vpp at code 255 (V)
     - formula error at code 64
     - formula error at code 1
   * - tt
     - 30.75
     - 4629
     - 1.213
     - +3.6 %
     - +23 %
   * - ss_hot
     - 46.78
     - 9695
     - 0.801
     - -4.1 %
     - -3.4 %
   * - ff_cold
     - 20.79
     - 2658
     - 1.625
     - +3.9 %
     - +36 %

A unit's mid-rail resistance (19 kohm at tt, 68 kohm at ss_hot) overstates
R_u four to seven times, because each bank has one end near a rail. The
formula with the full-code values holds within 0.6 % from code 128 up at tt
and ff_cold, but R_u falls as the current rises, so the formula overstates
the output at low codes. Transients at ss_hot with ideal 4 GHz antiphase leg
gates and 150 fF pads settle within 2.8 % of the static output at full code
(0.779 V against 0.801 V), and at codes 16 and 64 within 0.1 %. The plan's
0.72 V at full code at ss_hot is not reproduced by this static bridge. The
table is made from the tt curve. Its codes and the rejection of their levels
are given in the following table, from ``python study/envelope/run.py
codes``.

.. list-table::
   :header-rows: 1

   * - envelope
     - curve
     - codes
     - rejection_db
   * - k5
     - linear DCA
     - 105, 204, 255, 204, 105
     - 22.42
   * - k5
     - formula, tt
     - 29, 108, 255, 108, 29
     - 22.41
   * - k7
     - linear DCA
     - 84, 156, 225, 255, 225, 156, 84
     - 25.99
   * - k7
     - formula, tt
     - 21, 57, 149, 255, 149, 57, 21
     - 25.98

Quantisation costs at most 0.01 dB. The tt table under the other corners'
curves is given in the following table (rejection_db), by the formula and by
the static bridge at the same codes.

.. list-table::
   :header-rows: 1

   * - curve
     - k5, formula
     - k5, static
     - k7, formula
     - k7, static
   * - tt
     - 22.41
     - 22.19
     - 25.98
     - 25.74
   * - ss_hot
     - 21.83
     - 21.91
     - 22.90
     - 24.12
   * - ff_cold
     - 21.22
     - 22.55
     - 21.95
     - 23.79

The tt table keeps at least 3.2 dB over rejection_k5 and 1.9 dB over
rejection_k7 at the extreme corners. The two curves differ by up to 1.8 dB at
ff_cold, where the formula's low-code error is largest, so this margin holds
only for the stand-in curve.

7  msb_half_width
=================

The fault disconnects 64 of the 128 bit-7 units of both banks and leaves the
table unchanged. In the k5 table only the peak sample sets bit 7, so the
fault lowers the peak alone, from code 255 to 191, and the envelope becomes
flatter. The predicted rejection is given in the following table, from
``python study/envelope/run.py fault``. The catch is 18 dB minus the faulted
rejection, and the last column is the faulted full-code output over the
nominal one.

.. list-table::
   :header-rows: 1

   * - curve
     - nominal (dB)
     - faulted (dB)
     - catch (dB)
     - peak output ratio
   * - linear DCA, linear table
     - 22.42
     - 18.10
     - -0.10
     - 0.749
   * - formula, tt
     - 22.41
     - 22.52
     - -4.52
     - 0.942
   * - formula, ss_hot
     - 21.83
     - 22.01
     - -4.01
     - 0.914
   * - formula, ff_cold
     - 21.22
     - 20.19
     - -2.19
     - 0.959
   * - static bridge, tt
     - 22.19
     - 22.29
     - -4.29
     - 0.943
   * - static bridge, ss_hot
     - 21.91
     - 22.06
     - -4.06
     - 0.926
   * - static bridge, ff_cold
     - 22.55
     - 21.76
     - -3.76
     - 0.958

The predicted catch is under 2 dB at every corner. It is negative, so the
rejection row is predicted not to catch msb_half_width. With a linear DCA the
fault would land 0.10 dB above the row, and through the compressive curve the
inner samples (code 108) stay below 128 and the fault does not reach them.
The amplitude falls to 0.91 to 0.93 of its full-code value at ss_hot (0.74 V
by the static bridge), which also stays above the amplitude row. The fault's entry
is therefore to be listed as a miss when the banks exist. The envelope and
the table are not changed to make it catch. tests/test_codes.py holds the
prediction (within 0.02 dB) and the finding that only the peak sample
changes. The row for the linear DCA takes its peak output ratio from the
codes (191 / 255).

7.1  From the measured curve
----------------------------

The prediction above comes from the stand-in curves. It is remade from
benches/dca_curve.toml, which holds the DCA's transfer curve on the extracted
synthesizer at tt, ss_hot and ff_cold and is read by mastro/curve.py. Every
corner must list the codes of ``CURVE_CODES`` in ascending order with a
positive output that rises at every step from code 8 on, or the reader
refuses the file. Below code 8 the measured output dips, because the carrier
that the open banks let through outweighs the first units' conduction. Between listed codes the output is interpolated
linearly in 1/c against 1/Vpp, which is exact for the formula of section 6.
Code 0 keeps its own measured output, the carrier coupled through the open
banks, and nothing is subtracted from the other codes.

benches/codes.py takes the tt curve of that file as soon as it exists, and
the table's header then names the file with the command and commit that
wrote it. The table is regenerated by ``make codes`` and committed first.
``python benches/codes.py fault`` then reads the committed k5 codes, takes
every faulted code c of 128 and above from the curve at c - 64, and prints
the nominal and faulted rejection of the ideal pulse, the catch and the peak
output ratio at each corner, as in the table above. The row must hold at
every corner, so the corner of the lowest faulted rejection decides. Where
its catch is 0.5 dB or less, the fault is listed as a miss at once. Note
that the curve is measured on intact banks, so the prediction treats the 64
disconnected units as absent and leaves out their coupling as dummies.

With the measured curve of commit 028c2ef the K=5 codes are 32, 114, 255,
114 and 32, and the faulted rejection is 22.51 dB at tt, 22.62 dB at ss_hot
and 21.07 dB at ff_cold, so the fault is predicted a miss (synthesizer study,
section 4).

8  Second opinions
==================

The model's rejection was compared with two other routes, on k5 at commit
cce9ac4. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - route
     - rejection_db
     - rejection10_db
     - f_c (MHz)
     - command
   * - periodogram of the sampled pulse
     - 22.415
     - 23.396
     - 3989.89
     - ``python study/envelope/run.py closed``
   * - closed-form held spectrum
     - 22.416
     - 23.395
     - 3989.88
     - ``python study/envelope/run.py closed``
   * - periodogram, pulse on 1 ps
     - 22.415
     - 23.396
     - 3989.886
     - ``python study/envelope/fft.py``
   * - ngspice fft of the same pulse
     - 22.416
     - 23.393
     - 3989.946
     - ``python study/envelope/fft.py``

The closed form is the held pulse transformed term by term: every sample is a
rectangle of tau, so E(f) = tau sinc(f tau) sum x_k exp(-j 2 pi f t_k), and the
sine carrier gives P(f) = (E(f - f_M) - E(f + f_M)) / 2j. It is the
dissertation's sample-and-hold transform (section 2.8.3) with the K samples
summed directly, instead of through images of the continuous envelope, which
hold only for an untruncated Gaussian. Within 40 dB of the peak the two PSDs
in the band differ by at most 0.006 dB.

The ngspice deck study/envelope/fft.sp plays the pulse from a PWL source and
takes ngspice's fft with a rectangular window over exactly 65,536 points of
100 ns, so its bins fall on the periodogram's 10 MHz grid. Padding to a
power of two moves the bins, and it moved rejection10_db by about 0.5 dB in a
trial run, not kept. ngspice labels its bins 15 ppm
high, which is the 0.06 MHz in f_c. tests/test_fft_cross_check.py repeats the
comparison in CI with a 0.3 dB bound on both rejections, and checks that the
magnitude taken as PSD in place of its square (a factor of 2 in dB) and a
20 MHz shift of f_c both fail it. The bridge formula is compared with the
static bridge in ngspice at codes 64 and 255 at tt by tests/test_codes.py.

9  Open items
=============

The following items are not done in this study.

- The code table comes from the stand-in curve. The table from the DCA's
  measured transfer curve, and the fault prediction from that curve at each
  corner, wait for the DCA banks.
- The pulse_k5 bench's own fft and the comparison of the ideal model with the
  simulated pulse wait for the bench.
- The trim of the pulse benches must land closer than -0.41 % below the
  channel (section 5).
- The error cases are single errors. DCA unit mismatch, a duty difference
  together with a level error, and the pad's filtering of the rectangular
  carrier are not run.
- Sidelobe maxima are read on the 10 MHz bins without refinement. The
  0.5 MHz run of section 2 puts the effect at 0.002 dB on rejection_db.
