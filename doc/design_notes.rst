Design notes
============

Each entry is a failure met while the comparator was brought up, with its cause and the fix. Figures come from ``signoff sim`` runs of the schematic (with estimated wire loads) at the corner named, except in the part on the drawn core, where each figure says whether the preamplifier, the latch and the DAC were extracted (the bias block and the output latch are not drawn and always run from their schematics). The first part covers the circuit as it first landed; the second, the faster circuit that replaced its latch clocking, output latch, DAC and tail bias (reviewed in ``doc/design_review.rst``, S1 to S19). Entries of the first part that name a pMOS DAC, a dump loop or a clock buffer describe that earlier circuit.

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
   The function bench took 7 min 39 s at typical with reltol 1e-4 and a 10 ps step, and 4 min 3 s with the default reltol and a 20 ps step. Both gave the same codes and the same decisions, so the command benches use the faster setting. The bisections of the delay and trim benches first ran one and a half clock periods each, reading the first decision after the operating point; they now run three and a half, reading the third (see the threshold of the first evaluation below), which more than doubled their time. The trim bench bisects 9 times instead of 11, which leaves 0.2 mV of the full-code window and read 39.88 against 39.82 mV for the fast range at typical, 27 C. A maximum step of 40 ps in place of 20 ps cut the offset bench by about a quarter but moved one stored code and two residuals by 0.1 to 0.2 mV on the six samples at typical, so the command benches keep 20 ps.

CI time
   The whole ``.ci/run`` took 1406 s (23.4 min) on 8 cores for the first circuit, in a clean clone with an empty HOME. For the faster circuit, before any cut, it took 1961 s (32.7 min): 1836 s of ``signoff run`` rows, 117 s for the planted fault and the rest in set-up. The offset bench (18 runs of about 6 min) takes half of the CPU time, and the function bench's three runs start last, when the other rows are done. The cuts below were each checked against the earlier figures before they were kept:

   - The trim bench reads the second evaluation (0.35 mV from the third at most, slow_cold and fast_hot at -20 C) and bisects 9 times; it took about half its time.
   - The bisection trials of the delay and trim benches run at reltol 1e-3 and twice the pattern's step: every threshold and delay at typical and slow_cold, -20 C, came out unchanged. The pattern keeps reltol 1e-4.
   - The windows of the bisections are narrowed to the thresholds' known range, so the delay benches bisect 10 times for the same resolution.
   - The power bench's steps are 10 and 20 ps in place of 5 and 10 ps: power_fast and power_slow read 0.7363 and 0.2242 mW, as before.
   - The offset and function benches run 170 calibration cycles in place of 180; done rises in the 172nd cycle of the timeline, 6 reset cycles included.

   Not kept: the delay benches on the second evaluation (0.15 to 0.25 mV off at slow_cold, which moved delay_fast by 15 ps), a 40 ps maximum step in the offset bench (see above), and KLU as the solver (no gain on ``delay_fast``).

Faster comparator
-----------------

Clock buffer and five stages
   On the first circuit, delay_fast at slow_cold took 1.13 ns at code zero: 110 ps in the latch's two-inverter clock buffer and 680 ps in the output latch, whose path from lp to the later output crossed five gate stages (input inverter, NAND, NAND, and two output inverters). The latch tail is now driven from the clk pin, and the NAND SR latch is driven by lp and ln themselves, with a pull-down on each output gated by the inverted opposite input, so the first output moves one stage after lp or ln falls.

Common dip at mid-supply
   With a 3u tail switch and a 3u pair, lp and ln both fell through vdd/2 before they split by 50 mV (337 and 432 ps at slow_cold), and the cross-coupled pairs started near their threshold. A 32u tail, a 24u pair and 8u cross-coupled nMOS cut the time constant in ``block_latch`` at slow_cold from 100 to 47 ps; the block now takes 278 ps at 6 mV and draws 123 uA on average, against 397 ps and 59 uA before.

Equaliser gated by the clock
   Gating eq with clk, so that it ends exactly at the next rising edge, left 8 mV of the previous 0.5 V decision on the preamplifier outputs at the edge, because the equaliser then acts only during the decided part of the evaluation phase. eq is now OR(lpb, lnb), taken through a NOR and an inverter; it rises once the latch has decided and falls when lp and ln are precharged again, 0.3 to 0.5 ns into the reset phase.

Output latch that remembered its state
   Driving the NAND latch directly from lp and ln put its pull-up pMOS on lp and ln, and the channel of the one that is on depends on the stored state, so the threshold followed the last decision by up to 1.4 mV and a constant 0.5 mV input toggled (review S10). A first balance with 2u capacitors against 6u pull-ups did not track the corner: at fast_hot the comparator kept its last decision against 2.5 mV and every 1 mV decision of ``delay_fast`` failed (S11). A twin pull-up to vdd balanced better but fought its copy's inverter for the whole evaluation and raised power_slow to 0.66 mW at typical, so it was dropped. The pull-ups are now 3u, and each input carries a 1u pMOS capacitor whose channel exists in the other stored state. The ``memory`` bench (threshold after +10 mV against after -10 mV) reads 0.19, 0.33 and 0.50 mV at typical, slow_cold and fast_hot.

Series resistors at the latch inputs
   500 ohm between each preamp output and the latch gates halved the kick at the input but cost 40 ps at full code at slow_cold, where the delay had no room, so they were not kept (S8, S17).

Preamp cascode against the kick
   A cascode on the preamplifier's pair cut the kickback to 1.4 mV at typical, but left the pair 0.06 V of drain-source voltage at ss, 1.08 V and vcm 0.90 V, where a 1 mV decision failed. It was not kept; kickback stays a missed stretch row (S8).

pMOS DAC at overload
   A 0.5 V input leaves the preamp output that the pMOS DAC feeds with no pair current, so the output rose to vdd and the units' channel charge moved vdac by 20 to 36 mV for several cycles; every 1 mV decision after 0.5 V of the other sign failed at full code. No clamp fits, because in normal operation the output sits within 0.2 V of vdd (S1). The DAC is now a set of nMOS unit sinks behind two identical cascodes on switched ports, which the resistor loads always supply.

Dump loop with no operating point
   The dump-tracking loop of the first DAC had no operating point in the nMOS design: at full code the dump carries nothing, and at code zero the summing node sits 0.36 to 0.46 V up. The loop was removed; the sum-versus-dump drain error in ``block_dac`` is under 0.03 LSB at the major transitions, and the dump has its own one-unit bleed so that it does not float at full code (S3).

Cascode bias from a diode stack
   In a draft of the changed plan, an output clamp biased from a diode stack put the clamp level below the DAC cascode's source at ss, 1.08 V and -20 C (S7). vcn now comes from a two-unit mirror into a stack of seven short nMOS inside the DAC, with 0.45 pF on vcn, and there is no clamp.

