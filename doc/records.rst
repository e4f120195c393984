.. Written by `make records` (rivclamp/records.py); do not edit by hand.

=======================
rivclamp long records
=======================

The records below are too long for CI. They were made by one `make records`
run of commit 47f763e, which ran the model bench and the code bench at tt,
ss_cold and ff_hot, each at -20, 27 and 70 C, on the extracted core, and
then evaluated and swept the fitted Verilog-A model. Every figure named
"model" comes from the fitted model, and every figure named "transistors"
from the extracted core with the schematic amplifier and shunt.

1 Fitted parameters
===================

The model bench fitted these parameters at each corner and temperature, to
the transistor curves at codes 8 and 12 and the supply current at 1.5 and
1.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - vlim (V)
     - step (mV)
     - slope (S)
     - knee (mV)
     - iq (nA)
     - iq_exponent
     - vlim_error (mV)
   * - tt, -20 C
     - 2.0012
     - 21.33
     - 42.4
     - 0.01
     - 98.5
     - 3.00
     - 0.01
   * - tt, 27 C
     - 1.9999
     - 25.66
     - 56.6
     - 0.02
     - 82.3
     - 3.16
     - 0.00
   * - tt, 70 C
     - 1.9783
     - 29.29
     - 29.9
     - 0.0275
     - 136.7
     - 2.51
     - 0.01
   * - ss_cold, -20 C
     - 1.9360
     - 21.28
     - 26.8
     - 0.01
     - 19.4
     - 3.53
     - 0.07
   * - ss_cold, 27 C
     - 1.9315
     - 25.60
     - 100
     - 0.01
     - 24.4
     - 3.58
     - 0.18
   * - ss_cold, 70 C
     - 1.9028
     - 29.40
     - 24.5
     - 0.01
     - 42.4
     - 6.42
     - 0.51
   * - ff_hot, -20 C
     - 2.0745
     - 21.45
     - 100
     - 0.01
     - 467.6
     - 2.82
     - 0.01
   * - ff_hot, 27 C
     - 2.0693
     - 25.69
     - 66.6
     - 0.0156
     - 299.4
     - 3.00
     - 0.00
   * - ff_hot, 70 C
     - 2.0486
     - 28.94
     - 61.4
     - 0.0255
     - 317.8
     - 2.59
     - 0.00

2 V_Lim against code
====================

The table gives the model's V_Lim at 100 uA for every code.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - tt, -20 C
     - 1.831
     - 1.852
     - 1.873
     - 1.895
     - 1.916
     - 1.937
     - 1.959
     - 1.980
     - 2.001
     - 2.023
     - 2.044
     - 2.065
     - 2.087
     - 2.108
     - 2.129
     - 2.151
   * - tt, 27 C
     - 1.795
     - 1.820
     - 1.846
     - 1.872
     - 1.897
     - 1.923
     - 1.949
     - 1.974
     - 2.000
     - 2.026
     - 2.051
     - 2.077
     - 2.103
     - 2.128
     - 2.154
     - 2.179
   * - tt, 70 C
     - 1.744
     - 1.773
     - 1.803
     - 1.832
     - 1.861
     - 1.890
     - 1.920
     - 1.949
     - 1.978
     - 2.008
     - 2.037
     - 2.066
     - 2.095
     - 2.125
     - 2.154
     - 2.183
   * - ss_cold, -20 C
     - 1.766
     - 1.787
     - 1.808
     - 1.830
     - 1.851
     - 1.872
     - 1.893
     - 1.915
     - 1.936
     - 1.957
     - 1.979
     - 2.000
     - 2.021
     - 2.042
     - 2.064
     - 2.085
   * - ss_cold, 27 C
     - 1.727
     - 1.752
     - 1.778
     - 1.804
     - 1.829
     - 1.855
     - 1.880
     - 1.906
     - 1.932
     - 1.957
     - 1.983
     - 2.008
     - 2.034
     - 2.060
     - 2.085
     - 2.111
   * - ss_cold, 70 C
     - 1.668
     - 1.697
     - 1.726
     - 1.756
     - 1.785
     - 1.815
     - 1.844
     - 1.873
     - 1.903
     - 1.932
     - 1.962
     - 1.991
     - 2.020
     - 2.050
     - 2.079
     - 2.109
   * - ff_hot, -20 C
     - 1.903
     - 1.924
     - 1.946
     - 1.967
     - 1.989
     - 2.010
     - 2.032
     - 2.053
     - 2.075
     - 2.096
     - 2.117
     - 2.139
     - 2.160
     - 2.182
     - 2.203
     - 2.225
   * - ff_hot, 27 C
     - 1.864
     - 1.889
     - 1.915
     - 1.941
     - 1.967
     - 1.992
     - 2.018
     - 2.044
     - 2.069
     - 2.095
     - 2.121
     - 2.146
     - 2.172
     - 2.198
     - 2.224
     - 2.249
   * - ff_hot, 70 C
     - 1.817
     - 1.846
     - 1.875
     - 1.904
     - 1.933
     - 1.962
     - 1.991
     - 2.020
     - 2.049
     - 2.078
     - 2.107
     - 2.135
     - 2.164
     - 2.193
     - 2.222
     - 2.251

