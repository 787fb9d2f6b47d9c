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

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`circuits/`), and the controller is synthesisable SystemVerilog (`rtl/`). In the benches the controller runs in Icarus under ngspice's d_cosim.

## Results

All figures below are from the schematic, with estimated wire loads: no block is drawn yet. They come from `.ci/run` on a clean clone of commit 0a056c4 on 2026-12-20, whose `signoff run signoff/dabsarcal.toml` ended `SIGNOFF OPEN`. The table is signoff's own `spec/table.md` from that run. Rows that are "not measured" belong to parts that are not built yet, and each stands in `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, typical: largest ramp code error against the ideal code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Transistors, every corner: largest ramp code error against the ideal code | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Transistors, typical, 1.2 V, 2 MS/s: analog supply current, logic excluded | at most 25 | 13.274 | uA | tt | 13.274 | 13.274 | met on the schematic |
| Extracted comparator, 1.05 V, slow, -40 C: decision time for a 1 mV input, slowest of 40 mismatch samples | at most 3 | 1.9368 | ns | ss_cold sample 22 | 1.8368 | 1.9368 | met on the schematic |
| Extracted comparator: input offset, sigma of 40 mismatch samples, reported as the converter's offset | at most 5 | 3.7469 | mV | ff_hot, sigma of 40 samples | 2.3511 | 3.7469 | met on the schematic |
| Comparator input-referred noise, an estimate from .noise | at most 0.6 | 0.36757 | mV rms | ff_hot | 0.21893 | 0.36757 | met on the schematic |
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

Every one of the eight ramp levels (codes 64, 192, 258, 509, 514, 765, 832 and 960) converted to its own code at all four corners in that run. The swapped pair, with four units added to element 0 on side p, gave a code difference of -8 LSB (normal minus swapped) at every corner, as `dabsarcal/sar.py` predicts. The analog supply current was 13.3 uA at tt, 13.0 at ss_cold, 12.2 at ss_hot and 15.4 at ff_hot. The block benches' figures are in `doc/block_results.rst`, and one conversion at tt is plotted in `doc/conversion_tt.png`.

![One conversion at tt, code 765](doc/conversion_tt.png)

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
| calibrate | in | sampled at the end of each frame; high makes the next frame a 32-cycle calibration pair |
| q | in | comparator decision |
| sample, comp_clk, hi[69:0], lo[69:0] | out | to the analog top |
| code[9:0], valid | out | conversion result, valid high for one cycle |
| swapped | out | high with the swapped code of a calibration pair |
| calibrating | out | high through every calibration frame |

hi and lo change on the falling edge of clk. The integration must deliver them to the drivers within 1.6 ns of that edge, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns.

The code is floor(D) + 512, clipped to 0 and 1023, where D is the sum of each decision times its weight, plus half a decision for the last comparison. The full scale is ±FS with FS = alpha_tt x VREF, and alpha_tt comes from the DAC bench at tt (see `dabsarcal/constants.py`).

## Building and checking

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3.11 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the controller and runs the converter bench at tt (the typical ramp) |
| `make test` | everything CI runs: the controller build, the Python and RTL tests, and `signoff run` on every configuration in `signoff/` |

`signoff sim signoff/dabsarcal.toml BENCH --corner CORNER` runs one bench at one corner while you work.

### Run times

The same clean-clone run took 46 minutes on 8 cores. Each ngspice run is one thread, and signoff runs them in parallel. The times below are the wall seconds of single runs on the loaded machine.

| Bench | Corner | Runs | Seconds each |
|---|---|---|---|
| converter | tt, ss_cold, ss_hot, ff_hot | 1 each | 2,410 to 2,520 |
| comparator_delay | ss_cold | 40 | 30 to 47 |
| comparator_offset | tt, ss_cold, ss_hot, ff_hot | 40 each | 16 to 27 |
| comparator_noise | tt, ss_cold, ss_hot, ff_hot | 1 each | 6 to 10 |
| planted fault (comparator_delay) | ss_cold | 40 | 220 s for the check |

The converter transient (5 us of the whole circuit with about 1,550 transistors) sets the CI time. It already runs with the XSPICE truncation tolerance restored and with only the plotted nodes saved. KLU made it slower in a short trial (60 s against 22 s for 60 ns), so it is not used.

## Repository

| Folder | Contents |
|---|---|
| circuits | the blocks: bootstrap_switch, cap_array, dac_driver, comparator, and the analog top sar_analog |
| rtl | the controller |
| benches | ngspice decks, the controller's d_cosim wrapper and the generated design constants |
| dabsarcal | design constants, the conversion model and the converter bench's post script |
| tools | netlist generators and the gm/ID and on-resistance table scripts |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | Python and RTL tests, and the planted faults |
| doc | design review, design failures and the device tables |
