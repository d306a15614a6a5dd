.. ===========================================================================
.. design_review.rst  review findings of the clock generator
.. ===========================================================================

=============
Design review
=============

1 Findings
==========

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corner.
Each finding below gives its failing case, its severity, the fix that the architecture now carries and the test or
run that covers it. A state of *covered* means that the named run exists in CI and judges the case; *pending* means
that the part which will cover it is not built yet, and the case stands in ``signoff/pending``.

The table lists the first review (R1 to R10) and a second review of the plan (R11 to R13).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The first filter (R1 17 kΩ, C1 32 pF, C2 2 pF, R3 5 kΩ, C3 2.6 pF) leaves 44.5° of phase margin, and its
       closed-loop bandwidth (1.85 MHz) is 1.8 times the crossover that was budgeted. These are the loop arithmetic
       of the exact network with the 4 ns sampling delay; the plan's review quoted 46.5° and 1.72 MHz.
     - high
     - Filter solved from the exact network with the 4 ns sampling delay and the varactor load in C3: R1 12 kΩ,
       C1 60 pF, C2 0.6 pF, R3 14 kΩ, C3 1.1 pF.
     - Loop arithmetic tests of the first filter (``tests/test_loopmath.py``): with the 4 ns delay the exact network
       gives 44.5° and 1.85 MHz, so the tests of 46.5° and 1.72 MHz stay in as listed misses; 46.5° and 1.72 MHz follow
       without the delay at 0.93 of the loop gain. The filter was solved again for the second cut of the oscillator
       (L4). Bandwidth and margin in every band at every corner: covered (``model`` bench).
   * - R2
     - An inversion-mode varactor driven rail to rail loses its slope near VCTRL = VDD − Vth, so KVCO varies 1.86:1
       across the window and the bandwidth leaves its range in some bands.
     - high
     - Varactor gates AC-coupled by cap_cmim and biased by rppd at mid window plus Vth.
     - ``osc`` bench prints KVCO at each band's lock voltages and at both window ends, every corner: covered.
       The settling run takes the oscillator's fit at the lock voltage: covered (``loop`` bench).
   * - R3
     - The band search ends up to 1.6 steps away, because the live pump pushes the preset and one count is 0.73
       step.
     - high
     - PFD held in reset and pump currents steered to the dummy during the search; preset from ≤ 600 Ω; counts at
       ratio 16 with 128 and 256 cycle windows and a neighbour compare.
     - Hold and enable are built into ``pfd`` and ``cp``, and the sequencer holds them through the search. The
       ``logic`` bench's Icarus sweep of 240 targets on each of two band tables gives a worst residual of 0.55 step:
       covered. A pump and preset bench with FB 1 % off is not built.
   * - R4
     - The lock detector accepts a loop railed 1 % off and never sets loss.
     - high
     - Running FB − REF count from release; lock after ±1 for 256 cycles; sticky loss at ±2.
     - ``logic`` bench: a loop railed 1 % off never reports lock (model loop over 8 µs, Icarus over 50 µs at
       ±1 %), a 1.5 % step after lock sets loss, 100 µs of fractional lock at 28.16 and 29.44 holds with no loss
       (Icarus in CI; the model loop outside CI): covered.
   * - R5
     - The modulator word changed while the 2/3 cells still read it, so a mixed word moved the divider phase by up
       to three VCO periods.
     - high
     - P updated on the FB falling edge; the ratio of cycle n is the word of edge n − 1.
     - The ten-cycle transistor run compares each count with the word of the previous edge at every corner
       (``loop`` bench, ``cycles_ok``), and the divider's block fit in the same bench counts a word sequence that
       changes after each falling FB edge: covered.
   * - R6
     - The ten-cycle sign check ignored the bleed offset, so a working loop scored about 5 of 10.
     - medium
     - Ten cycles started from the settled state with a 1 ns reference step; sign judged against the phase error
       from the lock point.
     - ``loop`` bench ``cycles_ok`` at every corner: covered. Tests of the measurement (swapped UP and DN give 0 cycles, a
       −1 ns step gives negative corrections): covered (``tests/test_measure.py``).
   * - R7
     - The search never counts band 0, so calibration failure can't be decided at that end.
     - medium
     - An end band is counted once more with the preset at the window edge on the target's side.
     - ``logic`` bench cases at bands 0 and 15: 0.2 step to spare locks with no cal_fail, 0.3 step beyond the
       reach gives cal_fail and no lock: covered.
   * - R8
     - Minimum-size direction devices take a real-valued transconductance from the previous node, the same for both
       rotations, so a backward wave can persist.
     - medium
     - Injection through an RC lag, from node k−2 since the second cut (L1).
     - ``osc`` bench ``rotation_deg`` from a single-node kick and from a backward start at a tenth of full swing, at
       every corner: covered. Planted direction fault (``direction_node``, row ``start_rotation``): covered.
   * - R9
     - The coverage budget left out the line's ``cparasitic`` and the bank switches' off capacitance, so the top
       band at slow reached only 3.69 GHz.
     - medium
     - A 4-bit binary cap_cmim bank sized on the oscillator's simulated bands, with the switches' off capacitance
       and the line's ``cparasitic`` in the netlist (datasheet, section 7.5).
     - ``osc`` bench ``f_high_ghz`` and ``overlap_pct`` at slow: covered. Crossing runs outside CI: pending.
   * - R10
     - CI time was undercounted, and a carrier-level settling run of 10 µs needs about 0.7 M points.
     - medium
     - Oscillator and dividers fitted as one phase-domain block that emits only FB edges; the loop bench gets
       ``minutes = 60``.
     - Whole ``signoff run -j 8`` in CI: the CPU budget is open (L11, ``ci_cpu_budget``); the CPU and wall time of
       each bench are in the README.
   * - R11
     - The band is frozen after the search, with 0.2 step of varactor reach left at slow. A part that starts cold at
       1.26 V and warms to 125 °C at 1.14 V drifts by supply pushing alone by about 8 MHz, so VCTRL leaves the
       window and lock is lost with no new search. Every row calibrates afresh at one condition.
     - high
     - Measure a frozen band's drift over −40 to 125 °C and ±5 % supply in the ``osc`` bench, and size the varactor's
       reach to exceed the search residual plus that drift.
     - The ``osc`` bench prints the drift of the band that serves 3.60 GHz between those two conditions at each
       process corner, and the row ``frozen_reach`` holds each frozen band's reach on each side against its signed
       drift: covered (L2, S21).
   * - R12
     - Reset gives N its default and the sequencer searches at once, so a ratio written after reset two steps away
       never locks, and after a two-cycle slip the running count is never cleared.
     - high
     - A start bit in ``regs``: the sequencer waits for it after reset, and writing it again repeats the search and
       release and clears the running count and sticky loss. Lock time is measured from start.
     - ``logic`` bench: a second start with a new N two bands away locks; a two-cycle slip sets the sticky loss,
       which the next start clears; the Icarus reset test finds no unknown output: covered.
   * - R13
     - During the search the chain divides by 16 and clocks ``freq_count`` at up to 256 MHz, while the natural FB
       constraint in lock is 8 ns, so a 5 ns path passes timing and miscounts on silicon.
     - medium
     - The flow constrains every path active in the search to a 3.9 ns FB period, and falling-edge paths to the
       divider's worst duty cycle.
     - The constraints are in ``rtl/pll_ctrl.sdc``. A plain Yosys mapping timed in OpenSTA against the slow
       library met them on every data path. The stock flow now times them (section 4, R13).

