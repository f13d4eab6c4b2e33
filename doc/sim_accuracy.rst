Simulation settings of the channel decks
========================================

The channel decks (``channel``, ``settling``, ``linearity``, ``display``, ``calibration``, ``near_tx``, ``cancel_span``, the analog part of ``power`` and the transistor frame of ``model``) simulate the whole channel with its controller. Three settings changed together to bring the CI run closer to its 30-minute target (``doc/cpu.rst``):

- The controller runs as its Yosys netlist in XSPICE gates (``make xspice``, ``tools/xspice_controller.py``), not as the Verilator model in ``d_cosim``. ngspice steps its own event-driven simulation back with the analog one, which a co-simulation cannot do. Under ``d_cosim`` an analog step that held more than one clk edge made the controller lose or gain clk cycles (``doc/failures/channel.md``), so the decks had to keep every step under half a clk period.
- ``xtrtol=3`` in ``[spice]`` of ``signoff/nisrx.toml``. ngspice lowers trtol from 7 to 1 whenever a circuit holds XSPICE devices. At 7, its default for every other circuit, frames were still accurate but a calibration step was not (below).
- Each transient runs as ``tran 10n STOP 0 100n``: a 100 ns max step, where the 10 ns step alone had set it to 10 ns. The edges of tx, chop and the switch lines are breakpoints, and between them the local truncation error sets the step.

The noise, loop, start-up and block benches are unchanged. The settling sweeps made before this change (``make sweep-line`` and ``make sweep-position``, in ``doc/sweeps/``) ran the controller in d_cosim at the 10 ns step and were not run again; ``make crossed`` runs block testbenches without the controller.

Master clock
------------

``rx_channel`` takes ``clk`` through the same half-supply bridge as its other inputs. The channel bench, which holds the channel row at every corner, feeds it from a pulse source swinging 0 V to vdd with 1 ns edges through 50 Ohm. Every other channel deck feeds an XSPICE ``d_osc`` clock as a digital net into ``rx_channel_digital_clock``, the same channel without that one bridge (``benches/stimulus.spice``), because an analog clock costs the whole circuit its time points. Each corner of the pulse is a breakpoint, after which ngspice cuts the step to a tenth of the shorter of the last step and the gap to the next breakpoint and lets it at most double per step, so every 1 ns edge and every flat part of the clock take several steps. ``signoff sim signoff/nisrx.toml channel --corner tt`` (rx_frontend extracted, the other leaves as schematics) took 53,586 time points per 87 us transient and 203 s with the pulse clock, against 5,951 and 54 to 58 s with the digital clock, and read 544.56 against 544.77 mV.

Cheaper analog clocks were tried in hand-made copies of the first 10 us of the channel deck at slow_cold, against 729 time points and 3.8 s of transient with the digital clock:

.. list-table::
   :header-rows: 1

   * - Clock into ``rx_channel``
     - Time points
     - Transient time
     - Tx period
   * - pulse source, 1 ns edges, 50 Ohm
     - 6,519
     - 20.2 s
     - 2.5 us exactly
   * - ``d_osc`` through a ``dac_bridge``, 1 ns edges, 50 Ohm
     - 2,770
     - 12.6 s
     - 2.5 us within 0.7 ns
   * - the same with 4 ns edges
     - 2,761
     - 13.6 s
     - 2.5 us within 3.4 ns
   * - XSPICE ``square`` source, 1 ns edges, 50 Ohm
     - 3,199
     - 13.6 s
     - 2.5 us exactly

The input bridge samples the clock only at the solver's time points, and the ``dac_bridge`` ramps are not breakpoints, so its Tx edges move by up to a few ns. The ``square`` source places its edges with temporary breakpoints, which cost fewer points, but in the calibration deck at tt no comparator strobe came after 76 us and the search never finished. A ``pwl`` triangle repeated with ``r=0`` lost clk cycles. None of these would keep the whole sign-off near its time, so the digital clock stays in the other decks, as ``signoff/pending`` records.

Frames
------

One 87 us frame of the linearity deck at tt with a 100 fF touch, from hand-made copies of the deck that ``signoff sim signoff/nisrx.toml linearity --corner tt`` wrote, run with ngspice 45 while up to eight other simulations shared the machine (so the times compare only roughly). The reference is the d_cosim controller at reltol 1e-4 and a 5 ns max step.

