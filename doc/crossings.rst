Passive crossings
=================

signoff's corners pair the resistor and capacitor corners (both high or both
low). This run sets each transistor extreme against all four res and cap
pairings, at -40 and 85 C and at 1.7 and 1.9 V, and runs the shortest bench
of each block there. Every figure is from the schematic.

The run was ``make crossings`` on commit 5f569d5, Wed Dec 23 00:48:00 UTC 2026. The run folders are
under build/crossings/.

Core summary
------------

We take S21 at the best code of the sparam bench, which is where the
calibration lands within its loss.

================  ==============  =====  ===========================
Figure            Limit           Value  Point
================  ==============  =====  ===========================
lowest S21 (dB)   10.3 extracted  10.77  ss_reshigh_caplow_-40C_1.7V
highest S21 (dB)  12              11.66  ff_reslow_caphigh_85C_1.9V
S21 spread (dB)   2               0.90
worst NF (dB)     3.5             1.98
worst S11 (dB)    -9              -17.1
lowest Rollett K  1               13.81
================  ==============  =====  ===========================

Misses
------

- tank step_min_pct = 1.3 at ss_reshigh_caphigh_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reshigh_caphigh_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reshigh_caphigh_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reshigh_caphigh_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reshigh_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.22 at ss_reshigh_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reshigh_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reshigh_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reslow_caphigh_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reslow_caphigh_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reslow_caphigh_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reslow_caphigh_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reslow_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.22 at ss_reslow_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reslow_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.21 at ss_reslow_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reshigh_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reshigh_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.23 at ff_reshigh_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reshigh_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reslow_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reslow_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reslow_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reslow_caplow_85C_1.9V, limit 1.3 or more
- tank step_max_pct = 2.16 at ss_reshigh_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.17 at ss_reshigh_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.16 at ss_reshigh_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.17 at ss_reshigh_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.16 at ss_reslow_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.17 at ss_reslow_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.16 at ss_reslow_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.17 at ss_reslow_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reshigh_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reshigh_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.21 at ff_reshigh_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reshigh_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reslow_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reslow_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.21 at ff_reslow_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.22 at ff_reslow_caphigh_85C_1.9V, limit 2.1 or less

Core (sparam bench)
-------------------

===  ====  ====  ========  =======  ===========  =========  =====  ======  ======  =====
fet  res   cap   temp (C)  vdd (V)  s21_best_db  best_code  nf_db  s11_db  s22_db  k_min
===  ====  ====  ========  =======  ===========  =========  =====  ======  ======  =====
ss   high  high  -40       1.7      10.92        4          1.33   -18.3   -5.7    21.32
ss   high  high  -40       1.9      10.99        4          1.32   -18.5   -5.7    21.35
ss   high  high  85        1.7      11.00        3          1.98   -19.1   -5.8    20.31
ss   high  high  85        1.9      11.05        4          1.97   -19.3   -5.8    20.40
ss   high  low   -40       1.7      10.77        10         1.30   -19.0   -5.3    19.33
ss   high  low   -40       1.9      10.84        11         1.30   -19.2   -5.2    19.36
ss   high  low   85        1.7      10.80        10         1.96   -17.9   -5.3    18.43
ss   high  low   85        1.9      10.86        10         1.95   -18.0   -5.3    18.50
ss   low   high  -40       1.7      11.49        3          1.23   -25.8   -5.3    22.28
ss   low   high  -40       1.9      11.54        4          1.23   -25.9   -5.3    22.32
ss   low   high  85        1.7      11.45        3          1.84   -28.7   -5.4    21.38
ss   low   high  85        1.9      11.52        3          1.83   -29.5   -5.4    21.39
ss   low   low   -40       1.7      11.32        10         1.21   -26.1   -4.9    20.19
ss   low   low   -40       1.9      11.37        11         1.20   -26.0   -4.9    20.23
ss   low   low   85        1.7      11.24        10         1.81   -23.3   -4.9    19.43
ss   low   low   85        1.9      11.32        10         1.79   -23.2   -4.9    19.40
ff   high  high  -40       1.7      11.00        4          1.31   -17.1   -5.5    16.14
ff   high  high  -40       1.9      11.06        4          1.30   -17.4   -6.3    16.13
ff   high  high  85        1.7      11.12        4          1.94   -18.3   -5.6    15.05
ff   high  high  85        1.9      11.17        4          1.94   -18.5   -5.6    15.11
ff   high  low   -40       1.7      10.87        11         1.28   -19.0   -5.2    14.79
ff   high  low   -40       1.9      10.94        11         1.28   -19.2   -5.1    14.79
ff   high  low   85        1.7      10.93        11         1.92   -18.4   -5.2    13.81
ff   high  low   85        1.9      10.99        11         1.91   -18.5   -5.2    13.86
ff   low   high  -40       1.7      11.59        4          1.22   -22.7   -5.2    16.76
ff   low   high  -40       1.9      11.64        4          1.21   -22.9   -5.0    16.78
ff   low   high  85        1.7      11.60        4          1.80   -25.4   -5.3    15.69
ff   low   high  85        1.9      11.66        4          1.79   -25.7   -5.2    15.75
ff   low   low   -40       1.7      11.44        11         1.19   -30.1   -4.8    15.36
ff   low   low   -40       1.9      11.50        11         1.18   -30.2   -4.8    15.37
ff   low   low   85        1.7      11.41        10         1.77   -25.6   -4.9    14.42
ff   low   low   85        1.9      11.47        11         1.76   -25.6   -4.9    14.46
===  ====  ====  ========  =======  ===========  =========  =====  ======  ======  =====

