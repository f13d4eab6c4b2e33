CI time, attempt 3
==================

Design
   The channel rows simulate rx_frontend from signoff's extraction with each group of parallel fingers written as one instance of m fingers (``make merged``, ``tools/merge_fingers.py``), 26 MOSFETs in place of 152. The wiring capacitance, the junction totals of every node and, through the kit's ``mult``, the mismatch spread are kept (``doc/sim_accuracy.rst``). Everything of attempt 2 stays. No row, corner, sample, planted fault or simulation setting changed.

Run
   ``.ci/run`` once, whole, in a fresh clone of commit 16b814c with an empty HOME folder (``env -i`` with PATH and PDK_ROOT only), on the 8-core machine of attempt 2.

Result
   Both configurations at SIGNOFF PASS, 24 of 24 spec items and 4 of 4 faults. ``make check`` took 1687 s (28.1 min), against the 30-minute target. The nisrx spec check took 1541 s and its four faults 136 s.

Reading
   The target is met, with about 2 minutes to spare. The runs of the spec check add up to 190 minutes, against 252 in attempt 2. A channel frame alone takes half the time, but with eight runs sharing the machine the calibration and display runs fell by only about a fifth, to 6.3 to 8.1 min and 3.3 to 4.3 min. The four crossed calibration runs start about 18 minutes into the spec check and set its end, and the standard-cell part of ``power`` is the longest single run (18 min).
