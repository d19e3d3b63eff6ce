Block benches over corners and mismatch
=======================================

Written by ``python -m rapidtune.blocks peak_detector_tb strongarm_tb --corners tt,ss,ff --seeds 1-5 --jobs 3 --rst doc/blocks.rst`` on commit c5de9fe with uncommitted changes, Wed Dec 23 19:32:18 UTC 2026, on the schematics of the blocks. Each cell gives the figure's range over the cases that the bench prints it for.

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
     - 0.0701
     - 0.07085
     - 2.883
     - 0.1458
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 0.8535
     - 0.0925
     - 0.05316
     - 7.333
     - 0.2029
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 0.9709
     - 0.1082
     - 0.04322
     - 25.19
     - 0.2547
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 1.2
     - 0.137
     - 0.0028
     - 54.28
     - 0.281
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.8114
     - 0.0698
     - 0.08063
     - 2.794
     - 0.1415
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.8334
     - 0.0921
     - 0.07185
     - 7.241
     - 0.198
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 0.9502
     - 0.1066
     - 0.03191
     - 25.07
     - 0.258
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 1.179
     - 0.138
     - 0.1199
     - 54.13
     - 0.284
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.8058
     - 0.072
     - 0.1015
     - 2.848
     - 0.144
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 0.8275
     - 0.0951
     - 0.1085
     - 7.268
     - 0.2026
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 0.9437
     - 0.1099
     - 0.1064
     - 25.06
     - 0.2585
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 1.172
     - 0.138
     - 0.1846
     - 54.14
     - 0.275
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.8183
     - 0.0707
     - 0.08616
     - 2.768
     - 0.146
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 0.8401
     - 0.0935
     - 0.1133
     - 7.184
     - 0.205
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 0.9568
     - 0.1098
     - 0.1948
     - 24.94
     - 0.264
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 1.185
     - 0.136
     - 0.2537
     - 53.99
     - 0.298
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.7944
     - 0.0731
     - 0.05147
     - 2.805
     - 0.1473
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.8161
     - 0.0967
     - 0.05391
     - 7.212
     - 0.2083
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 0.9318
     - 0.1131
     - 0.2085
     - 24.98
     - 0.27
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 1.16
     - 0.139
     - 0.0218
     - 54.12
     - 0.284
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.7835
     - 0.0314
     - 0.03719
     - 3.688
     - 0.099
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.8108
     - 0.0554
     - 0.05313
     - 8.568
     - 0.0953
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 0.9385
     - 0.2779
     - 0.1149
     - 26.46
     - 0.1137
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 1.177
     - 0.234
     - 0.1583
     - 55.78
     - 0.188
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.7656
     - 0.0314
     - 0.01581
     - 3.652
     - 0.1131
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.7928
     - 0.0495
     - 0.01049
     - 8.495
     - 0.1121
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 0.92
     - 0.3055
     - 0.1014
     - 26.21
     - 0.1076
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 1.157
     - 0.252
     - 0.1033
     - 55.57
     - 0.196
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.7591
     - 0.0307
     - 0.002853
     - 3.613
     - 0.1035
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.786
     - 0.047
     - 0.02591
     - 8.466
     - 0.1042
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 0.9128
     - 0.2813
     - 0.1615
     - 26.29
     - 0.1063
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 1.15
     - 0.253
     - 0.1683
     - 55.73
     - 0.184
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.7695
     - 0.0301
     - 0.04046
     - 3.648
     - 0.0852
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.7966
     - 0.0479
     - 0.03063
     - 8.494
     - 0.081
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 0.9236
     - 0.2995
     - 0.09135
     - 26.2
     - 0.1092
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 1.161
     - 0.247
     - 0.1697
     - 55.49
     - 0.186
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.7516
     - 0.0316
     - 0.05308
     - 3.609
     - 0.0988
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.7784
     - 0.046
     - 0.02777
     - 8.426
     - 0.0969
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 0.9048
     - 0.2849
     - 0.05233
     - 26.11
     - 0.1046
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 1.141
     - 0.258
     - 0.06767
     - 55.55
     - 0.191
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 0.9238
     - 0.1531
     - 0.08903
     - 2.025
     - 0.3032
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 0.9396
     - 0.2201
     - 0.1339
     - 5.639
     - 0.4542
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 1.039
     - 0.294
     - 0.2071
     - 22.7
     - 0.667
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 1.249
     - 0.318
     - 0.0158
     - 50.31
     - 0.657
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 0.9031
     - 0.1506
     - 0.3266
     - 1.822
     - 0.3075
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 0.9187
     - 0.2164
     - 0.3102
     - 5.418
     - 0.4587
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 1.018
     - 0.289
     - 0.06153
     - 22.5
     - 0.664
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 1.227
     - 0.309
     - 0.3062
     - 50.34
     - 0.77
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 0.8971
     - 0.1528
     - 0.3305
     - 2.11
     - 0.3171
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 0.9126
     - 0.2201
     - 0.2976
     - 5.64
     - 0.4809
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 1.011
     - 0.294
     - 0.05613
     - 22.43
     - 0.708
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 1.22
     - 0.319
     - 0.3639
     - 50.47
     - 0.704
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 0.9119
     - 0.153
     - 0.1197
     - 1.89
     - 0.3148
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 0.9274
     - 0.2203
     - 0.126
     - 5.442
     - 0.4742
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 1.026
     - 0.295
     - 0.1651
     - 22.42
     - 0.686
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 1.235
     - 0.312
     - 0.1961
     - 50.11
     - 0.788
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.8827
     - 0.1538
     - 0.1159
     - 1.993
     - 0.3082
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 0.8981
     - 0.2219
     - 0.1203
     - 5.535
     - 0.4644
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 0.9961
     - 0.299
     - 0.103
     - 22.43
     - 0.6748
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 1.205
     - 0.322
     - 0.0552
     - 50.37
     - 0.734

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
     - 0.1629
     - 0.007722
     - 0.0003
     - -0.0035
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 0.1644
     - 0.00978
     - 0.0007
     - -0.0047
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 0.159
     - 0.0169
     - 0.0019
     - -0.0064
     - 1
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 0.149
     - 0.0313
     - 0.003
     - -0.009
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.1792
     - 0.01227
     - 0.0006
     - 0.0043
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.1817
     - 0.01544
     - 0.0014
     - 0.0028
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 0.1765
     - 0.01995
     - 0.0031
     - 0.0006
     - 1
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 0.159
     - 0.0255
     - 0.003
     - -0.004
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.1582
     - 0.007741
     - 0.0001
     - -0.0065
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 0.1611
     - 0.00968
     - 0.0006
     - -0.0081
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 0.1578
     - 0.01869
     - 0.0019
     - -0.0089
     - 1
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 0.147
     - 0.0326
     - 0.002
     - -0.012
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.1875
     - 0.01247
     - 0.0004
     - -0.0054
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 0.1887
     - 0.01694
     - 0.0012
     - -0.0067
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 0.1826
     - 0.02634
     - 0.0034
     - -0.007
     - 1
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 0.163
     - 0.0233
     - 0.004
     - -0.009
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.1685
     - 0.009398
     - 0.0002
     - -0.0035
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.1723
     - 0.01188
     - 0.0007
     - -0.0053
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 0.1685
     - 0.01552
     - 0.0024
     - -0.0062
     - 1
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 0.154
     - 0.0277
     - 0.003
     - -0.009
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.0813
     - 0.006313
     - 0.0001
     - -0.0051
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.0861
     - 0.01092
     - 0.0002
     - -0.007
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 0.0876
     - 0.03071
     - 0.0002
     - -0.0074
     - 1
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 0.082
     - 0.0463
     - 0.002
     - -0.012
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.0869
     - 0.01068
     - 0.0003
     - 0.0005
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.0947
     - 0.01725
     - 0.0002
     - -0.0014
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 0.0973
     - 0.03181
     - 0.0001
     - -0.0014
     - 1
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 0.089
     - 0.0445
     - 0.001
     - -0.008
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.0728
     - 0.01203
     - 0.0003
     - -0.0088
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.08
     - 0.01902
     - 0.0002
     - -0.0115
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 0.0838
     - 0.0333
     - 0.0001
     - -0.0102
     - 1
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 0.077
     - 0.0477
     - 0.001
     - -0.014
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.09
     - 0.009649
     - 0.0002
     - -0.0081
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.0977
     - 0.01605
     - 0.0002
     - -0.0103
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 0.0992
     - 0.02948
     - 0.0001
     - -0.0087
     - 1
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 0.089
     - 0.0434
     - 0.001
     - -0.012
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.0779
     - 0.007164
     - 0.0003
     - -0.0072
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.087
     - 0.01393
     - 0.0003
     - -0.0099
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 0.0911
     - 0.03236
     - 0.0002
     - -0.0076
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 0.081
     - 0.0445
     - 0.001
     - -0.012
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 0.9695
     - 0.1388
     - 0.0017
     - -0.0023
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 0.9305
     - 0.1389
     - 0.0045
     - -0.0005
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 0.56
     - 0.2747
     - 0.033
     - 0.013
     - 1
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 0.352
     - 0.2713
     - 0.026
     - 0.01
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 0.8323
     - 0.1301
     - 0.0018
     - 0.006
     - 0
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 0.8298
     - 0.1356
     - 0.0022
     - 0.0064
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 0.6742
     - 0.1596
     - 0.0221
     - 0.02
     - 1
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 0.374
     - 0.3123
     - 0.055
     - 0.036
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 0.9654
     - 0.147
     - 0.0009
     - -0.0068
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 0.9294
     - 0.1464
     - 0.0031
     - -0.0057
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 0.5955
     - 0.2677
     - 0.0301
     - 0.006
     - 1
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 0.37
     - 0.2676
     - 0.026
     - 0.007
     - 1
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 0.8698
     - 0.09759
     - 0.0017
     - -0.0062
     - 0
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 0.8714
     - 0.09798
     - 0.002
     - -0.0076
     - 0
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 0.812
     - 0.1017
     - 0.006
     - 0.001
     - 1
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 0.523
     - 0.2783
     - 0.095
     - 0.033
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.9343
     - 0.137
     - 0.0002
     - -0.0023
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 0.929
     - 0.136
     - 0.0005
     - -0.0022
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 0.748
     - 0.1984
     - 0.0248
     - 0.01
     - 1
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 0.442
     - 0.3306
     - 0.039
     - 0.019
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
     - 0.9628
     - 0.9627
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
     - 1.204
     - 1.204
     - 1.197
     - 1.183
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 1.52
     - 1.52
     - 1.313
     - 1.466
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 0.9425
     - 0.9425
     - 1.056
     - 0.9482
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 0.9949
     - 0.9949
     - 1.1
     - 0.9951
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 1.184
     - 1.184
     - 1.218
     - 1.164
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 1.5
     - 1.5
     - 1.318
     - 1.447
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 0.9509
     - 0.9509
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
     - 1.192
     - 1.192
     - 1.222
     - 1.171
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 1.508
     - 1.508
     - 1.315
     - 1.454
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 0.9626
     - 0.9626
     - 1.047
     - 0.9671
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 1.015
     - 1.015
     - 1.091
     - 1.014
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 1.204
     - 1.204
     - 1.209
     - 1.183
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 1.52
     - 1.52
     - 1.315
     - 1.465
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 0.9297
     - 0.9296
     - 1.068
     - 0.9355
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 0.982
     - 0.982
     - 1.113
     - 0.9824
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 1.171
     - 1.171
     - 1.233
     - 1.151
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 1.486
     - 1.486
     - 1.32
     - 1.434
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 0.9422
     - 0.9397
     - 1.004
     - 0.9489
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 0.9918
     - 0.9917
     - 1.037
     - 0.996
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 1.179
     - 1.179
     - 1.134
     - 1.166
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 1.49
     - 1.49
     - 1.149
     - 1.45
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 0.9294
     - 0.9219
     - 1.008
     - 0.9318
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 0.9739
     - 0.9739
     - 1.043
     - 0.9789
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 1.161
     - 1.161
     - 1.14
     - 1.149
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 1.472
     - 1.472
     - 1.153
     - 1.433
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 0.9401
     - 0.9299
     - 1.02
     - 0.9384
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 0.9818
     - 0.9818
     - 1.053
     - 0.9855
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 1.169
     - 1.169
     - 1.14
     - 1.156
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 1.478
     - 1.479
     - 1.15
     - 1.44
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 0.9466
     - 0.9392
     - 1.012
     - 0.9474
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 0.9912
     - 0.9912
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
     - 1.489
     - 1.489
     - 1.151
     - 1.449
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 0.9229
     - 0.9126
     - 1.029
     - 0.9227
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 0.9644
     - 0.9644
     - 1.063
     - 0.9698
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 1.151
     - 1.151
     - 1.143
     - 1.14
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 1.459
     - 1.459
     - 1.152
     - 1.424
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 1.019
     - 1.018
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
     - 1.258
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
     - 0.9959
     - 0.996
     - 1.018
     - 0.9934
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 1.047
     - 1.048
     - 1.063
     - 1.04
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 1.234
     - 1.235
     - 1.212
     - 1.207
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 1.548
     - 1.548
     - 1.418
     - 1.487
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 1.004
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
     - 1.556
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
     - 1.257
     - 1.258
     - 1.204
     - 1.229
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 1.571
     - 1.571
     - 1.416
     - 1.509
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 0.9804
     - 0.9801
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
     - 1.533
     - 1.429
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
     - 217.6
     - 0.3022
     - 0.572
     - 0.573
     - 0.1525
     - 0.8884
     - 0.7179
   * - tt, 27 C, 1.8 V, seed 1
     - small
     - 218.2
     - 0.3015
     - 0.5719
     - 0.5725
     - 0.1519
     - 0.8777
     - 0.7262
   * - tt, 27 C, 1.8 V, seed 1
     - nominal
     - 220.9
     - 0.299
     - 0.5718
     - 0.5714
     - 0.1497
     - 0.8426
     - 0.7789
   * - tt, 27 C, 1.8 V, seed 1
     - large
     - 225.1
     - 0.2953
     - 0.5717
     - 0.5711
     - 0.1465
     - 0.8216
     - 0.8144
   * - tt, 27 C, 1.8 V, seed 2
     - weak
     - 225.8
     - 0.3261
     - 0.5648
     - 0.5813
     - 0.1798
     - 0.9017
     - 0.7025
   * - tt, 27 C, 1.8 V, seed 2
     - small
     - 226.4
     - 0.3254
     - 0.5647
     - 0.5809
     - 0.1792
     - 0.8906
     - 0.7112
   * - tt, 27 C, 1.8 V, seed 2
     - nominal
     - 229.4
     - 0.3229
     - 0.5645
     - 0.5797
     - 0.1769
     - 0.8503
     - 0.7705
   * - tt, 27 C, 1.8 V, seed 2
     - large
     - 233.7
     - 0.3191
     - 0.5644
     - 0.5793
     - 0.1737
     - 0.8263
     - 0.817
   * - tt, 27 C, 1.8 V, seed 3
     - weak
     - 215.5
     - 0.3145
     - 0.5721
     - 0.5739
     - 0.1674
     - 0.901
     - 0.6968
   * - tt, 27 C, 1.8 V, seed 3
     - small
     - 216.1
     - 0.3138
     - 0.572
     - 0.5734
     - 0.1668
     - 0.8899
     - 0.7054
   * - tt, 27 C, 1.8 V, seed 3
     - nominal
     - 218.9
     - 0.3113
     - 0.5718
     - 0.5721
     - 0.1645
     - 0.85
     - 0.7652
   * - tt, 27 C, 1.8 V, seed 3
     - large
     - 223.1
     - 0.3075
     - 0.5717
     - 0.5716
     - 0.1613
     - 0.8278
     - 0.814
   * - tt, 27 C, 1.8 V, seed 4
     - weak
     - 240
     - 0.3035
     - 0.5557
     - 0.5744
     - 0.1534
     - 0.8939
     - 0.7082
   * - tt, 27 C, 1.8 V, seed 4
     - small
     - 240.6
     - 0.3028
     - 0.5556
     - 0.5739
     - 0.1528
     - 0.8834
     - 0.7167
   * - tt, 27 C, 1.8 V, seed 4
     - nominal
     - 243.6
     - 0.3003
     - 0.5555
     - 0.5727
     - 0.1506
     - 0.8458
     - 0.7746
   * - tt, 27 C, 1.8 V, seed 4
     - large
     - 248
     - 0.2965
     - 0.5554
     - 0.5723
     - 0.1473
     - 0.8244
     - 0.8191
   * - tt, 27 C, 1.8 V, seed 5
     - weak
     - 222.7
     - 0.3399
     - 0.5681
     - 0.5821
     - 0.1963
     - 0.9135
     - 0.6876
   * - tt, 27 C, 1.8 V, seed 5
     - small
     - 223.4
     - 0.3393
     - 0.568
     - 0.5816
     - 0.1957
     - 0.9023
     - 0.6963
   * - tt, 27 C, 1.8 V, seed 5
     - nominal
     - 226.5
     - 0.3367
     - 0.5678
     - 0.5803
     - 0.1933
     - 0.8612
     - 0.7594
   * - tt, 27 C, 1.8 V, seed 5
     - large
     - 230.8
     - 0.3328
     - 0.5677
     - 0.5798
     - 0.19
     - 0.8385
     - 0.8168
   * - ss, -40 C, 1.7 V, seed 1
     - weak
     - 132.8
     - 0.1763
     - 0.4201
     - 0.4214
     - 0.07048
     - 0.8583
     - 0.6708
   * - ss, -40 C, 1.7 V, seed 1
     - small
     - 133.4
     - 0.1758
     - 0.42
     - 0.4212
     - 0.07011
     - 0.8498
     - 0.6778
   * - ss, -40 C, 1.7 V, seed 1
     - nominal
     - 136
     - 0.1739
     - 0.4199
     - 0.4209
     - 0.06868
     - 0.8367
     - 0.6948
   * - ss, -40 C, 1.7 V, seed 1
     - large
     - 140.2
     - 0.1711
     - 0.4197
     - 0.4207
     - 0.06626
     - 0.8282
     - 0.707
   * - ss, -40 C, 1.7 V, seed 2
     - weak
     - 138.5
     - 0.1976
     - 0.4139
     - 0.4286
     - 0.09451
     - 0.8687
     - 0.664
   * - ss, -40 C, 1.7 V, seed 2
     - small
     - 139.3
     - 0.1971
     - 0.4138
     - 0.4284
     - 0.09412
     - 0.8577
     - 0.6732
   * - ss, -40 C, 1.7 V, seed 2
     - nominal
     - 141.9
     - 0.1952
     - 0.4137
     - 0.428
     - 0.09259
     - 0.8411
     - 0.6975
   * - ss, -40 C, 1.7 V, seed 2
     - large
     - 146.2
     - 0.1923
     - 0.4137
     - 0.4278
     - 0.09013
     - 0.8324
     - 0.7107
   * - ss, -40 C, 1.7 V, seed 3
     - weak
     - 130.7
     - 0.187
     - 0.4204
     - 0.4222
     - 0.08358
     - 0.8694
     - 0.6589
   * - ss, -40 C, 1.7 V, seed 3
     - small
     - 131.4
     - 0.1865
     - 0.4203
     - 0.422
     - 0.08318
     - 0.8584
     - 0.6684
   * - ss, -40 C, 1.7 V, seed 3
     - nominal
     - 134.1
     - 0.1846
     - 0.4202
     - 0.4215
     - 0.08173
     - 0.8429
     - 0.6947
   * - ss, -40 C, 1.7 V, seed 3
     - large
     - 138.2
     - 0.1818
     - 0.4201
     - 0.4212
     - 0.07933
     - 0.8343
     - 0.7082
   * - ss, -40 C, 1.7 V, seed 4
     - weak
     - 148.8
     - 0.1784
     - 0.4062
     - 0.4229
     - 0.07214
     - 0.8637
     - 0.6668
   * - ss, -40 C, 1.7 V, seed 4
     - small
     - 149.6
     - 0.1778
     - 0.4061
     - 0.4227
     - 0.07174
     - 0.8539
     - 0.6757
   * - ss, -40 C, 1.7 V, seed 4
     - nominal
     - 152.4
     - 0.1759
     - 0.406
     - 0.4223
     - 0.07031
     - 0.8398
     - 0.6995
   * - ss, -40 C, 1.7 V, seed 4
     - large
     - 156.7
     - 0.1731
     - 0.406
     - 0.422
     - 0.06797
     - 0.8313
     - 0.7126
   * - ss, -40 C, 1.7 V, seed 5
     - weak
     - 137.8
     - 0.2077
     - 0.4159
     - 0.4289
     - 0.1068
     - 0.8791
     - 0.6553
   * - ss, -40 C, 1.7 V, seed 5
     - small
     - 138.6
     - 0.2072
     - 0.4158
     - 0.4287
     - 0.1064
     - 0.8679
     - 0.6658
   * - ss, -40 C, 1.7 V, seed 5
     - nominal
     - 141.3
     - 0.2052
     - 0.4157
     - 0.4281
     - 0.1049
     - 0.8521
     - 0.6972
   * - ss, -40 C, 1.7 V, seed 5
     - large
     - 145.6
     - 0.2023
     - 0.4155
     - 0.4278
     - 0.1024
     - 0.8435
     - 0.7116
   * - ff, 85 C, 1.9 V, seed 1
     - weak
     - 345.2
     - 0.3829
     - 0.6987
     - 0.6974
     - 0.1848
     - 0.8916
     - 0.7783
   * - ff, 85 C, 1.9 V, seed 1
     - small
     - 345.7
     - 0.3821
     - 0.6987
     - 0.6968
     - 0.1841
     - 0.8835
     - 0.7813
   * - ff, 85 C, 1.9 V, seed 1
     - nominal
     - 348.3
     - 0.3793
     - 0.6987
     - 0.695
     - 0.1813
     - 0.8481
     - 0.8309
   * - ff, 85 C, 1.9 V, seed 1
     - large
     - 352.6
     - 0.3745
     - 0.6987
     - 0.6941
     - 0.1771
     - 0.8086
     - 0.9022
   * - ff, 85 C, 1.9 V, seed 2
     - weak
     - 356.6
     - 0.4082
     - 0.6902
     - 0.7065
     - 0.214
     - 0.9057
     - 0.7616
   * - ff, 85 C, 1.9 V, seed 2
     - small
     - 357.1
     - 0.4075
     - 0.6902
     - 0.7059
     - 0.2133
     - 0.8974
     - 0.7647
   * - ff, 85 C, 1.9 V, seed 2
     - nominal
     - 359.9
     - 0.4046
     - 0.6901
     - 0.7041
     - 0.2105
     - 0.8593
     - 0.8165
   * - ff, 85 C, 1.9 V, seed 2
     - large
     - 364.5
     - 0.3999
     - 0.6901
     - 0.703
     - 0.2062
     - 0.8148
     - 0.9007
   * - ff, 85 C, 1.9 V, seed 3
     - weak
     - 342.6
     - 0.3972
     - 0.6988
     - 0.6983
     - 0.202
     - 0.9044
     - 0.755
   * - ff, 85 C, 1.9 V, seed 3
     - small
     - 343.1
     - 0.3965
     - 0.6987
     - 0.6977
     - 0.2012
     - 0.896
     - 0.7579
   * - ff, 85 C, 1.9 V, seed 3
     - nominal
     - 345.8
     - 0.3936
     - 0.6987
     - 0.6958
     - 0.1984
     - 0.8579
     - 0.8099
   * - ff, 85 C, 1.9 V, seed 3
     - large
     - 350.3
     - 0.3888
     - 0.6987
     - 0.6947
     - 0.194
     - 0.815
     - 0.8965
   * - ff, 85 C, 1.9 V, seed 4
     - weak
     - 375.7
     - 0.3829
     - 0.68
     - 0.6984
     - 0.1843
     - 0.8964
     - 0.7687
   * - ff, 85 C, 1.9 V, seed 4
     - small
     - 376.2
     - 0.3822
     - 0.68
     - 0.6978
     - 0.1836
     - 0.8882
     - 0.7716
   * - ff, 85 C, 1.9 V, seed 4
     - nominal
     - 379.1
     - 0.3793
     - 0.68
     - 0.696
     - 0.1807
     - 0.8517
     - 0.8228
   * - ff, 85 C, 1.9 V, seed 4
     - large
     - 383.7
     - 0.3745
     - 0.68
     - 0.695
     - 0.1764
     - 0.811
     - 0.9038
   * - ff, 85 C, 1.9 V, seed 5
     - weak
     - 350.6
     - 0.4264
     - 0.6949
     - 0.7077
     - 0.2354
     - 0.9188
     - 0.7434
   * - ff, 85 C, 1.9 V, seed 5
     - small
     - 351.1
     - 0.4257
     - 0.6948
     - 0.7071
     - 0.2347
     - 0.9102
     - 0.7462
   * - ff, 85 C, 1.9 V, seed 5
     - nominal
     - 354
     - 0.4228
     - 0.6948
     - 0.7052
     - 0.2317
     - 0.8713
     - 0.7995
   * - ff, 85 C, 1.9 V, seed 5
     - large
     - 358.7
     - 0.4179
     - 0.6948
     - 0.704
     - 0.2273
     - 0.8274
     - 0.8949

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
     - 2.235 to 2.335
     - 6
     - 3
     - -3.123 to -3.069
     - 182.2
     - 5.476
   * - tt, 27 C, 1.8 V, seed 2
     - 3.485 to 4.435
     - 6
     - 2
     - 0.9546 to 1.008
     - 180.2
     - 5.574
   * - tt, 27 C, 1.8 V, seed 3
     - 2.365 to 2.375
     - 6
     - 3
     - -1.179 to -1.111
     - 181
     - 5.539
   * - tt, 27 C, 1.8 V, seed 4
     - 2.325 to 2.355
     - 6
     - 3
     - -1.628 to -1.511
     - 183.7
     - 5.403
   * - tt, 27 C, 1.8 V, seed 5
     - 2.685 to 2.725
     - 6
     - 0
     - -0.09033 to -0.03662
     - 184.5
     - 5.36
   * - ss, -40 C, 1.7 V, seed 1
     - 3.165 to 3.215
     - 6
     - 3
     - -2.932 to -2.927
     - 150.8
     - 5.211
   * - ss, -40 C, 1.7 V, seed 2
     - 8.195 to 8.555
     - 6
     - 3
     - 1.121 to 1.15
     - 148.9
     - 5.336
   * - ss, -40 C, 1.7 V, seed 3
     - 3.755 to 3.775
     - 6
     - 3
     - -3.308 to -3.103
     - 149.9
     - 5.277
   * - ss, -40 C, 1.7 V, seed 4
     - 4.165 to 4.385
     - 6
     - 0
     - -0.7886 to -0.6323
     - 152.6
     - 5.077
   * - ss, -40 C, 1.7 V, seed 5
     - 5.405 to 5.635
     - 6
     - 0
     - -0.2026 to -0.1099
     - 153.5
     - 5.011
   * - ff, 85 C, 1.9 V, seed 1
     - 2.145 to 2.575
     - 6
     - 2
     - -3.01 to -0.7007
     - 382.9
     - 1.248
   * - ff, 85 C, 1.9 V, seed 2
     - 2.305 to 2.415
     - 6
     - 2
     - -4.685 to 0.6909
     - 402.7
     - 0.953
   * - ff, 85 C, 1.9 V, seed 3
     - 1.955 to 2.035
     - 6
     - 1
     - -9.402 to 0.3296
     - 398.3
     - 1.034
   * - ff, 85 C, 1.9 V, seed 4
     - 1.965 to 2.475
     - 6
     - 2
     - -2.19 to 6.809
     - 366.9
     - 1.467
   * - ff, 85 C, 1.9 V, seed 5
     - 2.005 to 2.285
     - 6
     - 2
     - 0.5884 to 9.998
     - 358
     - 1.58

