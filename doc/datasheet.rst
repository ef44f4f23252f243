Veedaz datasheet
================

Veedaz asserts ``uv`` while a 3.3 V rail is below 2.970 V. A res_high_po
divider of 808 kOhm scales the rail so that the trip falls on the 1.0 V
reference, and a 5-bit tap trim of 0.15 % a code centres it after production
test. The comparator is a fully differential preamp, autozeroed every clock
cycle on two 2 pF MIM capacitors, followed by a StrongARM latch. The control
logic ``veedaz_ctrl`` samples the latch on the falling clock edge and runs the
trim search.

The comparator core (preamp, autozero capacitors, switches and latch), the
divider, the tap mux and the bias are drawn, and every bench that
instantiates them simulates their capacitance-only extraction (view "blocks
extracted" in the tables). The ``stability`` and ``noise`` benches open the
autozero and common-mode loops and bias the latch alone inside a copy of the
comparator's extraction, in which the gates of the devices concerned are
moved to new ports. The phase generator and the output drivers are simulated
from their schematics with junction areas and estimated wire loads. Every
whole-circuit bench instantiates the analog top ``veedaz_analog``, which
joins the blocks with wires estimated from the floorplan (0.11 fF/um of
shielded met2). The logic runs in Icarus through d_cosim, and its routed
netlist sets its timing and current. Figures at tt, ss_cold and ff_hot are
from the clean-clone CI run of commit 2ed7a00 (``.ci/run``), unless a
table names another run. Tables and paragraphs that name 0baee4c, 6a374cc or
29bc6da hold figures from before the blocks were drawn and the compare phase
lengthened. The typical corner is tt process, 1.8 V and 27 C, with the rail
at 3.3 V unless a row says otherwise.

Operation
---------

Each 1 us clock cycle begins with an autozero phase on the rising edge of
``clk`` and ends with a compare phase. A timing stage in the phase generator
ends autozero a fixed time after the rising edge (187 ns at tt, 297 ns at
ss_cold, 123 ns at ff_hot, from ``signoff sim`` of the ``phasegen`` bench on
the schematic), or at the falling edge if that comes first, so the compare
phase lasts 611 to 842 ns whatever the duty between 45 and 55 %. The latch
fires on the rising edge of ``clk`` and holds ``dec`` until the falling edge, where the logic samples it. phi2 stays closed for 8 to 21 ns
after ``lc`` rises, so the charge of its switches reaches the bottom plates
only once the latch has decided. ``uv`` is the inverse of ``dec`` sampled on
the falling edge, so a rail step is flagged 1.5 cycles after it reaches the
comparator.

``uv`` is forced high during reset, while ``bias_ok`` is low, during a trim
search, and for two cycles after reset release, after ``bias_ok`` rises and
after any change of code. ``rst_n`` must be released with ``clk`` running,
once vdd is above 1.6 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 1.7 to 1.9 V
     - always-on supply
   * - ``vss``
     - ground
     - 0 V
     -
   * - ``vrail``
     - analog in
     - 0 to 3.6 V
     - monitored rail, top of the divider (4.1 uA at 3.3 V)
   * - ``vref``
     - analog in
     - 1.000 V
     - reference, loads only switches and capacitors
   * - ``clk``
     - in
     - vdd
     - 1 MHz, duty 45 to 55 %
   * - ``rst_n``
     - in
     - vdd
     - asynchronous reset, active low
   * - ``trim_en``
     - in
     - vdd
     - production test mode, allows a search
   * - ``trim_start``
     - in
     - vdd
     - starts a search on its rising edge while ``trim_en`` is high
   * - ``trim_load``
     - in
     - vdd
     - loads ``trim_in`` into the code register once per rising edge
   * - ``trim_in[4:0]``
     - in
     - vdd
     - stored trim code
   * - ``trim_code[4:0]``
     - out
     - vdd
     - code in use
   * - ``trim_done``
     - out
     - vdd
     - 1 once a search has finished, 0 during one
   * - ``trim_error``
     - out
     - vdd
     - the last search ended at code 0 or 31, or ``bias_ok`` fell during it
   * - ``uv``
     - out
     - vdd
     - 1 while the rail is below the trip

Trim
----

With ``trim_en`` high and the rail held at 2.9678 V at the ``vrail`` pin, a
rising ``trim_start`` runs a binary search of the tap code, one bit every two
cycles, once ``bias_ok`` has been high for two cycles. The search returns the
highest code whose tap is below ``vref``, or the code below it. Each bit is
decided in the first compare phase after the code changes, and the comparator
still carries a fraction of a millivolt of the previous cycle's input. A trial
just below the threshold that follows a much lower code can therefore be
decided high. From a stored code of 0, the search ends on code 15 at tt,
ss_cold and ff_hot, and the threshold error at the tap after trim is then
+0.99, +0.98 and +1.09 mV (``signoff sim`` of the ``trim`` bench on a copy
of commit d85845c whose search deck stores code 0, blocks extracted).

A search that ends on code 0 or 31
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
   * - Trim code found at 2.9678 V, search from code 16
     - 16
     - 15 or 16
     - ``trim``
     - blocks extracted
   * - Threshold error at the tap after trim, search from code 16
     - -0.55 mV
     - ±5 mV
     - ``trim``
     - blocks extracted
   * - Trim step at the trip, codes 0 to 31
     - 1.528 to 1.542 mV
     - 1.500 mV ±5 %
     - ``trim``
     - blocks extracted
   * - Codes 0 and 31 from the trip ratio
     - 15.85 and 15.86 steps of 0.15 %
     - at least 15.5
     - ``trim``
     - blocks extracted
   * - Comparator offset with autozero, 3 sigma of 30 mismatch samples
     - 0.81 mV
     - 2 mV
     - ``offset``
     - comparator and bias extracted, tap through the divider's Thevenin source
   * - Input-referred noise (estimate from .noise)
     - 124 uV rms
     - 250 uV rms (150 stretch)
     - ``noise``
     - blocks extracted
   * - Cycles to assert, tap 10 mV below the threshold
     - 1.52
     - 2
     - ``overdrive``
     - blocks extracted
   * - Cycles to release, tap 10 mV above the threshold
     - 1.52
     - 2
     - ``overdrive``
     - blocks extracted
   * - Supply current, analog and drivers
     - 11.4 uA
     - 35 uA
     - ``current``
     - blocks extracted
   * - Supply current, whole macro with the logic
     - 13.2 uA
     - 35 uA
     - ``current`` and the flow's power report
     - blocks extracted, logic routed
   * - Rail current at 3.3 V
     - 4.08 uA
     - 5 uA
     - ``current``
     - blocks extracted
   * - Autozero loop phase margin
     - 103 deg
     - 60 deg
     - ``stability``
     - comparator extracted
   * - Common-mode loop phase margin, compare phase
     - 86 deg
     - 45 deg
     - ``stability``
     - comparator extracted
   * - Model threshold less the transistors' threshold, at the tap
     - +0.02 mV
     - ±1 mV
     - ``model``
     - blocks extracted
   * - Worst setup and hold slack of the logic, slow and fast corners
     - 18.70 and 0.141 ns
     - at least 0
     - ``flow``
     - logic routed
   * - Detailed-route violations
     - 0
     - 0
     - ``flow``
     - logic routed
   * - Bias start-up to within 5 %
     - 1.5 us
     - 10 us
     - ``startup``
     - bias extracted
   * - Cp bottom plate against the tap's unloaded value at the latch edge
     - 0.003 mV at 55 % duty
     - 0.1 mV (own row)
     - ``settling``
     - blocks extracted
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

The supply current of the analog blocks and output drivers comes from the
transistors. ``veedaz_ctrl`` draws 1.83 uA more, from the flow's power report
at tt (see Logic), so the macro draws 13.2 uA. The transistor figure rose
from 11.0 to 11.4 uA with the drawn blocks and the phase generator's timing
stage. It was known to about 4 % before (a scratch run of the same deck at
``reltol=1e-5`` gave 11.04 uA against 11.0 uA, see the design failures).

The noise figure is an estimate, because ngspice has no periodic noise
analysis. Three terms are added in power, each from ``.noise`` in the same
run. The voltage held across the autozero capacitors in the autozero
configuration gives 81 uV, of which 65 uV is the kT/C of the two 1.94 pF
capacitors. The compare-phase output noise from 1 kHz, referred to the tap by
the low-frequency gain (37.9), gives 75 uV, which includes the divider. Its
flicker part is 11 uV as integrated and 7 uV once weighted by the autozero's
transfer, 4 sin²(πfT) with T = 0.5 us, so the figure keeps the larger. The
drawn latch, at the start of its integration phase with both inputs at the
preamp's output common mode, gives 439 uV at its differential input up to
500 MHz (a bandwidth that stands for about 1 ns of integration), which is
12 uV at the tap.

.. image:: plots/noise_tt.png

.. image:: plots/function_tt.png

The first 16 us of the same run show the power-up: ``uv`` follows vdd up and
stays high while ``bias_ok`` is low and the reset is held.

.. image:: plots/powerup_tt.png

The overdrive plot is from ``signoff sim signoff/veedaz.toml overdrive
--corner tt`` on commit 29bc6da with a ``wrdata`` line added to the deck, so
that the tap and ``uv`` are written out. The rail steps land 20 ns before a
latch edge, the latest a change can arrive.

.. image:: plots/overdrive_tt.png

Characteristics over corners
----------------------------

ss_cold is ss process, 1.7 V, -40 C with high resistors and capacitors, and
ff_hot is ff process, 1.9 V, 85 C with low ones. The trim search runs at
27 C and 1.8 V on each corner's process, and the trip is measured with the
code held at the corner's supply and temperature. The whole-circuit rows run
on the comparator, divider, tap mux and bias extracted; the phase rows on the
phase generator's schematic. The trim bench starts its search from code 16
and ends on code 16. The function run starts from code 5 and ends on code 15,
which puts the threshold one trim step higher.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Trim code found, search from code 16
     - 16
     - 16
     - 16
     - ``trim``
   * - Threshold error at the tap after trim, search from code 16
     - -0.55 mV
     - -0.59 mV
     - -0.43 mV
     - ``trim``
   * - Trim step at the trip
     - 1.528 to 1.542 mV
     - 1.549 to 1.572 mV
     - 1.511 to 1.516 mV
     - ``trim``
   * - Input-referred noise (estimate)
     - 124 uV
     - 101 uV
     - 147 uV
     - ``noise``
   * - Cycles to assert and to release
     - 1.52
     - 1.52
     - 1.52
     - ``overdrive``
   * - Autozero loop phase margin
     - 103 deg
     - 117 deg
     - 97 deg
     - ``stability``
   * - Common-mode loop phase margin, compare phase
     - 86 deg
     - 87 deg
     - 86 deg
     - ``stability``
   * - Model threshold less the transistors', at the tap
     - +0.02 mV
     - -0.11 mV
     - -0.15 mV
     - ``model``
   * - Bias start-up to within 5 %
     - 1.5 us
     - 1.7 us
     - 1.2 us
     - ``startup``
   * - Whole-circuit function errors, code found
     - 0, 15
     - 0, 15
     - 0, 15
     - ``function``
   * - Tap settling error at 55 % duty (limit 0.1 mV)
     - 0.003 mV
     - 0.046 mV
     - 0.003 mV
     - ``settling``
   * - Open feedback switch leakage (limit 100 pA)
     - 0.9 pA
     - 0.8 pA
     - 4.3 pA
     - ``switch``
   * - Tap mux path resistance (limit 50 kOhm)
     - 9.5 kOhm
     - 19.7 kOhm
     - 4.5 kOhm
     - ``tapmux``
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
     - 7.9 ns
     - ``phasegen``
   * - Autozero time at 45 % duty, compare time at 55 %
     - 187, 759 ns
     - 297, 611 ns
     - 124, 842 ns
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
that the specification's ranges allow. The figures below are from
``signoff run signoff/crossings/veedaz_crossings.toml`` at commit d8b4188,
after ``make cells lvs rtl layout``, with the comparator, divider, tap mux
and bias extracted and the phase generator schematic. It ended SIGNOFF PASS:
every row is met at every crossing, and the tap settles within 0.042 mV at
both ends of the duty range. Each limit is the one of the same row at the
corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ff, 1.7 V, 85 C, low R and C
     - ss, 1.7 V, 85 C, high R and C
     - ss, 1.7 V, -40 C, low R and C
     - ff, 1.9 V, -40 C, high R and C
     - sf, 1.7 V, -40 C, high R and C
     - fs, 1.7 V, -40 C, high R and C
   * - Threshold error at the tap after trim
     - -0.40 mV
     - -0.48 mV
     - -0.67 mV
     - -0.49 mV
     - -0.47 mV
     - -0.54 mV
   * - Trim step at the trip, codes 0 to 31
     - 1.511 to 1.516 mV
     - 1.522 to 1.552 mV
     - 1.573 to 1.578 mV
     - 1.512 to 1.535 mV
     - 1.531 to 1.554 mV
     - 1.531 to 1.553 mV
   * - Codes 0 and 31 from the trip ratio
     - 15.73, 15.55
     - 15.86, 15.86
     - 16.10, 16.46
     - 15.78, 15.69
     - 15.89, 15.95
     - 15.89, 15.95
   * - Input-referred noise (estimate)
     - 146 uV
     - 129 uV
     - 112 uV
     - 101 uV
     - 102 uV
     - 100 uV
   * - Autozero and common-mode phase margins
     - 104, 86 deg
     - 114, 87 deg
     - 125, 86 deg
     - 95, 86 deg
     - 115, 87 deg
     - 106, 86 deg
   * - Bias start-up to within 5 %
     - 1.3 us
     - 1.7 us
     - 2.0 us
     - 1.6 us
     - 2.8 us
     - 1.6 us
   * - phi1e lead, pr gap, phi2 hold
     - 11.5, 11.8, 10.7 ns
     - 20.6, 21.0, 19.2 ns
     - 17.0, 17.5, 15.5 ns
     - 10.8, 11.1, 9.9 ns
     - 21.2, 21.7, 19.5 ns
     - 17.8, 18.2, 16.4 ns
   * - Autozero time at 45 % duty, compare time at 55 %
     - 167, 785 ns
     - 291, 622 ns
     - 227, 704 ns
     - 153, 802 ns
     - 282, 631 ns
     - 245, 681 ns
   * - Switch resistance, 0.7 to 1.0 V
     - 4.3 kOhm
     - 9.0 kOhm
     - 14.2 kOhm
     - 1.9 kOhm
     - 8.7 kOhm
     - 7.3 kOhm
   * - Latch decisions wrong
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Co-simulation bit order
     - right
     - right
     - right
     - right
     - right
     - right
   * - Tap settling error at 45 and 55 % duty (limit 0.1 mV)
     - 0.003, 0.003 mV
     - 0.039, 0.042 mV
     - 0.003, 0.003 mV
     - 0.005, 0.007 mV
     - 0.024, 0.026 mV
     - 0.018, 0.020 mV

The plot below holds the threshold errors of the CI run of commit 29bc6da
and the crossings run of commit 802fab1, before the blocks were drawn. All
lay within 0.8 mV of the trip, as do those of the tables above:

.. image:: plots/threshold_error.png

The first crossings run, with trim segments of four 0.69 um strips of
2.40 um, put code 31 of the ss_hot crossing 15.498 steps from the trip ratio,
short of 15.5. The segments were lengthened to 2.43 um, and each is now one
2.85 um strip of 2.41 um with the same resistance.

Model
-----

The error and noise model (the Python package ``model``, with numpy and
scipy) predicts the trip from block simulations at the same corner. The tap
ratio r(c) of each code c is the operating point of the divider and tap mux,
taken at all 32 codes in one DC sweep of the code lines. The comparator
decides high when the tap exceeds vref + Vos, where Vos is the residual
offset of the autozeroed comparator, found by a successive-approximation
transient of the comparator alone with the tap driven through 180 kOhm. The
trip of the falling rail at code c is (vref + Vos) / r(c). The trim code is
the binary search of ``veedaz_ctrl`` at 2.9678 V on the ratios and offset at
the trim conditions, in which a high decision clears the bit under trial, and
the threshold error after trim is the trip at that code against 2.970 V,
referred to the tap.

The input-referred noise of one decision adds three terms in power, taken
from the ``noise`` bench's deck in the same run: the voltage held across both
autozero capacitors when phi1e opens, the compare-phase noise referred to the
tap by the preamp gain, and the latch noise at its differential input divided
by the same gain. The held term contains the kT/C of both capacitors,
sqrt(2kT/C), which the model computes from the simulated capacitance and the
corner's temperature, and the bench fails if the held term is below it.

The ``model`` bench runs the block simulations at each corner and compares
the model with the transistors. The transistor runs hold the divider, tap
mux, bias, phase generator and comparator, with the code lines driven by
sources and the supply started at its value, so that a DC operating point
replaces the power-up. ``bias_ok`` is high after that operating point in
every transient, and the bench fails otherwise. A transistor search at
2.9678 V, 27 C and 1.8 V on the corner's process gives the code. The trip is
then found at that code and at codes 15 and 16 in one transient at the
corner, each in 8 decisions over a 12 mV window at the tap (0.05 mV). The
judged figure is the delta of largest magnitude over those codes. The
model's own search code is printed beside the transistors' and is not
judged.

The figures below are from the ``model`` bench of the CI run of commit
29bc6da, with the comparator extracted and the other blocks from their
schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
     - tt
     - ss_cold
     - ff_hot
   * - Residual offset at the corner
     - offset transient
     - +0.033 mV
     - +0.089 mV
     - -0.028 mV
   * - Residual offset at the trim conditions
     - offset transient
     - +0.033 mV
     - +0.032 mV
     - +0.034 mV
   * - Ratio step from code 15 to 16, at the tap
     - divider sweep
     - 1.534 mV
     - 1.541 mV
     - 1.530 mV
   * - Preamp gain from the tap
     - .ac
     - 37.9
     - 35.6
     - 36.3
   * - Autozero capacitance
     - .ac
     - 1.941 pF
     - 2.177 pF
     - 1.717 pF
   * - kT/C of both capacitors
     - computed
     - 65.4 uV
     - 54.4 uV
     - 75.9 uV
   * - Held on the capacitors
     - .noise, autozero configuration
     - 80.6 uV
     - 60.8 uV
     - 99.8 uV
   * - Compare phase, referred to the tap
     - .noise, compare configuration
     - 74.9 uV
     - 64.0 uV
     - 87.1 uV
   * - Latch, referred to the tap
     - .noise, drawn latch at the start of integration
     - 11.6 uV
     - 13.3 uV
     - 12.4 uV
   * - Input-referred noise
     - model
     - 110.7 uV
     - 89.3 uV
     - 133.0 uV
   * - Code found by the transistor search and by the model, search from
       code 16
     - transient, model
     - 16, 16
     - 16, 16
     - 15, 15
   * - Trip at code 15, transistors and model
     - transient, model
     - 2.972581, 2.972376 V
     - 2.972721, 2.972421 V
     - 2.972299, 2.972256 V
   * - Trip at code 16, transistors and model
     - transient, model
     - 2.968126, 2.967821 V
     - 2.968266, 2.967845 V
     - 2.967704, 2.967711 V
   * - ``model.threshold_delta_mv`` (limit ±1 mV)
     - model less transistors
     - -0.103 mV
     - -0.142 mV
     - -0.015 mV

The model places the trip 0.07 to 0.14 mV below the transistors at tt and
ss_cold. The offset deck drives the tap from an ideal 180 kOhm source, so the
model leaves out the settling of the real tap behind the divider and the mux.
With every tap switch ten times longer (the planted fault below) the delta at
tt doubles, which points to that settling.

Records
~~~~~~~

``make model-records`` runs the model bench at each corner and writes two
records a corner to ``build/model``, with the run that gave the parameters at
the head of each. A failed run or record is written there as FAILED and
makes the target fail.

The threshold yield draws 20000 parts with seed 1. The divider mismatch comes
from the kit's matching constants for the res_high_po body and head, applied
to each of the 156 strips of the divider netlist. The comparator mismatch
comes from simulation: 30 seeds of the model bench's offset deck with the
kit's mismatch on, applied as one draw a part at both the trim conditions and
the corner. Each trim decision carries the corner's input-referred noise.

The records below are from ``make model-records`` on a clean clone of commit
29bc6da, whose model bench runs gave the same figures as the CI run above.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset sigma, 30 seeds
     - 0.251 mV
     - 0.249 mV
     - 0.309 mV
   * - Inside ±5 mV after trim
     - 20000 of 20000
     - 20000 of 20000
     - 20000 of 20000
   * - Error after trim, mean and sigma
     - +0.028, 0.455 mV
     - +0.019, 0.453 mV
     - +0.050, 0.459 mV
   * - Error after trim, least and greatest
     - -1.090, +1.204 mV
     - -0.987, +1.066 mV
     - -1.122, +1.284 mV

The model's search has no memory of the previous cycle, so its codes and
errors after trim stand for a search started from code 16.

The chatter record ramps the tap from 2 mV above the comparator's threshold
to 2 mV below at the found code, one independent decision a 1 us cycle with
the corner's input-referred noise and no hysteresis, seed 1. ``uv`` toggles
about as often as the noise predicts. The chatter band is the tap span from
the first toggle to the last.

.. list-table::
   :header-rows: 1

   * - Tap ramp (rail ramp)
     - tt
     - ss_cold
     - ff_hot
   * - 1 mV/ms (2.97 V/s): toggles, band
     - 115, 0.41 mV
     - 91, 0.38 mV
     - 133, 0.54 mV
   * - 0.1 mV/ms (0.297 V/s): toggles, band
     - 1211, 0.64 mV
     - 983, 0.53 mV
     - 1473, 0.69 mV
   * - 0.01 mV/ms (0.0297 V/s): toggles, band
     - 12577, 0.75 mV
     - 10033, 0.62 mV
     - 15095, 1.01 mV

Planted fault
~~~~~~~~~~~~~

``tests/faults/model_tap_switch_length.patch`` draws and netlists both
devices of every tap switch at ten times their length, so LVS still matches
and the mux path resistance row misses at every corner, which catches it in
CI. In the model bench at tt, on a patched copy of commit d8b4188,
``model.threshold_delta_mv`` moves from +0.016 mV (CI run of 2ed7a00) to
-0.054 mV, still inside its row, because the transistors' trip moves with the
slower tap while the model's blocks do not see it.

Logic
-----

``veedaz_ctrl`` is synthesised, placed and routed on the sky130_fd_sc_hd
library by the stock OpenROAD flow scripts (``make flow``), in a die of 80 by
80 um with a core of 69 by 68 um. The block holds 33 registers and 202 other
cells, of which 9 form the clock tree and 24 buffer the ports or repair hold,
in 2031 um² (43 % of the core with its tap cells).
The flow repairs timing at a slow and a fast corner, which bound the supply
range of 1.7 to 1.9 V and the temperature range of -40 to 85 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Extracted R and C
   * - slow
     - ss_100C_1v60
     - nominal + 10 %
   * - fast
     - ff_n40C_1v95
     - nominal - 10 %

The ``flow`` bench times the routed database again in OpenSTA, one corner at
a time, with parasitics that OpenRCX extracts from the routed wires and a 5 %
derate, early and late, on cell and net delays. The constraints below are
those of the flow. Port delays count from the mean clock arrival at the
registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - ``clk``
     - 1000 ns period, 0.5 ns setup uncertainty, and 50 ns more between
       the two edges for a duty cycle of 45 to 55 %
   * - ``dec``
     - valid 50 ns after the rising edge, sampled on the falling edge
   * - ``trim_en``, ``trim_start``, ``trim_load``, ``trim_in``
     - change 0 to 300 ns after the rising edge (production tester)
   * - ``rst_n``, ``bias_ok``
     - asynchronous, at most 20 ns to the first synchroniser stage
   * - every output
     - valid from the rising edge to 200 ns before the next one, 10 fF load

The figures below are from the ``flow`` bench of the CI run of commit
29bc6da, on the routed layout.

.. list-table::
   :header-rows: 1

   * - Parameter
     - slow
     - fast
     - Limit
   * - Worst setup slack
     - 18.70 ns
     - 19.55 ns
     - at least 0
   * - Worst setup slack of a clocked path (``uv`` to its pin)
     - 247.9 ns
     - 249.0 ns
     -
   * - Worst hold slack (``trim_in`` to the code register)
     - 0.539 ns
     - 0.141 ns
     - at least 0
   * - Clock tree latency
     - 0.61 to 0.68 ns
     - 0.23 to 0.26 ns
     -
   * - Detailed-route violations
     - 0
     -
     - 0

The worst setup slack is that of the 20 ns bound on the asynchronous inputs,
and every clocked path has more than 200 ns to spare.

The logic draws 1.83 uA from vdd at tt (tt_025C_1v80, 1 MHz, extracted
parasitics), from the flow's power report. Every net but the clock toggles
0.1 times a cycle, about the rate of a trim search, which changes about
three of the 33 registers a cycle. The clock network and the registers take
2.9 uW of the 3.29 uW, and leakage is below 1 nW. With the 10.63 uA of
the transistor-level ``current`` bench, the macro draws 12.45 uA, against
the 35 uA limit. The ``current`` bench prints both figures and their sum
(``logic_ua``, ``macro_ua``) in the same CI run.

Measurement code
----------------

The figures of the benches below are computed by the control block of their
ngspice deck in ``benches/``. That code is tested on its own by
``tests/test_benches.py`` (part of ``make test``), which runs the real deck
text with the project's circuits replaced by an ideal stand-in from
``tests/cases/`` (one ``BENCH_standin.spice`` for each bench).
Each stand-in gives an answer that the test computes by hand, close enough to
catch a factor of 2, a swapped edge or a swapped sign. Where a deck keeps the
worst of several values, the test runs the stand-in with unequal values in
both orders. Each bench is also given a broken stand-in, and the deck must then
exit non-zero or leave its figure out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Stand-in and known answer
     - Broken stand-ins
   * - ``overdrive``
     - threshold, cycles to assert and to release
     - comparator with a set offset, whose ``uv`` moves once the overdrive
       integrated over time reaches a set charge, with different charges
       for assert and release in both orders
     - comparator that never flips, ``bias_ok`` low, ``uv`` that never moves
   * - ``current``
     - supply and rail current
     - resistors on vdd and on the rail, and a further current on vdd
       while ``clk`` is high, so that only whole cycles give the answer
     - ``bias_ok`` rising after the averaging window, or never
   * - ``function``
     - errors, code found
     - scripted supervisor that passes every check with code 15 or 16,
       and thirteen variants that each break one check once
     - ``bias_ok`` that never rises
   * - ``noise``
     - gain, compare, autozero and latch terms, total
     - resistors across capacitors, so that each term is kT/C within the
       analysis band, behind ideal gains
     - comparator without gain, capacitor node missing
   * - ``stability``
     - phase margin, unity-gain frequency and dc gain of both loops
     - two-pole differential and common-mode paths, with the loops swapped
       between two runs
     - loop gain below unity, loop with positive feedback
   * - ``settling``
     - bottom-plate error at the latch edge, worst of five edges
     - plate charged through one time constant for taps above vref and
       another for taps below, in both orders, with the tap pulled down
       while phi2 is high, at 50 and 45 % duty and with ``tight=1``
     - clock that never crosses half of vdd, bottom plate missing
   * - ``startup``
     - settling time to 5 %, ``bias_ok`` time and current
     - exponential start after a set delay, with a 20 % dip before or
       after it settles
     - no current, reversed current, ``bias_ok`` that never rises
   * - ``powerup``
     - ``uv`` margin from 1.6 V on, ``bias_ok`` time, errors
     - ``uv`` a set drop below vdd with a later dip, the smallest margin
       falling at 1.6 V in one run and in the dip in the other
     - ``uv`` dipping below half of vdd, ``dec`` high at the end,
       ``bias_ok`` that never rises

The tests run ngspice with the kit's ``ngbehavior=hsa`` setting and put the
run's parameters after the deck's own, as the sign-off runs do.

The tests found three faults in that code, each now mended: ``current`` and
``function`` printed their figures when ``bias_ok`` never rose, the
``noise`` deck referred the latch term to ``vin3``, half of the latch's
differential input, and the ``stability`` deck read a margin of about
245 degrees from a loop with positive feedback at dc. The gate cutting of
``benches/opencore.py`` and the flicker weighting of ``benches/noise.py``
have tests of their own (``tests/test_opencore.py``,
``tests/test_noise_weighting.py``), as do the model, the flow bench and the
trim and logic scripts.

Layout
------

The comparator core is drawn by ``layout/comparator.tcl`` in Magic from the
kit's devices, in 104 by 100 um. The two 2 pF capacitors sit side by side in
one frame at the bottom, with the same neighbours on every side. Above them
the switches form a row mirrored about the input pair's axis, each feedback
switch as an outer and an inner gate on a shared middle column with its hold
device on the outer side, and the preamp reset beyond the supply column. Then
come the tail mirror, the input pair as an ABBA common centroid with a dummy
at each end and an output clamp beyond each dummy, the loads, and the latch with its set and reset halves mirrored. The
common-mode sense resistors (res_high_po_0p35, drawn as the kit's serpentine)
and their capacitors stand on either side. ``signoff/comparator.toml`` passes
DRC in the kit's KLayout deck and in Magic, matches the schematic in netgen,
and meets its own row (no wrong decision in eight cycles at ±2 and ±20 mV) at
every corner. The capacitance-only extraction adds 554 fF of wiring.

.. image:: plots/comparator_layout.png

The divider is drawn by ``layout/divider.tcl`` in 41 by 128 um. Its 24 unit
strips (res_high_po_0p69, 69.2 um) stand in one array in one orientation,
R_top and R_bot interleaved in the pattern T B T so that both strings share
one centroid, with a dummy strip at each end. The trim column lies on the
east edge: the two contact segments, then 31 trim steps, each one
res_high_po_2p85 strip of 2.41 um, between dummy steps, at a tap pitch of
3.6 um. The taps leave the east edge on met2 at that pitch.

.. image:: plots/divider_layout.png

The tap mux is drawn by ``layout/tapmux.tcl`` in 24 by 116 um and abuts the
divider's east edge at the same 3.6 um pitch. Each row holds its transmission
gate beside its tap, then its inverter and select gate, and neighbouring rows
are mirrored to share a supply rail. ``vtap`` is one met3 bus beside the
switches, leaving by one met2 run to a pin on the east edge; the predecode
stands east of the select lines.

.. image:: plots/tapmux_layout.png

The bias is drawn by ``layout/bias.tcl`` in 93 by 58 um. The pfet mirror
units stand in one row with a dummy at each end, the multiplier's nfets side
by side, and the beta resistor and the detector's resistor each as one block
of identical res_high_po_0p35 segments between dummies. ``ibias`` and
``bias_ok`` leave the north edge at its west end.

.. image:: plots/bias_layout.png

Each drawn block has its own configuration of kind analog
(``signoff/divider.toml``, ``signoff/tapmux.toml``, ``signoff/bias.toml``):
DRC in the kit's KLayout deck and in Magic, an LVS match in netgen, and rows
on the block alone on its capacitance-only extraction. Their figures are
below, from the clean-clone CI run of 2ed7a00.

.. list-table::
   :header-rows: 1

   * - Block row
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - Divider, worst step error
     - +2.29 %
     - +3.96 %
     - +0.89 %
     - ±5 %
   * - Divider, codes 0 and 31 from the trip ratio, nearer
     - 15.85 steps
     - 16.00 steps
     - 15.55 steps
     - at least 15.5 steps
   * - Tap mux path resistance, codes 0, 16 and 31
     - 9.5 kOhm
     - 19.7 kOhm
     - 4.5 kOhm
     - at most 50 kOhm
   * - Tap mux code-to-tap selection errors
     - 0
     - 0
     - 0
     - 0
   * - Tap mux capacitance on ``vtap``, with devices
     - 58.3 fF
     - 59.6 fF
     - 56.6 fF
     - at most 65 fF
   * - Bias start-up, to within 5 %
     - 1.5 us
     - 1.7 us
     - 1.2 us
     - at most 10 us
   * - Bias output current
     - 1.00 uA
     - 0.72 uA
     - 1.32 uA
     - 0.6 to 1.5 uA

The bias also runs at sf_cold, where start-up takes 2.8 us and the current is 0.70 uA. From the
extractions, the 32 tap lines with their taps hold about 76 fF in the divider
and 43 fF in the mux (119 fF against the plan's 60 fF, open in
``signoff/pending``), and ``vtap`` 58 fF in the mux, 16 fF in the comparator
and an estimated 5 fF of route between them.

Limitations
-----------

``uv`` keeps its last value when ``clk`` stops. A clock-activity monitor is
planned. Decisions are independent from cycle to cycle, so while the tap is
within a few tenths of a millivolt of the trip ``uv`` toggles from cycle to
cycle. The model's chatter record puts the band at 0.4 to 1.0 mV at the tap
for rail ramps of 3 to 0.03 V/s (see Model). No hysteresis is applied in
this revision.

The noise estimate at ff_hot lies at the stretch row's 150 uV. It rose by
about 18 uV when the preamp's output time constant was cut from 150 to 60 ns
so that the tap settles at the cold corners (see the design failures).
