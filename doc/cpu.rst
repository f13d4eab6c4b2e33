CPU time
========

The first channel run (``signoff sim signoff/nisrx.toml channel --corner tt``, schematic, two 87 us transients of the whole channel with the controller in d_cosim) took 73 s of CPU for 174 us of simulated time, or 0.42 s per simulated microsecond, on one core of the 8-core development machine. A 32-period frame at 400 kHz therefore costs about 37 s, and a one-vote power-up calibration about 40 s.

Each bench at the typical corner, timed with ``time signoff sim signoff/nisrx.toml BENCH --corner tt`` while other simulations shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Wall time at tt
     - Runs in a whole sign-off
   * - channel
     - 2 x 87 us
     - 73 s
     - 3 corners
   * - settling
     - 2 x 27 us + 2 x 102 us
     - 77 s
     - 3 corners
   * - linearity
     - 4 x 87 us
     - 145 s
     - 3 corners
   * - noise
     - four .noise and one .ac sweep
     - 4 s
     - 3 temperatures at tt
   * - power
     - 77 us
     - 53 s
     - tt
   * - display
     - 172 us + 87 us
     - 124 s per sample
     - 3 corners x 3 samples
   * - calibration
     - 5 x 27 us + 3 x 118 us
     - 250 s per sample
     - 3 corners x 3 samples

The first whole ``signoff run signoff/nisrx.toml`` took 11 min 22 s of wall time and 66 min of CPU on 8 cores, with other simulations sharing the machine. With the project's own rows added (near Tx, cancellation span, calibration with crossed MIM and supply) it took 12 min 54 s and 89 min of CPU on an otherwise idle machine. The calibration runs are the longest single runs and set the floor of the wall time. The target for CI is 30 minutes on 8 cores.

Drawn core and loop benches
---------------------------

With rx_frontend simulated from its extracted layout, the channel at tt (``signoff sim signoff/nisrx.toml channel --corner tt``) took 98 s of wall time on an otherwise idle machine, against 73 s on the schematic. The settling bench now runs each transient one period longer (30 us and 112 us), so that a Tx line with no chopper delay still ends its frame inside the run. The benches added with the drawn core, timed the same way at tt:

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Wall time at tt
     - Runs in a whole sign-off
   * - ca_loop
     - operating point and three .ac sweeps
     - 5 s
     - 3 corners
   * - buffer_loop
     - .ac sweeps in the normal and calibration settings
     - 12 s
     - 3 corners
   * - integrator_loop
     - .ac sweeps in four states
     - 4 s
     - 3 corners
   * - startup
     - two 22 us transients of the bias, charge amplifier, buffer and integrator
     - 12 s
     - 3 corners
   * - noise
     - four .noise sweeps, one .ac sweep and a 25 us transient, at three temperatures
     - 31 s
     - 3 temperatures at tt
   * - settling
     - 2 x 30 us + 2 x 112 us
     - 106 s
     - 3 corners
   * - frontend_startup
     - two 22 us transients of the drawn core with rx_buffer
     - 8 s
     - 3 corners, in ``signoff/rx_frontend.toml``

The whole ``make signoff`` (both configurations) took 21 min 9 s of wall time while one other worker's simulations shared the machine, and 37 min while two characterisation sweeps of four runs each shared it. The drawn core's own configuration takes about 40 s of that. The CI entry point, run whole in a fresh clone with an empty HOME, took 1370 s for ``make check`` (22 min 50 s: the build, the unit tests and both configurations), with three short simulations sharing the machine in its first minutes, against the target of 30 minutes on 8 cores. The calibration runs remain the longest single runs.

Model, controller and power
---------------------------

The benches added with the model and the controller, timed with ``signoff sim signoff/nisrx.toml BENCH --corner tt`` while other work shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Wall time at tt
     - Runs in a whole sign-off
   * - model
     - block runs of five leaves, a .noise run, the model in Verilator and an 8-period transistor frame at 0 and 300 fF
     - about 3.5 min
     - 3 corners
   * - logic
     - the Verilator build of the controller with the model (about 2 min) and six groups of checks (about 11 s)
     - 2 min 20 s
     - once
   * - reset
     - the controller in Icarus, 16 clk cycles in reset
     - 1.4 s
     - once
   * - flow
     - the stock sky130hd flow on the controller and OpenSTA at the slow and fast libraries
     - 5 min 12 s
     - once
   * - power
     - the channel over two 8-period frames with the controller in d_cosim (about 2 min), then the controller as 390 kit cells (381 from Yosys at typical and a clock tree of nine buffers) at transistor level over one Tx period (about 12 min)
     - 14 min
     - tt