Tank and bank (lna_core_ac bench)
---------------------------------

This bench drives the core from an ideal 150 uA and a 1.2 V vcas. Its stress
copy holds the best code under a -20 dBm carrier and gives the worst terminal
pair of M2 (m2_pair_v) and of the bank switches (bank_pair_v), and the lowest
switch drain (bank_drain_min_v), over the last 50 ns of a 110 ns transient.
The tank swing is the linear one at -20 dBm.

===  ====  ====  ========  =======  =========  ==========  ==========  ============  ============  =========  ==============  =========  ===========  ================
fet  res   cap   temp (C)  vdd (V)  best_code  q_bank_min  q_bank_off  step_min_pct  step_max_pct  monotonic  swing_m20dbm_v  m2_pair_v  bank_pair_v  bank_drain_min_v
===  ====  ====  ========  =======  =========  ==========  ==========  ============  ============  =========  ==============  =========  ===========  ================
ss   high  high  -40       1.7      4          43.3        36.3        1.30          2.16          1          0.50            1.60       1.71         -0.01
ss   high  high  -40       1.9      4          44.8        35.9        1.30          2.17          1          0.50            1.80       1.90         -0.01
ss   high  high  85        1.7      4          33.1        38.1        1.30          2.16          1          0.44            1.48       1.71         -0.01
ss   high  high  85        1.9      4          36.3        37.6        1.30          2.17          1          0.44            1.67       1.91         -0.01
ss   high  low   -40       1.7      11         46.8        35.8        1.21          1.97          1          0.51            1.61       1.70         -0.01
ss   high  low   -40       1.9      11         47.8        35.3        1.22          1.99          1          0.51            1.81       1.90         -0.01
ss   high  low   85        1.7      11         42.3        37.6        1.21          1.97          1          0.45            1.48       1.71         -0.01
ss   high  low   85        1.9      11         44.2        37.1        1.21          1.98          1          0.45            1.68       1.90         -0.01
ss   low   high  -40       1.7      4          37.3        28.4        1.30          2.16          1          0.45            1.56       1.70         -0.01
ss   low   high  -40       1.9      4          38.4        28.0        1.30          2.17          1          0.46            1.76       1.90         -0.01
ss   low   high  85        1.7      4          32.4        29.9        1.30          2.16          1          0.40            1.44       1.71         -0.01
ss   low   high  85        1.9      4          34.7        29.4        1.30          2.17          1          0.40            1.63       1.91         -0.01
ss   low   low   -40       1.7      11         39.3        28.0        1.21          1.97          1          0.47            1.57       1.70         -0.01
ss   low   low   -40       1.9      11         40.0        27.5        1.22          1.99          1          0.47            1.77       1.90         -0.01
ss   low   low   85        1.7      11         36.9        29.5        1.21          1.97          1          0.41            1.45       1.70         -0.01
ss   low   low   85        1.9      11         37.8        29.0        1.21          1.98          1          0.41            1.64       1.90         -0.01
ff   high  high  -40       1.7      4          46.9        34.3        1.31          2.22          1          0.51            1.51       1.70         -0.01
ff   high  high  -40       1.9      4          48.5        33.9        1.32          2.22          1          0.51            1.70       1.90         -0.01
ff   high  high  85        1.7      4          33.3        36.0        1.31          2.21          1          0.45            1.38       1.71         -0.01
ff   high  high  85        1.9      4          35.4        35.6        1.32          2.22          1          0.45            1.57       1.91         -0.01
ff   high  low   -40       1.7      11         49.2        33.6        1.24          2.03          1          0.53            1.53       1.70         -0.01
ff   high  low   -40       1.9      11         50.2        33.1        1.24          2.04          1          0.53            1.71       1.90         -0.01
ff   high  low   85        1.7      11         41.8        35.3        1.23          2.03          1          0.46            1.39       1.71         -0.01
ff   high  low   85        1.9      11         42.6        34.8        1.24          2.04          1          0.46            1.58       1.91         -0.01
ff   low   high  -40       1.7      4          39.7        26.4        1.31          2.22          1          0.47            1.47       1.70         -0.01
ff   low   high  -40       1.9      4          40.7        26.1        1.32          2.22          1          0.47            1.66       1.90         -0.01
ff   low   high  85        1.7      4          32.4        27.8        1.31          2.21          1          0.41            1.35       1.71         -0.01
ff   low   high  85        1.9      4          33.3        27.4        1.32          2.22          1          0.42            1.54       1.91         -0.01
ff   low   low   -40       1.7      11         40.5        25.9        1.24          2.03          1          0.48            1.48       1.70         -0.01
ff   low   low   -40       1.9      11         41.1        25.5        1.24          2.04          1          0.48            1.67       1.90         -0.00
ff   low   low   85        1.7      11         35.7        27.3        1.24          2.03          1          0.42            1.36       1.71         -0.01
ff   low   low   85        1.9      11         36.2        26.8        1.24          2.04          1          0.42            1.55       1.90         -0.01
===  ====  ====  ========  =======  =========  ==========  ==========  ============  ============  =========  ==============  =========  ===========  ================

