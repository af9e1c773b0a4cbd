# Suklat

Suklat is an offset-trimmed sense-amplifier comparator for the baseband ADC of a 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices. A resistor-loaded nMOS preamplifier drives a StrongARM latch, whose decision a NAND SR latch holds for the whole cycle. An 8-bit binary-weighted pMOS current DAC injects its current into one preamplifier output and so cancels the input offset. A successive-approximation trim logic in SystemVerilog finds one code per range when calibrate is pulsed, and then stops its own clock. The fast range runs at 500 MS/s and the slow range at 125 MS/s with a quarter of the preamplifier current.

```
 inp --+--------------+
       | short (cal)  |  preamp          latch           srlatch
 inn --+--------------+--[pair]--outp--[StrongARM]--lp--[buffers, NAND SR]--q
                              \--outn--[         ]--ln--[                 ]--qb
                 eq (decided) <-------------------------------------------+
 iref --> [bias: cascode mirrors] --vtail--> preamp tail
 slow_a ->[both ranges always on] --vdac---> [trim DAC, 8 bit] --side--> outp or outn
 clk, rst_n, cal, slow, q --> [trim logic] --> short, slow_a, side, d[7:0],
                                               done, code_fast[8:0], code_slow[8:0]
```

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet) and none from the model, which is not built yet. The "typical" column comes from `signoff sim signoff/suklat.toml BENCH --corner typical`. The "worst" column comes from one whole `signoff run signoff/suklat.toml` over the typical, slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C) corners, with each delay, trim and noise row also at -20, 27 and 85 C and each offset row over six fixed-seed mismatch samples a corner. A limit that is not met yet is listed in `signoff/pending`.

| row | typical | worst | limit | status |
|---|---|---|---|---|
| function (wrong or missing decisions) | 0 | 0 | 0 | met |
| stored codes with 20 mV at the gates, fast and slow | 132 and 132 | 112 (fast_hot) | over 100, sides differ | met |
| range_change (2.5 mV decisions from the fourth cycle) | 0 | 1 (slow_cold) | 0 | open |
| residual_offset_fast, residual_offset_slow | 0.35, 0.15 mV | 0.55, 0.25 mV | 1.5 mV | met |
| raw_offset_fast, raw_offset_slow (quoted) | -4.9 to 2.4, -4.5 to 1.5 mV | -7.9 to 2.6, -7.2 to 2.0 mV | none | quoted |
| trim_range_fast, trim_range_slow | 37.0, 38.9 mV | 32.9, 32.6 mV | at least 30 mV | met |
| delay_fast at code zero | 0.68 ns | 1.13 ns (slow_cold) | 0.7 ns | open |
| delay_slow at code zero | 0.66 ns | 1.14 ns (slow_cold) | 1.5 ns | met at code zero |
| delay_fast, delay_slow at full code, 1 mV after 0.5 V | decision missed | decision missed | 0.7, 1.5 ns | open |
| noise_fast (estimate from .noise) | 0.26 mV rms | 0.36 mV rms | 1.0 mV rms | met |
| power_fast, power_slow | 0.654, 0.238 mW | typical only | 1.0, 0.25 mW | met |
| kickback (stretch) | 2.5 mV | 4.0 mV (fast_hot) | 2 mV | missed |
| logic bench, reset test, transitions after done | 0, 0, 0 | RTL, one run | 0 | met |

The datasheet in `doc/datasheet.rst` describes operation and the open limits. After a run, every figure is in `build/signoff/suklat/report.json`.

## Set-up and use

You need the machine's ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 and the sign-off tool `signoff`, which this project needs but does not contain. The first command installs the Python packages, builds the trim logic for d_cosim and runs the whole comparator at typical: reset, one calibration and a pattern of decisions in both ranges, printing the stored codes and the error counts.

    make sim

The second command runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints the open items.

    make test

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
| doc/ | design review and design notes |
