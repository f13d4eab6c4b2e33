Channel model
=============

``model/rx_channel_model.sv`` is a real-number SystemVerilog model of the whole receive channel, panel lines included, driven by the controller's outputs. It compiles in Verilator 5 (``--binary``) and in Icarus (``iverilog -g2012``) and advances on every rising edge of the 25.6 MHz clock, in two trapezoidal sub-steps per clock cycle (19.5 ns). Four sub-steps move the gain per fF of the model bench's frame by 0.06 % at tt, 0.02 % at slow_cold and 0.09 % at fast_hot, and take about 60 % more time in the records. The inputs sampled at an edge are those that held over the cycle that ends there, so they must be driven with nonblocking assignments, as the controller drives them.

Equations
---------

Each Rx line is the ten-section ladder of the testbenches (``line_r``, ``line_c`` per section, ``display_c`` to the display electrode per section with line b larger by ``display_mismatch``). The pin node holds the pad, Cin and the cancellation array's own capacitance, and drains through the pin bias. Each sub-step solves ``(C + hG/2) v' = (C - hG/2) v + dq`` for both lines with the tridiagonal factors, which are formed again whenever ``cm_a_ff`` or ``cm_b_ff`` moves. The injected charge ``dq`` is Cm times the step of the Tx line at section ``cm_section``, the display capacitance times the step of ``vcom``, and at the pin the cancellation code's charge times the step of the rail.

The Tx source ramps to ``vtx`` in ``tx_edge`` and reaches the lines through ``tx_r``, a lag of ``tx_r`` (Cm_a + Cm_b). The cancellation rail follows ``cph`` as a linear ramp of ``cancel_edge``. Each array has its own charge per full rail swing for every bit and for the half unit, so the code's charge on line a is the sum of ``cancel_a_bitK_q`` over the set bits K of ``bits_a`` plus ``cancel_a_half_q`` when ``half_a`` is set. Line b has its own six charges (``cancel_b_bit0_q`` to ``cancel_b_bit4_q``, ``cancel_b_half_q``).

The charge ``Cin (dv_pin_a - dv_pin_b)`` enters the charge amplifier, which is ``Rfb || Cfb`` followed by a pole ``ca_tau``. The buffer has the gain ``buffer_gain`` over ``1 + s buffer_tau + (s buffer_tau2)^2``. The amplifier stages take the same trapezoidal sub-steps as the lines, and the integrator takes backward-Euler ones. While the integrator runs (``int_rst``, ``int_os`` and ``int_hold`` low), the buffer output plus ``offset_v`` drives ``rint`` beside the lead branch (``lead_c + lead * lead_step_c`` in series with ``lead_r``), and the chopper adds the charge to ``out_p - out_n`` over ``cint`` with the sign of ``chop``. With ``int_cal`` the charge goes onto ``cint_cal`` in place of ``cint``, and the input network stays as it is. The amplifier's finite DC gain ``int_gain`` leaves the output over that gain on its virtual ground, so the Cint in use leaks through ``rint`` with the time constant ``int_gain rint cint`` in a frame and ``int_gain rint cint_cal`` in calibration. Reset and offset sampling clear the output, and hold freezes it. Whenever the integrator is not running, the lead branch discharges through ``rint``, a loop that moves no charge into Cint. The outputs are ``vdd/2`` plus and minus half the difference.

At each rising edge of ``cmp_clk`` the comparator decides on ``out_p - out_n + cmp_offset_v`` plus one Gaussian draw of rms ``decision_noise_v`` (xorshift and Box-Muller, seeded by ``+model_seed=N``). A frame in which ``|out_p - out_n|`` passes twice ``swing_v`` is counted in ``swing_flags``, printed at the end of the run.

Without resistance in the line and with ideal amplifiers the model reproduces the gain equation of the architecture, ``Vout = N 2 Vtx (dCm / Cline) Cin Rfb G / (Rint Cint)``, to 0.5 % (``tests/test_channel_model.py``).

Parameters
----------

