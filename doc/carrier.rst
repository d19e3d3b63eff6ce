Carrier range
=============

The loop is designed for a reader carrier of -35 to -15 dBm at rf_in in high-gain
mode. CI runs the calibration at -25 dBm, and at -35 dBm from both starts at tt, ss and
ff outside the mismatch samples. ``make carrier`` runs the whole calibration from
start codes 0 and 15 at -35, -30, -25, -20 and -15 dBm at tt, ss and ff, and the
five mismatch seeds (1 to 5) at ss and ff at -35 and -15 dBm from both starts, 70
calibrations in all. For each run it gives the loss, search time, S21 at the
calibrated code, the supply power of the IP, the status output tuned, and the terminal
voltages of the devices on or coupled to the tank:

- M1 and M2, the input device and the cascode, whose drain is the tank
- the four bank switches (bank_s0 to bank_s3), coupled to the tank by their MIM units
- the detector's follower (det_follower), whose gate is AC-coupled from the tank, its
  supply switch (det_supply) and the reset device on its output (det_reset)

Each of these runs goes on for 1.3 us after done, and the voltages are read from 1 us
after done to the end, after bit 3's off node has charged through its 200 kohm.
Gate-source, gate-drain, drain-source and gate-bulk are held to 1.98 V (1.8 V and
10%). Drain-bulk and source-bulk are junctions, which the tank's swing about vdd
takes past 1.98 V on M2 at any carrier. They are printed apart, as the largest
reverse bias and the largest forward bias. The kit's installed files give no
reliability rating for the junctions of the 1.8 V devices. Its device models (SKY130
primitive device models, 1.8 V NMOS, 1.8 V low-threshold NMOS and 1.8 V PMOS) carry
a junction breakdown voltage (bvs) of 11.7, 11.9 and 12.69 V, and the read-out holds
the reverse bias to the least of these, 11.7 V. A forward bias is printed with no
limit.

The run folders keep the waveforms. A subset is run with, for example,
``make carrier RUNS=tt:-15:0,ss:-35:15,ff:-15:0:3``.

What was run
------------

The results below are those of the earlier sweep (-30 to -20 dBm, seeds at ss and
-30 dBm, stress read from 0.1 us after done), on the redesigned detector and
comparator, with lna_core as extracted from its layout and the other blocks as
schematics. The sweep above has not been run in full yet.

.. The text below is written by rapidtune.carrier.

Results
-------

The run was ``make carrier`` on commit 25b31db with uncommitted changes, Wed Dec 23 03:38:10 UTC 2026.
Calibrations run on the schematic: 28. tt is 27 C and 1.8 V, ss is -40 C
and 1.7 V with res and cap high, and ff is 85 C and 1.9 V with res and cap low. S21 and
the loss are read at the calibrated code from the small-signal sweep of the same
corner and seed. The run folders are under build/carrier/.

The comparator was changed after that run (doc/failures_detector.rst). The four
ss runs at -30 dBm of seed 1 from both starts and of seeds 3 and 5 from start 15
were then repeated on commit 2489c42 (Wed Dec 23 06:22:17 UTC 2026) with
``python -m rapidtune.carrier --jobs 1 --runs ss:-30:15:1,ss:-30:15:3,ss:-30:15:5,ss:-30:0:1``,
which is the command of ``make carrier RUNS=...`` with its document written
apart. Their rows below come from that run, and every other row from the first
comparator. Seeds 3 and 5 still stop at code 15. There the held values of codes
15, 14 and 13 sit near 0.64 and 0.68 V and lie within 1.3 mV of each other, and
in seed 3 code 14 was held lower than code 15. The change from code to code so
far from resonance is no larger than the detector's A-to-B mismatch and the
comparator's 1 mV resolution (hold waveforms in build/carrier/ss_seed3 and
ss_seed5).