.. list-table:: Comparator, kickback
   :header-rows: 1

   * - Point
     - Common (mV)
     - Differential (mV)
     - Residual (mV)
   * - tt, 27 C, 1.8 V, seed 1
     - 0.122 to 0.1608
     - 0.006955 to 0.014
     - -1.32e-05 to 0
   * - tt, 27 C, 1.8 V, seed 2
     - 0.128 to 0.1466
     - 0.004696 to 0.01014
     - 0 to 1e-07
   * - tt, 27 C, 1.8 V, seed 3
     - 0.1289 to 0.129
     - 0.003278 to 0.005728
     - -1e-07
   * - tt, 27 C, 1.8 V, seed 4
     - 0.119 to 0.1309
     - 0.004882 to 0.009855
     - -3.3e-06 to -1e-07
   * - tt, 27 C, 1.8 V, seed 5
     - 0.135 to 0.1411
     - 0.00765 to 0.008937
     - -7e-07 to 0
   * - ss, -40 C, 1.7 V, seed 1
     - 0.0736 to 0.08
     - 0.009047 to 0.009483
     - -2e-07
   * - ss, -40 C, 1.7 V, seed 2
     - 0.0783 to 0.085
     - 0.003714 to 0.003867
     - 0
   * - ss, -40 C, 1.7 V, seed 3
     - 0.0776 to 0.083
     - 0.002949 to 0.002996
     - -2e-07 to -1e-07
   * - ss, -40 C, 1.7 V, seed 4
     - 0.0696 to 0.075
     - 0.004435 to 0.004448
     - -3e-07
   * - ss, -40 C, 1.7 V, seed 5
     - 0.0819 to 0.087
     - 0.008599 to 0.009168
     - 0
   * - ff, 85 C, 1.9 V, seed 1
     - 0.381 to 0.9245
     - 0.02859 to 0.1039
     - -4.94e-05 to 6.4e-06
   * - ff, 85 C, 1.9 V, seed 2
     - 0.317 to 1.076
     - 0.02398 to 0.1255
     - 2e-07 to 1.1e-06
   * - ff, 85 C, 1.9 V, seed 3
     - 0.225 to 1.245
     - 0.01212 to 0.1591
     - -5.5e-06 to 3e-07
   * - ff, 85 C, 1.9 V, seed 4
     - 0.277 to 1.092
     - 0.02094 to 0.1357
     - -1.49e-05
   * - ff, 85 C, 1.9 V, seed 5
     - 0.258 to 1.195
     - 0.01615 to 0.15
     - -1.5e-06 to 4.3e-06

