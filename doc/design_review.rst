Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. The table keeps each finding, what was done about it and where it is exercised. A second set of cases, found later by reading the plan, follows it, and then the cases found by reviewing the first cut and by running each block at the crossed corners. Figures in the first two tables come from the schematic of the first cut. Figures in the last two come from the whole sign-off run of commit b45eae0, with rx_frontend simulated from its extracted layout and the other leaves as schematics, unless the cell names another run. Status words: *built* means the fix is in the circuit or logic and its test runs; *open* means it is listed in ``signoff/pending``.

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
     - calibration bench at +100 fF, -100 fF and a third baseline; the full-code frame of ``cancel_span`` prints the CA, buffer and integrator peaks at the four supply and MIM extremes (built)
   * - 2
     - Keeping a bit while the sign holds truncates, which leaves 0 to 1 LSB instead of half an LSB either way, and a baseline near a code step fails.
     - blocks calibration
     - A half unit on the other line adds half an LSB of baseline during the bit trials, so the kept code rounds.
     - calibration bench, third baseline just below a code step (built); the controller's self-checking bench ``logic`` checks the code against the rounded baseline from -100 to +100 fF in 1 fF steps on the model (built)
   * - 3
     - The chain's own offset is chopped into a square wave that ramps the integrator. With Rint at one thirty-second, 25 mV at the chopper ramps 1.2 V and picks the wrong side.
     - blocks calibration with mismatch
     - Cint is one eighth while calibrating (a ramp of 12 times the offset), the comparator offset is below 2.5 mV at 3 sigma, and the CA and buffer inputs are sized for the offset.
     - Held in the first cut: the offset reached about 25 mV sigma and five of nine calibration samples chose the wrong line. An offset servo in the buffer now holds the chain offset at the chopper to about 2.5 mV sigma, and the step peaks stay near 200 mV. Calibration bench prints the integrator peak in every step (built)
   * - 4
     - A four-period decision carries about 34 uV (10.6 fF) of noise, so one vote leaves about half of all parts above 6 fF, while the noiseless transient passes.
     - risks calibration in silicon
     - Each search step takes a majority of 1 or 15 decisions, and a refinement averages the codes of 2 to 1024 single decisions (``votes`` 0 to 3, row C6). The transistor bench runs ``votes`` 0.
     - majority and refinement logic in the controller (built); ``make model-calibration``, the residual distribution at every ``votes`` setting in ``doc/model/calibration.txt`` (built)
   * - 5
     - The error frozen on COFF was left out of the noise estimate, and sources behind the chopper were weighted with the chopped window.
     - risks noise
     - COFF of at least 5 pF per side, a .noise run in the offset-sampling state, and the plain window less the offset sample for sources behind the chopper.
     - noise bench and its window tests in ``tests/test_noise_window.py`` (built)
   * - 6
     - The CA's phase margin falls below 60 deg at fast_hot because the feedback factor rises through the Rfb-Cfb zero.
     - blocks ca_dm_stability
     - Loop crossover at least twice that zero at every corner, with the Cin bottom plate on the pin side.
     - ca_loop bench (built)
   * - 7
     - The pfet_01v8 threshold near 1.1 V at ss and -20 C leaves no headroom for an input pair at 1.62 V.
     - blocks rows at slow_cold
     - pfet_01v8_lvt input pairs at a common mode near VDD/3.
     - block testbenches print the worst saturation margin, and the loop benches run at every corner (built)
   * - 8
     - In the integrating state COFF leaves the amplifier inputs without a DC path, so .noise has no operating point, and a behavioural resistor body makes no noise.
     - risks noise
     - .noise only in states with a defined operating point, and resistors from the generic res_high_po model.
     - ``tests/test_resistor_noise.py``: a 200 kOhm kit resistor shows 4kTR within 5 % (built)
   * - 9
     - At a 100 kHz Tx the display pulse is in band and moves the output by about 20 %.
     - risks display at 100 kHz
     - The display row is judged at 400 kHz. The 100 kHz figure belongs to the model.
     - display bench at 400 kHz (built); ``make model-display``: 20.7 % at a 100 kHz Tx with a 100 kHz display (model, built)
   * - 10
     - 300 fF over 64 periods needs 1.12 V against a 1.0 V swing at 1.62 V.
     - minor
     - The datasheet gives the full-scale touch for each window.
     - ``make model-windows``: 272 to 278 fF at 64 periods, 540 to 556 fF at 32 (model, built)
   * - 11
     - Whole-channel runs that each begin with a power-up search would not fit the CI time.
     - risks CI time
     - ``code_in`` preload for every bench but calibration, gains against one no-touch run, display off and on in one simulation, the master clock as a digital clock.
     - CPU table in ``doc/cpu.rst``; ``.ci/run`` took 26 to 31 min on 8 cores in five fresh-clone runs, 28 min for commit b45eae0 (``doc/attempts/ci-time-3.rst``, ``doc/cpu.rst``) (built)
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

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and running short decks at one corner each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the real rx_buffer as its load, the charge amplifier's common-mode loop had 33 to 35 deg of margin at slow_cold and fast_hot. The block bench's ideal 40 kOhm load had shown about 50 deg.
     - blocks ca_cm_stability
     - The CMFB share of each fold is 77 of 92 uA, a cascode M27 holds the sink diode at the fold voltage, and 560 fF at cms forms a lag-lead with the sense bypass capacitors.
     - ``ca_loop``, measured from the ports with inner nets as probes: 56.7 to 62.3 deg on the extracted core. ``tests/test_ca_loop_probe.py`` shows the port method within 1.5 deg of inserted Tian probes on the schematic (built, met)
   * - R2
     - The charge amplifier's output common mode sat 36 mV from vcm at fast_hot, because the fixed sink share was an NMOS copy of ib while the fold is PMOS, and the 4x mirror gave 3.8x.
     - blocks startup
     - As R1, with the fixed share cut to 15 uA.
     - ``frontend_startup`` in ``signoff/rx_frontend.toml``, 3.6 mV worst on the extracted core (built, met)
   * - R3
     - The integrator's differential margin in offset sampling was 52 deg at fast_hot.
     - blocks integrator_dm_stability
     - Zero resistors Rza and Rzb of 10 kOhm. Larger values move the integrating state's crossover past 100 MHz.
     - ``integrator_loop``, every state, 65.5 to 81.7 deg; planted fault ``tests/faults/integrator_miller_unit.patch`` takes it to 15 to 23 deg (built, met)
   * - R4
     - The buffer servo's injection devices kept 27 mV (fast_hot) and 34 mV (slow_cold) above saturation, against 50 mV.
     - risks offset correction at corners
     - Mjt is an 8/2 mirror of its own diode Mjb, the injection wells sit at vdd, and the CMFB loads and diodes use equal 3.2 um fingers.
     - ``buffer_tb`` prints the worst device: 126 mV at slow_cold on the schematic (``signoff sim signoff/nisrx.toml buffer_tb --corner tt,slow_cold,fast_hot``) (built)
   * - R5
     - The settling row had 0.6 % to spare at slow_cold, and the coupling of the drawn core adds to Cfb.
     - risks settling on the extracted core
     - The lead capacitor beside Rint is set by the host (R6). The far-end setting of 200 fF gives the largest error at tt.
     - ``settling``: 1.45 to 2.12 % on the extracted core (built, met)
   * - R6
     - The settling figure includes the lead branch and hung on one exact line: 5.0 % with the line's resistance 3 % high, 14 % at 1.3 times.
     - settling on real panels
     - The settling bench also prints the charge that crosses Cin over the chopper windows (``cin_error_pct``, about 6 % at the far end). The lead is a three-bit host setting of 100 to 450 fF, which calibration keeps as it is, and the README gives the line time constant that each setting covers.
     - ``make sweep-line``, recorded in ``doc/sweeps/line_resistance.txt`` (built)
   * - R7
     - A Tx line that crosses between the pin and the far end is neither case that the benches ran.
     - settling and gain along the line
     - The host chooses the delay and lead for each Tx line. With Cm at sections 2, 6, 8 and 10 the error stays under 5 % at every corner with the setting the README gives. Section 4 reads 5.7 % at fast_hot, and the pin 7.4 % at slow_cold, with their best settings. Three attempts are recorded (``doc/attempts/cm-position-*.rst``).
     - ``make sweep-position``, recorded in ``doc/sweeps/cm_position.txt``; section 4 and the pin open in ``signoff/pending``
   * - R8
     - The residual before calibration was read from the frame that set the gain, so it printed 100 fF by construction.
     - wrong figure
     - The gain comes from the frames at +100 and -100 fF, and the residual before calibration is the output at code 0 with the channel's own offset left in, per baseline.
     - ``calibration`` prints ``before_plus_ff``, ``before_minus_ff``, ``before_step_ff`` and ``offset_ff`` per corner and sample (built)
   * - R9
     - The worst calibration residual was 5.7 fF, with one sample per corner one code off for every baseline.
     - risks calibration
     - The bench subtracted the no-touch frame, which holds the channel's offset that calibration had already cancelled with the baseline. Every residual is now the output with the offset left in. The README states that the row is judged with one vote in a noiseless run, and the noise bench prints the noise of one four-period decision.
     - ``calibration``: 4.42 fF worst over nine samples, against the aim of 4 fF, in a sample whose offset is 6.5 fF and leaves about 4.3 fF at both +100 and -100 fF, so part of the offset still acts differently in a calibration step than in a frame (most likely chopper charge); ``noise`` prints ``decision_ff`` (built, met)
   * - R10
     - The noise referral used the settled .ac gain, about 4 % above the 400 kHz frame's, and a typed 0.07 for Cp/COFF.
     - noise estimate low
     - The signal gain is the ahead plane's demodulated response to a 400 kHz square wave, and Cp is summed from the operating point (about 170 fF, 0.034 of COFF).
     - ``noise``: 17.96 to 23.58 uV; ``tests/test_noise_window.py`` (built, met)
   * - R11
     - The power row counted the analog blocks only, as the controller in the channel decks (then d_cosim, now XSPICE gates) draws nothing.
     - figure incomplete
     - Stated in the README's results table.
     - ``power`` (built)
   * - R12
     - Found while building ``buffer_loop``: with the charge amplifier as its source, the buffer's differential margin was 48 deg at fast_hot. The amplifier's output impedance rises to about 12 kOhm near 10 MHz and sits in series with the 40 kOhm input resistors.
     - blocks buffer_dm_stability
     - 30 fF across each feedback resistor and 300 fF across each input resistor (equal time constants, so the gain stays flat), with 0.37 pF and 8 kOhm compensation. The closed-loop bandwidth stays at 10.6 MHz at slow_cold.
     - ``buffer_loop``: 64.5 to 81.1 deg (built, met)

