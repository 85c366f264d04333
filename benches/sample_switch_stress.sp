sample_switch stress and tracking

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm_src 0 {vref/2}
Rvcm vcm_src vcm 10

* input: one 10 kHz full-scale period, then a sample of 1.1 V held while the input falls to 0.1 V
Vin vin_src 0 PWL(
+ 0.0000u 0.600000
+ 0.1000u 0.603142
+ 0.2000u 0.606283
+ 0.3000u 0.609424
+ 0.4000u 0.612565
+ 0.5000u 0.615705
+ 0.6000u 0.618845
+ 0.7000u 0.621984
+ 0.8000u 0.625122
+ 0.9000u 0.628259
+ 1.0000u 0.631395
+ 1.1000u 0.634530
+ 1.2000u 0.637663
+ 1.3000u 0.640795
+ 1.4000u 0.643926
+ 1.5000u 0.647054
+ 1.6000u 0.650181
+ 1.7000u 0.653306
+ 1.8000u 0.656428
+ 1.9000u 0.659549
+ 2.0000u 0.662667
+ 2.1000u 0.665782
+ 2.2000u 0.668895
+ 2.3000u 0.672005
+ 2.4000u 0.675113
+ 2.5000u 0.678217
+ 2.6000u 0.681319
+ 2.7000u 0.684417
+ 2.8000u 0.687512
+ 2.9000u 0.690603
+ 3.0000u 0.693691
+ 3.1000u 0.696775
+ 3.2000u 0.699855
+ 3.3000u 0.702931
+ 3.4000u 0.706004
+ 3.5000u 0.709072
+ 3.6000u 0.712135
+ 3.7000u 0.715195
+ 3.8000u 0.718249
+ 3.9000u 0.721300
+ 4.0000u 0.724345
+ 4.1000u 0.727385
+ 4.2000u 0.730421
+ 4.3000u 0.733451
+ 4.4000u 0.736476
+ 4.5000u 0.739496
+ 4.6000u 0.742510
+ 4.7000u 0.745518
+ 4.8000u 0.748521
+ 4.9000u 0.751518
+ 5.0000u 0.754508
+ 5.1000u 0.757493
+ 5.2000u 0.760472
+ 5.3000u 0.763444
+ 5.4000u 0.766410
+ 5.5000u 0.769369
+ 5.6000u 0.772321
+ 5.7000u 0.775267
+ 5.8000u 0.778206
+ 5.9000u 0.781138
+ 6.0000u 0.784062
+ 6.1000u 0.786980
+ 6.2000u 0.789890
+ 6.3000u 0.792792
+ 6.4000u 0.795687
+ 6.5000u 0.798574
+ 6.6000u 0.801453
+ 6.7000u 0.804325
+ 6.8000u 0.807188
+ 6.9000u 0.810043
+ 7.0000u 0.812890
+ 7.1000u 0.815728
+ 7.2000u 0.818558
+ 7.3000u 0.821379
+ 7.4000u 0.824192
+ 7.5000u 0.826995
+ 7.6000u 0.829790
+ 7.7000u 0.832576
+ 7.8000u 0.835352
+ 7.9000u 0.838119
+ 8.0000u 0.840877
+ 8.1000u 0.843625
+ 8.2000u 0.846364
+ 8.3000u 0.849093
+ 8.4000u 0.851812
+ 8.5000u 0.854521
+ 8.6000u 0.857220
+ 8.7000u 0.859909
+ 8.8000u 0.862587
+ 8.9000u 0.865256
+ 9.0000u 0.867913
+ 9.1000u 0.870561
+ 9.2000u 0.873197
+ 9.3000u 0.875823
+ 9.4000u 0.878438
+ 9.5000u 0.881042
+ 9.6000u 0.883634
+ 9.7000u 0.886216
+ 9.8000u 0.888786
+ 9.9000u 0.891345
+ 10.0000u 0.893893
+ 10.1000u 0.896428
+ 10.2000u 0.898952
+ 10.3000u 0.901465
+ 10.4000u 0.903965
+ 10.5000u 0.906454
+ 10.6000u 0.908930
+ 10.7000u 0.911394
+ 10.8000u 0.913846
+ 10.9000u 0.916285
+ 11.0000u 0.918712
+ 11.1000u 0.921126
+ 11.2000u 0.923528
+ 11.3000u 0.925917
+ 11.4000u 0.928293
+ 11.5000u 0.930656
+ 11.6000u 0.933006
+ 11.7000u 0.935343
+ 11.8000u 0.937666
+ 11.9000u 0.939977
+ 12.0000u 0.942274
+ 12.1000u 0.944557
+ 12.2000u 0.946827
+ 12.3000u 0.949083
+ 12.4000u 0.951325
+ 12.5000u 0.953553
+ 12.6000u 0.955768
+ 12.7000u 0.957968
+ 12.8000u 0.960155
+ 12.9000u 0.962327
+ 13.0000u 0.964484
+ 13.1000u 0.966628
+ 13.2000u 0.968757
+ 13.3000u 0.970871
+ 13.4000u 0.972971
+ 13.5000u 0.975056
+ 13.6000u 0.977126
+ 13.7000u 0.979181
+ 13.8000u 0.981221
+ 13.9000u 0.983247
+ 14.0000u 0.985257
+ 14.1000u 0.987252
+ 14.2000u 0.989231
+ 14.3000u 0.991195
+ 14.4000u 0.993144
+ 14.5000u 0.995078
+ 14.6000u 0.996995
+ 14.7000u 0.998897
+ 14.8000u 1.000783
+ 14.9000u 1.002654
+ 15.0000u 1.004508
+ 15.1000u 1.006347
+ 15.2000u 1.008170
+ 15.3000u 1.009976
+ 15.4000u 1.011766
+ 15.5000u 1.013540
+ 15.6000u 1.015298
+ 15.7000u 1.017039
+ 15.8000u 1.018764
+ 15.9000u 1.020472
+ 16.0000u 1.022164
+ 16.1000u 1.023839
+ 16.2000u 1.025497
+ 16.3000u 1.027139
+ 16.4000u 1.028763
+ 16.5000u 1.030371
+ 16.6000u 1.031962
+ 16.7000u 1.033535
+ 16.8000u 1.035092
+ 16.9000u 1.036631
+ 17.0000u 1.038153
+ 17.1000u 1.039658
+ 17.2000u 1.041146
+ 17.3000u 1.042616
+ 17.4000u 1.044068
+ 17.5000u 1.045503
+ 17.6000u 1.046921
+ 17.7000u 1.048321
+ 17.8000u 1.049703
+ 17.9000u 1.051067
+ 18.0000u 1.052414
+ 18.1000u 1.053742
+ 18.2000u 1.055053
+ 18.3000u 1.056346
+ 18.4000u 1.057621
+ 18.5000u 1.058877
+ 18.6000u 1.060116
+ 18.7000u 1.061336
+ 18.8000u 1.062539
+ 18.9000u 1.063723
+ 19.0000u 1.064888
+ 19.1000u 1.066036
+ 19.2000u 1.067164
+ 19.3000u 1.068275
+ 19.4000u 1.069367
+ 19.5000u 1.070440
+ 19.6000u 1.071495
+ 19.7000u 1.072532
+ 19.8000u 1.073549
+ 19.9000u 1.074548
+ 20.0000u 1.075528
+ 20.1000u 1.076490
+ 20.2000u 1.077432
+ 20.3000u 1.078356
+ 20.4000u 1.079261
+ 20.5000u 1.080147
+ 20.6000u 1.081014
+ 20.7000u 1.081862
+ 20.8000u 1.082691
+ 20.9000u 1.083501
+ 21.0000u 1.084292
+ 21.1000u 1.085063
+ 21.2000u 1.085816
+ 21.3000u 1.086549
+ 21.4000u 1.087263
+ 21.5000u 1.087958
+ 21.6000u 1.088634
+ 21.7000u 1.089290
+ 21.8000u 1.089928
+ 21.9000u 1.090545
+ 22.0000u 1.091144
+ 22.1000u 1.091723
+ 22.2000u 1.092282
+ 22.3000u 1.092822
+ 22.4000u 1.093343
+ 22.5000u 1.093844
+ 22.6000u 1.094326
+ 22.7000u 1.094788
+ 22.8000u 1.095231
+ 22.9000u 1.095654
+ 23.0000u 1.096057
+ 23.1000u 1.096441
+ 23.2000u 1.096806
+ 23.3000u 1.097150
+ 23.4000u 1.097476
+ 23.5000u 1.097781
+ 23.6000u 1.098067
+ 23.7000u 1.098333
+ 23.8000u 1.098579
+ 23.9000u 1.098806
+ 24.0000u 1.099013
+ 24.1000u 1.099201
+ 24.2000u 1.099368
+ 24.3000u 1.099516
+ 24.4000u 1.099645
+ 24.5000u 1.099753
+ 24.6000u 1.099842
+ 24.7000u 1.099911
+ 24.8000u 1.099961
+ 24.9000u 1.099990
+ 25.0000u 1.100000
+ 25.1000u 1.099990
+ 25.2000u 1.099961
+ 25.3000u 1.099911
+ 25.4000u 1.099842
+ 25.5000u 1.099753
+ 25.6000u 1.099645
+ 25.7000u 1.099516
+ 25.8000u 1.099368
+ 25.9000u 1.099201
+ 26.0000u 1.099013
+ 26.1000u 1.098806
+ 26.2000u 1.098579
+ 26.3000u 1.098333
+ 26.4000u 1.098067
+ 26.5000u 1.097781
+ 26.6000u 1.097476
+ 26.7000u 1.097150
+ 26.8000u 1.096806
+ 26.9000u 1.096441
+ 27.0000u 1.096057
+ 27.1000u 1.095654
+ 27.2000u 1.095231
+ 27.3000u 1.094788
+ 27.4000u 1.094326
+ 27.5000u 1.093844
+ 27.6000u 1.093343
+ 27.7000u 1.092822
+ 27.8000u 1.092282
+ 27.9000u 1.091723
+ 28.0000u 1.091144
+ 28.1000u 1.090545
+ 28.2000u 1.089928
+ 28.3000u 1.089290
+ 28.4000u 1.088634
+ 28.5000u 1.087958
+ 28.6000u 1.087263
+ 28.7000u 1.086549
+ 28.8000u 1.085816
+ 28.9000u 1.085063
+ 29.0000u 1.084292
+ 29.1000u 1.083501
+ 29.2000u 1.082691
+ 29.3000u 1.081862
+ 29.4000u 1.081014
+ 29.5000u 1.080147
+ 29.6000u 1.079261
+ 29.7000u 1.078356
+ 29.8000u 1.077432
+ 29.9000u 1.076490
+ 30.0000u 1.075528
+ 30.1000u 1.074548
+ 30.2000u 1.073549
+ 30.3000u 1.072532
+ 30.4000u 1.071495
+ 30.5000u 1.070440
+ 30.6000u 1.069367
+ 30.7000u 1.068275
+ 30.8000u 1.067164
+ 30.9000u 1.066036
+ 31.0000u 1.064888
+ 31.1000u 1.063723
+ 31.2000u 1.062539
+ 31.3000u 1.061336
+ 31.4000u 1.060116
+ 31.5000u 1.058877
+ 31.6000u 1.057621
+ 31.7000u 1.056346
+ 31.8000u 1.055053
+ 31.9000u 1.053742
+ 32.0000u 1.052414
+ 32.1000u 1.051067
+ 32.2000u 1.049703
+ 32.3000u 1.048321
+ 32.4000u 1.046921
+ 32.5000u 1.045503
+ 32.6000u 1.044068
+ 32.7000u 1.042616
+ 32.8000u 1.041146
+ 32.9000u 1.039658
+ 33.0000u 1.038153
+ 33.1000u 1.036631
+ 33.2000u 1.035092
+ 33.3000u 1.033535
+ 33.4000u 1.031962
+ 33.5000u 1.030371
+ 33.6000u 1.028763
+ 33.7000u 1.027139
+ 33.8000u 1.025497
+ 33.9000u 1.023839
+ 34.0000u 1.022164
+ 34.1000u 1.020472
+ 34.2000u 1.018764
+ 34.3000u 1.017039
+ 34.4000u 1.015298
+ 34.5000u 1.013540
+ 34.6000u 1.011766
+ 34.7000u 1.009976
+ 34.8000u 1.008170
+ 34.9000u 1.006347
+ 35.0000u 1.004508
+ 35.1000u 1.002654
+ 35.2000u 1.000783
+ 35.3000u 0.998897
+ 35.4000u 0.996995
+ 35.5000u 0.995078
+ 35.6000u 0.993144
+ 35.7000u 0.991195
+ 35.8000u 0.989231
+ 35.9000u 0.987252
+ 36.0000u 0.985257
+ 36.1000u 0.983247
+ 36.2000u 0.981221
+ 36.3000u 0.979181
+ 36.4000u 0.977126
+ 36.5000u 0.975056
+ 36.6000u 0.972971
+ 36.7000u 0.970871
+ 36.8000u 0.968757
+ 36.9000u 0.966628
+ 37.0000u 0.964484
+ 37.1000u 0.962327
+ 37.2000u 0.960155
+ 37.3000u 0.957968
+ 37.4000u 0.955768
+ 37.5000u 0.953553
+ 37.6000u 0.951325
+ 37.7000u 0.949083
+ 37.8000u 0.946827
+ 37.9000u 0.944557
+ 38.0000u 0.942274
+ 38.1000u 0.939977
+ 38.2000u 0.937666
+ 38.3000u 0.935343
+ 38.4000u 0.933006
+ 38.5000u 0.930656
+ 38.6000u 0.928293
+ 38.7000u 0.925917
+ 38.8000u 0.923528
+ 38.9000u 0.921126
+ 39.0000u 0.918712
+ 39.1000u 0.916285
+ 39.2000u 0.913846
+ 39.3000u 0.911394
+ 39.4000u 0.908930
+ 39.5000u 0.906454
+ 39.6000u 0.903965
+ 39.7000u 0.901465
+ 39.8000u 0.898952
+ 39.9000u 0.896428
+ 40.0000u 0.893893
+ 40.1000u 0.891345
+ 40.2000u 0.888786
+ 40.3000u 0.886216
+ 40.4000u 0.883634
+ 40.5000u 0.881042
+ 40.6000u 0.878438
+ 40.7000u 0.875823
+ 40.8000u 0.873197
+ 40.9000u 0.870561
+ 41.0000u 0.867913
+ 41.1000u 0.865256
+ 41.2000u 0.862587
+ 41.3000u 0.859909
+ 41.4000u 0.857220
+ 41.5000u 0.854521
+ 41.6000u 0.851812
+ 41.7000u 0.849093
+ 41.8000u 0.846364
+ 41.9000u 0.843625
+ 42.0000u 0.840877
+ 42.1000u 0.838119
+ 42.2000u 0.835352
+ 42.3000u 0.832576
+ 42.4000u 0.829790
+ 42.5000u 0.826995
+ 42.6000u 0.824192
+ 42.7000u 0.821379
+ 42.8000u 0.818558
+ 42.9000u 0.815728
+ 43.0000u 0.812890
+ 43.1000u 0.810043
+ 43.2000u 0.807188
+ 43.3000u 0.804325
+ 43.4000u 0.801453
+ 43.5000u 0.798574
+ 43.6000u 0.795687
+ 43.7000u 0.792792
+ 43.8000u 0.789890
+ 43.9000u 0.786980
+ 44.0000u 0.784062
+ 44.1000u 0.781138
+ 44.2000u 0.778206
+ 44.3000u 0.775267
+ 44.4000u 0.772321
+ 44.5000u 0.769369
+ 44.6000u 0.766410
+ 44.7000u 0.763444
+ 44.8000u 0.760472
+ 44.9000u 0.757493
+ 45.0000u 0.754508
+ 45.1000u 0.751518
+ 45.2000u 0.748521
+ 45.3000u 0.745518
+ 45.4000u 0.742510
+ 45.5000u 0.739496
+ 45.6000u 0.736476
+ 45.7000u 0.733451
+ 45.8000u 0.730421
+ 45.9000u 0.727385
+ 46.0000u 0.724345
+ 46.1000u 0.721300
+ 46.2000u 0.718249
+ 46.3000u 0.715195
+ 46.4000u 0.712135
+ 46.5000u 0.709072
+ 46.6000u 0.706004
+ 46.7000u 0.702931
+ 46.8000u 0.699855
+ 46.9000u 0.696775
+ 47.0000u 0.693691
+ 47.1000u 0.690603
+ 47.2000u 0.687512
+ 47.3000u 0.684417
+ 47.4000u 0.681319
+ 47.5000u 0.678217
+ 47.6000u 0.675113
+ 47.7000u 0.672005
+ 47.8000u 0.668895
+ 47.9000u 0.665782
+ 48.0000u 0.662667
+ 48.1000u 0.659549
+ 48.2000u 0.656428
+ 48.3000u 0.653306
+ 48.4000u 0.650181
+ 48.5000u 0.647054
+ 48.6000u 0.643926
+ 48.7000u 0.640795
+ 48.8000u 0.637663
+ 48.9000u 0.634530
+ 49.0000u 0.631395
+ 49.1000u 0.628259
+ 49.2000u 0.625122
+ 49.3000u 0.621984
+ 49.4000u 0.618845
+ 49.5000u 0.615705
+ 49.6000u 0.612565
+ 49.7000u 0.609424
+ 49.8000u 0.606283
+ 49.9000u 0.603142
+ 50.0000u 0.600000
+ 50.1000u 0.596858
+ 50.2000u 0.593717
+ 50.3000u 0.590576
+ 50.4000u 0.587435
+ 50.5000u 0.584295
+ 50.6000u 0.581155
+ 50.7000u 0.578016
+ 50.8000u 0.574878
+ 50.9000u 0.571741
+ 51.0000u 0.568605
+ 51.1000u 0.565470
+ 51.2000u 0.562337
+ 51.3000u 0.559205
+ 51.4000u 0.556074
+ 51.5000u 0.552946
+ 51.6000u 0.549819
+ 51.7000u 0.546694
+ 51.8000u 0.543572
+ 51.9000u 0.540451
+ 52.0000u 0.537333
+ 52.1000u 0.534218
+ 52.2000u 0.531105
+ 52.3000u 0.527995
+ 52.4000u 0.524887
+ 52.5000u 0.521783
+ 52.6000u 0.518681
+ 52.7000u 0.515583
+ 52.8000u 0.512488
+ 52.9000u 0.509397
+ 53.0000u 0.506309
+ 53.1000u 0.503225
+ 53.2000u 0.500145
+ 53.3000u 0.497069
+ 53.4000u 0.493996
+ 53.5000u 0.490928
+ 53.6000u 0.487865
+ 53.7000u 0.484805
+ 53.8000u 0.481751
+ 53.9000u 0.478700
+ 54.0000u 0.475655
+ 54.1000u 0.472615
+ 54.2000u 0.469579
+ 54.3000u 0.466549
+ 54.4000u 0.463524
+ 54.5000u 0.460504
+ 54.6000u 0.457490
+ 54.7000u 0.454482
+ 54.8000u 0.451479
+ 54.9000u 0.448482
+ 55.0000u 0.445492
+ 55.1000u 0.442507
+ 55.2000u 0.439528
+ 55.3000u 0.436556
+ 55.4000u 0.433590
+ 55.5000u 0.430631
+ 55.6000u 0.427679
+ 55.7000u 0.424733
+ 55.8000u 0.421794
+ 55.9000u 0.418862
+ 56.0000u 0.415938
+ 56.1000u 0.413020
+ 56.2000u 0.410110
+ 56.3000u 0.407208
+ 56.4000u 0.404313
+ 56.5000u 0.401426
+ 56.6000u 0.398547
+ 56.7000u 0.395675
+ 56.8000u 0.392812
+ 56.9000u 0.389957
+ 57.0000u 0.387110
+ 57.1000u 0.384272
+ 57.2000u 0.381442
+ 57.3000u 0.378621
+ 57.4000u 0.375808
+ 57.5000u 0.373005
+ 57.6000u 0.370210
+ 57.7000u 0.367424
+ 57.8000u 0.364648
+ 57.9000u 0.361881
+ 58.0000u 0.359123
+ 58.1000u 0.356375
+ 58.2000u 0.353636
+ 58.3000u 0.350907
+ 58.4000u 0.348188
+ 58.5000u 0.345479
+ 58.6000u 0.342780
+ 58.7000u 0.340091
+ 58.8000u 0.337413
+ 58.9000u 0.334744
+ 59.0000u 0.332087
+ 59.1000u 0.329439
+ 59.2000u 0.326803
+ 59.3000u 0.324177
+ 59.4000u 0.321562
+ 59.5000u 0.318958
+ 59.6000u 0.316366
+ 59.7000u 0.313784
+ 59.8000u 0.311214
+ 59.9000u 0.308655
+ 60.0000u 0.306107
+ 60.1000u 0.303572
+ 60.2000u 0.301048
+ 60.3000u 0.298535
+ 60.4000u 0.296035
+ 60.5000u 0.293546
+ 60.6000u 0.291070
+ 60.7000u 0.288606
+ 60.8000u 0.286154
+ 60.9000u 0.283715
+ 61.0000u 0.281288
+ 61.1000u 0.278874
+ 61.2000u 0.276472
+ 61.3000u 0.274083
+ 61.4000u 0.271707
+ 61.5000u 0.269344
+ 61.6000u 0.266994
+ 61.7000u 0.264657
+ 61.8000u 0.262334
+ 61.9000u 0.260023
+ 62.0000u 0.257726
+ 62.1000u 0.255443
+ 62.2000u 0.253173
+ 62.3000u 0.250917
+ 62.4000u 0.248675
+ 62.5000u 0.246447
+ 62.6000u 0.244232
+ 62.7000u 0.242032
+ 62.8000u 0.239845
+ 62.9000u 0.237673
+ 63.0000u 0.235516
+ 63.1000u 0.233372
+ 63.2000u 0.231243
+ 63.3000u 0.229129
+ 63.4000u 0.227029
+ 63.5000u 0.224944
+ 63.6000u 0.222874
+ 63.7000u 0.220819
+ 63.8000u 0.218779
+ 63.9000u 0.216753
+ 64.0000u 0.214743
+ 64.1000u 0.212748
+ 64.2000u 0.210769
+ 64.3000u 0.208805
+ 64.4000u 0.206856
+ 64.5000u 0.204922
+ 64.6000u 0.203005
+ 64.7000u 0.201103
+ 64.8000u 0.199217
+ 64.9000u 0.197346
+ 65.0000u 0.195492
+ 65.1000u 0.193653
+ 65.2000u 0.191830
+ 65.3000u 0.190024
+ 65.4000u 0.188234
+ 65.5000u 0.186460
+ 65.6000u 0.184702
+ 65.7000u 0.182961
+ 65.8000u 0.181236
+ 65.9000u 0.179528
+ 66.0000u 0.177836
+ 66.1000u 0.176161
+ 66.2000u 0.174503
+ 66.3000u 0.172861
+ 66.4000u 0.171237
+ 66.5000u 0.169629
+ 66.6000u 0.168038
+ 66.7000u 0.166465
+ 66.8000u 0.164908
+ 66.9000u 0.163369
+ 67.0000u 0.161847
+ 67.1000u 0.160342
+ 67.2000u 0.158854
+ 67.3000u 0.157384
+ 67.4000u 0.155932
+ 67.5000u 0.154497
+ 67.6000u 0.153079
+ 67.7000u 0.151679
+ 67.8000u 0.150297
+ 67.9000u 0.148933
+ 68.0000u 0.147586
+ 68.1000u 0.146258
+ 68.2000u 0.144947
+ 68.3000u 0.143654
+ 68.4000u 0.142379
+ 68.5000u 0.141123
+ 68.6000u 0.139884
+ 68.7000u 0.138664
+ 68.8000u 0.137461
+ 68.9000u 0.136277
+ 69.0000u 0.135112
+ 69.1000u 0.133964
+ 69.2000u 0.132836
+ 69.3000u 0.131725
+ 69.4000u 0.130633
+ 69.5000u 0.129560
+ 69.6000u 0.128505
+ 69.7000u 0.127468
+ 69.8000u 0.126451
+ 69.9000u 0.125452
+ 70.0000u 0.124472
+ 70.1000u 0.123510
+ 70.2000u 0.122568
+ 70.3000u 0.121644
+ 70.4000u 0.120739
+ 70.5000u 0.119853
+ 70.6000u 0.118986
+ 70.7000u 0.118138
+ 70.8000u 0.117309
+ 70.9000u 0.116499
+ 71.0000u 0.115708
+ 71.1000u 0.114937
+ 71.2000u 0.114184
+ 71.3000u 0.113451
+ 71.4000u 0.112737
+ 71.5000u 0.112042
+ 71.6000u 0.111366
+ 71.7000u 0.110710
+ 71.8000u 0.110072
+ 71.9000u 0.109455
+ 72.0000u 0.108856
+ 72.1000u 0.108277
+ 72.2000u 0.107718
+ 72.3000u 0.107178
+ 72.4000u 0.106657
+ 72.5000u 0.106156
+ 72.6000u 0.105674
+ 72.7000u 0.105212
+ 72.8000u 0.104769
+ 72.9000u 0.104346
+ 73.0000u 0.103943
+ 73.1000u 0.103559
+ 73.2000u 0.103194
+ 73.3000u 0.102850
+ 73.4000u 0.102524
+ 73.5000u 0.102219
+ 73.6000u 0.101933
+ 73.7000u 0.101667
+ 73.8000u 0.101421
+ 73.9000u 0.101194
+ 74.0000u 0.100987
+ 74.1000u 0.100799
+ 74.2000u 0.100632
+ 74.3000u 0.100484
+ 74.4000u 0.100355
+ 74.5000u 0.100247
+ 74.6000u 0.100158
+ 74.7000u 0.100089
+ 74.8000u 0.100039
+ 74.9000u 0.100010
+ 75.0000u 0.100000
+ 75.1000u 0.100010
+ 75.2000u 0.100039
+ 75.3000u 0.100089
+ 75.4000u 0.100158
+ 75.5000u 0.100247
+ 75.6000u 0.100355
+ 75.7000u 0.100484
+ 75.8000u 0.100632
+ 75.9000u 0.100799
+ 76.0000u 0.100987
+ 76.1000u 0.101194
+ 76.2000u 0.101421
+ 76.3000u 0.101667
+ 76.4000u 0.101933
+ 76.5000u 0.102219
+ 76.6000u 0.102524
+ 76.7000u 0.102850
+ 76.8000u 0.103194
+ 76.9000u 0.103559
+ 77.0000u 0.103943
+ 77.1000u 0.104346
+ 77.2000u 0.104769
+ 77.3000u 0.105212
+ 77.4000u 0.105674
+ 77.5000u 0.106156
+ 77.6000u 0.106657
+ 77.7000u 0.107178
+ 77.8000u 0.107718
+ 77.9000u 0.108277
+ 78.0000u 0.108856
+ 78.1000u 0.109455
+ 78.2000u 0.110072
+ 78.3000u 0.110710
+ 78.4000u 0.111366
+ 78.5000u 0.112042
+ 78.6000u 0.112737
+ 78.7000u 0.113451
+ 78.8000u 0.114184
+ 78.9000u 0.114937
+ 79.0000u 0.115708
+ 79.1000u 0.116499
+ 79.2000u 0.117309
+ 79.3000u 0.118138
+ 79.4000u 0.118986
+ 79.5000u 0.119853
+ 79.6000u 0.120739
+ 79.7000u 0.121644
+ 79.8000u 0.122568
+ 79.9000u 0.123510
+ 80.0000u 0.124472
+ 80.1000u 0.125452
+ 80.2000u 0.126451
+ 80.3000u 0.127468
+ 80.4000u 0.128505
+ 80.5000u 0.129560
+ 80.6000u 0.130633
+ 80.7000u 0.131725
+ 80.8000u 0.132836
+ 80.9000u 0.133964
+ 81.0000u 0.135112
+ 81.1000u 0.136277
+ 81.2000u 0.137461
+ 81.3000u 0.138664
+ 81.4000u 0.139884
+ 81.5000u 0.141123
+ 81.6000u 0.142379
+ 81.7000u 0.143654
+ 81.8000u 0.144947
+ 81.9000u 0.146258
+ 82.0000u 0.147586
+ 82.1000u 0.148933
+ 82.2000u 0.150297
+ 82.3000u 0.151679
+ 82.4000u 0.153079
+ 82.5000u 0.154497
+ 82.6000u 0.155932
+ 82.7000u 0.157384
+ 82.8000u 0.158854
+ 82.9000u 0.160342
+ 83.0000u 0.161847
+ 83.1000u 0.163369
+ 83.2000u 0.164908
+ 83.3000u 0.166465
+ 83.4000u 0.168038
+ 83.5000u 0.169629
+ 83.6000u 0.171237
+ 83.7000u 0.172861
+ 83.8000u 0.174503
+ 83.9000u 0.176161
+ 84.0000u 0.177836
+ 84.1000u 0.179528
+ 84.2000u 0.181236
+ 84.3000u 0.182961
+ 84.4000u 0.184702
+ 84.5000u 0.186460
+ 84.6000u 0.188234
+ 84.7000u 0.190024
+ 84.8000u 0.191830
+ 84.9000u 0.193653
+ 85.0000u 0.195492
+ 85.1000u 0.197346
+ 85.2000u 0.199217
+ 85.3000u 0.201103
+ 85.4000u 0.203005
+ 85.5000u 0.204922
+ 85.6000u 0.206856
+ 85.7000u 0.208805
+ 85.8000u 0.210769
+ 85.9000u 0.212748
+ 86.0000u 0.214743
+ 86.1000u 0.216753
+ 86.2000u 0.218779
+ 86.3000u 0.220819
+ 86.4000u 0.222874
+ 86.5000u 0.224944
+ 86.6000u 0.227029
+ 86.7000u 0.229129
+ 86.8000u 0.231243
+ 86.9000u 0.233372
+ 87.0000u 0.235516
+ 87.1000u 0.237673
+ 87.2000u 0.239845
+ 87.3000u 0.242032
+ 87.4000u 0.244232
+ 87.5000u 0.246447
+ 87.6000u 0.248675
+ 87.7000u 0.250917
+ 87.8000u 0.253173
+ 87.9000u 0.255443
+ 88.0000u 0.257726
+ 88.1000u 0.260023
+ 88.2000u 0.262334
+ 88.3000u 0.264657
+ 88.4000u 0.266994
+ 88.5000u 0.269344
+ 88.6000u 0.271707
+ 88.7000u 0.274083
+ 88.8000u 0.276472
+ 88.9000u 0.278874
+ 89.0000u 0.281288
+ 89.1000u 0.283715
+ 89.2000u 0.286154
+ 89.3000u 0.288606
+ 89.4000u 0.291070
+ 89.5000u 0.293546
+ 89.6000u 0.296035
+ 89.7000u 0.298535
+ 89.8000u 0.301048
+ 89.9000u 0.303572
+ 90.0000u 0.306107
+ 90.1000u 0.308655
+ 90.2000u 0.311214
+ 90.3000u 0.313784
+ 90.4000u 0.316366
+ 90.5000u 0.318958
+ 90.6000u 0.321562
+ 90.7000u 0.324177
+ 90.8000u 0.326803
+ 90.9000u 0.329439
+ 91.0000u 0.332087
+ 91.1000u 0.334744
+ 91.2000u 0.337413
+ 91.3000u 0.340091
+ 91.4000u 0.342780
+ 91.5000u 0.345479
+ 91.6000u 0.348188
+ 91.7000u 0.350907
+ 91.8000u 0.353636
+ 91.9000u 0.356375
+ 92.0000u 0.359123
+ 92.1000u 0.361881
+ 92.2000u 0.364648
+ 92.3000u 0.367424
+ 92.4000u 0.370210
+ 92.5000u 0.373005
+ 92.6000u 0.375808
+ 92.7000u 0.378621
+ 92.8000u 0.381442
+ 92.9000u 0.384272
+ 93.0000u 0.387110
+ 93.1000u 0.389957
+ 93.2000u 0.392812
+ 93.3000u 0.395675
+ 93.4000u 0.398547
+ 93.5000u 0.401426
+ 93.6000u 0.404313
+ 93.7000u 0.407208
+ 93.8000u 0.410110
+ 93.9000u 0.413020
+ 94.0000u 0.415938
+ 94.1000u 0.418862
+ 94.2000u 0.421794
+ 94.3000u 0.424733
+ 94.4000u 0.427679
+ 94.5000u 0.430631
+ 94.6000u 0.433590
+ 94.7000u 0.436556
+ 94.8000u 0.439528
+ 94.9000u 0.442507
+ 95.0000u 0.445492
+ 95.1000u 0.448482
+ 95.2000u 0.451479
+ 95.3000u 0.454482
+ 95.4000u 0.457490
+ 95.5000u 0.460504
+ 95.6000u 0.463524
+ 95.7000u 0.466549
+ 95.8000u 0.469579
+ 95.9000u 0.472615
+ 96.0000u 0.475655
+ 96.1000u 0.478700
+ 96.2000u 0.481751
+ 96.3000u 0.484805
+ 96.4000u 0.487865
+ 96.5000u 0.490928
+ 96.6000u 0.493996
+ 96.7000u 0.497069
+ 96.8000u 0.500145
+ 96.9000u 0.503225
+ 97.0000u 0.506309
+ 97.1000u 0.509397
+ 97.2000u 0.512488
+ 97.3000u 0.515583
+ 97.4000u 0.518681
+ 97.5000u 0.521783
+ 97.6000u 0.524887
+ 97.7000u 0.527995
+ 97.8000u 0.531105
+ 97.9000u 0.534218
+ 98.0000u 0.537333
+ 98.1000u 0.540451
+ 98.2000u 0.543572
+ 98.3000u 0.546694
+ 98.4000u 0.549819
+ 98.5000u 0.552946
+ 98.6000u 0.556074
+ 98.7000u 0.559205
+ 98.8000u 0.562337
+ 98.9000u 0.565470
+ 99.0000u 0.568605
+ 99.1000u 0.571741
+ 99.2000u 0.574878
+ 99.3000u 0.578016
+ 99.4000u 0.581155
+ 99.5000u 0.584295
+ 99.6000u 0.587435
+ 99.7000u 0.590576
+ 99.8000u 0.593717
+ 99.9000u 0.596858
+ 100.0000u 0.600000
+ 101.0000u 1.100000
+ 101.8000u 1.100000
+ 102.8000u 0.100000
+ 114.0000u 0.100000
+ )
Rsource vin_src vin 1k

