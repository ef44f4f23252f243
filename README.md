# Veedaz

Veedaz is a trimmed undervoltage supervisor, a hard macro for a SKY130
power-management chip. It watches a 3.3 V rail and asserts `uv` while the rail
is below 2.970 V, to ±0.5 % after a production trim, from a 1.7 to 1.9 V
always-on supply between -40 and 85 C. It runs from a 1 MHz clock and compares
against a 1.0 V reference supplied by the system.

A res_high_po divider scales the rail so that the trip lands on the reference.
A 5-bit tap trim in 0.15 % steps, found once by a binary search in the control
logic, removes the divider and comparator errors. The comparator is a fully
differential preamp, autozeroed every cycle against the reference on two 2 pF
MIM capacitors, followed by a StrongARM latch.

```
vrail ── R_top ── t31 · · · t0 ── R_bot ── vss         divider, 808 kOhm
                   └── tapmux ◀── trim_code[4:0]
                          │ vtap
  vtap ── φ2 ──┬── Cp ══ gp ──┬── preamp ── op, om ── latch ◀── lc
  vref ── φ1 ──┘              └── φ1e ── om             │
  vref ── φ2 ──┬── Cm ══ gm ──┬── (pr shorts op, om)    └── dec ──▶ veedaz_ctrl ──▶ uv, trim_*
  vref ── φ1 ──┘              └── φ1e ── op
  clk ── phasegen ── φ1, φ1e, φ2, pr, lc       bias ── ibias, bias_ok ──▶ veedaz_ctrl
```

## Results at tt

Typical process, 1.8 V, 27 C, from the clean-clone CI run of commit 2ed7a00
(`.ci/run`). Every configuration ended SIGNOFF PASS (`veedaz`, `comparator`,
`divider`, `tapmux`, `bias`), but the run printed 120.2 CPU minutes, over the
90 allowed (131.6 in the clean-clone run of 50c8b88 and 155.5 in that of fd20a4e, which changed documents only, with the same verdicts), which stands in `signoff/pending`. The comparator core, divider,
tap mux and bias are drawn and simulated from their capacitance-only
extractions (view "blocks extracted"). The phase generator and the output
drivers are schematics with junction areas and estimated wire loads, and the
blocks are joined by estimated wires in the analog top.

| row | figure at tt | limit | bench | view |
|---|---|---|---|---|
| function_typical | 0 errors, code 15 found, search from code 5 | 0 errors | `function` | blocks extracted |
| threshold_error | -0.55 mV at the tap, code 16, search from code 16 | ±5 mV | `trim` | blocks extracted |
| offset | 0.81 mV, mean and 3 sigma of 30 samples | 2 mV | `offset` | comparator and bias extracted, tap through the divider's Thevenin source |
| noise | 124 uV rms (estimate from .noise) | 250 uV rms | `noise` | blocks extracted |
| overdrive_assert | 1.52 cycles | 2 cycles | `overdrive` | blocks extracted |
| overdrive_release | 1.52 cycles | 2 cycles | `overdrive` | blocks extracted |
| supply_current | 11.4 uA, and 13.2 uA with the logic's 1.8 uA from the flow's power report | 35 uA | `current` | blocks extracted, logic routed |
| rail_current | 4.08 uA | 5 uA | `current` | blocks extracted |
| autozero_loop_phase_margin | 103 deg | 60 deg | `stability` | comparator extracted |
| cmfb_loop_phase_margin | 86 deg | 45 deg | `stability` | comparator extracted |
| bias_startup | 1.5 us (2.8 us at sf_cold in `bias.toml`) | 10 us | `startup` | bias extracted |
| tap_settling (project row) | 0.003 mV at 55 % duty, and 0.046 and 0.003 mV at ss_cold and ff_hot | 0.1 mV | `settling` | blocks extracted |
| autozero_time, compare_time (project rows) | 187 and 759 ns | at least 100 and 550 ns | `phasegen` | schematic |
| phi2_hold and the other phase rows (project rows) | 12.1 ns past `lc` | 6 ns | `phasegen` | schematic |
| comparator errors (`comparator.toml`) | 0 wrong decisions, DRC clean, LVS match | 0 | `comparator` | comparator extracted |
| divider step and span (`divider.toml`) | +2.29 %, 15.85 steps | ±5 %, at least 15.5 | `divider` | divider extracted |
| tap mux path, selection, vtap (`tapmux.toml`) | 9.5 kOhm, 0 errors, 58.3 fF | 50 kOhm, 0, 65 fF | `tapmux`, `tapmux_select`, `tapmux_cap` | tap mux extracted |
| bias start-up and current (`bias.toml`) | 1.5 us, 1.00 uA | 10 us, 0.6 to 1.5 uA | `startup` | bias extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | `logic` | RTL in Icarus |
| model_agreement | +0.02 mV | ±1 mV | `model` | blocks extracted |
| flow_setup_slack, flow_hold_slack | 18.70 and 0.141 ns over the slow and fast corners | 0 ns | `flow` | logic routed |
| flow_route_violations | 0 | 0 | `flow` | logic routed |

