# Suklat

Suklat is an offset-trimmed sense-amplifier comparator for the baseband ADC of a 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices. A resistor-loaded nMOS preamplifier drives a StrongARM latch clocked straight from the clock pin, and a NAND SR latch, driven through one inverter on each of the latch's outputs so that its stored state does not load them, holds the decision for the whole cycle. An 8-bit binary-weighted current DAC of nMOS unit sinks, behind two identical cascodes, draws its current from one preamplifier output and so cancels the input offset. Its unit gate vbn follows the range, while its cascode gates are biased from vbf, the fast range's unit gate, which stays on in both ranges, so they do not move when the range changes. A successive-approximation trim logic in SystemVerilog finds one code per range, each at that range's own clock, when calibrate is raised, and then stops its own clock. The fast range runs at 500 MS/s; the slow range runs at 125 MS/s with the preamplifier's tail degenerated to about a fifth of its current.

```
 inp --+--------------+
       | short (cal)  |  preamp          latch (clk pin)   srlatch
 inn --+--------------+--[pair]--outp--[StrongARM]--lp--[inv]--[NAND SR]--q
                              \--outn--[         ]--ln--[inv]--[       ]--qb
                 eq (decided) <--------------------------------------------+
 iref --> [bias: cascode mirrors] --vtail (3 pF)--> preamp tail, degenerated when slow_a
 slow_a ->[both ranges always on] --vbn, vbf--> [trim DAC, 8 bit nMOS sinks] --side--> outp or outn
 clk, rst_n, cal, slow, q --> [trim logic] --> short, slow_a, side, d[7:0],
                                               done, code_fast[8:0], code_slow[8:0]
```

## Results

The table gives every row of the specification at the three corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), each the worst value toward its limit over -20, 27 and 85 C where the row runs there and over six fixed-seed mismatch samples for the offset rows. The transistor rows ("extracted core") run on the preamplifier, the latch and the DAC extracted by Magic with their parallel fingers merged (`make pex`), with the bias block and the output latch from their schematics, so the sign-off labels them "on the schematic". The model rows come from the model bench (`model/`), which takes its parameters at each corner from simulations of the same netlists and is compared with the transistors in model_agreement. The logic rows come from the cocotb bench of the trim logic around the model, in Icarus, and the flow rows from the trim logic routed by the kit's stock OpenROAD flow (`flow/`). A row that is not met is listed in `signoff/pending`; the datasheet (`doc/datasheet.rst`) explains each one.

<!-- results: scripts/results_table.py -->
Written by `scripts/results_table.py` from the `signoff run signoff/suklat.toml` of commit 03b0c3e.

| row | source | typical | slow_cold | fast_hot | limit | status |
|---|---|---|---|---|---|---|
| delay_fast | extracted core | 0.385 | 0.6627 | 0.2657 | at most 0.7 ns | met |
| delay_slow | extracted core | 0.3808 | 0.6502 | 0.2643 | at most 1.5 ns | met |
| residual_offset_fast | extracted core | 0.15 | 0.15 | 0.25 | at most 1.5 mV, at the calibration's temperature and supply | met |
| residual_offset_slow | extracted core | 0.05 | 0.15 | 0.15 | at most 1.5 mV, at the calibration's temperature and supply | met |
| raw_offset_fast | extracted core | -0.4883 to 4.512 | -1.191 to 3.34 | -0.8008 to 7.519 | none | quoted |
| raw_offset_slow | extracted core | -1.074 to 4.082 | -1.543 to 3.184 | -1.113 to 6.387 | none | quoted |
| trim_range_fast | extracted core | 36.41 | 37.66 | 34.88 | at least 30 mV | met |
| trim_range_slow | extracted core | 43.67 | 46.48 | 40.39 | at least 30 mV | met |
| noise_fast | extracted core | 0.5533 | 0.3696 | 0.7528 | at most 1.0 mV rms | met |
| power_fast | extracted core | 0.7603 | typical only | typical only | at most 1.0 mW | met |
| power_slow | extracted core | 0.2382 | typical only | typical only | at most 0.25 mW | met |
| function_typical | extracted core | 0 | typical only | typical only | at most 0 | met |
| function | extracted core | 0 | 0 | 0 | at most 0 | met |
| range_change | extracted core | 0 | 0 | 0 | at most 0 | met |
| model_agreement | model | 7.91 | 6.06 | 7.62 | at most 20 % | met |
| decision_error_rate | model | -2.916 | -5.827 | -2.041 | none | quoted |
| trim_yield | model | 100 | 100 | 99.99 | none | quoted |
| kickback | extracted core | 31.11 | 21.61 | 40.89 | at most 2 mV | missed (stretch) |
| metastability | model | -12.47 | -4.987 | -19.52 | at most -9 | missed (stretch) |
| logic_bench | RTL | 0 | one run | one run | at most 0 | met |
| logic_reset | RTL | 0 | one run | one run | at most 0 | met |
| logic_quiet | RTL | 0 | one run | one run | at most 0 | met |
| flow_violations | routed logic | 0 | one run | one run | at most 0 | met |
| flow_slack_slow | routed logic | 0.0895 | one run | one run | at least 0 ns | met |
| flow_slack_fast | routed logic | 0.124 | one run | one run | at least 0 ns | met |
| range_change_1mv | extracted core | 0 | 0 | 0 | at most 0 | met |
<!-- end of results -->

