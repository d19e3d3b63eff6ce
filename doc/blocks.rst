Block benches over corners and mismatch
=======================================

Written by ``python -m rapidtune.blocks peak_detector_tb strongarm_tb --corners tt,ss,ff --seeds 1-5 --jobs 3 --rst doc/blocks.rst`` on commit cbf5919 (uncommitted changes in doc/ only), Wed Dec 23 17:22:12 UTC 2026, on the schematics of the blocks. Each cell gives the figure's range over the cases that the bench prints it for.

.. list-table:: Detector, held values
   :header-rows: 1

   * - Point
     - Case
     - Level (V)
     - Settling (mV)
     - A to B (mV)
     - Slope (mV/dB)
     - Repeat (mV)
   * - tt, 27 C, 1.8 V, seed 1
     - weak
     - 0.8314
     - 0.0594
     - 0.06782
     - 2.877
     - 0.1371
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 0.8535
     - 0.0799
     - 0.05241
     - 7.324
     - 0.19
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 0.9708
     - 0.0953
     - 0.05058
     - 25.17
     - 0.2322
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 1.2
     - 0.128
     - 0.02527
     - 54.24
     - 0.234
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.8115
     - 0.0592
     - 0.07422
     - 2.794
     - 0.134
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.8335
     - 0.0784
     - 0.06401
     - 7.237
     - 0.1861
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 0.9501
     - 0.0936
     - 0.04383
     - 25.05
     - 0.2338
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 1.179
     - 0.131
     - 0.0806
     - 54.11
     - 0.233
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.8059
     - 0.0612
     - 0.09411
     - 2.842
     - 0.1371
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 0.8276
     - 0.0812
     - 0.1028
     - 7.258
     - 0.1907
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 0.9437
     - 0.0969
     - 0.109
     - 25.03
     - 0.2358
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 1.172
     - 0.13
     - 0.2021
     - 54.1
     - 0.231
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.8183
     - 0.0598
     - 0.08128
     - 2.767
     - 0.1368
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 0.8402
     - 0.0796
     - 0.1052
     - 7.181
     - 0.1913
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 0.9567
     - 0.0968
     - 0.1743
     - 24.93
     - 0.2388
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 1.185
     - 0.129
     - 0.2103
     - 53.97
     - 0.242
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.7945
     - 0.0622
     - 0.04692
     - 2.8
     - 0.1411
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.8161
     - 0.0826
     - 0.05122
     - 7.204
     - 0.197
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 0.9318
     - 0.0986
     - 0.2068
     - 24.96
     - 0.2466
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 1.159
     - 0.132
     - 0.048
     - 54.09
     - 0.238
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.7835
     - 0.0306
     - 0.03247
     - 3.683
     - 0.0873
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.8108
     - 0.0591
     - 0.05018
     - 8.558
     - 0.0894
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 0.9383
     - 0.319
     - 0.1201
     - 26.42
     - 0.1156
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 1.176
     - 0.262
     - 0.1721
     - 55.66
     - 0.204
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.7657
     - 0.0294
     - 0.01133
     - 3.649
     - 0.094
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.7928
     - 0.0503
     - 0.01095
     - 8.487
     - 0.1011
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 0.9198
     - 0.3507
     - 0.09748
     - 26.17
     - 0.1164
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 1.157
     - 0.282
     - 0.08713
     - 55.46
     - 0.215
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.7592
     - 0.0282
     - 0.00256
     - 3.61
     - 0.0837
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.7861
     - 0.0471
     - 0.02239
     - 8.458
     - 0.0918
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 0.9126
     - 0.3226
     - 0.1699
     - 26.25
     - 0.1125
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 1.149
     - 0.285
     - 0.1848
     - 55.62
     - 0.198
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.7696
     - 0.0282
     - 0.03389
     - 3.644
     - 0.0691
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.7966
     - 0.049
     - 0.02744
     - 8.485
     - 0.0731
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 0.9234
     - 0.3462
     - 0.08712
     - 26.16
     - 0.1116
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 1.16
     - 0.278
     - 0.1485
     - 55.38
     - 0.204
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.7517
     - 0.0286
     - 0.04314
     - 3.605
     - 0.0758
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.7784
     - 0.0449
     - 0.02172
     - 8.417
     - 0.0822
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 0.9047
     - 0.3271
     - 0.05329
     - 26.07
     - 0.116
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 1.141
     - 0.29
     - 0.08207
     - 55.45
     - 0.205
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 0.9238
     - 0.1334
     - 0.2098
     - 2.018
     - 0.6301
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 0.9395
     - 0.1915
     - 0.2549
     - 5.625
     - 0.7307
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 1.039
     - 0.253
     - 0.3392
     - 22.66
     - 0.873
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 1.248
     - 0.266
     - 0.0926
     - 50.25
     - 0.848
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 0.9031
     - 0.1309
     - 0.188
     - 1.824
     - 0.6661
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 0.9188
     - 0.1879
     - 0.1712
     - 5.411
     - 0.7843
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 1.017
     - 0.25
     - 0.06953
     - 22.46
     - 0.942
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 1.227
     - 0.26
     - 0.1366
     - 50.25
     - 0.935
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 0.8971
     - 0.1331
     - 0.4394
     - 2.096
     - 0.626
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 0.9125
     - 0.1915
     - 0.4107
     - 5.622
     - 0.7197
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 1.011
     - 0.256
     - 0.1937
     - 22.4
     - 0.861
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 1.219
     - 0.267
     - 0.4522
     - 50.4
     - 0.833
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 0.912
     - 0.1312
     - 0.004733
     - 1.887
     - 0.5876
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 0.9275
     - 0.1897
     - 0.00092
     - 5.43
     - 0.6772
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 1.026
     - 0.254
     - 0.0388
     - 22.36
     - 0.8
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 1.235
     - 0.268
     - 0.04633
     - 49.98
     - 0.77
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.8828
     - 0.1337
     - 0.2346
     - 1.985
     - 0.6386
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 0.8981
     - 0.1927
     - 0.2407
     - 5.52
     - 0.742
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 0.996
     - 0.259
     - 0.2325
     - 22.39
     - 0.8903
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 1.204
     - 0.271
     - 0.1859
     - 50.3
     - 0.879