The trim search runs at 2.9678 V, 27 C and 1.8 V, and the trip is then found
by a successive-approximation search of the rail with the code held. The
`trim` bench also loads all 32 codes through the logic into the tap mux and
prints the step furthest from 1.500 mV and the nearer of codes 0 and 31 in
steps from the trip ratio, which rows of their own hold to 5 % and 15.5
steps. Ladder, search and trip simulate one netlist, so that a mismatch
sample is one part throughout. Every whole-circuit deck except the offset
search instantiates the analog top `veedaz_analog` (blocks and the estimated
wires between them) or `veedaz` (the same with the logic), and every deck
waits for `bias_ok` and counts clock edges from it. The offset search keeps
the divider's Thevenin source for CI's CPU time; at tt without mismatch it
reads 0.207 mV, and the same search through the drawn divider and tap mux
0.237 mV (`make review`, rows `offset_source_thevenin` and
`offset_source_top`, run by `signoff sim` at 2ed7a00). The five planted faults
(a logic, two layout and two circuit slips) are each caught by the check
they move.

## Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus
Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest, and
`signoff`, the project's sign-off command.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands in `signoff/pending`.

Run the whole circuit at tt (trim search at 2.9678 V, then the trip with the
code held), which prints the code found and the trip:

    make tt

Run the tests of the project's own measurement code:

    make test

`.ci/run` builds everything from source (the leaf netlists, the LVS netlists,
the logic in Icarus and through the OpenROAD flow, and the drawn blocks),
runs the tests and then `signoff run` on
each configuration in `signoff/`: `veedaz.toml` for every row of the
specification and the project's own rows, and `comparator.toml`,
`divider.toml`, `tapmux.toml` and `bias.toml` for the drawn blocks (DRC, LVS,
extraction and the block's own rows). It prints the pending list and its own
CPU time.

Three longer runs stay outside CI, and their figures are recorded in the
datasheet and the design review:

    make crossings       # each block's shortest bench at the six crossings
    make review          # power-up, rail source and clock duty cases of the review
    make model-records   # the model's yield over mismatch and uv chatter near the trip

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | always-on supply |
| vss | ground | 0 V | |
| vrail | analog in | 0 to 3.6 V | monitored rail, top of the divider |
| vref | analog in | 1.000 V | reference, loads only switches and capacitors |
| clk | in | vdd | 1 MHz, duty 45 to 55 % |
| rst_n | in | vdd | asynchronous reset, active low, released with `clk` running once vdd is above 1.6 V |
| trim_en | in | vdd | production test mode, allows a search |
| trim_start | in | vdd | starts a search on its rising edge while `trim_en` is high |
| trim_load | in | vdd | loads `trim_in` into the code register once per rising edge |
| trim_in[4:0] | in | vdd | stored trim code |
| trim_code[4:0] | out | vdd | code in use |
| trim_done | out | vdd | 1 once a search has finished, 0 during one |
| trim_error | out | vdd | the last search ended at code 0 or 31, or was stopped by `bias_ok` falling |
| uv | out | vdd | 1 while the rail is below the trip |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, the source of every leaf netlist |
| `spice/` | `comparator`, `ctrl` (logic through d_cosim), the analog top `veedaz_analog` and `veedaz`, which adds the logic |
| `layout/` | one Magic script a drawn block (comparator, divider, tap mux, bias), the painting primitives they share, and the plot script |
| `rtl/` | `veedaz_ctrl` in SystemVerilog |
| `flow/` | configuration, constraints and hooks of the OpenROAD flow for `veedaz_ctrl` |
| `model/` | the Python error and noise model and its records |
| `benches/` | ngspice decks and the command benches that run them |
| `signoff/` | sign-off configurations, the locked limits, the parts that the configurations share, and the pending list |
| `tools/` | the generator of the datasheet's plots |
| `tests/` | tests of the measurement code and the logic benches |
| `doc/` | datasheet, design review table and design failures |
