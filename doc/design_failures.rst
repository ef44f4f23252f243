Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
schematic simulations at the corner named.

Divider centring
----------------
The first divider, with equal trim and centring segments, put the midpoint of
taps 15 and 16 at 0.99949 V for a 2.970 V rail at tt, and its steps at
1.539 mV. The unit resistors had been sized from the sheet resistance alone,
so the contact heads of the short segments were left out of the ratio. The
centring segments were lengthened to 3.0 um and the units retuned to 69.55 um,
which gives 0.9999975 V and 1.4774 mV a step.

Preamp common mode
------------------
With pfet_01v8 loads (W=4, L=2) the self-biased output common mode sat at
0.57 V at tt and 0.50 V at ss_cold, because the load threshold is about 1.0 V
at L=2. The tail was left with 7 to 70 mV and the pair out of saturation.
The loads became pfet_01v8_lvt, which sets the common mode at 1.04 V (tt),
0.78 V (ss_cold) and 1.29 V (ff_hot), with 0.18 V on the tail at ss_cold.

Switch on-resistance
--------------------
The first switch (0.84 um nfet and pfet) reached 24.4 kOhm at ss_cold near
0.95 V, where the two devices hand over. Widening to 1.0 um nfet and 1.5 um
pfet gives 14.2 kOhm.

Phase generator gaps at ff_hot
------------------------------
The first delay elements gave a 10.7 ns non-overlap gap and a 5.3 ns phi1e
lead at ff_hot, on the limits. Longer starving devices (9 and 6 um) and larger
capacitors (4.5 and 3.5 um) give 17 ns and 8.5 ns there.

Logic never reset in the whole-circuit benches
----------------------------------------------
The first whole-circuit deck released ``rst_n`` at 2.5 us and started ``clk``
at 3 us. The co-simulated logic saw ``rst_n`` low from time zero with no edge,
so its asynchronous reset never ran, and the outputs stayed unknown. The
benches now run the clock for two edges before releasing reset at 4.5 us,
as the reset pin requires of the system.

Comparisons in ngspice control scripts
--------------------------------------
``let code = (c0 > half) + ...`` failed with "ambiguous output redirect",
because ngspice reads ``>`` in a command line as a redirection. The benches
use ``gt``, ``lt`` and ``ne``.

Noise held on the autozero capacitors
-------------------------------------
The first noise bench integrated the bottom-plate nodes alone and found
227 uV at tt, the kT/C of the 38 fF plate parasitic. The charge frozen when
phi1e opens is set by the voltage across each capacitor, so the bench now
integrates the difference of the two capacitor voltages, 81 uV at tt.

Latch state loading its inputs
------------------------------
A NAND SR latch placed directly on the StrongARM outputs loaded the two sides
differently according to its stored state, so a +2 mV input was decided
wrongly after a large negative one. Inverters now buffer both outputs into a
NOR latch, and the two sides see the same load whatever is stored.

Latch offset
------------
An input pair of W=1, L=0.5 gave 12 mV sigma in mismatch runs, worse than the
Pelgrom estimate. W=2, L=0.5 gives 8 mV sigma, 24 mV at 3 sigma against the
30 mV budget.

Bias start-up
-------------
A start-up kick sensed on the slow nb node released too late and drove the
bias current to 3 to 5 times its final value, and ``bias_ok`` rose during the
overshoot. A start-up pull-up gated by ``bias_ok`` left a stuck zero-current
state whenever the detector node stayed high, and a transfer device from pb to
nb latched the cell at 3 uA with nb near 0 V. The kick now fades with the
unabsorbed pull-up current, the detector is held low while kicking, a delay
follows it, the pull-up is always on and gated by nb, and the transfer device
is gone. A PMOS of W=2, L=8 in the detector put its trip near the final
current under mismatch, and one sample in 20 never tripped. W=1, L=16 and a
resistor ratio of 37/31 move the trip to about 0.9 of the final current.

Mirror ratio with folded devices
--------------------------------
A PMOS of W=8 with nf=4 mirrored 3.45 times instead of 4. The bias mirrors
use four separate nf=1 devices.

