Veedaz datasheet
================

Veedaz asserts ``uv`` while a 3.3 V rail is below 2.970 V. A res_high_po
divider of 808 kOhm scales the rail so that the trip falls on the 1.0 V
reference, and a 5-bit tap trim of 0.15 % a code centres it after production
test. The comparator is a fully differential preamp, autozeroed every clock
cycle on two 2 pF MIM capacitors, followed by a StrongARM latch. The control
logic ``veedaz_ctrl`` samples the latch on the falling clock edge and runs the
trim search.

The comparator core (preamp, autozero capacitors, switches and latch) is
drawn, and every bench that instantiates it simulates its capacitance-only
extraction. The other blocks (divider, tap mux, bias, phase generator, output
drivers) are simulated from their schematics with junction areas and estimated
wire loads. The ``stability`` bench and the latch term of the ``noise`` bench
use the comparator's cells from their schematics, because they open or bias a
part of the core alone. The logic runs in Icarus through d_cosim. Figures at
tt, ss_cold and ff_hot are from the CI run of commit 25b8f87 (``signoff run
signoff/veedaz.toml``). The typical corner is tt process, 1.8 V and 27 C, with
the rail at 3.3 V unless a row says otherwise.

Operation
---------

Each 1 us clock cycle has an autozero phase while ``clk`` is high and a
compare phase while it is low. The latch fires on the rising edge of ``clk``
and holds ``dec`` for the next cycle. phi2 stays closed for 8 to 21 ns
after ``lc`` rises, so the charge of its switches reaches the bottom plates
only once the latch has decided. ``uv`` is the inverse of ``dec`` sampled on
the falling edge, so a rail step is flagged 1.5 cycles after it reaches the
comparator.

``uv`` is forced high during reset, while ``bias_ok`` is low, during a trim
search, and for two cycles after reset release, after ``bias_ok`` rises and
after any change of code. ``rst_n`` must be released with ``clk`` running,
once vdd is above 1.6 V.

Trim
----

With ``trim_en`` high and the rail held at 2.9678 V at the ``vrail`` pin, a
rising ``trim_start`` runs a binary search of the tap code, one bit every two
cycles, once ``bias_ok`` has been high for two cycles. The search returns the
highest code whose tap is below ``vref``. A search that ends on code 0 or 31
applies that code and raises ``trim_error`` as a warning, and production test
must then measure the trip before accepting the part. If ``bias_ok`` falls
during a search, the previous code is restored and ``trim_error`` is raised.

``trim_in`` shows through to the tap mux while ``rst_n`` is low and is
loaded into the code register there. After reset, each rising edge of
``trim_load`` loads one word. ``trim_load`` and ``trim_start`` pass two
synchroniser stages, and the word or the search is taken on the third
rising ``clk`` edge that finds the pin high, 2 to 3 us after the pin rises.
A rise of ``trim_load`` during a search, or in the cycle where a search
starts, is ignored.

.. list-table::
   :header-rows: 1

   * - Pin
     - Requirement at 1 MHz
   * - ``trim_load``, ``trim_start`` high
     - at least 1.1 us, so that a rising ``clk`` edge samples the pin
   * - ``trim_load``, ``trim_start`` low before the next rise
     - at least 1.1 us
   * - ``trim_in`` steady
     - from ``trim_load`` rising until 3 us after it
   * - ``trim_en`` steady
     - from ``trim_start`` rising until 3 us after it

A pulse shorter than 1.1 us is taken only if a rising ``clk`` edge samples it
high. The ``logic`` bench checks the word released together with the falling
``trim_load``, and pulses of 200 ns across a clock edge and 300 ns between
edges.

The trim step plot is from the ``trim`` bench of the same CI run.

.. image:: plots/trim_steps_tt.png