Tail gate kicked by the overload
   A 0.5 V overload lifts the preamp's common-source node by about 0.14 V, which kicked the tail gate by 6 to 8 mV through the tail's gate-drain capacitance, so the tail current stayed 5% low for more than a cycle and the full-code threshold moved by 1 to 1.7 mV (S2). vtail now carries 3 pF and is the same in both ranges; ``block_bias`` reads a kick of 0.73 mV on vtail (ss, 1.08 V, 85 C, bcs resistors).

Slow range by switched degeneration
   The first circuit switched the tail gate between two replicas; with 3 pF on vtail a range change would have had to move that capacitor. The slow range now lowers the tail current with a 1u/6.9u rppd resistor in the tail's source, bypassed by a 20u nMOS in the fast range. This also raises the slow range's transconductance per unit of current, so the slow DAC units are a third of the fast ones (0.11 against 0.33 uA). At ss, 85 C and vcm 0.90 V an earlier sizing left the slow pair 55 mV of drain-source voltage and a gain of 1.3 at full code, and 1 mV decisions failed (S6); the slow tail cut and the smaller slow units lift the slow common mode.

Fast DAC bias too weak
   A bias budget of 35 uA left the fast DAC diode too weak: vbn was 11% short 7 ns after a slow-to-fast change (S12). The fast diode now takes 33 uA through a cascode, the select switches are 16u (4u took 6.1 ns to settle into the fast range at slow_cold), and the bias takes 45.7 uA in all at typical.

Threshold of the first evaluation
   At ff, 1.08 V, 85 C and full code, the delay bench's bisection read the threshold on the first evaluation after the operating point, which lies about 1 mV from that of the running comparator, because the latch's kicks and the equaliser have not acted yet; the 1 mV inputs of the pattern then fell on the wrong side (S16). The delay and trim benches now hold each trial for three evaluations and read the third.

Noise bench replica
   The noise bench copied the latch's sizes into a hand-written replica, which a resized latch would have left behind (review L7). It now holds a second instance of ``suklat_latch`` with clk high and lp and ln held at 95% of vdd through noiseless 100 ohm sources, where integration starts.

Calibration near zero
   ``case_cal_near_zero_above`` and ``case_cal_near_zero_below`` run the offset bench with an input difference added in each range, at the gates during calibration and at the pins after it, which moves the raw threshold at code zero to +0.08 or -0.08 mV (under one LSB, about 0.15 mV). They were run once at typical without mismatch (``signoff sim signoff/suklat.toml case_cal_near_zero_above case_cal_near_zero_below --corner typical``). The raw bisection resolves 0.1 mV, so the thresholds read +0.05 mV in both ranges for the first case and -0.05 (fast) and -0.15 mV (slow) for the second. The stored codes were 0 and 0, then -1 and 0; the residuals were 0.05 and 0.05 mV, then 0.05 and 0.15 mV. A threshold within one LSB of zero is left within one LSB, on either side, in both ranges.

Residual in the fast range
   The offset bench calibrates at 125 MHz and reads the fast range's residual with a 500 MHz ramp. On the six samples at fast_hot the residual reads 0.05 to 1.15 mV (``signoff sim signoff/suklat.toml offset --corner fast_hot --samples 6``). ``offset_ramp_125mhz`` repeats the same samples with the fast-range ramp at 125 MHz, with the same stored codes (``signoff sim signoff/suklat.toml offset_ramp_125mhz --corner fast_hot --samples 6``): 0.05 to 0.45 mV. Sample by sample the 500 MHz residual is 0, 0.1, 0.1, 0.7, 0.7 and 0.8 mV larger, the largest at codes 23, 12 and -7. So up to 0.8 mV of the fast residual comes from the difference between the clock of the calibration and that of the decisions. Two causes fit and were not separated by a run: at 500 MHz the preamp outputs have a quarter of the time to recover from the previous decision and the latch's kick, and a slow ramp repeats the same decision, which the memory bench shows moves the threshold by up to 0.5 mV at fast_hot. The rest, up to 0.45 mV, is the search's quantisation (one LSB) plus the same effect at 125 MHz. The slow range decides at the calibration's own clock, and its residual stays at 0.35 mV or less at every corner.

Drawn core
----------

``layout/suklat_layout.tcl`` draws the preamplifier, the latch and the DAC in Magic from the kit's device generators and writes one GDS for each into ``build/layout`` (``make layout``). Wires are painted by small procs of each block: the preamplifier drops each device's pins onto tracks in the channel beside its row, in an order listed in the script, and the DAC packs its channel tracks from left to right, with every net's track running to its own Metal4 trunk. The three configurations ``signoff/suklat_preamp.toml``, ``suklat_latch.toml`` and ``suklat_dac.toml`` pass DRC with zero errors and LVS with a match (``signoff run signoff/suklat_BLOCK.toml``). Areas are 3621, 338 and 14919 um2, with the preamplifier's first 8u x 8u capacitors.

Latch crossing
   The first latch layout crossed lp and ln over the axis with lp on the upper track, which gave lp 0.03 fF more wiring than ln. Copies of ``latch_function`` at 0.2 and 0.4 mV either side of zero then made 3 errors at typical, so the layout alone was worth 0.4 to 0.6 mV of offset. A vdd-tied Metal2 line on each side of the two crossing wires brought lp and ln to 5.0327 and 5.0319 fF, and the same copies made no error at 0.2 mV (typical 27 C, slow_cold at -20 and 85 C, fast_hot at 85 C) or at 0.05 mV (typical 27 C, slow_cold -20 C). These copies were run outside CI; CI runs the locked bench at 1 mV.

Preamplifier dummies
   The input pair is one 34-finger row in ABBA units of two fingers. A dummy at each end tied to vss needs a break in the diffusion that the pair shares; one with its gate on vss and source and drain on tail failed LVS. The end fingers now have gate, source and drain on tail, and LVS drops them. With gate contacts only at the bottom, the guard ring came too close to the top of the gates (pSD.i, pSD.j), so the gates are contacted at both ends. Magic writes rppd without its EXTBlock layer, so the script gives the cell a MASKHINTS_EXTBLOCK property. Each load resistor is two straight bars of half length in series, placed common-centroid with the other side's.

DAC wiring
   The extracted DAC carries far more wiring than its estimated loads: 94 fF on sum, 80 fF on dump, 79 fF on vcn, 100 to 170 fF on the switch gates and 179 fF on vbn, against 2 to 10 fF before. outp and outn first ran side by side with 4.6 fF between them; each now has its own row and about 17 fF of wiring.

Preamplifier outputs slowed by their wiring
   With the drawn blocks in the comparator (``signoff sim signoff/suklat.toml delay_fast delay_slow --corner typical,slow_cold,fast_hot``, extracted preamplifier, latch and DAC), the 8u x 8u MIM capacitors left each preamp output with about 80 fF of wiring on top of 100 fF: delay_fast rose to 0.67 to 0.69 ns at slow_cold, and at fast_hot the 1 mV decisions after 0.5 V at full code of side 0 failed (2 wrong at 85 C in delay_fast, 1 at -20 C in delay_slow). The capacitors are now 4u x 4u (about 27 fF), which brings the output capacitance back near that of the schematic. Then, on the extracted blocks, delay_fast read 0.340 ns at fast_hot, 85 C, and 0.640 ns at slow_cold, 85 C, and delay_slow 0.228 ns at fast_hot, -20 C, with no wrong decision. These were the only points run before CI; the 0.55 ns target at slow_cold is missed on the extracted core, within the 0.7 ns limit.