Crossed corners
---------------

Each block's shortest testbench was run once, outside CI, with slow devices at 1.98 V, fast devices at 1.62 V, and slow and fast devices against the other end of the passives (``make crossed``, recorded in ``doc/sweeps/crossed_corners.txt``, with the corners in ``signoff/crossed.toml``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At fast_hot with 1.62 V the CMFB error pair of the charge amplifier kept 20.6 mV above saturation, because its 0.5 um lvt devices ran near threshold.
     - risks the CMFB at that crossing
     - The pair is 24/1. The higher threshold lifts its source, and M16 keeps 105 mV.
     - ``ca_loop --corner fast_hot --at vdd=1.62`` (built)
   * - X2
     - The buffer's CMFB device M7b was 34 mV into triode at fast_hot with 1.62 V, and the buffer's differential margin fell to 49 to 57 deg at the passive crossings.
     - risks the buffer at crossings
     - As R4 and R12.
     - ``buffer_tb --corner fast_hot --at vdd=1.62``: M7b keeps 77 mV; ``buffer_loop`` at least 66 deg at every crossing (built)
   * - X3
     - Slow devices with low passives move the lag-lead at cms.
     - margin
     - None needed: the charge amplifier's common-mode margin is 53.7 deg at ss_rc_low, its lowest at any corner or crossing.
     - ``make crossed`` (``ca_loop``)
   * - X4
     - With high resistance and capacitance the buffer's closed-loop bandwidth falls under the planned 10 MHz (8.4 MHz at ff_rc_high, 9.5 MHz at tt_rc_high).
     - risks settling at those crossings
     - None needed: the settling bench, run once by hand at the passive crossings with a scratch copy of ``signoff/crossed.toml`` that adds it, gave 0.37 % at ff_rc_high, 1.17 % at tt_rc_high and 2.08 % at ss_rc_low.
     - ``make crossed`` (``buffer_tb``); settling at the passive crossings is not part of the record

