Design notes
============

Each entry is a failure met while the comparator was brought up, with its cause and the fix. Figures come from ``signoff sim`` runs of the schematic (with estimated wire loads) at the corner named; none comes from an extracted layout.

Bias
----

Cascode bias with no current
   The first cascode bias for the DAC-diode sinks was a diode fed from the slow DAC diode, which itself hung on those sinks. The loop had a stable state with no current: every branch read zero in ``block_bias``. The cascode gates now come from the top of two stacked reference diodes that carry iref itself, so there is no loop and no start-up state.

Cascode gate too low
   Before that, a 0.3u/4u diode at 1 uA gave vcasn = 0.30 V, below the sinks' own gate voltage (0.37 V), so the sinks ran at 10 mV and carried almost nothing.

Slow DAC current short
   With a slow DAC current of a quarter over the gm ratio of 2.8, the slow trim range came out at 31.8 mV at slow_cold in the preamp bench. The pair's simulated gm ratio is 2.41 to 2.50, so the slow DAC diode was cut from 70 to 61 units (0.164 uA a unit).

Preamplifier and latch
----------------------

Offset that followed the stored decision
   The first calibrations stored exactly 128 in both ranges, and the function bench at typical decided 5 mV wrongly right after every 400 mV input of the other sign, in both ranges. Probing the latch showed the losing node regenerating towards the old decision while the pair's drains already favoured the new one. The NAND latch loaded lp and ln through stacked nMOS whose source nodes float or not according to the stored state, so the load on the regenerating nodes followed the previous decision. The decision detector for the equaliser added a second unequal load (lp on the top device of its stack, ln on the bottom). The output latch now buffers lp and ln with two inverters each, and the NAND latch and the detector hang on the buffered nodes. The raw threshold at code zero went from +2.26 mV to +0.03 mV, and the codes from 128 and 128 to 137 and 132.

Precharge residue
   With 0.6 um precharge devices, the latch's pair drains were 3.3 mV apart at the next clock edge after a 400 mV decision (typical, 500 MHz). They are now 1.2 um.

Latch delay at slow_cold
   The latch bench gives a regeneration time constant of 102 ps at slow_cold against the 60 ps budget, and 108 ps in the clock buffer against 60 ps. Lengths of the cross-coupled devices from 0.13 to 0.5 um moved tau only between 90 and 150 ps. This is still open.

Kick on a code-loaded output
   At code 128 the DAC side of the preamplifier carries the drains of the active units, so the latch's common kick (70 to 176 mV in ``block_latch``) became a differential step of about 6 mV at the latch input. Each preamp output now has 8u x 8u of MIM (about 100 fF), which cut the step to about 3 mV.

DAC
---

Dump far from the summing node
   A diode-connected nMOS dump sat about 375 mV below the summing node, which kicked vdac by about 12 mV on every bit change and left a 3.4% error 16 ns later. The dump is now held at the summing node by a small tracking loop.

Settling against the wait
   ``block_dac`` settles to 0.3% in 18 to 33 ns with a 16-unit bench diode, against 16 ns for a wait of two cycles at 125 MHz, so the wait was raised to 4 cycles. The bias block's diodes (75 and 61 units) are stiffer than the bench's; see the settling run below.

Range change at 500 MHz
   The function bench at typical missed 2.5 mV decisions on the fourth cycle after a slow-to-fast change. A bench with the codes stepped by sources showed vtail 12.8 mV short of its fast value 6 ns after the change, against 0.1 mV for vdac. The fast tail replica carried 4.75 uA (1:64). It now carries 12 uA (1:25), which leaves 1.0 mV on vtail at 6 ns, and the fast DAC diode was cut from 100 to 75 units (40 to 30 uA) to pay for it in the slow range. One 2.5 mV decision is still missed at slow_cold.

Benches and logic
-----------------

d_cosim ran the wrong module
   Without ``-s`` Icarus kept every cell of the kit's library as a top module, and d_cosim took one of them: ngspice printed only a warning of mismatched port counts and the outputs stayed at 0. The Makefile compiles with ``-s suklat_trim_cosim``.

Pattern input that ramped
   The first delay pattern put both points of each step at the new value, so the input ramped across the whole previous cycle and the last 1 mV decision read wrong. Each step now holds the old value until just after the falling clock edge.