Twenty mismatch samples
   ``make offset-20`` ran the offset bench on 20 samples at slow_cold and at fast_hot on the schematic, before the blocks were drawn. Every sample met both residual rows: the fast residual reads 0.05 to 0.85 mV at slow_cold and 0.05 to 1.25 mV at fast_hot, and the slow residual 0.05 to 0.45 and 0.05 to 0.75 mV. The raw offsets spread from -5.3 to 6.7 mV (fast) and -4.7 to 5.8 mV (slow), and the codes from -28 to 39.

Extracted netlists that CI could not finish
   With the three blocks drawn, CI did not finish within its 7200 s: the rows of ``signoff run signoff/suklat.toml`` had taken 7003 s when it stopped. Magic extracts every finger as its own transistor, so the DAC's 83 schematic instances became 522 and the preamplifier's 23 became 138; one ``delay_fast`` run at typical took 577 s on that netlist (three runs side by side), against 255 s with the DAC from its schematic. ``layout/suklat_extract.tcl`` now runs Magic's extraction with the sign-off's settings (capacitance to every node, no resistance), and ``scripts/merge_parallel.py`` writes each set of equal parallel fingers as one instance with m equal to their count and the mean of their diffusion areas, so the junctions add up to the drawn ones and every capacitor stays; the rows simulate that netlist through the cells' ``extracted`` keys (``make pex``), and the sign-off matches it against the schematic. The DAC falls to 134 instances, the preamplifier to 17 and the latch to 12. One ``delay_fast`` run at typical, 85 C, then took 198 s and read 0.376 ns with the same three thresholds as the finger-by-finger netlist (0.375 ns).

   The first merged netlist left out pre_layout=0, which the sign-off writes on every extracted transistor: the model then adds its own overlap and fringe capacitance on top of the extracted wiring, and delay_fast at typical, 85 C, read 0.679 ns with its code-zero decisions 50 ps slower. A bench of the latch alone crossed 9 ps later on that netlist than on the sign-off's; with pre_layout=0 the two cross at the same femtosecond.

Resistor bodies with no dc path
   With the merged netlist, the trim bench at typical, 27 C, failed its operating point ("timestep too small" after gmin and source stepping failed, with a singular matrix at two preamplifier nodes). Magic gives each rppd body a node of its own that only capacitance joins to the rest, nine of them in the preamplifier, in the sign-off's extraction too; which run fails depends only on the order of the matrix. The configurations ``suklat.toml`` and ``suklat_preamp.toml`` set ngspice's rshunt to 1 Tohm, which gives every node a dc path and draws 1.2 pA a node at 1.2 V; the trim run then passed with the same thresholds as before.

CI time on the drawn core
   The long transients of the offset and function benches had a largest step of 20 ps, so most of their time went to steps between edges while the comparator idled. The function bench took 802 s at 20 ps (eight runs side by side), 362 s at 100 ps and 316 s at 200 ps at typical, with the same codes (123 and 126) and no wrong decision, and 217 s at 200 ps at fast_hot with the same codes as at 100 ps (108 and 118). On the offset bench, the codes at 20, 100 and 200 ps were the same on samples 1 and 2 at typical and on the six samples at fast_hot; one fast-range residual moved by one ramp step (0.75 mV at 20 ps, 0.65 mV at 100 and 200 ps, fast_hot sample 1), and 1.35 mV at 100 ps read 1.25 mV at 200 ps (fast_hot sample 5). These transients now take 200 ps as their largest step. Not kept:

   - The offset bench's raw bisections at 100 ps: one of 18 runs stopped with "timestep too small" at iref, and a raw threshold, read on the first decision after the operating point, moved by 0.6 mV (fast_hot sample 4, slow range). They keep 20 ps.
   - The bisection trials of the delay and trim benches at ten times the pattern's step: at typical every threshold stayed within 0.02 mV, but at fast_hot, 85 C, the slow range's full-code threshold of side 0 moved from 46.81 to 46.40 mV, and the 1 mV decision after -0.5 V then came out wrong, so delay_slow failed there. They keep twice the pattern's step.

   With the 100 ps step, the bisection trials at ten times the pattern's step and the raw bisections at 100 ps, ``make all`` and ``signoff run signoff/suklat.toml`` took 24 min 14 s on the 8 cores (169 min of CPU), the planted fault not yet being run. The offset bench took about 245 s a run, delay_slow 240 s, delay_fast 172 s, trim 150 s and the function bench 260 s; the three function runs start last and run alone for their last 170 s. The three block configurations take 44 s together.

   With these settings (200 ps in the offset and function transients, 20 ps in the raw bisections, the bisection trials at twice the pattern's step), ``.ci/run`` on a clean clone of main with an empty HOME took 1598 s (26.6 min, 176 min of CPU) and ended green, each configuration in SIGNOFF OPEN or PASS: 1391 s of specification rows, 140 s for the planted fault, 31 measurement tests, and the three block configurations with DRC clean and LVS matched (preamp_noise 0.30 to 0.42 mV rms and latch_function 0 on the extracted blocks). Its rows read delay_fast 0.215 to 0.657 ns, delay_slow 0.231 to 0.599 ns (0.254 ns at fast_hot, 85 C), the same offset codes and residuals as the 100 ps run above, and all other figures as listed in the README.

Residual on the drawn core
   In the same run, the fast-range residual on the extracted blocks read 1.65 mV at fast_hot, sample 3, over the 1.5 mV limit, and 1.35, 1.25 and 1.25 mV on the samples with codes 63, 52 and 46. 1.65 mV is the end of the ramp: every 500 MHz decision of that ramp was 0, so the threshold lies above +1.6 mV. The residual grows with the code: it reads 0.85 to 1.65 mV on the six samples with codes of 22 to 63 (all positive, in all three corners) and 0.05 to 1.05 mV on the eleven with codes of -12 to 9, while the slow range, which decides at the calibration's own 125 MHz, stays at 0.65 mV or less. So at a large positive code the 500 MHz threshold lies above the 125 MHz threshold that the calibration trimmed. On the schematic the same difference was up to 0.8 mV (see the fast range's residual above). The likely cause is the wiring that the drawn DAC adds on its summing and cascode nodes (94 fF on sum), which the DAC's current must charge again after each equalising pulse; at 500 MHz that takes a larger share of the 1 ns reset. ``signoff sim signoff/suklat.toml offset_ramp_125mhz --corner fast_hot --samples 6`` on the extracted blocks reads the same samples with the fast-range ramp at 125 MHz, with the same codes: 0.05 to 0.75 mV, and 0.45 and 0.15 mV at codes 39 and 63, where the 500 MHz ramp reads 1.65 and 1.25 mV. So the clock of the decisions, not the search, moves the threshold by 1.1 mV or more at those codes; that the DAC's wiring is the cause was not confirmed by a run. The row stands in ``signoff/pending`` with this figure; no attempt on the drawn core has been made yet.