Co-simulation output delay
--------------------------
With the d_cosim default of 1 ns, a run at a 10 ps step stopped with
"timestep too small" where a logic output changed. The output delay is 100 ps.

Co-simulation time reversal
---------------------------
The whole-circuit benches stopped with "time reversal ... in Icarus Shim VPI"
near falling clock edges, once in every 20 to 40 us of simulation. d_cosim
cannot take back a time step, and with a 100 ps input bridge delay the step
that carried a clock event into Icarus was sometimes rejected afterwards. An
input delay of 1 ps keeps that step tiny, and the benches of the whole circuit
ran through without it.

Comparator decisions after a large input with a stand-in latch
--------------------------------------------------------------
An early successive-approximation trip search, run with a stand-in latch before
the latch cell existed, decided low on every trial after the first large
negative input, although the preamp output was 6 to 8 mV positive. The stand-in
latch held its state through small inputs. With the latch cell the search
agrees with a constant-rail run to 0.07 mV at the tap.

uv low at power-up in simulation
--------------------------------
In the first whole-circuit runs ``uv`` read 0 from power-up until the first
clock edge in reset. ``rst_n`` was low from time zero, so the co-simulated
logic never saw the falling edge that runs its asynchronous reset, and its
outputs kept d_cosim's initial 0. The ``function`` bench now gives the
power-on reset a falling edge at 5 ns, as a reset that falls from unknown
would, and checks ``uv`` high from the end of the supply ramp.

Tap settling behind the tree mux
--------------------------------
The first tap mux was a five-level binary tree of transmission gates. In a
tree every internal node has one closed switch towards some tap, and the trim
taps are joined by 404 Ohm segments, so the capacitance of the whole tree hung
on the tap node: 0.64 pF at ``vtap`` against a budget of 130 fF. At tt the
Cp bottom plate was still 2.3 mV short of a 100 mV tap step at the latch edge.
The mux is now one switch a tap, of minimum LVT devices, with a predecoded
NOR select for each. The divider and mux together show 0.13 pF, and the error
fell to 0.165 mV.

The rest came from the preamp input pair (W=10, L=2). Its gate capacitance
sits in series with Cp on the tap, and when the outputs slew after the reset
the gate-drain capacitance kicks the top plate and, through Cp, the tap. An
input pair of W=5, L=1 keeps the same W/L and operating point, and the error
at tt is 0.031 mV. The DC gain falls to 39 at ff_hot, and the compare-phase
noise rises because of the smaller gate.

Trim step of 1.485 mV
---------------------
The trim segments were sized at 0.05 % of the whole divider rather than
0.15 % of the tap, so the ladder gave 1.456 to 1.518 mV a code over the
corners and the trim covered about 2.3 % either side against 2.4 %. The
segments were resized for 1.52 mV at tt, which keeps codes 0 and 31 at
least 15.5 steps from the trip ratio at every corner.

Resizing alone left a spread of ±1.5 % between corners, because 2.85 um
segments and 0.69 um units have different contact heads and width bias. Units
of the 2.85 um width removed the spread (1.512 to 1.523 mV) but held 17 times
the poly area, and the distributed capacitance of the string left the Cp
bottom plate 0.83 mV from the settled tap at tt. A ``mult=4`` on the kit's
res_high_po did not put four strips in parallel in ngspice (the step grew
with the segment length as for one strip). Each trim and centring segment is
now four separate 0.69 um strips, which track the units to +0.45 % and
-0.2 % over the corners and keep the string's area. The ladder gives 1.520
to 1.521 mV at tt (``trim`` bench, schematic).

Trim span at the ss_hot crossing
--------------------------------
With trim segments of 2.40 um, the crossings run put code 31 of the ss_hot
crossing (ss, 1.7 V, 85 C, high resistors) 15.498 steps of 0.15 % above the
trip ratio, short of the 15.5 that the trim needs. The steps there were
1.506 mV and the midpoint of codes 15 and 16 sat 0.1 mV low. The segments
were lengthened to 2.43 um and the centring segments shortened to 2.49 um,
which gives 1.533 mV a step at tt and at least 15.63 steps at every corner
and crossing (``trim`` bench, ladder run, schematic of the divider and the
tap mux).

