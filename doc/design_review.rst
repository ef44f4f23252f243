Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification
and the architecture and working concrete cases by hand. A second reading of the
plan added cases T1 to T3, and a review of the first whole circuit added F1 to
F7. Each row gives the failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. Runs marked *planned* do not exist yet
and stand in ``signoff/pending``. ``signoff/veedaz.toml`` runs in CI.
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
     - ``model`` bench at every corner (*planned*).
   * - R2
     - t0 drawn next to R_top reverses the trim, and the search runs to an end
       stop 22 to 24 mV off at the tap.
     - Serious
     - t0 is next to R_bot and t31 next to R_top. ``vtap`` reaches only the
       phi2 switch of Cp.
     - ``trim`` bench, ladder run: all 32 codes loaded through ``veedaz_ctrl``
       into the transistor tap mux at 2.970 V, every step 1.485 mV within 5 %,
       at every corner. ``function`` bench reports code 15 or 16 at tt.
   * - R3
     - At ss_cold the tap settles too slowly behind the divider, the mux and
       the Cp bottom-plate node, leaving 0.14 to 2.5 mV at the latch edge.
     - Serious
     - 800 kOhm divider, mux path at most 50 kOhm at ss_cold, ``vtap`` at most
       130 fF, bottom-plate node budgeted at 80 fF. The mux has one switch a
       tap, because a tree hangs all its node capacitance on the taps.
     - ``settling`` bench, row ``tap_settling`` of the project's
       configuration: divider, tap mux, bias, phase generator and comparator
       at tt with the tap 10 and 100 mV either side of ``vref``, Cp bottom
       plate within 0.1 mV of the settled tap at the latch edge, 0.031 mV.
       The first tree mux failed it (see the design failures). One run at
       ss_cold with 50 % duty gave 0.161 mV after a 200 mV tap swing, so the
       case is still open there. 55 % duty and ff_hot are *planned*.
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
     - ``function`` bench at tt checks ``uv`` high from reset release until two
       cycles after ``bias_ok``. Variants at ss_cold and ff_hot with 1 us and
       1 ms ramps and the mismatch seeds (*planned*).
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
     - ``offset``, ``trim`` and ``overdrive`` benches.
   * - M2
     - No flicker term in the noise budget, and two summed ``.noise`` runs
       count the preamp flicker twice.
     - Minor
     - The compare-phase term is integrated from 1 kHz without the autozero
       weighting, which overstates flicker, and is printed beside the
       autozero term.
     - ``noise`` bench at every corner. Per-device contributions with and
       without the weighting (*planned*).
   * - M3
     - ``current.ivdd_ua`` leaves out the logic, which d_cosim simulates
       without current.
     - Minor
     - The logic's share from the flow's power report is to be printed beside
       the transistor figure.
     - ``current`` bench prints the transistor figure only until the flow
       exists (*planned*).
   * - M4
     - Trim rail set at the source but trip read at the pin moves the error by
       1 mV through 1 kOhm.
     - Minor
     - The trim rail and the trip are both read at the ``vrail`` pin.
     - ``trim`` bench reads both at the pin. The 0 and 1 kOhm comparison is
       *planned*.
   * - M5
     - ``uv`` toggles at random within about 0.4 mV of the trip, which a
       noiseless transient cannot show.
     - Minor
     - Stated in the datasheet. Release hysteresis of one tap comes after the
       specification is built.
     - Model record of ``uv`` toggles on a slow noisy ramp (*planned*).
   * - M6
     - Regular transmission gates at 0.85 to 1.24 V sit at their threshold at
       ss_cold.
     - Minor
     - Every switch on those nodes uses LVT devices sized at ss_cold.
     - ``switch`` bench at every corner, ``stability`` bench.
   * - M7
     - ``pr`` rising as phi1e falls discharges the stored offset.
     - Minor
     - ``pr`` rises at least 5 ns after phi1e is low.
     - ``phasegen`` bench at every corner.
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