.. list-table:: Comparator, calibration sequence
   :header-rows: 1

   * - Point
     - Residual at compare (mV)
     - Error at the holds (mV)
     - Flips
   * - tt, 27 C, 1.8 V, seed 1
     - -0.02709 to 0.2879
     - -0.06942 to 0.004663
     - 0
   * - tt, 27 C, 1.8 V, seed 2
     - -0.1265 to 0.02216
     - -0.004609 to 0.02631
     - 0
   * - tt, 27 C, 1.8 V, seed 3
     - -0.06972 to 0.007307
     - -0.001433 to 0.01382
     - 0
   * - tt, 27 C, 1.8 V, seed 4
     - -0.02761 to 0.1086
     - -0.02154 to 0.004986
     - 0
   * - tt, 27 C, 1.8 V, seed 5
     - -0.0407 to 0.04816
     - -0.009259 to 0.007631
     - 0
   * - ss, -40 C, 1.7 V, seed 1
     - -0.0001069 to 0.1243
     - -0.02228 to 1.917e-05
     - 0
   * - ss, -40 C, 1.7 V, seed 2
     - -0.1373 to 0.01525
     - -0.002693 to 0.02558
     - 0
   * - ss, -40 C, 1.7 V, seed 3
     - -0.1487 to 0.01787
     - -0.003694 to 0.03242
     - 0
   * - ss, -40 C, 1.7 V, seed 4
     - -0.0008139 to 0.1334
     - -0.02563 to 0.0001564
     - 1
   * - ss, -40 C, 1.7 V, seed 5
     - -0.05876 to 0.08037
     - -0.01633 to 0.01194
     - 0
   * - ff, 85 C, 1.9 V, seed 1
     - 0.004106 to 3.223
     - -1.326 to -0.02241
     - 0
   * - ff, 85 C, 1.9 V, seed 2
     - -1.704 to 0.1447
     - -0.04297 to 0.5061
     - 0
   * - ff, 85 C, 1.9 V, seed 3
     - -0.221 to -0.008021
     - 0.002947 to 0.4199
     - 0
   * - ff, 85 C, 1.9 V, seed 4
     - 0.003865 to 0.9116
     - -0.3215 to -0.01516
     - 0
   * - ff, 85 C, 1.9 V, seed 5
     - -0.04658 to 0.1091
     - -0.2259 to 0.1239
     - 0

