Crossings
=========

The sign-off corners hold process, supply and temperature at the ends of the
operating range together. The crossings pair them the other way, and set the
passives against the transistors. They run outside CI, once before the corners
count as closed.

``make crossings`` runs each bench at each crossing corner with

   ``signoff sim crossings/punbuf.toml BENCH --corner C --out build/crossings/BENCH_C``

and then ``crossings/report.py`` writes this page from the logs and values.csv
files. These runs were made on commit 10ed7ba with uncommitted changes.
Every row value was read on the schematic. A row shows its verdict and the
range of its values, a figure the value or range that signoff printed. Failed
runs and missed rows are kept as they were found.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - ff_cold_bcs
     - ff
     - 3.6 V
     - -20 C
     - res bcs, cap bcs, hbt bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -20 C
     - res wcs, cap wcs, hbt wcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - typical
   * - sf_hot_low
     - sf
     - 3.0 V
     - 85 C
     - typical
   * - fs_hot_low
     - fs
     - 3.0 V
     - 85 C
     - typical
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 85 C
     - res bcs, cap bcs, hbt bcs

function
--------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row function_tt
     - met, 0.0020608 to 0.053797 mV
     - met, 0.011179 to 0.06005 mV
     - met, 0.0018157 to 0.31371 mV
     - met, 0.0055074 to 0.18446 mV
     - met, 0.0030463 to 0.10171 mV
     - met, 0.00343 to 0.082457 mV
   * - row function
     - met, 0.0020608 to 0.053797 mV
     - met, 0.011179 to 0.06005 mV
     - met, 0.0018157 to 0.31371 mV
     - met, 0.0055074 to 0.18446 mV
     - met, 0.0030463 to 0.10171 mV
     - met, 0.00343 to 0.082457 mV
   * - err
     - 0.0020608 to 0.053797
     - 0.011179 to 0.06005
     - 0.0018157 to 0.31371
     - 0.0055074 to 0.18446
     - 0.0030463 to 0.10171
     - 0.00343 to 0.082457

settle_fast
-----------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row settle_fast_rise
     - met, 0.95516 us
     - met, 1.8519 us
     - met, 2.0413 us
     - met, 2.0303 us
     - met, 2.1525 us
     - met, 1.6266 us
   * - row settle_fast_fall
     - met, 1.2227 us
     - met, 0.76564 us
     - met, 0.70662 us
     - met, 0.72564 us
     - met, 0.61637 us
     - met, 1.1536 us
   * - row settle_fast_rise_stretch
     - met, 0.95516 us
     - missed, 1.8519 us
     - missed, 2.0413 us
     - missed, 2.0303 us
     - missed, 2.1525 us
     - missed, 1.6266 us
   * - row settle_fast_fall_stretch
     - met, 1.2227 us
     - met, 0.76564 us
     - met, 0.70662 us
     - met, 0.72564 us
     - met, 0.61637 us
     - met, 1.1536 us
   * - final_rise
     - 3.4
     - 3.4
     - 2.7997
     - 2.7998
     - 2.7999
     - 2.7999
   * - settled_rise
     - 8.9602e-06
     - 9.8569e-06
     - 1.0046e-05
     - 1.0035e-05
     - 1.0157e-05
     - 9.6316e-06
   * - peak_rise
     - 3.45
     - 3.4227
     - 2.817
     - 2.8187
     - 2.8169
     - 2.8306
   * - idle_draw_rise
     - 1.6027e-05
     - 1.6026e-05
     - 1.4657e-05
     - 1.4374e-05
     - 1.4381e-05
     - 1.3511e-05
   * - released_rise
     - 8.8998e-06
     - 8.5507e-06
     - 8.5716e-06
     - 8.5413e-06
     - 8.6006e-06
     - 8.5621e-06
   * - column_rise
     - 3.4141
     - 3.4225
     - 2.8168
     - 2.8185
     - 2.8168
     - 2.8303
   * - final_fall
     - 0.2
     - 0.20001
     - 0.19994
     - 0.19998
     - 0.19998
     - 0.19999
   * - settled_fall
     - 1.7228e-05
     - 1.6771e-05
     - 1.6712e-05
     - 1.6731e-05
     - 1.6621e-05
     - 1.7159e-05
   * - dip_fall
     - 0.18319
     - 0.20001
     - 0.19994
     - 0.19998
     - 0.19998
     - 0.19241
   * - idle_sink_fall
     - 1.762e-05
     - 1.762e-05
     - 1.6084e-05
     - 1.5681e-05
     - 1.5767e-05
     - 1.4347e-05
   * - released_fall
     - 1.651e-05
     - 1.662e-05
     - 1.6724e-05
     - 1.6744e-05
     - 1.6636e-05
     - 1.6639e-05
   * - column_fall
     - 0.18324
     - 0.20343
     - 0.20158
     - 0.20135
     - 0.20027
     - 0.19257
   * - t_rise
     - 0.95516
     - 1.8519
     - 2.0413
     - 2.0303
     - 2.1525
     - 1.6266
   * - t_fall
     - 1.2227
     - 0.76564
     - 0.70662
     - 0.72564
     - 0.61637
     - 1.1536
   * - overshoot_rise
     - 49.998
     - 22.74
     - 17.368
     - 18.877
     - 17.042
     - 30.618
   * - overshoot_fall
     - 16.802
     - 0
     - 0
     - -0.0001
     - 0
     - 7.5765
   * - release_rise
     - -14.112
     - -22.563
     - -17.153
     - -18.73
     - -16.886
     - -30.322
   * - release_fall
     - -16.76
     - 3.4158
     - 1.6387
     - 1.368
     - 0.2904
     - -7.4238