.. list-table:: Detector, kickback and droop
   :header-rows: 1

   * - Point
     - Case
     - Kick common (mV)
     - Kick differential (mV)
     - Kick residual (mV)
     - Droop (mV)
     - 2 dB decision right
   * - tt, 27 C, 1.8 V, seed 1
     - weak
     - 0.2393
     - 0.0185
     - 0.0001
     - -0.0095
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 0.2463
     - 0.02639
     - 0.0002
     - -0.0157
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 0.2561
     - 0.05641
     - 0.0009
     - -0.0243
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 0.261
     - 0.093
     - 0.001
     - -0.039
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.2552
     - 0.01137
     - 0.0001
     - 0.0035
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.2655
     - 0.02053
     - 0.0001
     - -0.0038
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 0.2782
     - 0.05227
     - 0.001
     - -0.0119
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 0.28
     - 0.0893
     - 0.002
     - -0.027
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.2256
     - 0.02019
     - 0.0001
     - -0.0151
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 0.235
     - 0.03119
     - 0.0001
     - -0.0226
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 0.2487
     - 0.06487
     - 0.0009
     - -0.0293
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 0.253
     - 0.097
     - 0.002
     - -0.043
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.2686
     - 0.01809
     - 0.0001
     - -0.0137
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 0.2789
     - 0.02579
     - 0.0001
     - -0.021
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 0.2904
     - 0.05523
     - 0.001
     - -0.0276
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 0.291
     - 0.0881
     - 0.002
     - -0.04
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.2382
     - 0.01038
     - 0.0002
     - -0.0112
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.2506
     - 0.02007
     - 0.0001
     - -0.0197
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 0.2672
     - 0.05254
     - 0.0008
     - -0.026
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 0.269
     - 0.0908
     - 0.001
     - -0.039
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.1039
     - 0.02155
     - 0.0002
     - -0.0147
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.1124
     - 0.03454
     - 0.0002
     - -0.0224
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 0.1185
     - 0.07203
     - 0.0001
     - -0.0271
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 0.118
     - 0.1068
     - 0.001
     - -0.043
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.1098
     - 0.02123
     - 0.0003
     - -0.0081
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.1229
     - 0.03475
     - 0.0003
     - -0.0169
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 0.1326
     - 0.0718
     - 0.0001
     - -0.0184
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 0.125
     - 0.1091
     - 0.001
     - -0.035
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.1071
     - 0.01721
     - 0.0003
     - -0.0215
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.1083
     - 0.02685
     - 0.0003
     - -0.0319
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 0.1195
     - 0.0637
     - 0.0001
     - -0.0327
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 0.133
     - 0.1116
     - 0.001
     - -0.046
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.1183
     - 0.02461
     - 0.0002
     - -0.0218
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.1321
     - 0.03781
     - 0.0002
     - -0.0312
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 0.1414
     - 0.07151
     - 0.0001
     - -0.0302
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 0.131
     - 0.107
     - 0.001
     - -0.042
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.0981
     - 0.01767
     - 0.0003
     - -0.0207
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.113
     - 0.03172
     - 0.0003
     - -0.032
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 0.1241
     - 0.07138
     - 0.0001
     - -0.0293
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 0.114
     - 0.1072
     - 0.001
     - -0.042
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 0.4355
     - 0.02607
     - 0.0007
     - -0.0088
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 0.4369
     - 0.03346
     - 0.0017
     - -0.012
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 0.434
     - 0.05502
     - 0.005
     - -0.022
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 0.427
     - 0.05057
     - 0.008
     - -0.036
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 0.4748
     - 0.03919
     - 0.0014
     - 0.0071
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 0.4767
     - 0.05036
     - 0.0026
     - 0.0031
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 0.4726
     - 0.08724
     - 0.0076
     - -0.009
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 0.461
     - 0.0689
     - 0.013
     - -0.023
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 0.4272
     - 0.02563
     - 0.0006
     - -0.0126
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 0.4297
     - 0.0336
     - 0.0015
     - -0.0166
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 0.429
     - 0.05789
     - 0.0054
     - -0.027
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 0.42
     - 0.0507
     - 0.008
     - -0.038
     - 1
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 0.5021
     - 0.03607
     - 0.0005
     - -0.0108
     - 0
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 0.5022
     - 0.04825
     - 0.002
     - -0.0144
     - 1
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 0.496
     - 0.09541
     - 0.009
     - -0.024
     - 1
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 0.483
     - 0.0939
     - 0.015
     - -0.037
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.454
     - 0.03224
     - 0.0007
     - -0.0071
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 0.457
     - 0.04205
     - 0.002
     - -0.0119
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 0.4563
     - 0.07623
     - 0.0066
     - -0.023
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 0.443
     - 0.0598
     - 0.01
     - -0.036
     - 1