.. list-table::
   :header-rows: 1

   * - Controller, settings
     - valid rises at
     - Output at 100 fF
     - From the reference
     - Time points
     - Wall time
   * - d_cosim, reltol 1e-4, max step 5 ns (reference)
     - 85.33403 us
     - 181.4138 mV
     - 0
     - 29,325
     - 311 s
   * - d_cosim, 10 ns step (the earlier decks)
     - 85.33403 us
     - 181.3877 mV
     - -0.014 %
     - 14,648
     - 181 s
   * - d_cosim, xtrtol 7, max step 19 ns
     - 85.33403 us
     - 181.3411 mV
     - -0.040 %
     - 8,241
     - 129 s
   * - d_cosim, xtrtol 7, max step 50 ns
     - 85.33 us (see the note)
     - 180.6249 mV
     - -0.43 %
     - 5,615
     - 105 s
   * - XSPICE gates, xtrtol 7, max step 50 ns
     - 85.33403 us
     - 181.3383 mV
     - -0.042 %
     - 5,508
     - 95 s
   * - XSPICE gates, xtrtol 7, max step 100 ns
     - 85.33403 us
     - 181.4277 mV
     - +0.008 %
     - 5,084
     - 92 s
   * - XSPICE gates, xtrtol 3, max step 100 ns (the decks now)
     - 85.33403 us
     - 181.4456 mV
     - +0.018 %
     - 5,919
     - 115 s

Note: that d_cosim run was not probed for ``valid``; a 30 us copy of the channel deck with the same settings had its controller one clk cycle ahead from 22 us on, and an 87 us copy of the linearity deck with a digital ring clock in place of ``d_osc`` raised ``valid`` 31 cycles early. The 50 ns and 100 ns runs with the gates raise ``valid`` on the same clk cycle as the earlier decks. Across these runs the output moves by a few hundredths of a percent with the step, which sets the resolution of the figures that are differences of two frames (linearity, display).

Calibration steps
-----------------

A calibration step integrates onto Cint/8 and swings the integrator by up to about 200 mV in a few periods, much faster than a frame. The first runs with xtrtol 7 left code -15 for the -100 fF baseline at tt and 1.98 V (``signoff sim signoff/nisrx.toml calibration --corner tt --samples 2``, which runs the crossed row at tt), a residual of 22 fF. Hand-made copies of that one calibration (118 us, XSPICE gates) at other settings:

.. list-table::
   :header-rows: 1

   * - Settings
     - Code kept
     - Integrator at the sign strobe
     - Time points
     - Wall time
   * - trtol 1, max step 10 ns (reference)
     - -19
     - -168.2 mV
     - 21,099
     - 235 s
   * - trtol 1, max step 100 ns
     - -19
     - -168.3 mV
     - 13,690
     - 183 s
   * - xtrtol 3, max step 100 ns (the decks now)
     - -19
     - -168.3 mV
     - 9,332
     - 121 s
   * - xtrtol 7, max step 10 ns
     - -18
     - -155.3 mV
     - 16,439
     - 178 s
   * - xtrtol 7, max step 100 ns
     - -15
     - -141.2 mV
     - 7,681
     - 113 s

At trtol 7 the sign step integrates 8 to 16 % short whatever the max step, and the later decisions go wrong; at 3 every strobe's integrator voltage is within 0.2 mV of the reference. The decks therefore run at xtrtol 3.

Bench figures before and after
------------------------------

The earlier figure is from the clean-clone CI run of commit b3f0305 (``doc/records/signoff_values.csv`` as it stood at commit 7d0cf60), the new one from ``signoff sim signoff/nisrx.toml BENCH --corner tt`` with these settings (``--samples 2`` for display and calibration), both at tt with rx_frontend extracted and the other leaves as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier (d_cosim, 10 ns)
     - Now (gates, xtrtol 3, 100 ns)
   * - ``channel.out_mv``
     - 543.491
     - 543.693
   * - ``settling.error_pct``
     - 2.1237
     - 2.1562
   * - ``linearity.error_pct``
     - 0.0032
     - 0.0050
   * - ``near_tx.gain_pct``
     - 102.12
     - 102.03
   * - ``model.gain_error_pct``
     - 1.635
     - 1.679
   * - ``display.shift_pct``, samples 1 and 2
     - 0.0057, 0.0353
     - 0.0116, 0.0293
   * - ``calibration.residual_ff``, samples 1 and 2
     - 1.339, 3.303
     - 1.573, 3.107
   * - ``power.analog_mw`` (analog part of ``power``; at xtrtol 7)
     - 0.94
     - 0.9408