settle_eco
----------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row settle_eco_rise
     - met, 2.2077 us
     - met, 1.5491 us
     - met, 1.0552 us
     - met, 1.0041 us
     - met, 1.1104 us
     - met, 2.0594 us
   * - row settle_eco_fall
     - met, 0.88418 us
     - met, 1.0031 us
     - met, 2.3237 us
     - met, 2.4602 us
     - met, 2.3535 us
     - met, 1.8133 us
   * - final_rise
     - 3.4
     - 3.4
     - 2.7999
     - 2.8
     - 2.8
     - 2.8
   * - settled_rise
     - 1.7213e-05
     - 1.6554e-05
     - 1.606e-05
     - 1.6009e-05
     - 1.6115e-05
     - 1.7064e-05
   * - peak_rise
     - 3.4548
     - 3.4
     - 2.8
     - 2.8001
     - 2.8001
     - 2.8056
   * - idle_draw_rise
     - 7.2011e-06
     - 7.2021e-06
     - 6.2223e-06
     - 6.096e-06
     - 6.0738e-06
     - 5.9644e-06
   * - released_rise
     - 1.613e-05
     - 1.6058e-05
     - 1.6049e-05
     - 1.6003e-05
     - 1.6105e-05
     - 1.5849e-05
   * - column_rise
     - 3.4535
     - 3.3955
     - 2.7965
     - 2.7967
     - 2.7966
     - 2.8045
   * - final_fall
     - 0.20002
     - 0.20004
     - 0.20004
     - 0.20005
     - 0.20005
     - 0.20003
   * - settled_fall
     - 3.0889e-05
     - 3.1008e-05
     - 3.2329e-05
     - 3.2465e-05
     - 3.2359e-05
     - 3.1818e-05
   * - dip_fall
     - 0.20002
     - 0.20004
     - 0.20004
     - 0.20005
     - 0.20005
     - 0.20003
   * - idle_sink_fall
     - 8.5206e-06
     - 8.5186e-06
     - 7.4407e-06
     - 7.2873e-06
     - 7.2878e-06
     - 7.1518e-06
   * - released_fall
     - 3.0911e-05
     - 3.1005e-05
     - 3.1363e-05
     - 3.1387e-05
     - 3.1195e-05
     - 3.1154e-05
   * - column_fall
     - 0.20172
     - 0.20316
     - 0.20596
     - 0.20628
     - 0.20637
     - 0.20534
   * - t_rise
     - 2.2077
     - 1.5491
     - 1.0552
     - 1.0041
     - 1.1104
     - 2.0594
   * - t_fall
     - 0.88418
     - 1.0031
     - 2.3237
     - 2.4602
     - 2.3535
     - 1.8133
   * - overshoot_rise
     - 54.875
     - 0
     - 0.095
     - 0.101
     - 0.072
     - 5.567
   * - overshoot_fall
     - 0
     - 0
     - 0
     - 0
     - 0
     - -0.0001
   * - release_rise
     - -53.572
     - 4.421
     - 3.452
     - 3.261
     - 3.412
     - -4.511
   * - release_fall
     - 1.6998
     - 3.1199
     - 5.9177
     - 6.231
     - 6.318
     - 5.3008

