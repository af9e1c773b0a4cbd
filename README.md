# Suklat

Suklat is an offset-trimmed sense-amplifier comparator for the baseband ADC of a 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices. A resistor-loaded nMOS preamplifier drives a StrongARM latch clocked straight from the clock pin, and a NAND SR latch driven by the latch's own outputs holds the decision for the whole cycle. An 8-bit binary-weighted current DAC of nMOS unit sinks, behind two identical cascodes, draws its current from one preamplifier output and so cancels the input offset. A successive-approximation trim logic in SystemVerilog finds one code per range when calibrate is pulsed, and then stops its own clock. The fast range runs at 500 MS/s; the slow range runs at 125 MS/s with the preamplifier's tail degenerated to about a fifth of its current.

```
 inp --+--------------+
       | short (cal)  |  preamp          latch (clk pin)   srlatch
 inn --+--------------+--[pair]--outp--[StrongARM]--lp--[NAND SR on lp, ln]--q
                              \--outn--[         ]--ln--[                  ]--qb
                 eq (decided) <--------------------------------------------+
 iref --> [bias: cascode mirrors] --vtail (3 pF)--> preamp tail, degenerated when slow_a
 slow_a ->[both ranges always on] --vbn--> [trim DAC, 8 bit nMOS sinks] --side--> outp or outn
 clk, rst_n, cal, slow, q --> [trim logic] --> short, slow_a, side, d[7:0],
                                               done, code_fast[8:0], code_slow[8:0]
```

## Results

The "extracted" columns come from the `.ci/run` on a clean clone that is recorded in `doc/design_notes.rst` (CI time on the drawn core): `signoff run` on the drawn core, with the preamplifier, the latch and the DAC extracted by Magic with their parallel fingers merged (`make pex`), and the bias block and the output latch from their schematics (the sign-off therefore labels the rows "on the schematic"). The block rows come from the same run of `signoff/suklat_preamp.toml` and `signoff/suklat_latch.toml`. The "schematic" column is the run of the whole schematic before the blocks were drawn. Each comes from `signoff sim` or `signoff run` at typical, slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), with the delay, trim and noise benches also at -20, 27 and 85 C at each corner and the offset bench over six fixed-seed mismatch samples a corner. "typical" is the typical corner at 27 C; "worst" is the worst over all of those runs. No figure comes from the model, which is not built yet. A limit that is not met is listed in `signoff/pending`.

| row | extracted, typical | extracted, worst | schematic, worst | limit | status (extracted) |
|---|---|---|---|---|---|
| function (wrong or missing decisions) | 0 | 0 | 0 | 0 | met |
| stored codes with 20 mV at the gates, fast and slow | 124 and 124 | 108 (fast_hot) | 108 | over 100, sides differ | met |
| range_change (2.5 mV decisions from the fourth cycle) | 0 | 0 | 0 | 0 | met |
| delay_fast, 1 mV after 0.5 V, code zero and full code of either side | 0.344 ns | 0.657 ns (slow_cold, -20 C) | 0.541 ns | 0.7 ns | met |
| delay_slow, the same pattern | 0.345 ns | 0.599 ns (slow_cold, 27 C) | 0.526 ns | 1.5 ns | met |
| residual_offset_fast | 0.15 to 1.25 mV (six samples) | 1.65 mV (fast_hot, sample 3) | 1.15 mV | 1.5 mV | missed, pending |
| residual_offset_slow | 0.05 to 0.25 mV | 0.65 mV (fast_hot) | 0.35 mV | 1.5 mV | met |
| raw_offset_fast, raw_offset_slow (quoted) | -0.5 to 8.1, -0.1 to 7.7 mV | -2.2 to 10.6, -1.8 to 9.2 mV | -4.2 to 4.2 mV | none | quoted |
| trim_range_fast, trim_range_slow | 39.8, 43.2 mV | 34.1, 37.1 mV (fast_hot, -20 C) | 34.1, 37.5 mV | at least 30 mV | met |
| noise_fast (estimate from .noise) | 0.42 mV rms | 0.69 mV rms (fast_hot, 85 C) | 0.73 mV rms | 1.0 mV rms | met |
| power_fast, power_slow | 0.759, 0.230 mW | typical only | 0.736, 0.224 mW | 1.0, 0.25 mW | met |
| kickback (stretch) | 19.7 mV | 25.8 mV (fast_hot) | 23.9 mV | 2 mV | missed |
| preamp_noise, the preamplifier alone (block row) | 0.35 mV rms | 0.42 mV rms (slow_cold, 85 C) | 0.36 mV rms | 1.0 mV rms | met |
| latch_function, the latch alone (block row) | 0 | 0 | 0 | 0 | met |
| logic bench, reset test, transitions after done | 0, 0, 0 | RTL, one run | 0 | 0 | met |

At the crossings (`make crossings`, once, on the drawn core) delay_fast reads 0.21 to 0.65 ns and delay_slow 0.23 to 0.61 ns, except at ff with wcs resistors and capacitors, where delay_slow makes wrong 1 mV decisions after 0.5 V at full code; that case is listed in `signoff/pending`. The raw offsets of the extracted run span more than those of the schematic run because the extracted netlist draws other mismatch values for the same seeds.

The datasheet in `doc/datasheet.rst` describes operation, and `doc/design_notes.rst` records the crossings, the 20-sample runs and every design failure. After a run, every figure is in `build/signoff/suklat/report.json`.

## Set-up and use

You need the machine's ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 and the sign-off tool `signoff`, which this project needs but does not contain. The first command installs the Python packages, builds the trim logic for d_cosim and runs the whole comparator at typical: reset, one calibration and a pattern of decisions in both ranges, printing the stored codes and the error counts.

    make sim

The second command runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints the open items.

    make test

Two more targets run outside CI: `make offset-20` runs the offset bench on 20 mismatch samples at slow_cold and at fast_hot, and `make crossings` runs the delay and block benches at the crossings of the ranges (`benches/crossings.toml`).

Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends in SIGNOFF OPEN.

## Calibration

A rising edge on cal, at least two clock cycles wide, starts one calibration of both ranges with clk at 125 MHz. The logic closes the input short, which ties inp to inn behind the pins, so the source must present no difference: a source difference reaches the gates scaled by the short's share, 0.12 at typical with the 200 ohm legs of the testbench. For each range the logic clears the code, waits 4 cycles, takes five decisions and sets the side bit by their majority, then tries each magnitude bit from 7 to 0 in the same way. A calibration takes 2 x 9 x 9 cycles, about 1.3 us. Done then rises once cal has been seen low, and the logic's clock gate (sg13g2_lgcp_1) stays closed until the next calibrate. After done, slow selects the range and its stored code.

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode 0.80 to 0.90 V |
| clk | in | high evaluates, low resets; 500 MHz fast, 125 MHz slow and during calibration |
| iref | in | 10 uA reference current into a diode-connected device |
| slow | in | range: 0 fast, 1 slow |
| cal | in | rising edge starts a calibration |
| rst_n | in | asynchronous reset, active low, released synchronously |
| q, qb | out | decision, q high when inp is above inn plus the trimmed threshold |
| done | out | high once both codes are stored |
| code_fast, code_slow | out | stored codes, {side, magnitude[7:0]}; side 1 lowers the threshold |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core that wires them |
| rtl/ | the trim logic |
| benches/ | ngspice testbenches, the d_cosim wrapper and the logic testbench |
| scripts/ | command benches and the measurements that the benches print |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, design review and design notes |
