.. ===========================================================================
.. design_review.rst  review findings of the clock generator plan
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
       without the delay at 0.93 of the loop gain, which a passing test holds. Bandwidth and margin in every band at
       every corner: pending (model bench).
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
     - Hold and enable are built into ``pfd`` and ``cp``. Search residual sweep and the preset bench with FB 1 %
       off: pending (logic and pump benches).
   * - R4
     - The lock detector accepts a loop railed 1 % off and never sets loss.
     - high
     - Running FB − REF count from release; lock after ±1 for 256 cycles; sticky loss at ±2.
     - Logic bench cases: pending (lock detection not built).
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
     - Logic bench end-band cases: pending (search not built).
   * - R8
     - Minimum-size direction devices take a real-valued transconductance from the previous node, the same for both
       rotations, so a backward wave can persist.
     - medium
     - Injection from the previous node through an RC phase lead.
     - ``osc`` bench ``rotation_deg`` from a single-node kick and from a backward start at a tenth of full swing, at
       every corner: covered. The fast corner misses: its backward start stays backward (315°), so the row stands
       pending. Planted direction fault: pending.
   * - R9
     - The coverage budget left out the line's ``cparasitic`` and the bank switches' off capacitance, so the top
       band at slow reached only 3.69 GHz.
     - medium
     - Bank span of 16 to 18 %, each bit's weight taken as its measured on-minus-off step.
     - ``osc`` bench ``f_high_ghz`` and ``overlap_pct`` at slow: covered. Crossing runs outside CI: pending.
   * - R10
     - CI time was undercounted, and a carrier-level settling run of 10 µs needs about 0.7 M points.
     - medium
     - Oscillator and dividers fitted as one phase-domain block that emits only FB edges; the loop bench gets
       ``minutes = 60``.
     - Whole ``signoff run -j 8`` in CI: covered. Clean-clone CI runs took 36 to 40 minutes on 8 cores, above the
       30 minutes aimed at; the CPU and wall time of each bench are in the README.
   * - R11
     - The band is frozen after the search, with 0.2 step of varactor reach left at slow. A part that starts cold at
       1.26 V and warms to 125 °C at 1.14 V drifts by supply pushing alone by about 8 MHz, so VCTRL leaves the
       window and lock is lost with no new search. Every row calibrates afresh at one condition.
     - high
     - Measure a frozen band's drift over −40 to 125 °C and ±5 % supply in the ``osc`` bench, and size the varactor's
       reach to exceed the search residual plus that drift.
     - Held. A band-7 fit of the oscillator schematic at tt process, run outside CI, reads 3.533 GHz at −40 °C
       and 1.26 V and 3.584 GHz at 125 °C and 1.14 V at VCTRL 0.3 V: a drift of 51 MHz, 0.59 of the 87 MHz that the
       window reaches at 27 °C and 1.2 V. Still open: the ``osc`` bench does not print the drift yet and the reach
       is not resized (pending).
   * - R12
     - Reset gives N its default and the sequencer searches at once, so a ratio written after reset two steps away
       never locks, and after a two-cycle slip the running count is never cleared.
     - high
     - A start bit in ``regs``: the sequencer waits for it after reset, and writing it again repeats the search and
       release and clears the running count and sticky loss. Lock time is measured from start.
     - Pending (sequencer and registers not built).
   * - R13
     - During the search the chain divides by 16 and clocks ``freq_count`` at up to 256 MHz, while the natural FB
       constraint in lock is 8 ns, so a 5 ns path passes timing and miscounts on silicon.
     - medium
     - The flow constrains every path active in the search to a 3.9 ns FB period, and falling-edge paths to the
       divider's worst duty cycle.
     - Pending (flow not built).