settle_steps_fast
-----------------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row settle_steps_fast
     - met, 0.11596 to 0.95583 us
     - met, 0.07837 to 1.5377 us
     - met, 0.26712 to 1.5896 us
     - met, 0.27686 to 1.5938 us
     - met, 0.25846 to 1.657 us
     - met, 0.22518 to 1.455 us
   * - settled
     - 8.121e-06 to 5.631e-05
     - 8.275e-06 to 5.6536e-05
     - 8.3158e-06 to 5.6999e-05
     - 8.2819e-06 to 5.7096e-05
     - 8.2806e-06 to 5.7088e-05
     - 8.26e-06 to 5.6951e-05
   * - gap_end
     - -4.4419e-05 to 5.9379e-06
     - -4.484e-05 to 1.4713e-05
     - -0.00033841 to -6.2057e-05
     - -0.00020813 to -2.2448e-05
     - -0.00011025 to 8.5262e-07
     - -5.7806e-05 to 1.71e-05
   * - t_step
     - 0.11596 to 0.95583
     - 0.07837 to 1.5377
     - 0.26712 to 1.5896
     - 0.27686 to 1.5938
     - 0.25846 to 1.657
     - 0.22518 to 1.455
   * - end_err
     - -0.044419 to 0.0059379
     - -0.04484 to 0.014713
     - -0.33841 to -0.062057
     - -0.20813 to -0.022448
     - -0.11025 to 0.00085262
     - -0.057806 to 0.0171

settle_steps_eco
----------------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row settle_steps_eco
     - not measured
     - met, 0.33763 to 0.88488 us
     - met, 0.43135 to 2.5076 us
     - met, 0.43186 to 2.5664 us
     - met, 0.3171 to 2.5963 us
     - met, 0.30245 to 2.8168 us
   * - settled
     - failed
     - 1.6504e-05 to 0.00011285
     - 1.6603e-05 to 0.00011363
     - 1.6657e-05 to 0.0001137
     - 1.6684e-05 to 0.00011373
     - 1.6359e-05 to 0.00011326
   * - gap_end
     - failed
     - -4.4047e-05 to 2.9778e-05
     - -8.136e-05 to 2.4026e-05
     - -4.1227e-05 to 3.4643e-05
     - -2.2645e-05 to 4.8369e-05
     - -1.9569e-05 to 3.6659e-05
   * - t_step
     - failed
     - 0.33763 to 0.88488
     - 0.43135 to 2.5076
     - 0.43186 to 2.5664
     - 0.3171 to 2.5963
     - 0.30245 to 2.8168
   * - end_err
     - failed
     - -0.044047 to 0.029778
     - -0.08136 to 0.024026
     - -0.041227 to 0.034643
     - -0.022645 to 0.048369
     - -0.019569 to 0.036659

* At ff_cold_bcs the run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.62036e-05, timestep = 6.25e-21: trouble with node "x1n.xcmp.cp", run simulation(s) aborted and 1 more; see build/crossings/settle_steps_eco_ff_cold_bcs/spec/settle_steps_eco/ff_cold_bcs/run.log
* At ff_cold_bcs signoff sim exited with status 1.

