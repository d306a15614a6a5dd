.. ===========================================================================
.. crossings.rst  block benches at the crossings of the ranges
.. ===========================================================================

=========================
Crossings of the ranges
=========================

1 Crossings and runs
====================

The three sign-off corners tie process, supply, temperature and passives together. Four further corners cross
them, and each block's shortest bench is run once at every one of them, outside CI. The crossings are listed in
the table below.

=============  =======  ====================  ==========  ===========
Crossing       Devices  Resistors, caps, HBT  Supply (V)  Temperature
=============  =======  ====================  ==========  ===========
ss_cold_low    ss       typical               1.14        −40 °C
ff_hot_low     ff       typical               1.14        125 °C
ss_hot_bcs     ss       bcs                   1.14        125 °C
ff_cold_wcs    ff       wcs                   1.26        −40 °C
=============  =======  ====================  ==========  ===========

The passives crossings keep the supply and temperature of the sign-off corner with the same devices, so that only
the passives move against it. Slow devices with the smallest passives give the highest bands, and fast devices
with the largest passives give the lowest. Of the supply and temperature pairs, these two are the worst for the
band cover, as the table below shows. The ss rows come from the oscillator bench's own sweeps at ss_hot_bcs, and
the ff rows from trial sweeps of every band with the ff_cold_wcs netlists.

=========  ===========  ==========  ===========  ===================================
Devices    Passives     Supply (V)  Temperature  Band edge (GHz)
=========  ===========  ==========  ===========  ===================================
ss         bcs          1.14        125 °C       3.515, bottom of band 15 at 0.3 V
ss         bcs          1.26        −40 °C       3.481, bottom of band 15 at 0.3 V
ff         wcs          1.26        −40 °C       3.647, top of band 0 at VDD − 0.3 V
ff         wcs          1.26        125 °C       3.648, top of band 0 at VDD − 0.3 V
ff         wcs          1.14        125 °C       3.664, top of band 0 at VDD − 0.3 V
ff         wcs          1.14        −40 °C       3.670, top of band 0 at VDD − 0.3 V
=========  ===========  ==========  ===========  ===================================

Each bench has a configuration ``benches/crossings_BENCH.toml`` that includes the crossings from
``benches/crossings_corners.toml`` and repeats the cells, the ``[spice]`` settings and the bench of
``signoff/pll.toml``. Its rows carry the limits of the locked rows that judge the same figures. ``make
crossings-BENCH`` runs one configuration, one corner at a time, and ``make -k crossings`` runs them all.

Every run was made on 22 December 2026. The first seven benches and the phase bench ran on the circuits of run
C15 (commits b6e7086 and af06b82 hold the same circuits). The tap buffers were redrawn after these runs (datasheet,
section 5.3), and no crossing was run again on the new buffers. The spur bench ran on those of commit 4c06bc6,
whose tap buffers had a wider input stage and were taken out again (design failures 18.1); a rerun on the circuits
of run C15 was stopped unfinished to leave the machine to that CI run. The spur bench's locked run holds only the
PFD, pump, bias and filter, and the buffers reach it only through the oscillator's measured gain and load. The
figures come from the schematics, with the drawn CML 2/3 stage extracted. The runs are listed in the table below, each with the commit that holds its configuration as run.

========  ====================================================================  =======  =========
Bench     Command                                                               Commit   End (UTC)
========  ====================================================================  =======  =========
osc       ``signoff run benches/crossings.toml -j 1``                           5b94496  03:09
startup   ``signoff run benches/crossings_startup.toml -j 1``                   d98abd3  03:21
varactor  ``signoff run benches/crossings_varactor.toml -j 1``                  d98abd3  03:01
pfd       ``signoff run benches/crossings_pfd.toml -j 1``                       164adb0  03:59
cml       ``signoff run benches/crossings_cml.toml -j 1``                       4afa95c  03:24
divider   ``signoff run benches/crossings_divider.toml -j 1``                   4afa95c  03:11
model     ``signoff run benches/crossings_model.toml -j 1``                     5bff5f8  03:41
phase     ``signoff run benches/crossings_phase.toml -j 1``                     af06b82  05:10
spur      ``signoff run benches/crossings_spur.toml -j 1``                      0ef3bd9  04:39
========  ====================================================================  =======  =========