======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =========================
corner  seed  carrier (dBm)  start  code (best)  S21 (dB)  loss (dB)  search (us)  power (mW)  misses
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =========================
tt            -30            0      4 (5)        10.87     0.02       1.53         3.55        none
tt            -30            15     5 (5)        10.89     0.00       2.73         3.56        none
tt            -25            0      4 (5)        10.87     0.02       1.53         3.68        none
tt            -25            15     5 (5)        10.89     0.00       2.73         3.68        none
tt            -20            0      3 (5)        10.77     0.12       1.33         4.10        none
tt            -20            15     5 (5)        10.89     0.00       2.73         4.08        none
ss            -30            0      1 (2)        10.38     0.05       0.93         2.23        none
ss            -30            15     1 (2)        10.38     0.05       3.33         2.22        none
ss            -25            0      1 (2)        10.38     0.05       0.93         2.41        none
ss            -25            15     2 (2)        10.43     0.00       3.33         2.40        none
ss            -20            0      1 (2)        10.38     0.05       0.93         2.95        none
ss            -20            15     2 (2)        10.43     0.00       3.33         2.93        none
ff            -30            0      7 (8)        11.13     0.02       2.13         5.71        none
ff            -30            15     11 (8)       10.93     0.22       1.53         5.70        none
ff            -25            0      7 (8)        11.13     0.02       2.13         5.80        none
ff            -25            15     9 (8)        11.13     0.02       1.93         5.79        none
ff            -20            0      7 (8)        11.13     0.02       2.13         6.10        none
ff            -20            15     7 (8)        11.13     0.02       2.33         6.09        none
ss      1     -30            0      1 (2)        10.52     0.05       0.93         2.31        none
ss      1     -30            15     3 (2)        10.52     0.06       3.13         2.31        none
ss      2     -30            0      1 (2)        10.29     0.05       0.93         2.18        none
ss      2     -30            15     3 (2)        10.28     0.06       3.13         2.18        none
ss      3     -30            0      0 (2)        10.19     0.23       0.73         2.20        none
ss      3     -30            15     15 (2)       5.28      5.14       0.73         2.22        loss 5.14 dB; S21 5.28 dB
ss      4     -30            0      1 (2)        10.48     0.05       0.93         2.29        none
ss      4     -30            15     2 (2)        10.53     0.00       3.33         2.29        none
ss      5     -30            0      0 (2)        10.13     0.23       0.73         2.17        none
ss      5     -30            15     15 (2)       5.20      5.16       0.73         2.19        loss 5.16 dB; S21 5.20 dB
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =========================

Device voltage in steady state after done
-----------------------------------------

Each row gives the largest magnitude of each terminal pair of one device, in volts,
from 0.1 us after done to the end of the run. The limit is 1.98 V on
gate-source, gate-drain and drain-source. Drain-bulk is given for the junction.