2 Review of the first landing
=============================

The first landing was reviewed by reading every leaf and deck, by AC runs of the oscillator cells at tt, by ``osc``
runs at the crossings of the ranges, and by loop arithmetic on the exact filter network with the 4 ns delay. The
table lists its findings with the runs that now cover them. *Open* means that the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - L1
     - Each direction cell took node k−1 through a 41° lag, which fed both rotations. At fast a backward start held
       at 315° and 2.83 GHz, outside every band.
     - high
     - Each cell takes node k−2 (lines swapped across the Möbius joint for cells 0 and 1) through a 46° lag, so the
       backward wave sees the injection in quadrature. Direction devices 6/12 µm, tank retuned.
     - ``osc`` bench at tt, slow and fast: 45° from a kick and from a backward start, which turns forward (row
       ``rotation``, run C9). The bench fails when the release is not near a tenth of full swing. Fault
       ``direction_node``: covered.
   * - L2
     - A frozen band drifts 51 MHz from −40 °C at 1.26 V to 125 °C at 1.14 V, more than the varactor had left after
       a 0.7 step residual.
     - high
     - The ``osc`` bench prints the drift of the band that serves 3.60 GHz at its lock voltage, and the varactor
       reach is sized to twice the residual plus drift.
     - Row ``reach_margin`` at every corner on the second cut, replaced on the third by ``frozen_reach`` (S21,
       design failures 10.2): covered.
   * - L3
     - The varactor runs with ``rfmode=0``, whose branch capacitance and loss at 3.6 GHz differ from ``rfmode=1``.
     - medium
     - ``rfmode=0`` kept, because ``rfmode=1`` doubles the oscillator bench's CPU. The deviation is bounded at each
       corner instead.
     - Replaced by S2: the oscillator, startup, varactor and noise benches run ``rfmode=1`` and row ``varactor_q``
       judges the branch Q (design failures 1.4, 9.4 and 10.4): covered.
   * - L4
     - KVCO at the lock points ran from 99 to 177 MHz/V, so the bandwidth came within 4 % of its lower limit.
     - high
     - The second cut of the oscillator holds KVCO within 7.8 % over the lock points at each corner (252 to
       329 MHz/V over the corners). The filter was solved again for it (R1 12.8 kΩ, R3 8.5 kΩ) at pump code 1.
     - ``model`` bench, ``bw_mhz`` and ``pm_deg`` in every serving band at every corner: covered. Fault
       ``bias_resistor`` fails ``bandwidth``: covered.
   * - L5
     - The settling run's oscillator block sensed VCTRL only, so the filter saw 0.41 pF instead of its varactor
       load.
     - medium
     - ``vco_div`` carries C(VCTRL), fitted from an AC run of the oscillator at the corner.
     - ``loop`` bench at tt and fast: covered. At tt the settling time was 1.276 µs with the load and
       1.312 µs without it (development runs on the earlier filter).
   * - L6
     - The PFD's reset had no delay, so the first flip-flop to clear released it.
     - medium
     - A ``sg13g2_buf_2`` delays the reset (design failures 2.1).
     - ``pfd`` bench at every corner from −600 to +600 ps at pump code 1 (S22): rows ``pfd_monotonic``,
       ``pfd_dead_zone``, ``pfd_stuck`` and ``pfd_reset_margin`` in run C9: covered.
   * - L7
     - Several cells and the divider's top level had no wire loads, and the divider was run at 3.6 GHz only.
     - high
     - ``cparasitic`` on every net of the divider, pump-bias and oscillator cells and between the divider cells.
       The divider taps have a four-stage buffer (``rtw_dbuf``), and the CML 2/3 cell's clock buffer and its
       modulus latches are driven from the pins (design failures 5.7 and 5.8). The CML 2/3 cell is drawn, and
       every bench that holds it simulates its extracted netlist in place of estimated loads; its modulus latches were sped up
       for it (design failures 7.8). The divider's bench drives the chain from two sinusoids through
       ``rtw_dbuf``, as the line does, and runs the word timing at 4.0 GHz at slow and fast.
     - ``loop`` bench with the extracted stage, ``divider_counts_ok`` and ``divider_top_*`` figures: every word
       right at 4.0 GHz at slow and at fast with the word changed 0.3, 1 and 2 ns after the FB fall; ``cml`` bench
       of ``signoff/cml_div23.toml``: row ``toggle_max`` at every corner on its extracted layout in run C9: covered.
   * - L8
     - The ten-cycle check passed a broken loop, because with the bleed and a +1 ns step every error and every
       charge stays positive.
     - medium
     - A cycle counts only if its error, less the modulator's quantisation phase, moves toward zero by about the
       loop's prediction and the VCO period moves the right way.
     - Tests: a growing-error case scores 0, a working one 10 (``tests/test_measure.py``): covered. In runs C5 and C8
       the VCO started 15 to 33 MHz above its lock frequency after the 22 ns hold, and that offset made much of the
       correction. The ten cycles now start from the transistor oscillator's own lock state, row ``cycles_start``
       (S6): covered.
   * - L9
     - The settling time depended on the sign of the start error.
     - low
     - Both signs are run side by side, and ``settle_us`` is the worse.
     - ``loop`` bench at every corner, rows ``lock_settle_typical`` and ``lock_settle`` (run C9): covered.
   * - L10
     - Power was 27.66 mW at tt against 28 mW, and the oscillator showed two supply states at slow.
     - medium
     - Direction devices shrank after L1. Power is read at 3.60 and 3.68 GHz.
     - ``loop`` bench ``power_mw`` at tt and ``osc`` bench ``power_at3600_mw`` and ``power_at3680_mw``: the third
       cut's oscillator puts the loop above 28 mW in run C9 (design failures 9.8): open (``power``).
       The two supply states were not seen again, and their cause is not found: open (``supply_states_slow``).
   * - L11
     - CI took 36 to 41 minutes, with the ``loop`` bench at fast on the critical path.
     - medium
     - Few bands near the target, a band probe at mid window with fits of the chosen band alone, settling runs
       stopped 2 µs after the model settles, the ten cycles in one deck with their placement, and each phase's
       wall and CPU time printed. Three attempts are recorded in design failures 5.10.
     - Whole CI run above its budget in runs C7, C8 and C9 (design failures 5.10 and 10.6): open
       (``ci_cpu_budget``).
   * - L12
     - CI ran one configuration, the deck runner fell back to a fixed kit path, its error patterns had no tests,
       and R1's figures came from a fitted test.
     - low
     - ``.ci/run`` runs every configuration in ``signoff/`` and keeps the worst status. ``pllsim/ngspice.py``
       fails without ``PDK_ROOT``. R1 carries the computed figures, and the fitted test was dropped.
     - ``tests/test_ngspice.py`` (missing kit, include file, model, failed measure, time step, exit code):
       covered.
   * - L13
     - Documents and comments differed from the circuits.
     - low
     - Each corrected against a run of its cell. The trial decks that the design failures quote were not kept,
       and the failure notes say so.
     - Cell comments of the oscillator from AC runs at tt; ``doc/failures.rst``: covered.
   * - L14
     - The ``osc`` bench read each band 1.8 ns after a change.
     - low
     - A check run held band 6 for 20 ns at tt (outside CI) and read within 1.28 MHz of the bench, so the settle
       was kept.
     - Covered by that run.
   * - L15
     - The bank's off plates peak above the device's 1.6 V rating at fast.
     - low
     - The ``osc`` bench prints ``plate_max_v``. A divided plate rail held 1.40 V but sagged on band changes, and
       was taken out.
     - Mended on the third cut by the plate rail of ``rtw_plate`` (S5, design failures 9.5): row ``plate_max`` at
       every corner in run C9: covered.
   * - L16
     - The oscillator did not start at ss, 1.14 V, −40 °C.
     - high
     - The −Gm cells' gates are AC-coupled and biased from a resistor-fed reference pair.
     - ``startup`` bench, row ``osc_start`` (at most 6 ns) at −40 and 125 °C at every corner in run C9
       (S3): covered.
   * - L17
     - At the crossings of passives against transistors the bands came within 4 MHz of the lower edge, and at
       fast crossings the backward start held.
     - medium
     - The bank unit grew to 3.15 µm (about 15 fF, a 22 % larger step) with a 5 µm switch, and the line C fell to
       47.5 fF to keep the bands centred on 3.60 GHz. ``make crossings`` runs the ``osc`` bench at four crossings.
     - ``make crossings`` with the bank of commit 3a92be5 (schematic): ss 1.14 V −40 °C 3.331–3.937 GHz, ff 1.14 V 125 °C
       3.285–3.867 GHz, ss 125 °C with bcs passives 3.474–4.075 GHz, ff 1.26 V −40 °C with wcs passives
       3.135–3.724 GHz, each edge at least one bank step (28 to 29 MHz) past 3.52 and 3.68 GHz, rotation 44.9 to
       45.1° from both starts: covered on that bank; on the third cut the crossings are open again (S1, design failures
       9.9 and 9.10).

