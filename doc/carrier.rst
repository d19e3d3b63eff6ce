Carrier range
=============

The loop is designed for a reader carrier of -30 to -20 dBm at rf_in, while CI runs
the calibration at -25 dBm alone. ``make carrier`` runs the whole calibration from
start codes 0 and 15 at -30, -25 and -20 dBm at tt, ss and ff, and the five mismatch
seeds (1 to 5) at ss with -30 dBm from both starts. For each run it gives the loss,
search time, S21 at the calibrated code and the supply power, and the worst terminal
voltages of the devices on the tank in steady state after done:

- M2, the cascode, whose drain is the tank
- the four bank switches (bank_s0 to bank_s3)
- the detector's input device (det_input, the follower whose gate is the tank)

The run folders keep the waveforms. A subset is run with, for example,
``make carrier RUNS=tt:-25:0,ss:-20:15,ff:-20:0``.

What was run
------------

The peak detector and comparator are being redesigned, so the full sweep waits for
the new detector. The run below is the subset that shook out the target: tt at
-25 dBm from start 0, ss at -20 dBm from start 15 and ff at -20 dBm from start 0,
the last for the largest swing on the tank. The detector's figures here belong to
the current detector, and its node names in rapidtune.calibration.STRESS_DEVICES
must follow the new one.

.. The text below is written by rapidtune.carrier.

Results
-------

The run was ``make carrier RUNS=tt:-25:0,ss:-20:15,ff:-20:0`` on commit 8135dbd, Wed Dec 23 01:00:40 UTC 2026.
Calibrations run on the schematic: 3. tt is 27 C and 1.8 V, ss is -40 C
and 1.7 V with res and cap high, and ff is 85 C and 1.9 V with res and cap low. S21 and
the loss are read at the calibrated code from the small-signal sweep of the same
corner and seed. The run folders are under build/carrier/.

======  ====  =============  =====  ===========  ========  =========  ===========  ==========  ===================
corner  seed  carrier (dBm)  start  code (best)  S21 (dB)  loss (dB)  search (us)  power (mW)  misses
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  ===================
tt            -25            0      6 (7)        11.28     0.02       1.93         3.61        det_input gs 2.04 V
ss            -20            15     3 (4)        10.92     0.00       3.13         2.96        det_input gs 2.11 V
ff            -20            0      10 (11)      11.47     0.00       2.73         5.95        det_input gs 2.36 V
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  ===================

Device voltage in steady state after done
-----------------------------------------

Each row gives the largest magnitude of each terminal pair of one device, in volts,
from 0.1 us after done to the end of the run. The limit is 1.98 V on
gate-source, gate-drain and drain-source. Drain-bulk is given for the junction.

=================  =========  ===========  ==========  ============  ==========
run                device     gate-source  gate-drain  drain-source  drain-bulk
=================  =========  ===========  ==========  ============  ==========
tt_-25dBm_start0   m2         0.70         0.81        1.41          2.05
tt_-25dBm_start0   bank_s0    0.05         0.96        1.01          1.01
tt_-25dBm_start0   bank_s1    1.80         1.80        0.01          0.01
tt_-25dBm_start0   bank_s2    1.80         1.80        0.01          0.01
tt_-25dBm_start0   bank_s3    0.07         0.83        0.90          0.90
tt_-25dBm_start0   det_input  2.04         2.04        0.00          0.01
ss_-20dBm_start15  m2         0.79         0.95        1.58          2.12
ss_-20dBm_start15  bank_s0    1.70         1.71        0.01          0.01
ss_-20dBm_start15  bank_s1    1.70         1.70        0.01          0.01
ss_-20dBm_start15  bank_s2    0.11         1.06        1.16          1.16
ss_-20dBm_start15  bank_s3    0.11         1.06        1.17          1.17
ss_-20dBm_start15  det_input  2.11         2.11        0.00          0.01
ff_-20dBm_start0   m2         0.68         1.00        1.51          2.36
ff_-20dBm_start0   bank_s0    0.10         1.16        1.26          1.26
ff_-20dBm_start0   bank_s1    1.90         1.91        0.01          0.01
ff_-20dBm_start0   bank_s2    0.12         1.14        1.26          1.26
ff_-20dBm_start0   bank_s3    1.90         1.91        0.01          0.01
ff_-20dBm_start0   det_input  2.36         2.36        0.00          0.01
=================  =========  ===========  ==========  ============  ==========

Misses
------

- tt_-25dBm_start0: det_input gs 2.04 V
- ss_-20dBm_start15: det_input gs 2.11 V
- ff_-20dBm_start0: det_input gs 2.36 V