The drawn blocks are also judged alone: `signoff/suklat_preamp.toml`, `signoff/suklat_latch.toml` and `signoff/suklat_dac.toml` pass DRC, LVS and their one row each (preamp_noise, latch_function, dac_settling) in the `signoff run` of each configuration at commit 03b0c3e. The DAC settles to within 0.07 to 0.21 LSB of its final output 4 ns after the search's steps and the most significant carry (`signoff run signoff/suklat_dac.toml` at commit 03b0c3e on the extracted DAC, whose bench drives the bits through 2 kohm). `make pex` prints each drawn block's extracted wiring: each preamplifier output carries 12.7 fF and each input 24.4 fF, the DAC's summing node 11.6 fF, and each differential pair of nets (inp and inn, outp and outn, lp and ln, the DAC's ports) is equal within 0.4%. The blocks cover 630, 338 and 2,373 um2.

`doc/design_notes.rst` records the crossings, the 20-sample runs, the model's agreement and every design failure. After a run, every figure is in `build/signoff/suklat/report.json`.

## Set-up and use

You need the machine's ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Magic, OpenROAD-flow-scripts under `$FLOW_HOME` and the sign-off tool `signoff`, which this project needs but does not contain. The first command installs the Python packages (numpy, scipy, pytest and cocotb), draws and extracts the core, builds the trim logic for d_cosim and runs the whole comparator at typical: reset, one calibration and a pattern of decisions in both ranges, printing the stored codes and the error counts.

    make sim

The second command runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints the open items.

    make test

Other targets run parts alone: `make logic` runs the logic bench, `make flow` the OpenROAD flow of the trim logic, `make pex` the layout and extraction, and `make plots` the model bench at the three corners and the datasheet's plots (it installs matplotlib). Four run outside CI: `make offset-20` runs the offset bench on 20 mismatch samples at slow_cold and at fast_hot, `make memory` the memory bench (threshold after runs of equal decisions, and its shift between 125 and 500 MHz) at every corner and temperature, `make rate-shift` that shift on six mismatch samples at every corner and temperature, and `make crossings` the delay and block benches at the crossings of the ranges (`benches/crossings.toml`); it fails when any run fails. `make test` ends by comparing the model's residual with the transistors' on the offset bench's samples (`scripts/model_samples.py`). `scripts/results_table.py` writes the table above and the datasheet's from the `spec/values.csv` of a `signoff run`.

Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends in SIGNOFF OPEN.

## Calibration

Each range is trimmed at the clock at which it is used. Hold cal low for at least 2 us after vdd and iref come up: vtail, held by 3 pF, reaches 99% of its final value 0.95 to 1.24 us after a 100 ns supply ramp starts (`block_bias` on the schematic at the three corners), and a calibration against a tail still rising stores codes that do not hold. Raise cal with clk at 500 MHz: the logic closes the input short, which ties inp to inn behind the pins, so the source must present no difference (a source difference reaches the gates scaled by the short's share, cal_share of the function bench). Counting from the first rising edge at which cal is high, the logic searches the fast range at edges 3 to 84 and then selects the slow range and waits. Switch clk to 125 MHz so that every period from one edge between 86 and 98 on is 8 ns, then lower cal; the slow search starts at edge 100, or two edges after cal is seen low if that is later, and ends at edge 181. For each range the logic clears the code, sets the side bit and then tries each magnitude bit from 7 to 0, each by a majority of five registered decisions after a wait of four cycles. Done then rises, and the logic's clock gate (sg13g2_lgcp_1) stays closed until the next calibrate. After done, slow selects the range and its stored code. The residual offset holds at the temperature and supply of the calibration; calibrate again after either changes (see the datasheet).

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode 0.80 to 0.90 V |
| clk | in | high evaluates, low resets; 500 MHz in the fast range, 125 MHz in the slow range, in use and while that range is calibrated |
| iref | in | 10 uA reference current into a diode-connected device |
| slow | in | range: 0 fast, 1 slow |
| cal | in | rising edge starts a calibration, no sooner than 2 us after vdd and iref come up; held high until clk runs at 125 MHz |
| rst_n | in | asynchronous reset, active low, released synchronously |
| q, qb | out | decision, q high when inp is above inn plus the trimmed threshold |
| done | out | high once both codes are stored |
| code_fast, code_slow | out | stored codes, {side, magnitude[7:0]}; side 1 lowers the threshold |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core that wires them |
| rtl/ | the trim logic |
| benches/ | ngspice testbenches, the d_cosim wrapper and the logic testbenches |
| scripts/ | command benches, the measurements that the benches print, and the datasheet's plots and table |
| model/ | the comparator model and its bench |
| flow/ | the OpenROAD flow of the trim logic, its constraints and hooks |
| layout/ | the Magic scripts that draw and extract the core |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement scripts, their cases, and the planted faults |
| doc/ | datasheet with its plots, design review and design notes |