.. list-table:: Detector, follower voltages
   :header-rows: 1

   * - Point
     - Case
     - Vgs max (V)
     - Vgd max (V)
     - Vds max (V)
     - Vgs after done (V)
   * - tt, 27 C, 1.8 V, seed 1
     - weak
     - 0.9622
     - 0.9622
     - 1.026
     - 0.9678
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 1.015
     - 1.015
     - 1.067
     - 1.015
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 1.203
     - 1.203
     - 1.197
     - 1.183
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 1.519
     - 1.519
     - 1.312
     - 1.466
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.942
     - 0.942
     - 1.056
     - 0.9482
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.9944
     - 0.9943
     - 1.1
     - 0.9951
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 1.183
     - 1.183
     - 1.218
     - 1.164
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 1.499
     - 1.499
     - 1.317
     - 1.447
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.9504
     - 0.9504
     - 1.06
     - 0.9557
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 1.003
     - 1.003
     - 1.105
     - 1.003
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 1.191
     - 1.191
     - 1.222
     - 1.171
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 1.507
     - 1.507
     - 1.314
     - 1.454
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.9621
     - 0.9621
     - 1.047
     - 0.9671
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 1.014
     - 1.014
     - 1.091
     - 1.014
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 1.203
     - 1.203
     - 1.209
     - 1.183
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 1.519
     - 1.519
     - 1.314
     - 1.465
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.9291
     - 0.9291
     - 1.068
     - 0.9355
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.9815
     - 0.9814
     - 1.113
     - 0.9824
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 1.17
     - 1.17
     - 1.233
     - 1.151
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 1.486
     - 1.486
     - 1.319
     - 1.434
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.9418
     - 0.9393
     - 1.004
     - 0.9489
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.9913
     - 0.9912
     - 1.037
     - 0.996
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 1.178
     - 1.178
     - 1.134
     - 1.166
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 1.489
     - 1.489
     - 1.148
     - 1.45
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.9291
     - 0.9214
     - 1.008
     - 0.9318
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.9733
     - 0.9733
     - 1.043
     - 0.9789
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 1.16
     - 1.16
     - 1.139
     - 1.149
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 1.471
     - 1.471
     - 1.152
     - 1.434
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.9398
     - 0.9295
     - 1.02
     - 0.9384
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.9813
     - 0.9813
     - 1.053
     - 0.9855
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 1.168
     - 1.168
     - 1.14
     - 1.156
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 1.478
     - 1.478
     - 1.149
     - 1.44
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.9462
     - 0.9387
     - 1.012
     - 0.9474
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.9907
     - 0.9907
     - 1.045
     - 0.9945
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 1.178
     - 1.178
     - 1.139
     - 1.165
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 1.488
     - 1.488
     - 1.15
     - 1.449
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.9226
     - 0.9121
     - 1.029
     - 0.9227
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.9639
     - 0.9639
     - 1.063
     - 0.9698
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 1.15
     - 1.15
     - 1.143
     - 1.14
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 1.458
     - 1.458
     - 1.151
     - 1.424
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 1.018
     - 1.017
     - 1.004
     - 1.014
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 1.07
     - 1.07
     - 1.045
     - 1.061
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 1.257
     - 1.257
     - 1.192
     - 1.228
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 1.571
     - 1.571
     - 1.41
     - 1.508
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 0.9956
     - 0.9958
     - 1.018
     - 0.9934
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 1.047
     - 1.047
     - 1.063
     - 1.04
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 1.233
     - 1.234
     - 1.212
     - 1.207
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 1.547
     - 1.548
     - 1.418
     - 1.487
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 1.003
     - 1.003
     - 1.026
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 1.055
     - 1.055
     - 1.07
     - 1.047
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 1.241
     - 1.242
     - 1.216
     - 1.214
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 1.555
     - 1.555
     - 1.418
     - 1.494
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 1.019
     - 1.018
     - 1.014
     - 1.015
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 1.07
     - 1.07
     - 1.057
     - 1.061
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 1.256
     - 1.257
     - 1.204
     - 1.229
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 1.57
     - 1.571
     - 1.415
     - 1.509
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.9801
     - 0.9798
     - 1.041
     - 0.9763
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 1.032
     - 1.032
     - 1.083
     - 1.023
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 1.218
     - 1.219
     - 1.224
     - 1.19
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 1.532
     - 1.532
     - 1.428
     - 1.47