3 Review of commit 967b649
==========================

Commit 967b649 was reviewed by rerunning its met rows on a clean clone, by reading its netlists and waveforms, and
by cases that no bench ran: a line capacitance from the kit's extraction coefficients, the varactor on
``rfmode=1``, a frozen band under the drift from calibration to running, a stuck oscillator fed to the ten-cycle
check, and a clone whose path holds a space. The table lists the findings of the oscillator, the loop proof, the
model and CI. Figures of the runs named here are given in the README's results. *Open* means that the case stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - S1
     - ``rtw_seg`` put 47.5 fF between the lines at each end of a 0.87 nH segment, a bare line at 0.29 c where oxide
       allows no less than 0.49 c. The value centred the bands and stood for no geometry.
     - high
     - The segment is a stated TopMetal2 pair (30 µm wide, 20 µm apart, 1.15 mm long). Its capacitances come from
       the kit's Magic coefficients, its inductance from the same cross-section in oxide, its resistance from the
       skin depth with aluminium's temperature coefficient (odd-mode Q 10.6 at 27 °C). The rest of the tank is drawn
       cap_cmim between the lines at each node (``rtw_tank``). Design failures 9.1 and 9.2.
     - ``tests/test_line.py`` reads the built segment (its known-answer case on the old cell reads 0.293 c and
       fails); ``osc`` and ``startup`` at every corner in run C9: covered. ``make crossings`` on the third cut
       finds the bands 5 MHz past 3.52 GHz at ss hot with bcs passives, no band at 3.68 GHz at ff with wcs passives
       at 125 °C and 1.14 V, and a backward start held at ss cold (design failures 9.9 and 9.10): open
       (``crossing_band_cover``, ``crossing_backward_start``).
   * - S2
     - Every oscillator run used the varactor on ``rfmode=0``, which shows a sixth of its loss; one wide instance
       gave a branch Q near 6.
     - high
     - ``rfmode=1`` in the oscillator, startup, varactor and noise benches. Each varactor section is six parallel
       instances, its gate bias resistor 41 kΩ (design failures 9.4 and 9.7), and the gain cells are twice as wide.
       The loop bench runs its fits and its ten cycles on ``rfmode=0`` together, because ``rfmode=1`` takes the
       ten cycles at fast past the run's limit.
     - Row ``varactor_q`` (at least 15) at every corner and ``startup`` cold and hot at every corner in run C9:
       covered.
   * - S3
     - ``osc_start`` was judged at mid window only, while ``osc`` read band 15 first at the window ends 6 ns after
       its kick.
     - medium
     - ``startup`` kicks at VCTRL 0.3 V, mid window and VDD − 0.3 V and the row takes the slowest; every sweep's
       first reading waits 8 ns, the row's limit plus 2 ns (design failures 10.1).
     - Row ``osc_start`` at −40 and 125 °C at every corner in run C9: covered.
   * - S4
     - The oscillator bench loaded the divider tap with an ideal 30 fF.
     - medium
     - The tap drives 15 fF of wire and the extracted CML 2/3 stage with its bias, on a supply of its own so that
       the oscillator's power stays its own (design failures 10.3).
     - ``osc`` at every corner in run C9: covered.
   * - S5
     - The off bank plates peaked at 1.72 V at fast, above the core device's 1.6 V.
     - medium
     - The off plates take their bias through one transmission gate a bit from a rail of a wide PMOS diode with
       40 pF of cmim (``rtw_plate``, design failures 9.5).
     - Row ``plate_max`` (at most 1.6 V) at every corner in run C9: covered.
   * - S6
     - The ten-cycle check scored 10 of 10 on a VCO stuck 25 or 33 MHz above lock and on a loop whose VCTRL pin was
       cut, because the sign was read on the pump node, only UP acted and the prediction used the measured start.
     - high
     - The ten cycles start from the transistor oscillator's own lock state, held as a whole loop to the release,
       and fail unless it runs within 1 MHz of N·fref (row ``cycles_start``). A +1 ns and a −2 ns step act in one
       run. Each cycle's sign is read as the change of VCTRL's slope at the oscillator's pin across the pump pulse,
       and its FB movement must agree with the prediction from N·fref and the measured gain (design failures 11.1
       to 11.11).
     - ``tests/test_measure.py``: stuck 33 MHz above lock, stuck at lock, a swapped pump and a reversed gain score 0,
       a pump that only sources 5. ``loop`` at every corner in run C9: the start lies within 1 MHz of N·fref at
       every corner (row ``cycles_start``), and slow and fast score 10 of 10, but at tt cycle 7, whose predicted
       movement is near zero, fails the agreement test: open (``lock_cycles_typical``, ``lock_cycles``).  A copy
       with the oscillator's VCTRL pin cut scores 0 at fast, outside CI (design failures 11.13).
   * - S7
     - The fits were read 5 ns after the kick, before the varactor bias settled, and the two benches took the
       varactor load from a still oscillator and from a charge step 3 ns after the kick.
     - medium
     - Each fit reads its band at 15 and 25 ns and fails unless they agree within 1 MHz. Both benches take the
       varactor load from a 20 mV step into the running oscillator after 30 ns. The model is run on the ten
       cycles' start, steps and modulator words.
     - ``loop`` prints ``cycles_model_err_pct`` and ``cycles_model_err_ps`` at every corner in run C9. A per-cycle
       20 % rule is not met because cycles whose FB barely moves blow up a share: open (``model_ten_cycles``).
   * - S8
     - ``frac_spur_dbc`` read shaped quantisation noise in one bin of a 1,140-cycle record as a spur.
     - high
     - A loop stepped from edge to edge on the modulator's own words, checked against the lock run (correlation at
       least 0.95), gives a record of 2^16 locked cycles; a level counts as a line only where it stands 10 dB above
       the local noise and holds within 1 dB at half the record, and where none does the figure is the level a line
       would need (an upper bound). The integrated fractional noise is printed apart. The model's 16 dB excess came
       from where the short record sat in the modulator's sequence, not from the model (design failures 12).
     - ``tests/test_spur.py`` (a −60 dBc line in shaped noise reads −60 ± 1 dB at both lengths, noise alone reads
       no line) and ``tests/test_eventloop.py``; ``model`` at every corner in run C9: covered.
   * - S9
     - The CML-to-CMOS shifter followed the stage only to 4.2 GHz at slow.
     - medium
     - Two resistor-loaded gain stages, a 12 µm pair on 16 tail units and 1:2 mirrors; the ``cml`` bench loads it
       with ``div23``, steps by 50 MHz above 4.0 GHz and prints its own f_max (design failures 13.1 to 13.6).
     - Row ``shifter_max`` (at least 4.4 GHz) at every corner in run C9 and ``make crossings-cml`` at ss, 1.14 V,
       125 °C with bcs passives: covered. The stage itself misses commands in one window of its input cycle
       there: open (``cml_command_window``).
   * - S15
     - ``.ci/run`` in a path with a space failed every bench of ``pll.toml``: the decks wrote their paths unquoted.
     - medium
     - ``pllsim/ngspice.py`` quotes every path that a deck writes (``.include`` in double quotes, ``pre_osdi`` and
       ``wrdata`` in single quotes).
     - ``tests/test_ngspice.py`` runs a deck in a folder whose name holds spaces; run C9 is in such a path:
       covered.
   * - S16
     - CI took 234 core-minutes, with the ten transistor cycles at fast on the critical path.
     - medium
     - Every oscillator deck ends with ngspice's statistics, the backward start runs 20 ns, the loop decks keep only
       the traces they read, and the direction fault is aimed at the short ``startup`` bench (row
       ``start_rotation``). The third cut costs more than these save (design failures 10.6), and the PFD's phase
       window adds to the settling runs (15.11). Simulations are bounded by CPU time, not wall time (5.11).
     - Run C11's CPU, 325 core-minutes: open (``ci_cpu_budget``).
   * - S21
     - KVCO was lopsided over the window, so a band frozen at calibration ran out of reach under the drift to the
       other end of the ranges, and a drift ramp at slow took VCTRL past the window.
     - high
     - Each node has two varactor sections with staggered gate biases (``vbias`` and ``vhigh``), which flattens
       KVCO. The ``osc`` bench finds the band and lock voltage at each end of the ranges and runs it at the other
       (design failures 9.6 and 10.2). The ``model`` bench judges bandwidth and margin at the drifted lock points
       and runs a drift ramp at slow. The band search's end-band recount needs the drift plus 0.2 step.
     - Rows ``frozen_reach`` (at least 1) at every corner and ``drift_ramp`` at slow, ``model`` rows at the
       drifted points, and the logic bench's sweeps, in run C9: covered.
   * - S22
     - The model loops with the logic pumped 50 µA at every corner, the logic bench used the replaced filter at code
       3, and the ``pfd`` bench never reached the lock point at code 1.
     - medium
     - The bias model's current is the measured pump current over (code + 1); the logic bench uses the built
       filter at code 1; ``pfd`` runs at code 1 from −600 to +600 ps.
     - ``tests/test_model_pump.py`` (each model deck's pump within 1 % of the measured current); ``model``,
       ``logic`` and ``pfd`` in run C9: covered.

The second table lists the findings of the same review in the logic and the records (S10 to S14 and S17 to S20). The logic cases run in the
``logic`` bench and in Icarus under ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - S10
     - A start written during the band search was lost: N = 29.44 written again 2.4 µs into the search ended in
       band 4 where a single start gives band 5, and 28.16 changed to 29.44 at 6.5 µs ended 3.8 steps off in the
       model loop, railed with no flag.
     - high
     - Each start aborts the search and its count window. An aborted window gives no ``done``, and the counter
       waits until its FB flag is quiet before it opens the next. The sequencer takes ``search_done`` only from the
       search that it started after bias.
     - Row ``logic_restart`` (at most 0) in the ``logic`` bench: 70 Icarus cases restarting at 1, 2.4, 5 and 7 µs
       and every 300 ns from 0.3 to 9.3 µs, with the same N and with a new N two bands away, and the model-loop
       case at 6.5 µs; ``tests/test_band_search.py``. On the logic before the repair the row read 61 (design
       failures 14.1): covered.
   * - S11
     - The lock flag rose on loops hundreds of ppm off (``lock_detect_tb`` at N = 28.8: at +0.5 %, −0.3 %, +0.1 %,
       +500 and +300 ppm), because the count catches only a two-cycle slip.
     - medium
     - The PFD block flags a miss when DN is already high one delay cell after the REF edge or when UP or DN is
       still high at the end of a chain of kit delay cells, sized at fast for a locked loop's longest UP. Lock
       needs 256 cycles in a row inside the window and within ±1 count; after lock, four misses in eight cycles
       set the sticky loss.
     - ``pfd`` at every corner: rows ``pfd_window_misses`` (no miss in 4096 locked cycles at each of six ratios,
       from the measured window limits and the modulator's words), ``pfd_window_margin`` and
       ``pfd_window_width`` (a loop 1000 ppm off misses within 256 cycles). ``logic`` bench: Icarus cases at
       ±300, ±500, ±1000, ±3000 and ±5000 ppm (no lock at 1000 ppm or more, cal_fail after 2048 cycles, a lock
       shown at −300 or −500 ppm drops with loss) and two railed model loops. A window one long cell short
       fails ``pfd_window_margin`` (design failures 15.6): covered.
   * - S12
     - With the band override set, band found read 1 though no search ran, and a forced band that can't reach the
       target never set lock or cal_fail.
     - medium
     - Band found stays low in override. No lock within 2048 REF cycles of release sets cal_fail in every mode;
       once lock has been seen, a later miss is reported as loss.
     - Row ``logic_no_lock`` (at most 0): a forced band 12 for N = 29.44 in Icarus and in the model loop, and a
       searched band whose oscillator moves 2 % after release in Icarus. The logic before the repair read 3
       (design failures 14.2): covered.
   * - S13
     - The modulator's dither was tied on, so an integer ratio gave a changing word.
     - low
     - Dither only while the fraction is not zero, in the RTL and in the Python reference of the modulator.
     - ``tests/test_mash11.py``: N = 29.000 with dither on gives P = 13 on each of 5,000 cycles, and a copy with
       the dither tied on fails it: covered.
   * - S14
     - ``rtl/pll_ctrl.sdc`` gave the modulator two 3.9 ns periods, while the shortest FB cycle in lock is about
       6.8 ns.
     - low
     - The modulator's paths are timed at 6.7 ns and its falling-edge word at a quarter of that. The word's carry
       sum is registered on the rising edge, so that word meets it (design failures 14.4).
     - ``flow`` bench, rows ``logic_setup`` and ``logic_hold`` at the slow and fast corners in the final run
       (section 4): covered.
   * - S20
     - A missing reference was reported as lock: with REF held low or high, lock read 1 and loss 0 through the
       outage while VCTRL collapsed, because every register of ``lock_detect`` is clocked by REF.
     - high
     - A REF watchdog clocked by FB: REF divided by 4 is sampled by two FB flops, and 16 FB cycles with no change
       in RUN clear lock, set the sticky loss and park the pump (hold and pump off); once lock has been seen five
       silent edges are enough. A gap at any other
       time restarts the sequence from bias once REF returns.
     - ``logic`` bench: Icarus cases with REF stopped low, high and for good (loss 7 FB cycles after the last REF
       edge), gaps in bias and pull-in, and FB from the modulator's words at N = 28.16, 28.49, 28.5, 28.51 and
       29.44 swept over ±0.5 ns with no trip (a watchdog on REF/2 trips, design failures 15.5), and loops locked
       for 100 µs at 28.16, 28.49, 28.5, 28.51 and 29.44 with no trip after lock; model loops with
       REF lost 2 µs while locked and 12-cycle gaps in bias, a count window and pull-in; the reset test with REF
       stopped. VCTRL moves 33.5 mV before the pump parks, against 20 mV: open (``ref_loss_vctrl_step``,
       design failures 15.10).
   * - S17
     - Figures that stood as the state of covered rows predated the bank change and disagreed with run C8, and each
       was kept in up to four places.
     - high
     - The README's results give each run figure once and name its run. ``doc/failures.rst``, this review and the
       schematics' texts keep reasons and cite the row and its run; a failure note keeps the figures of the
       failing case that it records.
     - Reading of ``doc/failures.rst``, this review and the schematic texts; the netlists built from the edited
       schematics are byte-identical: covered.
   * - S18
     - The README named one run for figures of three, left out the rows with no bench, claimed the extracted stage
       in benches that did not hold it, and gave the CPU budget with the wrong reason.
     - medium
     - The README lists every binding row, marks those not built, names the run of each figure and states the
       budget once with its reason.
     - Reading: covered.
   * - S19
     - Banners of ten words or more, openings that summarised steps, and names that are not whole words in the CML
       deck and the layout script.
     - low
     - Every source file has one ruled banner of fewer than ten words; the openings keep only what a reader
       would not expect; the deck's and the layout script's names are whole words, and ``NEAR_BANDS`` is
       ``PROBE_BANDS``.
     - The GDS before and after the renames XOR empty on every layer, the netlists are byte-identical, the ``cml``
       bench at tt gives the same figures, and the tests pass: covered.

4 Findings of the flow, spur, phase and crossing runs
=====================================================

The routed logic, the reference spur, the phase spacing over mismatch and each block's shortest bench at the
crossings of the ranges were built or run last. Their benches found the cases below, each kept with its run.
*Open* means that the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R13
     - (first review) The search clocks ``freq_count`` at up to 256 MHz while the FB constraint in lock is 8 ns.
     - medium
     - Every FB path at 3.9 ns except the modulator's at 6.7 ns, falling-edge paths at a quarter period, below the
       divider's high share of 0.48 at ratio 16 and 0.69 at ratio 27 in a trial of the divider deck at 4 GHz.
     - ``flow`` bench, rows ``logic_setup`` and ``logic_hold`` at the slow and fast corners with a 5 % derate, in
       the final run; a copy of the constraints with FB at 2.0 ns misses setup by 1.016 ns (design failures
       16.2): covered.
   * - T1
     - The modulator's exception matched no register of the flow's flat netlist and was dropped without a message,
       so the first flow run timed the modulator at the search rate and missed setup by 0.37 ns.
     - low
     - The constraints find the modulator's registers under their flat names and stop the run when none is found.
     - Every ``flow`` run (design failures 16.1): covered.
   * - T2
     - The routed logic draws 7.49 mW at the typical corner, so the supply power is about 35.7 mW against 28 mW.
       Flip-flops and the clock tree take 95 % of it, and 164 registers of the search are idle in lock.
     - high
     - Clock gating of the idle blocks in lock would save about a third of the logic's share. Not built.
     - ``loop`` bench ``power_mw`` with the committed logic figure that the ``flow`` bench checks: open
       (``power``, design failures 16.3).
   * - T3
     - The tap buffers' mismatch put the worst phase spacing at 7.65, 16.93 and 4.89° at tt, slow and fast. The
       first buffer's input stage drove gates 2.5 times its own width, and the PDK's per-instance length offset
       gives every device at L = 0.13 µm about 1.5 % of drive spread.
     - high
     - Seven sizings were weighed. The best at no added current (input stage 4.8/2.4 µm, output stage
       4.5/2.25 µm) read 4.69, 7.46 and 3.41° but lowered the bands by 9 MHz, which cost the search for 3.68 GHz
       at slow in run C14, so the first buffer stands (design failures 18.1).
     - ``phase`` bench, row ``phase_spacing`` with ten samples at every corner: open.
   * - T4
     - The spur bench's oscillator frequency, timed on both edges in a 1 ns window, read up to 7 MHz off under
       mismatch, where the halves of a tap's period differ.
     - low
     - The gain runs time rising edges alone (design failures 17.3).
     - ``tests/test_oscillator.py`` (taps with uneven half periods) and the ``spur`` bench with five samples at
       every corner: covered.
   * - T5
     - The behavioural loop puts the lock point at the bleed's share of the REF period (398 ps at tt), while the
       transistor PFD and pump lock near 460 to 480 ps, because the pump's output settles within each pulse.
     - low
     - The spur bench starts its locked run at the lock point of the transistor charge sweep (design failures
       17.1). The model's lock point is not mended.
     - ``spur`` bench: covered there. Elsewhere open (``model_lock_offset``).
   * - T6
     - At the crossings: a backward start holds at ss, −40 °C; no band serves 3.68 GHz at ff with wcs passives, and
       a frozen band's reach is 0.81 at ss with bcs passives; the CML stage misses commands at 4.0 GHz at ff,
       1.14 V, 125 °C and reaches 4.25 GHz at ss, 1.14 V, −40 °C; the filter's preset switches leak 1.0 µA at ff,
       125 °C; the model bench stops at every crossing.
     - high
     - None drawn; each stands with its cause and the trials weighed (design failures 19).
     - ``make crossings``, recorded in the datasheet: open (``crossing_*`` entries).
   * - T7
     - The PFD's kit flip-flops found no operating point at ss, −40 °C (not a condition of the three corners).
     - low
     - The crossing configurations give ngspice ``noopiter``.
     - ``make crossings-pfd`` at every crossing (design failures 19.3): covered.
   * - T8
     - The first CML 2/3 stage takes its modulus input at CMOS levels: the CMOS 2/3 cell's modout and the stage's
       p input drive a CMOS nand and inverter whose outputs switch the first modulus latch directly, so the chain
       has no separate CMOS-to-CML shifter (``cmos2cml``).
     - low
     - Kept: the latch's input pair is switched fully by rail-to-rail levels, and the stage's bench and the
       divider fits count every ratio right at the three corners.
     - ``cml`` bench row ``toggle_max`` and the ``loop`` bench's divider counts: covered; the command window of
       the stage stands apart (``cml_command_window``).
   * - T9
     - The reference spur and the routed logic's hold slack had no run that shows their rows fail on a broken
       design.
     - low
     - A copy whose pump only sources, and a copy with a 0.5 ns hold uncertainty added after the flow's repair.
     - ``spur`` at tt stops at its pump check and ``ref_spur`` gives no value; ``flow`` reads −0.359 ns hold
       slack (design failures 16.2 and 17.4): covered. A copy whose detailed route stops after its first
       iteration reads 330 violations, so ``logic_routed`` fails on it (design failures 21.5): covered.

5 Findings of the phase, power, ten-cycle and CI-time work
==========================================================

Four binding rows stood unmet after every part of the specification was built: the phase spacing, the power, the
ten transistor cycles at tt and CI's CPU time. The work on them found the cases below. *Open* means that the case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - U1
     - The tap buffer took 82 ps from the line's crossing to its output at tt, so a 2 % drive spread moved a tap
       1.6 ps, and the taps stood 7.65, 16.93 and 4.89° apart in the worst of ten samples (run C15). The input
       NMOS's threshold offset and the output PMOS's length offset set the rising edge.
     - high
     - The input stage is widened with its NMOS wider than its PMOS (6/9 µm in two devices), the output stage is
       drawn as five separate devices (10/5 µm), the dummy taps keep the input stage into a gate load
       (``rtw_bufload``), and the tank's cmim is cut from 4.2 to 3.45 µm square to keep the bands in place. Longer
       chains and cross-coupled output pairs spread more and are not drawn. The buffers draw about 2 mW more.
     - ``phase`` bench in run C16, ten samples a corner: 2.04, 3.77 and 1.46° at tt, slow and fast, the slow figure
       from one sample of ten (design failures 20): open (``phase_spacing``).
   * - U2
     - In lock every register of the logic took both clocks, and the flow read its power at a global activity of
       0.1, which charges a gated clock at the full rate, so gating could not show (7.49 mW).
     - high
     - Eight clock gates (the kit's ``sg13g2_lgcp_1``) stop the band search, the frequency counter, the
       sequencer, the register file, the ratio words and the lock detector's base in lock; the lock counts are
       cut to 8 bits (493 to 383 registers); the flow reads each input and register's activity from a locked
       Icarus run of the logic. The logic reads 3.28 mW, and the power row stays open on the analog share.
     - ``flow`` bench in run C16 (0 violations, setup 0.107 ns at slow, hold 0.028 ns at fast, 3.28 mW) and
       ``logic`` bench (every row met), the activity reader's tests, design failures 21: covered. ``power``: open.
   * - U3
     - The ten-cycle prediction took the oscillator's frequency at the hold's lock voltage as fixed, while the
       varactor gates' bias keeps settling for about 100 ns after the kick, so the oscillator ran up to 1.6 MHz
       below the prediction by the last cycle and cycle 7, whose predicted movement crosses zero, failed at tt
       (runs C9 to C15).
     - medium
     - A held oscillator and filter run lasts to the end of the ten cycles, and each cycle's prediction carries
       its drift at fixed VCTRL. The share, floor and least movement of the agreement test are unchanged.
     - ``loop`` bench, ten cycles: 10 of 10 at tt, slow and fast in the whole bench outside CI on the circuits
       of commit 0205672 and in run C16; the drift tests of the closed-loop suite; design failures 22: covered.
   * - U4
     - CI takes about 480 core-minutes against 180, so a machine of 2 cores would not finish within its 120
       minutes. The loop bench's settling runs spend about 32 of its 55 CPU minutes at tt on the transistor PFD
       and its window at some 300 steps a REF cycle.
     - high
     - The spur bench's gain runs and the model bench's level runs end once their figures are read (17 % and
       6 % fewer time points). No integration setting tried cuts the settling runs.
     - Per-bench CPU and time points in design failures 23; run C16 took 518 core-minutes: open
       (``ci_cpu_budget``).

   * - U5
     - The ``model`` bench's lock run lasted 20 µs and judges a lock only where the last quarter of the run is
       settled, so a lock after 15 µs could not be judged against the 20 µs limit. With the tap buffers of U1 the
       3.68 GHz lock at slow settled at 15.2 µs and the bench stopped with no figure.
     - medium
     - The lock run lasts 27 µs; the lock time limit and the settling rule are unchanged.
     - ``model`` bench at slow in run C16: lock time 15.37 µs, every row met (design failures 20.8): covered.

6 Findings of the top band's recount at the cold end
====================================================

A start at 3.68 GHz with ss devices and wcs passives at −40 °C and 1.26 V ended in cal_fail, although band 0 holds
3.68 GHz at both ends of the ranges at that process. The work on it found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - V1
     - At ss with wcs passives, −40 °C and 1.26 V band 0 runs 3.645 GHz at mid window and 3.728 GHz at the
       filter's high preset tap, so the end-band recount misses 3.68 GHz plus its 64.6 MHz margin by 16 MHz,
       sets cal_fail and claims no lock. No sign-off corner or crossing held slow devices, slow passives, cold
       and the high supply together.
     - high
     - The bank's unit grew from 3.15 to 3.30 µm square with its switch from 5.0 to 5.5 µm, and the tank's
       cap_cmim was cut from 3.45 to 2.1 µm square, so band 0 rises by about 45 MHz and band 15 keeps its place.
       The end-band rule and its margin are unchanged.
     - Row ``lock_top_cold`` (``model`` bench at slow with −40 °C and 1.26 V): cal_fail on the netlists of commit
       58276e5, 11.9 µs on the widened bank (signoff sim outside CI); rows ``beyond_top_refused`` at every corner
       and ``beyond_top_refused_cold``, a target 0.3 step beyond band 0's reach less the measured drift, end in cal_fail,
       and fail on a copy of the search without its margin (design failures 24.1): covered.
   * - V2
     - The behavioural filter preset VCTRL to 0.3 V and VDD − 0.3 V, while the filter's dividers give 0.268 and
       0.733 of the supply, so at 1.26 V the model's recount read band 0 some 9 MHz higher than the transistors'.
     - medium
     - The ``model`` bench reads the three taps from the filter cell's operating point at its corner, and the
       behavioural filter takes them as fractions of the supply.
     - ``model`` bench figures ``preset_low_v``, ``preset_mid_v`` and ``preset_high_v``; tests of the preset run's
       reader (known taps, taps out of order, a missing or non-numeric tap) and of the loop deck (design failures
       24.2): covered.
   * - V3
     - The ``model`` bench stopped before its loop figures when a target lay more than a step beyond an end band
       at mid window, and the reset-pulse fit of the PFD found no operating point at ss, −40 °C, 1.26 V.
     - medium
     - The band prediction takes an end band for a target up to three steps beyond it; a nodeset holds UP and DN
       low at the PFD fit's first point.
     - The runs of V1 reach the lock runs at that condition; tests of the prediction at both ends and beyond
       three steps (design failures 24.3 and 24.4): covered.

7 Findings of the datasheet's tuning plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - W1
     - Datasheet section 7.1 gave the plan's 16 to 18 % bank span and two steps of varactor reach; adjacent bands
       overlap by more than three steps.
     - low
     - Section 7.1 and R9 cite the rows instead.
     - Rows ``band_low``, ``band_high`` and ``band_overlap``, run C18 (schematic): covered.