mode_change
-----------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row mode_change_settle
     - met, 6.3415 to 47.352 %
     - not measured
     - met, 7.7853 to 71.031 %
     - met, 7.237 to 72.425 %
     - met, 8.752 to 74.762 %
     - met, 6.9085 to 64.998 %
   * - row mode_change_glitch
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - glitch
     - 0.10097 to 0.14253
     - failed
     - 0.18966 to 0.21931
     - 0.13884 to 0.20458
     - 0.099647 to 0.17696
     - 0.10109 to 0.18939
   * - settled
     - 1.0848e-05 to 3.1309e-05
     - failed
     - 1.0772e-05 to 3.2286e-05
     - 1.0739e-05 to 3.2383e-05
     - 1.083e-05 to 3.2388e-05
     - 1.072e-05 to 3.2012e-05
   * - before
     - 0.19997 to 3.4
     - failed
     - 0.19986 to 2.7999
     - 0.19989 to 2.8
     - 0.1999 to 2.8
     - 0.19992 to 2.8
   * - at_switch
     - 0.28672 to 2.4341
     - failed
     - 1.3319 to 2.0421
     - 1.4417 to 2.0582
     - 1.2966 to 1.8886
     - 1.3664 to 1.9447
   * - settle_pct
     - 6.3415 to 47.352
     - failed
     - 7.7853 to 71.031
     - 7.237 to 72.425
     - 8.752 to 74.762
     - 6.9085 to 64.998
   * - switch_progress
     - 2.7098 to 69.817
     - failed
     - 29.147 to 64.07
     - 28.528 to 68.299
     - 35.051 to 61.445
     - 34.074 to 67.105

* At ff_cold_bcs signoff sim exited with status 1.
* At ff_cold_wcs the run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 17 more; see build/crossings/mode_change_ff_cold_wcs/spec/mode_change/ff_cold_wcs/run.log
* At ff_cold_wcs signoff sim exited with status 1.
* At ff_hot_low signoff sim exited with status 1.
* At sf_hot_low signoff sim exited with status 1.
* At fs_hot_low signoff sim exited with status 1.
* At ss_hot_bcs signoff sim exited with status 1.

loop
----

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row stability
     - not measured
     - not measured
     - met, 55.635 to 86.866 deg
     - met, 56.032 to 85.838 deg
     - met, 56.524 to 84.651 deg
     - met, 51.069 to 84.243 deg
   * - pm, cload=100p fast=1
     - failed
     - 57.558 to 59.302
     - 55.635 to 65.398
     - 56.032 to 64.304
     - 56.524 to 61.587
     - 51.069 to 59.685
   * - ugf_mhz, cload=100p fast=1
     - failed
     - 5.612 to 12.363
     - 2.87 to 6.0983
     - 3.0389 to 6.6935
     - 3.3513 to 7.5655
     - 3.0844 to 6.4205
   * - pm, cload=330p fast=1
     - failed
     - 65.729 to 75.942
     - 77.25 to 77.523
     - 75.162 to 76.947
     - 71.41 to 76.622
     - 71.981 to 73.53
   * - ugf_mhz, cload=330p fast=1
     - failed
     - 5.1435 to 12.146
     - 2.3908 to 5.8366
     - 2.5769 to 6.4664
     - 2.9053 to 7.3611
     - 2.5424 to 6.1484
   * - pm, cload=1n fast=1
     - failed
     - 68.111 to 81.714
     - 81.352 to 86.866
     - 78.516 to 85.838
     - 74.39 to 84.651
     - 75.838 to 83.707
   * - ugf_mhz, cload=1n fast=1
     - failed
     - 5.0865 to 12.123
     - 2.3173 to 5.8081
     - 2.5092 to 6.4422
     - 2.8436 to 7.3396
     - 2.4565 to 6.1191
   * - pm, cload=100p fast=0
     - failed
     - failed
     - 62.133 to 64.233
     - 61.848 to 63.877
     - 61.937 to 63.902
     - 58.383 to 62.503
   * - ugf_mhz, cload=100p fast=0
     - failed
     - failed
     - 2.224 to 4.6338
     - 2.1573 to 4.4623
     - 2.1183 to 4.4564
     - 1.875 to 3.8158
   * - pm, cload=330p fast=0
     - failed
     - failed
     - 71.569 to 78.91
     - 71.852 to 78.722
     - 71.887 to 78.722
     - 73.132 to 77.181
   * - ugf_mhz, cload=330p fast=0
     - failed
     - failed
     - 2.074 to 4.5547
     - 2.0042 to 4.3805
     - 1.9631 to 4.3744
     - 1.6624 to 3.6921
   * - pm, cload=1n fast=0
     - failed
     - failed
     - 73.856 to 83.843
     - 74.229 to 83.823
     - 74.268 to 83.928
     - 76.398 to 84.243
   * - ugf_mhz, cload=1n fast=0
     - failed
     - failed
     - 2.0568 to 4.5463
     - 1.9865 to 4.3719
     - 1.9451 to 4.3658
     - 1.635 to 3.6789