.. list-table:: Comparator, bias
   :header-rows: 1

   * - Point
     - Tail (V)
     - Sink source (V)
     - Sink A (V)
     - Sink B (V)
   * - tt, 27 C, 1.8 V, seed 1
     - 0.2295
     - 1.017
     - 0.1043
     - 0.1017
   * - tt, 27 C, 1.8 V, seed 2
     - 0.2347
     - 1.025
     - 0.1079
     - 0.1086
   * - tt, 27 C, 1.8 V, seed 3
     - 0.2575
     - 1.041
     - 0.1208
     - 0.1213
   * - tt, 27 C, 1.8 V, seed 4
     - 0.2405
     - 1.026
     - 0.1106
     - 0.1086
   * - tt, 27 C, 1.8 V, seed 5
     - 0.2441
     - 1.037
     - 0.1207
     - 0.1188
   * - ss, -40 C, 1.7 V, seed 1
     - 0.1137
     - 0.9298
     - 0.113
     - 0.1103
   * - ss, -40 C, 1.7 V, seed 2
     - 0.1178
     - 0.9373
     - 0.1161
     - 0.1168
   * - ss, -40 C, 1.7 V, seed 3
     - 0.1366
     - 0.9518
     - 0.1273
     - 0.1277
   * - ss, -40 C, 1.7 V, seed 4
     - 0.123
     - 0.938
     - 0.1184
     - 0.1165
   * - ss, -40 C, 1.7 V, seed 5
     - 0.1256
     - 0.9492
     - 0.1284
     - 0.1264
   * - ff, 85 C, 1.9 V, seed 1
     - 0.2791
     - 1.08
     - 0.07606
     - 0.07274
   * - ff, 85 C, 1.9 V, seed 2
     - 0.3058
     - 1.089
     - 0.07999
     - 0.08012
   * - ff, 85 C, 1.9 V, seed 3
     - 0.355
     - 1.107
     - 0.09413
     - 0.09419
   * - ff, 85 C, 1.9 V, seed 4
     - 0.3236
     - 1.09
     - 0.08284
     - 0.08029
   * - ff, 85 C, 1.9 V, seed 5
     - 0.3378
     - 1.102
     - 0.0931
     - 0.09069
