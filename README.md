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

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`circuits/`), and the controller is synthesisable SystemVerilog (`rtl/`). The comparator is drawn (`tools/draw_comparator.py`, `doc/comparator_layout.rst`), and every bench simulates its extracted netlist. The other blocks are simulated as schematics with estimated wire loads. In the benches the controller runs in Icarus under ngspice's d_cosim.

## Results

RESULTS_PLACEHOLDER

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

### Timing and levels

hi and lo change on the falling edge of clk. The integration must deliver them to the drivers within 1.6 ns of that edge, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns.

The code is floor(D) + 512, clipped to 0 and 1023, where D is the sum of each decision times its weight, plus half a decision for the last comparison. The full scale is ±FS, where FS is alpha_tt x VREF divided by the sampling switches' gain, both from the dac bench at tt (`dabsarcal/constants.py`, 0.96346 V).

### Source and references

Drive each input from at most 5 kohm, any filter resistor included. On the switch bench the held value then stays within 0.06 LSB of a straight line and settles within 0.1 LSB after a full-scale step at every corner, and at ff_hot it depends on the previous sample by 0.083 LSB at about 5 kohm against 0.022 LSB at 100 ohm (doc/block_results.rst and doc/failures.rst, schematic). VREF and VCM must each come from 50 ohm or less with 2 nF of decoupling, as in every bench. The input switch draws up to 57 uA of channel charge from the source at each turn-off.

## Building and checking

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout with its Python module (`$PYTHON_EXE`), Python 3.11 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the controller and the comparator layout, and runs the converter bench at tt (the typical ramp) |
| `make test` | everything CI runs: the controller and layout builds, the Python and RTL tests, and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the comparator into `build/layout/comparator.gds` |
| `make layout-png` | redraws `doc/comparator_layout.png` from that layout |
| `make crossings` | runs each block's shortest bench once at the crossings outside the sign-off corners, and the converter at ff, 85 C and 1.05 V (`doc/crossings.rst`, not part of CI) |
| `make edges` | converts the eight ramp levels moved 0.4 LSB off their code centres, at tt and ss_cold (not part of CI) |

`signoff sim signoff/dabsarcal.toml BENCH --corner CORNER` runs one bench at one corner while you work. Give `--out build/signoff/NAME` to run two at once.

### Run times

RUNTIMES_PLACEHOLDER

## Repository

| Folder | Contents |
|---|---|
| circuits | the blocks: bootstrap_switch, cap_array, dac_driver, comparator, and the analog top sar_analog |
| rtl | the controller |
| benches | ngspice decks, the comparator's fixture, the controller's d_cosim wrapper, the generated design constants and the crossings configuration |
| dabsarcal | design constants, the conversion model and the converter bench's post script |
| tools | the comparator's layout and plot scripts, netlist generators, and the gm/ID and on-resistance table scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | Python and RTL tests, and the planted faults |
| doc | design review, design failures, block results, crossings, simulator options, comparator layout and the device tables |
