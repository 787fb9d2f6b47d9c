# dabsarcal

dabsarcal is a 10-bit, 2 MS/s differential SAR ADC, hard IP for the 1.2 V core of an IHP SG13G2 SoC. The input is sampled on the top plates of two cap_cmim arrays by bootstrapped NMOS switches, a double-tail comparator compares the plates, and a SystemVerilog controller drives every bottom plate to VREF, VCM or ground through three-level drivers. Each array has 31 unary elements of 8 units, a lower array of 4, 2, 1 and 1 units, and a fraction element of 0.61 unit that only the calibration's dither moves. At start-up the controller measures the 31 unary weights by converting each sample twice, the second time with one element exchanged for the lower array, as in "A Digital Background Calibration Technique for Successive Approximation Register Analog-to-Digital Converter", Sections 2 and 3.

```
 vinp --[bootstrap_switch]--+-- top_p --------------+
                            +-- cap_array (p)       |      +-------------+
                                  ^ dac_driver x36  +--[comparator]-- q -->|             |--> code[9:0], code_fine[11:0], valid
                                  |                 |                     |sar_controller|<-- clk, rst_n, calibrate
 vinn --[bootstrap_switch]--+-- top_n --------------+        sample,      |             |
                            +-- cap_array (n)                comp_clk <---|             |
                                  ^ dac_driver x36 <------ hi/lo per element and side -+
```

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`circuits/`), and the controller is synthesisable SystemVerilog (`rtl/`). The comparator is drawn (`tools/draw_comparator.py`, `doc/comparator_layout.rst`), and every bench simulates its extracted netlist. The other blocks are simulated as schematics with estimated wire loads. In the benches the controller runs in Icarus under ngspice's d_cosim. A Python model of the converter and its calibration (`dabsarcal/model.py`, `doc/model.rst`) takes its parameters from the block benches at each corner and gives the figures that need long records, and the controller goes through the kit's OpenROAD flow (`flow/`, `doc/flow.rst`). The integrator's document is `doc/datasheet.rst`.

## Results

All figures below come from `.ci/run` on a clean clone of commit 38487ae on 2026-12-22, with an empty HOME. Both `signoff run signoff/dabsarcal.toml` and `signoff run signoff/comparator.toml` ended `SIGNOFF PASS`, with all four planted faults caught (the comparator's tail width on decision_time, the cap_array lower-array order on the model's SNDR, the controller's order bit on the logic bench, and the comparator layout's dummy on a drain on LVS), and `.ci/run` exited 0. The project's own open items (rows without a colon in `signoff/pending`) are printed by CI and listed under open items below. The comparator is its extracted layout in every bench, although signoff's table says "on the schematic" for the whole configuration. Every other block is its schematic with estimated wire loads. Rows whose figures start with "Model" come from the Python model (`doc/model.rst`), run at each corner with that corner's block figures from the same run, and judge the fine code. The tables are signoff's own `spec/table.md` from that run. Both stretch rows are met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, typical: largest ramp code error against the ideal code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Transistors, every corner: largest ramp code error against the ideal code | at most 2 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| Transistors, typical, 1.2 V, 2 MS/s: analog supply current, logic excluded | at most 25 | 14.021 | uA | tt | 14.021 | 14.021 | met on the schematic |
| Extracted comparator, 1.05 V, slow, -40 C: decision time for a 1 mV input, slowest of 40 mismatch samples | at most 3 | 2.4035 | ns | ss_cold sample 32 | 2.285 | 2.4035 | met on the schematic |
| Extracted comparator: input offset, sigma of 40 mismatch samples, reported as the converter's offset | at most 5 | 4.1959 | mV | ff_hot, sigma of 40 samples | 2.6765 | 4.1959 | met on the schematic |
| Comparator input-referred noise, an estimate from .noise | at most 0.6 | 0.33218 | mV rms | ff_hot | 0.20806 | 0.33218 | met on the schematic |
| Model, 1.05 V, slow, 85 C, 3% random unit mismatch: SNDR after calibration, -0.5 dBFS sine near Nyquist | at least 56 | 58.949 | dB | ss_hot | 58.949 | 58.949 | met on the schematic |
| Model against transistors: largest difference on any ramp code | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met on the schematic |
| Model against transistors: difference in the swapped-pair code difference | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Model, 3% random unit mismatch: SFDR after calibration | at least 70 | 72.7 | dB | ff_hot | 72.7 | 75.946 | met on the schematic (stretch) |
| Model, 3% random unit mismatch: conversion pairs until the calibration has settled | at most 262144 | 1.9251e+05 |  | tt | 1.5565e+05 | 1.9251e+05 | met on the schematic (stretch) |
| Controller: failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: worst setup slack, slow corner, 5% derate | at least 0 | 0.0702 | ns | tt | 0.0702 | 0.0702 | met |
| Controller: worst hold slack, slow corner, 5% derate | at least 0 | 0.231 | ns | tt | 0.231 | 0.231 | met |
| Controller: worst setup slack, fast corner, 5% derate | at least 0 | 0.9629 | ns | tt | 0.9629 | 0.9629 | met |
| Controller: worst hold slack, fast corner, 5% derate | at least 0 | 0.0948 | ns | tt | 0.0948 | 0.0948 | met |
| Input switch, schematic: largest drain-to-source voltage of any of its devices over the switch bench's turn-offs and holds, inputs from 0 to 1 V | at most 1.6 | 1.4652 | V | ss_cold temp=-40 vdd=1.32 | 1.2259 | 1.4652 | met on the schematic |
| Input switch, schematic: largest voltage from the gate of any of its devices to that device's drain, source or body, over the same run | at most 1.6 | 1.3973 | V | ff_hot temp=85 vdd=1.32 | 1.0962 | 1.3973 | met on the schematic |
| Model, 3% random unit mismatch, nine draws: largest weight error after calibration on twelve DC inputs from -441 to +453 LSB | at most 0.25 | 0.0902 | LSB | tt | 0.0599 | 0.0902 | met on the schematic |
| Model, 3% random unit mismatch, nine draws: worst SNDR of the test sine after calibration on any of twelve DC inputs, two of them half a carry spacing from mid-scale | at least 56 | 57.352 | dB | ff_hot | 57.352 | 57.916 | met on the schematic |

