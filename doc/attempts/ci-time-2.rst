CI time, attempt 2
==================

Design
   Work that a whole run repeated or left idle was removed, with no row, corner, sample, planted fault or simulation setting changed. The channel decks solve with KLU in place of the sparse solver. The calibration bench no longer runs a no-touch frame (the offset is the midpoint of the +100 and -100 fF frames) or a full-code frame (its stage peaks moved to the code-31 frame that ``cancel_span`` already runs). The model bench runs its block runs, its noise run, its transistor frame and the model's Verilator build side by side, and the logic bench compiles with four jobs, so the planted faults that rerun them after every other row take less time. ``make check`` runs the unit tests and the drawn core's configuration beside the channel's, and the crossed calibration row comes first of the project's rows.

Run
   ``.ci/run`` once, whole, in a fresh clone of commit d21b9f3 with an empty HOME folder (``env -i`` with PATH and PDK_ROOT only), on the 8-core machine of this issue.

Result
   Both configurations at SIGNOFF PASS, 24 of 24 spec items and 4 of 4 faults. ``make check`` took 2190 s (36.5 min), against 2485 s for attempt 1. The nisrx spec check took 1979 s and its four faults 200 s (384 s before).

Reading
   The runs of the spec check add up to 252 minutes, so on 8 cores it cannot end before 31.5 minutes, and it ended at 33. The machine ran the same benches about 15 % slower than for attempt 1 (the channel bench 3.1 to 3.5 min against 2.6 to 2.8), which ate most of what KLU and the shorter calibration saved; only the faults' tail and the overlap of the tests shortened the run. The 13 calibration runs took 8 to 10.4 min each and held 117 of the 252 minutes. A hand-made copy of a channel frame spent three quarters of its time evaluating the devices, 152 of the 461 MOSFETs being the separate fingers of the extracted core. Merging those fingers is the next attempt.