Characteristics at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
     - Bench
     - View
   * - Trim code found at 2.9678 V
     - 16
     - 15 or 16
     - ``trim``
     - core extracted
   * - Threshold error at the tap after trim
     - -0.66 mV
     - ±5 mV
     - ``trim``
     - core extracted
   * - Trim step at the trip, codes 0 to 31
     - 1.533 to 1.534 mV
     - 1.500 mV ±5 %
     - ``trim``
     - schematic
   * - Codes 0 and 31 from the trip ratio
     - 15.85 and 15.85 steps of 0.15 %
     - at least 15.5
     - ``trim``
     - schematic
   * - Comparator offset with autozero, 3 sigma of 30 mismatch samples
     - 0.99 mV
     - 2 mV
     - ``offset``
     - core extracted
   * - Input-referred noise (estimate from .noise)
     - 145 uV rms
     - 250 uV rms (150 stretch)
     - ``noise``
     - core extracted, latch term schematic
   * - Cycles to assert, tap 10 mV below the threshold
     - 1.52
     - 2
     - ``overdrive``
     - core extracted
   * - Cycles to release, tap 10 mV above the threshold
     - 1.52
     - 2
     - ``overdrive``
     - core extracted
   * - Supply current, analog and drivers
     - 10.6 uA
     - 35 uA
     - ``current``
     - core extracted
   * - Rail current at 3.3 V
     - 4.08 uA
     - 5 uA
     - ``current``
     - core extracted
   * - Autozero loop phase margin
     - 103 deg
     - 60 deg
     - ``stability``
     - schematic
   * - Common-mode loop phase margin
     - 80 deg
     - 45 deg
     - ``stability``
     - schematic
   * - Bias start-up to within 5 %
     - 4.5 us
     - 10 us
     - ``startup``
     - schematic
   * - Cp bottom plate against the settled tap at the latch edge
     - 0.089 mV
     - 0.1 mV (own row)
     - ``settling``
     - core extracted
   * - phi2 held past ``lc``
     - 12.1 ns
     - at least 6 ns (own row)
     - ``phasegen``
     - schematic
   * - Feedback and reference switch resistance, 0.7 to 1.0 V
     - 4.6 kOhm
     - 20 kOhm (own row)
     - ``switch``
     - schematic

The supply current leaves out ``veedaz_ctrl``, which d_cosim simulates
without current. Its share will come from the flow's power report. The
figure is known to about 4 %: a scratch run of the same deck at
``reltol=1e-5`` gave 11.04 uA (see the design failures).

The noise figure is an estimate, because ngspice has no periodic noise
analysis. Three terms are added in power, each from ``.noise`` in the same
run. The voltage held across the autozero capacitors in the autozero
configuration gives 81 uV. The compare-phase output noise from 1 kHz,
referred to the tap by the low-frequency gain (37.9), gives 75 uV, which
includes the divider and overstates flicker noise because the autozero
weighting is not applied. The latch, biased at its balance point with both
inputs at the preamp's output common mode, gives 3.56 mV at its input up to
500 MHz (a bandwidth that stands for about 1 ns of integration), which is
94 uV at the tap. At that balance point the latch's input pair is in triode,
so this term is likely to overstate the latch noise.

.. image:: plots/function_tt.png

Characteristics over corners
----------------------------