The drawn comparator's own configuration (kind analog: DRC, LVS, the noise row and the planted layout fault) gave:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted comparator: input-referred noise, an estimate from .noise | at most 0.6 | 0.33217 | mV rms | ff_hot | 0.20806 | 0.33217 | met |

### Converter

The eight ramp levels sit at the centres of codes 64, 192, 258, 509, 514, 765, 832 and 960. In the same run they converted as below, on the transistors and in the model with the same corner's block figures. The swapped pair, with four units added to element 0 on side p and the first pair's dither of the unary, lower and fraction elements, gave a code difference of -8 LSB (normal minus swapped) at every corner, on the transistors and in the model. Every fine code was four times its code plus 2, as it must be with nominal weights.

| Corner | Ramp codes | Model's ramp codes | Pair, normal / swapped (fine codes) | Analog current (uA) |
|---|---|---|---|---|
| tt | 64 192 258 509 514 765 832 960 | 64 192 258 509 514 765 832 960 | 610 / 618 (2442 / 2474) | 14.02 |
| ss_cold | 64 192 258 509 514 765 832 960 | 64 192 258 509 514 765 832 960 | 610 / 618 (2442 / 2474) | 13.79 |
| ss_hot | 65 192 258 509 514 765 832 960 | 65 192 258 509 514 765 832 960 | 610 / 618 (2442 / 2474) | 12.92 |
| ff_hot | 63 191 258 509 514 765 832 961 | 64 192 258 509 514 765 832 961 | 610 / 618 (2442 / 2474) | 16.11 |

The ss_cold codes are exact since the converter deck's step pacer holds the time step near 90 ps while the comparator's latch regenerates (`doc/simulator_options.rst`). `make edges` on commit 8765bdb moved every level 0.4 LSB up and down, to 0.1 LSB inside a code edge. At tt all 16 codes were right. At ss_cold 6 of 16 were one code off, the three outer levels on each side of mid-scale and each in the direction of ss_cold's full scale, 0.09 % above FS (0.4 LSB at code 960), and the model with ss_cold's block figures gave the same 16 codes. So no decision went against its residue, and what remains is the gain's drift over the corners, which the ramp rows hold to 2 LSB.

One conversion at tt (code 765) from the transient of the same run (schematic, drawn by `tools/plot_conversion.py` from its converter.raw), with the top plates converging, the comparator clock and decisions, and the bottom plates of two elements:

![One conversion at tt, code 765](doc/conversion_tt.png)

### Model, controller and flow

The model bench calibrated eight mismatch draws (3 % sigma on every unit) for 2^18 pairs on the test sine at each corner, and converted a -0.5 dBFS sine at 980 kHz with the frozen weights. The figures below are the worst of the eight draws at each corner. The fine code gains 1.8 to 1.9 dB over the 10-bit code. The SNDR at ss_hot misses the 59 dB aimed at by 0.05 dB. Switching causes off in the model (`doc/model.rst`, on the run of commit 8d9d609) showed that comparator and kT/C noise cost 0.75 dB there and the uncalibrated lower array 0.86 dB.