The standard-cell part of ``power`` is the longest single run of the sign-off. Its clock edges carry a corner every 0.1 ns so that ngspice resolves the flip-flops' hold margin of about 0.1 ns, which roughly triples its time points (``doc/failures/rx_controller.md``).

The model's records run outside CI. With five workers, ``make model-calibration`` took about 28 minutes (48 runs of the controller with the model in Verilator, 201 calibrations each), and each of the other four records takes under two minutes, most of it the Verilator build.

``.ci/run``, run once, whole, in a fresh clone of commit b3f0305 with an empty HOME, ended with both configurations at SIGNOFF PASS, but ``make check`` took 4260 s (71 min, 441 min of CPU), against the target of 30 minutes on 8 cores. The nisrx spec check alone took 3601 s and the five planted faults 534 s. This machine ran the same benches 2.5 to 3.5 times slower than the previous one: the channel bench at tt took 4 min 38 s with one other simulation sharing the machine, against 98 s, with the earlier and the present controller alike, and in the CI run the calibration samples took 13 to 15 min each, the display samples 10 min and the power bench 17 min. The target is missed and stands in ``signoff/pending``.

XSPICE controller and step settings
-----------------------------------

The channel decks now run the controller as XSPICE gates with xtrtol 3 and a 100 ns max step (``doc/sim_accuracy.rst``), which takes about half the time points of the earlier d_cosim decks at a 10 ns step. ``.ci/run``, run once, whole, in a fresh clone of commit 972c724 with an empty HOME folder and otherwise only PATH and PDK_ROOT set, ended with both configurations at SIGNOFF PASS. ``make check`` took 2485 s (41 min 25 s, 245 min of CPU), against 4260 s (71 min, 441 min of CPU) for commit b3f0305 on the same machine. Of that, the nisrx spec check took 1990 s and its four planted faults 384 s; the build, the unit tests and the drawn core's configuration took the other 111 s.

Wall time of each run in that CI run, from its files' times, with up to eight runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time per run
     - Runs
   * - calibration
     - 7 min 56 s to 9 min 36 s
     - 9 samples and 4 crossed runs
   * - power
     - 13 min 52 s (about 2 min of it the analog part)
     - 1
   * - flow
     - 5 min 6 s
     - 1
   * - linearity
     - 4 min 24 s to 5 min 15 s
     - 3
   * - display
     - 4 min 34 s to 4 min 50 s
     - 9 samples
   * - model
     - 3 min 44 s to 3 min 53 s
     - 3
   * - logic
     - 3 min 0 s
     - 1
   * - channel
     - 2 min 37 s to 2 min 48 s
     - 3
   * - settling
     - 2 min 13 s to 2 min 28 s
     - 3
   * - near_tx
     - 1 min 59 s
     - 1
   * - cancel_span
     - 1 min 21 s to 1 min 41 s
     - 4
   * - noise
     - 1 min 25 s to 1 min 33 s
     - 3 temperatures
   * - loops and start-up
     - 3 s to 32 s
     - 12

The 13 calibration runs hold about 110 of the 245 CPU minutes. signoff started the four crossed calibration runs, which come from the project's own rows, about 26 minutes into the spec check, and they set its end. The target of 30 minutes is still missed and stands in ``signoff/pending`` with its attempt record, ``doc/attempts/ci-time-1.rst``.

Merged fingers and the checks side by side
------------------------------------------

Two more attempts followed, each run once, whole, as ``.ci/run`` in a fresh clone with an empty HOME folder on the 8-core machine of this issue (``doc/attempts/ci-time-2.rst`` and ``ci-time-3.rst``).

Attempt 2 (commit d21b9f3) solved the channel decks with KLU, dropped the calibration bench's no-touch and full-code frames, ran the model bench's simulations and the model's build side by side, compiled the logic bench with four jobs, and ran the unit tests and the drawn core's configuration beside the channel's. ``make check`` took 2190 s (36.5 min): 1979 s of spec check and 200 s of faults. The machine ran every bench about 15 % slower than for attempt 1, and the runs of the spec check added up to 252 minutes.

