Crossings
=========

The sign-off corners hold process, supply and temperature at the ends of the
operating range together. The crossings pair them the other way, and set the
passives against the transistors. They run outside CI, once before the corners
count as closed.

``make crossings`` runs each bench at each crossing corner with

   ``signoff sim crossings/punbuf.toml BENCH --corner C --out build/crossings/BENCH_C``

and then ``crossings/report.py`` writes this page from the logs and values.csv
files. These runs were made on commit 7ab6e8d.
Every row value was read on the extracted netlist of the drawn buffer. A row shows its verdict and the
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
     - met, 0.0077467 to 0.072475 mV
     - met, 0.01466 to 0.084511 mV
     - met, 0.0090628 to 0.18434 mV
     - met, 0.0027236 to 0.12054 mV
     - met, 0.003934 to 0.09798 mV
     - met, 0.001045 to 0.080556 mV
   * - row function
     - met, 0.0077467 to 0.072475 mV
     - met, 0.01466 to 0.084511 mV
     - met, 0.0090628 to 0.18434 mV
     - met, 0.0027236 to 0.12054 mV
     - met, 0.003934 to 0.09798 mV
     - met, 0.001045 to 0.080556 mV
   * - err
     - 0.0077467 to 0.072475
     - 0.01466 to 0.084511
     - 0.0090628 to 0.18434
     - 0.0027236 to 0.12054
     - 0.003934 to 0.09798
     - 0.001045 to 0.080556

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
     - met, 1.3676 us
     - met, 1.8956 us
     - met, 1.6517 us
     - met, 1.4881 us
     - met, 1.8227 us
     - met, 1.3008 us
   * - row settle_fast_fall
     - met, 1.404 us
     - met, 1.785 us
     - met, 1.9636 us
     - met, 2.0071 us
     - met, 1.931 us
     - met, 1.3116 us
   * - row settle_fast_rise_stretch
     - met, 1.3676 us
     - missed, 1.8956 us
     - missed, 1.6517 us
     - met, 1.4881 us
     - missed, 1.8227 us
     - met, 1.3008 us
   * - row settle_fast_fall_stretch
     - met, 1.404 us
     - missed, 1.785 us
     - missed, 1.9636 us
     - missed, 2.0071 us
     - missed, 1.931 us
     - met, 1.3116 us
   * - final_rise
     - 3.4
     - 3.3999
     - 2.7998
     - 2.7999
     - 2.7999
     - 2.7999
   * - settled_rise
     - 9.3726e-06
     - 9.9006e-06
     - 9.6567e-06
     - 9.4931e-06
     - 9.8277e-06
     - 9.3058e-06
   * - peak_rise
     - 3.5042
     - 3.4679
     - 2.8476
     - 2.854
     - 2.8485
     - 2.8707
   * - idle_draw_rise
     - 1.5811e-05
     - 1.5811e-05
     - 1.3652e-05
     - 1.3362e-05
     - 1.2829e-05
     - 1.2511e-05
   * - released_rise
     - 9.0481e-06
     - 8.5971e-06
     - 8.58e-06
     - 8.548e-06
     - 8.6033e-06
     - 8.9523e-06
   * - column_rise
     - 3.4206
     - 3.4641
     - 2.8475
     - 2.8539
     - 2.8485
     - 2.8197
   * - final_fall
     - 0.2
     - 0.20002
     - 0.19998
     - 0.2
     - 0.19999
     - 0.19999
   * - settled_fall
     - 1.7409e-05
     - 1.779e-05
     - 1.7969e-05
     - 1.8012e-05
     - 1.7936e-05
     - 1.7317e-05
   * - dip_fall
     - 0.12041
     - 0.14606
     - 0.16721
     - 0.16479
     - 0.15598
     - 0.14378
   * - idle_sink_fall
     - 1.738e-05
     - 1.7382e-05
     - 1.4408e-05
     - 1.3963e-05
     - 1.3701e-05
     - 1.3074e-05
   * - released_fall
     - 1.7434e-05
     - 1.7434e-05
     - 1.6792e-05
     - 1.6794e-05
     - 1.7439e-05
     - 1.735e-05
   * - column_fall
     - 0.19926
     - 0.20514
     - 0.16745
     - 0.16502
     - 0.20612
     - 0.19893
   * - t_rise
     - 1.3676
     - 1.8956
     - 1.6517
     - 1.4881
     - 1.8227
     - 1.3008
   * - t_fall
     - 1.404
     - 1.785
     - 1.9636
     - 2.0071
     - 1.931
     - 1.3116
   * - overshoot_rise
     - 104.22
     - 67.975
     - 47.785
     - 54.081
     - 48.596
     - 70.729
   * - overshoot_fall
     - 79.596
     - 53.958
     - 32.772
     - 35.202
     - 44.008
     - 56.204
   * - release_rise
     - -20.69
     - -64.156
     - -47.737
     - -54.043
     - -48.561
     - -19.8
   * - release_fall
     - -0.7421
     - 5.119
     - -32.529
     - -34.974
     - 6.1318
     - -1.0566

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
     - met, 2.3338 us
     - met, 4.0105 us
     - met, 4.2717 us
     - met, 2.4172 us
     - met, 3.4541 us
     - met, 2.0869 us
   * - row settle_eco_fall
     - met, 3.0124 us
     - met, 3.0799 us
     - met, 4.5901 us
     - met, 3.7734 us
     - met, 2.5575 us
     - met, 2.66 us
   * - final_rise
     - 3.4
     - 3.3999
     - 2.7999
     - 2.7999
     - 2.8
     - 2.8
   * - settled_rise
     - 1.7339e-05
     - 1.9016e-05
     - 1.9277e-05
     - 1.7422e-05
     - 1.8459e-05
     - 1.7092e-05
   * - peak_rise
     - 3.543
     - 3.4739
     - 2.8168
     - 2.8336
     - 2.8256
     - 2.8754
   * - idle_draw_rise
     - 7.2939e-06
     - 7.2939e-06
     - 5.8495e-06
     - 5.7172e-06
     - 5.3762e-06
     - 5.2906e-06
   * - released_rise
     - 1.7152e-05
     - 1.5893e-05
     - 1.5959e-05
     - 1.5888e-05
     - 1.6003e-05
     - 1.5902e-05
   * - column_rise
     - 3.435
     - 3.4737
     - 2.8161
     - 2.8329
     - 2.8249
     - 2.8748
   * - final_fall
     - 0.20003
     - 0.20005
     - 0.20002
     - 0.20004
     - 0.20005
     - 0.20003
   * - settled_fall
     - 3.3017e-05
     - 3.3085e-05
     - 3.4595e-05
     - 3.3778e-05
     - 3.2563e-05
     - 3.2665e-05
   * - dip_fall
     - 0.11686
     - 0.16572
     - 0.1822
     - 0.17717
     - 0.17028
     - 0.14571
   * - idle_sink_fall
     - 8.2141e-06
     - 8.2152e-06
     - 6.5976e-06
     - 6.3908e-06
     - 6.205e-06
     - 6.0362e-06
   * - released_fall
     - 3.3032e-05
     - 3.1009e-05
     - 3.1409e-05
     - 3.1394e-05
     - 3.1168e-05
     - 3.27e-05
   * - column_fall
     - 0.20231
     - 0.16591
     - 0.18256
     - 0.17751
     - 0.17061
     - 0.20091
   * - t_rise
     - 2.3338
     - 4.0105
     - 4.2717
     - 2.4172
     - 3.4541
     - 2.0869
   * - t_fall
     - 3.0124
     - 3.0799
     - 4.5901
     - 3.7734
     - 2.5575
     - 2.66
   * - overshoot_rise
     - 143.03
     - 73.978
     - 16.839
     - 33.608
     - 25.599
     - 75.392
   * - overshoot_fall
     - 83.171
     - 34.328
     - 17.822
     - 22.876
     - 29.775
     - 54.318
   * - release_rise
     - -35.078
     - -73.741
     - -16.175
     - -32.985
     - -24.958
     - -74.853
   * - release_fall
     - 2.279
     - -34.139
     - -17.46
     - -22.535
     - -29.449
     - 0.8767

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
     - met, 0.31116 to 1.2075 us
     - met, 0.27681 to 1.7072 us
     - met, 0.2948 to 1.6663 us
     - met, 0.29986 to 1.7374 us
     - met, 0.31763 to 1.6681 us
     - met, 0.21838 to 1.3885 us
   * - settled
     - 8.3266e-06 to 5.6656e-05
     - 8.2929e-06 to 5.6926e-05
     - 8.3295e-06 to 5.7038e-05
     - 8.34e-06 to 5.7041e-05
     - 8.3667e-06 to 5.7189e-05
     - 8.2316e-06 to 5.68e-05
   * - gap_end
     - -4.9339e-05 to 5.1425e-06
     - -5.7725e-05 to 1.6143e-05
     - -0.00019701 to -2.6135e-05
     - -0.00012861 to -9.1388e-06
     - -0.00010278 to -5.3139e-06
     - -6.5774e-05 to 1.2383e-06
   * - t_step
     - 0.31116 to 1.2075
     - 0.27681 to 1.7072
     - 0.2948 to 1.6663
     - 0.29986 to 1.7374
     - 0.31763 to 1.6681
     - 0.21838 to 1.3885
   * - end_err
     - -0.049339 to 0.0051426
     - -0.057725 to 0.016143
     - -0.19701 to -0.026135
     - -0.12861 to -0.0091388
     - -0.10278 to -0.0053139
     - -0.065774 to 0.0012383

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
     - met, 0.0741 to 2.7289 us
     - met, 0.59404 to 3.4631 us
     - met, 0.57815 to 3.9329 us
     - met, 0.36295 to 2.4834 us
     - met, 0.20577 to 3.3954 us
     - met, 0.5602 to 2.1694 us
   * - settled
     - 1.6533e-05 to 0.00011274
     - 1.6603e-05 to 0.00011334
     - 1.6606e-05 to 0.00011328
     - 1.6585e-05 to 0.00011306
     - 1.6322e-05 to 0.00011339
     - 1.6717e-05 to 0.00011297
   * - gap_end
     - -4.5929e-05 to 2.2319e-05
     - -5.6739e-05 to 4.2131e-05
     - -8.1885e-05 to 1.4955e-05
     - -5.8961e-05 to 2.6917e-05
     - -3.7208e-05 to 3.8425e-05
     - -3.5287e-05 to 1.8381e-05
   * - t_step
     - 0.0741 to 2.7289
     - 0.59404 to 3.4631
     - 0.57815 to 3.9329
     - 0.36295 to 2.4834
     - 0.20577 to 3.3954
     - 0.5602 to 2.1694
   * - end_err
     - -0.045929 to 0.022319
     - -0.056739 to 0.042131
     - -0.081885 to 0.014955
     - -0.058961 to 0.026917
     - -0.037208 to 0.038425
     - -0.035287 to 0.018381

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
     - met, 36.899 to 63.046 %
     - met, 11.869 to 79.09 %
     - met, 10.964 to 74.803 %
     - met, 6.9475 to 72.365 %
     - met, 8.8698 to 79.374 %
     - met, 33.517 to 67.601 %
   * - row mode_change_glitch
     - met, 0.11408 to 0.17165 mV
     - met, 0.085842 to 0.14672 mV
     - met, 0.11742 to 0.22805 mV
     - met, 0.099206 to 0.23818 mV
     - met, 0.12006 to 0.21003 mV
     - met, 0.15314 to 0.23622 mV
   * - glitch
     - 0.11408 to 0.17165
     - 0.085842 to 0.14672
     - 0.11742 to 0.22805
     - 0.099206 to 0.23818
     - 0.12006 to 0.21003
     - 0.15314 to 0.23622
   * - settled
     - 1.1739e-05 to 3.2519e-05
     - 1.1514e-05 to 3.1017e-05
     - 1.143e-05 to 3.1859e-05
     - 1.0722e-05 to 3.2114e-05
     - 1.0837e-05 to 3.1713e-05
     - 1.1639e-05 to 3.3209e-05
   * - before
     - 0.19996 to 3.4
     - 0.19996 to 3.4
     - 0.1999 to 2.7999
     - 0.19991 to 2.7999
     - 0.19991 to 2.8
     - 0.19992 to 2.8
   * - at_switch
     - 1.4383 to 2.4819
     - 1.534 to 2.2855
     - 1.3159 to 2.1221
     - 1.4318 to 2.1161
     - 1.2953 to 1.9678
     - 1.394 to 1.9936
   * - settle_pct
     - 36.899 to 63.046
     - 11.869 to 79.09
     - 10.964 to 74.803
     - 6.9475 to 72.365
     - 8.8698 to 79.374
     - 33.517 to 67.601
   * - switch_progress
     - 38.355 to 71.311
     - 37.015 to 65.174
     - 26.069 to 64.484
     - 26.301 to 69.063
     - 32.006 to 62.604
     - 31.934 to 68.985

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
     - met, 47.524 to 79.307 deg
     - met, 46.168 to 77.287 deg
     - met, 52.837 to 84.095 deg
     - met, 52.035 to 83.509 deg
     - met, 50.31 to 83.574 deg
     - met, 45.155 to 84.053 deg
   * - pm, cload=100p fast=0
     - 48.13 to 54.174
     - 46.168 to 57.248
     - 55.823 to 58.577
     - 54.935 to 57.935
     - 54.671 to 57.638
     - 48.893 to 54.811
   * - ugf_mhz, cload=100p fast=0
     - 2.998 to 5.656
     - 3.6604 to 6.9398
     - 1.6769 to 3.2996
     - 1.5671 to 3.0466
     - 1.3681 to 2.7146
     - 1.1842 to 2.2309
   * - pm, cload=100p fast=1
     - 47.524 to 47.964
     - 47.902 to 54.611
     - 52.837 to 57.182
     - 52.035 to 55.737
     - 50.31 to 55.623
     - 45.155 to 52.592
   * - ugf_mhz, cload=100p fast=1
     - 4.2945 to 8.894
     - 4.9894 to 10.653
     - 2.5962 to 5.1792
     - 2.5855 to 5.2147
     - 2.3884 to 4.9393
     - 2.2234 to 4.3463
   * - pm, cload=330p fast=0
     - 57.495 to 70.708
     - 52.064 to 68.15
     - 65.951 to 76.012
     - 66.641 to 76.309
     - 69.424 to 75.837
     - 70.49 to 73.243
   * - ugf_mhz, cload=330p fast=0
     - 2.7766 to 5.5373
     - 3.5437 to 6.8835
     - 1.52 to 3.2125
     - 1.4021 to 2.953
     - 1.1921 to 2.6098
     - 0.9561 to 2.0747
   * - pm, cload=330p fast=1
     - 59.988 to 70.264
     - 56.292 to 71.537
     - 70.061 to 74.718
     - 68.245 to 74.166
     - 68.794 to 72.998
     - 68.391 to 69.603
   * - ugf_mhz, cload=330p fast=1
     - 3.6527 to 8.56
     - 4.5866 to 10.474
     - 2.1752 to 4.9456
     - 2.1687 to 4.9967
     - 1.9602 to 4.7072
     - 1.7224 to 4.0537
   * - pm, cload=1n fast=0
     - 60.263 to 76.165
     - 53.773 to 71.452
     - 68.926 to 82.162
     - 69.875 to 82.973
     - 73.067 to 83.574
     - 75.873 to 84.053
   * - ugf_mhz, cload=1n fast=0
     - 2.7497 to 5.5247
     - 3.5302 to 6.8778
     - 1.5006 to 3.2031
     - 1.381 to 2.9427
     - 1.1683 to 2.5983
     - 0.9182 to 2.0564
   * - pm, cload=1n fast=1
     - 63.796 to 79.307
     - 58.757 to 77.287
     - 74.092 to 84.095
     - 72.123 to 83.509
     - 72.934 to 83.279
     - 73.59 to 82.387
   * - ugf_mhz, cload=1n fast=1
     - 3.5574 to 8.5234
     - 4.537 to 10.456
     - 2.1113 to 4.9196
     - 2.1055 to 4.9726
     - 1.8915 to 4.6814
     - 1.6279 to 4.0198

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
     - missed, 15.747 to 16.295 uA
     - missed, 15.747 to 16.295 uA
     - met, 13.286 to 13.687 uA
     - met, 12.838 to 13.404 uA
     - met, 12.591 to 12.854 uA
     - met, 11.966 to 12.549 uA
   * - row iq_eco
     - missed, 7.0515 to 7.3203 uA
     - missed, 7.0516 to 7.3203 uA
     - met, 5.5549 to 5.87 uA
     - met, 5.3509 to 5.74 uA
     - met, 5.1714 to 5.3916 uA
     - met, 5.0049 to 5.3086 uA
   * - row iq_eco_stretch
     - missed, 7.0515 to 7.3203 uA
     - missed, 7.0516 to 7.3203 uA
     - missed, 5.5549 to 5.87 uA
     - missed, 5.3509 to 5.74 uA
     - missed, 5.1714 to 5.3916 uA
     - missed, 5.0049 to 5.3086 uA
   * - row iq_mismatch_fast
     - missed, 15.101 to 17.712 uA
     - missed, 15.101 to 17.713 uA
     - met, 12.84 to 14.087 uA
     - met, 12.399 to 13.806 uA
     - met, 12.208 to 13.189 uA
     - met, 11.588 to 12.904 uA
   * - row iq_mismatch_eco
     - missed, 6.5929 to 8.0903 uA
     - missed, 6.5931 to 8.0903 uA
     - met, 5.3291 to 6.2938 uA
     - met, 5.1788 to 6.1578 uA
     - met, 4.971 to 5.7345 uA
     - met, 4.8405 to 5.6518 uA
   * - supply_fast
     - -1.6295e-05 to -1.5747e-05
     - -1.6295e-05 to -1.5747e-05
     - -1.3687e-05 to -1.3286e-05
     - -1.3404e-05 to -1.2838e-05
     - -1.2854e-05 to -1.2591e-05
     - -1.2549e-05 to -1.1966e-05
   * - supply_eco
     - -7.3203e-06 to -7.0515e-06
     - -7.3203e-06 to -7.0516e-06
     - -5.87e-06 to -5.5549e-06
     - -5.74e-06 to -5.3509e-06
     - -5.3916e-06 to -5.1714e-06
     - -5.3086e-06 to -5.0049e-06
   * - iq_fast
     - 15.747 to 16.295
     - 15.747 to 16.295
     - 13.286 to 13.687
     - 12.838 to 13.404
     - 12.591 to 12.854
     - 11.966 to 12.549
   * - iq_eco
     - 7.0515 to 7.3203
     - 7.0516 to 7.3203
     - 5.5549 to 5.87
     - 5.3509 to 5.74
     - 5.1714 to 5.3916
     - 5.0049 to 5.3086
   * - supply_fast, mismatch
     - -1.7712e-05 to -1.5101e-05 (sigma 4.89e-07)
     - -1.7713e-05 to -1.5101e-05 (sigma 4.89e-07)
     - -1.4087e-05 to -1.284e-05 (sigma 2.58e-07)
     - -1.3806e-05 to -1.2399e-05 (sigma 2.83e-07)
     - -1.3189e-05 to -1.2208e-05 (sigma 2.19e-07)
     - -1.2904e-05 to -1.1588e-05 (sigma 2.69e-07)
   * - supply_eco, mismatch
     - -8.0903e-06 to -6.5929e-06 (sigma 2.63e-07)
     - -8.0903e-06 to -6.5931e-06 (sigma 2.63e-07)
     - -6.2938e-06 to -5.3291e-06 (sigma 1.82e-07)
     - -6.1578e-06 to -5.1788e-06 (sigma 1.99e-07)
     - -5.7345e-06 to -4.971e-06 (sigma 1.45e-07)
     - -5.6518e-06 to -4.8405e-06 (sigma 1.64e-07)
   * - iq_fast, mismatch
     - 15.101 to 17.712 (sigma 0.489)
     - 15.101 to 17.713 (sigma 0.489)
     - 12.84 to 14.087 (sigma 0.258)
     - 12.399 to 13.806 (sigma 0.283)
     - 12.208 to 13.189 (sigma 0.219)
     - 11.588 to 12.904 (sigma 0.269)
   * - iq_eco, mismatch
     - 6.5929 to 8.0903 (sigma 0.263)
     - 6.5931 to 8.0903 (sigma 0.263)
     - 5.3291 to 6.2938 (sigma 0.182)
     - 5.1788 to 6.1578 (sigma 0.199)
     - 4.971 to 5.7345 (sigma 0.145)
     - 4.8405 to 5.6518 (sigma 0.164)

* At ff_cold_bcs signoff sim exited with status 1.
* At ff_cold_wcs signoff sim exited with status 1.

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
     - met, 0.67617 to 3.2808 us
     - met, 0.03705 to 2.8651 us
     - met, 0.11064 to 2.8725 us
     - met, 0.1295 to 2.8856 us
     - met, 0.12415 to 3.0299 us
     - met, 0.03587 to 2.6718 us
   * - exit_fast
     - 1.0676e-05
     - 1.004e-05
     - 1.0335e-05
     - 1.0443e-05
     - 1.0386e-05
     - 1.0036e-05
   * - exit_eco
     - 1.1826e-05
     - 1.0037e-05
     - 1.0111e-05
     - 1.013e-05
     - 1.0124e-05
     - 1.0086e-05
   * - exit_late
     - 3.3281e-05
     - 3.2865e-05
     - 3.2872e-05
     - 3.2886e-05
     - 3.303e-05
     - 3.2672e-05
   * - t_start
     - 0.67617 to 3.2808
     - 0.03705 to 2.8651
     - 0.11064 to 2.8725
     - 0.1295 to 2.8856
     - 0.12415 to 3.0299
     - 0.03587 to 2.6718
