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
10%). Drain-bulk and source-bulk are junctions, and the tank's swing about vdd takes
M2's drain-bulk past 1.98 V from -30 dBm at ff and -25 dBm at tt. They are printed
apart and held to the kit's own figures:

- reverse bias at most 5.0 V, the operating range of the kit's n+ and p+ junction
  diodes (SkyWater SKY130 PDK documentation, Device Details, section Diodes,
  "Operating regime where SPICE models are valid")
- forward bias at most 0.3 V on an NMOS and 0.1 V on a PMOS, the body bias range of
  the same documentation's sections 1.8V NMOS FET, 1.8V low-VT NMOS FET and 1.8V PMOS
  FET (V_BS from +0.3 to -1.95 V and from -0.1 to +1.95 V)

The run folders keep the waveforms. A subset is run with, for example,
``make carrier RUNS=tt:-15:0,ss:-35:15,ff:-15:0:3``.

What was run
------------

The sweep below ran on commit 3ebb965: the FSM with its prime step, lna_core as
extracted from the layout of the first drawing (the RF redraw was not on this
branch), and the detector and comparator of commit 5874a3f as schematics. Each
transient took about 3 to 4 minutes of wall time with three running at once.

At tt, ss and ff without mismatch every search ends within 0.12 dB of the best code
from -35 to -15 dBm, and tuned reads high in every run. The misses are of two kinds.

- In mismatch at -35 dBm, three of five seeds at ss stop at code 14 or 15 from start
  15 (loss up to 5.15 dB), and four of five at ff stop near a bank end from both
  starts (loss up to 1.66 dB). On the far skirt the held level rises by only 0.3 to
  1 mV a code (ss, seed 4: 793.9, 794.2 and 794.9 mV at codes 15, 14 and 13), and
  the comparator's mismatch offset is larger, so every new code is judged lower.
  This is the decision resolution at -35 dBm, which belongs to the detector's slope
  and the comparator's offset. tuned reads high in these runs too, because the
  status has no no-carrier reference yet (doc/failures_calibration.rst).
