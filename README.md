# dabsarcal

dabsarcal is a 10-bit, 2 MS/s differential SAR ADC, hard IP for the 1.2 V core of an IHP SG13G2 SoC. The input is sampled on the top plates of two cap_cmim arrays by bootstrapped NMOS switches, a double-tail comparator compares the plates, and a SystemVerilog controller drives every bottom plate to VREF, VCM or ground through three-level drivers. Each array has 31 unary elements of 8 units and a lower array of 4, 2, 1 and 1 units. At start-up the controller measures the 31 unary weights by converting each sample twice, the second time with one element exchanged for the lower array, as in "A Digital Background Calibration Technique for Successive Approximation Register Analog-to-Digital Converter", Sections 2 and 3.

```
 vinp --[bootstrap_switch]--+-- top_p --------------+
                            +-- cap_array (p)       |      +-------------+
                                  ^ dac_driver x35  +--[comparator]-- q -->|             |--> code[9:0], valid
                                  |                 |                     |sar_controller|<-- clk, rst_n, calibrate
 vinn --[bootstrap_switch]--+-- top_n --------------+        sample,      |             |
                            +-- cap_array (n)                comp_clk <---|             |
                                  ^ dac_driver x35 <------ hi/lo per element and side -+
```

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`circuits/`), and the controller is synthesisable SystemVerilog (`rtl/`). The comparator is drawn (`tools/draw_comparator.py`, `doc/comparator_layout.rst`), and every bench simulates its extracted netlist. The other blocks are simulated as schematics with estimated wire loads. In the benches the controller runs in Icarus under ngspice's d_cosim. A Python model of the converter and its calibration (`dabsarcal/model.py`, `doc/model.rst`) takes its parameters from the block benches at each corner and gives the figures that need long records, and the controller goes through the kit's OpenROAD flow (`flow/`, `doc/flow.rst`). The integrator's document is `doc/datasheet.rst`.

## Results

All figures below come from `.ci/run` on a clean clone of commit b1b4c9a on 2026-12-21, with an empty HOME. Its `signoff run signoff/dabsarcal.toml` ended `SIGNOFF OPEN` (every failure on the pending list) and its `signoff run signoff/comparator.toml` ended `SIGNOFF PASS`. The comparator is its extracted layout in every bench, although signoff's table says "on the schematic" for the whole configuration; every other block is its schematic with estimated wire loads. The tables are signoff's own `spec/table.md` from that run. Rows that are "not measured" belong to parts that are not built yet, and each stands in `signoff/pending` with its reason, as does the missed history_spread row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, typical: largest ramp code error against the ideal code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Transistors, every corner: largest ramp code error against the ideal code | at most 2 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| Transistors, typical, 1.2 V, 2 MS/s: analog supply current, logic excluded | at most 25 | 13.963 | uA | tt | 13.963 | 13.963 | met on the schematic |
| Extracted comparator, 1.05 V, slow, -40 C: decision time for a 1 mV input, slowest of 40 mismatch samples | at most 3 | 2.4024 | ns | ss_cold sample 21 | 2.2781 | 2.4024 | met on the schematic |
| Extracted comparator: input offset, sigma of 40 mismatch samples, reported as the converter's offset | at most 5 | 4.1781 | mV | ff_hot, sigma of 40 samples | 2.6591 | 4.1781 | met on the schematic |
| Comparator input-referred noise, an estimate from .noise | at most 0.6 | 0.33218 | mV rms | ff_hot | 0.20806 | 0.33218 | met on the schematic |
| Model, 1.05 V, slow, 85 C, 3% random unit mismatch: SNDR after calibration, -0.5 dBFS sine near Nyquist | at least 56 |  | dB |  |  |  | not measured |
| Model against transistors: largest difference on any ramp code | at most 1 |  | LSB |  |  |  | not measured |
| Model against transistors: difference in the swapped-pair code difference | at most 1 |  | LSB |  |  |  | not measured |
| Model, 3% random unit mismatch: SFDR after calibration | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Model, 3% random unit mismatch: conversion pairs until the calibration has settled | at most 262144 |  |  |  |  |  | not measured (stretch) |
| Controller: failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Controller: outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Controller: violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Controller: worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller: worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller: worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller: worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Comparator on floating top plates behind real drivers: spread of the trip point after a high and after a low first decision | at most 0.1 | 1.0857 | mV | ff_hot | 0.083707 | 1.0857 | missed on the schematic |

