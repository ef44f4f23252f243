Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification
and the architecture and working concrete cases by hand. A second reading of the
plan added cases T1 to T3, and a review of the first whole circuit added F1 to
F8. Each row gives the failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. The one run marked *planned* does
not exist yet and stands in ``signoff/pending``. ``signoff/veedaz.toml`` runs in CI.
``signoff/review/veedaz_review.toml`` (``make review``) and
``signoff/crossings/veedaz_crossings.toml`` (``make crossings``) run outside CI,
and their figures are recorded here and in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Without mismatch tap 16 sits within microvolts of ``vref`` at the 2.9678 V
       trim rail, so a model that runs its own search can land one code away
       from the transistors (1.485 mV at the tap).
     - Serious
     - The model is compared at the code that the transistor search found and at
       codes 15 and 16. Its own search result is printed, not judged.
     - ``model`` bench at every corner. In the CI run of commit 29bc6da the
       transistors found codes 16, 16 and 15 at tt, ss_cold and ff_hot, the
       model the same codes, and the worst deltas were -0.10, -0.14 and
       -0.01 mV.
   * - R2
     - t0 drawn next to R_top reverses the trim, and the search runs to an end
       stop 22 to 24 mV off at the tap.
     - Serious
     - t0 is next to R_bot and t31 next to R_top. ``vtap`` reaches only the
       phi2 switch of Cp.
     - ``trim`` bench, ladder run, at every corner and at the four crossings:
       all 32 codes loaded through ``veedaz_ctrl`` into the transistor tap
       mux at 2.970 V, every step 1.500 mV within 5 %, and codes 0 and 31 at
       least 15.5 steps from the trip ratio (see F1). ``function`` bench
       reports code 15 or 16 at every corner.
   * - R3
     - At ss_cold the tap settles too slowly behind the divider, the mux and
       the Cp bottom-plate node, leaving 0.14 to 2.5 mV at the latch edge.
     - Serious
     - 800 kOhm divider, mux path at most 50 kOhm at ss_cold, ``vtap`` at most
       130 fF, bottom-plate node budgeted at 80 fF. The mux has one switch a
       tap, because a tree hangs all its node capacitance on the taps.
     - ``settling`` bench with the comparator extracted, row ``tap_settling``
       at every corner since the repair of G1, which closes this case.
   * - R4
     - ``trim_start`` while the part monitors a 3.3 V rail trims to that rail;
       the code register ignored ``trim_in`` after reset; ``uv`` took one stale
       sample after a code change.
     - Serious
     - A search needs ``trim_en``. The code register takes ``trim_in`` in reset.
       ``uv`` is forced for two cycles after any code change. An end stop
       applies the code and raises ``trim_error`` (see T3).
     - Logic bench cases in ``tests/logic``. ``function`` bench at tt:
       ``trim_start`` at 3.3 V with ``trim_en`` low keeps the code and ``uv``;
       with ``trim_en`` high it ends at code 0 with ``trim_error``.
   * - R5
     - At ss_cold with an early reset release the bias takes up to 10 us to
       start, and ``uv`` reads 0 while the rail is below the trip.
     - Serious
     - ``bias_ok`` from the bias cell, synchronised in the logic, forces ``uv``
       while low and for two cycles after it rises.
     - ``function`` bench at every corner checks ``uv`` high from reset
       release until two cycles after ``bias_ok``. ``powerup`` bench in
       ``make review``: rail at 2.90 V, reset released as vdd passes 1.6 V,
       ramps of 1 us and 1 ms at ss_cold and ff_hot, and the first 12 us
       of the 1 us ramp over the 30 mismatch seeds at each (see below).
   * - R6
     - A stopped clock freezes ``uv``.
     - Serious
     - Deferred: the specification assumes a running 1 MHz clock. The datasheet
       states that ``uv`` holds when ``clk`` stops.
     - ``function`` variant with ``clk`` held for 20 us (*planned*, with the
       clock-activity monitor).
   * - M1
     - Thresholds found by slow ramps cost 175 to 180 CPU minutes.
     - Minor
     - Every threshold is a successive-approximation search of 15 decisions
       inside one transient. Every bench prints its CPU time.
     - ``offset``, ``trim`` and ``overdrive`` benches. Every bench prints its
       CPU time, and ``.ci/run`` prints the total.
   * - M2
     - No flicker term in the noise budget, and two summed ``.noise`` runs
       count the preamp flicker twice.
     - Minor
     - The compare-phase term is integrated from 1 kHz without the autozero
       weighting, which overstates flicker, and is printed beside the
       autozero term. The bench also integrates every device's compare-phase
       noise with and without the weighting 4 sin²(πfT), T = 0.5 us, and
       prints the flicker part both ways (``flicker_uv``,
       ``flicker_weighted_uv``). The flicker is about 11 uV at the tap
       unweighted and 7 uV weighted, against 30 uV in the plan, so the
       estimate overstates the total by under 1 uV.
     - ``noise`` bench at every corner, with the list of the largest
       contributions in its log; tests of the weighting in
       ``tests/test_noise_weighting.py``.
   * - M3
     - ``current.ivdd_ua`` leaves out the logic, which d_cosim simulates
       without current.
     - Minor
     - The logic's share from the flow's power report at tt is printed
       beside the transistor figure, with their sum (``logic_ua``,
       ``macro_ua``). The logic draws about 1.8 uA at 1 MHz.
     - ``current`` bench, whose post script reads the power report that
       ``make flow`` writes; tests in ``tests/test_flow_bench.py``. In the CI
       run of commit 29bc6da the logic drew 1.83 uA and the macro 12.45 uA
       at tt, against 35 uA.
   * - M4
     - Trim rail set at the source but trip read at the pin moves the error by
       1 mV through 1 kOhm.
     - Minor
     - The trim rail and the trip are both read at the ``vrail`` pin.
     - ``trim`` bench reads both at the pin. ``make review`` runs it at tt
       with the rail fed through 1 mOhm and 1 kOhm: -0.6465 and -0.6364 mV
       at the tap, 0.010 mV apart. That run had trim segments of 2.40 um,
       before their final 2.43 um.
   * - M5
     - ``uv`` toggles at random within about 0.4 mV of the trip, which a
       noiseless transient cannot show.
     - Minor
     - Stated in the datasheet. Release hysteresis of one tap comes after the
       specification is built.
     - ``make model-records`` (chatter record) on a clean clone of commit
       29bc6da: with 111 uV rms at tt, ``uv`` toggled 1211 times over a
       0.1 mV/ms tap ramp, within a band of 0.64 mV at the tap, and 0.38 to
       1.01 mV over the three corners and ramps of 1 to 0.01 mV/ms. The band
       is stated in the datasheet.
   * - M6
     - Regular transmission gates at 0.85 to 1.24 V sit at their threshold at
       ss_cold.
     - Minor
     - Every switch on those nodes uses LVT devices sized at ss_cold.
     - ``switch`` bench, row ``switch_resistance`` (at most 20 kOhm from 0.7
       to 1.0 V) at every corner and at the crossings: worst 14.2 kOhm at
       ss_cold. ``stability`` bench at ss_cold.
   * - M7
     - ``pr`` rising as phi1e falls discharges the stored offset.
     - Minor
     - ``pr`` rises at least 5 ns after phi1e is low.
     - ``phasegen`` bench, rows ``phi1e_lead`` and ``pr_gap`` (at least 5 ns)
       at every corner and at the crossings: worst 8.5 and 8.75 ns at
       ff_hot.
   * - T1
     - Trim bits 0 and 3 swapped between logic and mux still pass every check
       made only at codes 15 and 16, while a part needing code 14 lands on tap 7.
     - Serious
     - The ``trim`` bench loads all 32 codes and fails unless every code raises
       the tap ratio by 0.15 % within 5 %.
     - ``trim`` bench ladder run; ``tests/test_trim.py`` holds the swapped-bit
       case.
   * - T2
     - A search started before the bias is up decides on the latch offset and
       reports a wrong code as good.
     - Serious
     - A search starts only after ``bias_ok`` has been high for two cycles. If
       ``bias_ok`` falls during a search, the previous code is restored and
       ``trim_error`` raised.
     - Logic bench cases in ``tests/logic``.
   * - T3
     - Rejecting codes 0 and 31 cuts the trim range to 2.25 %.
     - Serious
     - An end stop applies code 0 or 31 and raises ``trim_error`` as a warning.
     - Logic bench; ``function`` bench end-stop case at tt.
   * - F1
     - The plan's 404 Ohm trim segment was 0.05 % of the whole divider, not
       0.15 % of the tap. Steps measured 1.456 to 1.518 mV over corners and
       crossings, and the trim covered about ±2.3 % against ±2.4 %.
     - Serious
     - Each trim segment is four 0.69 um strips of the units' width (L 2.43
       um), about 417 Ohm and 1.533 mV at the tap, which tracks the units over
       corners. The ladder check is centred on 1.500 mV, and codes 0 and 31
       must lie at least 15.5 steps from the trip ratio. The ss_hot crossing
       first missed that by 0.002 step, and the segments were lengthened.
     - ``trim`` ladder run at every corner and crossing: 1.530 to 1.541 mV
       a step at the corners and 1.519 to 1.555 mV at the crossings, codes 0
       and 31 at least 15.63 steps from the trip ratio.
   * - F2
     - ``latch``, ``phasegen``, ``switch`` and ``cosim`` fed no row, so
       ``signoff run`` skipped them. A phi1e lead cut to 1 ns would pass CI.
     - Serious
     - Project rows at every corner: ``phi1e_lead`` and ``pr_gap`` (at least
       5 ns), ``gap_phi1_phi2`` and ``gap_phi2_phi1`` (10 to 80 ns),
       ``phi2_hold``, ``switch_resistance``, ``latch_decisions`` and
       ``cosim_bit_order``.
     - Those rows in ``signoff/veedaz.toml``.
   * - F3
     - phi2 fell 0.3 to 0.4 ns after ``lc`` rose at tt, so the phi2 switches'
       charge reached the bottom plates while the latch decided.
     - Serious
     - A falling-edge delay on the clock holds phi2 past ``lc``. Row
       ``phi2_hold`` asks for at least 6 ns, about twice the latch's 3.2 ns
       decision on 2 mV at ss_cold.
     - ``phasegen`` bench at every corner: 7.85 ns at ff_hot, 12.1 ns at tt,
       20.6 ns at ss_cold. The planted fault that leaves out the hold
       delay's capacitor (about 1 ns) is caught by ``phi2_hold``.
   * - F4
     - The noise estimate added a fixed 27 uV for the latch.
     - Minor
     - The drawn latch, cut from the preamp inside a copy of the extracted
       core, is biased at the start of its integration phase with ``lc``
       high and both inputs at the preamp's output common mode. Its
       noise at the differential input from ``.noise``, integrated to
       500 MHz (about a 1 ns integration), is divided by the preamp gain of
       the same run. A first version biased at the balance point, with the
       input pair in triode, is recorded in the design failures.
     - ``noise`` bench prints ``latch_input_uv`` and ``latch_uv`` at every
       corner: 12, 13 and 12 uV at the tap in the CI run of commit 29bc6da.
       ``tests/test_benches.py`` holds the factor of 2 between ``vin3`` and
       the differential input.
   * - F5
     - ``reltol=1e-4`` resolves about 0.1 mV at a 1 V node, the settling
       row's limit.
     - Minor
     - The settling deck sets ``reltol=1e-5``, and with ``tight=1`` repeats
       the run at ``1e-6``.
     - Row ``settling_tolerance`` at tt (at most 0.01 mV): 0.000 (0.089 mV at both tolerances) mV.
   * - F6
     - Leaf schematics were placed by a program with a label on every pin.
     - Minor
     - Every leaf cell is drawn by hand, with the reason for each size beside
       its device. The writer and its descriptions are removed.
     - netgen comparison of each redrawn cell with its previous netlist,
       recorded in the design failures. All nine match.
   * - F7
     - CI took 37 minutes on 8 cores before extraction, and the whole-circuit
       decks stepped at 2 ns through quiet half-cycles.
     - Minor
     - The trim decks step at up to 10 ns, where every printed figure at tt
       matched the 2 ns run. The ``function``, ``overdrive`` and ``current``
       decks stay at 2 ns, because 10 ns moved ``bias_ok_us`` by 5 ns and
       saved under 15 %. The KLU solver was tried and dropped (see the
       design failures). The first CI run
       with the core extracted took 111 CPU minutes, so the threshold
       searches of ``offset``, ``overdrive`` and ``trim`` take 11 decisions
       instead of 15 (23 uV at the tap for the trip, 8 uV for the offset),
       the searches start 4 us earlier, the offset deck steps at up to 2 ns
       (0.2 uV from the 1 ns run at tt), and the ladder loads one code a
       cycle. Shortening the ``settling`` and ``current`` runs moved their
       figures at tt (0.089 to 0.104 mV, 10.63 to 10.49 uA), so both were
       kept.
     - ``.ci/run`` on clean clones of commits 25b8f87 and cf36460: 82.6
       and 74.0 CPU minutes, 25 and 20 minutes on 8 cores, with the
       comparator extracted. With the model bench, the flow and the fourth
       planted fault, the clean-clone run of commit 29bc6da took 79.0 CPU
       minutes and 21 minutes on 8 cores. The run of commit 175f95d, which
       differs only in one ``wrdata`` line and the documents, took 107.2 CPU
       minutes: every deck ran about 40 % slower (one offset sample 18.8 s
       against 13.6 s), and the same deck took 13.4 s alone and 12.0 to
       12.5 s with seven copies beside it afterwards, so the machine, not the
       project, was slower in that run. The next run, of commit 899a54e,
       took 75.8 CPU minutes and 16 minutes on 8 cores.
   * - F8
     - ``trim_load`` passed two synchroniser stages while ``trim_in`` was
       used directly, so a controller that dropped ``trim_load`` and released
       ``trim_in`` on the same edge loaded the released word (code 0 moves the
       trip about 2.3 % high), and a pulse shorter than a cycle could be missed.
     - Serious
     - ``trim_in`` is taken once, on the synchronised rising edge of
       ``trim_load``, three clock edges after the rise. The datasheet states
       the hold time of ``trim_in`` and ``trim_en`` and the shortest pulses.
       The trim ladder loads its codes in reset, where ``trim_in`` shows
       through the logic.
     - ``logic`` bench: ``trim_in`` released as ``trim_load`` falls, 1 ns
       after and 1 ns before a clock edge, and pulses of ``trim_load`` and
       ``trim_start`` of 200 ns across an edge and 300 ns between edges,
       each checked against the word or code that the datasheet gives. The
       level-loading logic fails that bench (``tests/test_logic_bench.py``).
   * - G1
     - The tap missed 0.1 mV in the compare phase at every hot or cold corner
       (1.48 mV at ff_hot, 3.4 mV at ff with high resistors, 1.7 V and 85 C,
       0.14 mV at ss_cold), through the open feedback switch's lvt pfet at
       85 C and the preamp outputs still moving at the latch edge.
     - Serious
     - Feedback switch of two gates in series with the middle held at
       ``vref`` through phi2 (``fbswitch``), a clamp between the preamp
       outputs, common-mode bypass capacitors of 6 x 6 um for a 60 ns output
       time constant, and the switch row redrawn. The plate is read 1 ns
       before the clock edge, ahead of the latch's kickback. The causes and
       the figures are in the design failures.
     - Row ``tap_settling`` at tt, ss_cold and ff_hot and the new row
       ``feedback_switch_leakage`` (``switch`` bench, at most 100 pA) in CI.
       ``signoff sim`` of ``settling`` at commit 0baee4c, comparator
       extracted: 0.025, 0.066 and 0.014 mV. Copies of the deck at ff with
       high resistors, 1.7 V and 85 C gave 35 uV, and at ss_cold with 55 %
       duty 98 uV. ``switch`` at ff, 1.7 V, 85 C and -40 C: 3.2 and 1.4 pA.
       The 45 and 55 % duty rows of ``make review`` and the crossings were
       not rerun on this circuit.
   * - G2
     - With mismatch the ``trim`` bench stopped on its ladder checks in 3 of
       4 draws and printed no threshold, and each of its three runs drew a
       different part.
     - Serious
     - The ladder's worst step and span are figures with rows of their own
       (``trim_ladder_step``, ``trim_ladder_span``, at every corner without
       mismatch). The threshold is printed whatever the ladder shows. Ladder,
       search and trip simulate one netlist in one order, so a sample is one
       part, and the bench prints how far the search run's ratio at the code
       found lies from the ladder's.
     - ``signoff sim`` of ``trim`` at tt: -0.48 mV at code 16, ladder step
       error +2.28 %, span 15.85 steps. Two mismatch draws of
       ``signoff/review/veedaz_seeds.toml`` at tt: -0.32 and +0.65 mV, the
       search ratio within 1.3 uV of the ladder's. The 8 draws at tt,
       ss_cold and ff_hot have not been run. The model's 20000 draws cover
       -2.02 % and +2.05 % at the least, against +-2.38 % without mismatch.
   * - G3
     - Bias start-up took 9.0 us at sf_cold against 10 us and ``bias_ok``
       rose at 10.7 us, while ``trim`` and ``overdrive`` began their searches
       at fixed times.
     - Serious
     - Bias mirrors of a quarter of the gate area at the same W/L, a
       start-up kick of twelve times the surplus, hysteresis by shorting the
       bottom of the detector string, and the delay's swing moved off the
       mirror line. Every whole-circuit deck waits for ``bias_ok`` and counts
       clock edges from it. sf_cold and fs_cold join the crossings.
     - ``startup`` by ``signoff sim``: 2.40 us at sf_cold and 1.30 us at
       fs_cold (``bias_ok`` at 5.7 and 6.0 us), 1.34, 1.49 and 0.99 us at
       tt, ss_cold and ff_hot. ``trim`` at sf_cold from a scratch
       configuration: code 16, -0.42 mV. ``overdrive`` at sf_cold: 1.52
       cycles each way. The late ``bias_ok`` itself is shown only by the
       stand-in tests, because the new bias no longer starts late.
   * - A2
     - Once a block is drawn its wire estimates go, and no deck held the
       wires between blocks.
     - Serious
     - ``veedaz_analog`` holds the divider, mux, bias, phase generator and
       comparator with estimated wires between them (length from the
       floorplan times 0.11 fF/um of shielded met2). ``veedaz`` is
       ``veedaz_analog`` with the logic, and every whole-circuit deck and
       the model's search and trip use one of the two, except ``offset``.
     - Every whole-circuit bench in CI. The ``offset`` deck on the analog top
       cost 2.3 times the CPU a sample and read a systematic 0.35 mV more at
       tt, so it stays on the 180 kOhm Thevenin source and stands in
       ``signoff/pending`` (see the design failures). Open for that deck.
   * - H1
     - At 55 % duty the compare phase was about 400 ns at ss_cold, and the
       plate missed the tap by 0.101 mV with the comparator extracted and the
       other blocks schematic. A 20 mV step, which the bench did not take,
       gave 0.191 mV, and the drawn divider alone took the figure to
       0.269 mV.
     - Serious
     - A timing stage in the phase generator ends autozero a fixed time after
       the rising edge, so the compare phase lasts 611 ns at ss_cold and up
       to 842 ns at ff_hot at any duty (rows ``autozero_time`` and
       ``compare_time``). The settling bench steps the tap by 10, 20 and
       100 mV either way and judges the plate against the tap's unloaded
       ratio times the rail. Neutralising capacitors and smaller output
       bypass capacitors were simulated and not needed (design failures).
     - Row ``tap_settling`` at 55 % duty at tt, ss_cold and ff_hot in CI, on
       the extracted comparator, divider, tap mux and bias: 0.0034, 0.0456 and 0.0032 mV at tt, ss_cold and ff_hot (clean-clone CI run of 2ed7a00). The
       deck that ``signoff sim`` wrote at 55 % duty, run alone before CI:
       0.004, 0.042 and 0.003 mV. 45 % duty and the crossings are in
       ``make crossings``: at most 0.042 mV at both duty ends at the six crossings (run of d8b4188), and 0.043 mV at ss_cold at 45 % duty (``tap_settling_duty`` of ``signoff/review/veedaz_review.toml`` by ``signoff sim`` at 2ed7a00).
   * - H2
     - The offset search read 0.59 mV at tt through the real divider and mux
       and 0.24 mV through the 180 kOhm Thevenin source, untraced.
     - Moderate
     - The Thevenin deck and the analog-top deck run the same search and read
       the tap as its unloaded ratio times the rail. The analog-top deck
       ``benches/offset_top.sp`` runs in ``make review``.
     - ``signoff sim`` of the ``offset`` and ``offset_top`` benches of
       ``signoff/review/veedaz_review.toml`` at tt without mismatch, commit
       2ed7a00, divider, mux and bias extracted: 0.207 mV through the
       Thevenin source and 0.237 mV through the drawn divider and mux, within
       0.030 mV. The old 0.35 mV was not traced on the old timing.
   * - H3
     - CI took 95.4 to 97.1 CPU minutes before any further block was drawn.
     - Moderate
     - The function and current decks cap their step at 10 ns instead of
       2 ns (function at tt, schematic blocks: 584 s against about 640 s,
       the same figures), the whole-circuit decks use ngspice's sparse solver
       (function at tt, schematic blocks: 333 s against 584 s with KLU), the
       settling bench holds each tap level two cycles instead of three, and
       the trim ladder holds each code half a microsecond. The overdrive deck
       stays at 2 ns, which its stand-in test needs. With the blocks
       extracted, the tap mux alone brings 1297 coupling capacitors, and the
       whole-circuit decks took about twice their old time: the function
       bench at tt took 59 s for its first 12 us with either solver, and
       ``set xtrtol=7`` (the co-simulation otherwise forces trtol to 1)
       changed nothing.
     - ``.ci/run`` on a clean clone: 120.2 CPU minutes for commit 2ed7a00 (25 minutes on 8 cores) and 131.6 for 50c8b88, which prints each bench's simulation time, with every configuration SIGNOFF PASS in both. In the run of 50c8b88 the whole-circuit benches took 1972 s (function), 1733 s (trim), 1164 s (overdrive), 983 s (settling) and 973 s (offset) over their corners. The run of fd20a4e, which changed documents only, printed 155.5, every whole-circuit bench about a quarter slower (function 2525 s, trim 2183 s), with the same verdicts. ``ci_cpu_time`` stays in ``signoff/pending`` with these attempts.
   * - H4
     - The tap-switch fault's patch quoted figures from before the settling
       repair.
     - Minor
     - The patch lengthens the switches in the schematic and in the drawn
       mux alike, so that LVS still matches and the path resistance row
       catches it, and states what it does today.
     - ``signoff sim signoff/veedaz.toml model --corner tt`` with the patch
       applied, on a copy of d8b4188: model agreement -0.054 mV, against
       +0.016 mV without it in the clean-clone CI run of 2ed7a00. The path resistance row catches the fault at every corner in CI without it.
   * - A1
     - Drawn, the tap lines, ``vtap`` bus and route would add 40 to 90 fF.
     - Serious
     - One strip a trim step, the mux at the divider's 3.6 um tap pitch, and
       the longer compare phase of H1.
     - Tap mux row ``vtap_capacitance``: 58.3 fF at tt with devices, plus
       15.7 fF in the comparator and 5 fF of route estimate. Tap lines with
       their taps about 76 fF in the divider and 43 fF in the mux, against
       60 fF: open in ``signoff/pending``.
   * - D1
     - From code 0 the search ended on code 15, failing the datasheet's rule.
     - Minor
     - The rule now allows the code below, and figures name their start
       code.
     - ``trim`` from code 0 at d85845c: code 15 at tt, ss_cold, ff_hot.