.. list-table:: Detector, bias
   :header-rows: 1

   * - Point
     - Case
     - Current (uA)
     - Gate under vdd (V)
     - Comparator sink (V)
     - Replica sink (V)
     - Replica source (V)
     - Floor source (V)
     - Sink (V)
   * - tt, 27 C, 1.8 V, seed 1
     - weak
     - 296.2
     - 0.3022
     - 0.572
     - 0.573
     - 0.1525
     - 0.8884
     - 0.7176
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 297.1
     - 0.3015
     - 0.5719
     - 0.5725
     - 0.1519
     - 0.8777
     - 0.7258
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 300.8
     - 0.299
     - 0.5718
     - 0.5714
     - 0.1497
     - 0.8426
     - 0.7785
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 306.3
     - 0.2953
     - 0.5717
     - 0.5711
     - 0.1465
     - 0.8216
     - 0.8143
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 308.4
     - 0.3261
     - 0.5647
     - 0.5813
     - 0.1798
     - 0.9017
     - 0.7022
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 309.4
     - 0.3255
     - 0.5646
     - 0.5809
     - 0.1792
     - 0.8906
     - 0.7108
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 313.5
     - 0.3229
     - 0.5645
     - 0.5797
     - 0.1769
     - 0.8503
     - 0.77
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 319.2
     - 0.3191
     - 0.5644
     - 0.5793
     - 0.1737
     - 0.8263
     - 0.8168
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 291.8
     - 0.3145
     - 0.572
     - 0.5738
     - 0.1674
     - 0.901
     - 0.6965
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 292.7
     - 0.3138
     - 0.5719
     - 0.5734
     - 0.1668
     - 0.8899
     - 0.705
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 296.7
     - 0.3113
     - 0.5718
     - 0.5721
     - 0.1645
     - 0.85
     - 0.7648
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 302.3
     - 0.3075
     - 0.5717
     - 0.5716
     - 0.1612
     - 0.8278
     - 0.8139
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 328.8
     - 0.3035
     - 0.5556
     - 0.5744
     - 0.1534
     - 0.8939
     - 0.7079
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 329.8
     - 0.3028
     - 0.5555
     - 0.5739
     - 0.1528
     - 0.8834
     - 0.7163
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 334.1
     - 0.3003
     - 0.5554
     - 0.5727
     - 0.1505
     - 0.8458
     - 0.7741
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 339.9
     - 0.2965
     - 0.5553
     - 0.5723
     - 0.1473
     - 0.8244
     - 0.819
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 303.3
     - 0.3399
     - 0.5681
     - 0.5821
     - 0.1963
     - 0.9135
     - 0.6873
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 304.4
     - 0.3393
     - 0.5679
     - 0.5816
     - 0.1957
     - 0.9023
     - 0.6959
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 308.7
     - 0.3367
     - 0.5678
     - 0.5803
     - 0.1933
     - 0.8612
     - 0.7589
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 314.5
     - 0.3328
     - 0.5677
     - 0.5797
     - 0.19
     - 0.8385
     - 0.8166
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 179.5
     - 0.1763
     - 0.4201
     - 0.4214
     - 0.07048
     - 0.8583
     - 0.6707
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 180.6
     - 0.1758
     - 0.42
     - 0.4212
     - 0.0701
     - 0.8498
     - 0.6776
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 184.3
     - 0.1739
     - 0.4199
     - 0.4209
     - 0.06868
     - 0.8367
     - 0.6948
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 189.9
     - 0.1711
     - 0.4197
     - 0.4207
     - 0.06626
     - 0.8282
     - 0.7069
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 187.9
     - 0.1976
     - 0.4139
     - 0.4286
     - 0.0945
     - 0.8687
     - 0.6639
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 189.1
     - 0.1971
     - 0.4138
     - 0.4284
     - 0.09411
     - 0.8577
     - 0.673
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 193.1
     - 0.1952
     - 0.4137
     - 0.428
     - 0.09258
     - 0.8411
     - 0.6974
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 198.9
     - 0.1924
     - 0.4137
     - 0.4278
     - 0.09013
     - 0.8324
     - 0.7106
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 175.4
     - 0.187
     - 0.4204
     - 0.4222
     - 0.08357
     - 0.8694
     - 0.6587
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 176.6
     - 0.1865
     - 0.4203
     - 0.422
     - 0.08317
     - 0.8584
     - 0.6682
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 180.5
     - 0.1846
     - 0.4202
     - 0.4215
     - 0.08172
     - 0.8429
     - 0.6946
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 186.1
     - 0.1818
     - 0.4201
     - 0.4212
     - 0.07933
     - 0.8343
     - 0.7081
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 202.8
     - 0.1784
     - 0.4062
     - 0.4229
     - 0.07213
     - 0.8637
     - 0.6666
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 204.1
     - 0.1778
     - 0.4061
     - 0.4227
     - 0.07173
     - 0.8539
     - 0.6755
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 208.2
     - 0.1759
     - 0.406
     - 0.4223
     - 0.0703
     - 0.8398
     - 0.6994
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 214.1
     - 0.1731
     - 0.4059
     - 0.422
     - 0.06796
     - 0.8313
     - 0.7125
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 186.2
     - 0.2077
     - 0.4159
     - 0.4289
     - 0.1068
     - 0.8791
     - 0.6552
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 187.5
     - 0.2072
     - 0.4158
     - 0.4287
     - 0.1064
     - 0.8679
     - 0.6656
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 191.8
     - 0.2052
     - 0.4157
     - 0.4281
     - 0.1048
     - 0.8521
     - 0.6971
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 197.5
     - 0.2023
     - 0.4155
     - 0.4278
     - 0.1024
     - 0.8435
     - 0.7116
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 477.9
     - 0.3828
     - 0.6988
     - 0.6974
     - 0.1849
     - 0.8916
     - 0.7783
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 478.4
     - 0.3821
     - 0.6987
     - 0.6968
     - 0.1841
     - 0.8835
     - 0.7813
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 481.8
     - 0.3792
     - 0.6986
     - 0.695
     - 0.1814
     - 0.8481
     - 0.8303
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 487.3
     - 0.3745
     - 0.6984
     - 0.6941
     - 0.1772
     - 0.8086
     - 0.9018
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 494.9
     - 0.4082
     - 0.6903
     - 0.7065
     - 0.2141
     - 0.9057
     - 0.7616
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 495.6
     - 0.4075
     - 0.6902
     - 0.7059
     - 0.2133
     - 0.8974
     - 0.7647
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 499.2
     - 0.4046
     - 0.6901
     - 0.7041
     - 0.2105
     - 0.8593
     - 0.8158
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 505.1
     - 0.3999
     - 0.6899
     - 0.703
     - 0.2063
     - 0.8148
     - 0.9002
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 472.8
     - 0.3972
     - 0.6988
     - 0.6983
     - 0.202
     - 0.9044
     - 0.755
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 473.4
     - 0.3965
     - 0.6988
     - 0.6977
     - 0.2013
     - 0.896
     - 0.7579
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 476.9
     - 0.3936
     - 0.6987
     - 0.6958
     - 0.1984
     - 0.8579
     - 0.8093
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 482.6
     - 0.3888
     - 0.6984
     - 0.6947
     - 0.1941
     - 0.815
     - 0.896
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 522.2
     - 0.3829
     - 0.6802
     - 0.6984
     - 0.1844
     - 0.8964
     - 0.7687
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 522.8
     - 0.3822
     - 0.6802
     - 0.6978
     - 0.1836
     - 0.8882
     - 0.7716
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 526.5
     - 0.3793
     - 0.6801
     - 0.696
     - 0.1808
     - 0.8517
     - 0.8221
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 532.6
     - 0.3745
     - 0.6799
     - 0.695
     - 0.1765
     - 0.811
     - 0.9034
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 485.7
     - 0.4264
     - 0.695
     - 0.7077
     - 0.2355
     - 0.9188
     - 0.7434
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 486.4
     - 0.4257
     - 0.6949
     - 0.7071
     - 0.2347
     - 0.9102
     - 0.7462
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 490
     - 0.4227
     - 0.6948
     - 0.7052
     - 0.2318
     - 0.8713
     - 0.7988
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 496.1
     - 0.4179
     - 0.6946
     - 0.7039
     - 0.2273
     - 0.8274
     - 0.8943