phi2 open while the latch decides
---------------------------------
phi2 fell 0.3 to 0.4 ns after ``lc`` rose at tt, so the charge of the two
phi2 switches reached the bottom plates while the latch was still resolving.
A falling-edge delay on the clock now holds phi2 until 7.9 ns (ff_hot) to
20.5 ns (ss_cold) after ``lc``, against a latch decision of 2.1 to 3.2 ns on
a 2 mV input (``phasegen`` and ``latch`` benches, schematic).

Power-up bench without a logic reset
------------------------------------
The first power-up deck scaled the reset pulse with the ramping supply. At
5 ns the supply was a few millivolts, so the pulse never crossed the
co-simulation threshold, the logic never reset, and ``uv`` read 0. The pulse
that gives the logic its reset edge is now at the full supply level, as in the
``function`` bench, and only the release follows vdd.

Tap settling at ss_cold and ff_hot
----------------------------------
With 55 % clock duty the Cp bottom plate misses the settled tap by more than
0.1 mV at the latch edge. The causes were traced in schematic runs of the
``settling`` deck:

* At ss_cold the preamp outputs are still moving at the latch edge (their
  time constant is about 150 ns), and the input pair's gate-drain
  capacitance couples that motion into Cp and the 250 kOhm tap source
  (0.141 mV, schematic).
* At ff_hot a 100 mV tap step below vref drives one output to the rail, and
  the subthreshold current of the open feedback switch's LVT pfet flows into
  the tap through Cp (1.07 mV, schematic).

Three attempts were recorded, none adopted:

1. Neutralisation devices (W=2.5, L=1, drain and source on the opposite
   output) on each preamp input: 0.135 mV at ss_cold, 55 %.
2. A 200 kOhm resistor in series with the Cm phi2 switch, so that both
   bottom plates see a similar source: the differential error grew to
   0.142 mV at ss_cold, 55 %.
3. Feedback switch variants. An NMOS-only feedback switch gave 0.016 mV at
   ff_hot, 55 %. It was not adopted, because at ff with a 1.7 V supply it
   would pass the 1.29 V output common mode with about 0.4 V of gate drive
   before body effect, a case that was not simulated. A regular-threshold
   pfet in the switch cell gave 976 kOhm at ss_cold (``switch`` bench),
   against 20 kOhm.

The extracted comparator adds coupling between its outputs and inputs. With
the core extracted and 50 % duty the error is 0.089 mV at tt, 0.136 mV at
ss_cold and 1.477 mV at ff_hot (CI run of commit 25b8f87), and at ss_cold with
55 % duty 0.302 mV (``make review`` at commit a182ea4). A stack of two
pfets in the feedback switch, which would cut the ff_hot leakage, is the next
candidate.

Leaf schematics written by a program
------------------------------------
Every leaf schematic was placed by a script from a Python description, with
a net label on every pin, so no cell could be read from its drawing and the
reasons for the sizes lived beside the schematics. Each cell is now drawn by
hand with wires, and the reason for each size stands beside its device. The
divider and the tap mux use vector instances (``RS[0..30]a`` between
``t[1..31]`` and ``t[0..30]``), which keep the old net and instance names.
The script and the descriptions are removed.

Each new netlist was compared with netgen against the netlist of the same
cell before the redraw (the divider after its strip change, the phase
generator after its hold delay). Every cell matched uniquely, with equal
pin lists:

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Nets
   * - divider
     - 156
     - 34
   * - tapmux
     - 331
     - 173
   * - bias
     - 103
     - 17
   * - driver
     - 5
     - 5
   * - azcap
     - 2
     - 3
   * - preamp
     - 18
     - 12
   * - latch
     - 33
     - 17
   * - switch
     - 2
     - 6
   * - phasegen
     - 99
     - 47

The tap mux's vector instances write its devices in a new order, which moves
the ``settling`` figure by 1 uV at tt. The predecode nets of the tap mux were
renamed (``pa_b0`` for ``pa0_b``), because xschem cannot expand a bus name
with a suffix after its index. After the comparison the phase generator lost
its ``ck`` inverter, which the hold delay had left without a load.