Reset test without an edge
   The logic testbench started with rst_n already low, so no falling edge reached the asynchronous reset and the outputs stayed unknown until the first clock edge. The test now drives rst_n high and then low, which is the case that the reset has to handle.

Edge cases of the control pins
   ``function_edge_early``, ``function_edge_on`` and ``function_edge_late`` put the rst_n, cal and slow edges 1 ps before, on, and 1 ps after the 50% point of a clock edge. Each was run once at typical with ``signoff sim``: no unknown output, done rose, the codes were 132 and 132 as in the plain run, and no decision was wrong.

Wait before each vote
   ``dac_settling`` was run once at slow_cold with ``signoff sim``. It steps the code 0, 128, 64, 96 on side 1 at 125 MHz with the inputs shorted and reads the preamp output difference just before each clock edge, in LSB of the 0 to 128 step; it does not bisect the threshold on each cycle. The first edge comes 3.9 ns after the step, half a cycle earlier than in the logic. The error falls under 0.3 LSB from the third edge in the fast range (0.20 LSB) and from the fourth in the slow range (0.12 LSB), so the wait of 4 cycles holds at that corner.

Calibration at 500 MHz
   ``offset_cal_500mhz`` repeats the offset bench with the calibration clock at 500 MHz instead of 125 MHz, on the same six mismatch samples at typical (``signoff sim signoff/suklat.toml offset_cal_500mhz --corner typical --samples 6``). The slow-range residual grows from 0.15 mV at worst to 1.65 mV, over the 1.5 mV limit, and the slow codes spread from -29..9 to -47..13 for the same raw offsets; the fast-range residual stays at 0.15 mV. A slow-range decision has not finished, and its outputs have not recovered from the latch's kick, within 1 ns, so the calibration must run at 125 MHz.

Simulation time
   The function bench took 7 min 39 s at typical with reltol 1e-4 and a 10 ps step, and 4 min 3 s with the default reltol and a 20 ps step. Both gave the same codes and the same decisions, so the command benches use the faster setting. The bisections of the delay and trim benches run one and a half clock periods each, since every decision is read from a settled operating point.

CI time
   The whole ``.ci/run`` took 1406 s (23.4 min) on 8 cores, in a clean clone with an empty HOME: 1315 s of ``signoff run`` rows, 84 s for the planted fault, and the rest in set-up, builds and tests.

Limits not met
--------------

Delay rows
   Both delay rows are open (``signoff/pending``). Each attempt is recorded here with the run that measured it.

   1. Output latch sized for its load (2.4u NAND pMOS, 2u nMOS): the latch alone took 163 ps at typical and 243 ps at slow_cold from lp to q in ``block_srlatch``, against 140 ps budgeted for it and the output stage.
   2. Output latch inputs buffered (needed against the stored-state offset above), first inverter tripping just below mid-supply, output inverters doubled: delay_fast at code zero went from 0.72 to 0.68 ns at typical (``signoff sim ... delay_fast --corner typical``). The whole run gives 0.45 to 0.72 ns at typical and fast_hot and 1.13 ns at slow_cold, where the latch's regeneration time constant (102 ps in ``block_latch``) and the common dip of lp and ln before regeneration dominate.
   3. Slow-range load raised from 7.8 to 11 kohm in a scratch copy, to give the DAC more headroom at full code: after a 0.5 V overload the preamplifier's output difference still drifted by about 20 mV through the following 4 ns reset phase, so the change was not kept. The threshold at that load was not measured.

   At full code of either side, a 1 mV input after 0.5 V of the opposite sign is decided wrongly at every corner, in both ranges. At full code the DAC side of the preamplifier rests within about 0.2 V of the supply in the fast range and 0.13 V in the slow range, where the units are in triode. A 0.5 V input drives that side to the supply, the units lose their current, vdac is kicked through their gate-drain capacitance (about 20 mV) and the summing node and dump loop take longer than a cycle to return. At code zero the same pattern is decided right at every corner. Meeting the rows needs headroom for the DAC at full code, or a preamplifier that limits its swing, and a faster latch at slow_cold.

Stretch row: kickback
   The kickback bench reads 2.5 mV at typical and 4.0 mV at fast_hot against 2 mV. The latch input pair is small next to the preamp output node, so each clock edge kicks the outputs by 70 to 180 mV, and part of that reaches the inputs through the pair's gate-drain capacitance.