The oscillator's configuration was renamed ``crossings_osc.toml`` after its run, with the same contents.

2 Oscillator
============

The ``osc`` bench (``make crossings-osc``) gave the figures below. Overlap is the least over the adjacent pairs,
rotation is read after the kick and after the backward start, and the CPU is the bench's own.

=============  ==========  ==========  ===========  ===============  ========  =========  =====  ====
Crossing       f_low       f_high      Overlap (%)  Rotation (°)     Frozen    Plate max  CPU    Rows
               (GHz)       (GHz)                                     reach     (V)        (min)
=============  ==========  ==========  ===========  ===============  ========  =========  =====  ====
ss_cold_low    3.384       3.861       589          45.0, **315.1**  1.57      0.97       20.0   fail
ff_hot_low     3.326       3.777       552          45.0, 45.0       1.65      1.13       14.4   pass
ss_hot_bcs     3.515       3.989       638          44.9, 45.0       **0.81**  0.90       11.2   fail
ff_cold_wcs    3.188       **3.647**   —            —                —         —          —      fail
=============  ==========  ==========  ===========  ===============  ========  =========  =====  ====

At ss_cold_low a backward wave released at a tenth of full swing still rotated backward at the end of the 20 ns run
(design failures 19.1). At ss_hot_bcs band 15 serves both 3.52 and 3.60 GHz, and, calibrated at −40 °C, 1.26 V
for 3.52 GHz, it drifts 27.6 MHz up at 125 °C, 1.14 V with no lower band to fall back on (design failures 19.2).
At ff_cold_wcs the bench stopped after its first two sweeps, because no band reaches 3.68 GHz. The band edges in
that row are read from those two sweeps (band 15 at VCTRL 0.3 V and band 0 at 0.96 V).

The bank was later widened at its top (design failures 24.1), and the oscillator bench was run again at
ff_cold_wcs alone on commit 35d5461 (``signoff sim benches/crossings_osc.toml osc --corner ff_cold_wcs``, 16.0 CPU
minutes). The bands then span 3.189 to 3.691 GHz, so band 0 reaches 3.68 GHz, with an overlap of at least 583 % of
a step, rotation at 45.0° from both starts and a plate maximum of 1.26 V. Band 0, searched hot for 3.68 GHz and run
cold, reaches 0.90 of its need, so ``crossing_frozen_reach`` fails there. The other crossings were not run again on
the widened bank.

3 Oscillator start-up
=====================

The ``startup`` bench (``make crossings-startup``) kicks one node at band 15 and times the start to 0.9 of full
swing at three VCTRL levels. Its figures are given in the table below.

=============  ===========================  ==============  ============  =====  ====
Crossing       Start at 0.3 V, mid, top     Slowest (ns)    Rotation (°)  CPU    Rows
               (ns)                                                       (min)
=============  ===========================  ==============  ============  =====  ====
ss_cold_low    2.75, 2.53, 2.19             2.75            45.0          1.98   pass
ff_hot_low     2.47, 2.22, 2.13             2.47            45.0          1.55   pass
ss_hot_bcs     3.18, 3.03, 2.66             3.18            45.0          1.66   pass
ff_cold_wcs    1.70, 1.68, 1.62             1.70            45.0          2.29   pass
=============  ===========================  ==============  ============  =====  ====

4 Varactor
==========

The ``varactor`` bench (``make crossings-varactor``) gave the least branch Q at 3.6 GHz over five VCTRL levels
shown below.