CI over its CPU budget
----------------------
The first CI run with the comparator extracted took 111 CPU minutes against
90. Extraction had made every bench that holds the comparator slower, and the
threshold searches used 15 decisions where 11 resolve the trip to 23 uV at
the tap. The searches of the ``offset``, ``overdrive`` and ``trim`` benches
now take 11 decisions and start 4 us earlier, the offset deck steps at up to
2 ns and the trim ladder loads one code a cycle. At tt the offset sample
moved by 0.2 uV and the threshold error by 10 uV.

The KLU solver was tried first and dropped. At ``reltol=1e-4`` the supply
current of the ``current`` deck at tt came out at 10.63 uA in the sign-off
runs (with and without KLU) and at 11.04 uA in a scratch copy of the same
deck with the default solver, while both solvers gave 11.04 uA at
``reltol=1e-5``. The cause of the scratch difference was not found, so the
supply current figure is known to about 4 %, far inside its 35 uA limit.

Stability bench on the drawn core
---------------------------------
The ``stability`` bench opens the autozero loop at the preamp inputs, between
cells, which the extracted core no longer allows. A version that held the
core's feedback switches open and closed the loop through a bench switch
from each output (opened with an inductor and driven through a capacitor)
read 71 deg at 21.7 MHz at tt, against 103 deg at 5.3 MHz from the cells.
The break sat where the injection source drives Cp, so the outputs lost
their 2 pF load and the reading was not the loop's. The bench stays on the
schematic cells, and the case stands in ``signoff/pending``.