* At ff_cold_bcs cload=100p fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_100p_fast_0/post.log
* At ff_cold_bcs cload=100p fast=1 the run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_100p_fast_1/run.log
* At ff_cold_bcs cload=330p fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_330p_fast_0/post.log
* At ff_cold_bcs cload=330p fast=1 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_330p_fast_1/post.log
* At ff_cold_bcs cload=1n fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_1n_fast_0/post.log
* At ff_cold_bcs cload=1n fast=1 the run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/loop_ff_cold_bcs/spec/loop/ff_cold_bcs_cload_1n_fast_1/run.log
* At ff_cold_bcs signoff sim exited with status 1.
* At ff_cold_wcs cload=100p fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_wcs/spec/loop/ff_cold_wcs_cload_100p_fast_0/post.log
* At ff_cold_wcs cload=330p fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_wcs/spec/loop/ff_cold_wcs_cload_330p_fast_0/post.log
* At ff_cold_wcs cload=1n fast=0 the run failed: the post of bench loop exited with 1: loop_pm: the loop gain never falls through 0 dB in the sweep; see build/crossings/loop_ff_cold_wcs/spec/loop/ff_cold_wcs_cload_1n_fast_0/post.log
* At ff_cold_wcs signoff sim exited with status 1.

idle
----

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row iq_fast
     - missed, 15.95 to 16.571 uA
     - missed, 15.95 to 16.571 uA
     - met, 14.651 to 14.992 uA
     - met, 14.373 to 14.588 uA
     - met, 14.376 to 14.668 uA
     - met, 13.237 to 13.534 uA
   * - row iq_eco
     - missed, 7.1293 to 7.5235 uA
     - missed, 7.1294 to 7.5242 uA
     - met, 6.2244 to 6.4237 uA
     - met, 6.0984 to 6.2681 uA
     - met, 6.0753 to 6.2694 uA
     - met, 5.9663 to 6.1334 uA
   * - row iq_eco_stretch
     - missed, 7.1293 to 7.5235 uA
     - missed, 7.1294 to 7.5242 uA
     - missed, 6.2244 to 6.4237 uA
     - missed, 6.0984 to 6.2681 uA
     - missed, 6.0753 to 6.2694 uA
     - missed, 5.9663 to 6.1334 uA
   * - row iq_mismatch_fast
     - not measured
     - not measured
     - missed, 13.754 to 16.382 uA
     - met, 13.54 to 15.694 uA
     - met, 13.516 to 15.919 uA
     - met, 12.614 to 14.121 uA
   * - row iq_mismatch_eco
     - not measured
     - not measured
     - missed, 5.7656 to 7.1012 uA
     - met, 5.6573 to 6.8768 uA
     - met, 5.6418 to 6.9099 uA
     - met, 5.55 to 6.7118 uA
   * - supply_fast
     - -1.6571e-05 to -1.595e-05
     - -1.6571e-05 to -1.595e-05
     - -1.4992e-05 to -1.4651e-05
     - -1.4588e-05 to -1.4373e-05
     - -1.4668e-05 to -1.4376e-05
     - -1.3534e-05 to -1.3237e-05
   * - supply_eco
     - -7.5235e-06 to -7.1293e-06
     - -7.5242e-06 to -7.1294e-06
     - -6.4237e-06 to -6.2244e-06
     - -6.2681e-06 to -6.0984e-06
     - -6.2694e-06 to -6.0753e-06
     - -6.1334e-06 to -5.9663e-06
   * - iq_fast
     - 15.95 to 16.571
     - 15.95 to 16.571
     - 14.651 to 14.992
     - 14.373 to 14.588
     - 14.376 to 14.668
     - 13.237 to 13.534
   * - iq_eco
     - 7.1293 to 7.5235
     - 7.1294 to 7.5242
     - 6.2244 to 6.4237
     - 6.0984 to 6.2681
     - 6.0753 to 6.2694
     - 5.9663 to 6.1334