The transistors were held at 100 uA at codes 0, 8 and 15. Codes 0 and 15 are
not among the fitted points. Each cell gives the transistors' V_Lim and the
model's difference from it, which the record holds to 20 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (V, mV)
     - code 8 (V, mV)
     - code 15 (V, mV)
   * - tt, -20 C
     - 1.8338, -3.2
     - 2.0012, -0.0
     - 2.1503, +0.2
   * - tt, 27 C
     - 1.7981, -3.5
     - 1.9999, +0.0
     - 2.1792, +0.3
   * - tt, 70 C
     - 1.7467, -2.7
     - 1.9783, +0.0
     - 2.1835, -0.2
   * - ss_cold, -20 C
     - 1.7692, -3.5
     - 1.9359, +0.1
     - 2.0848, +0.2
   * - ss_cold, 27 C
     - 1.7295, -2.8
     - 1.9313, +0.2
     - 2.1103, +0.4
   * - ss_cold, 70 C
     - 1.6678, -0.2
     - 1.9023, +0.5
     - 2.1085, +0.1
   * - ff_hot, -20 C
     - 1.9065, -3.5
     - 2.0745, +0.0
     - 2.2244, +0.3
   * - ff_hot, 27 C
     - 1.8675, -3.7
     - 2.0693, -0.0
     - 2.2491, +0.1
   * - ff_hot, 70 C
     - 1.8178, -0.8
     - 2.0486, +0.0
     - 2.2525, -1.2

3 Trimmed V_Lim
===============

The trim routine picks the code from the model's V_Lim at code 8 and 27 C.
The table gives the model's V_Lim at that code at each temperature, held to
the specification's 1.93 to 2.07 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - -20 C (V)
     - 27 C (V)
     - 70 C (V)
   * - tt
     - 8
     - 2.001
     - 2.000
     - 1.978
   * - ss_cold
     - 11
     - 2.000
     - 2.008
     - 1.991
   * - ff_hot
     - 5
     - 2.010
     - 1.992
     - 1.962

4 V_rec against field strength
==============================

The compiled model, at the trimmed code and with its 27 C parameters, was
fed from V_oc behind R_s with V_oc swept from 0 to 5 V. A cell is marked
"beyond 2 mA" where the shunt current passes the specified range, where the
model extrapolates its slope, and "fails" where the shunt conducts more than
1 uA and V_rec lies outside 1.93 to 2.07 V.

At tt (code 8, 27 C):

.. list-table::
   :header-rows: 1

   * - R_s (Ohm)
     - V_oc 1 V
     - V_oc 2 V
     - V_oc 2.2 V
     - V_oc 2.6 V
     - V_oc 3 V
     - V_oc 4 V
     - V_oc 5 V
   * - 300
     - 1.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000 (beyond 2 mA)
     - 2.000 (beyond 2 mA)
     - 2.000 (beyond 2 mA)
   * - 1000
     - 1.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000 (beyond 2 mA)
   * - 3000
     - 1.000
     - 1.999
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - 10000
     - 1.000
     - 1.998
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - 30000
     - 0.999
     - 1.994
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - 100000
     - 0.998
     - 1.980
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - 300000
     - 0.993
     - 1.944
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - 1e+06
     - 0.979
     - 1.842
     - 1.997
     - 2.000
     - 2.000
     - 2.000
     - 2.000

At ss_cold (code 11, 27 C):

.. list-table::
   :header-rows: 1

   * - R_s (Ohm)
     - V_oc 1 V
     - V_oc 2 V
     - V_oc 2.2 V
     - V_oc 2.6 V
     - V_oc 3 V
     - V_oc 4 V
     - V_oc 5 V
   * - 300
     - 1.000
     - 2.000
     - 2.008
     - 2.008
     - 2.008 (beyond 2 mA)
     - 2.008 (beyond 2 mA)
     - 2.008 (beyond 2 mA)
   * - 1000
     - 1.000
     - 2.000
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008 (beyond 2 mA)
   * - 3000
     - 1.000
     - 2.000
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008
   * - 10000
     - 1.000
     - 1.999
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008
   * - 30000
     - 1.000
     - 1.998
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008
   * - 100000
     - 0.999
     - 1.993
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008
   * - 300000
     - 0.998
     - 1.980
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008
   * - 1e+06
     - 0.994
     - 1.939
     - 2.008
     - 2.008
     - 2.008
     - 2.008
     - 2.008

At ff_hot (code 5, 27 C):

.. list-table::
   :header-rows: 1

   * - R_s (Ohm)
     - V_oc 1 V
     - V_oc 2 V
     - V_oc 2.2 V
     - V_oc 2.6 V
     - V_oc 3 V
     - V_oc 4 V
     - V_oc 5 V
   * - 300
     - 1.000
     - 1.992
     - 1.992
     - 1.992 (beyond 2 mA)
     - 1.992 (beyond 2 mA)
     - 1.992 (beyond 2 mA)
     - 1.992 (beyond 2 mA)
   * - 1000
     - 1.000
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992 (beyond 2 mA)
     - 1.992 (beyond 2 mA)
   * - 3000
     - 1.000
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
   * - 10000
     - 0.999
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
   * - 30000
     - 0.997
     - 1.979
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
   * - 100000
     - 0.991
     - 1.936
     - 1.992
     - 1.992
     - 1.992
     - 1.992
     - 1.992
   * - 300000
     - 0.975
     - 1.835
     - 1.990
     - 1.992
     - 1.992
     - 1.992
     - 1.992
   * - 1e+06
     - 0.929
     - 1.622
     - 1.736
     - 1.946
     - 1.992
     - 1.992
     - 1.992

5 Misses
========

Every run that failed and every figure that misses its criterion is listed
here.

No record misses its criterion.