Review runs
-----------

``make review`` runs the cases that are too long for CI. Its last run was
made at commit a182ea4, with the comparator extracted and trim segments of
2.40 um. It ends SIGNOFF FAIL on the tap settling at 45 and 55 % duty. The
power-up rows hold: ``uv`` stays at least 0.799 V above half the supply from
the moment vdd passes 1.6 V, with the reset released then and the rail at
2.90 V. On the 1 ms ramp ``bias_ok`` rose 105 us (ss_cold) and 127 us
(ff_hot) before vdd reached 1.6 V. The mismatch seeds ran from
``signoff/review/veedaz_seeds.toml`` at commit 2092033, which ends
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - Power-up, 1 us ramp, rail at 2.90 V: ``uv`` margin over vdd/2
     - not run
     - 0.800 V, 0 errors
     - 0.800 V, 0 errors
   * - Power-up, 1 ms ramp, rail at 2.90 V: ``uv`` margin over vdd/2
     - not run
     - 0.800 V, 0 errors
     - 0.799 V, 0 errors
   * - Tap settling, 45 % duty
     - 0.068 mV
     - 0.107 mV
     - 1.481 mV
   * - Tap settling, 55 % duty
     - 0.117 mV
     - 0.302 mV
     - 1.471 mV
   * - Power-up, 1 us ramp, first 12 us, 30 mismatch seeds: least ``uv``
       margin, latest ``bias_ok`` after vdd passes 1.6 V
     - not run
     - 0.800 V, 7.0 us, 0 errors
     - 0.800 V, 3.8 us, 0 errors
   * - Threshold error, rail through 1 mOhm and 1 kOhm
     - -0.6465 and -0.6364 mV
     - not run
     - not run