.. list-table:: Comparator, held inputs
   :header-rows: 1

   * - Point
     - Decision (ns)
     - Cases
     - Wrong
     - Offset (mV)
     - Noise (uV rms)
     - Gain
   * - tt, 27 C, 1.8 V, seed 1
     - 2.265 to 2.275
     - 6
     - 3
     - -1.951 to -1.946
     - 157.3
     - 4.707
   * - tt, 27 C, 1.8 V, seed 2
     - 2.985 to 3.025
     - 6
     - 3
     - 1.15 to 1.189
     - 155.4
     - 4.822
   * - tt, 27 C, 1.8 V, seed 3
     - 2.175
     - 6
     - 3
     - -4.768 to -4.597
     - 156.2
     - 4.778
   * - tt, 27 C, 1.8 V, seed 4
     - 2.775 to 2.865
     - 6
     - 0
     - 0.5835 to 0.7105
     - 158.7
     - 4.632
   * - tt, 27 C, 1.8 V, seed 5
     - 3.085 to 3.165
     - 6
     - 0
     - 0.7446 to 0.8081
     - 159.5
     - 4.585
   * - ss, -40 C, 1.7 V, seed 1
     - 3.985 to 4.055
     - 6
     - 3
     - -2.229 to -2.209
     - 128.3
     - 4.274
   * - ss, -40 C, 1.7 V, seed 2
     - 6.995 to 7.125
     - 6
     - 3
     - 1.516 to 1.589
     - 126.5
     - 4.392
   * - ss, -40 C, 1.7 V, seed 3
     - 3.505
     - 6
     - 3
     - -8.948 to -8.494
     - 127.4
     - 4.335
   * - ss, -40 C, 1.7 V, seed 4
     - 5.215 to 5.385
     - 6
     - 3
     - 2.571 to 2.849
     - 130
     - 4.153
   * - ss, -40 C, 1.7 V, seed 5
     - 7.955 to 8.415
     - 6
     - 0
     - 0.437 to 0.5298
     - 130.9
     - 4.089
   * - ff, 85 C, 1.9 V, seed 1
     - 1.715 to 1.915
     - 6
     - 3
     - -2.332 to -2.053
     - 183.7
     - 4.95
   * - ff, 85 C, 1.9 V, seed 2
     - 2.035 to 2.185
     - 6
     - 3
     - 1.13 to 1.946
     - 182.2
     - 4.996
   * - ff, 85 C, 1.9 V, seed 3
     - 1.715
     - 6
     - 3
     - -3.074 to -2.332
     - 182.8
     - 4.982
   * - ff, 85 C, 1.9 V, seed 4
     - 1.825 to 2.065
     - 6
     - 1
     - -0.3882 to 1.545
     - 184.7
     - 4.925
   * - ff, 85 C, 1.9 V, seed 5
     - 2.105 to 2.125
     - 6
     - 1
     - 0.6519 to 1.506
     - 185.3
     - 4.9

