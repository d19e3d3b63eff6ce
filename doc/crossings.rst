Passive crossings
=================

signoff's corners pair the resistor and capacitor corners (both high or both
low). This run sets each transistor extreme against all four res and cap
pairings, at -40 and 85 C and at 1.7 and 1.9 V, and runs the shortest bench
of each block there. The core's figures (sparam bench) are from the extracted
lna_core with the other blocks' schematics; every other figure is from the
schematics.

The run was ``make crossings`` on commit 25b31db with uncommitted changes, Wed Dec 23 03:30:30 UTC 2026. The run folders are
under build/crossings/.

Core summary
------------

We take S21 at the best code of the sparam bench, which is where the
calibration lands within its loss.

================  ==============  =====  ===========================
Figure            Limit           Value  Point
================  ==============  =====  ===========================
lowest S21 (dB)   10.3 extracted  10.39  ss_reshigh_caplow_-40C_1.7V
highest S21 (dB)  12              11.25  ff_reslow_caphigh_85C_1.9V
S21 spread (dB)   2               0.85
worst NF (dB)     3.5             2.16
worst S11 (dB)    -9              -11.1
lowest Rollett K  1               10.15
================  ==============  =====  ===========================

Misses
------

- tank step_min_pct = 1.296 at ss_reshigh_caphigh_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reshigh_caphigh_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.295 at ss_reshigh_caphigh_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.299 at ss_reshigh_caphigh_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.217 at ss_reshigh_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.213 at ss_reshigh_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.215 at ss_reshigh_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.211 at ss_reshigh_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.3 at ss_reslow_caphigh_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.296 at ss_reslow_caphigh_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.295 at ss_reslow_caphigh_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.299 at ss_reslow_caphigh_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.213 at ss_reslow_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.217 at ss_reslow_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.211 at ss_reslow_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.215 at ss_reslow_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.237 at ff_reshigh_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reshigh_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.235 at ff_reshigh_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.238 at ff_reshigh_caplow_85C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.237 at ff_reslow_caplow_-40C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.24 at ff_reslow_caplow_-40C_1.9V, limit 1.3 or more
- tank step_min_pct = 1.235 at ff_reslow_caplow_85C_1.7V, limit 1.3 or more
- tank step_min_pct = 1.239 at ff_reslow_caplow_85C_1.9V, limit 1.3 or more
- tank step_max_pct = 2.16 at ss_reshigh_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.171 at ss_reshigh_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.158 at ss_reshigh_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.169 at ss_reshigh_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.17 at ss_reslow_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.16 at ss_reslow_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.158 at ss_reslow_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.169 at ss_reslow_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.216 at ff_reshigh_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.224 at ff_reshigh_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.214 at ff_reshigh_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.223 at ff_reshigh_caphigh_85C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.215 at ff_reslow_caphigh_-40C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.223 at ff_reslow_caphigh_-40C_1.9V, limit 2.1 or less
- tank step_max_pct = 2.213 at ff_reslow_caphigh_85C_1.7V, limit 2.1 or less
- tank step_max_pct = 2.222 at ff_reslow_caphigh_85C_1.9V, limit 2.1 or less
- comparator at ss_reshigh_caplow_-40C_1.7V failed: strongarm_tb.sp: Error: measure  t_decide  trig(TARG) : out of interval

Core (sparam bench)
-------------------