DAC step at the most significant carry
   ``signoff sim signoff/suklat.toml block_dac --corner typical --samples 6 --schematic`` prints the step from code 127 to 128 of each mismatch sample, less one LSB, on the schematic DAC: -2.86 to 2.37 LSB in the fast range and -3.65 to 3.07 LSB in the slow range, against an estimate from the unit's mismatch of 2.05 and 2.70 LSB (one sigma). A step under one LSB less than nothing makes the search at that carry non-monotonic, so a trimmed threshold near code 128 can be left up to about 3 LSB (0.45 mV) from zero. The units are 0.3u/1u; halving this error needs four times their area.

Crossings
   ``make crossings`` ran once on the drawn core: the delay benches on the extracted blocks (merged netlists, 20 ps steps, before the offset and function benches took 200 ps), and each block's bench on the schematic, because the block benches probe inner devices. ``benches/crossings.toml`` adds the resistors' and capacitors' extremes against the opposite MOS corner (ss_res_bcs: ss, 1.08 V, -20 C with bcs; ff_res_wcs: ff, 1.32 V, 85 C with wcs); the delay benches ran at -20, 27 and 85 C there.

   - ss, 1.08 V, 85 C: delay_fast 0.641 ns, delay_slow 0.593 ns, no wrong decision.
   - ff, 1.08 V, 85 C: 0.363 and 0.341 ns. ff, 1.32 V, -20 C: 0.215 and 0.231 ns.
   - slow_cold with vcm 0.90 V: 0.625 and 0.611 ns. fast_hot with vcm 0.80 V: 0.329 and 0.261 ns.
   - ss_res_bcs: delay_fast 0.632 to 0.652 ns, delay_slow 0.559 to 0.577 ns.
   - ff_res_wcs: delay_fast 0.212 to 0.310 ns, but delay_slow fails at all three temperatures: at full code the 1 mV decisions after 0.5 V of the other sign come out wrong (4, 4 and 1 of the 12 at -20, 27 and 85 C; code zero is right). This is the overload at full code that the cascoded DAC mended at the three corners; with wcs resistors and capacitors the slow range's load and its capacitance recover more slowly within the 4 ns reset. It is not mended, and stands in ``signoff/pending`` (crossings).

   Every block bench ran at every crossing with no failed run. The preamplifier's gain at the clock edge (``gain_fast``) reads 2.5 to 3.7 against the budget's 4; the latch's time constant 62 to 233 ps and its kick 300 to 640 mV; the DAC's drain headroom at full code 335 to 515 mV; the bias settles to the fast range in 3.5 to 5.2 ns. The block benches have no limits of their own, so these are quoted, not judged.

Delay rows
----------

The delay rows were open on the first circuit; each attempt is recorded here with the run that measured it.

1. Output latch sized for its load (2.4u NAND pMOS, 2u nMOS): the latch alone took 163 ps at typical and 243 ps at slow_cold from lp to q in ``block_srlatch``, against 140 ps budgeted for it and the output stage.
2. Output latch inputs buffered (needed against the stored-state offset above), first inverter tripping just below mid-supply, output inverters doubled: delay_fast at code zero went from 0.72 to 0.68 ns at typical (``signoff sim ... delay_fast --corner typical``). The whole run gave 0.45 to 0.72 ns at typical and fast_hot and 1.13 ns at slow_cold, where the latch's regeneration time constant (102 ps in ``block_latch``) and the common dip of lp and ln before regeneration dominated.
3. Slow-range load raised from 7.8 to 11 kohm in a scratch copy, to give the pMOS DAC more headroom at full code: after a 0.5 V overload the preamplifier's output difference still drifted by about 20 mV through the following 4 ns reset phase, so the change was not kept. The threshold at that load was not measured.
4. The faster circuit above (pin-clocked latch, NAND latch on lp and ln, cascoded nMOS DAC, degenerated slow tail). ``signoff sim signoff/suklat.toml delay_fast delay_slow --corner typical,slow_cold,fast_hot`` on the schematic, each at -20, 27 and 85 C, at code zero and at full code of either side, every 1 mV input after 0.5 V of the other sign: no wrong decision; delay_fast 0.20 to 0.54 ns (worst 0.541 ns at slow_cold, -20 C, full code, side 0) and delay_slow 0.20 to 0.53 ns (worst 0.526 ns at slow_cold, 85 C). Both rows are met on the schematic; the 0.55 ns target for delay_fast at slow_cold, which leaves 0.15 ns for extraction, is met with 9 ps to spare. No layout is drawn yet, so no extracted figure exists.

5. The drawn core (preamplifier, latch and DAC extracted by Magic and merged, with 4u x 4u MIM capacitors), ``make all`` and ``signoff run signoff/suklat.toml``: delay_fast 0.215 to 0.657 ns (worst at slow_cold, -20 C), met; delay_slow 0.231 to 0.599 ns except fast_hot, 85 C, where, in the run before CI, a bisection trial at ten times the pattern's step set the full-code threshold 0.41 mV low and one 1 mV decision failed. With the trials back at twice the pattern's step, that point read 0.254 ns with no wrong decision (``signoff sim signoff/suklat.toml delay_slow --corner fast_hot --at temp=85``, and again in the CI run). The 0.55 ns target for delay_fast at slow_cold, set to leave room for extraction, is missed by 0.11 ns on the extracted core, inside the 0.7 ns limit. At the crossing ff_res_wcs delay_slow fails (see crossings above).

Stretch row: kickback
---------------------

On the first circuit the kickback bench read 2.5 mV at typical and 4.0 mV at fast_hot against 2 mV. The faster circuit reads 17.7, 11.6 and 23.9 mV at typical, slow_cold and fast_hot (same run as the delay rows): the 24u latch pair, clocked from the pin with a 32u tail, kicks the preamp outputs far harder, and part of that reaches the inputs through the preamp pair's gate-drain capacitance. Series resistors at the latch inputs and a preamp cascode both helped and both failed other rows (see above), so the stretch row stays missed.

Model
-----

The model bench (``model``, ``model/model_bench.py`` with the equations in ``model/suklat_model.py``) simulates four things at each corner through the sign-off's netlists, with the preamplifier, the latch and the DAC extracted: a dc run of the whole comparator with the clock held low (the preamplifier's gain from a 1 mV step either side, the DAC's span at full code of either side, and the DAC unit's gm/Id from a 1% step of iref), the noise bench in each range (the slow range with its period and windows four times longer), the latch bench in each range at that range's preamplifier output common mode, and the comparator at code zero with 1, 3 and 10 mV after 0.5 V of the other sign. The offsets are drawn from the kit's Vth coefficient and the input pairs' areas in ``cells/``. The figures below come from ``signoff sim signoff/suklat.toml model --corner typical,slow_cold,fast_hot`` and gave the same figures in the ``signoff run`` of commit 7af6af7. Run one deck after another, the bench took 4 to 5 minutes a corner and ended that sign-off run last, about 5 minutes after every other row; it now runs the noise, latch and comparator decks of both ranges side by side after the dc run, which took 80 s at typical with the same figures.