Attempt 3 (commit 16b814c) added the merged fingers of the extracted core (``doc/sim_accuracy.rst``). Both configurations ended SIGNOFF PASS, and ``make check`` took 1687 s (28.1 min): 1541 s of spec check, 136 s of faults, and the build before them. The unit tests (73 s) and the drawn core's configuration (about 90 s) ran beside the spec check. The runs of the spec check added up to 190 minutes.

Wall time of each run in the spec check of attempt 3, from its files' times, with up to eight runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time per run
     - Runs
   * - power
     - 18.0 min (about 1 min of it the analog part)
     - 1
   * - calibration
     - 6.3 to 8.1 min
     - 9 samples and 4 crossed runs
   * - flow
     - 6.1 min
     - 1
   * - display
     - 3.3 to 4.3 min
     - 9 samples
   * - linearity
     - 3.5 to 3.8 min
     - 3
   * - model
     - 1.5 to 2.2 min
     - 3
   * - channel
     - 1.9 to 2.0 min
     - 3
   * - near_tx
     - 1.6 min
     - 1
   * - settling
     - 1.4 to 1.6 min
     - 3
   * - logic
     - 1.4 min
     - 1
   * - cancel_span
     - 1.2 to 1.3 min
     - 4
   * - noise
     - 1.2 min
     - 3 temperatures
   * - loops and start-up
     - 2 s to 30 s
     - 12

The 13 calibration runs hold 92 of the 190 minutes. The crossed calibration runs start last, about 18 minutes into the spec check, and set its end at 25.7 minutes. The CI target of 30 minutes is met with about 2 minutes to spare, so a bench that adds more than a few minutes of CPU needs time found elsewhere.

Runs after attempt 3
--------------------

The same ``.ci/run`` in fresh clones of the later commits, on the same machine, all with both configurations at SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - ``make check``
     - Spec check, faults
   * - 16b814c
     - attempt 3
     - 1687 s
     - 1541 s, 136 s
   * - a505475
     - documents only
     - 1583 s
     - 1398 s, 170 s
   * - 0a48a2d
     - finger merge within each subcircuit, output unchanged
     - 1846 s
     - 1620 s, 212 s
   * - 4c33bd1
     - calibration baselines in three runs side by side
     - 1696 s
     - 1539 s, 140 s
   * - b45eae0
     - side runs at nice 10
     - 1685 s
     - 1472 s, 197 s

The same benches take from 1583 to 1846 s on this machine from one run to the next, so the 30-minute target holds with about 2 minutes to spare and was missed once, by 46 s. In the run of 0a48a2d the four crossed calibration runs started 19.4 minutes into the spec check and took 6 minutes each. The calibration bench now runs its three baselines side by side (``tools/calibration_bench.py``). In the run of 4c33bd1 those extra runs starved the standard-cell part of ``power``, which took 23.4 minutes and set the end of the spec check. The extra runs of the calibration and model benches therefore run at nice 10, and in the run of b45eae0 ``power`` took 15.9 minutes and the crossed calibration runs, 5.2 to 5.7 minutes each, set the end at 24.5 minutes.

Runs of the calibration rework
------------------------------

The rework adds 24 short runs of ``integrator_weight`` (row ``calibration_weight``), two refinement decisions to every transistor calibration (a 152 us transient in place of 118 us) and, to each model bench, the parts' block runs and 36 calibrations of the model. ``.ci/run`` in a fresh clone of commit 8a2874c passed every item of the spec check but ``power``, whose command passed signoff's 30-minute time-out: the parts bench, the calibration record and other simulations loaded the machine to a load average of 20 to 35 for most of that run, which took 3288 s for the spec check alone. The run was stopped during the faults. A second run, of commit 9b772ea on an otherwise idle machine, was still in its spec check 17 minutes in, with the calibration samples and the power bench running, when this was written; its time is not recorded here.

Clock input bridge
------------------

The channel bench feeds ``rx_channel`` from a pulse clock since commit fa86e52, which takes about nine times the time points of the digital clock (``doc/sim_accuracy.rst``, Master clock). ``.ci/run`` in a fresh clone of commit 2faeed0 with an empty HOME folder, on an otherwise idle machine, ended SIGNOFF PASS for both configurations. ``make check`` took 1498 s: 1241 s of spec check and 250 s of faults. The three channel runs took 4.5 minutes each, where the linearity runs, four frames of the same length with the digital clock, took 1.2 to 1.3 minutes. The longest runs were ``power`` (18.9 minutes, which set the end of the spec check), ``flow`` (9.9), ``model`` (7.9 to 8.3) and the calibration runs (3.5 to 7.0).