The parameters are read from the file named by ``+model_params=FILE``, one ``name value`` pair per line in SI units, and any of them can be overridden by ``+NAME=VALUE``. A missing file, a missing or unknown name or an unparsed value stops the run. ``model/params/CORNER.txt`` are written by ``make model-params`` from the model bench at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source in the model bench
   * - ``vtx``, ``tx_r``, ``tx_edge``, ``line_r``, ``line_c``, ``display_c``, ``display_mismatch``, ``pad_c``, ``pin_bias_r``, ``cm_section``
     - the panel and Tx driver of the testbenches, with the corner's ``vtx``
   * - ``cin``
     - rx_frontend .ac, pin admittance at 100 kHz with the pins driven (bottom-plate capacitance included)
   * - ``rfb``, ``cfb``, ``ca_tau``
     - rx_frontend .ac with rx_buffer as load: ``Cin Rfb`` from the output at 10 kHz, the two poles from a least-squares fit from 300 kHz to 3 MHz, the slower one as ``Rfb Cfb``
   * - ``buffer_gain``, ``buffer_tau``, ``buffer_tau2``
     - rx_buffer .ac in the same run, gain and second-order denominator fitted together from 300 kHz to 3 MHz
   * - ``offset_v``
     - buffer output difference at the operating point of that run
   * - ``rint``, ``cint``, ``lead_c``, ``lead_step_c``, ``lead_r``
     - rx_integrator transients, a 100 mV differential step with the chopper held, at lead 0 and lead 4: steady input current, Cint as that current over the ramp of the voltage across the two Cint capacitors, and the charge on Cint beyond that ramp with its first moment
   * - ``int_gain``
     - the lead 0 step: output ramp over the movement of the node between ``rint`` and the chopper, fitted over the second half of the window
   * - ``cint_cal``
     - the same step of 20 mV with ``cal`` high at lead 2, read as ``cint``
   * - ``cancel_a_bit0_q`` to ``cancel_a_bit4_q``, ``cancel_a_half_q``, ``cancel_b_bit0_q`` to ``cancel_b_bit4_q``, ``cancel_b_half_q``
     - rx_cancel transients with the pin held at 0 V: charge per rail edge of each bit and of the half unit alone, less that of code 0, the same values for both lines
   * - ``cancel_edge``, ``cancel_array_c``
     - the run at code 0: the rail's 10 to 90 % time, and the charge of a 100 mV pin step
   * - ``decision_noise_v``
     - ``decision_ff`` of benches/noise.spice and tools/noise_window.py (.noise estimate) times the model's own output per fF in the first calibration step
   * - ``cmp_offset_v``, ``swing_v``
     - 0 (no mismatch in the nominal runs) and the specified 0.5 V swing per side; a part's file has its own offset

The parts that the model leaves out are the buffer's offset servo (a corner near 460 Hz), the integrator amplifier's bandwidth (its DC gain is modelled), the switches' edges and charge injection, and the display's effect on the amplifiers' operating points.

Parts
-----

A part is a parameter file in which the twelve cancellation charges and ``cmp_offset_v`` come from one mismatch sample of the blocks at the file's corner, and every other value is the nominal file's. ``tools/part_params.py`` writes one ngspice deck that holds rx_bias, both cancellation arrays at the pins on their own bias currents (``ib_cana``, ``ib_canb``) and rx_comparator, and runs it once, so the arrays and the comparator belong to the same sample. The arrays go through the runs of the nominal bench, each bit and the half unit alone against code 0, both lines at once. The comparator's inputs sit on ``vmid``, the integrator's output common mode, and it is strobed as in a calibration hold (16 clk high between 2 ns edges, each decision read 12 clk after the rise, a strobe every 1.25 us). Its trip point is found by 12 steps of bisection of ``out_p - out_n`` within +-10 mV, each step a transient of three decisions of which the majority counts. The search runs at trtol 1 with a largest time step of 2 ns, because at the default trtol the trip point followed the time step (channel model failures, 'Comparator offset that followed the time step'). The transistors decide high above the trip point, so ``cmp_offset_v`` is minus the trip point. With a 5 mV source in series with the comparator's ``out_p`` input, a run of the deck at tt without mismatch (schematic) gave ``cmp_offset_v`` = +4.998 mV, as the model's decision ``out_p - out_n + cmp_offset_v > 0`` requires. Without mismatch the search gives 2.4 uV or less at tt, slow_cold and fast_hot.