Latch decisions all 0 at fast_hot
   The first latch runs timed 0.1 to 100 mV at the latch's input with one sign. At fast_hot every decision at 0.1 and 0.3 mV came out 0: the extracted latch has an offset of its own of that size. The latch runs now start at 1 mV and time each input with both signs, and the model takes the mean of the two delays.

String cases in ngspice's control language
   The dc run first chose its cases with ``if $case = p``. No case matched, so every run held the same input and code and the gain came out zero. The cases are numbered now.

Delay against the transistors
   The model's delay is the latch's delay at 100 mV (the clock and integration time) plus the regeneration time constant times the logarithm of the swing over the integrated input, the input times the preamplifier's gain and the latch's integration gain, with the time constant fitted to the latch at 1, 3.2 and 10 mV. Against the comparator at code zero it is 8.2% off at slow_cold, 10.7% at typical and 12.1% at fast_hot at worst (the slow range at 1 mV), so model_agreement is met at every corner. The model reads long at 16 of the 18 points, by 1.8 to 12.1%. The latch runs drive the latch from 2.3 kohm in both ranges, while the slow range's load is about four times larger. The slow range's agreement is within the same figures as the fast range's. An earlier fit over 0.1 to 10 mV with one sign read 17.1% long at slow_cold at 10 mV, where the latch's integration shortens with the input, which the model holds fixed.

Residual of the model against the transistors
   Over 10,000 draws with noise and majority voting, the model's residual has a sigma of 0.13 to 0.32 mV and reaches 1.36 mV at worst (fast_hot, slow range), and every draw is trimmed within 1.5 mV in both ranges. The model calibrates and decides at the same clock. It does not hold the shift of the fast range's threshold between the 125 MHz calibration and the 500 MHz decisions, which leaves 1.65 mV on one extracted sample at fast_hot (see the drawn core above). The model's trim yield is therefore an upper bound.

Decision errors and metastability
   With the noise estimate of each range, one 1 mV decision by a majority of five is wrong with a probability of 10^-3.26 at typical, 10^-7.22 at slow_cold and 10^-2.08 at fast_hot, where the noise is 0.69 mV rms in the fast range and 0.78 mV rms in the slow range. The probability that the delay exceeds 1 ns for an input uniform over 0.5 V either side is 10^-11.8 at typical and 10^-10.7 at fast_hot, but 10^-5.4 at slow_cold, where the time constant is 69 ps and the integration takes 365 ps. The metastability stretch row is missed at slow_cold.

Fault that moves the model
   The planted fault ``tail_feed_narrow`` writes the tail replica's feed device at a tenth of its width. At typical, ``signoff sim`` of the model in a patched copy gives a gain of 1.17 against 3.27 in the fast range, noise of 1.80 against 0.42 mV rms, a decision error rate of 10^-0.83 against 10^-3.26 and a trim yield of 95.6% against 100%. The noise bench reads 1.53 to 2.18 mV rms at typical against the 1.0 mV limit, so noise_fast catches it.

Figures of two builds
   The CI run of commit edf4dd8 on a clean clone read model_agreement 12.74% at fast_hot against 12.14% in the run of commit 7af6af7, with the same sources of the model's netlists. Three more figures moved: residual_offset_fast at slow_cold, sample 6, by one 0.1 mV ramp step, trim_range_slow at fast_hot, 85 C, by 0.04 mV, and power_slow in the seventh digit. Magic writes the extracted coupling capacitors in another order in each build, so ngspice orders its matrix differently and the bisections can end one step apart. The results tables name the run that they come from. The extracted netlists are not yet written in a fixed order.

Trim logic
----------

The logic bench (``make logic``) runs the RTL in Icarus under cocotb and drives it with decisions of the model's parts: 240 parts with noise and 60 without, each calibrated once, plus calibrate pulses of 1 to 40 cycles and one longer than a calibration, second pulses during a calibration, pulses across its end, resets in each search, and range changes in both directions. Each stored code is compared with the model's own search fed the same noise. The earlier bench with a fixed comparator in SystemVerilog stays as ``make logic-sv``.

Second search from a held pulse
   A calibrate pulse that rose one cycle before the search ended and was still high afterwards started a second calibration: the release state saw the first synchroniser stage's 1 not yet in the second, took cal as low, raised done for one cycle and then saw the rising edge. Pulses rising 2, 3 or 8 cycles before the end were right. The release state now waits for both synchroniser stages to be low. The bench then passes its 2645 checks.

   With the model's typical figures and noise, the noisy parts' residuals span -3.7 to 3.3 LSB in the fast range and -4.2 to 3.6 LSB in the slow range, and the noise-free parts' -1.5 to 1.9 LSB. The planted fault ``majority_of_four`` (four votes needed out of five) gives 328 failures; without noise its codes do not change.

Flow
----

``flow/run_flow.py`` takes the trim logic through the kit's stock OpenROAD flow at 500 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, then times the routed design at each corner alone with a 5% derate. It gives no DRC or antenna violation and a worst slack of 0.116 ns at the slow corner and 0.124 ns at the fast corner (2 min 10 s on three cores). The flow times both corners with its own extraction, which has one set of wire rules.

Decision path at the slow corner
   A trial of the flow with decision arriving 0.7 ns after the edge, the comparator's delay limit, and a one-cycle path missed by about 0.17 ns at the slow corner through the vote logic into the trial register. Changes of synthesis and placement moved it by 50 ps at most. The logic reads decision only while it calibrates, with clk at 125 MHz, so the constraints now give that input a four-cycle path.

A threshold that forgets and settles
------------------------------------

The entries below follow the review of the drawn core (``doc/design_review.rst``, M1 to M8 and Q1 to Q7). Unless an entry says otherwise, each figure comes from ``signoff sim`` of one bench with the preamplifier, the latch and the DAC extracted from their layouts, at the corner named, without mismatch.