ss_cold is ss process, 1.7 V, -40 C with high resistors and capacitors, and
ff_hot is ff process, 1.9 V, 85 C with low ones. The trim search runs at
27 C and 1.8 V on each corner's process, and the trip is measured with the
code held at the corner's supply and temperature.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Trim code found
     - 16
     - 16
     - 15
     - ``trim``
   * - Threshold error at the tap after trim
     - -0.66 mV
     - -0.61 mV
     - +0.77 mV
     - ``trim``
   * - Trim step at the trip
     - 1.533 to 1.534 mV
     - 1.540 to 1.541 mV
     - 1.530 to 1.531 mV
     - ``trim``
   * - Input-referred noise (estimate)
     - 145 uV
     - 176 uV
     - 156 uV
     - ``noise``
   * - Cycles to assert and to release
     - 1.52
     - 1.52
     - 1.52
     - ``overdrive``
   * - Autozero loop phase margin
     - 103 deg
     - 118 deg
     - 97 deg
     - ``stability``
   * - Common-mode loop phase margin
     - 80 deg
     - 83 deg
     - 78 deg
     - ``stability``
   * - Bias start-up to within 5 %
     - 4.5 us
     - 5.0 us
     - 3.5 us
     - ``startup``
   * - Whole-circuit function errors, code found
     - 0, 16
     - 0, 16
     - 0, 16
     - ``function``
   * - Tap settling error (limit 0.1 mV)
     - 0.089 mV
     - 0.136 mV (missed)
     - 1.477 mV (missed)
     - ``settling``
   * - phi1e lead and pr gap (at least 5 ns)
     - 13.1, 13.4 ns
     - 22.3, 22.8 ns
     - 8.5, 8.8 ns
     - ``phasegen``
   * - Non-overlap gaps (10 to 80 ns)
     - 27.0, 27.2 ns
     - 45.7, 46.0 ns
     - 17.3, 17.5 ns
     - ``phasegen``
   * - phi2 held past ``lc`` (at least 6 ns)
     - 12.1 ns
     - 20.6 ns
     - 7.8 ns
     - ``phasegen``
   * - Latch decision on 2 mV
     - 2.4 ns
     - 3.2 ns
     - 2.1 ns
     - ``latch``
   * - Switch resistance, 0.7 to 1.0 V (at most 20 kOhm)
     - 4.6 kOhm
     - 14.2 kOhm
     - 2.1 kOhm
     - ``switch``

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings
that the specification's ranges allow. The figures below are from its run at
commit 802fab1, with the comparator extracted. Each limit is the one of the
same row at the corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ff, 1.7 V, 85 C, low R and C
     - ss, 1.7 V, 85 C, high R and C
     - ss, 1.7 V, -40 C, low R and C
     - ff, 1.9 V, -40 C, high R and C
   * - Threshold error at the tap after trim
     - 0.80 mV
     - -0.46 mV
     - -0.78 mV
     - -0.48 mV
   * - Trim step at the trip
     - 1.530 to 1.531 mV
     - 1.519 mV
     - 1.554 to 1.555 mV
     - 1.538 to 1.539 mV
   * - Codes 0 and 31 from the trip ratio
     - 15.83, 15.80
     - 15.76, 15.63
     - 15.97, 16.16
     - 15.88, 15.92
   * - Input-referred noise (estimate)
     - 151 uV
     - 143 uV
     - 141 uV
     - 173 uV
   * - Autozero and common-mode phase margins
     - 104, 78 deg
     - 114, 82 deg
     - 125, 80 deg
     - 95, 82 deg
   * - Bias start-up to within 5 %
     - 2.8 us
     - 4.1 us
     - 2.8 us
     - 4.5 us
   * - phi1e lead, pr gap, phi2 hold
     - 11.5, 11.8, 10.6 ns
     - 20.6, 21.0, 19.2 ns
     - 17.0, 17.5, 15.5 ns
     - 10.8, 11.1, 9.9 ns
   * - Switch resistance, 0.7 to 1.0 V
     - 4.3 kOhm
     - 9.0 kOhm
     - 14.2 kOhm
     - 1.9 kOhm
   * - Latch decisions wrong, decision on 2 mV
     - 0, 2.2 ns
     - 0, 2.7 ns
     - 0, 3.2 ns
     - 0, 2.2 ns
   * - Co-simulation bit order
     - right
     - right
     - right
     - right
   * - Tap settling error (limit 0.1 mV)
     - 1.278 mV (missed)
     - 0.161 mV (missed)
     - 0.046 mV
     - 0.128 mV (missed)

The first crossings run, with trim segments of 2.40 um, put code 31 of the
ss_hot crossing 15.498 steps from the trip ratio, short of 15.5. The segments
were lengthened to 2.43 um, and the run above passes at every crossing.

Layout
------

The comparator core is drawn by ``layout/comparator.tcl`` in Magic from the
kit's devices, in 104 by 100 um. The two 2 pF capacitors sit side by side in
one frame at the bottom, with the same neighbours on every side. Above them
the six switches form a row mirrored about the input pair's axis, then the
tail mirror, the input pair as an ABBA common centroid with a dummy at each
end, the loads, and the latch with its set and reset halves mirrored. The
common-mode sense resistors (res_high_po_0p35, drawn as the kit's serpentine)
and their capacitors stand on either side. ``signoff/comparator.toml`` passes
DRC in the kit's KLayout deck and in Magic, matches the schematic in netgen,
and meets its own row (no wrong decision in eight cycles at ±2 and ±20 mV) at
every corner. The capacitance-only extraction adds 562 fF of wiring.

.. image:: plots/comparator_layout.png

Limitations
-----------

``uv`` keeps its last value when ``clk`` stops. A clock-activity monitor is
planned. Decisions are independent from cycle to cycle, so with the rail
within a few tenths of a millivolt (at the tap) of the trip, ``uv`` can toggle
from cycle to cycle. No hysteresis is applied in this revision.

The Cp bottom plate misses the settled tap by more than 0.1 mV at ss_cold
(0.136 mV) and ff_hot (1.477 mV). At ss_cold the preamp outputs
are still moving at the latch edge and couple into the tap through the input
pair and the core's wiring. At ff_hot a tap 100 mV below the reference drives
one output to the rail, and the open feedback switch leaks into the tap. Both
come from large output swings, which a tap near the trip does not cause, but
no run has measured the error there, and the row stays open.