The drawn comparator's own configuration (kind analog: DRC, LVS, the noise row and the planted layout fault) gave:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted comparator: input-referred noise, an estimate from .noise | at most 0.6 | 0.33217 | mV rms | ff_hot | 0.20806 | 0.33217 | met |

### Converter

The eight ramp levels sit at the centres of codes 64, 192, 258, 509, 514, 765, 832 and 960. In the same run they converted as below, and the swapped pair, with four units added to element 0 on side p, gave a code difference of -8 LSB (normal minus swapped) at every corner, as `dabsarcal/sar.py` predicts.

| Corner | Ramp codes | Pair, normal / swapped | Analog current (uA) |
|---|---|---|---|
| tt | 64 192 258 509 514 765 832 960 | 609 / 617 | 13.96 |
| ss_cold | 65 193 259 509 514 765 832 959 | 608 / 617 | 13.76 |
| ss_hot | 65 192 258 509 514 765 832 960 | 609 / 617 | 12.84 |
| ff_hot | 63 191 258 509 514 765 832 961 | 609 / 617 | 15.96 |

`make edges` converted the same eight levels moved 0.4 LSB off their code centres, 0.1 LSB inside a code edge, on commit b1b4c9a (outside CI). At tt all 16 codes were right. At ss_cold 6 of 16 were one off, as the table shows, where a wrong code is marked with its ideal one in parentheses. Every one of these stays inside the ramp rows' limits, but the errors at ss_cold mean that a residue within about 0.2 mV of a decision is still not resolved there, and the cause is not yet found (edge_codes in `signoff/pending`).

| Corner | Shift (LSB) | Ramp codes | Pair, normal / swapped |
|---|---|---|---|
| tt | -0.4 | 64 192 258 509 514 765 832 960 | 608 / 616 |
| tt | +0.4 | 64 192 258 509 514 765 832 960 | 609 / 617 |
| ss_cold | -0.4 | 64 192 258 508 (509) 513 (514) 765 832 959 (960) | 608 / 616 |
| ss_cold | +0.4 | 65 (64) 192 258 510 (509) 515 (514) 765 832 960 | 609 / 617 |

One conversion at tt (code 765) from the same run, with the top plates converging, the comparator clock and decisions, and the bottom plates of two elements:

![One conversion at tt, code 765](doc/conversion_tt.png)

### Comparator, schematic and extracted layout

The extracted figures come from the clean-clone run of commit b1b4c9a. The schematic figures come from `signoff sim signoff/dabsarcal.toml BENCH --corner CORNER --schematic` on the same commit, run after it with the same samples. Since the comparator is drawn, its schematic carries no estimated wire loads. The extracted netlist adds about 10 fF of wiring on each of dip and din and 11 fF on each of lp and ln (`doc/comparator_layout.rst`), and it models each finger of the input pair as a device of its own, so its mismatch samples are other draws than the schematic's.

| Figure | Corner | Schematic | Extracted layout | Limit |
|---|---|---|---|---|
| offset, sigma of 40 samples (mV) | tt | 2.73 | 3.50 | 5 |
| | ss_cold | 2.10 | 2.66 | 5 |
| | ss_hot | 2.25 | 2.88 | 5 |
| | ff_hot | 3.58 | 4.18 | 5 |
| decision for 1 mV, slowest of 40 samples (ns) | ss_cold | 1.95 | 2.40 | 3 |
| noise, estimate from .noise (mV rms) | tt | 0.318 | 0.287 | 0.6 |
| | ss_cold | 0.231 | 0.208 | 0.6 |
| | ss_hot | 0.330 | 0.298 | 0.6 |
| | ff_hot | 0.368 | 0.332 | 0.6 |
| trip-point spread after a high and a low first decision (mV) | tt | 0.573 | 0.527 | 0.1 |
| | ss_cold | 0.100 | 0.084 | 0.1 |
| | ss_hot | 0.152 | 0.156 | 0.1 |
| | ff_hot | 0.901 | 1.086 | 0.1 |

Every comparator bench samples its inputs through the bootstrapped switches onto floating top plates of the array's capacitance behind real drivers (`benches/comparator_fixture.spice`), as the converter does. The trip-point spread is measured with half of each array moved after the first decision. It comes from the comparator's common-mode kickback, which the unequal impedance of the two sides' bottom plates turns differential (`doc/failures.rst`), and it stays open.

The comparator is 21.47 x 38.50 um (826.6 um2), with a common-centroid input pair between dummies and every other pair mirrored about one axis (`doc/comparator_layout.rst`).

