Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second review of the plan added cases C1 to C4. Each row names the test or run in this project that covers the case, or says that it is still open. A run named here is a ``signoff sim`` run of the schematic at the typical corner unless the row says otherwise. Open rows are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 4:1 cut of tail and DAC current cuts the pair's gm only 2.4 to 3 times, so the slow trim range falls under 30 mV.
     - serious
     - The slow DAC unit current is the fast one over the simulated gm ratio of 2.45 (61-unit slow diode against a 100-unit fast one on the same sinks).
     - ``trim_range_fast`` and ``trim_range_slow`` at every corner and at -20, 27 and 85 C: 32.9 and 32.6 mV at worst, above the limit but under the 34 mV budget.
   * - R2
     - An nMOS DAC lowers the output common mode at full code, so the latch integrates too slowly at slow_cold.
     - serious
     - The DAC is made of pMOS sources that inject current, so the code raises the common mode.
     - ``delay_fast`` and ``delay_slow`` run at code zero and at full code of either side; both are open at full code (listed).
   * - R3
     - A bit switched in series drops its sources into triode, and the vdac kick outlasts the wait before the vote.
     - serious
     - Each bit is steered between the summing node and a dump held near the summing node by a tracking loop. The wait W is 4 cycles at 125 MHz: the settling bench needs 3 in the fast range and 4 in the slow range at slow_cold.
     - ``dac_settling`` bench, run once at slow_cold and recorded in the design notes (not in CI); ``residual_offset_*`` rows.
   * - R4
     - At 500 MHz the slow range cannot resolve LSB-sized inputs and keeps part of the latch kick.
     - serious
     - Calibration runs with clk at 125 MHz.
     - ``residual_offset_fast`` and ``residual_offset_slow``, calibrated at 125 MHz: 0.55 and 0.25 mV at worst. The counter-case ``offset_cal_500mhz``, run once at typical, gives 1.65 mV in the slow range.
   * - R5
     - With a slow bias, a range change leaves the DAC current short for several cycles, and a trim near code zero hides it.
     - serious
     - Both ranges' bias branches stay on, and vdac is switched between two diodes sized to settle within three cycles of the new range (``block_bias``: 5.7 ns to the fast range and 18 ns to the slow range at typical). The function bench trims 20 mV at the gates in each range.
     - ``range_change`` and ``function`` at every corner: one 2.5 mV decision is still missed at slow_cold (listed).
   * - R6
     - An adc_bridge between its thresholds returns an unknown value, and a control edge on a clock edge leaves the synchronisers at x.
     - serious
     - Every adc_bridge has in_low equal to in_high at vdd/2, every dac_bridge drives vdd with 100 ps edges, and the d_cosim wrapper raises ``unknown`` on any unknown value and keeps it.
     - ``logic`` bench reset test; ``function`` bench ``unknown_outputs``; the three ``function_edge_*`` benches, run once at typical and recorded in the design notes.
   * - R7
     - At 1.08 V and -20 C the cross-coupled pair regenerates near weak inversion.
     - moderate
     - Cross-coupled nMOS at 0.25 um, near the reverse short-channel dip; pMOS at minimum length.
     - ``block_latch``: tau 102 ps at slow_cold against the 60 ps budget; ``delay_fast`` at -20 C is open (listed).
   * - R8
     - .noise at the operating point misses the latch, whose pair carries no current with clk low or high.
     - moderate
     - The noise bench adds a replica of the latch input pair and tail, biased as in mid-integration.
     - ``noise_fast`` prints the preamp part, the latch part and their sum, as an estimate: 0.36 mV rms at worst.
   * - R9
     - With both ranges' bias always on, slow power reaches its limit.
     - moderate
     - Bias current is counted once and printed apart by the power bench.
     - ``power_fast`` and ``power_slow``: 0.654 and 0.238 mW at typical, bias 53 uA printed apart.
   * - R10
     - The offset runs, the delay runs at every temperature and the faults exceed the CI time.
     - moderate
     - Each bench sets its maximum step (20 ps in the command benches), and the planted fault aims at the power bench.
     - The time of the whole CI run is recorded in the design notes.
   * - C1
     - The calibration short removes the function bench's 20 mV offset, so both stored codes stay small and a mux that never switches passes.
     - serious
     - During calibration the function bench drives the source so that the shorted gates see +20 mV in the fast range and -20 mV in the slow range (the source difference is scaled by the measured share of the short, 0.012 at typical). The run fails unless both magnitudes exceed 100 and the sides differ.
     - ``function`` bench: ``code_fast_*`` and ``code_slow_*``.
   * - C2
     - The summing node loads only the selected output, so a change of side moves the threshold by the latch's common kick.
     - serious
     - A matched dummy summing node is connected to the unselected output through complementary port switches.
     - ``block_dac``: ``side_kick_mv`` 0.21 mV for a 20 mV common step. Calibration cases with raw thresholds just either side of zero are still open.
   * - C3
     - The delay benches never apply 1 mV after a large input, so preamplifier memory can reverse decisions unseen.
     - serious
     - Each 1 mV input in the delay benches follows one cycle of 0.5 V of the opposite sign. The preamplifier outputs are equalised from the moment the output latch has decided until clk falls.
     - ``delay_fast`` and ``delay_slow`` patterns: right at code zero, wrong at full code of either side (listed); ``block_preamp`` ``recover_*``.
   * - C4
     - A calibrate pulse longer than the calibration, or one overlapping its end, blocks the next calibration.
     - serious
     - After the last bit the logic holds done low, with its clock running, until cal has been sampled low.
     - ``logic`` bench: a 300-cycle pulse and a pulse overlapping the end, each followed by a normal calibration.