Memory of the output latch
   The memory bench (``benches/memory.sp``) bisects the threshold after three decisions of 1 and after three of 0, at code zero and at full code of either side, in the fast range at 500 and at 125 MHz and in the slow range at 125 MHz. On the landed circuit at fast_hot, 85 C, it read 0.58, 0.57 and 0.57 mV in the fast range at 500 MHz, 0.50, 0.47 and 0.47 mV at 125 MHz, and 0.44, 0.47 and 0.46 mV in the slow range: after a run of 1 the threshold lies lower, so the comparator tends to repeat its decision. The NAND latch hung its pull-up pMOS on lp and ln, and the channel of that pMOS forms with its drain at vdd or at ground according to the stored decision, so the load on the regenerating nodes followed the last decision. The 1u capacitors that were to balance it left most of it. Now lp and ln each drive one inverter alone, a second inverter drives the NAND latch, and the falling output is pulled down from the first inverter. The same bench then read 0.027, 0.051 and 0.035 mV in the fast range at 500 MHz (fast_hot, 85 C). The rising output now moves three gates after lp or ln falls instead of one, which cost about 40 ps at code zero at slow_cold, -20 C (``delay_fast``: 545 against 585 ps with the compact preamplifier).

   ``make memory`` then ran the bench on the finished core at the three corners and at -20, 27 and 85 C (18 runs, 35 min on the eight cores, 254 CPU minutes). The memory reads at most 0.051 mV, in the fast range at 500 MHz at full code of side 1 (slow_cold, 85 C); at most 0.035 mV at code zero, 0.027 mV in the fast range at 125 MHz and 0.035 mV in the slow range. That meets the 0.1 mV target everywhere. The same runs give the shift of the fast range's centre from 125 to 500 MHz without mismatch: -0.065 to +0.006 mV at code zero, but +0.11 to +0.40 mV at full code of side 1 and -0.12 to -0.40 mV at full code of side 0, largest at fast_hot, 85 C. The full code's threshold (about 48 mV at fast_hot) moves by 0.8% between the clocks, as the preamplifier's gain at the clock edge does. This misses the 0.1 mV target, and is the second reason to calibrate each range at its own clock.

Size of the first inverters
   First inverters of 2u/4u released the equaliser about 0.1 ns sooner, but their Miller capacitance left 0.090 mV of memory at code zero against 0.051 mV with 1u/2u, and slowed the StrongARM's regeneration at slow_cold from 70 to 87 to 89 ps against 79 to 81 ps with 1u/2u (``block_latch``, schematic). The inverters are 1u/2u.

Equaliser released sooner
   A detector that drove eq from the second inverters through two mirrored NAND half-stacks released eq 0.37 ns after the falling edge at slow_cold, -20 C, against 0.58 ns before, which was meant to let the fast range settle by the next edge. At full code, 1 mV after 0.5 V of the other sign then took 712 ps against 678 ps with the landed NOR detector (``delay_fast``, slow_cold, -20 C, landed DAC), because the outputs were released while the preamplifier still recovered from the overload. Precharge devices of 4u in place of 2u on lp and ln cost another 8 to 22 ps there and raised the latch's kick on its inputs from 302 to 324 mV. Neither was kept: with each range calibrated at its own clock, the fast range's settling at the edge no longer moves its trimmed threshold.