![Comparator layout](doc/comparator_layout.png)

### Blocks and crossings

The block benches' figures at the four corners are in `doc/block_results.rst`, and the runs at the crossings outside the sign-off corners in `doc/crossings.rst`. The faults found in the plan and in the first cut, with the test that covers each, are in `doc/design_review.rst`, and every design failure met so far, with its cause and fix, in `doc/failures.rst`.

## Using the IP

### Ports of the analog top (`sar_analog`)

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, each 0 to VREF around VCM |
| vref, vcm | in | 1.0 V and 0.5 V references, each from 50 ohm with 2 nF of decoupling outside the IP |
| vdd, vss | supply | 1.05 to 1.32 V core supply |
| sample | in | high while the switches track |
| comp_clk | in | the comparator evaluates while it is high |
| q | out | comparator decision, high when top_p is above top_n |
| hi0 to hi69, lo0 to lo69 | in | element drives, 0 to 34 on side p and 35 to 69 on side n; hi selects VREF, lo selects ground, neither selects VCM |

### Ports of the controller (`sar_controller`)

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz, 16 cycles a conversion |
| rst_n | in | asynchronous reset, active low |
| calibrate | in | sampled at the end of each frame; high makes the next frame a 32-cycle calibration pair, unless the weights are frozen |
| limit_load, limit[18:0] | in | load the pair limit (reset value 262144) on a falling edge |
| q | in | comparator decision |
| sample, comp_clk, hi[69:0], lo[69:0] | out | to the analog top |
| code[9:0], valid | out | conversion result, valid high for one cycle |
| swapped | out | high with the swapped code of a calibration pair |
| calibrating | out | high through every calibration frame |
| frozen | out | high once the pair limit is reached and the weights are rounded and held |

The calibration sequence, the pair-limit register and the frame timing are described in `doc/controller.rst`.

### Timing and levels

hi and lo change on the falling edge of clk. The integration must deliver them to the drivers within 1.6 ns of that edge, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns.

The code is floor(D) + 512, clipped to 0 and 1023, where D is the sum of each decision times its weight, plus half a decision for the last comparison. The full scale is ±FS, where FS is alpha_tt x VREF divided by the sampling switches' gain, both from the dac bench at tt (`dabsarcal/constants.py`, 0.96346 V).

### Source and references

Drive each input from at most 5 kohm, any filter resistor included. On the switch bench the held value then stays within 0.06 LSB of a straight line and settles within 0.1 LSB after a full-scale step at every corner, and at ff_hot it depends on the previous sample by 0.083 LSB at about 5 kohm against 0.022 LSB at 100 ohm (doc/block_results.rst and doc/failures.rst, schematic). VREF and VCM must each come from 50 ohm or less with 2 nF of decoupling, as in every bench. The input switch draws up to 57 uA of channel charge from the source at each turn-off.

## Building and checking

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Python 3.11 with the packages of `requirements.txt` (numpy and pytest), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the controller and the comparator layout, and runs the converter bench at tt (the typical ramp) |
| `make test` | everything CI runs: the controller and layout builds, the Python and RTL tests, and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the comparator into `build/layout/comparator.gds` |
| `make layout-png` | redraws `doc/comparator_layout.png` from that layout |
| `make crossings` | runs each block's shortest bench once at the crossings outside the sign-off corners, and the converter at ff, 85 C and 1.05 V (`doc/crossings.rst`, not part of CI) |
| `make edges` | converts the eight ramp levels moved 0.4 LSB off their code centres, at tt and ss_cold (not part of CI) |
| `make flow` | runs the controller through the OpenROAD flow into `build/flow` and prints its routing and timing figures |
| `make plots` | redraws the datasheet's curves from the model benches of the last `signoff run` (needs matplotlib, `requirements-doc.txt`) |

`signoff sim signoff/dabsarcal.toml BENCH --corner CORNER` runs one bench at one corner while you work. Give `--out build/signoff/NAME` to run two at once.

### Converter bench

The converter bench is a command, `python3 -m dabsarcal.converter_bench`, because the model's agreement rows need block figures and transistor codes from the same corner. At each corner it runs the dac, driver, switch and comparator_offset decks, the last with no mismatch so that it gives the nominal comparator's trip point. It then runs the converter transient, prints the ramp codes, the pair codes and idd_ua, and passes the block figures and the codes to `agreement` in `dabsarcal/model.py`, whose figures it prints as well. The bench fails if the model is missing.

