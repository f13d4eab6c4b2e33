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
