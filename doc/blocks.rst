Block benches over corners and mismatch
=======================================

Written by ``python -m rapidtune.blocks peak_detector_tb strongarm_tb --corners tt,ss,ff --seeds 1-5 --jobs 3 --rst doc/blocks.rst`` on commit e509a4d, Wed Dec 23 04:25:06 UTC 2026, on the schematics of the blocks. Each cell gives the figure's range over the cases that the bench prints it for.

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
     - 0.926 to 1.328
     - 0.9259 to 1.321
     - 0.9404 to 1.329
     - 0.926 to 1.274
     - 0.9404 to 1.328
     - 0.926 to 1.274
     - 0.9404 to 1.328
     - 0.9404 to 1.329
     - 1.8
     - 0.9327
     - 0.085
     - 0.5833
     - 7.188
     - 0.5833
     - 0.4477
     - 0.05879
     - 0.0212
     - -0.0285
     - 1
     - 1.119
     - 1.119
     - 0.9972
     - 1.12
     - 111.3
     - 1.049
     - 0.114
     - 0.627
     - 25.09
     - 0.627
     - 0.512
     - 0.1646
     - 0.052
     - -0.092
     - 1
     - 1.309
     - 1.309
     - 1.14
     - 1.288
     - 113.4
     - 1.274
     - 0.156
     - 0.701
     - 52.27
     - 0.701
     - 0.703
     - 0.2923
     - 0.091
     - -0.213
     - 1
     - 1.626
     - 1.626
     - 1.309
     - 1.57
     - 116
   * - tt, 27 C, 1.8 V, seed 2
     - 0.8894 to 1.296
     - 0.8897 to 1.289
     - 0.904 to 1.297
     - 0.8894 to 1.24
     - 0.904 to 1.296
     - 0.8894 to 1.24
     - 0.904 to 1.296
     - 0.904 to 1.297
     - 1.8
     - 0.8963
     - 0.0824
     - 0.9604
     - 7.289
     - 0.9604
     - 0.3457
     - 0.04136
     - 0.0103
     - -0.0141
     - 1
     - 1.071
     - 1.071
     - 1.035
     - 1.072
     - 112.9
     - 1.013
     - 0.106
     - 0.948
     - 25.18
     - 1.017
     - 0.416
     - 0.1557
     - 0.033
     - -0.056
     - 1
     - 1.261
     - 1.261
     - 1.165
     - 1.24
     - 115.5
     - 1.24
     - 0.15
     - 1.195
     - 53.55
     - 1.195
     - 0.597
     - 0.2882
     - 0.061
     - -0.155
     - 1
     - 1.579
     - 1.579
     - 1.315
     - 1.522
     - 118.3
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
     - 0.8437
     - 0.0852
     - 1.082
     - 7.288
     - 1.086
     - 0.3749
     - 0.04077
     - 0.0025
     - -0.0055
     - 1
     - 1.015
     - 1.015
     - 1.087
     - 1.016
     - 108.5
     - 0.96
     - 0.1067
     - 1.259
     - 25.15
     - 1.259
     - 0.4269
     - 0.1475
     - 0.0229
     - -0.0449
     - 1
     - 1.204
     - 1.204
     - 1.208
     - 1.184
     - 111.6
     - 1.188
     - 0.15
     - 1.26
     - 54.26
     - 1.26
     - 0.605
     - 0.3064
     - 0.058
     - -0.152
     - 1
     - 1.523
     - 1.523
     - 1.321
     - 1.467
     - 115
   * - tt, 27 C, 1.8 V, seed 4
     - 0.8576 to 1.265
     - 0.8582 to 1.259
     - 0.8721 to 1.265
     - 0.8576 to 1.208
     - 0.8721 to 1.265
     - 0.8577 to 1.208
     - 0.8721 to 1.265
     - 0.8721 to 1.265
     - 1.8
     - 0.8645
     - 0.0842
     - 0.9616
     - 7.212
     - 1.089
     - 0.393
     - 0.04649
     - 0.0084
     - -0.0115
     - 1
     - 1.037
     - 1.037
     - 1.065
     - 1.038
     - 108.6
     - 0.9809
     - 0.1076
     - 1.264
     - 25.19
     - 1.264
     - 0.456
     - 0.1503
     - 0.0311
     - -0.061
     - 1
     - 1.226
     - 1.226
     - 1.189
     - 1.206
     - 111.4
     - 1.209
     - 0.152
     - 1.131
     - 53.97
     - 1.221
     - 0.619
     - 0.2871
     - 0.072
     - -0.181
     - 1
     - 1.544
     - 1.544
     - 1.321
     - 1.489
     - 114.6
   * - tt, 27 C, 1.8 V, seed 5
     - 0.8591 to 1.266
     - 0.8596 to 1.26
     - 0.8734 to 1.266
     - 0.8591 to 1.21
     - 0.8734 to 1.266
     - 0.8592 to 1.21
     - 0.8734 to 1.266
     - 0.8734 to 1.266
     - 1.8
     - 0.8659
     - 0.0869
     - 0.7765
     - 7.135
     - 1.049
     - 0.4588
     - 0.04838
     - 0.0109
     - -0.0134
     - 1
     - 1.044
     - 1.044
     - 1.068
     - 1.045
     - 107.4
     - 0.9822
     - 0.1101
     - 0.896
     - 25.03
     - 1.128
     - 0.482
     - 0.1511
     - 0.0395
     - -0.067
     - 1
     - 1.234
     - 1.234
     - 1.188
     - 1.214
     - 110
     - 1.21
     - 0.151
     - 0.8
     - 53.77
     - 1.174
     - 0.652
     - 0.2932
     - 0.085
     - -0.197
     - 1
     - 1.552
     - 1.552
     - 1.32
     - 1.496
     - 113.2
   * - ss, -40 C, 1.7 V, seed 1
     - 0.821 to 1.226
     - 0.8224 to 1.223
     - 0.8365 to 1.227
     - 0.821 to 1.175
     - 0.8365 to 1.226
     - 0.821 to 1.175
     - 0.8365 to 1.226
     - 0.8365 to 1.227
     - 1.7
     - 0.8281
     - 0.0614
     - 0.1142
     - 7.762
     - 0.1142
     - 0.206
     - 0.03273
     - 0.0021
     - -0.0055
     - 1
     - 1.043
     - 1.043
     - 0.9921
     - 1.042
     - 100.9
     - 0.9486
     - 0.2923
     - 0.2119
     - 25.53
     - 0.2119
     - 0.3121
     - 0.1205
     - 0.0296
     - -0.0703
     - 1
     - 1.231
     - 1.231
     - 1.127
     - 1.212
     - 103.7
     - 1.175
     - 0.323
     - 0.333
     - 50.25
     - 0.333
     - 0.493
     - 0.18
     - 0.068
     - -0.191
     - 1
     - 1.543
     - 1.543
     - 1.161
     - 1.496
     - 106.1
   * - ss, -40 C, 1.7 V, seed 2
     - 0.8066 to 1.218
     - 0.808 to 1.215
     - 0.8223 to 1.219
     - 0.8066 to 1.165
     - 0.8223 to 1.218
     - 0.8066 to 1.165
     - 0.8223 to 1.218
     - 0.8223 to 1.219
     - 1.7
     - 0.8138
     - 0.0617
     - 0.1547
     - 7.873
     - 0.1547
     - 0.149
     - 0.02391
     - 0.0019
     - -0.0011
     - 1
     - 1.02
     - 1.02
     - 1.006
     - 1.019
     - 102.5
     - 0.9354
     - 0.3197
     - 0.3509
     - 25.68
     - 0.3509
     - 0.249
     - 0.1092
     - 0.0198
     - -0.0428
     - 1
     - 1.208
     - 1.208
     - 1.13
     - 1.189
     - 106.1
     - 1.165
     - 0.311
     - 0.365
     - 52.06
     - 0.365
     - 0.426
     - 0.195
     - 0.044
     - -0.138
     - 1
     - 1.521
     - 1.521
     - 1.159
     - 1.473
     - 108.5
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
     - 0.0565
     - 0.5516
     - 7.908
     - 0.5526
     - 0.1399
     - 0.02355
     - 0.0048
     - 0.0028
     - 1
     - 0.9831
     - 0.9831
     - 1.046
     - 0.982
     - 98.05
     - 0.9005
     - 0.2727
     - 0.5592
     - 25.56
     - 0.634
     - 0.2489
     - 0.103
     - 0.014
     - -0.0342
     - 1
     - 1.171
     - 1.171
     - 1.143
     - 1.152
     - 102.5
     - 1.131
     - 0.3
     - 0.597
     - 53.42
     - 0.687
     - 0.426
     - 0.1992
     - 0.039
     - -0.14
     - 1
     - 1.483
     - 1.483
     - 1.161
     - 1.436
     - 105.5
   * - ss, -40 C, 1.7 V, seed 4
     - 0.7883 to 1.202
     - 0.7897 to 1.198
     - 0.804 to 1.202
     - 0.7883 to 1.147
     - 0.804 to 1.202
     - 0.7883 to 1.147
     - 0.804 to 1.202
     - 0.804 to 1.202
     - 1.7
     - 0.7956
     - 0.0579
     - 0.3186
     - 7.847
     - 0.3939
     - 0.1787
     - 0.03586
     - 0.0016
     - -0.0004
     - 1
     - 1
     - 1
     - 1.032
     - 1
     - 98.59
     - 0.9172
     - 0.2823
     - 0.4615
     - 25.6
     - 0.4615
     - 0.2774
     - 0.1128
     - 0.0212
     - -0.05
     - 1
     - 1.188
     - 1.188
     - 1.14
     - 1.17
     - 102.3
     - 1.147
     - 0.311
     - 0.416
     - 52.71
     - 0.467
     - 0.458
     - 0.1989
     - 0.053
     - -0.17
     - 1
     - 1.502
     - 1.502
     - 1.164
     - 1.454
     - 105
   * - ss, -40 C, 1.7 V, seed 5
     - 0.7878 to 1.2
     - 0.7893 to 1.196
     - 0.8035 to 1.2
     - 0.7878 to 1.146
     - 0.8035 to 1.2
     - 0.7878 to 1.146
     - 0.8035 to 1.2
     - 0.8035 to 1.2
     - 1.7
     - 0.7951
     - 0.0568
     - 0.3423
     - 7.865
     - 0.3423
     - 0.1954
     - 0.03145
     - 0.0033
     - 0.0003
     - 1
     - 1.006
     - 1.006
     - 1.028
     - 1.005
     - 97.39
     - 0.9165
     - 0.2679
     - 0.2895
     - 25.51
     - 0.3569
     - 0.2647
     - 0.1134
     - 0.0237
     - -0.0533
     - 1
     - 1.194
     - 1.194
     - 1.14
     - 1.175
     - 100.8
     - 1.146
     - 0.323
     - 0.324
     - 52.16
     - 0.37
     - 0.467
     - 0.2135
     - 0.065
     - -0.186
     - 1
     - 1.506
     - 1.506
     - 1.161
     - 1.459
     - 103.5
   * - ff, 85 C, 1.9 V, seed 1
     - 0.9574 to 1.341
     - 0.955 to 1.33
     - 0.9702 to 1.341
     - 0.9574 to 1.286
     - 0.9702 to 1.341
     - 0.9575 to 1.286
     - 0.9701 to 1.341
     - 0.9702 to 1.341
     - 1.9
     - 0.9635
     - 0.1492
     - 1.253
     - 6.364
     - 1.274
     - 0.8847
     - 0.1092
     - 0.0493
     - -0.0573
     - 1
     - 1.09
     - 1.092
     - 1.043
     - 1.089
     - 117.5
     - 1.069
     - 0.189
     - 1.411
     - 23.67
     - 1.43
     - 0.918
     - 0.2337
     - 0.08
     - -0.119
     - 1
     - 1.278
     - 1.278
     - 1.199
     - 1.257
     - 119.6
     - 1.286
     - 0.199
     - 1.527
     - 52.28
     - 1.527
     - 0.993
     - 0.407
     - 0.13
     - -0.259
     - 1
     - 1.593
     - 1.594
     - 1.42
     - 1.536
     - 122.8
   * - ff, 85 C, 1.9 V, seed 2
     - 0.9121 to 1.298
     - 0.9105 to 1.288
     - 0.9249 to 1.298
     - 0.9121 to 1.242
     - 0.925 to 1.298
     - 0.9122 to 1.242
     - 0.9249 to 1.298
     - 0.9249 to 1.298
     - 1.9
     - 0.9182
     - 0.1446
     - 1.125
     - 6.398
     - 1.284
     - 0.7183
     - 0.05989
     - 0.0279
     - -0.0311
     - 1
     - 1.034
     - 1.034
     - 1.092
     - 1.032
     - 118.8
     - 1.025
     - 0.183
     - 1.285
     - 23.66
     - 1.451
     - 0.755
     - 0.1925
     - 0.052
     - -0.078
     - 1
     - 1.221
     - 1.222
     - 1.231
     - 1.199
     - 121.3
     - 1.242
     - 0.187
     - 1.515
     - 52.62
     - 1.515
     - 0.925
     - 0.387
     - 0.09
     - -0.186
     - 1
     - 1.537
     - 1.538
     - 1.437
     - 1.479
     - 124.9
   * - ff, 85 C, 1.9 V, seed 3
     - 0.8635 to 1.249
     - 0.8627 to 1.24
     - 0.8766 to 1.249
     - 0.8635 to 1.193
     - 0.8766 to 1.249
     - 0.8635 to 1.193
     - 0.8766 to 1.249
     - 0.8766 to 1.249
     - 1.9
     - 0.8697
     - 0.147
     - 1.328
     - 6.556
     - 1.328
     - 0.7867
     - 0.06614
     - 0.0171
     - -0.0218
     - 1
     - 0.9827
     - 0.9829
     - 1.143
     - 0.9794
     - 114.8
     - 0.9766
     - 0.1866
     - 1.341
     - 23.68
     - 1.393
     - 0.794
     - 0.1931
     - 0.0428
     - -0.066
     - 1
     - 1.17
     - 1.171
     - 1.281
     - 1.147
     - 117.5
     - 1.194
     - 0.196
     - 1.463
     - 52.76
     - 1.467
     - 0.87
     - 0.3816
     - 0.084
     - -0.178
     - 1
     - 1.486
     - 1.487
     - 1.451
     - 1.427
     - 121.4
   * - ff, 85 C, 1.9 V, seed 4
     - 0.8816 to 1.267
     - 0.8804 to 1.258
     - 0.8945 to 1.267
     - 0.8816 to 1.211
     - 0.8945 to 1.267
     - 0.8816 to 1.211
     - 0.8944 to 1.267
     - 0.8945 to 1.267
     - 1.9
     - 0.8877
     - 0.1462
     - 1.194
     - 6.431
     - 1.256
     - 0.7728
     - 0.07361
     - 0.0267
     - -0.0314
     - 1
     - 0.9981
     - 0.9998
     - 1.121
     - 0.9985
     - 114.7
     - 0.9943
     - 0.186
     - 1.277
     - 23.62
     - 1.42
     - 0.794
     - 0.1922
     - 0.0524
     - -0.081
     - 1
     - 1.186
     - 1.186
     - 1.258
     - 1.166
     - 117.3
     - 1.212
     - 0.193
     - 1.331
     - 52.65
     - 1.492
     - 0.949
     - 0.3809
     - 0.1
     - -0.208
     - 1
     - 1.502
     - 1.502
     - 1.446
     - 1.446
     - 121.1
   * - ff, 85 C, 1.9 V, seed 5
     - 0.8849 to 1.27
     - 0.8836 to 1.261
     - 0.8975 to 1.27
     - 0.8849 to 1.214
     - 0.8976 to 1.27
     - 0.885 to 1.214
     - 0.8975 to 1.27
     - 0.8975 to 1.27
     - 1.9
     - 0.8909
     - 0.1498
     - 0.9065
     - 6.286
     - 1.209
     - 0.7821
     - 0.0693
     - 0.0312
     - -0.0334
     - 1
     - 1.011
     - 1.011
     - 1.123
     - 1.008
     - 113.6
     - 0.9974
     - 0.191
     - 1.07
     - 23.53
     - 1.362
     - 0.814
     - 0.1959
     - 0.0632
     - -0.089
     - 1
     - 1.198
     - 1.199
     - 1.255
     - 1.175
     - 116.1
     - 1.214
     - 0.2
     - 0.98
     - 52.44
     - 1.43
     - 0.954
     - 0.3822
     - 0.116
     - -0.225
     - 1
     - 1.514
     - 1.515
     - 1.447
     - 1.455
     - 119.9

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
     - 4.57e-09 to 1.8
     - 3.025 to 6.105
     - 6
     - 1
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.3809 to 0.556
     - 0.01411 to 0.02421
     - 0.000124 to 0.00017
     - -1.091 to -0.4272
     - 168.3
     - 8.164
   * - tt, 27 C, 1.8 V, seed 2
     - 4.899e-09 to 1.8
     - 3.285 to 6.475
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.4009 to 0.594
     - 0.02108 to 0.04299
     - 7.2e-05 to 0.000144
     - 0.2319 to 0.271
     - 163.8
     - 8.552
   * - tt, 27 C, 1.8 V, seed 3
     - 4.69e-09 to 1.8
     - 3.265 to 10.14
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.3854 to 0.596
     - 0.01554 to 0.02551
     - -1.7e-06 to 8.7e-05
     - 1.003 to 1.892
     - 166
     - 8.376
   * - tt, 27 C, 1.8 V, seed 4
     - 4.552e-09 to 1.8
     - 3.555 to 7.575
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009999 to 0.001
     - 0.3813 to 0.577
     - 0.0158 to 0.03349
     - -6.35e-05 to -3.97e-05
     - 0.5884 to 0.6323
     - 165.5
     - 8.413
   * - tt, 27 C, 1.8 V, seed 5
     - 4.669e-09 to 1.8
     - 3.855 to 7.755
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.3753 to 0.577
     - 0.01384 to 0.02968
     - -3.85e-05 to 7e-06
     - 0.6714 to 0.9106
     - 164.5
     - 8.494
   * - ss, -40 C, 1.7 V, seed 1
     - 3.059e-09 to 1.7
     - 4.165 to 60
     - 6
     - 2
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.1038 to 0.507
     - 0.002426 to 0.01911
     - 8.5e-05 to 0.000121
     - -9.998 to -0.2515
     - 133
     - 9.252
   * - ss, -40 C, 1.7 V, seed 2
     - 3.315e-09 to 1.7
     - 4.945 to 60
     - 6
     - 2
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0999 to 0.532
     - 0.001157 to 0.05345
     - 5.4e-05 to 0.000124
     - -2.151 to 0.1489
     - 130
     - 9.63
   * - ss, -40 C, 1.7 V, seed 3
     - 3.152e-09 to 1.7
     - 3.915 to 60
     - 6
     - 2
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009999 to 0.001
     - 0.0832 to 0.54
     - 0.0006373 to 0.01979
     - -5.18e-05 to 2e-05
     - -9.998 to 6.711
     - 131.7
     - 9.441
   * - ss, -40 C, 1.7 V, seed 4
     - 3.046e-09 to 1.7
     - 5.305 to 60
     - 6
     - 1
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0886 to 0.535
     - 0.0005656 to 0.04793
     - -4.72e-05 to 1.1e-05
     - -2.327 to 0.5884
     - 131.1
     - 9.495
   * - ss, -40 C, 1.7 V, seed 5
     - 3.136e-09 to 1.7
     - 5.945 to 60
     - 6
     - 2
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.0847 to 0.515
     - 0.0005996 to 0.02023
     - -5e-06 to 1.9e-05
     - 0.6323 to 9.998
     - 130.5
     - 9.567
   * - ff, 85 C, 1.9 V, seed 1
     - 1.016e-07 to 1.9
     - 2.295 to 2.445
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001 to 0.001
     - 0.001 to 0.001
     - 0.8314 to 0.839
     - 0.03172 to 0.03227
     - 0.0001933 to 0.0002042
     - -1.169 to -1.033
     - 219
     - 6.567
   * - ff, 85 C, 1.9 V, seed 2
     - 8.796e-08 to 1.9
     - 2.415 to 2.585
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.8388 to 0.853
     - 0.03956 to 0.04207
     - 0.000162 to 0.000176
     - 0.271 to 0.3149
     - 213.3
     - 6.87
   * - ff, 85 C, 1.9 V, seed 3
     - 1.01e-07 to 1.9
     - 2.425 to 2.635
     - 6
     - 3
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.001 to 0.001
     - 0.8527 to 0.89
     - 0.03238 to 0.0333
     - -6.7e-06 to 5e-06
     - 1.628 to 1.848
     - 215.9
     - 6.733
   * - ff, 85 C, 1.9 V, seed 4
     - 1.067e-07 to 1.9
     - 2.575 to 2.765
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001
     - 0.0009999 to 0.0009999
     - 0.8285 to 0.853
     - 0.03312 to 0.0358
     - -5.99e-05 to -5.41e-05
     - 0.5884 to 0.6323
     - 215.3
     - 6.76
   * - ff, 85 C, 1.9 V, seed 5
     - 9.445e-08 to 1.9
     - 2.625 to 2.815
     - 6
     - 0
     - 0.8005 to 1.3
     - 0.7995 to 1.3
     - 0.001 to 0.001
     - 0.001 to 0.001
     - 0.8317 to 0.853
     - 0.03369 to 0.03454
     - 9.1e-06 to 1.6e-05
     - 0.7495 to 0.7837
     - 214.1
     - 6.825