.. list-table:: Comparator, kickback
   :header-rows: 1

   * - Point
     - Common (mV)
     - Differential (mV)
     - Residual (mV)
   * - tt, 27 C, 1.8 V, seed 1
     - 0.2733 to 0.302
     - 0.01776 to 0.01799
     - -6e-07
   * - tt, 27 C, 1.8 V, seed 2
     - 0.2769 to 0.304
     - 0.008773 to 0.008831
     - -1e-07
   * - tt, 27 C, 1.8 V, seed 3
     - 0.2656 to 0.29
     - 0.006378 to 0.006459
     - -2e-07 to -1e-07
   * - tt, 27 C, 1.8 V, seed 4
     - 0.2582 to 0.286
     - 0.006031 to 0.006139
     - -6e-07 to -5e-07
   * - tt, 27 C, 1.8 V, seed 5
     - 0.282 to 0.307
     - 0.01632 to 0.01723
     - -2e-07 to -1e-07
   * - ss, -40 C, 1.7 V, seed 1
     - 0.1806 to 0.202
     - 0.02055 to 0.02102
     - -2e-07 to -1e-07
   * - ss, -40 C, 1.7 V, seed 2
     - 0.184 to 0.204
     - 0.008839 to 0.009221
     - 1e-07
   * - ss, -40 C, 1.7 V, seed 3
     - 0.1784 to 0.195
     - 0.006713 to 0.006859
     - -1e-07 to 0
   * - ss, -40 C, 1.7 V, seed 4
     - 0.1739 to 0.193
     - 0.01178 to 0.01188
     - -2e-07
   * - ss, -40 C, 1.7 V, seed 5
     - 0.1919 to 0.21
     - 0.02077 to 0.02178
     - -2e-07 to -1e-07
   * - ff, 85 C, 1.9 V, seed 1
     - 0.444 to 0.7466
     - 0.01555 to 0.07143
     - -0.0001501 to 0
   * - ff, 85 C, 1.9 V, seed 2
     - 0.457 to 0.6368
     - 0.009284 to 0.05302
     - -1.07e-05 to -1e-07
   * - ff, 85 C, 1.9 V, seed 3
     - 0.432 to 0.4454
     - 0.008363 to 0.02677
     - -9e-07 to 2e-07
   * - ff, 85 C, 1.9 V, seed 4
     - 0.431 to 0.5451
     - 0.009305 to 0.04396
     - -6.62e-05 to -1e-07
   * - ff, 85 C, 1.9 V, seed 5
     - 0.456 to 0.5027
     - 0.01647 to 0.03361
     - -1.29e-05 to 4e-07

