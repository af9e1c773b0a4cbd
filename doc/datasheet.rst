Suklat datasheet
================

Suklat is an offset-trimmed sense-amplifier comparator for the baseband ADC of a 2.4 GHz receiver on IHP SG13G2. It resolves a differential input from a 200 ohm source at a common mode of 0.80 to 0.90 V, on one supply of 1.08 to 1.32 V from -20 to 85 C. The decision is held on q and qb for the whole clock cycle. A calibrate pulse trims the input offset of each range with an 8-bit current DAC, after which the trim logic stops its own clock.

Every figure on this page comes from the schematic with estimated wire loads, simulated in ngspice 45 with the kit's models through ``signoff run signoff/suklat.toml``. No layout is drawn yet, so no figure comes from an extracted netlist. Figures of the model are not available yet.

Operation
---------

Clock high evaluates and clock low resets. The fast range (slow = 0) runs at 500 MS/s with a 300 uA preamplifier tail; the slow range (slow = 1) runs at 125 MS/s with 75 uA. The bias branches of both ranges stay on, so a range change needs no new calibration, and decisions are valid from the fourth cycle of the new range.

A rising edge on cal starts the calibration of both ranges, with clk at 125 MHz. During it the input short is closed, so the source must present no difference. A source difference reaches the gates scaled by the share of the short, which is 0.12 at typical, 0.18 at slow_cold and 0.09 at fast_hot with 200 ohm legs. Each range takes 9 steps of 9 cycles: the side bit, then magnitude bits 7 to 0, each decided by a majority of five decisions after a wait of 4 cycles. Done rises once both codes are stored and cal has been seen low. Any calibrate pulse that arrives while a calibration runs is ignored.

The stored code is {side, magnitude}. Side 1 injects the DAC current into the output that follows inp, so it lowers the threshold. One LSB is about 0.145 mV at the input in the fast range and 0.152 mV in the slow range at typical.

Results
-------

The typical column comes from ``signoff sim`` runs of each bench at the typical corner. The worst column comes from one whole ``signoff run signoff/suklat.toml`` over typical, slow_cold and fast_hot, with the delay, trim and noise rows also at -20, 27 and 85 C and the offset rows over six mismatch samples a corner.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - worst
     - limit
   * - wrong decisions, function pattern
     - 0
     - 0
     - 0
   * - stored codes with 20 mV at the gates (fast, slow)
     - 132, 132
     - 119, 112 at fast_hot
     - over 100, sides differ
   * - wrong 2.5 mV decisions after a range change
     - 0
     - 1 at slow_cold
     - 0
   * - residual offset after trim, fast / slow
     - 0.35 / 0.15 mV
     - 0.55 / 0.25 mV
     - 1.5 mV
   * - raw offset of the same samples, fast / slow
     - -4.9 to 2.4 / -4.5 to 1.5 mV
     - -7.9 to 2.6 / -7.2 to 2.0 mV
     - quoted
   * - trim range, fast / slow
     - 37.0 / 38.9 mV
     - 32.9 / 32.6 mV
     - at least 30 mV
   * - delay at 1 mV, code zero, fast / slow
     - 0.68 / 0.66 ns
     - 1.13 / 1.14 ns at slow_cold
     - 0.7 / 1.5 ns
   * - input noise, fast range (estimate)
     - 0.26 mV rms
     - 0.36 mV rms at fast_hot, 85 C
     - 1.0 mV rms
   * - power, fast / slow, bench clock excluded
     - 0.654 / 0.238 mW
     - typical only
     - 1.0 / 0.25 mW
   * - bias current, both ranges
     - 53 uA
     -
     -
   * - kickback at inp behind 200 ohm
     - 2.5 mV
     - 4.0 mV at fast_hot
     - 2 mV (stretch)

The noise figure is an estimate from .noise: the preamplifier's input-referred density and that of a replica of the latch input pair, biased as in mid-integration and referred back through the preamplifier's gain, are each integrated up to 1/(2 T), where T is the integration time seen in a transient (172 ps at typical). It includes the noise of the two 200 ohm source resistors.

Limits not met
--------------

At full code of either side, a 1 mV input that follows 0.5 V of the opposite sign is decided wrongly in both ranges, so the delay rows are open. At full code the DAC side of the preamplifier sits within about 0.13 V (slow range) to 0.2 V (fast range) of the supply, so a large input drives the DAC units out of saturation and their current takes longer than a cycle to return. At code zero the same pattern is decided right, in 0.68 ns (fast) and 0.66 ns (slow) at typical. The open rows and their best figures are listed in ``signoff/pending``.