Bias (startup bench)
--------------------

===  ====  ====  ========  =======  =========  =========  =======  ==========
fet  res   cap   temp (C)  vdd (V)  design_ma  settle_us  core_ma  startup_ua
===  ====  ====  ========  =======  =========  =========  =======  ==========
ss   high  high  -40       1.7      1.019      0.583      1.019    0.004
ss   high  high  -40       1.9      1.034      0.512      1.034    0.112
ss   high  high  85        1.7      1.523      0.386      1.523    0.076
ss   high  high  85        1.9      1.542      0.291      1.542    0.331
ss   high  low   -40       1.7      1.019      0.566      1.019    0.004
ss   high  low   -40       1.9      1.034      0.495      1.034    0.112
ss   high  low   85        1.7      1.523      0.299      1.523    0.076
ss   high  low   85        1.9      1.542      0.198      1.542    0.331
ss   low   high  -40       1.7      1.586      0.403      1.586    0.002
ss   low   high  -40       1.9      1.608      0.340      1.608    0.073
ss   low   high  85        1.7      2.457      0.524      2.457    0.038
ss   low   high  85        1.9      2.504      0.443      2.504    0.226
ss   low   low   -40       1.7      1.586      0.396      1.586    0.002
ss   low   low   -40       1.9      1.608      0.322      1.608    0.073
ss   low   low   85        1.7      2.457      0.499      2.457    0.038
ss   low   low   85        1.9      2.504      0.419      2.504    0.226
ff   high  high  -40       1.7      1.003      0.650      1.003    0.015
ff   high  high  -40       1.9      1.017      0.581      1.017    0.229
ff   high  high  85        1.7      1.498      0.381      1.498    0.149
ff   high  high  85        1.9      1.514      0.289      1.514    0.525
ff   high  low   -40       1.7      1.003      0.625      1.003    0.015
ff   high  low   -40       1.9      1.017      0.555      1.017    0.229
ff   high  low   85        1.7      1.498      0.297      1.498    0.149
ff   high  low   85        1.9      1.514      0.197      1.514    0.525
ff   low   high  -40       1.7      1.549      0.446      1.549    0.007
ff   low   high  -40       1.9      1.570      0.382      1.570    0.166
ff   low   high  85        1.7      2.399      0.528      2.399    0.086
ff   low   high  85        1.9      2.437      0.451      2.437    0.383
ff   low   low   -40       1.7      1.549      0.428      1.549    0.007
ff   low   low   -40       1.9      1.570      0.359      1.570    0.166
ff   low   low   85        1.7      2.399      0.501      2.399    0.086
ff   low   low   85        1.9      2.437      0.424      2.437    0.383
===  ====  ====  ========  =======  =========  =========  =======  ==========