* At ff_cold_bcs mismatch the run failed: 12 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 13 more; see build/crossings/idle_ff_cold_bcs/spec/idle/ff_cold_bcs_sample_2/run.log
* At ff_cold_bcs signoff sim exited with status 1.
* At ff_cold_wcs mismatch the run failed: 7 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 13 more; see build/crossings/idle_ff_cold_wcs/spec/idle/ff_cold_wcs_sample_2/run.log
* At ff_cold_wcs signoff sim exited with status 1.
* At ff_hot_low mismatch the run failed: supply_fast=-1.6382e-05..-1.3754e-05(sigma 4.87e-07), supply_eco=-7.1012e-06..-5.7656e-06(sigma 2.73e-07), iq_fast=13.754..16.382(sigma 0.487), iq_eco=5.7656..7.1012(sigma 0.273)
* At ff_hot_low signoff sim exited with status 1.
* At sf_hot_low mismatch the run failed: supply_fast=-1.5694e-05..-1.354e-05(sigma 4.3e-07), supply_eco=-6.8768e-06..-5.6573e-06(sigma 2.52e-07), iq_fast=13.54..15.694(sigma 0.43), iq_eco=5.6573..6.8768(sigma 0.252)
* At fs_hot_low mismatch the run failed: supply_fast=-1.5919e-05..-1.3516e-05(sigma 4.55e-07), supply_eco=-6.9099e-06..-5.6418e-06(sigma 2.61e-07), iq_fast=13.516..15.919(sigma 0.455), iq_eco=5.6418..6.9099(sigma 0.261)
* At ss_hot_bcs mismatch the run failed: supply_fast=-1.4121e-05..-1.2614e-05(sigma 3.23e-07), supply_eco=-6.7118e-06..-5.55e-06(sigma 2.42e-07), iq_fast=12.614..14.121(sigma 0.323), iq_eco=5.55..6.7118(sigma 0.242)

startup
-------

.. list-table::
   :header-rows: 1

   * - Figure or row
     - ff_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - ss_hot_bcs
   * - row startup
     - met, 0.02434 to 1.773 us
     - met, 0.05045 to 2.2613 us
     - met, 0.16289 to 1.7854 us
     - met, 0.19288 to 2.3712 us
     - met, 0.19751 to 2.1405 us
     - met, 0.10021 to 2.7501 us
   * - exit_fast
     - 1.0024e-05
     - 1.0053e-05
     - 1.0236e-05
     - 1.0308e-05
     - 1.028e-05
     - 1.0262e-05
   * - exit_eco
     - 1.0027e-05
     - 1.005e-05
     - 1.0163e-05
     - 1.0193e-05
     - 1.0198e-05
     - 1.01e-05
   * - exit_late
     - 3.1773e-05
     - 3.2261e-05
     - 3.1785e-05
     - 3.2371e-05
     - 3.2141e-05
     - 3.275e-05
   * - t_start
     - 0.02434 to 1.773
     - 0.05045 to 2.2613
     - 0.16289 to 1.7854
     - 0.19288 to 2.3712
     - 0.19751 to 2.1405
     - 0.10021 to 2.7501