=============  ===========  ======  ====
Crossing       Least Q      CPU     Rows
                            (min)
=============  ===========  ======  ====
ss_cold_low    16.6         0.04    pass
ff_hot_low     16.1         0.03    pass
ss_hot_bcs     15.7         0.03    pass
ff_cold_wcs    19.4         0.03    pass
=============  ===========  ======  ====

5 Detector, pump and pump bias
==============================

The ``pfd`` bench (``make crossings-pfd``) holds the PFD block, the pump and the pump's bias cell, so the bias cell
is judged through the pump gain at code 1. Its figures are listed below.

=============  =====  ======  =========  =====  ======  =======  ======  ======  =====  ====
Crossing       Gain   Lock    Dead zone  Stuck  Reset   Window   Window  Window  CPU    Rows
               (µA)   point   (ps)              margin  misses   margin  width   (min)
                      (ps)                      (ps)             (ps)    (cyc.)
=============  =====  ======  =========  =====  ======  =======  ======  ======  =====  ====
ss_cold_low    46.2   392     0          0      173     0        389     175     2.17   pass
ff_hot_low     46.5   460     0          0      109     0        337     195     1.90   pass
ss_hot_bcs     49.7   457     **4**      0      173     0        434     243     1.83   fail
ff_cold_wcs    49.8   420     0          0      90      0        147     121     2.23   pass
=============  =====  ======  =========  =====  ======  =======  ======  ======  =====  ====

A first run without ``noopiter`` stopped at ss_cold_low, where the operating point failed (design failures 19.3),
and gave the other three crossings within 0.5 ps and 0.03 µA of the table. The 4 ps at ss_hot_bcs lies in the
bench's integration error, as design failures 19.4 shows.

6 CML stage and shifter
=======================

The ``cml`` bench (``make crossings-cml``) runs the extracted CML 2/3 stage with its bias and the shifter
schematic, loaded with a ``div23`` cell. It gave the highest input frequencies listed below. The power is that of
the stage, bias and shifter at 3.6 GHz.

=============  ==============  ==============  ==========  =====  ====
Crossing       Stage f_max     Shifter f_max   Power (mW)  CPU    Rows
               (GHz)           (GHz)                       (min)
=============  ==============  ==============  ==========  =====  ====
ss_cold_low    **4.25**        **4.20**        3.89        2.72   fail
ff_hot_low     4.60            4.45            3.63        2.90   pass
ss_hot_bcs     **3.60**        4.65            4.02        2.95   fail
ff_cold_wcs    4.70            4.70            4.79        3.06   pass
=============  ==============  ==============  ==========  =====  ====

The stage and shifter rows ask for the stage's own 4.4 GHz. At ss_cold_low the stage follows to 4.25 GHz and the
shifter to 4.20 GHz, 8.8 % above the band top there (design failures 19.5). At ss_hot_bcs the stage misses the
modulus commands that reach it late in the input cycle at 3.8 and 4.0 GHz, inside that crossing's bands, as
design failures 13.4 describes. Its shifter follows to 4.65 GHz there and meets the row set 10 % above that
crossing's band top.

7 Divider chain
===============

The ``divider`` bench (``make crossings-divider``) runs the divider chain of the loop bench alone. The stage is the
extracted CML 2/3 stage, and the shifter and the three CMOS 2/3 cells are schematics, clocked through the
oscillator's tap buffers. It counts the FB cycles of the loop's fit words (13, 11, 15, 12) at 3.6 GHz and of its
top words (13, 15, 12) at 4.0 GHz, with each word changed 0.3 ns after the falling FB edge. The counts are shown
below.

=============  ==============  ==============  =============  ==========  =====  ====
Crossing       Right at        Right at        Latency (ns)   Power (mW)  CPU    Rows
               3.6 GHz         4.0 GHz                                    (min)
