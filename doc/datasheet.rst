Suklat datasheet
================

Suklat is an offset-trimmed sense-amplifier comparator for the baseband ADC of a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv devices. It resolves a differential input from a 200 ohm source at a common mode of 0.80 to 0.90 V, on one supply of 1.08 to 1.32 V from -20 to 85 C. A resistor-loaded nMOS preamplifier drives a StrongARM latch that is clocked straight from the clock pin, and a NAND SR latch, driven through one inverter on each of the latch's outputs, holds the decision on q and qb for the whole cycle. An 8-bit binary-weighted current DAC sinks current from one preamplifier output to cancel the input offset. A successive-approximation trim logic finds one code for each range, each at the clock at which you use that range, when you raise cal, and then stops its own clock. The fast range runs at 500 MS/s, and the slow range runs at 125 MS/s with the preamplifier's tail degenerated to about a fifth of its current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog in
     - differential input, common mode 0.80 to 0.90 V, characterised with 200 ohm in each leg
   * - clk
     - in
     - high evaluates, low resets; 500 MHz in the fast range and 125 MHz in the slow range, in use and while that range is calibrated; characterised with 50 ps edges through 50 ohm
   * - iref
     - in
     - 10 uA reference current into a diode-connected device
   * - slow
     - in
     - range select: 0 fast, 1 slow; change it while clk is low (see Operation)
   * - cal
     - in
     - a rising edge starts one calibration of both ranges; raise it no sooner than 2 us after vdd and iref come up, and hold it high until clk runs at 125 MHz (see Calibration)
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously
   * - q, qb
     - out
     - complementary decision, q high when inp lies above inn plus the trimmed threshold; characterised with four sg13g2_inv_1 inputs and 10 fF on each
   * - done
     - out
     - high once both codes are stored; low during reset and calibration
   * - code_fast, code_slow
     - out
     - stored codes, {side, magnitude[7:0]}; side 1 lowers the threshold

Operation
---------

Clock high evaluates and clock low resets. The latch's tail is switched by the clock pin itself, so evaluation starts at your clock edge; drive clk with an edge of 50 ps or faster. q and qb reach full swing within 0.7 ns of the rising edge and hold until the next decision, so you can sample them on the falling edge of clk. The fast range (slow = 0) runs the preamplifier with a tail of about 280 uA. The slow range (slow = 1) degenerates the same tail to about 57 uA (both from the preamplifier bench on the schematic at typical). Both ranges keep their bias on, so a range change needs no new calibration: the logic loads that range's stored code at once. The DAC's cascode gates are biased from the fast range's unit current in both ranges, so they do not move at a range change. Change slow while clk is low, 4 ns before the first edge of the 500 MHz clock when you enter the fast range, or early in the first 4 ns low phase of the 125 MHz clock when you enter the slow range. Decisions 1 mV beyond the trimmed threshold are then valid from the fourth cycle of the new range. The row range_change_1mv in the results shows this with stored codes that each correct 30 mV, on the same side and on opposite sides.

Calibration
-----------

Each range is trimmed at the clock at which you use it: the fast range at 500 MHz and the slow range at 125 MHz. The fast range's threshold depends on the clock, because at 500 MHz its preamplifier has not fully settled by the clock edge and the latch's own offset reaches the input through less gain than at 125 MHz. On the six mismatch samples at fast_hot that shift reached 1.2 mV on the circuit before this change (design notes, memory and rate shift), so a calibration at 125 MHz would not hold the fast range within 1.5 mV. On the finished core without mismatch the shift is under 0.07 mV at code zero but reaches 0.40 mV at full code (fast_hot, 85 C; ``make memory`` at commit c479119 on the extracted preamplifier, latch and DAC). The threshold does not depend on the comparator's previous decisions by more than 0.051 mV at any corner (the same runs: threshold after three decisions of 1 less that after three of 0).

After vdd and iref come up, the bias takes over a microsecond to settle, because vtail is held by 3 pF and fed from a 2.25 uA replica. In the bias block's bench on the schematic (``signoff sim signoff/suklat.toml block_bias --schematic`` at each corner, commit 03b0c3e, with a 100 ns supply ramp), vtail reaches 99% of its final value 1.08 us after the ramp starts at typical, 27 C, 1.24 us at slow_cold, -20 C, and 0.95 us at fast_hot, 85 C. Hold cal low for at least 2 us after power-up. A calibration started earlier trims against a tail that is still rising, and its codes do not hold once the bias has settled.

Hold the inputs at the same voltage, run clk at 500 MHz and raise cal. The logic closes the input short, which ties inp to inn behind the pins. A difference at your source still reaches the gates, scaled by the short's share of the 200 ohm legs (cal_share of the function bench, in the results table). Count the rising edges of clk from the first one at which cal is high, which is edge 1:

.. list-table::
   :header-rows: 1

   * - edges
     - clk
     - what the logic does
   * - 1 and 2
     - 500 MHz
     - takes cal through its two-stage synchroniser
   * - 3 to 84
     - 500 MHz
     - searches the fast range and stores code_fast at edge 84
   * - 85 to 99
     - you switch to 125 MHz
     - selects the slow range with code zero and waits
   * - 100 (or later) to 181
     - 125 MHz
     - searches the slow range and stores code_slow; done rises at the next edge