===  ====  ====  ========  =======  ===========  =========  =====  ======  ======  =====
fet  res   cap   temp (C)  vdd (V)  s21_best_db  best_code  nf_db  s11_db  s22_db  k_min
===  ====  ====  ========  =======  ===========  =========  =====  ======  ======  =====
ss   high  high  -40       1.7      10.43        2          1.46   -11.8   -6.2    15.26
ss   high  high  -40       1.9      10.51        2          1.45   -11.9   -6.1    15.24
ss   high  high  85        1.7      10.55        2          2.16   -12.5   -6.3    14.72
ss   high  high  85        1.9      10.61        2          2.15   -12.6   -6.3    14.48
ss   high  low   -40       1.7      10.39        8          1.39   -14.4   -5.2    14.50
ss   high  low   -40       1.9      10.47        8          1.39   -14.6   -5.3    14.48
ss   high  low   85        1.7      10.46        8          2.08   -15.1   -5.2    13.96
ss   high  low   85        1.9      10.53        8          2.07   -15.2   -5.3    13.75
ss   low   high  -40       1.7      11.09        2          1.34   -14.5   -5.0    18.13
ss   low   high  -40       1.9      11.15        2          1.33   -14.6   -5.1    17.84
ss   low   high  85        1.7      11.06        2          1.99   -14.9   -5.7    17.40
ss   low   high  85        1.9      11.14        2          1.98   -15.1   -5.7    17.21
ss   low   low   -40       1.7      11.02        8          1.28   -19.2   -4.6    16.95
ss   low   low   -40       1.9      11.08        8          1.28   -19.4   -4.6    16.69
ss   low   low   85        1.7      10.95        8          1.91   -19.6   -4.7    16.26
ss   low   low   85        1.9      11.04        8          1.90   -20.0   -4.7    16.07
ff   high  high  -40       1.7      10.44        2          1.44   -11.1   -5.6    11.51
ff   high  high  -40       1.9      10.50        2          1.44   -11.2   -5.7    11.26
ff   high  high  85        1.7      10.62        2          2.13   -11.9   -6.1    10.75
ff   high  high  85        1.9      10.67        2          2.12   -12.0   -6.1    10.66
ff   high  low   -40       1.7      10.43        8          1.38   -13.6   -5.3    10.98
ff   high  low   -40       1.9      10.50        8          1.37   -13.7   -5.3    10.74
ff   high  low   85        1.7      10.55        8          2.05   -14.4   -5.3    10.24
ff   high  low   85        1.9      10.60        8          2.04   -14.5   -5.3    10.15
ff   low   high  -40       1.7      11.13        2          1.33   -13.5   -5.1    13.35
ff   low   high  -40       1.9      11.18        2          1.32   -13.6   -5.2    13.24
ff   low   high  85        1.7      11.19        2          1.96   -14.1   -5.2    12.62
ff   low   high  85        1.9      11.25        2          1.95   -14.3   -5.2    12.56
ff   low   low   -40       1.7      11.08        8          1.27   -17.6   -4.5    12.56
ff   low   low   -40       1.9      11.14        8          1.26   -17.8   -4.9    12.45
ff   low   low   85        1.7      11.09        8          1.88   -18.5   -4.6    11.87
ff   low   low   85        1.9      11.15        8          1.87   -18.7   -4.6    11.80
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
ss   high  high  -40       1.7      1.025      0.577      1.025    0.004
ss   high  high  -40       1.9      1.040      0.503      1.040    0.112
ss   high  high  85        1.7      1.529      0.399      1.529    0.075
ss   high  high  85        1.9      1.548      0.306      1.548    0.330
ss   high  low   -40       1.7      1.025      0.558      1.025    0.004
ss   high  low   -40       1.9      1.040      0.489      1.040    0.112
ss   high  low   85        1.7      1.529      0.320      1.529    0.075
ss   high  low   85        1.9      1.548      0.218      1.548    0.330
ss   low   high  -40       1.7      1.594      0.388      1.594    0.002
ss   low   high  -40       1.9      1.616      0.326      1.616    0.072
ss   low   high  85        1.7      2.465      0.529      2.465    0.038
ss   low   high  85        1.9      2.513      0.450      2.513    0.226
ss   low   low   -40       1.7      1.594      0.383      1.594    0.002
ss   low   low   -40       1.9      1.616      0.314      1.616    0.072
ss   low   low   85        1.7      2.465      0.502      2.465    0.038
ss   low   low   85        1.9      2.513      0.425      2.513    0.226
ff   high  high  -40       1.7      0.998      0.647      0.998    0.015
ff   high  high  -40       1.9      1.012      0.578      1.012    0.229
ff   high  high  85        1.7      1.493      0.395      1.493    0.150
ff   high  high  85        1.9      1.510      0.301      1.510    0.526
ff   high  low   -40       1.7      0.998      0.623      0.998    0.015
ff   high  low   -40       1.9      1.012      0.552      1.012    0.229
ff   high  low   85        1.7      1.493      0.314      1.493    0.150
ff   high  low   85        1.9      1.510      0.213      1.510    0.526
ff   low   high  -40       1.7      1.543      0.440      1.543    0.007
ff   low   high  -40       1.9      1.563      0.377      1.563    0.166
ff   low   high  85        1.7      2.393      0.535      2.393    0.086
ff   low   high  85        1.9      2.430      0.457      2.430    0.384
ff   low   low   -40       1.7      1.543      0.422      1.543    0.007
ff   low   low   -40       1.9      1.563      0.357      1.563    0.166
ff   low   low   85        1.7      2.393      0.508      2.393    0.086
ff   low   low   85        1.9      2.430      0.432      2.430    0.384
===  ====  ====  ========  =======  =========  =========  =======  ==========