=============  ==============  ==============  =============  ==========  =====  ====
ss_cold_low    6 of 6          5 of 5          1.14           4.37        2.64   pass
ff_hot_low     5 of 5          **3 of 4**      0.88           4.15        2.23   fail
ss_hot_bcs     5 of 5          4 of 4          1.18           4.49        1.92   pass
ff_cold_wcs    6 of 6          4 of 4          0.74           5.45        2.28   pass
=============  ==============  ==============  =============  ==========  =====  ====

At ff_hot_low the chain counted 30 for word 15 at 4.0 GHz. The bands there end at 3.777 GHz, and a trial of the
same words at 3.8 GHz counted every cycle right (design failures 19.6).

8 Filter and loop model
=======================

The loop filter is drawn from the kit's resistors and MIM capacitors, with transistor switches that preset its
nodes, so its values follow the res and cap corners. The ``model`` bench fits the filter, pump, detector, divider
and oscillator at the corner and judges the loop's bandwidth, phase margin and lock time with them
(``make crossings-model``). It stopped at every crossing before it gave a loop figure, for the reasons listed in
the table below.

=============  ============================================================  ===================
Crossing       Where the bench stopped                                       Design failures
=============  ============================================================  ===================
ss_cold_low    divider latency run, first FB cycle counted 34 at word 13     19.8
ff_hot_low     filter fit, 27.3 % of the test current unexplained            19.7
ss_hot_bcs     band prediction, no band near 3.52 GHz                        19.2
ff_cold_wcs    band prediction, no band near 3.60 GHz                        19.2
=============  ============================================================  ===================

The filter's own AC fit (``pllsim/fits.py``, preset off, on the configuration's netlists) was run alone at each
crossing. It gave the values below, with the share of the test current that the five-element network leaves
unexplained. At ff_hot_low the preset switches leak about 1 µA into the filter nodes, and no network of five
elements fits.

=============  =======  =======  =======  =======  =======  ============
Crossing       R1 (kΩ)  C1 (pF)  C2 (pF)  R3 (kΩ)  C3 (pF)  Residual (%)
=============  =======  =======  =======  =======  =======  ============
ss_cold_low    11.73    79.0     0.612    4.95     0.400    0.03
ff_hot_low     —        —        —        —        —        **27.3**
ss_hot_bcs     10.87    71.2     0.555    4.66     0.371    0.55
ff_cold_wcs    12.89    86.9     0.672    5.43     0.428    0.03
=============  =======  =======  =======  =======  =======  ============

The loop and noise benches were not run at the crossings. Each takes longer than the model bench and fits the
same blocks at the corner first.

9 Reference spur
================

The ``spur`` bench (``make crossings-spur``) measures the oscillator's gain and varactor load in one band from two
settled runs, sweeps the transistor PFD and pump around the lock point, and then runs the transistor PFD, pump,
bias and filter locked at N = 29 (3.625 GHz) for 40 REF periods. Its configuration adds ``noopiter`` to the
``[spice]`` options of ``signoff/pll.toml``, as the other crossing configurations that hold the PFD do (design
failures 19.3). The figures are listed in the table below. Pump mismatch is the up current less the down current
as a share of their mean, and the lock offset is that of the locked run.

=============  ====  =====  ========  ========  =======  ======  =======  =======  =====  ====
Crossing       Band  VLOCK  KVCO      Pump      PFD      Lock    VCTRL    Spur     CPU    Rows
                     (V)    (MHz/V)   mismatch  lock     offset  ripple   (dBc)    (min)
                                      (%)       (ps)     (ps)    (µV)
=============  ====  =====  ========  ========  =======  ======  =======  =======  =====  ====
ss_cold_low    6     0.524  349.9     −1.13     396      383     481      −63.4    3.19   pass
ff_hot_low     5     0.740  330.2     −2.30     461      447     547      −62.8    3.64   pass
ss_hot_bcs     —     —      —         —         —        —       —        —        —      fail
ff_cold_wcs    —     —      —         —         —        —       —        —        —      fail
=============  ====  =====  ========  ========  =======  ======  =======  =======  =====  ====

