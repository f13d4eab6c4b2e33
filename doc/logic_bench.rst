Controller bench
================

``benches/logic_tb.sv`` runs ``rtl/rx_controller.sv`` against the channel model (``model/rx_channel_model.sv``) in Verilator 5. ``tools/logic_bench.py`` builds it once, runs its six groups with their own plusargs and prints every failed check, then ``checks`` and ``failures``. The ``logic`` bench of ``signoff/nisrx.toml`` runs it with ``model/params/tt.txt``, and the row ``logic_bench`` asks for no failure. The script exits non-zero when the build fails or a group does not finish with its own count of checks.

A monitor samples every output on the falling clk edge and judges each one against the bench's own account of what it must be, so every check can fail. The expected values come from the controller's inputs, the clk count and the model's own figures, never from the controller's internal state.

Monitor
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Expectation
   * - ``chop`` and ``cph`` on every clk
     - ``chop`` is ``tx`` delayed by ``delay`` clk cycles, ``cph`` is ``chop`` one cycle later and inverted, once Tx has started
   * - reset period, window and hold
     - each starts on a rising ``chop`` edge; ``int_rst`` lasts one period, ``int_hold`` is low for 4 periods in a calibration step and 8, 16, 32 or 64 periods (``len``) in a frame, with as many rising ``chop`` edges; the hold lasts one period; ``int_os`` falls inside the reset period; ``valid`` rises at the end of each frame
   * - period
     - 64 clk cycles while calibrating or with ``rate`` high, 256 otherwise
   * - warm-up
     - after every reset, Tx runs exactly one whole period at the first frame's rate (first high phase half a period) before the rising ``chop`` edge that starts that frame's reset period
   * - reset values
     - one clk after ``rst_n`` falls, every output is at its reset value
   * - search
     - the bench follows the search from the comparator's own decisions: the majority of 1 or 15 decisions per step (``votes`` 0 or above), the sign step at code 0, then bits 4 to 0 on the chosen side with the half unit on the other line, then the refinement, in which every single decision moves the signed code by one with the half unit on line B, and whose last 2, 64, 256 or 1024 codes (``votes`` 0 to 3, after 0, 8, 16 or 32 that are not counted) give the final code as the floor of their mean. The array presented while each step integrates, the number of strobes, the strobe inside a calibration hold and the final ``code`` must all agree, and the array must follow ``code`` with no half unit afterwards
   * - preload
     - with ``cal_en`` low, ``code``, ``bits_a``, ``bits_b`` follow ``code_in`` with no half unit and no strobe, and a new ``code_in`` is taken at the end of the next reset period, never inside a window

Groups
------

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Runs
   * - sweep
     - noiseless, no comparator offset
     - ``votes`` 0 at -100, -60, -7, 0, 7, 60 and 100 fF and at every fF from -100 to 100 fF; ``votes`` 1, 2 and 3 at one or two baselines each; the code must be the rounded baseline
   * - noise
     - decision noise of the parameter file, 2 mV comparator offset, seed 3
     - every ``votes`` setting 1 fF above the threshold of code a9, where some search step must see both decisions at 15 votes; codes within 2 steps of the rounded baseline at ``votes`` 1 and within 1 step at 2 and 3
   * - preload
     - noiseless
     - eight codes through ``code_in``, each changed in the middle of a window
   * - windows
     - noiseless
     - every ``len``, ``delay`` and ``rate``, two frames each
   * - warmup
     - noiseless
     - every ``delay`` and ``rate``, with ``cal_en`` low and high
   * - reset
     - noiseless, 2 mV comparator offset
     - a search at ``votes`` 1 halfway between two code thresholds, reset during the sign step, on a strobe late in the first trial, inside a later trial's window and inside the refinement; each must end with the undisturbed code

Rounded baseline
----------------

The sweep, noise and reset groups first read the model's weights at the comparator. The controller runs a calibration while the bench holds the array at settings of its own, two steps each, and reads the model's output at each strobe. The gain per fF comes from +100 and -100 fF at code 0, each bit's weight and each half unit from its own setting, and the offset from code 0 at no baseline plus the comparator offset. The expected code keeps magnitude m while the baseline plus offset exceeds W(m) minus the half unit on the other line, which rounds the baseline to the nearest step, and its side is that of the baseline plus offset. Without noise the refinement then alternates between that code and the next one up, so the floor of the mean keeps it. A code of magnitude zero keeps the side of the sign step.

The model keeps its lead branch from one step to the next, so the first step after a change of code reads slightly off the settled value (0.31 fF for the search's largest step at tt, about 0.3 % of the change). A baseline within that margin of a threshold accepts either neighbouring code, and the log marks each such case with "or".