The ``parts`` command bench runs the deck once for each corner and sample with signoff's header and writes ``part_params.txt`` over ``model/params/CORNER.txt``, its first line naming the sample's mismatch seed. It prints each line's largest bit error against the bit's binary share of the five bits' charge (``cancel_a_bit_error_pct``, ``cancel_b_bit_error_pct``), the half unit's error against half an LSB (``cancel_a_half_error_pct``, ``cancel_b_half_error_pct``), all in % of that line's LSB, and ``cmp_offset_mv``. No row reads them. ``signoff sim signoff/nisrx.toml parts --corner tt --samples 32 -j 2 --out DIR`` gives 32 parts at tt in ``DIR/spec/parts/tt_sample_K``. The model bench draws parts of its own seeds with ``draw_parts``, which turns on ``MC_MM_SWITCH`` and sets the seed in the corner's header and stops if the header lacks either line.

Model bench
-----------

The ``model`` bench (``tools/model_bench.py``) runs the block runs above at one corner through the corner's device models and the leaves that signoff provides (rx_frontend extracted, the other leaves as schematics), writes ``model_params.txt`` in its run folder, builds the model with the controller in Verilator, and runs an 8-period frame at 0 and 300 fF (delay 3, lead 2, Cm at the far end) in the model and in transistors (benches/stimulus.spice and spice/rx_channel.spice, the controller as XSPICE gates). It prints the two gains per fF and ``gain_error_pct``, which the specification limits to 3 %.

After its block runs the bench draws four parts (mismatch seeds 101 to 104) at its corner over its own parameters, decision noise included, and calibrates each in the model with ``benches/model_records_tb.sv`` at votes setting 3 at nine baselines (-96.7, -73.4, -48.9, -26.2, 3.7, 24.6, 51.3, 72.8 and 97.1 fF), with the part's seed as its decision-noise seed. The residual is measured as the calibration record measures it. The bench prints the largest magnitude as ``calibration_worst_ff`` and the count of parts as ``calibration_parts``, and writes each part's offset and residuals to ``calibration_parts.txt`` in its run folder. The parts' ngspice runs and the calibrations run side by side at nice 10. Any failed simulation, missing file or unparsed figure ends the bench with an error.

The planted fault ``tests/faults/integrator_lead_pin.patch`` wires the integrator's ``lead2`` pin to the ``lead1`` line in spice/rx_channel.spice. The block runs drive the lead pins directly and do not see it, so the transistor frame runs lead setting 6 while the model runs setting 2.

Before the changes below, the model's gain per fF lay 1.5 to 2.2 % below the transistors at every corner. A copy of the transistor frame at tt that saved the pins, the amplifier outputs and the integrator's nodes, set beside the model stage by stage, showed three errors:

- Backward-Euler sub-steps of 9.8 ns on a ladder whose fast modes lie between 2 and 60 ns put the far end's charge on the pin too early, so more of each pulse fell before the chopper edge three clk cycles after the Tx edge. The lines and the amplifier stages now take trapezoidal sub-steps. At 64 sub-steps per cycle the gain moves by a further 0.04 % at tt.
- Cint and the lead branch were read from the integrator's input current. About 36 fF times the step stays on the input network's capacitance to ground (the poly resistors' substrate capacitance and the switches' junctions) and never reaches Cint, so Cint read 1.2 % high, and the lead branch at lead 2 read 224 fF and 108 ns where the charge on Cint gives 188 fF and 136 ns. Both are now read from the voltage across Cint.
- The charge amplifier's two poles and the buffer's denominator were fitted up to 20 and 10 MHz with weights that let the top points, where a third pole and the buffer's peak near 4 MHz lie, set them, and the buffer's gain was read at 100 kHz, 0.1 % above its level at 400 kHz. The model's amplifier chain led the transistors by about 10 ns. Both fits now cover 300 kHz to 3 MHz, the band that holds 99.9 % of the energy of the charge amplifier's output in the tt frame, and a top anywhere from 2 to 5 MHz moves the gain at tt by less than 0.06 %.