- At -15 dBm the detector follower's gate-bulk reaches 2.19 to 2.24 V at tt, ss and
  ff and up to 2.30 V in the mismatch seeds (doc/failures_calibration.rst, Detector
  follower's gate-bulk at -15 dBm).
  M2's drain-bulk reaches 2.67 V, inside the junction rating.

.. The text below is written by rapidtune.carrier.

Results
-------

The run was ``make carrier JOBS=3`` on commit 3ebb965, Wed Dec 23 17:55:43 UTC 2026.
Calibrations run: 70, with lna_core as extracted from its layout and the
other blocks as schematics. tt is 27 C and 1.8 V, ss is -40 C and 1.7 V with res
and cap high, and ff is 85 C and 1.9 V with res and cap low. S21 and the loss are
read at the calibrated code from the small-signal sweep of the same corner and seed.
The run folders are under build/carrier/.

======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =====  =========================
corner  seed  carrier (dBm)  start  code (best)  S21 (dB)  loss (dB)  search (us)  power (mW)  tuned  misses
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =====  =========================
tt            -35            0      4 (5)        10.87     0.02       1.88         3.70        1      none
tt            -35            15     5 (5)        10.89     0.00       3.08         3.70        1      none
tt            -30            0      4 (5)        10.87     0.02       1.88         3.74        1      none
tt            -30            15     5 (5)        10.89     0.00       3.08         3.74        1      none
tt            -25            0      4 (5)        10.87     0.02       1.88         3.87        1      none
tt            -25            15     4 (5)        10.87     0.02       3.28         3.87        1      none
tt            -20            0      4 (5)        10.87     0.02       1.88         4.27        1      none
tt            -20            15     4 (5)        10.87     0.02       3.28         4.27        1      none
tt            -15            0      4 (5)        10.87     0.02       1.88         5.47        1      det_follower gb 2.19 V
tt            -15            15     3 (5)        10.77     0.12       3.48         5.50        1      det_follower gb 2.20 V
ss            -35            0      2 (2)        10.44     0.00       1.48         2.28        1      none
ss            -35            15     2 (2)        10.44     0.00       3.68         2.28        1      none
ss            -30            0      2 (2)        10.44     0.00       1.48         2.34        1      none
ss            -30            15     2 (2)        10.44     0.00       3.68         2.34        1      none
ss            -25            0      2 (2)        10.44     0.00       1.48         2.51        1      none
ss            -25            15     2 (2)        10.44     0.00       3.68         2.51        1      none
ss            -20            0      1 (2)        10.39     0.05       1.28         3.05        1      none
ss            -20            15     1 (2)        10.39     0.05       3.68         3.04        1      none
ss            -15            0      1 (2)        10.39     0.05       1.28         4.45        1      det_follower gb 2.21 V
ss            -15            15     1 (2)        10.39     0.05       3.68         4.44        1      det_follower gb 2.21 V
ff            -35            0      8 (8)        11.15     0.00       2.68         5.97        1      none
ff            -35            15     7 (8)        11.13     0.02       2.68         5.98        1      none
ff            -30            0      8 (8)        11.15     0.00       2.68         5.99        1      none
ff            -30            15     7 (8)        11.13     0.02       2.68         6.00        1      none
ff            -25            0      8 (8)        11.15     0.00       2.68         6.08        1      none
ff            -25            15     7 (8)        11.13     0.02       2.68         6.09        1      none
ff            -20            0      8 (8)        11.15     0.00       2.68         6.38        1      none
ff            -20            15     7 (8)        11.13     0.02       2.68         6.39        1      none
ff            -15            0      7 (8)        11.13     0.02       2.48         7.34        1      det_follower gb 2.24 V
ff            -15            15     7 (8)        11.13     0.02       2.68         7.34        1      det_follower gb 2.24 V
ss      1     -35            0      1 (2)        10.53     0.05       1.28         2.35        1      none
ss      1     -35            15     2 (2)        10.58     0.00       3.68         2.35        1      none
ss      2     -35            0      1 (2)        10.30     0.05       1.28         2.23        1      none
ss      2     -35            15     14 (2)       5.59      4.75       1.28         2.23        1      loss 4.75 dB; S21 5.59 dB
ss      3     -35            0      1 (2)        10.38     0.05       1.28         2.26        1      none
ss      3     -35            15     2 (2)        10.43     0.00       3.68         2.26        1      none
ss      4     -35            0      0 (2)        10.31     0.23       1.08         2.35        1      none
ss      4     -35            15     15 (2)       5.39      5.15       1.08         2.36        1      loss 5.15 dB; S21 5.39 dB
ss      5     -35            0      1 (2)        10.31     0.05       1.28         2.23        1      none
ss      5     -35            15     14 (2)       5.60      4.76       1.28         2.23        1      loss 4.76 dB; S21 5.60 dB
ss      1     -15            0      1 (2)        10.53     0.05       1.28         4.50        1      det_follower gb 2.22 V
ss      1     -15            15     1 (2)        10.53     0.05       3.68         4.50        1      det_follower gb 2.22 V
ss      2     -15            0      1 (2)        10.30     0.05       1.28         4.41        1      det_follower gb 2.22 V
ss      2     -15            15     0 (2)        10.12     0.23       3.68         4.42        1      det_follower gb 2.22 V
ss      3     -15            0      1 (2)        10.38     0.05       1.28         4.40        1      det_follower gb 2.21 V
ss      3     -15            15     1 (2)        10.38     0.05       3.68         4.39        1      det_follower gb 2.21 V
ss      4     -15            0      1 (2)        10.49     0.05       1.28         4.49        1      det_follower gb 2.26 V
ss      4     -15            15     1 (2)        10.49     0.05       3.68         4.49        1      det_follower gb 2.26 V
ss      5     -15            0      1 (2)        10.31     0.05       1.28         4.38        1      det_follower gb 2.24 V
ss      5     -15            15     0 (2)        10.13     0.23       3.68         4.39        1      det_follower gb 2.24 V
ff      1     -35            0      0 (8)        9.53      1.65       1.08         6.04        1      loss 1.65 dB; S21 9.53 dB
ff      1     -35            15     15 (8)       10.09     1.09       1.08         6.06        1      loss 1.09 dB
ff      2     -35            0      1 (8)        9.77      1.32       1.28         5.83        1      loss 1.32 dB; S21 9.77 dB
ff      2     -35            15     14 (8)       10.23     0.86       1.28         5.84        1      loss 0.86 dB
ff      3     -35            0      0 (8)        9.48      1.66       1.08         5.90        1      loss 1.66 dB; S21 9.48 dB
ff      3     -35            15     15 (8)       10.04     1.10       1.08         5.91        1      loss 1.10 dB
ff      4     -35            0      0 (8)        9.52      1.66       1.08         6.06        1      loss 1.66 dB; S21 9.52 dB
ff      4     -35            15     15 (8)       10.08     1.10       1.08         6.08        1      loss 1.10 dB
ff      5     -35            0      7 (8)        11.10     0.02       2.48         5.88        1      none
ff      5     -35            15     7 (8)        11.10     0.02       2.68         5.88        1      none
ff      1     -15            0      7 (8)        11.16     0.02       2.48         7.41        1      det_follower gb 2.25 V
ff      1     -15            15     7 (8)        11.16     0.02       2.68         7.40        1      det_follower gb 2.25 V
ff      2     -15            0      7 (8)        11.07     0.02       2.48         7.23        1      det_follower gb 2.25 V
ff      2     -15            15     8 (8)        11.09     0.00       2.48         7.21        1      det_follower gb 2.24 V
ff      3     -15            0      7 (8)        11.11     0.02       2.48         7.28        1      det_follower gb 2.25 V
ff      3     -15            15     7 (8)        11.11     0.02       2.68         7.28        1      det_follower gb 2.25 V
ff      4     -15            0      8 (8)        11.17     0.00       2.68         7.40        1      det_follower gb 2.30 V
ff      4     -15            15     7 (8)        11.15     0.02       2.68         7.42        1      det_follower gb 2.30 V
ff      5     -15            0      7 (8)        11.10     0.02       2.48         7.25        1      det_follower gb 2.28 V
ff      5     -15            15     7 (8)        11.10     0.02       2.68         7.25        1      det_follower gb 2.28 V
======  ====  =============  =====  ===========  ========  =========  ===========  ==========  =====  =========================

Device voltage in steady state after done
-----------------------------------------

Each row gives the worst voltage of each terminal pair of one device, in volts, from
1 us after done to 1.3 us after it. Gate-source, gate-drain,
drain-source and gate-bulk are magnitudes, held to 1.98 V. Drain-bulk and
source-bulk are the junctions' largest reverse bias, held to 5 V, and their largest
forward bias, held to 0.3 V on an NMOS and 0.1 V on a PMOS. A negative
forward bias means that the junction was never forward biased.

=======================  ============  ===========  ==========  ============  =========  ==========  ===========  ==================  ===================
run                      device        gate-source  gate-drain  drain-source  gate-bulk  drain-bulk  source-bulk  drain-bulk forward  source-bulk forward
=======================  ============  ===========  ==========  ============  =========  ==========  ===========  ==================  ===================
tt_-35dBm_start0         m1            0.70         0.15        0.58          0.70       0.59        0.01         -0.55               0.00
tt_-35dBm_start0         m2            0.67         0.64        1.28          1.23       1.87        0.59         -1.71               -0.55
tt_-35dBm_start0         bank_s0       0.01         0.93        0.94          0.01       0.94        0.00         -0.82               -0.00
tt_-35dBm_start0         bank_s1       0.01         0.93        0.94          0.01       0.94        0.00         -0.82               -0.00
tt_-35dBm_start0         bank_s2       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-35dBm_start0         bank_s3       0.02         0.93        0.94          0.02       0.94        0.00         -0.81               -0.00
tt_-35dBm_start0         det_follower  0.97         0.97        0.00          1.55       0.58        0.58         -0.58               -0.58
tt_-35dBm_start0         det_supply    0.00         1.22        1.22          0.00       1.22        -0.00        -1.22               0.00
tt_-35dBm_start0         det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-35dBm_start15        m1            0.70         0.15        0.58          0.70       0.59        0.01         -0.55               0.00
tt_-35dBm_start15        m2            0.67         0.64        1.28          1.23       1.87        0.59         -1.71               -0.55
tt_-35dBm_start15        bank_s0       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-35dBm_start15        bank_s1       0.01         0.84        0.85          0.01       0.85        0.00         -0.73               -0.00
tt_-35dBm_start15        bank_s2       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-35dBm_start15        bank_s3       0.02         0.84        0.86          0.02       0.86        0.00         -0.73               -0.00
tt_-35dBm_start15        det_follower  0.97         0.97        0.00          1.55       0.58        0.58         -0.58               -0.58
tt_-35dBm_start15        det_supply    0.00         1.22        1.22          0.00       1.22        -0.00        -1.22               0.00
tt_-35dBm_start15        det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-30dBm_start0         m1            0.72         0.18        0.60          0.72       0.60        0.02         -0.54               0.01
tt_-30dBm_start0         m2            0.68         0.70        1.32          1.23       1.93        0.60         -1.65               -0.54
tt_-30dBm_start0         bank_s0       0.02         0.97        0.99          0.02       0.99        0.00         -0.77               -0.00
tt_-30dBm_start0         bank_s1       0.02         0.97        0.99          0.02       0.99        0.00         -0.77               -0.00
tt_-30dBm_start0         bank_s2       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-30dBm_start0         bank_s3       0.03         0.97        1.00          0.03       1.00        0.00         -0.76               -0.00
tt_-30dBm_start0         det_follower  1.02         1.02        0.00          1.61       0.58        0.58         -0.58               -0.58
tt_-30dBm_start0         det_supply    0.00         1.22        1.22          0.00       1.22        -0.00        -1.22               0.00
tt_-30dBm_start0         det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-30dBm_start15        m1            0.72         0.18        0.60          0.72       0.60        0.02         -0.54               0.01
tt_-30dBm_start15        m2            0.68         0.70        1.32          1.23       1.93        0.60         -1.65               -0.54
tt_-30dBm_start15        bank_s0       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-30dBm_start15        bank_s1       0.02         0.88        0.90          0.02       0.90        0.00         -0.68               -0.00
tt_-30dBm_start15        bank_s2       1.80         1.80        0.00          1.80       0.00        0.00         0.00                -0.00
tt_-30dBm_start15        bank_s3       0.03         0.88        0.91          0.03       0.91        0.00         -0.68               -0.00
tt_-30dBm_start15        det_follower  1.02         1.02        0.00          1.61       0.58        0.58         -0.58               -0.58
tt_-30dBm_start15        det_supply    0.00         1.22        1.22          0.00       1.22        -0.00        -1.22               0.00
tt_-30dBm_start15        det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-25dBm_start0         m1            0.74         0.24        0.63          0.76       0.63        0.03         -0.51               0.02
tt_-25dBm_start0         m2            0.70         0.80        1.40          1.23       2.03        0.63         -1.54               -0.51
tt_-25dBm_start0         bank_s0       0.03         1.04        1.07          0.03       1.07        0.00         -0.69               -0.00
tt_-25dBm_start0         bank_s1       0.04         1.04        1.08          0.04       1.08        0.00         -0.68               -0.00
tt_-25dBm_start0         bank_s2       1.80         1.80        0.01          1.80       0.01        0.00         0.01                -0.00
tt_-25dBm_start0         bank_s3       0.05         1.03        1.08          0.05       1.08        0.00         -0.67               -0.00
tt_-25dBm_start0         det_follower  1.13         1.13        0.01          1.71       0.59        0.58         -0.57               -0.58
tt_-25dBm_start0         det_supply    0.00         1.23        1.23          0.00       1.23        -0.00        -1.21               0.00
tt_-25dBm_start0         det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-25dBm_start15        m1            0.74         0.24        0.63          0.76       0.63        0.03         -0.51               0.02
tt_-25dBm_start15        m2            0.70         0.80        1.40          1.23       2.03        0.63         -1.54               -0.51
tt_-25dBm_start15        bank_s0       0.03         1.04        1.07          0.03       1.07        0.00         -0.69               -0.00
tt_-25dBm_start15        bank_s1       0.04         1.04        1.08          0.04       1.08        0.00         -0.68               -0.00
tt_-25dBm_start15        bank_s2       1.80         1.80        0.01          1.80       0.01        0.00         0.01                -0.00
tt_-25dBm_start15        bank_s3       0.05         1.03        1.08          0.05       1.08        0.00         -0.67               -0.00
tt_-25dBm_start15        det_follower  1.13         1.13        0.01          1.71       0.59        0.58         -0.57               -0.58
tt_-25dBm_start15        det_supply    0.00         1.23        1.23          0.00       1.23        -0.00        -1.21               0.00
tt_-25dBm_start15        det_reset     1.22         1.22        0.00          1.80       0.58        0.58         -0.58               -0.58
tt_-20dBm_start0         m1            0.80         0.34        0.68          0.82       0.68        0.04         -0.47               0.04
tt_-20dBm_start0         m2            0.73         0.97        1.54          1.24       2.22        0.68         -1.35               -0.47
tt_-20dBm_start0         bank_s0       0.06         1.16        1.21          0.06       1.21        0.00         -0.54               -0.00
tt_-20dBm_start0         bank_s1       0.07         1.16        1.23          0.07       1.23        0.00         -0.53               -0.00
tt_-20dBm_start0         bank_s2       1.81         1.81        0.01          1.81       0.01        0.00         0.01                -0.00
tt_-20dBm_start0         bank_s3       0.09         1.15        1.24          0.09       1.24        0.00         -0.52               -0.00
tt_-20dBm_start0         det_follower  1.30         1.30        0.07          1.89       0.60        0.59         -0.51               -0.58
tt_-20dBm_start0         det_supply    0.00         1.29        1.29          0.00       1.29        -0.00        -1.20               0.00
tt_-20dBm_start0         det_reset     1.22         1.22        0.00          1.80       0.59        0.58         -0.58               -0.58
tt_-20dBm_start15        m1            0.80         0.34        0.68          0.82       0.68        0.04         -0.47               0.04
tt_-20dBm_start15        m2            0.73         0.97        1.54          1.24       2.22        0.68         -1.35               -0.47
tt_-20dBm_start15        bank_s0       0.06         1.16        1.21          0.06       1.21        0.00         -0.54               -0.00
tt_-20dBm_start15        bank_s1       0.07         1.16        1.23          0.07       1.23        0.00         -0.53               -0.00
tt_-20dBm_start15        bank_s2       1.81         1.81        0.01          1.81       0.01        0.00         0.01                -0.00
tt_-20dBm_start15        bank_s3       0.09         1.15        1.24          0.09       1.24        0.00         -0.52               -0.00
tt_-20dBm_start15        det_follower  1.30         1.30        0.07          1.89       0.61        0.59         -0.51               -0.58
tt_-20dBm_start15        det_supply    0.00         1.29        1.29          0.00       1.29        -0.00        -1.19               0.00
tt_-20dBm_start15        det_reset     1.22         1.22        0.00          1.80       0.59        0.58         -0.58               -0.58
tt_-15dBm_start0         m1            0.89         0.50        0.76          0.93       0.77        0.08         -0.41               0.09
tt_-15dBm_start0         m2            0.77         1.27        1.78          1.26       2.53        0.77         -1.03               -0.41
tt_-15dBm_start0         bank_s0       0.10         1.36        1.46          0.10       1.46        0.00         -0.30               -0.00
tt_-15dBm_start0         bank_s1       0.12         1.36        1.49          0.12       1.49        0.00         -0.27               -0.00
tt_-15dBm_start0         bank_s2       1.81         1.81        0.02          1.81       0.02        0.00         0.01                -0.00
tt_-15dBm_start0         bank_s3       0.16         1.34        1.50          0.16       1.50        0.00         -0.25               -0.00
tt_-15dBm_start0         det_follower  1.60         1.60        0.20          2.19       0.61        0.59         -0.37               -0.57
tt_-15dBm_start0         det_supply    0.00         1.43        1.43          0.00       1.43        -0.00        -1.19               0.00
tt_-15dBm_start0         det_reset     1.22         1.22        0.01          1.80       0.59        0.59         -0.57               -0.58
tt_-15dBm_start15        m1            0.89         0.51        0.75          0.93       0.76        0.08         -0.41               0.09
tt_-15dBm_start15        m2            0.77         1.27        1.79          1.26       2.53        0.76         -1.04               -0.41
tt_-15dBm_start15        bank_s0       1.81         1.81        0.02          1.81       0.02        0.00         0.01                -0.00
tt_-15dBm_start15        bank_s1       1.81         1.81        0.02          1.81       0.02        0.00         0.01                -0.00
tt_-15dBm_start15        bank_s2       0.15         1.27        1.42          0.15       1.42        0.00         -0.18               -0.00
tt_-15dBm_start15        bank_s3       0.17         1.26        1.42          0.17       1.42        0.00         -0.18               -0.00
tt_-15dBm_start15        det_follower  1.61         1.61        0.20          2.20       0.61        0.59         -0.38               -0.57
tt_-15dBm_start15        det_supply    0.00         1.42        1.42          0.00       1.42        -0.00        -1.19               0.00
tt_-15dBm_start15        det_reset     1.22         1.22        0.01          1.80       0.59        0.59         -0.57               -0.58
ss_-35dBm_start0         m1            0.72         0.30        0.45          0.72       0.46        0.01         -0.42               0.00
ss_-35dBm_start0         m2            0.73         0.61        1.31          1.15       1.77        0.46         -1.62               -0.42
ss_-35dBm_start0         bank_s0       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_-35dBm_start0         bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_-35dBm_start0         bank_s2       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_-35dBm_start0         bank_s3       0.02         0.88        0.89          0.02       0.89        0.00         -0.77               -0.00
ss_-35dBm_start0         det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_-35dBm_start0         det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_-35dBm_start0         det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-35dBm_start15        m1            0.72         0.30        0.45          0.72       0.46        0.01         -0.42               0.00
ss_-35dBm_start15        m2            0.73         0.61        1.31          1.15       1.77        0.46         -1.62               -0.42
ss_-35dBm_start15        bank_s0       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_-35dBm_start15        bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_-35dBm_start15        bank_s2       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_-35dBm_start15        bank_s3       0.02         0.88        0.89          0.02       0.89        0.00         -0.77               -0.00
ss_-35dBm_start15        det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_-35dBm_start15        det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_-35dBm_start15        det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-30dBm_start0         m1            0.73         0.33        0.47          0.74       0.47        0.01         -0.41               0.01
ss_-30dBm_start0         m2            0.74         0.67        1.35          1.16       1.82        0.47         -1.56               -0.41
ss_-30dBm_start0         bank_s0       0.01         0.91        0.93          0.01       0.93        0.00         -0.73               -0.00
ss_-30dBm_start0         bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_-30dBm_start0         bank_s2       0.03         0.91        0.94          0.03       0.94        0.00         -0.72               -0.00
ss_-30dBm_start0         bank_s3       0.03         0.91        0.94          0.03       0.94        0.00         -0.72               -0.00
ss_-30dBm_start0         det_follower  1.00         1.00        0.00          1.63       0.63        0.63         -0.62               -0.63
ss_-30dBm_start0         det_supply    0.00         1.08        1.08          0.00       1.08        -0.00        -1.07               0.00
ss_-30dBm_start0         det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-30dBm_start15        m1            0.73         0.33        0.47          0.74       0.47        0.01         -0.41               0.01
ss_-30dBm_start15        m2            0.74         0.67        1.35          1.16       1.82        0.47         -1.56               -0.41
ss_-30dBm_start15        bank_s0       0.01         0.91        0.93          0.01       0.93        0.00         -0.73               -0.00
ss_-30dBm_start15        bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_-30dBm_start15        bank_s2       0.03         0.91        0.94          0.03       0.94        0.00         -0.72               -0.00
ss_-30dBm_start15        bank_s3       0.03         0.91        0.94          0.03       0.94        0.00         -0.72               -0.00
ss_-30dBm_start15        det_follower  1.00         1.00        0.00          1.63       0.63        0.63         -0.62               -0.63
ss_-30dBm_start15        det_supply    0.00         1.08        1.08          0.00       1.08        -0.00        -1.07               0.00
ss_-30dBm_start15        det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-25dBm_start0         m1            0.76         0.39        0.49          0.77       0.50        0.02         -0.38               0.02
ss_-25dBm_start0         m2            0.75         0.76        1.42          1.16       1.92        0.50         -1.46               -0.38
ss_-25dBm_start0         bank_s0       0.03         0.98        1.00          0.03       1.00        0.00         -0.65               -0.00
ss_-25dBm_start0         bank_s1       1.70         1.70        0.01          1.70       0.01        0.00         0.01                -0.00
ss_-25dBm_start0         bank_s2       0.05         0.98        1.02          0.05       1.02        0.00         -0.63               -0.00
ss_-25dBm_start0         bank_s3       0.05         0.98        1.03          0.05       1.03        0.00         -0.63               -0.00
ss_-25dBm_start0         det_follower  1.09         1.09        0.03          1.73       0.64        0.63         -0.60               -0.63
ss_-25dBm_start0         det_supply    0.00         1.10        1.10          0.00       1.10        -0.00        -1.06               0.00
ss_-25dBm_start0         det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-25dBm_start15        m1            0.76         0.39        0.49          0.77       0.50        0.02         -0.38               0.02
ss_-25dBm_start15        m2            0.75         0.76        1.42          1.16       1.92        0.50         -1.46               -0.38
ss_-25dBm_start15        bank_s0       0.03         0.98        1.00          0.03       1.00        0.00         -0.65               -0.00
ss_-25dBm_start15        bank_s1       1.70         1.70        0.01          1.70       0.01        0.00         0.01                -0.00
ss_-25dBm_start15        bank_s2       0.05         0.98        1.02          0.05       1.02        0.00         -0.63               -0.00
ss_-25dBm_start15        bank_s3       0.05         0.98        1.03          0.05       1.03        0.00         -0.63               -0.00
ss_-25dBm_start15        det_follower  1.09         1.09        0.03          1.73       0.65        0.63         -0.60               -0.63
ss_-25dBm_start15        det_supply    0.00         1.10        1.10          0.00       1.10        -0.00        -1.05               0.00
ss_-25dBm_start15        det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_-20dBm_start0         m1            0.82         0.48        0.54          0.84       0.55        0.04         -0.35               0.04
ss_-20dBm_start0         m2            0.78         0.93        1.56          1.17       2.10        0.55         -1.28               -0.35
ss_-20dBm_start0         bank_s0       1.71         1.71        0.01          1.71       0.01        0.00         0.01                -0.00
ss_-20dBm_start0         bank_s1       0.07         1.10        1.16          0.07       1.16        0.00         -0.50               -0.00
ss_-20dBm_start0         bank_s2       0.08         1.09        1.18          0.08       1.18        0.00         -0.49               -0.00
ss_-20dBm_start0         bank_s3       0.09         1.09        1.18          0.09       1.18        0.00         -0.48               -0.00
ss_-20dBm_start0         det_follower  1.26         1.26        0.11          1.90       0.65        0.64         -0.52               -0.63
ss_-20dBm_start0         det_supply    0.00         1.18        1.18          0.00       1.18        -0.00        -1.05               0.00
ss_-20dBm_start0         det_reset     1.07         1.07        0.00          1.70       0.64        0.63         -0.63               -0.63
ss_-20dBm_start15        m1            0.82         0.48        0.54          0.84       0.55        0.04         -0.35               0.04
ss_-20dBm_start15        m2            0.78         0.93        1.56          1.17       2.10        0.55         -1.28               -0.35
ss_-20dBm_start15        bank_s0       1.71         1.71        0.01          1.71       0.01        0.00         0.01                -0.00
ss_-20dBm_start15        bank_s1       0.07         1.10        1.16          0.07       1.16        0.00         -0.50               -0.00
ss_-20dBm_start15        bank_s2       0.08         1.09        1.18          0.08       1.18        0.00         -0.49               -0.00
ss_-20dBm_start15        bank_s3       0.09         1.09        1.18          0.09       1.18        0.00         -0.48               -0.00
ss_-20dBm_start15        det_follower  1.26         1.26        0.11          1.90       0.65        0.64         -0.52               -0.63
ss_-20dBm_start15        det_supply    0.00         1.18        1.18          0.00       1.18        -0.00        -1.05               0.00
ss_-20dBm_start15        det_reset     1.07         1.07        0.00          1.70       0.64        0.63         -0.63               -0.63
ss_-15dBm_start0         m1            0.91         0.65        0.61          0.95       0.60        0.09         -0.29               0.10
ss_-15dBm_start0         m2            0.83         1.24        1.84          1.18       2.42        0.60         -0.95               -0.29
ss_-15dBm_start0         bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_-15dBm_start0         bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.24               -0.00
ss_-15dBm_start0         bank_s2       0.15         1.30        1.45          0.15       1.45        0.00         -0.22               -0.00
ss_-15dBm_start0         bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.21               -0.00
ss_-15dBm_start0         det_follower  1.58         1.58        0.22          2.21       0.65        0.64         -0.40               -0.62
ss_-15dBm_start0         det_supply    0.00         1.30        1.30          0.00       1.30        -0.00        -1.05               0.00
ss_-15dBm_start0         det_reset     1.07         1.08        0.01          1.70       0.64        0.63         -0.62               -0.63
ss_-15dBm_start15        m1            0.91         0.65        0.61          0.95       0.60        0.09         -0.29               0.10
ss_-15dBm_start15        m2            0.83         1.24        1.84          1.18       2.42        0.60         -0.96               -0.29
ss_-15dBm_start15        bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_-15dBm_start15        bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.24               -0.00
ss_-15dBm_start15        bank_s2       0.15         1.30        1.45          0.15       1.45        0.00         -0.22               -0.00
ss_-15dBm_start15        bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.21               -0.00
ss_-15dBm_start15        det_follower  1.58         1.58        0.22          2.21       0.65        0.64         -0.40               -0.62
ss_-15dBm_start15        det_supply    0.00         1.30        1.30          0.00       1.30        -0.00        -1.05               0.00
ss_-15dBm_start15        det_reset     1.07         1.08        0.01          1.70       0.64        0.63         -0.62               -0.63
ff_-35dBm_start0         m1            0.70         0.08        0.75          0.71       0.75        0.01         -0.71               0.00
ff_-35dBm_start0         m2            0.62         0.62        1.21          1.34       1.96        0.75         -1.80               -0.71
ff_-35dBm_start0         bank_s0       0.01         0.98        0.99          0.01       0.99        0.00         -0.87               -0.00
ff_-35dBm_start0         bank_s1       0.01         0.98        0.99          0.01       0.99        0.00         -0.86               -0.00
ff_-35dBm_start0         bank_s2       0.02         0.98        0.99          0.02       0.99        0.00         -0.86               -0.00
ff_-35dBm_start0         bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-35dBm_start0         det_follower  1.02         1.02        0.00          1.57       0.55        0.55         -0.55               -0.55
ff_-35dBm_start0         det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_-35dBm_start0         det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_-35dBm_start15        m1            0.70         0.08        0.75          0.71       0.75        0.01         -0.71               0.00
ff_-35dBm_start15        m2            0.62         0.62        1.21          1.34       1.96        0.75         -1.80               -0.71
ff_-35dBm_start15        bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-35dBm_start15        bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-35dBm_start15        bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-35dBm_start15        bank_s3       0.02         0.81        0.83          0.02       0.83        0.00         -0.69               -0.00
ff_-35dBm_start15        det_follower  1.02         1.02        0.00          1.57       0.55        0.55         -0.55               -0.55
ff_-35dBm_start15        det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_-35dBm_start15        det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_-30dBm_start0         m1            0.72         0.12        0.76          0.73       0.77        0.02         -0.70               0.01
ff_-30dBm_start0         m2            0.63         0.68        1.26          1.34       2.03        0.77         -1.73               -0.70
ff_-30dBm_start0         bank_s0       0.02         1.02        1.04          0.02       1.04        0.00         -0.82               -0.00
ff_-30dBm_start0         bank_s1       0.03         1.02        1.04          0.03       1.04        0.00         -0.81               -0.00
ff_-30dBm_start0         bank_s2       0.03         1.02        1.04          0.03       1.04        0.00         -0.81               -0.00
ff_-30dBm_start0         bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-30dBm_start0         det_follower  1.08         1.08        0.00          1.63       0.55        0.55         -0.55               -0.55
ff_-30dBm_start0         det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_-30dBm_start0         det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_-30dBm_start15        m1            0.72         0.12        0.76          0.73       0.77        0.02         -0.70               0.01
ff_-30dBm_start15        m2            0.63         0.68        1.26          1.34       2.03        0.77         -1.73               -0.70
ff_-30dBm_start15        bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-30dBm_start15        bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-30dBm_start15        bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_-30dBm_start15        bank_s3       0.03         0.85        0.88          0.03       0.88        0.00         -0.64               -0.00
ff_-30dBm_start15        det_follower  1.08         1.08        0.00          1.63       0.55        0.55         -0.55               -0.55
ff_-30dBm_start15        det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_-30dBm_start15        det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_-25dBm_start0         m1            0.75         0.17        0.79          0.76       0.79        0.03         -0.67               0.02
ff_-25dBm_start0         m2            0.65         0.79        1.35          1.35       2.14        0.79         -1.62               -0.67
ff_-25dBm_start0         bank_s0       0.03         1.09        1.12          0.03       1.12        0.00         -0.74               -0.00
ff_-25dBm_start0         bank_s1       0.05         1.09        1.13          0.05       1.13        0.00         -0.72               -0.00
ff_-25dBm_start0         bank_s2       0.05         1.09        1.14          0.05       1.14        0.00         -0.72               -0.00
ff_-25dBm_start0         bank_s3       1.90         1.90        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-25dBm_start0         det_follower  1.18         1.18        0.00          1.74       0.55        0.55         -0.54               -0.54
ff_-25dBm_start0         det_supply    0.00         1.36        1.36          0.00       1.36        -0.00        -1.35               0.00
ff_-25dBm_start0         det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.54               -0.55
ff_-25dBm_start15        m1            0.75         0.17        0.79          0.76       0.79        0.03         -0.67               0.02
ff_-25dBm_start15        m2            0.65         0.79        1.35          1.35       2.14        0.79         -1.62               -0.67
ff_-25dBm_start15        bank_s0       1.90         1.90        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-25dBm_start15        bank_s1       1.90         1.90        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-25dBm_start15        bank_s2       1.90         1.90        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-25dBm_start15        bank_s3       0.05         0.92        0.97          0.05       0.97        0.00         -0.55               -0.00
ff_-25dBm_start15        det_follower  1.18         1.18        0.00          1.74       0.55        0.55         -0.54               -0.54
ff_-25dBm_start15        det_supply    0.00         1.36        1.36          0.00       1.36        -0.00        -1.35               0.00
ff_-25dBm_start15        det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.54               -0.55
ff_-20dBm_start0         m1            0.79         0.28        0.84          0.82       0.85        0.05         -0.63               0.04
ff_-20dBm_start0         m2            0.68         0.98        1.49          1.36       2.34        0.85         -1.42               -0.63
ff_-20dBm_start0         bank_s0       0.06         1.21        1.27          0.06       1.27        0.00         -0.59               -0.00
ff_-20dBm_start0         bank_s1       0.08         1.21        1.29          0.08       1.29        0.00         -0.57               -0.00
ff_-20dBm_start0         bank_s2       0.09         1.20        1.29          0.09       1.29        0.00         -0.56               -0.00
ff_-20dBm_start0         bank_s3       1.91         1.91        0.01          1.91       0.01        0.00         0.01                -0.00
ff_-20dBm_start0         det_follower  1.37         1.37        0.02          1.92       0.57        0.56         -0.52               -0.54
ff_-20dBm_start0         det_supply    0.00         1.38        1.38          0.00       1.38        -0.00        -1.33               0.00
ff_-20dBm_start0         det_reset     1.35         1.36        0.00          1.90       0.56        0.55         -0.54               -0.55
ff_-20dBm_start15        m1            0.80         0.28        0.84          0.82       0.85        0.05         -0.63               0.04
ff_-20dBm_start15        m2            0.68         0.98        1.49          1.36       2.34        0.85         -1.42               -0.63
ff_-20dBm_start15        bank_s0       1.90         1.91        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-20dBm_start15        bank_s1       1.90         1.91        0.01          1.90       0.01        0.00         0.01                -0.00
ff_-20dBm_start15        bank_s2       1.91         1.91        0.01          1.91       0.01        0.00         0.01                -0.00
ff_-20dBm_start15        bank_s3       0.10         1.03        1.13          0.10       1.13        0.00         -0.39               -0.00
ff_-20dBm_start15        det_follower  1.37         1.37        0.02          1.92       0.57        0.56         -0.52               -0.54
ff_-20dBm_start15        det_supply    0.00         1.38        1.38          0.00       1.38        -0.00        -1.33               0.00
ff_-20dBm_start15        det_reset     1.35         1.36        0.00          1.90       0.56        0.55         -0.54               -0.55
ff_-15dBm_start0         m1            0.88         0.47        0.94          0.93       0.95        0.09         -0.56               0.08
ff_-15dBm_start0         m2            0.73         1.29        1.73          1.38       2.67        0.95         -1.09               -0.56
ff_-15dBm_start0         bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start0         bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start0         bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start0         bank_s3       0.17         1.23        1.40          0.17       1.40        0.00         -0.12               -0.00
ff_-15dBm_start0         det_follower  1.69         1.69        0.17          2.24       0.58        0.56         -0.38               -0.54
ff_-15dBm_start0         det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.32               0.00
ff_-15dBm_start0         det_reset     1.36         1.36        0.01          1.90       0.56        0.55         -0.54               -0.54
ff_-15dBm_start15        m1            0.88         0.47        0.94          0.93       0.95        0.09         -0.56               0.08
ff_-15dBm_start15        m2            0.73         1.29        1.73          1.38       2.67        0.95         -1.09               -0.56
ff_-15dBm_start15        bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start15        bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start15        bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_-15dBm_start15        bank_s3       0.17         1.23        1.40          0.17       1.40        0.00         -0.12               -0.00
ff_-15dBm_start15        det_follower  1.69         1.69        0.17          2.24       0.58        0.56         -0.38               -0.54
ff_-15dBm_start15        det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.32               0.00
ff_-15dBm_start15        det_reset     1.36         1.36        0.01          1.90       0.56        0.55         -0.54               -0.54
ss_seed1_-35dBm_start0   m1            0.72         0.30        0.45          0.72       0.46        0.01         -0.42               0.00
ss_seed1_-35dBm_start0   m2            0.73         0.61        1.31          1.16       1.77        0.46         -1.62               -0.42
ss_seed1_-35dBm_start0   bank_s0       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed1_-35dBm_start0   bank_s1       0.01         0.87        0.89          0.01       0.89        0.00         -0.76               -0.00
ss_seed1_-35dBm_start0   bank_s2       0.02         0.87        0.89          0.02       0.89        0.00         -0.76               -0.00
ss_seed1_-35dBm_start0   bank_s3       0.02         0.87        0.89          0.02       0.89        0.00         -0.76               -0.00
ss_seed1_-35dBm_start0   det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.62               -0.63
ss_seed1_-35dBm_start0   det_supply    0.00         1.07        1.08          0.00       1.08        -0.00        -1.07               0.00
ss_seed1_-35dBm_start0   det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed1_-35dBm_start15  m1            0.72         0.30        0.45          0.72       0.46        0.01         -0.42               0.00
ss_seed1_-35dBm_start15  m2            0.73         0.61        1.31          1.16       1.77        0.46         -1.62               -0.42
ss_seed1_-35dBm_start15  bank_s0       0.01         0.87        0.88          0.01       0.88        0.00         -0.77               -0.00
ss_seed1_-35dBm_start15  bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed1_-35dBm_start15  bank_s2       0.01         0.87        0.89          0.01       0.89        0.00         -0.76               -0.00
ss_seed1_-35dBm_start15  bank_s3       0.02         0.87        0.89          0.02       0.89        0.00         -0.76               -0.00
ss_seed1_-35dBm_start15  det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.62               -0.63
ss_seed1_-35dBm_start15  det_supply    0.00         1.07        1.08          0.00       1.08        -0.00        -1.07               0.00
ss_seed1_-35dBm_start15  det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed2_-35dBm_start0   m1            0.71         0.30        0.45          0.72       0.46        0.01         -0.42               0.00
ss_seed2_-35dBm_start0   m2            0.72         0.61        1.31          1.15       1.76        0.46         -1.62               -0.42
ss_seed2_-35dBm_start0   bank_s0       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed2_-35dBm_start0   bank_s1       0.01         0.87        0.88          0.01       0.88        0.00         -0.77               -0.00
ss_seed2_-35dBm_start0   bank_s2       0.01         0.87        0.89          0.01       0.89        0.00         -0.76               -0.00
ss_seed2_-35dBm_start0   bank_s3       0.02         0.87        0.89          0.02       0.89        0.00         -0.76               -0.00
ss_seed2_-35dBm_start0   det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_seed2_-35dBm_start0   det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed2_-35dBm_start0   det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed2_-35dBm_start15  m1            0.71         0.29        0.45          0.72       0.45        0.01         -0.42               0.00
ss_seed2_-35dBm_start15  m2            0.72         0.58        1.29          1.15       1.73        0.45         -1.65               -0.42
ss_seed2_-35dBm_start15  bank_s0       0.00         0.70        0.71          0.00       0.71        0.00         -0.65               -0.00
ss_seed2_-35dBm_start15  bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed2_-35dBm_start15  bank_s2       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed2_-35dBm_start15  bank_s3       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed2_-35dBm_start15  det_follower  0.92         0.92        0.00          1.55       0.63        0.63         -0.63               -0.63
ss_seed2_-35dBm_start15  det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed2_-35dBm_start15  det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed3_-35dBm_start0   m1            0.72         0.32        0.43          0.72       0.44        0.01         -0.40               0.00
ss_seed3_-35dBm_start0   m2            0.72         0.64        1.33          1.13       1.76        0.44         -1.62               -0.40
ss_seed3_-35dBm_start0   bank_s0       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed3_-35dBm_start0   bank_s1       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_seed3_-35dBm_start0   bank_s2       0.02         0.88        0.89          0.02       0.89        0.00         -0.77               -0.00
ss_seed3_-35dBm_start0   bank_s3       0.02         0.88        0.90          0.02       0.90        0.00         -0.77               -0.00
ss_seed3_-35dBm_start0   det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_seed3_-35dBm_start0   det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed3_-35dBm_start0   det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed3_-35dBm_start15  m1            0.72         0.32        0.43          0.72       0.44        0.01         -0.40               0.00
ss_seed3_-35dBm_start15  m2            0.72         0.64        1.33          1.13       1.76        0.44         -1.62               -0.40
ss_seed3_-35dBm_start15  bank_s0       0.01         0.88        0.89          0.01       0.89        0.00         -0.78               -0.00
ss_seed3_-35dBm_start15  bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed3_-35dBm_start15  bank_s2       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_seed3_-35dBm_start15  bank_s3       0.02         0.88        0.90          0.02       0.90        0.00         -0.77               -0.00
ss_seed3_-35dBm_start15  det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_seed3_-35dBm_start15  det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed3_-35dBm_start15  det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed4_-35dBm_start0   m1            0.72         0.31        0.45          0.72       0.45        0.01         -0.41               0.00
ss_seed4_-35dBm_start0   m2            0.73         0.62        1.32          1.15       1.76        0.45         -1.62               -0.41
ss_seed4_-35dBm_start0   bank_s0       0.01         0.98        0.99          0.01       0.99        0.00         -0.88               -0.00
ss_seed4_-35dBm_start0   bank_s1       0.01         0.98        0.99          0.01       0.99        0.00         -0.87               -0.00
ss_seed4_-35dBm_start0   bank_s2       0.02         0.98        1.00          0.02       1.00        0.00         -0.87               -0.00
ss_seed4_-35dBm_start0   bank_s3       0.02         0.98        1.00          0.02       1.00        0.00         -0.87               -0.00
ss_seed4_-35dBm_start0   det_follower  0.98         0.98        0.00          1.62       0.64        0.64         -0.64               -0.64
ss_seed4_-35dBm_start0   det_supply    0.00         1.06        1.06          0.00       1.06        -0.00        -1.06               0.00
ss_seed4_-35dBm_start0   det_reset     1.06         1.06        0.00          1.70       0.64        0.64         -0.64               -0.64
ss_seed4_-35dBm_start15  m1            0.72         0.31        0.44          0.72       0.45        0.01         -0.42               0.00
ss_seed4_-35dBm_start15  m2            0.73         0.59        1.29          1.15       1.73        0.45         -1.65               -0.42
ss_seed4_-35dBm_start15  bank_s0       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed4_-35dBm_start15  bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed4_-35dBm_start15  bank_s2       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed4_-35dBm_start15  bank_s3       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed4_-35dBm_start15  det_follower  0.95         0.95        0.00          1.59       0.64        0.64         -0.64               -0.64
ss_seed4_-35dBm_start15  det_supply    0.00         1.06        1.06          0.00       1.06        -0.00        -1.06               0.00
ss_seed4_-35dBm_start15  det_reset     1.06         1.06        0.00          1.70       0.64        0.64         -0.64               -0.64
ss_seed5_-35dBm_start0   m1            0.72         0.32        0.43          0.72       0.44        0.01         -0.40               0.00
ss_seed5_-35dBm_start0   m2            0.72         0.64        1.33          1.13       1.76        0.44         -1.62               -0.40
ss_seed5_-35dBm_start0   bank_s0       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed5_-35dBm_start0   bank_s1       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_seed5_-35dBm_start0   bank_s2       0.01         0.88        0.89          0.01       0.89        0.00         -0.77               -0.00
ss_seed5_-35dBm_start0   bank_s3       0.02         0.88        0.89          0.02       0.89        0.00         -0.77               -0.00
ss_seed5_-35dBm_start0   det_follower  0.98         0.98        0.00          1.61       0.63        0.63         -0.63               -0.63
ss_seed5_-35dBm_start0   det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed5_-35dBm_start0   det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed5_-35dBm_start15  m1            0.72         0.32        0.43          0.72       0.43        0.01         -0.40               0.00
ss_seed5_-35dBm_start15  m2            0.72         0.61        1.31          1.13       1.73        0.43         -1.65               -0.40
ss_seed5_-35dBm_start15  bank_s0       0.00         0.71        0.71          0.00       0.71        0.00         -0.65               -0.00
ss_seed5_-35dBm_start15  bank_s1       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed5_-35dBm_start15  bank_s2       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed5_-35dBm_start15  bank_s3       1.70         1.70        0.00          1.70       0.00        0.00         0.00                -0.00
ss_seed5_-35dBm_start15  det_follower  0.95         0.95        0.00          1.58       0.63        0.63         -0.63               -0.63
ss_seed5_-35dBm_start15  det_supply    0.00         1.07        1.07          0.00       1.07        -0.00        -1.07               0.00
ss_seed5_-35dBm_start15  det_reset     1.07         1.07        0.00          1.70       0.63        0.63         -0.63               -0.63
ss_seed1_-15dBm_start0   m1            0.91         0.65        0.61          0.95       0.61        0.09         -0.29               0.10
ss_seed1_-15dBm_start0   m2            0.83         1.24        1.84          1.18       2.42        0.61         -0.95               -0.29
ss_seed1_-15dBm_start0   bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed1_-15dBm_start0   bank_s1       0.13         1.31        1.43          0.13       1.43        0.00         -0.23               -0.00
ss_seed1_-15dBm_start0   bank_s2       0.15         1.30        1.46          0.15       1.46        0.00         -0.20               -0.00
ss_seed1_-15dBm_start0   bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.20               -0.00
ss_seed1_-15dBm_start0   det_follower  1.59         1.59        0.22          2.22       0.65        0.64         -0.40               -0.62
ss_seed1_-15dBm_start0   det_supply    0.00         1.30        1.30          0.00       1.30        -0.00        -1.05               0.00
ss_seed1_-15dBm_start0   det_reset     1.08         1.08        0.01          1.70       0.64        0.63         -0.62               -0.62
ss_seed1_-15dBm_start15  m1            0.91         0.65        0.61          0.95       0.61        0.09         -0.29               0.10
ss_seed1_-15dBm_start15  m2            0.83         1.24        1.84          1.18       2.42        0.61         -0.95               -0.29
ss_seed1_-15dBm_start15  bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed1_-15dBm_start15  bank_s1       0.13         1.31        1.43          0.13       1.43        0.00         -0.23               -0.00
ss_seed1_-15dBm_start15  bank_s2       0.15         1.30        1.46          0.15       1.46        0.00         -0.20               -0.00
ss_seed1_-15dBm_start15  bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.20               -0.00
ss_seed1_-15dBm_start15  det_follower  1.59         1.59        0.22          2.22       0.65        0.64         -0.40               -0.62
ss_seed1_-15dBm_start15  det_supply    0.00         1.30        1.30          0.00       1.30        -0.00        -1.05               0.00
ss_seed1_-15dBm_start15  det_reset     1.08         1.08        0.01          1.70       0.64        0.63         -0.62               -0.62
ss_seed2_-15dBm_start0   m1            0.91         0.65        0.61          0.95       0.60        0.09         -0.29               0.10
ss_seed2_-15dBm_start0   m2            0.83         1.23        1.83          1.18       2.41        0.60         -0.96               -0.29
ss_seed2_-15dBm_start0   bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed2_-15dBm_start0   bank_s1       0.12         1.30        1.42          0.12       1.42        0.00         -0.24               -0.00
ss_seed2_-15dBm_start0   bank_s2       0.15         1.29        1.44          0.15       1.44        0.00         -0.21               -0.00
ss_seed2_-15dBm_start0   bank_s3       0.16         1.29        1.45          0.16       1.45        0.00         -0.21               -0.00
ss_seed2_-15dBm_start0   det_follower  1.58         1.58        0.22          2.22       0.65        0.64         -0.41               -0.62
ss_seed2_-15dBm_start0   det_supply    0.00         1.29        1.29          0.00       1.29        -0.00        -1.05               0.00
ss_seed2_-15dBm_start0   det_reset     1.07         1.07        0.01          1.70       0.64        0.63         -0.62               -0.63
ss_seed2_-15dBm_start15  m1            0.91         0.65        0.60          0.95       0.59        0.09         -0.29               0.10
ss_seed2_-15dBm_start15  m2            0.83         1.23        1.84          1.18       2.41        0.59         -0.98               -0.29
ss_seed2_-15dBm_start15  bank_s0       0.10         1.41        1.51          0.10       1.51        0.00         -0.37               -0.00
ss_seed2_-15dBm_start15  bank_s1       0.13         1.41        1.54          0.13       1.54        0.00         -0.34               -0.00
ss_seed2_-15dBm_start15  bank_s2       0.15         1.40        1.55          0.15       1.55        0.00         -0.33               -0.00
ss_seed2_-15dBm_start15  bank_s3       0.16         1.39        1.55          0.16       1.55        0.00         -0.33               -0.00
ss_seed2_-15dBm_start15  det_follower  1.58         1.58        0.21          2.22       0.65        0.64         -0.41               -0.62
ss_seed2_-15dBm_start15  det_supply    0.00         1.29        1.29          0.00       1.29        -0.00        -1.05               0.00
ss_seed2_-15dBm_start15  det_reset     1.07         1.07        0.01          1.70       0.64        0.64         -0.62               -0.63
ss_seed3_-15dBm_start0   m1            0.91         0.66        0.59          0.95       0.58        0.09         -0.27               0.10
ss_seed3_-15dBm_start0   m2            0.83         1.25        1.85          1.16       2.41        0.58         -0.96               -0.27
ss_seed3_-15dBm_start0   bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed3_-15dBm_start0   bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.25               -0.00
ss_seed3_-15dBm_start0   bank_s2       0.15         1.30        1.45          0.15       1.45        0.00         -0.22               -0.00
ss_seed3_-15dBm_start0   bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.22               -0.00
ss_seed3_-15dBm_start0   det_follower  1.57         1.57        0.22          2.21       0.65        0.64         -0.40               -0.62
ss_seed3_-15dBm_start0   det_supply    0.00         1.29        1.30          0.00       1.30        -0.00        -1.05               0.00
ss_seed3_-15dBm_start0   det_reset     1.07         1.07        0.01          1.70       0.64        0.64         -0.62               -0.63
ss_seed3_-15dBm_start15  m1            0.91         0.66        0.59          0.95       0.58        0.08         -0.27               0.10
ss_seed3_-15dBm_start15  m2            0.83         1.25        1.85          1.16       2.41        0.58         -0.96               -0.27
ss_seed3_-15dBm_start15  bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed3_-15dBm_start15  bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.25               -0.00
ss_seed3_-15dBm_start15  bank_s2       0.15         1.30        1.45          0.15       1.45        0.00         -0.22               -0.00
ss_seed3_-15dBm_start15  bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.22               -0.00
ss_seed3_-15dBm_start15  det_follower  1.57         1.57        0.22          2.21       0.65        0.64         -0.41               -0.62
ss_seed3_-15dBm_start15  det_supply    0.00         1.29        1.29          0.00       1.29        -0.00        -1.05               0.00
ss_seed3_-15dBm_start15  det_reset     1.07         1.07        0.01          1.70       0.64        0.64         -0.62               -0.63
ss_seed4_-15dBm_start0   m1            0.91         0.66        0.60          0.95       0.60        0.09         -0.28               0.10
ss_seed4_-15dBm_start0   m2            0.83         1.24        1.85          1.17       2.42        0.60         -0.95               -0.28
ss_seed4_-15dBm_start0   bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed4_-15dBm_start0   bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.24               -0.00
ss_seed4_-15dBm_start0   bank_s2       0.15         1.30        1.46          0.15       1.46        0.00         -0.21               -0.00
ss_seed4_-15dBm_start0   bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.21               -0.00
ss_seed4_-15dBm_start0   det_follower  1.61         1.61        0.21          2.26       0.66        0.65         -0.42               -0.63
ss_seed4_-15dBm_start0   det_supply    0.00         1.28        1.28          0.00       1.28        -0.00        -1.04               0.00
ss_seed4_-15dBm_start0   det_reset     1.06         1.07        0.01          1.70       0.65        0.64         -0.63               -0.64
ss_seed4_-15dBm_start15  m1            0.91         0.66        0.60          0.95       0.60        0.09         -0.28               0.10
ss_seed4_-15dBm_start15  m2            0.83         1.24        1.85          1.17       2.42        0.60         -0.95               -0.28
ss_seed4_-15dBm_start15  bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed4_-15dBm_start15  bank_s1       0.12         1.31        1.43          0.12       1.43        0.00         -0.24               -0.00
ss_seed4_-15dBm_start15  bank_s2       0.15         1.30        1.46          0.15       1.46        0.00         -0.21               -0.00
ss_seed4_-15dBm_start15  bank_s3       0.16         1.30        1.46          0.16       1.46        0.00         -0.21               -0.00
ss_seed4_-15dBm_start15  det_follower  1.61         1.61        0.21          2.26       0.66        0.65         -0.42               -0.63
ss_seed4_-15dBm_start15  det_supply    0.00         1.28        1.28          0.00       1.28        -0.00        -1.04               0.00
ss_seed4_-15dBm_start15  det_reset     1.06         1.07        0.01          1.70       0.65        0.64         -0.63               -0.64
ss_seed5_-15dBm_start0   m1            0.91         0.67        0.59          0.95       0.58        0.08         -0.27               0.10
ss_seed5_-15dBm_start0   m2            0.82         1.25        1.85          1.15       2.41        0.58         -0.97               -0.27
ss_seed5_-15dBm_start0   bank_s0       1.71         1.72        0.02          1.71       0.02        0.00         0.02                -0.00
ss_seed5_-15dBm_start0   bank_s1       0.12         1.30        1.42          0.12       1.42        0.00         -0.25               -0.00
ss_seed5_-15dBm_start0   bank_s2       0.15         1.29        1.45          0.15       1.45        0.00         -0.22               -0.00
ss_seed5_-15dBm_start0   bank_s3       0.16         1.29        1.45          0.16       1.45        0.00         -0.22               -0.00
ss_seed5_-15dBm_start0   det_follower  1.60         1.60        0.21          2.24       0.65        0.64         -0.42               -0.62
ss_seed5_-15dBm_start0   det_supply    0.00         1.28        1.28          0.00       1.28        -0.00        -1.05               0.00
ss_seed5_-15dBm_start0   det_reset     1.07         1.07        0.01          1.70       0.64        0.64         -0.62               -0.63
ss_seed5_-15dBm_start15  m1            0.91         0.67        0.58          0.95       0.57        0.09         -0.27               0.10
ss_seed5_-15dBm_start15  m2            0.82         1.25        1.86          1.15       2.41        0.57         -0.99               -0.27
ss_seed5_-15dBm_start15  bank_s0       0.10         1.41        1.51          0.10       1.51        0.00         -0.38               -0.00
ss_seed5_-15dBm_start15  bank_s1       0.13         1.41        1.54          0.13       1.54        0.00         -0.35               -0.00
ss_seed5_-15dBm_start15  bank_s2       0.15         1.40        1.55          0.15       1.55        0.00         -0.34               -0.00
ss_seed5_-15dBm_start15  bank_s3       0.16         1.39        1.55          0.16       1.55        0.00         -0.34               -0.00
ss_seed5_-15dBm_start15  det_follower  1.60         1.60        0.20          2.24       0.65        0.64         -0.43               -0.62
ss_seed5_-15dBm_start15  det_supply    0.00         1.27        1.27          0.00       1.27        -0.00        -1.05               0.00
ss_seed5_-15dBm_start15  det_reset     1.07         1.07        0.01          1.70       0.64        0.64         -0.62               -0.63
ff_seed1_-35dBm_start0   m1            0.70         0.08        0.74          0.71       0.75        0.01         -0.71               0.00
ff_seed1_-35dBm_start0   m2            0.62         0.61        1.20          1.34       1.95        0.75         -1.81               -0.71
ff_seed1_-35dBm_start0   bank_s0       0.01         1.08        1.09          0.01       1.09        0.00         -0.98               -0.00
ff_seed1_-35dBm_start0   bank_s1       0.01         1.08        1.09          0.01       1.09        0.00         -0.98               -0.00
ff_seed1_-35dBm_start0   bank_s2       0.01         1.08        1.09          0.01       1.09        0.00         -0.98               -0.00
ff_seed1_-35dBm_start0   bank_s3       0.02         1.08        1.09          0.02       1.09        0.00         -0.98               -0.00
ff_seed1_-35dBm_start0   det_follower  1.00         1.00        0.00          1.55       0.55        0.55         -0.54               -0.55
ff_seed1_-35dBm_start0   det_supply    0.00         1.36        1.36          0.00       1.36        -0.00        -1.35               0.00
ff_seed1_-35dBm_start0   det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed1_-35dBm_start15  m1            0.70         0.08        0.74          0.71       0.75        0.01         -0.71               0.00
ff_seed1_-35dBm_start15  m2            0.62         0.61        1.21          1.34       1.95        0.75         -1.81               -0.71
ff_seed1_-35dBm_start15  bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed1_-35dBm_start15  bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed1_-35dBm_start15  bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed1_-35dBm_start15  bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed1_-35dBm_start15  det_follower  1.01         1.01        0.00          1.55       0.55        0.55         -0.54               -0.54
ff_seed1_-35dBm_start15  det_supply    0.00         1.36        1.36          0.00       1.36        -0.00        -1.35               0.00
ff_seed1_-35dBm_start15  det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.54               -0.55
ff_seed2_-35dBm_start0   m1            0.70         0.08        0.74          0.71       0.74        0.01         -0.71               0.00
ff_seed2_-35dBm_start0   m2            0.61         0.62        1.21          1.33       1.95        0.74         -1.81               -0.71
ff_seed2_-35dBm_start0   bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed2_-35dBm_start0   bank_s1       0.01         0.97        0.98          0.01       0.98        0.00         -0.87               -0.00
ff_seed2_-35dBm_start0   bank_s2       0.01         0.97        0.98          0.01       0.98        0.00         -0.86               -0.00
ff_seed2_-35dBm_start0   bank_s3       0.02         0.96        0.98          0.02       0.98        0.00         -0.86               -0.00
ff_seed2_-35dBm_start0   det_follower  1.01         1.01        0.00          1.56       0.55        0.55         -0.55               -0.55
ff_seed2_-35dBm_start0   det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed2_-35dBm_start0   det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed2_-35dBm_start15  m1            0.70         0.08        0.74          0.71       0.74        0.01         -0.71               0.00
ff_seed2_-35dBm_start15  m2            0.61         0.62        1.21          1.33       1.96        0.74         -1.81               -0.71
ff_seed2_-35dBm_start15  bank_s0       0.01         0.80        0.81          0.01       0.81        0.00         -0.70               -0.00
ff_seed2_-35dBm_start15  bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed2_-35dBm_start15  bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed2_-35dBm_start15  bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed2_-35dBm_start15  det_follower  1.02         1.02        0.00          1.57       0.55        0.55         -0.55               -0.55
ff_seed2_-35dBm_start15  det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed2_-35dBm_start15  det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed3_-35dBm_start0   m1            0.70         0.06        0.72          0.71       0.73        0.01         -0.69               0.00
ff_seed3_-35dBm_start0   m2            0.61         0.64        1.23          1.31       1.95        0.73         -1.81               -0.69
ff_seed3_-35dBm_start0   bank_s0       0.01         1.09        1.10          0.01       1.10        0.00         -0.99               -0.00
ff_seed3_-35dBm_start0   bank_s1       0.01         1.09        1.10          0.01       1.10        0.00         -0.99               -0.00
ff_seed3_-35dBm_start0   bank_s2       0.01         1.09        1.10          0.01       1.10        0.00         -0.99               -0.00
ff_seed3_-35dBm_start0   bank_s3       0.02         1.09        1.10          0.02       1.10        0.00         -0.99               -0.00
ff_seed3_-35dBm_start0   det_follower  1.01         1.01        0.00          1.56       0.55        0.55         -0.55               -0.55
ff_seed3_-35dBm_start0   det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed3_-35dBm_start0   det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed3_-35dBm_start15  m1            0.70         0.06        0.72          0.71       0.73        0.01         -0.69               0.00
ff_seed3_-35dBm_start15  m2            0.61         0.64        1.23          1.31       1.95        0.73         -1.81               -0.69
ff_seed3_-35dBm_start15  bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed3_-35dBm_start15  bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed3_-35dBm_start15  bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed3_-35dBm_start15  bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed3_-35dBm_start15  det_follower  1.02         1.02        0.00          1.57       0.55        0.55         -0.55               -0.55
ff_seed3_-35dBm_start15  det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed3_-35dBm_start15  det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed4_-35dBm_start0   m1            0.70         0.07        0.74          0.71       0.74        0.01         -0.71               0.00
ff_seed4_-35dBm_start0   m2            0.62         0.62        1.21          1.33       1.95        0.74         -1.81               -0.71
ff_seed4_-35dBm_start0   bank_s0       0.01         1.09        1.10          0.01       1.10        0.00         -0.99               -0.00
ff_seed4_-35dBm_start0   bank_s1       0.01         1.09        1.10          0.01       1.10        0.00         -0.99               -0.00
ff_seed4_-35dBm_start0   bank_s2       0.01         1.09        1.10          0.01       1.10        0.00         -0.98               -0.00
ff_seed4_-35dBm_start0   bank_s3       0.02         1.08        1.10          0.02       1.10        0.00         -0.98               -0.00
ff_seed4_-35dBm_start0   det_follower  1.05         1.05        0.00          1.61       0.56        0.56         -0.56               -0.56
ff_seed4_-35dBm_start0   det_supply    0.00         1.34        1.34          0.00       1.34        -0.00        -1.34               0.00
ff_seed4_-35dBm_start0   det_reset     1.34         1.34        0.00          1.90       0.56        0.56         -0.56               -0.56
ff_seed4_-35dBm_start15  m1            0.70         0.07        0.73          0.71       0.74        0.01         -0.71               0.00
ff_seed4_-35dBm_start15  m2            0.62         0.62        1.21          1.33       1.95        0.74         -1.81               -0.71
ff_seed4_-35dBm_start15  bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed4_-35dBm_start15  bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed4_-35dBm_start15  bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed4_-35dBm_start15  bank_s3       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed4_-35dBm_start15  det_follower  1.05         1.05        0.00          1.61       0.56        0.56         -0.56               -0.56
ff_seed4_-35dBm_start15  det_supply    0.00         1.34        1.34          0.00       1.34        -0.00        -1.34               0.00
ff_seed4_-35dBm_start15  det_reset     1.34         1.34        0.00          1.90       0.56        0.56         -0.56               -0.56
ff_seed5_-35dBm_start0   m1            0.70         0.06        0.72          0.71       0.73        0.01         -0.69               0.00
ff_seed5_-35dBm_start0   m2            0.61         0.65        1.23          1.31       1.96        0.73         -1.80               -0.69
ff_seed5_-35dBm_start0   bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start0   bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start0   bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start0   bank_s3       0.02         0.81        0.83          0.02       0.83        0.00         -0.69               -0.00
ff_seed5_-35dBm_start0   det_follower  1.06         1.06        0.00          1.61       0.55        0.55         -0.55               -0.55
ff_seed5_-35dBm_start0   det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed5_-35dBm_start0   det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed5_-35dBm_start15  m1            0.70         0.06        0.72          0.71       0.73        0.01         -0.69               0.00
ff_seed5_-35dBm_start15  m2            0.61         0.65        1.23          1.31       1.96        0.73         -1.80               -0.69
ff_seed5_-35dBm_start15  bank_s0       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start15  bank_s1       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start15  bank_s2       1.90         1.90        0.00          1.90       0.00        0.00         0.00                -0.00
ff_seed5_-35dBm_start15  bank_s3       0.02         0.81        0.83          0.02       0.83        0.00         -0.69               -0.00
ff_seed5_-35dBm_start15  det_follower  1.06         1.06        0.00          1.61       0.55        0.55         -0.55               -0.55
ff_seed5_-35dBm_start15  det_supply    0.00         1.35        1.35          0.00       1.35        -0.00        -1.35               0.00
ff_seed5_-35dBm_start15  det_reset     1.35         1.35        0.00          1.90       0.55        0.55         -0.55               -0.55
ff_seed1_-15dBm_start0   m1            0.89         0.47        0.94          0.93       0.95        0.09         -0.56               0.08
ff_seed1_-15dBm_start0   m2            0.73         1.29        1.74          1.38       2.67        0.95         -1.08               -0.56
ff_seed1_-15dBm_start0   bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start0   bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start0   bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start0   bank_s3       0.17         1.23        1.39          0.17       1.39        0.00         -0.11               -0.00
ff_seed1_-15dBm_start0   det_follower  1.69         1.69        0.17          2.25       0.58        0.56         -0.37               -0.54
ff_seed1_-15dBm_start0   det_supply    0.00         1.53        1.53          0.00       1.53        -0.00        -1.32               0.00
ff_seed1_-15dBm_start0   det_reset     1.36         1.36        0.01          1.90       0.56        0.55         -0.54               -0.54
ff_seed1_-15dBm_start15  m1            0.89         0.47        0.94          0.93       0.95        0.09         -0.56               0.08
ff_seed1_-15dBm_start15  m2            0.73         1.29        1.74          1.38       2.67        0.95         -1.08               -0.56
ff_seed1_-15dBm_start15  bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start15  bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start15  bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed1_-15dBm_start15  bank_s3       0.17         1.23        1.39          0.17       1.39        0.00         -0.11               -0.00
ff_seed1_-15dBm_start15  det_follower  1.69         1.69        0.17          2.25       0.58        0.56         -0.37               -0.54
ff_seed1_-15dBm_start15  det_supply    0.00         1.53        1.53          0.00       1.53        -0.00        -1.32               0.00
ff_seed1_-15dBm_start15  det_reset     1.36         1.36        0.01          1.90       0.56        0.55         -0.54               -0.54
ff_seed2_-15dBm_start0   m1            0.88         0.47        0.94          0.92       0.94        0.09         -0.56               0.08
ff_seed2_-15dBm_start0   m2            0.73         1.29        1.73          1.37       2.66        0.94         -1.09               -0.56
ff_seed2_-15dBm_start0   bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed2_-15dBm_start0   bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed2_-15dBm_start0   bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed2_-15dBm_start0   bank_s3       0.17         1.22        1.39          0.17       1.39        0.00         -0.12               -0.00
ff_seed2_-15dBm_start0   det_follower  1.69         1.69        0.16          2.25       0.58        0.56         -0.38               -0.54
ff_seed2_-15dBm_start0   det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.32               0.00
ff_seed2_-15dBm_start0   det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.54
ff_seed2_-15dBm_start15  m1            0.88         0.47        0.94          0.92       0.95        0.08         -0.56               0.08
ff_seed2_-15dBm_start15  m2            0.73         1.29        1.72          1.37       2.66        0.95         -1.09               -0.56
ff_seed2_-15dBm_start15  bank_s0       0.10         1.40        1.50          0.10       1.50        0.00         -0.34               -0.00
ff_seed2_-15dBm_start15  bank_s1       0.14         1.40        1.54          0.14       1.54        0.00         -0.30               -0.00
ff_seed2_-15dBm_start15  bank_s2       0.15         1.39        1.54          0.15       1.54        0.00         -0.29               -0.00
ff_seed2_-15dBm_start15  bank_s3       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed2_-15dBm_start15  det_follower  1.68         1.68        0.17          2.24       0.59        0.56         -0.38               -0.54
ff_seed2_-15dBm_start15  det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.31               0.00
ff_seed2_-15dBm_start15  det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.54
ff_seed3_-15dBm_start0   m1            0.88         0.45        0.92          0.92       0.92        0.09         -0.54               0.08
ff_seed3_-15dBm_start0   m2            0.73         1.31        1.75          1.36       2.67        0.92         -1.09               -0.54
ff_seed3_-15dBm_start0   bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start0   bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start0   bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start0   bank_s3       0.17         1.23        1.40          0.17       1.40        0.00         -0.12               -0.00
ff_seed3_-15dBm_start0   det_follower  1.69         1.69        0.16          2.25       0.58        0.56         -0.38               -0.54
ff_seed3_-15dBm_start0   det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.32               0.00
ff_seed3_-15dBm_start0   det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.55
ff_seed3_-15dBm_start15  m1            0.88         0.45        0.92          0.92       0.92        0.09         -0.54               0.08
ff_seed3_-15dBm_start15  m2            0.73         1.31        1.75          1.36       2.67        0.92         -1.09               -0.54
ff_seed3_-15dBm_start15  bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start15  bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start15  bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed3_-15dBm_start15  bank_s3       0.17         1.23        1.40          0.17       1.40        0.00         -0.12               -0.00
ff_seed3_-15dBm_start15  det_follower  1.69         1.69        0.16          2.25       0.58        0.56         -0.38               -0.54
ff_seed3_-15dBm_start15  det_supply    0.00         1.52        1.52          0.00       1.52        -0.00        -1.32               0.00
ff_seed3_-15dBm_start15  det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.55
ff_seed4_-15dBm_start0   m1            0.89         0.46        0.93          0.93       0.94        0.09         -0.55               0.08
ff_seed4_-15dBm_start0   m2            0.73         1.29        1.73          1.37       2.67        0.94         -1.08               -0.55
ff_seed4_-15dBm_start0   bank_s0       0.10         1.41        1.51          0.10       1.51        0.00         -0.34               -0.00
ff_seed4_-15dBm_start0   bank_s1       0.14         1.41        1.55          0.14       1.55        0.00         -0.30               -0.00
ff_seed4_-15dBm_start0   bank_s2       0.15         1.40        1.55          0.15       1.55        0.00         -0.29               -0.00
ff_seed4_-15dBm_start0   bank_s3       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed4_-15dBm_start0   det_follower  1.73         1.73        0.15          2.30       0.59        0.57         -0.40               -0.55
ff_seed4_-15dBm_start0   det_supply    0.00         1.50        1.50          0.00       1.50        -0.00        -1.31               0.00
ff_seed4_-15dBm_start0   det_reset     1.35         1.35        0.01          1.90       0.57        0.56         -0.55               -0.55
ff_seed4_-15dBm_start15  m1            0.89         0.46        0.93          0.93       0.94        0.09         -0.55               0.08
ff_seed4_-15dBm_start15  m2            0.73         1.30        1.74          1.37       2.67        0.94         -1.08               -0.55
ff_seed4_-15dBm_start15  bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed4_-15dBm_start15  bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed4_-15dBm_start15  bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed4_-15dBm_start15  bank_s3       0.17         1.23        1.40          0.17       1.40        0.00         -0.11               -0.00
ff_seed4_-15dBm_start15  det_follower  1.73         1.73        0.14          2.30       0.59        0.57         -0.40               -0.55
ff_seed4_-15dBm_start15  det_supply    0.00         1.49        1.50          0.00       1.50        -0.00        -1.31               0.00
ff_seed4_-15dBm_start15  det_reset     1.35         1.35        0.01          1.90       0.57        0.56         -0.55               -0.55
ff_seed5_-15dBm_start0   m1            0.88         0.45        0.92          0.93       0.93        0.09         -0.54               0.08
ff_seed5_-15dBm_start0   m2            0.73         1.31        1.75          1.35       2.67        0.93         -1.09               -0.54
ff_seed5_-15dBm_start0   bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start0   bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start0   bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start0   bank_s3       0.17         1.23        1.39          0.17       1.39        0.00         -0.12               -0.00
ff_seed5_-15dBm_start0   det_follower  1.72         1.72        0.14          2.28       0.59        0.56         -0.40               -0.54
ff_seed5_-15dBm_start0   det_supply    0.00         1.50        1.50          0.00       1.50        -0.00        -1.31               0.00
ff_seed5_-15dBm_start0   det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.55
ff_seed5_-15dBm_start15  m1            0.88         0.45        0.92          0.93       0.93        0.09         -0.54               0.08
ff_seed5_-15dBm_start15  m2            0.73         1.31        1.75          1.35       2.67        0.93         -1.09               -0.54
ff_seed5_-15dBm_start15  bank_s0       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start15  bank_s1       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start15  bank_s2       1.91         1.91        0.02          1.91       0.02        0.00         0.02                -0.00
ff_seed5_-15dBm_start15  bank_s3       0.17         1.23        1.39          0.17       1.39        0.00         -0.12               -0.00
ff_seed5_-15dBm_start15  det_follower  1.72         1.72        0.14          2.28       0.59        0.56         -0.40               -0.54
ff_seed5_-15dBm_start15  det_supply    0.00         1.50        1.50          0.00       1.50        -0.00        -1.31               0.00
ff_seed5_-15dBm_start15  det_reset     1.35         1.36        0.01          1.90       0.56        0.56         -0.54               -0.55
=======================  ============  ===========  ==========  ============  =========  ==========  ===========  ==================  ===================

Misses
------

- tt_-15dBm_start0: det_follower gb 2.19 V
- tt_-15dBm_start15: det_follower gb 2.20 V
- ss_-15dBm_start0: det_follower gb 2.21 V
- ss_-15dBm_start15: det_follower gb 2.21 V
- ff_-15dBm_start0: det_follower gb 2.24 V
- ff_-15dBm_start15: det_follower gb 2.24 V
- ss_seed2_-35dBm_start15: loss 4.75 dB, S21 5.59 dB
- ss_seed4_-35dBm_start15: loss 5.15 dB, S21 5.39 dB
- ss_seed5_-35dBm_start15: loss 4.76 dB, S21 5.60 dB
- ss_seed1_-15dBm_start0: det_follower gb 2.22 V
- ss_seed1_-15dBm_start15: det_follower gb 2.22 V
- ss_seed2_-15dBm_start0: det_follower gb 2.22 V
- ss_seed2_-15dBm_start15: det_follower gb 2.22 V
- ss_seed3_-15dBm_start0: det_follower gb 2.21 V
- ss_seed3_-15dBm_start15: det_follower gb 2.21 V
- ss_seed4_-15dBm_start0: det_follower gb 2.26 V
- ss_seed4_-15dBm_start15: det_follower gb 2.26 V
- ss_seed5_-15dBm_start0: det_follower gb 2.24 V
- ss_seed5_-15dBm_start15: det_follower gb 2.24 V
- ff_seed1_-35dBm_start0: loss 1.65 dB, S21 9.53 dB
- ff_seed1_-35dBm_start15: loss 1.09 dB
- ff_seed2_-35dBm_start0: loss 1.32 dB, S21 9.77 dB
- ff_seed2_-35dBm_start15: loss 0.86 dB
- ff_seed3_-35dBm_start0: loss 1.66 dB, S21 9.48 dB
- ff_seed3_-35dBm_start15: loss 1.10 dB
- ff_seed4_-35dBm_start0: loss 1.66 dB, S21 9.52 dB
- ff_seed4_-35dBm_start15: loss 1.10 dB
- ff_seed1_-15dBm_start0: det_follower gb 2.25 V
- ff_seed1_-15dBm_start15: det_follower gb 2.25 V
- ff_seed2_-15dBm_start0: det_follower gb 2.25 V
- ff_seed2_-15dBm_start15: det_follower gb 2.24 V
- ff_seed3_-15dBm_start0: det_follower gb 2.25 V
- ff_seed3_-15dBm_start15: det_follower gb 2.25 V
- ff_seed4_-15dBm_start0: det_follower gb 2.30 V
- ff_seed4_-15dBm_start15: det_follower gb 2.30 V
- ff_seed5_-15dBm_start0: det_follower gb 2.28 V
- ff_seed5_-15dBm_start15: det_follower gb 2.28 V