.. list-table:: Comparator, calibration sequence
   :header-rows: 1

   * - Point
     - Residual at compare (mV)
     - Error at the holds (mV)
     - Flips
   * - tt, 27 C, 1.8 V, seed 1
     - -0.01848 to 0.01999
     - -0.003885 to 0.003676
     - 0
   * - tt, 27 C, 1.8 V, seed 2
     - -0.04298 to 0.006331
     - -0.001266 to 0.008823
     - 0
   * - tt, 27 C, 1.8 V, seed 3
     - -0.06988 to 0.002409
     - -0.0005452 to 0.01632
     - 0
   * - tt, 27 C, 1.8 V, seed 4
     - -0.01976 to 0.01493
     - -0.003053 to 0.004155
     - 0
   * - tt, 27 C, 1.8 V, seed 5
     - -0.03649 to 0.01585
     - -0.003375 to 0.008009
     - 0
   * - ss, -40 C, 1.7 V, seed 1
     - -0.02262 to 0.07924
     - -0.01699 to 0.004851
     - 0
   * - ss, -40 C, 1.7 V, seed 2
     - -0.1008 to 0.013
     - -0.002783 to 0.02257
     - 0
   * - ss, -40 C, 1.7 V, seed 3
     - -0.1164 to 0.01268
     - -0.003249 to 0.03112
     - 0
   * - ss, -40 C, 1.7 V, seed 4
     - -0.02265 to 0.08631
     - -0.02001 to 0.00525
     - 0
   * - ss, -40 C, 1.7 V, seed 5
     - -0.0583 to 0.0528
     - -0.01304 to 0.0144
     - 0
   * - ff, 85 C, 1.9 V, seed 1
     - -0.2476 to 0.5265
     - -0.2871 to 0.135
     - 0
   * - ff, 85 C, 1.9 V, seed 2
     - -0.5461 to -0.007554
     - 0.001453 to 0.2202
     - 0
   * - ff, 85 C, 1.9 V, seed 3
     - -0.141 to -0.01414
     - 0.00338 to 0.03368
     - 0
   * - ff, 85 C, 1.9 V, seed 4
     - -0.1332 to 0.2951
     - -0.1011 to 0.04564
     - 0
   * - ff, 85 C, 1.9 V, seed 5
     - -0.144 to 0.113
     - -0.03092 to 0.03942
     - 0