| Corner | SNDR, fine code (dB) | SNDR, 10-bit code (dB) | SNDR, reset weights (dB) | SFDR (dB) | settled after (pairs) |
|---|---|---|---|---|---|
| tt | 59.02 | 57.20 | 49.49 | 73.71 | 192,512 |
| ss_cold | 59.39 | 57.45 | 49.54 | 75.95 | 155,648 |
| ss_hot | 58.95 | 57.16 | 49.46 | 75.71 | 176,128 |
| ff_hot | 58.44 | 56.67 | 49.38 | 72.70 | 163,840 |

The same eight draws and draw 110 were calibrated on each of twelve DC levels at every corner, ten from -440.95 to +452.75 LSB and -17.1 and +16.9 LSB, where a window of the dither that straddled the 32 LSB carries had left groups 1 and 2 off (`doc/failures.rst`). Every weight ended within 0.090 LSB of its true value and every group sum within 0.62 LSB, and the sine then converted at 57.35 dB or more. The calibration therefore needs no movement of the input. The curves are in `doc/datasheet.rst`.

The logic bench ran the controller in Icarus around the model's arithmetic over 124 pairs (four passes, with the freeze) and 170 frames, and every code and weight agreed bit for bit. The reset test left no output unknown, and the planted order fault gave 177 failures in the same CI run (the bench now also checks the phase of the dither, which moves every 32 pairs there). The controller went through the kit's OpenROAD flow with no route violation and positive slack at both corners (`doc/flow.rst`).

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
| trip-point spread over seven states of the array (mV) | tt | not run | 0.092 | 0.1 |
| | ss_cold | not run | 0.048 | 0.1 |
| | ss_hot | not run | 0.049 | 0.1 |
| | ff_hot | not run | 0.365 | 0.1 |
| energy a decision (fJ), `make energy` on commit 3a8219f | tt | 349 | 441 | 150 (target) |

Every comparator bench samples its inputs through the bootstrapped switches onto floating top plates of the array's capacitance behind real drivers (`benches/comparator_fixture.spice`), as the converter does. The history bench (commit 09116c0, `signoff sim` at each corner) takes the trip point at the sign decision and after moving 64, 128 and 248 units of each array to VREF or to ground, behind element drivers, and the spread is the largest less the smallest of those seven trip points. At ff_hot most of it is the output latch's memory of its last decision, through the coupling of q and qb to the latch nodes in the drawn comparator (`doc/failures.rst`), and it stays open. The model carries the measured trip points and the last decision's effect at every corner. The 0.5 to 1.1 mV given for earlier commits came from a bench whose summed group drivers had other impedances than the element drivers.

The comparator is 21.47 x 38.50 um (826.6 um2), with a common-centroid input pair between dummies and every other pair mirrored about one axis (`doc/comparator_layout.rst`).

![Comparator layout](doc/comparator_layout.png)

### Blocks and crossings

The block benches' figures at the four corners are in `doc/block_results.rst`, and the runs at the crossings outside the sign-off corners in `doc/crossings.rst`. The faults found in the plan and in the first cut, with the test that covers each, are in `doc/design_review.rst`, and every design failure met so far, with its cause and fix, in `doc/failures.rst`.

### Open items

These are the project's own items in `signoff/pending`, each with its reason and best figure there. None is a row of the specification.

