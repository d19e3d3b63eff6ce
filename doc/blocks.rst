Block benches over corners and mismatch
=======================================

Written by ``python -m rapidtune.blocks peak_detector_tb strongarm_tb --corners tt,ss,ff --seeds 1-5 --jobs 6 --rst doc/blocks.rst`` on commit efdebe9, Wed Dec 23 07:30:05 UTC 2026, on the schematics of the blocks. Each cell gives the figure's range over the cases that the bench prints it for.

.. list-table:: peak_detector_tb
   :header-rows: 1

   * - point
     - held_now
     - at_hold
     - a_before
     - b_before
     - a_after
     - b_after
     - droop_start
     - droop_end
     - decided
     - det_level_v_small
     - det_settle_mv_small
     - det_a_to_b_mv_small
     - det_slope_mv_db_small
     - det_repeat_mv_small
     - det_kick_common_mv_small
     - det_kick_diff_mv_small
     - det_kick_residual_mv_small
     - det_droop_mv_small
     - det_decision_ok_small
     - det_follower_vgs_max_small
     - det_follower_vgd_max_small
     - det_follower_vds_max_small
     - det_follower_vgs_after_done_small
     - det_current_ua_small
     - det_level_v_nominal
     - det_settle_mv_nominal
     - det_a_to_b_mv_nominal
     - det_slope_mv_db_nominal
     - det_repeat_mv_nominal
     - det_kick_common_mv_nominal
     - det_kick_diff_mv_nominal
     - det_kick_residual_mv_nominal
     - det_droop_mv_nominal
     - det_decision_ok_nominal
     - det_follower_vgs_max_nominal
     - det_follower_vgd_max_nominal
     - det_follower_vds_max_nominal
     - det_follower_vgs_after_done_nominal
     - det_current_ua_nominal
     - det_level_v_large
     - det_settle_mv_large
     - det_a_to_b_mv_large
     - det_slope_mv_db_large
     - det_repeat_mv_large
     - det_kick_common_mv_large
     - det_kick_diff_mv_large
     - det_kick_residual_mv_large
     - det_droop_mv_large
     - det_decision_ok_large
     - det_follower_vgs_max_large
     - det_follower_vgd_max_large
     - det_follower_vds_max_large
     - det_follower_vgs_after_done_large
     - det_current_ua_large
   * - tt, 27 C, 1.8 V, seed 1
     - 0.9261 to 1.329
     - 0.926 to 1.321
     - 0.9405 to 1.329
     - 0.9261 to 1.274
     - 0.9405 to 1.329
     - 0.9261 to 1.274
     - 0.9405 to 1.329
     - 0.9405 to 1.329
     - 1.8
     - 0.9328
     - 0.0883
     - 0.2264
     - 7.174
     - 0.4909
     - 0.2151
     - 0.03787
     - 0.0031
     - -0.004
     - 1
     - 1.119
     - 1.119
     - 0.9972
     - 1.12
     - 111.3
     - 1.049
     - 0.106
     - 0.2283
     - 25.02
     - 0.515
     - 0.219
     - 0.1173
     - 0.01
     - -0.012
     - 1
     - 1.309
     - 1.309
     - 1.14
     - 1.288
     - 113.2
     - 1.274
     - 0.148
     - 0.2772
     - 52.21
     - 0.502
     - 0.23
     - 0.1641
     - 0.021
     - -0.032
     - 1
     - 1.627
     - 1.627
     - 1.31
     - 1.57
     - 116.6
   * - tt, 27 C, 1.8 V, seed 2
     - 0.8895 to 1.297
     - 0.8898 to 1.29
     - 0.904 to 1.297
     - 0.8895 to 1.241
     - 0.904 to 1.297
     - 0.8895 to 1.241
     - 0.904 to 1.297
     - 0.904 to 1.297
     - 1.8
     - 0.8963
     - 0.0844
     - 0.3555
     - 7.27
     - 0.9481
     - 0.2114
     - 0.05766
     - 0.001
     - -0.0013
     - 1
     - 1.072
     - 1.072
     - 1.035
     - 1.072
     - 113.5
     - 1.013
     - 0.105
     - 0.2712
     - 25.06
     - 1.011
     - 0.204
     - 0.1123
     - 0.006
     - -0.005
     - 1
     - 1.261
     - 1.261
     - 1.165
     - 1.24
     - 115.5
     - 1.241
     - 0.143
     - 0.4511
     - 53.31
     - 1.021
     - 0.202
     - 0.1822
     - 0.037
     - -0.018
     - 1
     - 1.58
     - 1.58
     - 1.316
     - 1.522
     - 119
   * - tt, 27 C, 1.8 V, seed 3
     - 0.8367 to 1.245
     - 0.8376 to 1.239
     - 0.8513 to 1.245
     - 0.8367 to 1.188
     - 0.8513 to 1.245
     - 0.8367 to 1.188
     - 0.8513 to 1.245
     - 0.8513 to 1.245
     - 1.8
     - 0.8436
     - 0.0874
     - 0.3688
     - 7.276
     - 1.088
     - 0.1948
     - 0.04892
     - 0.0022
     - 0.0001
     - 1
     - 1.016
     - 1.016
     - 1.087
     - 1.016
     - 109.4
     - 0.9601
     - 0.1055
     - 0.4684
     - 25.04
     - 1.185
     - 0.1861
     - 0.0861
     - 0.0032
     - -0.0033
     - 1
     - 1.205
     - 1.205
     - 1.208
     - 1.184
     - 111.6
     - 1.189
     - 0.141
     - 0.4125
     - 54.01
     - 1.205
     - 0.185
     - 0.1739
     - 0.037
     - -0.016
     - 1
     - 1.524
     - 1.524
     - 1.322
     - 1.467
     - 115.2
   * - tt, 27 C, 1.8 V, seed 4
     - 0.8577 to 1.266
     - 0.8583 to 1.259
     - 0.8721 to 1.266
     - 0.8577 to 1.209
     - 0.8721 to 1.266
     - 0.8577 to 1.209
     - 0.8721 to 1.266
     - 0.8721 to 1.266
     - 1.8
     - 0.8645
     - 0.0861
     - 0.2386
     - 7.193
     - 1.093
     - 0.2179
     - 0.04273
     - 0.001
     - -0.0006
     - 1
     - 1.037
     - 1.037
     - 1.065
     - 1.038
     - 109.2
     - 0.981
     - 0.105
     - 0.481
     - 25.1
     - 1.182
     - 0.22
     - 0.1088
     - 0.0047
     - -0.006
     - 1
     - 1.226
     - 1.226
     - 1.189
     - 1.206
     - 111.4
     - 1.209
     - 0.142
     - 0.3274
     - 53.81
     - 1.205
     - 0.225
     - 0.1513
     - 0.014
     - -0.022
     - 1
     - 1.546
     - 1.546
     - 1.322
     - 1.489
     - 114.9
   * - tt, 27 C, 1.8 V, seed 5
     - 0.8592 to 1.266
     - 0.8597 to 1.26
     - 0.8734 to 1.266
     - 0.8592 to 1.21
     - 0.8734 to 1.266
     - 0.8592 to 1.21
     - 0.8734 to 1.266
     - 0.8734 to 1.266
     - 1.8
     - 0.8659
     - 0.0887
     - 0.1072
     - 7.121
     - 1.053
     - 0.2164
     - 0.04324
     - 0.0008
     - -0.0011
     - 1
     - 1.045
     - 1.045
     - 1.068
     - 1.045
     - 107.9
     - 0.9824
     - 0.107
     - 0.1756
     - 24.94
     - 1.132
     - 0.216
     - 0.0999
     - 0.0069
     - -0.008
     - 1
     - 1.234
     - 1.234
     - 1.188
     - 1.214
     - 110
     - 1.21
     - 0.143
     - 0.05953
     - 53.61
     - 1.156
     - 0.215
     - 0.1617
     - 0.019
     - -0.026
     - 1
     - 1.553
     - 1.553
     - 1.321
     - 1.496
     - 113.5
   * - ss, -40 C, 1.7 V, seed 1
     - 0.821 to 1.227
     - 0.8224 to 1.223
     - 0.8365 to 1.227
     - 0.821 to 1.175
     - 0.8365 to 1.227
     - 0.821 to 1.175
     - 0.8365 to 1.227
     - 0.8365 to 1.227
     - 1.7
     - 0.8281
     - 0.057
     - 0.04152
     - 7.747
     - 0.0913
     - 0.1214
     - 0.04631
     - 0.0004
     - -0.0002
     - 1
     - 1.043
     - 1.043
     - 0.9921
     - 1.042
     - 101.2
     - 0.9487
     - 0.2471
     - 0.1573
     - 25.46
     - 0.1056
     - 0.1277
     - 0.1041
     - 0.0034
     - -0.0042
     - 1
     - 1.231
     - 1.231
     - 1.127
     - 1.212
     - 103.2
     - 1.175
     - 0.301
     - 0.2202
     - 50.27
     - 0.269
     - 0.156
     - 0.1314
     - 0.011
     - -0.017
     - 1
     - 1.544
     - 1.544
     - 1.161
     - 1.496
     - 106.8
   * - ss, -40 C, 1.7 V, seed 2
     - 0.8066 to 1.219
     - 0.808 to 1.215
     - 0.8223 to 1.219
     - 0.8066 to 1.165
     - 0.8223 to 1.219
     - 0.8066 to 1.165
     - 0.8223 to 1.219
     - 0.8223 to 1.219
     - 1.7
     - 0.8138
     - 0.057
     - 0.03155
     - 7.86
     - 0.1177
     - 0.1096
     - 0.04507
     - 0.0005
     - -0.0006
     - 1
     - 1.021
     - 1.021
     - 1.006
     - 1.019
     - 103.9
     - 0.9355
     - 0.2719
     - 0.212
     - 25.6
     - 0.101
     - 0.1145
     - 0.09043
     - 0.0031
     - -0.003
     - 1
     - 1.208
     - 1.208
     - 1.13
     - 1.189
     - 106
     - 1.165
     - 0.291
     - 0.2785
     - 52.02
     - 0.236
     - 0.143
     - 0.1266
     - 0.009
     - -0.012
     - 1
     - 1.521
     - 1.521
     - 1.159
     - 1.473
     - 109.6
   * - ss, -40 C, 1.7 V, seed 3
     - 0.7713 to 1.187
     - 0.7729 to 1.184
     - 0.7871 to 1.187
     - 0.7713 to 1.131
     - 0.7871 to 1.187
     - 0.7713 to 1.131
     - 0.7871 to 1.187
     - 0.7871 to 1.187
     - 1.7
     - 0.7787
     - 0.0554
     - 0.1978
     - 7.903
     - 0.5475
     - 0.1057
     - 0.04851
     - 0.0008
     - -0.0001
     - 1
     - 0.9835
     - 0.9834
     - 1.046
     - 0.982
     - 100.2
     - 0.9006
     - 0.2477
     - 0.1609
     - 25.5
     - 0.62
     - 0.1015
     - 0.08087
     - 0.0022
     - -0.0024
     - 1
     - 1.171
     - 1.171
     - 1.144
     - 1.152
     - 102.4
     - 1.131
     - 0.282
     - 0.2361
     - 53.36
     - 0.656
     - 0.133
     - 0.1163
     - 0.009
     - -0.01
     - 1
     - 1.483
     - 1.483
     - 1.161
     - 1.436
     - 106.1
   * - ss, -40 C, 1.7 V, seed 4
     - 0.7883 to 1.202
     - 0.7898 to 1.199
     - 0.8039 to 1.202
     - 0.7883 to 1.147
     - 0.8039 to 1.202
     - 0.7883 to 1.147
     - 0.8039 to 1.202
     - 0.8039 to 1.202
     - 1.7
     - 0.7955
     - 0.0566
     - 0.05067
     - 7.833
     - 0.3903
     - 0.1157
     - 0.04835
     - 0.0005
     - -0.0001
     - 1
     - 1
     - 1
     - 1.032
     - 1
     - 99.84
     - 0.9173
     - 0.2473
     - 0.1781
     - 25.53
     - 0.4262
     - 0.1206
     - 0.09238
     - 0.0027
     - -0.0031
     - 1
     - 1.188
     - 1.188
     - 1.14
     - 1.17
     - 102
     - 1.147
     - 0.29
     - 0.1681
     - 52.68
     - 0.437
     - 0.149
     - 0.1269
     - 0.009
     - -0.013
     - 1
     - 1.502
     - 1.502
     - 1.164
     - 1.454
     - 105.7
   * - ss, -40 C, 1.7 V, seed 5
     - 0.7878 to 1.2
     - 0.7894 to 1.197
     - 0.8035 to 1.2
     - 0.7878 to 1.146
     - 0.8035 to 1.2
     - 0.7878 to 1.146
     - 0.8035 to 1.2
     - 0.8035 to 1.2
     - 1.7
     - 0.7951
     - 0.0558
     - 0.1261
     - 7.857
     - 0.3222
     - 0.1092
     - 0.0313
     - 0.001
     - 0.0002
     - 1
     - 1.006
     - 1.006
     - 1.028
     - 1.005
     - 98.37
     - 0.9166
     - 0.2424
     - 0.07507
     - 25.46
     - 0.3402
     - 0.12
     - 0.09636
     - 0.0029
     - -0.0034
     - 1
     - 1.194
     - 1.194
     - 1.14
     - 1.175
     - 100.5
     - 1.146
     - 0.301
     - 0.0746
     - 52.14
     - 0.339
     - 0.148
     - 0.1258
     - 0.011
     - -0.015
     - 1
     - 1.506
     - 1.506
     - 1.161
     - 1.459
     - 104.1
   * - ff, 85 C, 1.9 V, seed 1
     - 0.9576 to 1.341
     - 0.9551 to 1.33
     - 0.9704 to 1.341
     - 0.9576 to 1.286
     - 0.9703 to 1.341
     - 0.9576 to 1.286
     - 0.9704 to 1.341
     - 0.9704 to 1.341
     - 1.9
     - 0.9637
     - 0.1522
     - 0.469
     - 6.353
     - 1.289
     - 0.3696
     - 0.04656
     - 0.0133
     - -0.0137
     - 1
     - 1.091
     - 1.092
     - 1.043
     - 1.089
     - 117.9
     - 1.07
     - 0.193
     - 0.4831
     - 23.58
     - 1.449
     - 0.371
     - 0.1321
     - 0.023
     - -0.026
     - 1
     - 1.279
     - 1.28
     - 1.2
     - 1.257
     - 119.9
     - 1.287
     - 0.199
     - 0.5416
     - 52.13
     - 1.481
     - 0.378
     - 0.187
     - 0.039
     - -0.058
     - 1
     - 1.595
     - 1.595
     - 1.42
     - 1.536
     - 123
   * - ff, 85 C, 1.9 V, seed 2
     - 0.9123 to 1.298
     - 0.9106 to 1.288
     - 0.9251 to 1.298
     - 0.9123 to 1.243
     - 0.9251 to 1.298
     - 0.9123 to 1.243
     - 0.9251 to 1.298
     - 0.9251 to 1.298
     - 1.9
     - 0.9184
     - 0.148
     - 0.3045
     - 6.365
     - 1.304
     - 0.3628
     - 0.05704
     - 0.0063
     - -0.0049
     - 1
     - 1.035
     - 1.034
     - 1.092
     - 1.032
     - 119.7
     - 1.025
     - 0.188
     - 0.3079
     - 23.48
     - 1.472
     - 0.343
     - 0.114
     - 0.014
     - -0.01
     - 1
     - 1.222
     - 1.223
     - 1.231
     - 1.199
     - 121.7
     - 1.243
     - 0.199
     - 0.4102
     - 52.3
     - 1.521
     - 0.337
     - 0.2322
     - 0.085
     - -0.031
     - 1
     - 1.539
     - 1.54
     - 1.439
     - 1.479
     - 125.2
   * - ff, 85 C, 1.9 V, seed 3
     - 0.8637 to 1.25
     - 0.8629 to 1.24
     - 0.8767 to 1.25
     - 0.8637 to 1.194
     - 0.8767 to 1.25
     - 0.8636 to 1.194
     - 0.8767 to 1.25
     - 0.8767 to 1.25
     - 1.9
     - 0.8699
     - 0.1504
     - 0.5746
     - 6.536
     - 1.25
     - 0.3817
     - 0.07733
     - 0.0026
     - -0.0026
     - 1
     - 0.9833
     - 0.9834
     - 1.143
     - 0.9794
     - 115.8
     - 0.9769
     - 0.1916
     - 0.3891
     - 23.51
     - 1.416
     - 0.339
     - 0.1243
     - 0.0102
     - -0.007
     - 1
     - 1.17
     - 1.171
     - 1.281
     - 1.147
     - 117.9
     - 1.194
     - 0.205
     - 0.3746
     - 52.44
     - 1.481
     - 0.377
     - 0.1998
     - 0.084
     - -0.028
     - 1
     - 1.488
     - 1.489
     - 1.452
     - 1.427
     - 121.6
   * - ff, 85 C, 1.9 V, seed 4
     - 0.8818 to 1.267
     - 0.8805 to 1.258
     - 0.8946 to 1.267
     - 0.8818 to 1.212
     - 0.8946 to 1.267
     - 0.8818 to 1.212
     - 0.8946 to 1.267
     - 0.8946 to 1.267
     - 1.9
     - 0.8878
     - 0.1498
     - 0.3861
     - 6.405
     - 1.27
     - 0.3695
     - 0.05156
     - 0.0053
     - -0.0051
     - 1
     - 0.9986
     - 1
     - 1.121
     - 0.9986
     - 115.7
     - 0.9946
     - 0.19
     - 0.3409
     - 23.47
     - 1.433
     - 0.359
     - 0.102
     - 0.0124
     - -0.012
     - 1
     - 1.186
     - 1.187
     - 1.258
     - 1.166
     - 117.7
     - 1.212
     - 0.194
     - 0.2956
     - 52.35
     - 1.492
     - 0.367
     - 0.1915
     - 0.038
     - -0.039
     - 1
     - 1.504
     - 1.504
     - 1.448
     - 1.446
     - 121.2
   * - ff, 85 C, 1.9 V, seed 5
     - 0.8851 to 1.27
     - 0.8837 to 1.261
     - 0.8977 to 1.27
     - 0.8851 to 1.215
     - 0.8976 to 1.27
     - 0.8851 to 1.215
     - 0.8977 to 1.27
     - 0.8977 to 1.27
     - 1.9
     - 0.891
     - 0.1533
     - 0.1484
     - 6.266
     - 1.225
     - 0.3443
     - 0.04127
     - 0.0073
     - -0.0066
     - 1
     - 1.011
     - 1.011
     - 1.123
     - 1.008
     - 114.4
     - 0.9977
     - 0.195
     - 0.1776
     - 23.4
     - 1.375
     - 0.336
     - 0.08951
     - 0.0164
     - -0.017
     - 1
     - 1.199
     - 1.2
     - 1.255
     - 1.175
     - 116.5
     - 1.215
     - 0.201
     - 0.01913
     - 52.14
     - 1.43
     - 0.343
     - 0.1964
     - 0.038
     - -0.046
     - 1
     - 1.516
     - 1.516
     - 1.448
     - 1.455
     - 120

