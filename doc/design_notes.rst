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
   The function bench at typical decided 5 mV wrongly right after every 400 mV input of the other sign, in both ranges. Probing the latch showed the losing node regenerating towards the old decision while the pair's drains already favoured the new one. The NAND latch loaded lp and ln through stacked nMOS whose source nodes float or not according to the stored state, so the load on the regenerating nodes followed the previous decision. The decision detector for the equaliser added a second unequal load (lp on the top device of its stack, ln on the bottom). The output latch now buffers lp and ln with two inverters each, whose first stage trips low, and the NAND latch and the detector hang on the buffered nodes.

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
   ``block_dac`` settles to 0.3% in 18 to 33 ns with a 16-unit bench diode, against 16 ns for a wait of two cycles at 125 MHz. The first calibrations at W = 2 stored exactly 128 in both ranges. The wait was raised to 4 cycles. The bias block's diodes are 100 and 61 units, which settle faster than the bench's.

Benches and logic
-----------------

d_cosim ran the wrong module
   Without ``-s`` Icarus kept every cell of the kit's library as a top module, and d_cosim took one of them: ngspice printed only a warning of mismatched port counts and the outputs stayed at 0. The Makefile compiles with ``-s suklat_trim_cosim``.

Pattern input that ramped
   The first delay pattern put both points of each step at the new value, so the input ramped across the whole previous cycle and the last 1 mV decision read wrong. Each step now holds the old value until just after the falling clock edge.

Reset test without an edge
   The logic testbench started with rst_n already low, so no falling edge reached the asynchronous reset and the outputs stayed unknown until the first clock edge. The test now drives rst_n high and then low, which is the case that the reset has to handle.

Simulation time
   The function bench took 7 min 39 s at typical with reltol 1e-4 and a 10 ps step, and 4 min 3 s with the default reltol and a 20 ps step. Both gave the same codes and the same decisions, so the command benches use the faster setting.