Peak detector (peak_detector_tb)
--------------------------------

This bench takes close to 3 CPU minutes a point, so it ran at the four
points furthest apart (slow, cold, 1.7 V against fast, hot, 1.9 V, each
with both mixed pairings) and not at all 32.

===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  =====================  =================  ==========================
fet  res   cap   temp (C)  vdd (V)  det_level_v_nominal  det_slope_mv_db_nominal  det_settle_mv_nominal  det_a_to_b_mv_nominal  det_repeat_mv_nominal  det_level_v_large  det_follower_vgs_max_large
===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  =====================  =================  ==========================
ss   high  low   -40       1.7      0.939                25.51                    0.086                  0.108                  0.152                  1.169              1.53
ss   low   high  -40       1.7      0.814                25.44                    0.090                  0.502                  0.512                  1.044              1.39
ff   high  low   85        1.9      1.237                23.71                    0.134                  0.534                  0.571                  1.452              1.77
ff   low   high  85        1.9      1.041                23.84                    0.101                  1.688                  1.727                  1.260              1.56
===  ====  ====  ========  =======  ===================  =======================  =====================  =====================  =====================  =================  ==========================

Comparator (strongarm_tb)
-------------------------

This bench takes close to 3 CPU minutes a point, so it ran at the four
points furthest apart (slow, cold, 1.7 V against fast, hot, 1.9 V, each
with both mixed pairings) and not at all 32.

===  ====  ====  ========  =======  =========  =============  ==================  ================  =============  ============
fet  res   cap   temp (C)  vdd (V)  cmp_wrong  cmp_decide_ns  cmp_kick_common_mv  cmp_kick_diff_mv  cmp_offset_mv  cmp_noise_uv
===  ====  ====  ========  =======  =========  =============  ==================  ================  =============  ============
ss   high  low   -40       1.7      failed     failed         failed              failed            failed         failed
ss   low   high  -40       1.7      0          14.43          0.54                0.025             -0.012         157
ff   high  low   85        1.9      0          4.02           0.67                0.023             -0.012         180
ff   low   high  85        1.9      0          1.93           0.66                0.026             -0.012         208
===  ====  ====  ========  =======  =========  =============  ==================  ================  =============  ============

The comparator was changed after this run (doc/failures_detector.rst), so the
three rows that ran are figures of the first comparator. The point that failed
was rerun on the new comparator on commit 2489c42 (Wed Dec 23 06:25 UTC 2026,
schematic). The crossing target has no selector for one point, so the rerun was
``python -m rapidtune.blocks strongarm_tb --corner ss --res high --cap low --temp -40 --vdd 1.7 --dir /tmp/cmp_probe/crossing``.
Each cell gives the range over the bench's cases.

===  ====  ===  ========  =======  =========  ==============  ==================  ================  ===============  ============
fet  res   cap  temp (C)  vdd (V)  cmp_wrong  cmp_decide_ns   cmp_kick_common_mv  cmp_kick_diff_mv  cmp_offset_mv    cmp_noise_uv
===  ====  ===  ========  =======  =========  ==============  ==================  ================  ===============  ============
ss   high  low  -40       1.7      0          3.945 to 3.975  0.129 to 0.138      0.0137 to 0.0153  -0.012 to 0.012  91.9
===  ====  ===  ========  =======  =========  ==============  ==================  ================  ===============  ============

Interconnect files
------------------

The runs above set the resistor and capacitor corners through the kit's parameter
files (parameters_res and parameters_cap of each pairing), but kept the interconnect
file of the transistor corner's own pairing (rescap/res_high__cap_high.spice at ss).
The mixed files hold only via, contact and metal values and width tolerances
(rcvia, rcn, rm1 to rm5, tol_* and the like). In the kit's continuous models they are
read only by the contact, via and redistribution-layer resistor models (mrcn, mrcvia,
mrrdl and the like), which no block of the design holds, so the figures above stand.
rapidtune.corners now includes the mixed file whenever the pairing has one.