Rate shift and the sign of the residual
   Without mismatch the centre of the fast range's threshold lay 0.19, 0.32 and 0.26 mV higher at 500 MHz than at 125 MHz at code zero and at full code of side 1 and side 0 (landed circuit, fast_hot, 85 C). On six mismatch samples (``benches/rate_shift.sp``, code zero, fast_hot) the shift read +0.49, +0.002, +1.20, -0.34, +1.02 and +0.03 mV at centres of +0.47, +1.19, +7.78, -2.60, +12.13 and -1.56 mV: it grows with the part's offset, about 0.08 mV for each millivolt, and has its sign. The latch's own offset reaches the input through the preamplifier's gain, which at 500 MHz has not fully built up by the clock edge (3.37 against 3.51 at typical on the final circuit, the model bench's gain deck). A calibration at 125 MHz trims the threshold through the settled gain and leaves the rest at 500 MHz, and a rising ramp, which reads the threshold after a run of 0, adds half the memory. Both push the threshold of a part with a positive raw offset, which takes a positive code, further positive, which is why the 20 new samples read larger residuals at positive codes. Holding the shift under 0.1 mV on a part with a 12 mV raw offset would need the two gains to agree within 0.8%, which a resistor-loaded preamplifier cannot settle to in a 1 ns reset phase.

Calibration at each range's own clock
   Each range is now trimmed at its own clock: the fast range at 500 MHz, then a gap in which the receiver switches the clock, then the slow range at 125 MHz. The decision is registered once before the votes, so its path is one 500 MHz cycle. ``signoff sim signoff/suklat.toml offset --corner fast_hot --samples 6`` on the compact preamplifier, the new output latch and the landed DAC read a fast residual of 0.15 to 0.25 mV and a slow residual of 0.05 to 0.25 mV, where the landed circuit read up to 1.65 mV. ``function``, ``function_switch_early`` and ``function_switch_late`` (the clock switched at edges 86 and 98) at typical each stored codes of -127 and +122 and made no wrong decision.

Raw threshold on the running comparator
   The offset bench's raw bisection read the first decision after the operating point, which lies up to about 1 mV from the threshold that the running comparator shows the calibration. It now holds each trial for three evaluations and reads the third. On the six samples at fast_hot, bisected in 12 steps over 50 mV either way (24 uV), the fast range's raw thresholds moved by -0.43 to -0.11 mV and the slow range's by -0.13 to +0.01 mV (the old bisection resolved 0.1 mV). To save CI time the bench now bisects 20 mV either way in 10 steps (39 uV), and fails if a threshold ends at the window's edge.

Compact preamplifier with the wrong fingers
   A first compact drawing of the preamplifier used fingers of 4 um where the schematic has 2 um. LVS compares total widths only and passed, but the bias block's replica of the tail is made of 2u/0.4u fingers and tracks the tail only if the tail has the same fingers, and the full-code thresholds at slow_cold, -20 C, moved from about 37.5 to 33.1 mV. The drawing now holds every transistor at the schematic's finger width and count, each wide finger drawn as two 2u fingers stacked, and the thresholds read 37.4 and 37.5 mV again.

DAC settling
   The DAC's locked row asks for at most 0.5 LSB of error 4 ns after each of a search's first steps (0 to 128, 128 to 64, 64 to 96) and after the carry from 127 to 128, on either side, in both ranges. The bench (``benches/dac_settle.sp``) loads the DAC's ports as the preamplifier does, with its rppd load resistors and their range bypass and a sink of the pair's share of the tail, and with the latch's inputs, and biases it from the bias block. A first version of the bench loaded the ports with the whole preamplifier, whose own output capacitance gives the slow range a time constant of 0.65 to 0.83 ns (review, Q1), so that it judged the preamplifier's settling more than the DAC's. The step from 96 to 127 only prepares the carry and is printed but not judged. Each code holds 40 ns and its settled value is the mean of the hold's last 10 ns: on the redrawn DAC at every corner and temperature, that mean after 30 to 40 ns lay within 0.02 LSB of the one after 70 to 80 ns.

   The DAC as first drawn read 1.5, 2.8, 0.4 and 0.6 LSB in the fast range and up to 24 LSB in the slow range at typical, 27 C: its 1u drivers charged 100 to 170 fF of drawn wiring on the switch gates, and the output did not move for 2 to 3 ns. The schematic DAC met the row in the fast range but read 0.46 to 0.60 LSB at fast_hot in the slow range on the step from 0 to 128. Probing it showed two slow tails: vbn, kicked by about 2 mV through the units' gate-drain capacitance when the most significant bit's tail moved from the dump's level to the summing node's, which rests 0.17 V higher at code zero, recovered with the slow bias diode's 5 ns; and vcn, pulled down by the selected cascode's source, recovered over tens of nanoseconds, and every unit's drain followed it. Two attempts did not help: bleeds of eight units on the cascodes' sources, to hold the summing node nearer its working level at code zero (0.65 LSB), and four times the decap on vcn (0.83 LSB). Each bit now has a cascode of its own (gate vcb) that holds its units' drains near 0.21 V whatever the summing node, the dump and vcn do, so a code step no longer moves the units' drains or kicks vbn. With that, the switches shrink to 20 nm a unit, the ports to 4u and the output and dump cascodes to 8u/0.3u, which keeps capacitance off the summing node and the outputs, and the output bleeds are eight units behind cascodes of their own. The bias takes 16 units, 6.3% of full scale, and vcn's mirror 12 units: with 8 the step at fast_hot read 0.43 LSB.

   The redrawn DAC covers 2,373 um2, with 11.6 fF of wiring on its summing node and 0.85 fF on each port (0.1% apart). ``signoff run signoff/suklat_dac.toml`` at commit 5a8f368 (80 ns hold) read 0.10 to 0.28 LSB over the three corners at -20, 27 and 85 C, the worst at fast_hot, 85 C, slow range, 0 to 128, and DRC, LVS and the planted fault pass. In ``block_dac`` on the schematic the step from 127 to 128 without mismatch is 0.21 LSB at slow_cold, against about zero before, because bit 7's drain sags about 20 mV at full scale; the mismatch sigma of that step is about 2.4 LSB.

   With the hold cut from 80 to 40 ns, two of the nine runs of ``signoff run signoff/suklat_dac.toml`` (slow_cold, 27 and 85 C, slow range) stopped with "timestep too small" exactly where five or eight bits switch at once (160 and 200 ns), so CI failed on that row. 100 Newton iterations a step did not help. Each bit now comes through 2 kohm, about the output resistance of a small logic gate, in place of an ideal 50 ps source on the switch gates, and every run finishes. A largest step of 50 ps reads within 0.003 LSB of 20 ps at slow_cold in a third of the time (200 ps read 0.05 LSB high), so the bench now uses 50 ps. The whole configuration then read 0.09 to 0.27 LSB, the worst at fast_hot, 85 C, and its spec check took 101 s against 370 s.

Clock switch inside the calibration
   A first version of the logic waited a fixed 16 edges between the two searches, so the receiver had to switch the clock between edges 86 and 98. A second cal pulse in that gap, or a reset there, would have left a receiver switching at the wrong time and the slow search at 500 MHz, with nothing to flag it (review, Q5). The slow search now also waits until both synchroniser stages have seen cal low, so you hold cal, switch the clock and then lower cal. The logic bench covers a short pulse with the switch at edges 86 and 98, cal held with the switch at edge 150 (the slow search then starts at edge 154), pulses of 1 to 40 cycles, a second pulse in the gap and a reset there: 2673 checks, no failure, no unknown output after reset and no transition after done.

Decision register and its hold path
   With the decision registered once before the votes, the flow gives a one-cycle path from the decision pin at 500 MHz. The decision's input delays first counted from the registers' mean clock arrival, like the other ports, but q can move 78 ps after the edge at the clk pin (fast_hot, a large input), before the gated clock reaches the register (review, Q6). They now count from the clk port, 0.078 to 0.7 ns, and the flow closes the hold path: ``make flow`` reads no violation and a worst slack of 0.090 ns at the slow corner and 0.124 ns at the fast corner.

Memory and shift in the model
   The model bench runs the memory deck at code zero in the fast range at 500 and 125 MHz and in the slow range, with one prior decision and narrower windows than the memory bench, and a deck of the preamplifier's gain at the clock edge at both clocks. The memory enters the residual in use as half its value either way; the shift between the clocks enters only a range calibrated at another clock, so the design's ranges carry none, and the model prints the yield of a 125 MHz calibration of the fast range beside its own. In the ``signoff run`` of commit 5a8f368 the memory read 0.008 to 0.039 mV, the nominal shift -0.047 to 0 mV, and the gain at the edge 3.08 against 3.27 at typical, 3.02 against 3.75 at slow_cold and 2.72 against 2.78 at fast_hot. ``scripts/model_samples.py`` compares the model's residual with the transistors' on the offset bench's six samples at each corner: the codes agree within two and the residuals within 0.14 mV. Before the DAC was redrawn the stored codes lay five to eight codes from the model's, because the summing node's capacitance on the selected port moved the threshold with the side bit at code zero.

Merged netlists in a fixed order
   Magic writes its extracted capacitors in another order in each extraction, even of one GDS, which moved model_agreement and one ramp step between builds. The merge now sorts and renumbers the devices and the capacitors and sums each merged device's junctions in sorted order. ``tests/test_extraction.py`` extracts each drawn block twice and finds the same bytes, where Magic's own two netlists of the DAC differed.

Rate shift on the finished circuit
   ``make rate-shift`` bisects the fast range's centre at 500 and at 125 MHz, at code zero, on the six mismatch samples at each corner and at -20, 27 and 85 C (54 runs, 77 min on four of the eight cores). The worst sample reads -0.20, -0.24 and -0.28 mV at typical, -0.35, -0.42 and -0.53 mV at slow_cold and -0.13, -0.16 and -0.18 mV at fast_hot, at the three temperatures. The same sample is the worst everywhere although its offset is only 0.2 to 1.2 mV, so the shift now follows the latch's own offset rather than the part's whole offset. That is over the 0.1 mV target, and is why each range is calibrated at its own clock: a range then never decides at a clock other than the one it was trimmed at, and the shift enters no residual. At slow_cold the preamplifier's gain at the clock edge is 3.02 at 500 MHz against 3.75 at 125 MHz, which is where the largest shift lies.

Crossings on the finished core
   ``make crossings`` ran on the finished core (commit 144bcb1; 16 min on the eight cores, 115 CPU minutes), with the delay benches on the extracted preamplifier, latch and DAC and the block benches on the schematic. All 22 delay runs met their rows with no wrong decision: ss, 1.08 V, 85 C: 0.655 and 0.628 ns (delay_fast and delay_slow); ff, 1.08 V, 85 C: 0.379 and 0.375 ns; ff, 1.32 V, -20 C: 0.236 and 0.234 ns; slow_cold with vcm 0.90 V: 0.652 and 0.639 ns; fast_hot with vcm 0.80 V: 0.267 and 0.264 ns; ss_res_bcs: 0.643 to 0.657 and 0.620 to 0.637 ns; ff_res_wcs: 0.234 to 0.265 and 0.235 to 0.264 ns. The slow range at ff_res_wcs, which made wrong 1 mV decisions at full code on the first drawing, now decides every one right. Two changes since bear on it, the per-bit cascodes, which hold the DAC's units out of the overload, and the compact preamplifier, whose outputs carry 12.7 fF of wiring against 81 fF; no run separated the two. Every block bench ran: the preamplifier's gain at the clock edge reads 2.54 to 3.68, the latch's time constant 26 to 80 ps and its kick 307 to 643 mV, and the DAC's drain headroom at full code 318 to 387 mV (quoted, not judged).

CI time on the finished core
   The ``.ci/run`` of commit cb51ecd on the project's CI failed after 2271 s: two runs of the DAC's settling row stopped (see DAC settling above). On a clean clone here, the same commit spent 2289 s on the comparator's rows alone, beside other runs. The comparator's rows took about 17,700 CPU-seconds: the offset bench 6,690 (18 runs of about 370 s, of which 278 s is the calibration transient with its 186 clock edges and the two ramps), delay_slow 3,490, delay_fast 2,100, trim 2,070, the function bench 1,420 and the model 1,080. Of the offset bench's 39,700 steps, 30,400 are under 20 ps, around the clock edges, and only 4,200 are at the 200 ps largest step, so a larger step would not shorten it. ``make signoff`` now runs the four configurations side by side, and the DAC's bench takes 50 ps steps. ``.ci/run`` on a clean clone of commit a2dd51d with an empty HOME then took 1908 s (31.8 min, 236 min of CPU) and ended green with SIGNOFF PASS for all four configurations: 1799 s of the comparator's rows and 90 s for its planted faults. A second clean-clone run, of commit 3deab47 (the same circuits and benches; only the design notes and the way the Makefile filters its list of configurations changed), took 1790 s (29.8 min, 221 min of CPU; 1686 s of the comparator's rows), also green with four SIGNOFF PASS. The first is 1.8 min over the 30 minutes that CI aims at and the second just within them, against 1533 s for the last green run before the calibration at each range's own clock; the offset and function benches now run a calibration of 186 edges, and the model runs its memory and gain decks. No run timed these parts apart.