Switch clk to 125 MHz so that every period from one edge between 86 and 98 on is 8 ns, with no high or low phase shorter than 1 ns, and then lower cal. The logic starts the slow range's search at edge 100, or two edges after it first sees cal low if that is later, so you may also switch later than edge 98 as long as cal stays high until you have. If you give cal as a short pulse instead, which must still span two edges, the slow search starts at edge 100 and you must switch between edges 86 and 98. A calibration takes 182 edges: with the switch at edge 92, 0.18 us at 500 MHz and 0.72 us at 125 MHz.

Each search sets the side bit and then magnitude bits 7 to 0, each by a majority of five decisions taken after a wait of four cycles. The logic registers each decision once before it counts it, so the comparator's decision has a whole 500 MHz cycle to reach the logic. A rising edge on cal while a calibration runs is ignored, and a calibration always starts at 500 MHz: after a reset in the middle of one, return clk to 500 MHz before you raise cal again. Reset clears both codes and done at once. Done rises once both codes are stored and cal has been seen low, and the logic's clock gate then stays closed until the next rising edge on cal.

The residual offset in the results holds at the temperature and supply at which you calibrated: each offset run calibrates and measures at one corner's temperature and supply. A code that you keep while the die warms or the supply moves is not held to it. The correction of a stored code changes with temperature: at typical and 1.2 V the full code moves the fast range's threshold by 40.4 mV at 27 C and by 46.5 mV at 85 C (trim rows), so a code that corrects 10 mV at 27 C corrects 11.5 mV at 85 C, an error as large as the whole residual limit, before the offset itself drifts. Calibrate again after the temperature or the supply changes.

One LSB of the DAC moves the threshold by 0.158 to 0.159 mV in the fast range and by 0.183 to 0.184 mV in the slow range at typical, 27 C: the full code's shift from code zero on either side, divided by 255 (40.39 to 40.51 mV and 46.72 to 46.84 mV, trim bench of the run in the results). The full code of either side moves it by at least 34 mV at every corner (trim rows below).

Results
-------

The table gives each row of the specification at the three corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C). A row with a maximum shows the largest value at that corner and a row with a minimum the smallest, over the temperatures -20, 27 and 85 C where the row runs there, and over the six fixed-seed mismatch samples of the offset rows. A row without a limit shows its span. The figures come from one ``signoff run signoff/suklat.toml``, named in the table's first line, on the drawn core: the preamplifier, the latch and the DAC are extracted from their layout by Magic with their parallel fingers merged (``make pex``), and the bias block and the output latch run from their schematics. Rows whose source is "model" come from the model bench at that corner, which takes its parameters from simulations of the same netlists. The logic rows come from RTL simulation in Icarus and the flow rows from the routed trim logic, each run once.

.. include:: results.rst

The noise figure is an estimate from .noise. The preamplifier's input-referred density and that of a second instance of the latch, held with its tail on and lp and ln at 95% of vdd where integration starts and referred back through the preamplifier's gain, are each integrated up to 1/(2 T), where T is the integration time seen in a transient. It includes the noise of the two 200 ohm source resistors.

Power is quoted at typical only, with the bench clock excluded. The bias block draws 45.7 uA in both ranges (power bench, schematic, typical).

.. figure:: plots/delay_overdrive.png

   Delay from the clock edge to full output at code zero against overdrive: the model (lines) and the extracted core (points), each overdrive after 0.5 V of the other sign, from the model bench at each corner (``make plots``).

The model holds the integration time fixed, so it reads long at every overdrive, by 4.9 to 7.9% (model bench in the same run).

.. figure:: plots/residual_model.png

   Residual offset after trim over 10,000 of the model's mismatch draws with noise and majority voting, at each corner (``make plots``).

The model searches each range at its own clock, as the logic does, and reads the residual in use half the memory away from the trimmed centre. It takes the memory from a run of the memory bench at code zero at each corner (0.008 to 0.039 mV in the same run). On the six mismatch samples of the offset bench it predicts each sample's residual within 0.14 mV of the transistors', whose ramp resolves 0.1 mV (``scripts/model_samples.py``, which ``make test`` runs). Calibrated at 125 MHz instead, the fast range would carry the shift of its threshold between the two clocks, which the model takes from the same memory run and from the preamplifier's gain at the clock edge at each clock; on its own draws that costs no yield, because its offsets are small against the limit.

.. figure:: plots/trim_transfer.png

   Threshold against trim code in both ranges for one of the model's mismatch draws at typical (``make plots``). Side 1 is drawn as positive codes.

.. figure:: plots/layout_core.png

   The drawn core: the preamplifier, the latch and the DAC (``make plots``).

Limits not met
--------------

Every binding row of the specification is met at the three corners. The stretch rows are missed. The kickback reaches 21.6 to 40.9 mV at inp behind 200 ohm: the latch's input pair, switched from the clock pin, kicks the preamplifier outputs, and part of that reaches the inputs through the pair's gate-drain capacitance. The compact preamplifier carries less wiring on its inputs to smooth it than the first drawing did (25.8 mV at fast_hot). If your source cannot take that, give it a lower impedance at the clock frequency. In the model, the probability that the delay exceeds 1 ns at slow_cold is 10^-5.0 against the stretch goal of 10^-9, because the latch's time constant is 67 ps there. Every open item and its best figure is listed in ``signoff/pending``.