The display shift is the difference of two 546 mV frames, so at a few hundredths of a percent it reads the simulator's resolution rather than the channel; against the 10 % limit neither reading matters. The calibration residuals move by about 0.2 fF, a twentieth of the 4.7 fF LSB. The crossed calibration row run at tt (1.62 and 1.98 V) reads 1.74 and 1.95 fF. Each bench's time at tt fell to about half (``doc/cpu.rst``).

Linear solver
-------------

The channel decks solve their matrix with KLU (``.option klu`` in ``benches/stimulus.spice``) in place of ngspice's sparse solver. The tolerances and the time step control are the same, and the two solvers differ only in rounding, which moves the step sequence slightly. ``signoff sim signoff/nisrx.toml channel --corner tt`` read 543.688 mV with KLU and 543.693 mV with sparse, and took 192 s against 207 s of CPU. ``signoff sim signoff/nisrx.toml calibration --corner tt --samples 2`` read 1.531 and 3.086 fF for the two samples (1.573 and 3.107 before) and 1.743 and 1.953 fF for the crossed row at tt (1.74 and 1.95). In a hand-made copy of one 87 us channel frame with KLU, ``rusage`` gave 84 of the 115 s of the transient to loading the matrix (the evaluation of the devices, about 460 MOSFETs of which 152 are the fingers of the extracted core) and 13 s to factoring and solving it, so a faster solver can save little more. The noise deck keeps the sparse solver, because KLU breaks ``.noise``.

Merged fingers of the extracted core
------------------------------------

signoff's extraction of rx_frontend gives every finger of a multi-finger transistor as a device of its own, 152 in all against the schematic's 26. The channel rows simulate that extraction with each group of fingers that share gate, bulk, the pair of channel nodes, model, width and length written as one instance (``make merged``, ``tools/merge_fingers.py``, set as ``extracted`` of rx_frontend in ``signoff/nisrx.toml``). The instance carries ``m`` for the current and ``mult`` for the kit's mismatch term, which the kit divides by the square root of w l mult, so its one draw has the spread of the mean of the fingers' separate draws. The diffusion areas and perimeters are averaged in the first finger's orientation, which keeps every node's junction total, and every wiring capacitance stays as extracted. signoff still extracts the layout, matches the given netlist against the schematic and compares its capacitance. The drawn core's own configuration, ``signoff/rx_frontend.toml``, keeps signoff's extraction as it is.

.. list-table::
   :header-rows: 1

   * - Run, at tt unless named
     - Fingers as extracted
     - Fingers merged
   * - ``channel.out_mv`` (``signoff sim``, KLU)
     - 543.688 mV, 192 s
     - 543.690 mV, 100 s
   * - ``ca_loop`` at fast_hot, differential and CMFB margin
     - 111.871, 56.6786 deg
     - 111.871, 56.6786 deg
   * - ``startup.cm_error_mv`` at fast_hot
     - 12.7355 mV
     - 12.7355 mV
   * - hand-made 20 us copy of the channel deck: transient time, time points
     - 22.2 s, 1717
     - 10.6 s, 1717

In the 20 us copy the two differential outputs differed by at most 0.21 uV. A hand-made deck of one pfet_01v8_lvt of 20 fingers (w 10 um, l 0.35 um, 0.6 V of gate drive, 0.5 V across it at tt) gave the same nominal current to ten digits either way, and over 600 seeds a current spread of 0.625 % as 20 separate fingers and 0.681 % as one merged instance. The difference is about twice the statistical error of 600 seeds; if it is real, the merged core overstates the CA's mismatch slightly. Mismatch samples draw afresh, because the netlist holds fewer random draws, so the display and calibration samples differ from the earlier runs' samples as one set of parts differs from another.

Calibration baselines in runs of their own
------------------------------------------

The calibration bench runs each of its three baselines as an ngspice run of its own, side by side (``tools/calibration_bench.py`` with the one-baseline deck ``benches/calibration.spice``), and takes the gain per fF from the runs at +100 and -100 fF. The three runs of one sample hold the same circuit and seed and so draw the same mismatch: ``signoff sim signoff/nisrx.toml calibration --corner tt --samples 2`` read offsets of 0.00609 and 7.6965 fF and residuals of 1.3605 and 3.289 fF, where the single deck of the clean-clone CI run of commit a505475 had read 0.00605 and 7.6965 fF and 1.36049 and 3.28897 fF for the same samples, and the crossed row at tt read 1.7437 and 1.9535 fF (1.743 and 1.953 before).