The bench now reads the extracted core itself. ``benches/opencore.py`` makes
a copy of the extracted subcircuit in which the gates of the input pair (and,
for the common-mode loop, of the loads) move to new ports, and leaves a
replica of each cut device on the old net, with its drain and source on
ideal copies of their voltages, so that the net keeps its gate and Miller
load. The loop is then opened there with an inductor and driven through a
capacitor, as in the cells' bench. At tt the autozero loop reads 102 deg at
5.0 MHz, against 103 deg at 5.3 MHz from the cells. The common-mode loop is
opened in the compare phase, where the outputs drive the latch alone (the
cells' bench held that phase too); it reads 85 deg at 28 MHz against 80 deg
at 55 MHz from the cells, because the core's wiring loads the outputs. In
the autozero phase the 2 pF through the feedback switches brings it to
1.5 MHz and 98 deg.

Latch noise term
----------------

The latch term of the noise bench, moved to the drawn latch by the same gate
cutting, first read 1.78 V at the input at ss_cold and 160 mV at ff_hot. The
extracted latch is not exactly symmetric, and the operating point settled on
one side of the regenerative pair. An inductor between the two outputs held
them together at dc, and the term read 3.48, 5.44 and 2.87 mV at tt, ss_cold
and ff_hot, against 3.56, 5.41 and 2.97 mV from the latch cell.

The tests of the noise bench's measurement code then showed that the term
was referred to ``vin3``, which drives each latch input by half the
differential voltage, so it read low by a factor of 2. With that mended, the
total was 214 uV at tt, 318 uV at ss_cold and 206 uV at ff_hot, and the
noise row failed at ss_cold. In scratch runs at ss_cold the term fell from
306 to 222 uV at the tap with every device of the StrongARM stage twice as
wide, and to 195 uV three times as wide, but rose to 582 uV with only the
input pair twice as wide. No latch gets noisier from a stronger input pair.
At the balance point the input pair sat in triode with 10 mV across it and
the regenerative pair gave most of the noise, which is the state after the
decision, not the one in which noise sets it. The term is now taken at the
start of the integration phase, with ``lc`` high and the outputs and the
input pair's drains held at vdd by inductors, so the pair is in saturation
and the regenerative pair is off. It reads 439, 474 and 450 uV at the
latch's input (12, 13 and 12 uV at the tap). The input pair's own thermal
noise, 8kT/gm over the same 500 MHz with gm = 296 uS at tt, accounts for
240 uV of it. The total is 111, 89 and 133 uV at tt, ss_cold and ff_hot.

Figures printed over a dead bias
--------------------------------

The tests of the benches' measurement code found that the ``current`` and
``function`` decks printed their figures when ``bias_ok`` never rose: the
current was averaged from a measurement that had failed, and the function
deck skipped its first check and printed 0 errors. Both decks now preset
those measurements, check them and exit with an error. The figures of the
real circuit at tt were the same before and after (10.626 and 4.084 uA,
0 errors). The ``stability`` deck, which read a margin of about 245 degrees
from a loop with positive feedback at dc, now fails when the loop's phase
at dc lies outside ±90 degrees.

Flow CPU time
-------------

The first runs of the OpenROAD flow cost several CPU minutes for a block of
235 cells, because idle OpenMP threads spin. Global placement alone took
157 CPU seconds on 8 threads for about 2 s of work. The flow now runs with
``OMP_WAIT_POLICY=passive``, and ``make flow`` costs about 2 CPU minutes,
half of it in pin access, which the flow runs once for global and once for
detailed routing.

Trim ladder after the capture repair
------------------------------------

Once ``trim_in`` is taken once per ``trim_load`` pulse, the ladder of the
``trim`` bench, which held ``trim_load`` high and changed ``trim_in`` every
cycle, would load only its first code, and a pulse per code would take four
cycles a code. The ladder now holds the logic in reset, where ``trim_in``
reaches the tap mux through the logic at once. Its first run still set each
code 0.4 us before the clock edge, as the code register had needed, so every
reading showed the next code (code 0 at 14.82 steps and a step of 0 mV from
code 30 to 31). Each code is now set 50 ns before its cycle, and the steps at
tt are 1.533 to 1.534 mV, as before.

Tap settling mended in the circuit
----------------------------------

Copies of the ``settling`` deck, run by hand at ss_cold and ff_hot with the
waveforms of the preamp's outputs and inputs written out, separated three
causes.

* At ff_hot the 1.48 mV came from the open feedback switch's lvt pfet, whose
  output end sat at the rail after a 100 mV step down. The feedback switch is
  now the ``fbswitch`` cell: two gates in series, with the middle held at
  ``vref`` through phi2 by a long nfet, so the inner gate sees neither a gate
  drive nor a drain-source voltage. With the schematic comparator the error
  at ff_hot fell from 1072 to 5 uV. Two gates alone, without the hold, gave
  17 uV in the 500 ns of phi2, but their leakage at dc is that of one gate
  (78 nA at ff_hot in the ``switch`` bench), because the middle charges up to
  the rail in time, so the hold stays.
* At ss_cold a 100 mV step drives one output to 0.25 V, which puts that side
  of the input pair in triode. The gate charge that this releases kicks the
  tap by about 4 mV while the outputs slew, and 200 ns of the tap's 54 ns time
  constant leave 0.11 mV of it at the latch edge (extracted core, 50 % duty).
  A diode-connected nfet from each output to the other now clamps the
  outputs to about 0.6 V apart, which keeps the pair in saturation: 54 to
  9 uV (schematic).
* At ss_cold a 10 mV step leaves the outputs still moving at 0.15 V/us at the
  latch edge, and the motion reaches the tap through the pair's gate-drain
  capacitance and, in the extracted core, through 1.6 fF between each gate
  route and the opposite output's column. The common-mode bypass capacitors
  of the preamp went from 10 x 10 to 6 x 6 um, which brings the output time
  constant from about 150 to 60 ns, and the redrawn switch row puts the
  middle of the feedback switch between the two routes (0.73 fF left). The
  cost is noise: the estimate rises from 89 to 103 uV at ss_cold and from 133
  to 151 uV at ff_hot, inside the 250 uV row. The stretch row, 150 uV, is
  missed at ff_hot by 1 uV, and it gates nothing.

With the core redrawn and extracted the worst errors were 63 uV at ss_cold,
98 uV at ss_cold with 55 % duty and 35 uV at ff with high resistors, 1.7 V
and 85 C (it was 3.4 mV there), each read 1 ns before the clock edge.

The figure read at the clock edge itself at ff_hot was 57 uV. There the
phase generator is fast enough that ``lc`` starts within the step that holds
the edge, and the interpolated reading takes in part of the latch's own
kickback, which is not tap settling. The ``settling`` deck therefore reads the
plate 1 ns before the clock edge, which the tap's 54 ns time constant does not
notice.

Offset deck on the analog top
-----------------------------

With the divider and the tap mux in place of the 180 kOhm source, one offset
sample cost 2.3 times the CPU of the old deck (49.6 against 21.9 s side by
side at tt), because the mux's 338 transistors triple the cost of every
solver iteration. The search now takes one warm-up cycle and 8 decisions over
4 mV either side of vref, against 2 and 11 over 16 mV, which still resolves
the offset to 16 uV. A sample outside 4 mV would by itself put the 3-sigma
figure of 30 samples above the 2 mV limit. Larger time steps (a 5 ns cap
moved samples by up to 11 uV), KLU and ngspice's bypass option were tried and
not kept. In the first clean-clone CI run of the change the 30 samples at
tt alone took 1953 s, which put the offset row on course for more than 60 of
CI's 90 CPU minutes. The deck therefore keeps the comparator, bias and phase
generator fed through the divider's 180 kOhm Thevenin source, with the new
search and the wait for ``bias_ok``, and the analog top for this deck stands
in ``signoff/pending``. The tap through the real divider and mux also read a
systematic 0.59 mV at tt without mismatch, 0.35 mV more than through the
180 kOhm source. The wire estimates account for 6 uV of it, and the rest was
not traced.

The tap settling fault (tap switches ten times long) reran the ``settling``
bench at every corner once the settling row held all three, about 10 CPU
minutes. It is now caught by a row of its own block, the mux path resistance
at codes 0, 16 and 31 (``tapmux`` bench, a dc run of seconds), against the
50 kOhm that the settling budget allows.

Settling at 55 % duty and the worst step
----------------------------------------
At 55 % duty, ss_cold, with the comparator extracted and the other blocks
schematic, the Cp bottom plate missed the tap by 0.101 mV in the ``settling``
bench, whose steps were 10 and 100 mV. A copy of the deck with 15, 20 and
30 mV steps gave 0.150, 0.191 and 0.059 mV: near 20 mV the preamp outputs
are still ramping towards the clamp at the latch edge, and the ramp couples
through the input pair's gate-drain capacitance into the top plate and out
through Cp into the tap's 200 kOhm. The 100 mV step, which charge sharing
makes the worst case for plain RC settling, gave only 35 uV. The bench now
steps the tap by 10, 20 and 100 mV either way.

Three repairs were simulated on copies of that deck. Cross-coupled capacitors
from each output to the opposite input (neutralisation) brought the 20 mV
error to 30 uV with ideal 2 fF capacitors, and to 98 uV with a 2.5 um dummy
nfet a side, whose overlap gives less. Smaller common-mode bypass capacitors
on the preamp outputs (3 by 3 um instead of 6 by 6 um) halved it to 96 uV.
Then the divider was drawn, and its extraction alone took the 100 mV step to
146 uV and the 20 mV step to 269 uV, because the tap lines and the poly of
the unit strings add about 100 fF to the tap. No capacitance change within
the rail-current row could recover that, so the compare phase was given more
of the cycle instead: a timing stage in the phase generator now ends autozero
a fixed time after the rising clock edge (297 ns at ss_cold, 187 ns at tt,
123 ns at ff_hot), or at the falling edge if that comes first, and the
compare phase lasts 611 to 842 ns at any duty. With the comparator, divider,
tap mux and bias all extracted, the deck that ``signoff sim`` wrote for
``settling`` at 55 % duty then gave 0.042, 0.004 and 0.003 mV at ss_cold, tt
and ff_hot, so neutralisation was not added.

Timing stage model bins
-----------------------
The phase generator's first timing stage used a starving pfet of W 0.42 um
and L 24 um, which is outside the kit's model bins, and then L 20 um, whose
bin fails BSIM4's parameter check at ss (a negative Pclm), so every ss run
stopped. It is W 0.5 um and L 20 um, the bin that the bias's start-up device
already uses, with a 10 by 10 um timing capacitor.

Benches that read vtap during the cycle
---------------------------------------
``settling`` read the settled tap at the end of the clock's high phase, and
``offset`` read the tap 200 ns after the latch edge, both assuming that
autozero, with vtap off the capacitor, lasts the whole high phase. With the
timing stage those reads fall in the compare phase at tt and ff_hot, where
vtap is on the plate: the settling figure at tt read 0.416 mV. Both benches
now take the tap's unloaded ratio from the operating point, where no current
flows into vtap, and use it times the rail at the divider's pin.

Offset search window at ff_hot
------------------------------
Once the bias's wire estimates left, ``bias_ok`` was already high at the
operating point at ff_hot, so the offset search began at the first clock
edge, while the vref pin was still 6 mV off its source behind 1 kOhm and
100 pF. The search window was centred on that pin, missed the threshold, and
the run stopped with "the comparator never decided both ways". The window is
now centred on the reference source.

Offset through the two tap sources
----------------------------------
The 0.35 mV by which the offset search through the real divider and mux read
above the 180 kOhm Thevenin source at tt was not traced on the old timing.
With the longer compare phase and both decks reading the tap's unloaded
value, the ``make review`` rows ``offset_source_thevenin`` and
``offset_source_top`` read 0.207 and 0.237 mV at tt without mismatch at
commit 2ed7a00 (the divider, tap mux and bias extracted), so the Thevenin
source stands for the drawn blocks within 0.030 mV and the ``offset`` row
keeps it for CPU time.

Autozero time at ff_hot
-----------------------
The timing stage leaves 123 ns of autozero at ff_hot. Without mismatch the
offset there moved from 0.257 to 0.176 mV against autozero over the whole
high phase, and at ss_cold and tt by less than 0.004 mV. The shift is
systematic and small against the threshold rows, so the timing was kept.
Mismatch samples can't be compared across such a change: adding the stage's
devices changes the order of ngspice's random draws, and a sample of the same
number is another part.

Tap lines of the drawn divider
------------------------------
The first drawn divider, four 0.69 um strips a trim step at a 3.6 um tap
pitch, gave 93.6 fF on its 32 tap lines, against the plan's 60 fF for the
lines with their taps, because each tap joins eight contact heads. One
2.85 um strip a step brought it to 76.2 fF, with the step within 0.05 % of
the old one at tt. The heads' area follows from the step resistance, whatever
the number of strips, so the budget can't be met without smaller steps. The
drawn tap mux adds 43 fF (its switch junctions and metal), 119 fF in all. The
budget stays open in ``signoff/pending``; the settling it protects is met.
With the 2.85 um strips the span at ff_hot fell from 15.80 to 15.55 steps,
and the ladder's worst step through the whole circuit at ss_cold rose to
+4.81 % against the row's 5 % (clean-clone CI run of 2ed7a00), because their
contact heads track the 0.69 um units by about 1.2 % over the corners. Both
rows are met with little margin.

bias_ok during the supply ramp
------------------------------
With the bias extracted, ``bias_ok`` follows vdd to 0.83 V during the ramp at
tt before its detector's inverter has supply enough to hold it low (0.76 V on
the schematic), against the benches' threshold of half the final vdd, 0.9 V.
The logic is held in reset until vdd passes 1.6 V, so no decision is taken on
it, but the margin is thin and stands in ``signoff/pending``.

Latch reset inside the cycle
----------------------------
The first timing stage also ended ``lc`` early, so the latch reset 123 to
360 ns after the rising edge instead of on the falling edge. In the
``function`` run at ff_hot ``dec`` then fell about 5 ns after ``lc`` in some
cycles with the rail at 3.3 V, although the latch had decided high with
0.84 V across its inputs, and the logic sampled the wrong level on the
falling edge: two function errors, and the model bench's transistor search at
ff_hot ended at code 19 (5.08 mV from the model). ``lc`` now follows ``clk``
itself, so the latch resets on the falling edge as before and the logic
samples ``dec`` at that edge. The function run at ff_hot then gave no error
(code 15), and the settling figure at ss_cold moved from 0.042 to 0.045 mV.
Why the output latch can flip when the comparator resets was not found, and
``dec`` is only known to hold until the falling edge; that stands in
``signoff/pending``.