At the passives crossings the bench stopped before its locked run. It starts its band search in the band that
serves 3.60 GHz at the CI corner of the same name, or in band 6 elsewhere, and tries three bands. The bands of
these crossings lie far from band 6, so every try missed (design failures 19.9). The same script, started in the
band that the phase bench found at 3.60 GHz, gave the trial figures below on the configuration's netlists. Both
trials would meet the row.

=============  ====  =====  ========  ========  =======  ======  =======  =======  =====
Trial          Band  VLOCK  KVCO      Pump      PFD      Lock    VCTRL    Spur     CPU
                     (V)    (MHz/V)   mismatch  lock     offset  ripple   (dBc)    (min)
                                      (%)       (ps)     (ps)    (µV)
=============  ====  =====  ========  ========  =======  ======  =======  =======  =====
ss_hot_bcs     14    0.630  344.7     −2.64     459      477     728      −60.0    2.43
ff_cold_wcs    0     0.862  324.8     −1.78     421      492     582      −62.4    3.33
=============  ====  =====  ========  ========  =======  ======  =======  =======  =====

At ff_cold_wcs even band 0 needs 0.862 V for 3.625 GHz, so the trial there also let the lock voltage lie 0.2 V
outside the gain levels (0.53 and 0.73 V) instead of 0.1 V. Its KVCO is extrapolated that far, and the locked run
ended 71 ps after the detector's lock point, still moving.

The locked run lasts 40 REF periods from the detector's lock point, which is too short for the loop to follow the
1 µA leakage of the filter's preset switches at ff_hot_low (design failures 19.7). That leakage would move the
lock point by about 170 ps. The pump would then deliver 3.6 µA on average against the bleed's 2.6 µA, which raises
the ripple by about 3 dB and leaves the row met.

10 Phase spacing
================

The ``phase`` bench (``make crossings-phase``) searches the band and VCTRL for 3.60 GHz and reads the eight
spacings at the tap buffer outputs into 30 fF. It ran once at each crossing without mismatch, and the mismatch run
of ten samples stays at the CI corners. The figures are given in the table below, from the run on commit af06b82
with the drawn tap buffer.

=============  ====  ==========  ==========  ===========  =====  ====
Crossing       Band  Frequency   Worst pair  Spacing      CPU    Rows
                     (GHz)                   error (°)    (min)
=============  ====  ==========  ==========  ===========  =====  ====
ss_cold_low    9     3.585       ck1→ck2     0.012        0.66   pass
ff_hot_low     4     3.593       ck6→ck7     0.008        0.52   pass
ss_hot_bcs     15    3.587       ck1→ck2     0.027        0.59   pass
ff_cold_wcs    0     3.591       ck6→ck7     0.006        0.64   pass
=============  ====  ==========  ==========  ===========  =====  ====

Without mismatch the settled wave moved by 0.006° at most over the cycles read. The errors therefore stay far under
the 3° limit at every crossing, while at the CI corners the tap buffers' mismatch sets the row (design failures
18.1). The frequency lies 7 to 15 MHz below 3.60 GHz because the amplitude settles after the search's window, as at
the CI corners. An earlier run on commit 4c06bc6, whose tap buffers had a wider input stage and which were taken out
again, read 0.06 to 0.19°, because the divider tap's node was then loaded a little less than the others.

11 Adding a bench
=================

A bench is added to the crossings by a configuration ``benches/crossings_BENCH.toml`` that includes
``benches/crossings_corners.toml`` and copies the bench's ``[library]``, ``[spice]``, ``[[bench]]`` and rows from
``signoff/pll.toml``, with each row renamed ``crossing_ROW``. The Makefile finds it by its name, so ``make
crossings-BENCH`` runs it and ``make crossings`` includes it.