The table gives the model's gain over the transistors' minus one at each step. The first column is ``gain_error_pct`` of ``signoff sim signoff/nisrx.toml model --corner CORNER`` at commit 6dc8d00, and the last column the same bench with all three changes (rx_frontend extracted, the other leaves as schematics). The middle columns come from the model alone on the parameter file of the first run, with the new model and then also the new Cint and lead values given as overrides.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - Trapezoidal sub-steps
     - Cint and lead from Cint
     - Fits from 300 kHz to 3 MHz (now)
   * - tt
     - -1.68 %
     - -0.64 %
     - +0.51 %
     - +0.19 %
   * - slow_cold
     - -2.20 %
     - -1.25 %
     - +0.19 %
     - -0.07 %
   * - fast_hot
     - -1.47 %
     - -0.33 %
     - +0.65 %
     - +0.26 %

Of what remains at tt, about 0.07 % is the buffer's offset servo, which the model leaves out (the transistor frame's charge amplifier output through the model's buffer with and without a 461 Hz high-pass), and 0.03 % the lead branch at lead 2 taken between the runs at lead 0 and lead 4. With the planted fault above the transistor frame at tt gives 494.4 uV/fF, and the row would read 6.4 %.

Records
-------

Records too long for CI are make targets that run the model with the controller in Verilator (``tools/model_records.py``, ``benches/model_records_tb.sv``) at the three parameter files and write ``doc/model/NAME.txt``. ``make model-records`` runs them all. Every figure in them comes from the model, and a failed run is written into its record. The table gives their headline figures from the committed records.

.. list-table::
   :header-rows: 1

   * - Target
     - Contents
     - tt
     - slow_cold
     - fast_hot
   * - ``make model-linearity``
     - worst deviation from the endpoint line, every fF from 0 to 300 fF, 32 periods at 400 kHz
     - -0.0101 %
     - -0.0100 %
     - -0.0102 %
   * - ``make model-display``
     - shift by a 100 kHz display pulse, worst of four phases, 400 kHz Tx
     - -0.006 %
     - -0.008 %
     - -0.010 %
   * -
     - the same at a 100 kHz Tx
     - -20.6 %
     - -20.6 %
     - -20.6 %
   * - ``make model-settling``
     - settling error at 400 kHz, and the Tx rate at which it reaches 5 %
     - 2.2 %, 460 kHz
     - 1.9 %, 474 kHz
     - 1.5 %, 466 kHz
   * - ``make model-windows``
     - full-scale touch for 8, 16, 32 and 64 periods at 400 kHz
     - above 2000, 1083, 547, 280 fF
     - above 2000, 1078, 543, 276 fF
     - above 2000, 1102, 562, 292 fF
   * - ``make model-calibration``
     - share of calibrations above 6 fF at each ``votes`` setting, 32 parts a corner
     - not made for this design
     - not made for this design
     - not made for this design

The calibration record takes 32 parts at each corner from the parts bench (``tools/part_params.py``), each a mismatch sample of both cancellation arrays and the comparator written over the corner's committed parameter file, with its mismatch seed as its decision-noise seed, and runs every baseline from -100 to 100 fF in 1 fF steps at each ``votes`` setting (``RECORD_VOTES``). Its residual is the second 8-period frame after the calibration divided by the gain per fF at code 0, with the channel's own offset left in. The committed ``doc/model/calibration.txt`` is still the record of the former design (four parts with a typed-in comparator offset, 255 votes a step, Rint switched in calibration, 0.12 to 0.50 % of calibrations above 6 fF at 255 votes). The record of this design is not made yet and stands in ``signoff/pending``. The model bench's own four parts at nine baselines give 3.08, 3.61 and 3.76 fF at tt, slow_cold and fast_hot (``make model-params`` at commit 8a2874c).

The display pulse at 400 kHz is in band and moves the 400 kHz output by up to 15 %, and its third and fifth harmonics reach the Tx rate near 133 and 80 kHz (5.4 % and 3.1 % at tt). The 8-period window holds the whole 2000 fF of Cm inside the integrator's swing. The settling sweep runs whole even numbers of clk cycles per period and ends at 492 kHz.