`dabsarcal/blocks.py` assembles each block deck as signoff assembles a deck bench (header, `$SIGNOFF_NETLIST`, the deck without its own copies of the cells, and the corner's parameters again), and runs it in its own folder under the bench's run folder. It gives the same figures as `signoff sim` on that deck. Any ngspice error line, failed measure, missing figure, crash or time-out stops the bench with an error. The netlist must hold every kit cell that the block decks use, so the converter bench lists them among its cells.

Block runs are kept in `build/blocks`, keyed by a hash of the whole run deck and every file that it reads, so a changed circuit, corner or deck is simulated again. The netlist enters the hash without its comments and with its cells in name order, so two benches that list the same cells share their block runs. Benches running in parallel share an entry through a lock, and only one of them simulates it. A parameter given with `--at` is part of the deck, so `make edges` simulates the blocks once for each shift.

### Run times

The clean-clone run of commit b1b4c9a took 2,055 s of wall time on 8 cores, which it shared with four converter runs of `make edges` at a lower priority, and 11,422 s of CPU (user plus system, 190 CPU-minutes). On a machine of 2 cores the same work needs about 95 minutes of CPU time per core, inside CI's 120 minutes but over the 150 CPU-minutes aimed at. Each ngspice run is one thread, and signoff runs them in parallel. The converter transient sets the time. Its figures were measured at tt and ss_cold on commit 6d8fed4, two corners at once, and every other figure on one run of commit b1b4c9a, as user plus system time of the `signoff sim` command, extraction of the comparator included. The totals above come from the clean-clone run, when the converter took 1,610 to 1,664 s a corner. ss_hot and ff_hot have not been timed with the converter's present options, and no clean-clone run has been made with them.

| Bench | Corners in CI | Runs in CI | CPU seconds a run |
|---|---|---|---|
| converter | tt, ss_cold, ss_hot, ff_hot | 1 each | 917 (tt), 971 (ss_cold) |
| comparator_offset | tt, ss_cold, ss_hot, ff_hot | 40 each, and 1 each in the converter bench | 16 |
| comparator_delay | ss_cold | 40, and 40 more for the planted tail fault | 25 |
| comparator_history | tt, ss_cold, ss_hot, ff_hot | 1 each | 107 |
| comparator_noise | tt, ss_cold, ss_hot, ff_hot, and tt, ss_cold, ff_hot in `signoff/comparator.toml` | 1 each | 13 |
| dac | tt, ss_cold, ss_hot, ff_hot, in the converter bench | 1 each | 66 |
| driver | tt, ss_cold, ss_hot, ff_hot, in the converter bench | 1 each | 22 |
| switch | tt, ss_cold, ss_hot, ff_hot, in the converter bench | 1 each | 13 |

The converter bench has run as a command once, at tt with a stand-in for the model, and converted the same codes as the deck bench of commit b1b4c9a (64 192 258 509 514 765 832 960, pair 609 / 617, 13.96 uA). Its transient took 1,657 s of CPU, and its four block decks 123 s (dac 68, driver 27, switch 13, comparator_offset 15). The block decks add about 8 CPU-minutes to a clean CI run over the four corners. The other three corners have not been run as a command yet.

The converter bench runs with trapezoidal integration, reltol=1e-4, xtrtol=30 and a largest step of 5 ns, with a step pacer that holds the step near 90 ps while the comparator decides. The set was chosen by the top plates, the decisions and the comparator's trip point against a reltol=1e-5 run (`doc/simulator_options.rst`). It saves only the plotted nodes. KLU took more CPU on it, and merged capacitor units and device bypass gave no gain. Its 600 s target and the 150 CPU-minute aim are missed, and both stand in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| circuits | the blocks: bootstrap_switch, cap_array, dac_driver, comparator, and the analog top sar_analog |
| rtl | the controller |
| flow | the controller's OpenROAD flow: configuration, constraints, hooks and the script that prints its figures |
| benches | ngspice decks, the comparator's fixture, the controller's d_cosim wrapper, the generated design constants and the crossings configuration |
| dabsarcal | design constants, the controller's arithmetic, the converter model, the converter, model and logic benches with their block runs, and the code figures |
| tools | the comparator's layout and plot scripts, the datasheet's plot script, netlist generators, and the gm/ID and on-resistance table scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | Python and RTL tests, and the planted faults |
| doc | the datasheet, the model, the controller, the flow, design review, design failures, block results, crossings, simulator options, comparator layout and the device tables |