.. list-table:: Comparator, bias
   :header-rows: 1

   * - Point
     - Tail (V)
     - Sink source (V)
     - Sink A (V)
     - Sink B (V)
   * - tt, 27 C, 1.8 V, seed 1
     - 0.2916
     - 1.017
     - 0.104
     - 0.1023
   * - tt, 27 C, 1.8 V, seed 2
     - 0.2956
     - 1.025
     - 0.1084
     - 0.1089
   * - tt, 27 C, 1.8 V, seed 3
     - 0.3141
     - 1.042
     - 0.1215
     - 0.122
   * - tt, 27 C, 1.8 V, seed 4
     - 0.3004
     - 1.026
     - 0.1107
     - 0.1094
   * - tt, 27 C, 1.8 V, seed 5
     - 0.303
     - 1.038
     - 0.1206
     - 0.1194
   * - ss, -40 C, 1.7 V, seed 1
     - 0.156
     - 0.9304
     - 0.1135
     - 0.1115
   * - ss, -40 C, 1.7 V, seed 2
     - 0.1591
     - 0.938
     - 0.1174
     - 0.1177
   * - ss, -40 C, 1.7 V, seed 3
     - 0.1746
     - 0.9526
     - 0.1289
     - 0.129
   * - ss, -40 C, 1.7 V, seed 4
     - 0.1635
     - 0.9387
     - 0.1194
     - 0.1179
   * - ss, -40 C, 1.7 V, seed 5
     - 0.1653
     - 0.95
     - 0.1291
     - 0.1276
   * - ff, 85 C, 1.9 V, seed 1
     - 0.408
     - 1.08
     - 0.0745
     - 0.0726
   * - ff, 85 C, 1.9 V, seed 2
     - 0.4127
     - 1.089
     - 0.07952
     - 0.07997
   * - ff, 85 C, 1.9 V, seed 3
     - 0.4337
     - 1.107
     - 0.09468
     - 0.09486
   * - ff, 85 C, 1.9 V, seed 4
     - 0.418
     - 1.09
     - 0.08222
     - 0.08071
   * - ff, 85 C, 1.9 V, seed 5
     - 0.421
     - 1.102
     - 0.09262
     - 0.09114
