Leakage table
=============

Written by sizing/leakage.py (``make leakage``). Process ff, 1.32 V, 85 C.

Single devices
--------------

Drain at 1.32 V, gate, source and bulk at 0 V (PMOS mirrored). Off-current in nA.

============ ====== =========== =========== =========== =========== =========== ===========
Device       L (um) W = 0.15 um W = 0.20 um W = 0.25 um W = 0.30 um W = 0.40 um W = 0.50 um
============ ====== =========== =========== =========== =========== =========== ===========
sg13_lv_nmos 0.13   0.526       0.425       0.463       0.528       0.686       0.863
sg13_lv_nmos 0.15   0.721       0.636       0.695       0.788       1.011       1.260
sg13_lv_nmos 0.18   1.194       1.106       1.201       1.344       1.690       2.075
sg13_lv_nmos 0.20   1.571       1.474       1.589       1.766       2.193       2.669
sg13_lv_nmos 0.25   2.561       2.424       2.574       2.816       3.411       4.081
sg13_lv_nmos 0.30   3.464       3.275       3.436       3.715       4.423       5.227
sg13_lv_nmos 0.40   4.784       4.487       4.630       4.932       5.737       6.673
sg13_lv_nmos 0.50   5.542       5.156       5.263       5.553       6.367       7.333
sg13_lv_pmos 0.13   0.707       0.997       1.316       1.596       2.067       2.478
sg13_lv_pmos 0.15   0.623       0.692       0.826       0.950       1.167       1.361
sg13_lv_pmos 0.18   0.498       0.481       0.535       0.593       0.702       0.804
sg13_lv_pmos 0.20   0.430       0.402       0.437       0.479       0.560       0.638
sg13_lv_pmos 0.25   0.311       0.287       0.306       0.332       0.384       0.436
sg13_lv_pmos 0.30   0.238       0.226       0.241       0.260       0.301       0.343
sg13_lv_pmos 0.40   0.160       0.160       0.173       0.189       0.220       0.252
sg13_lv_pmos 0.50   0.121       0.126       0.138       0.152       0.178       0.205
============ ====== =========== =========== =========== =========== =========== ===========

Bare cell
---------

The cell stores q = 1 with WL at 0 V. Current drawn from VDD in nA, with both bitlines
tied to VDD (precharged) and with both floating on 10 fF.

============= ========== =========== =============== ========
Pull-down W/L Access W/L Pull-up W/L Bitlines at VDD Floating
============= ========== =========== =============== ========
0.30/0.13     0.15/0.13  0.15/0.13   1.822           1.294
0.20/0.13     0.15/0.13  0.15/0.13   1.690           1.162
0.15/0.13     0.15/0.13  0.15/0.13   1.779           1.251
0.20/0.13     0.15/0.13  0.15/0.20   1.416           0.888
0.20/0.13     0.15/0.13  0.15/0.30   1.229           0.700
0.20/0.13     0.15/0.18  0.15/0.30   1.896           0.700
0.30/0.13     0.15/0.18  0.15/0.30   2.029           0.833
0.30/0.13     0.15/0.13  0.15/0.30   1.361           0.833
0.40/0.13     0.15/0.13  0.15/0.30   1.553           1.025
============= ========== =========== =============== ========