=======================  =========  ===========  ==========  ============  ==========
run                      device     gate-source  gate-drain  drain-source  drain-bulk
=======================  =========  ===========  ==========  ============  ==========
tt_-30dBm_start0         m2         0.68         0.70        1.32          1.93
tt_-30dBm_start0         bank_s0    0.02         0.96        0.98          0.98
tt_-30dBm_start0         bank_s1    0.03         0.96        0.98          0.98
tt_-30dBm_start0         bank_s2    1.80         1.80        0.00          0.00
tt_-30dBm_start0         bank_s3    0.03         0.94        0.97          0.97
tt_-30dBm_start0         det_input  1.11         1.11        0.00          0.58
tt_-30dBm_start15        m2         0.68         0.70        1.32          1.93
tt_-30dBm_start15        bank_s0    1.80         1.80        0.00          0.00
tt_-30dBm_start15        bank_s1    0.02         0.88        0.90          0.90
tt_-30dBm_start15        bank_s2    1.80         1.80        0.00          0.00
tt_-30dBm_start15        bank_s3    0.03         0.87        0.90          0.90
tt_-30dBm_start15        det_input  1.11         1.11        0.00          0.58
tt_-25dBm_start0         m2         0.70         0.80        1.40          2.03
tt_-25dBm_start0         bank_s0    0.03         1.03        1.07          1.07
tt_-25dBm_start0         bank_s1    0.04         1.03        1.07          1.07
tt_-25dBm_start0         bank_s2    1.80         1.80        0.01          0.01
tt_-25dBm_start0         bank_s3    0.05         1.00        1.06          1.06
tt_-25dBm_start0         det_input  1.21         1.21        0.00          0.58
tt_-25dBm_start15        m2         0.70         0.80        1.40          2.03
tt_-25dBm_start15        bank_s0    1.80         1.80        0.01          0.01
tt_-25dBm_start15        bank_s1    0.04         0.94        0.98          0.98
tt_-25dBm_start15        bank_s2    1.80         1.80        0.01          0.01
tt_-25dBm_start15        bank_s3    0.05         0.93        0.99          0.99
tt_-25dBm_start15        det_input  1.21         1.21        0.00          0.58
tt_-20dBm_start0         m2         0.72         0.97        1.54          2.22
tt_-20dBm_start0         bank_s0    1.80         1.81        0.01          0.01
tt_-20dBm_start0         bank_s1    1.81         1.81        0.01          0.01
tt_-20dBm_start0         bank_s2    0.09         1.03        1.11          1.11
tt_-20dBm_start0         bank_s3    0.09         1.06        1.15          1.15
tt_-20dBm_start0         det_input  1.38         1.38        0.03          0.60
tt_-20dBm_start15        m2         0.73         0.97        1.53          2.21
tt_-20dBm_start15        bank_s0    1.81         1.81        0.01          0.01
tt_-20dBm_start15        bank_s1    0.07         1.06        1.13          1.13
tt_-20dBm_start15        bank_s2    1.81         1.81        0.01          0.01
tt_-20dBm_start15        bank_s3    0.09         1.05        1.14          1.14
tt_-20dBm_start15        det_input  1.38         1.38        0.03          0.60
ss_-30dBm_start0         m2         0.74         0.67        1.35          1.82
ss_-30dBm_start0         bank_s0    1.70         1.70        0.00          0.00
ss_-30dBm_start0         bank_s1    0.02         0.90        0.92          0.92
ss_-30dBm_start0         bank_s2    0.03         0.90        0.92          0.92
ss_-30dBm_start0         bank_s3    0.03         0.89        0.92          0.92
ss_-30dBm_start0         det_input  0.83         0.83        0.05          0.65
ss_-30dBm_start15        m2         0.74         0.67        1.35          1.82
ss_-30dBm_start15        bank_s0    1.70         1.70        0.00          0.00
ss_-30dBm_start15        bank_s1    0.02         0.93        0.95          0.95
ss_-30dBm_start15        bank_s2    0.03         0.94        0.96          0.96
ss_-30dBm_start15        bank_s3    0.03         0.93        0.95          0.95
ss_-30dBm_start15        det_input  0.83         0.83        0.05          0.65
ss_-25dBm_start0         m2         0.75         0.76        1.42          1.92
ss_-25dBm_start0         bank_s0    1.70         1.70        0.01          0.01
ss_-25dBm_start0         bank_s1    0.04         0.97        1.01          1.01
ss_-25dBm_start0         bank_s2    0.05         0.96        1.01          1.01
ss_-25dBm_start0         bank_s3    0.05         0.96        1.01          1.01
ss_-25dBm_start0         det_input  0.93         0.93        0.10          0.65
ss_-25dBm_start15        m2         0.75         0.76        1.42          1.92
ss_-25dBm_start15        bank_s0    0.03         0.99        1.01          1.01
ss_-25dBm_start15        bank_s1    1.70         1.70        0.01          0.01
ss_-25dBm_start15        bank_s2    0.05         1.00        1.04          1.04
ss_-25dBm_start15        bank_s3    0.05         0.99        1.04          1.04
ss_-25dBm_start15        det_input  0.93         0.93        0.10          0.65
ss_-20dBm_start0         m2         0.78         0.93        1.56          2.10
ss_-20dBm_start0         bank_s0    1.71         1.71        0.01          0.01
ss_-20dBm_start0         bank_s1    0.07         1.08        1.15          1.15
ss_-20dBm_start0         bank_s2    0.08         1.08        1.16          1.16
ss_-20dBm_start0         bank_s3    0.09         1.07        1.16          1.16
ss_-20dBm_start0         det_input  1.10         1.10        0.17          0.65
ss_-20dBm_start15        m2         0.78         0.92        1.55          2.09
ss_-20dBm_start15        bank_s0    0.04         1.10        1.14          1.14
ss_-20dBm_start15        bank_s1    1.71         1.71        0.01          0.01
ss_-20dBm_start15        bank_s2    0.08         1.11        1.19          1.19
ss_-20dBm_start15        bank_s3    0.09         1.10        1.19          1.19
ss_-20dBm_start15        det_input  1.10         1.10        0.17          0.65
ff_-30dBm_start0         m2         0.63         0.68        1.26          2.03
ff_-30dBm_start0         bank_s0    1.90         1.90        0.00          0.00
ff_-30dBm_start0         bank_s1    1.90         1.90        0.00          0.00
ff_-30dBm_start0         bank_s2    1.90         1.90        0.00          0.00
ff_-30dBm_start0         bank_s3    0.03         0.73        0.76          0.76
ff_-30dBm_start0         det_input  1.31         1.31        0.00          0.55
ff_-30dBm_start15        m2         0.63         0.68        1.26          2.02
ff_-30dBm_start15        bank_s0    1.90         1.90        0.00          0.00
ff_-30dBm_start15        bank_s1    1.90         1.90        0.00          0.00
ff_-30dBm_start15        bank_s2    0.03         0.86        0.88          0.88
ff_-30dBm_start15        bank_s3    1.90         1.90        0.00          0.00
ff_-30dBm_start15        det_input  1.31         1.31        0.00          0.55
ff_-25dBm_start0         m2         0.65         0.79        1.35          2.14
ff_-25dBm_start0         bank_s0    1.90         1.90        0.01          0.01
ff_-25dBm_start0         bank_s1    1.90         1.90        0.01          0.01
ff_-25dBm_start0         bank_s2    1.90         1.90        0.01          0.01
ff_-25dBm_start0         bank_s3    0.06         0.80        0.85          0.85
ff_-25dBm_start0         det_input  1.42         1.42        0.00          0.55
ff_-25dBm_start15        m2         0.65         0.79        1.35          2.14
ff_-25dBm_start15        bank_s0    1.90         1.91        0.01          0.01
ff_-25dBm_start15        bank_s1    0.04         0.98        1.03          1.03
ff_-25dBm_start15        bank_s2    0.05         0.96        1.01          1.01
ff_-25dBm_start15        bank_s3    1.90         1.90        0.01          0.01
ff_-25dBm_start15        det_input  1.42         1.42        0.00          0.55
ff_-20dBm_start0         m2         0.68         0.98        1.49          2.34
ff_-20dBm_start0         bank_s0    1.90         1.91        0.01          0.01
ff_-20dBm_start0         bank_s1    1.90         1.91        0.01          0.01
ff_-20dBm_start0         bank_s2    1.91         1.91        0.01          0.01
ff_-20dBm_start0         bank_s3    0.10         0.93        1.02          1.02
ff_-20dBm_start0         det_input  1.60         1.60        0.00          0.56
ff_-20dBm_start15        m2         0.68         0.98        1.49          2.34
ff_-20dBm_start15        bank_s0    1.90         1.91        0.01          0.01
ff_-20dBm_start15        bank_s1    1.90         1.91        0.01          0.01
ff_-20dBm_start15        bank_s2    1.91         1.91        0.01          0.01
ff_-20dBm_start15        bank_s3    0.10         1.05        1.14          1.14
ff_-20dBm_start15        det_input  1.60         1.60        0.00          0.56
ss_seed1_-30dBm_start0   m2         0.74         0.67        1.35          1.82
ss_seed1_-30dBm_start0   bank_s0    1.70         1.70        0.00          0.00
ss_seed1_-30dBm_start0   bank_s1    0.02         0.90        0.92          0.92
ss_seed1_-30dBm_start0   bank_s2    0.03         0.89        0.92          0.92
ss_seed1_-30dBm_start0   bank_s3    0.03         0.89        0.92          0.92
ss_seed1_-30dBm_start0   det_input  0.84         0.84        0.05          0.64
ss_seed1_-30dBm_start15  m2         0.74         0.66        1.35          1.82
ss_seed1_-30dBm_start15  bank_s0    1.70         1.70        0.00          0.00
ss_seed1_-30dBm_start15  bank_s1    1.70         1.70        0.00          0.00
ss_seed1_-30dBm_start15  bank_s2    0.03         0.85        0.87          0.87
ss_seed1_-30dBm_start15  bank_s3    0.03         0.85        0.88          0.88
ss_seed1_-30dBm_start15  det_input  0.84         0.84        0.06          0.64
ss_seed2_-30dBm_start0   m2         0.74         0.67        1.35          1.82
ss_seed2_-30dBm_start0   bank_s0    1.70         1.70        0.00          0.00
ss_seed2_-30dBm_start0   bank_s1    0.02         0.89        0.92          0.92
ss_seed2_-30dBm_start0   bank_s2    0.03         0.89        0.92          0.92
ss_seed2_-30dBm_start0   bank_s3    0.03         0.89        0.91          0.91
ss_seed2_-30dBm_start0   det_input  0.84         0.84        0.05          0.65
ss_seed2_-30dBm_start15  m2         0.74         0.66        1.35          1.82
ss_seed2_-30dBm_start15  bank_s0    1.70         1.70        0.00          0.00
ss_seed2_-30dBm_start15  bank_s1    1.70         1.70        0.00          0.00
ss_seed2_-30dBm_start15  bank_s2    0.03         0.84        0.87          0.87
ss_seed2_-30dBm_start15  bank_s3    0.03         0.85        0.87          0.87
ss_seed2_-30dBm_start15  det_input  0.84         0.84        0.05          0.65
ss_seed3_-30dBm_start0   m2         0.73         0.69        1.37          1.82
ss_seed3_-30dBm_start0   bank_s0    0.02         1.01        1.03          1.03
ss_seed3_-30dBm_start0   bank_s1    0.03         1.00        1.02          1.02
ss_seed3_-30dBm_start0   bank_s2    0.03         0.99        1.02          1.02
ss_seed3_-30dBm_start0   bank_s3    0.03         0.98        1.01          1.01
ss_seed3_-30dBm_start0   det_input  0.84         0.84        0.05          0.65
ss_seed3_-30dBm_start15  m2         0.73         0.63        1.33          1.76
ss_seed3_-30dBm_start15  bank_s0    1.70         1.70        0.00          0.00
ss_seed3_-30dBm_start15  bank_s1    1.70         1.70        0.00          0.00
ss_seed3_-30dBm_start15  bank_s2    1.70         1.70        0.00          0.00
ss_seed3_-30dBm_start15  bank_s3    1.70         1.70        0.00          0.00
ss_seed3_-30dBm_start15  det_input  0.78         0.78        0.02          0.65
ss_seed4_-30dBm_start0   m2         0.74         0.67        1.36          1.82
ss_seed4_-30dBm_start0   bank_s0    1.70         1.70        0.00          0.00
ss_seed4_-30dBm_start0   bank_s1    0.02         0.90        0.92          0.92
ss_seed4_-30dBm_start0   bank_s2    0.03         0.90        0.93          0.93
ss_seed4_-30dBm_start0   bank_s3    0.03         0.89        0.92          0.92
ss_seed4_-30dBm_start0   det_input  0.91         0.91        0.03          0.65
ss_seed4_-30dBm_start15  m2         0.74         0.67        1.36          1.82
ss_seed4_-30dBm_start15  bank_s0    0.01         0.92        0.94          0.94
ss_seed4_-30dBm_start15  bank_s1    1.70         1.70        0.00          0.00
ss_seed4_-30dBm_start15  bank_s2    0.03         0.93        0.96          0.96
ss_seed4_-30dBm_start15  bank_s3    0.03         0.92        0.95          0.95
ss_seed4_-30dBm_start15  det_input  0.91         0.91        0.03          0.65
ss_seed5_-30dBm_start0   m2         0.73         0.69        1.37          1.82
ss_seed5_-30dBm_start0   bank_s0    0.02         1.01        1.02          1.02
ss_seed5_-30dBm_start0   bank_s1    0.03         1.00        1.02          1.02
ss_seed5_-30dBm_start0   bank_s2    0.03         0.99        1.01          1.01
ss_seed5_-30dBm_start0   bank_s3    0.03         0.97        1.00          1.00
ss_seed5_-30dBm_start0   det_input  0.88         0.88        0.03          0.65
ss_seed5_-30dBm_start15  m2         0.73         0.63        1.33          1.76
ss_seed5_-30dBm_start15  bank_s0    1.70         1.70        0.00          0.00
ss_seed5_-30dBm_start15  bank_s1    1.70         1.70        0.00          0.00
ss_seed5_-30dBm_start15  bank_s2    1.70         1.70        0.00          0.00
ss_seed5_-30dBm_start15  bank_s3    1.70         1.70        0.00          0.00
ss_seed5_-30dBm_start15  det_input  0.83         0.83        0.01          0.64
=======================  =========  ===========  ==========  ============  ==========

Misses
------

- ss_seed3_-30dBm_start15: loss 5.14 dB, S21 5.28 dB
- ss_seed5_-30dBm_start15: loss 5.16 dB, S21 5.20 dB