* TRACK from clock_gate: 1.5 us high every 10 us, and a last sample at 101.5 us
Vtrack track_src 0 PULSE(0 {vdd} 0 0.2n 0.2n 1.5u 10u 10)
Vtrack2 track_src2 track_src PULSE(0 {vdd} 100u 0.2n 0.2n 1.5u 20u 1)
Rtrack track_src2 track 500

Xswitch vin top track vdd vss sample_switch

* load: one side of the array with its bottom plates at VCM, and the comparator input
Xarray top vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
Ccomparator top 0 10f

* start the top plate at the input: the run starts in hold, where the top reaches the supplies only
* through the off switch, which the operating point cannot resolve at ff_hot
.ic v(top)=0.6

.tran 2n 105u
.control
set num_threads=1
save v(top) v(track) v(vdd) v(vin) v(vss) v(xswitch.bot_reset) v(xswitch.cap_bot) v(xswitch.cap_top) v(xswitch.gate) v(xswitch.gate_low) v(xswitch.off_gate) v(xswitch.off_s) v(xswitch.pass_gate) v(xswitch.track_b) v(xswitch.track_buf) v(xswitch.track_slow) v(xswitch.track_slow_b)
run

* largest gate-source and gate-drain voltage of every device over the whole run
let max_vgs_v = 0
let max_vgd_v = 0
let worst_device = 0
let vgs = vecmax(abs(v(xswitch.gate) - v(top)))
let vgd = vecmax(abs(v(xswitch.gate) - v(vin)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 1
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 1
end
echo XMS vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.gate) - v(xswitch.cap_bot)))
let vgd = vecmax(abs(v(xswitch.gate) - v(vin)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 2
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 2
end
echo XMIN vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.bot_reset) - v(vss)))
let vgd = vecmax(abs(v(xswitch.bot_reset) - v(xswitch.cap_bot)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 3
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 3
end
echo XMCHB vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.gate) - v(xswitch.cap_top)))
let vgd = vecmax(abs(v(xswitch.gate) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 4
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 4
end
echo XMCHT vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.pass_gate) - v(xswitch.gate)))
let vgd = vecmax(abs(v(xswitch.pass_gate) - v(xswitch.cap_top)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 5
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 5
end
echo XMTOP vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.gate) - v(xswitch.cap_bot)))
let vgd = vecmax(abs(v(xswitch.gate) - v(xswitch.pass_gate)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 6
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 6
end
echo XMFOL vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_buf) - v(xswitch.cap_bot)))
let vgd = vecmax(abs(v(xswitch.track_buf) - v(xswitch.pass_gate)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 7
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 7
end
echo XMKICK vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_buf) - v(xswitch.pass_gate)))
let vgd = vecmax(abs(v(xswitch.track_buf) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 8
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 8
end
echo XMPUP vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(vdd) - v(xswitch.gate_low)))
let vgd = vecmax(abs(v(vdd) - v(xswitch.gate)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 9
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 9
end
echo XMCAS vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.off_gate) - v(vss)))
let vgd = vecmax(abs(v(xswitch.off_gate) - v(xswitch.gate_low)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 10
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 10
end
echo XMOFF vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(track) - v(xswitch.track_b)))
let vgd = vecmax(abs(v(track) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 11
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 11
end
echo XMI1P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(track) - v(vss)))
let vgd = vecmax(abs(v(track) - v(xswitch.track_b)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 12
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 12
end
echo XMI1N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_b) - v(xswitch.track_buf)))
let vgd = vecmax(abs(v(xswitch.track_b) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 13
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 13
end
echo XMI2P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_b) - v(vss)))
let vgd = vecmax(abs(v(xswitch.track_b) - v(xswitch.track_buf)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 14
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 14
end
echo XMI2N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_buf) - v(xswitch.track_slow_b)))
let vgd = vecmax(abs(v(xswitch.track_buf) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 15
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 15
end
echo XMD1P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_buf) - v(vss)))
let vgd = vecmax(abs(v(xswitch.track_buf) - v(xswitch.track_slow_b)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 16
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 16
end
echo XMD1N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow_b) - v(xswitch.track_slow)))
let vgd = vecmax(abs(v(xswitch.track_slow_b) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 17
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 17
end
echo XMD2P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow_b) - v(vss)))
let vgd = vecmax(abs(v(xswitch.track_slow_b) - v(xswitch.track_slow)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 18
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 18
end
echo XMD2N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(track) - v(xswitch.off_gate)))
let vgd = vecmax(abs(v(track) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 19
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 19
end
echo XMO1P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow) - v(xswitch.off_gate)))
let vgd = vecmax(abs(v(xswitch.track_slow) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 20
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 20
end
echo XMO2P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(track) - v(xswitch.off_s)))
let vgd = vecmax(abs(v(track) - v(xswitch.off_gate)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 21
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 21
end
echo XMO1N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow) - v(vss)))
let vgd = vecmax(abs(v(xswitch.track_slow) - v(xswitch.off_s)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 22
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 22
end
echo XMO2N vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow) - v(xswitch.bot_reset)))
let vgd = vecmax(abs(v(xswitch.track_slow) - v(vdd)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 23
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 23
end
echo XMR1P vgs $&vgs vgd $&vgd
let vgs = vecmax(abs(v(xswitch.track_slow) - v(vss)))
let vgd = vecmax(abs(v(xswitch.track_slow) - v(xswitch.bot_reset)))
if vgs > max_vgs_v
  let max_vgs_v = vgs
  let worst_vgs_device = 24
end
if vgd > max_vgd_v
  let max_vgd_v = vgd
  let worst_vgd_device = 24
end
echo XMR1N vgs $&vgs vgd $&vgd
print max_vgs_v max_vgd_v

* tracking error at each sampling instant of the sine, 1 ns before TRACK falls
let lsb = 1.0 / 512
let tracking_worst = 0
let track_error = v(top) - v(vin)
meas tran e0 find track_error at=1.499u
if abs(e0) > tracking_worst
  let tracking_worst = abs(e0)
end
meas tran e1 find track_error at=11.499u
if abs(e1) > tracking_worst
  let tracking_worst = abs(e1)
end
meas tran e2 find track_error at=21.499u
if abs(e2) > tracking_worst
  let tracking_worst = abs(e2)
end
meas tran e3 find track_error at=31.499u
if abs(e3) > tracking_worst
  let tracking_worst = abs(e3)
end
meas tran e4 find track_error at=41.499u
if abs(e4) > tracking_worst
  let tracking_worst = abs(e4)
end
meas tran e5 find track_error at=51.499u
if abs(e5) > tracking_worst
  let tracking_worst = abs(e5)
end
meas tran e6 find track_error at=61.499u
if abs(e6) > tracking_worst
  let tracking_worst = abs(e6)
end
meas tran e7 find track_error at=71.499u
if abs(e7) > tracking_worst
  let tracking_worst = abs(e7)
end
meas tran e8 find track_error at=81.499u
if abs(e8) > tracking_worst
  let tracking_worst = abs(e8)
end
meas tran e9 find track_error at=91.499u
if abs(e9) > tracking_worst
  let tracking_worst = abs(e9)
end
let tracking_error_lsb = tracking_worst / lsb

* pedestal of each sample: held value 100 ns after TRACK falls against the input at the instant
let pedestal_min = 1
let pedestal_max = -1
meas tran before0 find v(vin) at=1.499u
meas tran after0 find v(top) at=1.600u
let pedestal = after0 - before0
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before1 find v(vin) at=11.499u
meas tran after1 find v(top) at=11.600u
let pedestal = after1 - before1
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before2 find v(vin) at=21.499u
meas tran after2 find v(top) at=21.600u
let pedestal = after2 - before2
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before3 find v(vin) at=31.499u
meas tran after3 find v(top) at=31.600u
let pedestal = after3 - before3
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before4 find v(vin) at=41.499u
meas tran after4 find v(top) at=41.600u
let pedestal = after4 - before4
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before5 find v(vin) at=51.499u
meas tran after5 find v(top) at=51.600u
let pedestal = after5 - before5
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before6 find v(vin) at=61.499u
meas tran after6 find v(top) at=61.600u
let pedestal = after6 - before6
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before7 find v(vin) at=71.499u
meas tran after7 find v(top) at=71.600u
let pedestal = after7 - before7
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before8 find v(vin) at=81.499u
meas tran after8 find v(top) at=81.600u
let pedestal = after8 - before8
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
meas tran before9 find v(vin) at=91.499u
meas tran after9 find v(top) at=91.600u
let pedestal = after9 - before9
if pedestal > pedestal_max
  let pedestal_max = pedestal
end
if pedestal < pedestal_min
  let pedestal_min = pedestal
end
let pedestal_mv = pedestal_max * 1000
let pedestal_spread_lsb = (pedestal_max - pedestal_min) / lsb

print tracking_error_lsb pedestal_mv pedestal_spread_lsb
.endc
.end