.. list-table:: strongarm_tb
   :header-rows: 1

   * - point
     - latched
     - cmp_decide_ns
     - cmp_cases
     - cmp_wrong
     - a_before
     - b_before
     - d_before
     - d_after
     - cmp_kick_common_mv
     - cmp_kick_diff_mv
     - cmp_kick_residual_mv
     - cmp_offset_mv
     - cmp_noise_uv
     - cmp_preamp_gain
   * - tt, 27 C, 1.8 V, seed 1
     - 4.766e-09 to 1.8
     - 2.485
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.21 to 0.2158
     - 0.01868 to 0.02051
     - 6.7e-05 to 7.2e-05
     - -0.3247 to -0.2905
     - 119.5
     - 8.198
   * - tt, 27 C, 1.8 V, seed 2
     - 4.7e-09 to 1.8
     - 2.575 to 2.585
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.203 to 0.208
     - 0.007821 to 0.00983
     - -4.33e-05 to -1.01e-05
     - 1.648 to 1.692
     - 118.1
     - 8.321
   * - tt, 27 C, 1.8 V, seed 3
     - 4.678e-09 to 1.8
     - 2.145 to 2.155
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.212 to 0.2199
     - 0.02737 to 0.02815
     - -2.79e-05 to 5.3e-05
     - -2.747 to -2.712
     - 119
     - 8.178
   * - tt, 27 C, 1.8 V, seed 4
     - 4.785e-09 to 1.8
     - 2.505 to 2.525
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009999 to 0.001
     - 0.217 to 0.2242
     - 0.02766 to 0.02999
     - -6.8e-05 to -2.57e-05
     - 0.188 to 0.1978
     - 118.3
     - 8.294
   * - tt, 27 C, 1.8 V, seed 5
     - 4.585e-09 to 1.8
     - 2.335
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.213 to 0.2196
     - 0.02623 to 0.0274
     - 3e-05 to 3.4e-05
     - -1.111 to -1.072
     - 118.4
     - 8.226
   * - ss, -40 C, 1.7 V, seed 1
     - 3.212e-09 to 1.7
     - 3.885 to 3.925
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0904 to 0.095
     - 0.00916 to 0.01105
     - 3.8e-05 to 3.9e-05
     - -0.1294 to -0.1099
     - 85.34
     - 10.52
   * - ss, -40 C, 1.7 V, seed 2
     - 3.162e-09 to 1.7
     - 6.155 to 6.725
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0872 to 0.092
     - 0.004843 to 0.005402
     - -7.6e-06 to -4.1e-06
     - 1.135 to 1.189
     - 84.17
     - 10.7
   * - ss, -40 C, 1.7 V, seed 3
     - 3.141e-09 to 1.7
     - 2.935 to 2.945
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0884 to 0.095
     - 0.01619 to 0.01728
     - 7e-05 to 7.2e-05
     - -2.434 to -2.41
     - 84.87
     - 10.49
   * - ss, -40 C, 1.7 V, seed 4
     - 3.228e-09 to 1.7
     - 3.885 to 3.895
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0916 to 0.098
     - 0.01594 to 0.01733
     - 4e-06 to 7e-06
     - -0.05127 to -0.03662
     - 84.34
     - 10.66
   * - ss, -40 C, 1.7 V, seed 5
     - 3.076e-09 to 1.7
     - 3.735 to 3.795
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0894 to 0.093
     - 0.01531 to 0.01672
     - 2.2e-05 to 2.4e-05
     - -0.3296 to -0.2466
     - 84.34
     - 10.56
   * - ff, 85 C, 1.9 V, seed 1
     - 8.37e-08 to 1.9
     - 1.825 to 1.835
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.353 to 0.3808
     - 0.0289 to 0.03324
     - 0.0001 to 0.000125
     - -0.9888 to -0.9497
     - 159.8
     - 6.682
   * - ff, 85 C, 1.9 V, seed 2
     - 7.387e-08 to 1.9
     - 1.835
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009999 to 0.001
     - 0.349 to 0.3751
     - 0.01182 to 0.02472
     - -0.0001224 to -1.74e-05
     - 2.332 to 2.39
     - 158.2
     - 6.771
   * - ff, 85 C, 1.9 V, seed 3
     - 1.173e-07 to 1.9
     - 1.665 to 1.685
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009997 to 0.001
     - 0.358 to 0.3913
     - 0.02666 to 0.04467
     - -0.0002758 to -7e-07
     - -3.215 to -3.152
     - 159.3
     - 6.668
   * - ff, 85 C, 1.9 V, seed 4
     - 1.093e-07 to 1.9
     - 2.105 to 2.135
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009998 to 0.0009999
     - 0.361 to 0.3916
     - 0.03248 to 0.03853
     - -0.0002126 to -7.99e-05
     - 0.8276 to 0.8569
     - 158.4
     - 6.752
   * - ff, 85 C, 1.9 V, seed 5
     - 7.573e-08 to 1.9
     - 1.725 to 1.735
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.36 to 0.3923
     - 0.03263 to 0.03836
     - 2.2e-05 to 4.4e-05
     - -2.62 to -2.532
     - 158.6
     - 6.702