Peak detector (peak_detector_tb)
--------------------------------

This bench takes close to 3 CPU minutes a point, so it ran at the four
points furthest apart (slow, cold, 1.7 V against fast, hot, 1.9 V, each
with both mixed pairings) and not at all 32.

===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  ===================
fet  res   cap   temp (C)  vdd (V)  det_level_v_nominal  det_slope_mv_db_nominal  det_repeat_mv_nominal  det_slope_mv_db_large  det_repeat_mv_large
===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  ===================
ss   high  low   -40       1.7      0.895                3.09                     0.051                  52.64                  0.627
ss   low   high  -40       1.7      0.887                2.67                     0.047                  57.32                  0.699
ff   high  low   85        1.9      1.337                8.04                     0.196                  34.43                  0.307
ff   low   high  85        1.9      1.333                8.01                     0.184                  34.45                  0.307
===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  ===================

Comparator (strongarm_tb)
-------------------------

===  ====  ====  ========  =======  =========  ====================  ================  ================  =============  ============
fet  res   cap   temp (C)  vdd (V)  cmp_wrong  cmp_decide_ns_low_cm  cmp_kick_peak_mv  cmp_kick_diff_uv  cmp_offset_mv  cmp_noise_uv
===  ====  ====  ========  =======  =========  ====================  ================  ================  =============  ============
ss   high  high  -40       1.7      0          4.79                  349               -48               0.012          74
ss   high  high  -40       1.9      0          4.27                  422               -49               0.012          75
ss   high  high  85        1.7      0          5.64                  378               -68               0.012          105
ss   high  high  85        1.9      0          5.12                  449               -17               0.012          106
ss   high  low   -40       1.7      0          5.08                  399               -68               -0.012         74
ss   high  low   -40       1.9      0          4.60                  482               -38               0.012          75
ss   high  low   85        1.7      0          5.86                  433               -87               0.012          105
ss   high  low   85        1.9      0          5.39                  513               -10               0.012          101
ss   low   high  -40       1.7      0          4.79                  349               -48               0.012          74
ss   low   high  -40       1.9      0          4.27                  422               -49               0.012          75
ss   low   high  85        1.7      0          5.64                  378               -68               0.012          105
ss   low   high  85        1.9      0          5.12                  449               -17               0.012          106
ss   low   low   -40       1.7      0          5.08                  399               -68               -0.012         74
ss   low   low   -40       1.9      0          4.60                  482               -38               0.012          75
ss   low   low   85        1.7      0          5.86                  433               -87               0.012          105
ss   low   low   85        1.9      0          5.39                  513               -10               0.012          101
ff   high  high  -40       1.7      0          3.42                  363               -77               0.012          82
ff   high  high  -40       1.9      0          3.11                  434               -12               0.012          83
ff   high  high  85        1.7      0          4.21                  390               -41               0.012          110
ff   high  high  85        1.9      0          3.85                  461               -29               0.012          112
ff   high  low   -40       1.7      0          3.60                  414               57                -0.012         77
ff   high  low   -40       1.9      0          3.33                  496               -31               0.012          79
ff   high  low   85        1.7      0          4.34                  445               -25               0.012          110
ff   high  low   85        1.9      0          4.03                  527               -51               0.012          112
ff   low   high  -40       1.7      0          3.42                  363               -77               0.012          82
ff   low   high  -40       1.9      0          3.11                  434               -12               0.012          83
ff   low   high  85        1.7      0          4.21                  390               -41               0.012          110
ff   low   high  85        1.9      0          3.85                  461               -29               0.012          112
ff   low   low   -40       1.7      0          3.60                  414               57                -0.012         77
ff   low   low   -40       1.9      0          3.33                  496               -31               0.012          79
ff   low   low   85        1.7      0          4.34                  445               -25               0.012          110
ff   low   low   85        1.9      0          4.03                  527               -51               0.012          112
===  ====  ====  ========  =======  =========  ====================  ================  ================  =============  ============