Controller and model
--------------------

These cases were found by review runs of the controller in Icarus and by building the controller's bench and the model's records. Figures name their bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With delay 1 and rate 0 the first 100 kHz frame started about 7.5 us early. The phase counter reset to the period tick of delay 1, so the first tick came while the search was still idle and one 400 kHz period stood in for the 100 kHz warm-up period.
     - wrong first frame
     - The phase counter resets to the last phase of a 400 kHz period, so Tx rises on the first clk edge and the first chopper rise is the warm-up tick at every delay. A search still idle at that tick takes the first frame's rate from ``cal_en`` and ``rate``.
     - ``logic`` checks one whole warm-up period at the first frame's rate at every delay, rate and ``cal_en`` (built); planted fault ``warmup_idle_rate``
   * - C2
     - With ``delay`` unknown, ``chop`` and ``cph`` were unknown in reset, because they indexed the Tx history with ``delay``.
     - unknown outputs
     - The chopper and rail pick their tap with a one-hot mask, which is low in reset whatever ``delay`` is.
     - ``reset``: 0 unknown outputs in Icarus (built); planted fault ``controller_valid_unreset``
   * - C3
     - After a calibration with ``rate`` low, the first 100 kHz frame's reset period follows a 400 kHz period directly.
     - minor
     - None. That reset period is itself a whole 100 kHz period of Tx ahead of the window, and 100 kHz is for characterisation only.
     - read from the RTL; not checked by ``logic``, which checks the warm-up after reset
   * - C4
     - A code weighed less in a frame than in a calibration step. Calibration shorted seven of the eight Rint units and added a copy of the lead branch, which scaled the input resistance by 7.42 and the lead admittance by 6.08 at tt, and the lead weighs the early pin charge of the array more than the far-end Tx charge. Block bench ``integrator_weight``: 0.16 to 1.02 % at tt and 0.37 to 1.90 % at slow_cold over the lead settings, 6.2 % at slow_cold with 300 fF.
     - risks the residual in silicon
     - Calibration keeps Rint, the lead branch and the chopper and cuts Cint to one eighth (one of eight MIM units always in place, seven behind a gate). The rest, 0.21 to 0.75 % over corners and lead settings, comes from the integrator amplifier's finite DC gain (``doc/failures/integrator_cal_weight.md``).
     - project row ``calibration_weight`` (at most 1 %, every corner and lead setting); ``calibration`` and ``calibration_crossed`` (built)
   * - C5
     - Found while shortening CI: the controller in d_cosim lost or gained clk cycles when an analog step held more than one clk edge, because the co-simulation cannot step back with ngspice. At the 10 ns step every run still printed about 100 such warnings, though ``valid`` rose on time.
     - channel figures at the simulator's mercy
     - The channel decks run the controller's Yosys netlist as XSPICE gates (``make xspice``), with xtrtol 3 and a 100 ns max step; trtol 7 was found to misjudge a calibration step (``doc/sim_accuracy.rst``).
     - ``tests/test_xspice_controller.py``; every channel bench (built)
   * - C6
     - With a majority of 255 decisions in every search step, the step nearest the baseline still decides with about 1.2 fF rms of noise (15.6 fF per four-period decision at 27 C), on top of half a step of rounding (2.4 fF). A wrong decision at a threshold 3.6 fF away leaves more than 6 fF, and 0.1 to 0.5 % of the model's calibrations did.
     - risks the residual in silicon
     - A refinement follows the search. Each single decision moves the signed code by one step with the half unit on line b, so the noise spreads the decisions over the codes around the baseline, and the floor of the mean of the last 1024 codes (``votes`` 3, 17.2 ms in all) keeps the rounded baseline with about 0.6 fF rms of error at tt (1.25 times 15.6 fF over the root of 1024).
     - ``logic`` follows every refinement decision and the final code (built); project row ``model_calibration`` at every corner, 3.08 to 3.76 fF at ``votes`` 3 (built); ``make model-calibration`` over 32 parts a corner (open, not made for this design)
   * - C7
     - The model took the array as ideal binary weights (one unit from all five bits over 31) and drew the comparator offset from the plan's 0.83 mV rms, so a part's own array error and offset never reached the calibration record.
     - record understates the tail
     - Every bit and half unit of each line's array has its own charge, and the parts bench (``tools/part_params.py``) measures both arrays and the comparator offset of one mismatch sample. The model bench draws four such parts at its corner, and the record 32 per corner.
     - project row ``model_calibration`` (built); ``make model-calibration`` with 32 parts a corner (open)
   * - C8
     - The model read 1.68, 2.20 and 1.47 % below the transistors at tt, slow_cold and fast_hot, which left a one-sided window in the 3 % row: a slip that lowered the transistor gain by up to 5 % passed.
     - weakens the model row
     - Trapezoidal sub-steps for the lines and amplifiers (backward Euler moved the far end's charge to the pin too early), Cint and the lead branch read from the charge on Cint instead of the input current, and amplifier fits over 300 kHz to 3 MHz (``doc/model.rst``, Model bench). The model bench now reads 0.12, 0.19 and 0.18 % (``make model-params`` at commit 8a2874c).
     - ``model`` at every corner; project row ``model_params_drift`` holds ``model/params`` to the bench's own block runs (built)
   * - C9
     - At slow_cold a 0 to vdd clock ran no frame: ``clk`` skipped the input bridge, and ngspice's own bridge switches at 1.65 V.
     - no frame at 1.62 V
     - ``clk`` through ``rx_channel_in``
     - ``channel`` bench, every corner (built)
