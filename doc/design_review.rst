Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. The table keeps each finding, what was done about it and where it is exercised. A second set of cases, found later by reading the plan, follows it. Every figure in the tables comes from the schematic, in the bench named in the last column, from the whole sign-off run that the README's results table quotes unless the cell names another run. Status words: *built* means the fix is in the circuit or logic and its test runs; *open* means it is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cancellation array injects at the pin, so its charge reaches Cin at once. An edge that came with Tx would land before the chopper flips and be demodulated with the wrong sign, and at +100 fF every bit would stay set.
     - blocks calibration
     - The rail switches one clk cycle after the chopper (``cph`` follows ``tx`` by four cycles) with edges of about 100 ns. Calibration runs at 400 kHz.
     - calibration bench at +100 fF, -100 fF and a third baseline; its full-code frame prints the CA, buffer and integrator peaks (built)
   * - 2
     - Keeping a bit while the sign holds truncates, which leaves 0 to 1 LSB instead of half an LSB either way, and a baseline near a code step fails.
     - blocks calibration
     - A half unit on the other line adds half an LSB of baseline during the bit trials, so the kept code rounds.
     - calibration bench, third baseline just below a code step (built); the controller's self-checking bench over -100 to +100 fF is open
   * - 3
     - The chain's own offset is chopped into a square wave that ramps the integrator. With Rint at one thirty-second, 25 mV at the chopper ramps 1.2 V and picks the wrong side.
     - blocks calibration with mismatch
     - Rint is one eighth while calibrating (a ramp of 12 times the offset), the comparator offset is below 2.5 mV at 3 sigma, and the CA and buffer inputs are sized for the offset.
     - Held in the first cut: the offset reached about 25 mV sigma and five of nine calibration samples chose the wrong line. An offset servo in the buffer now holds the chain offset at the chopper to about 2.5 mV sigma, and the step peaks stay near 200 mV. Calibration bench prints the integrator peak in every step (built)
   * - 4
     - A four-period decision carries about 34 uV (10.6 fF) of noise, so one vote leaves about half of all parts above 6 fF, while the noiseless transient passes.
     - risks calibration in silicon
     - Each step takes the majority of 1, 15, 63 or 255 decisions (``votes``). The transistor bench runs one vote.
     - majority logic in the controller (built); the model's residual distribution is open
   * - 5
     - The error frozen on COFF was left out of the noise estimate, and sources behind the chopper were weighted with the chopped window.
     - risks noise
     - COFF of at least 5 pF per side, a .noise run in the offset-sampling state, and the plain window less the offset sample for sources behind the chopper.
     - noise bench and its window tests in ``tests/test_noise_window.py`` (built)
   * - 6
     - The CA's phase margin falls below 60 deg at fast_hot because the feedback factor rises through the Rfb-Cfb zero.
     - blocks ca_dm_stability
     - Loop crossover at least twice that zero at every corner, with the Cin bottom plate on the pin side.
     - ca_loop bench (open)
   * - 7
     - The pfet_01v8 threshold near 1.1 V at ss and -20 C leaves no headroom for an input pair at 1.62 V.
     - blocks rows at slow_cold
     - pfet_01v8_lvt input pairs at a common mode near VDD/3.
     - block testbenches print the worst saturation margin (built); loop benches are open
   * - 8
     - In the integrating state COFF leaves the amplifier inputs without a DC path, so .noise has no operating point, and a behavioural resistor body makes no noise.
     - risks noise
     - .noise only in states with a defined operating point, and resistors from the generic res_high_po model.
     - ``tests/test_resistor_noise.py``: a 200 kOhm kit resistor shows 4kTR within 5 % (built)
   * - 9
     - At a 100 kHz Tx the display pulse is in band and moves the output by about 20 %.
     - risks display at 100 kHz
     - The display row is judged at 400 kHz. The 100 kHz figure belongs to the model.
     - display bench at 400 kHz (built); model figure open
   * - 10
     - 300 fF over 64 periods needs 1.12 V against a 1.0 V swing at 1.62 V.
     - minor
     - The datasheet gives the full-scale touch for each window.
     - model (open)
   * - 11
     - Whole-channel runs that each begin with a power-up search would not fit the CI time.
     - risks CI time
     - ``code_in`` preload for every bench but calibration, gains against one no-touch run, display off and on in one simulation, the master clock as a digital clock.
     - CPU table in ``doc/cpu.rst`` (built)
   * - 12
     - The line's first mode leaves 5.8 % of the charge behind at 400 kHz with an ideal chain, and about 6.3 % with the planned poles.
     - settling row unmet
     - Small delays, the chopper at three clk cycles for the largest 400 kHz signal, and a lead branch beside the integrator's input resistors (second review, case S1). Attempts are recorded in ``doc/attempts/``.
     - settling bench: 2.8 to 4.4 % over the corners on the schematic (built, met)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A chain with only poles scales the line's late mode by about 1.2. A 150 ns zero with its own 15 ns pole ahead of the chopper would scale it by a further 0.55 and bring the loss under 5 %.
     - the settling row could be met
     - Held: the first cut missed by 0.6 % at tt and 1.4 % at slow_cold. A capacitor across the buffer's input resistors needs a feedback factor near 0.01 at high frequency and a gigahertz amplifier, so the zero is a branch of 600 kOhm and 0.1 pF beside Rint (101 ns zero, 60 ns pole), with the chopper moved behind Rint so that the branch sees the unchopped signal, and a scaled copy switched in while calibrating. The larger 150 ns branch raised the noise estimate to about 26 uV.
     - settling bench, 2.8 to 4.4 % (met); ``doc/attempts/settling-2.rst``
   * - S2
     - A Tx line that crosses near the pins delivers its charge before the chopper flips, so its touch is integrated with the wrong sign.
     - wrong output for near Tx lines
     - Held: with Cm at the pin end the output was -808 % of the far-end output. The controller now takes a chopper delay of 0 to 3 clk cycles (``delay1``, ``delay0``), set by the host for each Tx line, and the cancellation rail still follows the chopper by one cycle. With no delay the near line gives 107 % of the far-end output.
     - project row ``near_tx`` (bench ``near_tx``), met
   * - S3
     - With low MIM capacitance and 1.62 V together, the cancellation span falls below 100 fF.
     - calibration at crossed corners
     - Held: 98 fF at fast_hot with 1.62 V. The unit is now 7.3 fF, sized from that corner's measured span, with a largest step near 6.4 fF with high MIM at 1.98 V.
     - project rows ``cancellation_span`` and ``calibration_crossed`` at slow_cold and fast_hot with the supply at both ends