Stretch rows on the finished circuit
   In the ``signoff run`` of ``.ci/run`` on a clean clone at commit cb51ecd the kickback reads 31.1, 21.6 and 40.9 mV at typical, slow_cold and fast_hot, against 17.7 to 25.8 mV on the first drawing. The compact preamplifier's inputs carry 24 fF of wiring against 75 fF before, which may have smoothed the kick at inp behind 200 ohm; no run put the wiring back to separate this from the other changes. The model's log10 P(delay > 1 ns) reads -12.5, -4.99 and -19.5, so metastability stays missed at slow_cold, where the latch's time constant is 67 ps and the integration 447 ps. Both are stretch rows and stay in ``signoff/pending``.

Twenty samples
   ``make offset-20`` ran the offset bench on 20 samples at slow_cold and at fast_hot on the finished, extracted core (40 runs, 50 min on four cores). The fast residual reads 0.05 to 0.25 mV at both corners and the slow residual 0.05 to 0.45 mV at slow_cold and 0.05 to 0.15 mV at fast_hot. The raw offsets span -6.0 to 6.5 mV (fast) and -5.2 to 4.5 mV (slow), and the codes -41 to +38. The first six samples are the ones that CI runs, so these runs share six of their samples with the CI rows; on the landed circuit the 20 samples of a seed that no run of the project uses read up to 1.65 mV.

Cascode biases at a range change
   With stored codes that trim 30 mV, 1 mV decisions after a slow-to-fast change were right only from cycle 11 at fast_hot (cycle 12 with the codes on opposite sides), from cycles 7 and 8 at typical and from 5 and 6 at slow_cold, against the four cycles that the specification allows (``range_change_1mv`` on the extracted core at commit a4f30a0, 8, 4 and 2 wrong decisions). Every fast-to-slow change was valid from cycle 4. vcb and vcn, the DAC's cascode gates, were fed from 2 and 12 units mirrored from vbn and held by about 0.45 pF each, so when the unit current tripled they had to move 90 to 160 mV on sub-microamp currents, with a time constant near 100 ns. The unit drains, the summing node and the dump followed them down, and the units, whose output resistance is low, gave a few percent less current. The range_change row, which judges 2.5 mV on cycles 4 and 5 with codes for 20 mV, and the DAC settling bench, which steps codes within one range, did not see it.

   The DAC's cascode bias reference now takes its gate from vbf, the fast range's diode in the bias block, which stays on in both ranges, so vcb and vcn do not move at a range change. The first attempt met the row: 0 wrong decisions at the three corners, every decision right from cycle 1 to 3 (``signoff sim signoff/suklat.toml range_change`` on the extracted core). The reference left its place in the unit array, which now holds a spare pair, and is drawn beside the bias stacks. The slow range pays for it: power_slow rises from 0.2315 to 0.2382 mW (power bench, extracted core, typical), and its cascode nodes sit 70 to 140 mV higher. At full code the output's compliance point, where the port current has fallen by 1%, rises from 273 to 333 mV at ss, 1.08 V, -20 C and from 323 to 385 mV at 85 C, against an output near 0.71 V (``block_dac`` on the schematic). The slow full scale grows by about 5%, and trim_range_slow reads 40.4 mV at worst (fast_hot, -20 C) against 37.9 mV. dac_settling reads 0.07 to 0.21 LSB at slow_cold and fast_hot at -20 and 85 C on the extracted DAC (``signoff sim signoff/suklat_dac.toml dac_settle``).

   ``.ci/run`` on a clean clone of commit 03b0c3e, with an empty HOME, ended green, each of the four configurations in SIGNOFF PASS. It read range_change_1mv 0 at the three corners, every decision right from cycle 1 to 3 after either change, with codes 190 (fast) and 171 (slow) at typical, 203 and 175 at slow_cold and 168 and 161 at fast_hot; power_slow 0.2382 mW and power_fast 0.7603 mW; trim_range_slow 40.39 mV and trim_range_fast 34.88 mV at worst (fast_hot, -20 C); dac_settling 0.068 to 0.209 LSB; and the residual offsets 0.25 mV at worst. The raw offsets of the six fixed-seed samples are not those of earlier runs (up to 7.52 mV at fast_hot, sample 2, against 3.85 mV at commit 5a8f368), with every residual still within 0.25 mV. The DAC gained a device, and ngspice draws each device's mismatch in netlist order, so the same seeds likely fall on different devices; no run has confirmed that.

   The run took 5646 s on the eight threads of this machine, and 690 CPU minutes (41,192 s user, 227 s system), 5367 s of them in the comparator's rows. The same benches ran about two and a half times slower a run than in the earlier CI timings above: an offset run took about 890 s against about 370 s at commit cb51ecd, and a function run about 1150 s. The range_change_1mv bench took 240 to 390 s a corner. No run here separated the machine's speed from this change. The CPU time is over the 120 minutes that the project's CI allows, as it was before this change (221 CPU minutes at commit 3deab47, above); cutting it is open.