| Item | Best figure | Target |
|---|---|---|
| switch_droop | 1.06 LSB in 400 ns at ff_hot, 1 V across the off switch | 0.25 LSB |
| driver_return_residue | 2.0e-5 to 2.4e-5 of the step | 1e-5 |
| comparator_offset_target | sigma 4.18 mV at ff_hot | 3 mV (the specification's limit of 5 mV is met) |
| comparator_energy | 441 fJ a decision at tt, extracted (349 fJ on the schematic) | 150 fJ |
| converter_cpu | 387 to 424 CPU-seconds a corner in the run of 38487ae, up to 705 in earlier runs | 600 |
| history_spread | 0.365 mV over seven states of the array at ff_hot (0.092 mV at tt) | 0.1 mV |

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
| hi0 to hi71, lo0 to lo71 | in | element drives, 0 to 35 on side p and 36 to 71 on side n (element 35 of each side is the fraction element); hi selects VREF, lo selects ground, neither selects VCM |

### Ports of the controller (`sar_controller`)

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz, 16 cycles a conversion |
| rst_n | in | asynchronous reset, active low |
| calibrate | in | sampled at the end of each frame; high makes the next frame a 32-cycle calibration pair, unless the weights are frozen |
| limit_load, limit[18:0] | in | load the pair limit (reset value 262144) on a falling edge |
| q | in | comparator decision |
| sample, comp_clk, hi[71:0], lo[71:0] | out | to the analog top |
| code[9:0], valid | out | conversion result, valid high for one cycle |
| code_fine[11:0] | out | the same result with two fraction bits, valid with code; its upper ten bits are code |
| swapped | out | high with the swapped code of a calibration pair |
| calibrating | out | high through every calibration frame |
| frozen | out | high once the pair limit is reached and the weights are rounded and held |

The calibration sequence, the pair-limit register and the frame timing are described in `doc/controller.rst`.

### Timing and levels

hi and lo change on the falling edge of clk. The integration must deliver them to the drivers within 1.6 ns of that edge, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns.

The code is floor(D) + 512, clipped to 0 and 1023, where D is the sum of each decision times its weight, plus half a decision for the last comparison. The fine code is floor(4 D) + 2048, clipped to 0 and 4095. After calibration the weights are not whole numbers, so use code_fine where you can: the 10-bit code quantizes the calibrated value a second time and gives up about 2 dB of SNDR. The full scale is ±FS, where FS is alpha_tt x VREF divided by the sampling switches' gain, both from the dac bench at tt with the fraction elements in place (`dabsarcal/constants.py`, 0.96123 V).

### Start-up

Hold rst_n low until the supply, references and clock are steady, then raise calibrate and keep it high until frozen rises. The first code after power-up is wrong, because sample is high through reset and the bootstrap capacitors charge only while it is low. Discard the first code after every reset. At the reset pair limit of 2^18 the calibration takes 0.26 s. The input may be anything within the range during calibration, a DC level included, because the dither moves each sample over a window of 256 LSB and five places inside an LSB, and the controller keeps both ends of that window on the 32 LSB carries of the unary groups (`doc/controller.rst`). The first frame after the freeze holds in tracking for 31 cycles while the weights are rounded (`doc/controller.rst`).

### Source and references

Drive each input from at most 5 kohm, any filter resistor included. On the switch bench the held value stays within 0.045 LSB of a straight line from 100 ohm and from 1 kohm at every corner, and a 1 V input from 5 kohm after a 0 V sample is held within 0.086 LSB of its value after a 1 V sample at ff, 1.32 V and 85 C (reltol=1e-5, doc/block_results.rst, schematic). VREF and VCM must each come from 50 ohm or less with 2 nF of decoupling, as in every bench. At each turn-off the input switch draws a current peak of up to 52 uA from the source in the switch bench, and up to 88 uA through 1 kohm at reltol=1e-5.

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
| `make energy` | runs the comparator energy bench at tt on the extracted comparator (not part of CI) |

`signoff sim signoff/dabsarcal.toml BENCH --corner CORNER` runs one bench at one corner while you work. Give `--out build/signoff/NAME` to run two at once.

### Converter bench

The converter bench is a command, `python3 -m dabsarcal.converter_bench`, because the model's agreement rows need block figures and transistor codes from the same corner. At each corner it runs the dac, driver, switch and comparator_offset benches, the last with no mismatch so that it gives the nominal comparator's trip point. It then runs the converter transient, prints the ramp codes and fine codes, the pair's codes and fine codes and idd_ua, and passes the block figures and the codes to `agreement` in `dabsarcal/model.py`, whose figures it prints as well.

Each block bench is two files: `benches/NAME.cir` holds the bench itself, and `benches/NAME.sp` is the plain deck that signoff runs, its title line and an include of the `.cir`. Inside a command bench, `dabsarcal/runs.py` writes a run deck of the corner's header (`$SIGNOFF_HEADER`), the netlist (`$SIGNOFF_NETLIST`) and an include of the same `.cir`, runs ngspice on it in its own folder under the command's run folder, and takes a figure only when ngspice exits with 0 and the figure is printed and finite. Nothing is rewritten and nothing is kept between runs, so the converter and the model bench each simulate their own blocks at their corner. The netlist must hold every kit cell that the block benches use, so both command benches list them among their cells. `make edges` moves the ramp levels with the environment variable `DABSARCAL_LEVEL_SHIFT_LSB`, which the converter bench writes into its run deck and the model's agreement reads.

### Model, logic and flow benches

The model bench (`python3 -m dabsarcal.model_bench`, `doc/model.rst`) runs at every corner: the block decks that the model needs, then the calibration of eight mismatch draws on the test sine and of those draws and draw 110 on twelve DC levels, all 116 together. The logic bench (`python3 -m dabsarcal.logic_bench`, `doc/controller.rst`) runs the controller in Icarus around the model's arithmetic and the reset test, once. The flow bench runs `flow/run.sh`, which takes the controller through the kit's OpenROAD flow and prints its routing and timing figures (`doc/flow.rst`), once.

### Run times

The last clean-clone run, of commit 38487ae (cloned beside the project, with an empty HOME), took 16 min 45 s of wall time on 8 cores and 5,832 s of CPU (user plus system of the whole `.ci/run`, 97 CPU-minutes). The same decks took 1.4 to 2.1 times as much CPU in earlier runs (the model's Python 255 to 272 s a corner in the run of 9bbf568 against 123 to 128 s here, the converter transient 589 to 705 s in three runs against 387 to 424 s here), so the machine under a run sets its figures as much as the decks do. With the slower figures the work needs about 70 minutes on a machine of 2 cores, inside CI's 120. Each ngspice run is one thread, and signoff runs them in parallel. The figures below are the CPU seconds that each command bench printed in the run of 38487ae. The comparator rows' decks print no CPU time, so their figures are those of one run of commit b1b4c9a, whose comparator benches are unchanged, and the switch deck's figure is the `time` of one run at tt on commit 42bc588.

| Bench | Corners in CI | Runs in CI | CPU seconds a run |
|---|---|---|---|
| converter transient | tt, ss_cold, ss_hot, ff_hot | 1 each | 387 to 424 (665 to 705 in the run of 8164edb, 601 to 641 in that of 8d9d609, 589 to 655 in that of 2950023) |
| dac, driver, switch, comparator_offset (in the converter bench) | every corner | 1 each | 35 to 42, 10 to 13, 6 to 7, 7 to 8 |
| dac, driver, switch, comparator_offset, comparator_noise, comparator_delay, comparator_history (in the model bench) | every corner | 1 each | 30 to 32, 10 to 11, 5 to 6, 6 to 7, 3 to 4, 10 to 12, 50 to 71 |
| model, Python (116 calibrations of 2^18 pairs in blocks of 4,096, the sines and 65 snapshots of each draw) | every corner | 1 each | 123 to 128 |
| switch (rows switch_drain_source and switch_gate_voltage) | every corner, at 1.05 and 1.32 V and -40 and 85 C | 4 each | 6 |
| comparator_offset | every corner | 40 each | 16 |
| comparator_delay | ss_cold | 40, and 40 more for the planted tail fault | 25 |
| comparator_noise | every corner, and tt, ss_cold, ff_hot in `signoff/comparator.toml` | 1 each | 13 |
| model at ss_hot under the planted cap_array fault | ss_hot | 1 | about 330 (its seven blocks and the Python) |
| flow (2 threads) | none | 1 | 431 (`make flow` on commit ae87a65) |
| logic | none | 1, and 1 for the planted order fault | 2 |

The converter and the model bench each simulate their own blocks at their corner, and nothing is kept between runs. The converter bench runs with trapezoidal integration, reltol=1e-4, xtrtol=30 and a largest step of 5 ns, with a step pacer that holds the step near 90 ps while the comparator decides. The set was chosen by the top plates, the decisions and the comparator's trip point against a reltol=1e-5 run (`doc/simulator_options.rst`). It saves only the plotted nodes. KLU took more CPU on it, and merged capacitor units and device bypass gave no gain. Its 600 s target was missed by up to 105 s in earlier runs and met in the run of 38487ae, and the same deck's CPU time moved by up to 104 s between three runs of the same options (ff_hot). It stands in `signoff/pending` on the worst of those runs.

## Repository

| Folder | Contents |
|---|---|
| circuits | the blocks: bootstrap_switch, cap_array, dac_driver, comparator, and the analog top sar_analog |
| rtl | the controller |
| flow | the controller's OpenROAD flow: configuration, constraints, hooks and the script that prints its figures |
| benches | each bench's body (`.cir`) and plain deck (`.sp`), the comparator's fixture, the controller's d_cosim wrapper, the generated design constants, and the configurations of the crossings and of the benches outside CI |
| dabsarcal | design constants, the controller's arithmetic, the converter model, the converter, model and logic benches, the block runs inside them (`runs.py`), and the code figures |
| tools | the comparator's layout and plot scripts, the datasheet's and the conversion's plot scripts, the model's SFDR-cause and dither trials, netlist generators, and the gm/ID and on-resistance table scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | Python and RTL tests, and the planted faults |
| doc | the datasheet, the model, the controller, the flow, design review, design failures, block results, crossings, simulator options, comparator layout and the device tables |
