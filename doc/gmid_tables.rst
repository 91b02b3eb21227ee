gm/ID and driver tables
=======================

This page is written by ``sizing/gmid.py`` (``make gmid``) from ngspice runs on the kit's
sg13_lv models. The full tables are CSV files in ``build/gmid/``.

gm/ID at a given current density
--------------------------------

Drain at half the supply, W = 1 um. Typical is tt, 1.2 V, 27 C and slow is ss, 1.0 V, -40 C.

.. code-block:: text

   corner   kind  L/um   1 uA/um   10 uA/um  100 uA/um
   typical  nmos   0.13       22.8       12.5        5.2
   typical  nmos   0.26       23.1       11.7        4.1
   typical  nmos    0.5       21.1        9.8        3.1
   typical  pmos   0.13       20.7       10.2        3.2
   typical  pmos   0.26       17.9        7.5        1.9
   typical  pmos    0.5       15.0        5.6        1.8
   slow     nmos   0.13       27.0       13.8        5.3
   slow     nmos   0.26       27.7       13.2        4.4
   slow     nmos    0.5       25.5       11.4        3.4
   slow     pmos   0.13       25.4       11.1        3.7
   slow     pmos   0.26       21.0        8.2        3.3
   slow     pmos    0.5       17.4        6.3        3.2

Gate capacitance of an on device at L = 0.13 um: NMOS 1.57 fF/um and PMOS
1.32 fF/um at slow.

Driver delay at slow
--------------------

An inverter with Wp = 2 Wn, L = 0.13 um, driven by a kit inverter (sg13g2_inv_4), into a fixed
load. Rise and fall delay in ps at 50 %.

.. code-block:: text

   Wp/um      5 fF        10 fF        20 fF        40 fF   
      0.5     84/96       143/162      262/293      499/541  
      1.0     53/66        83/100      140/168      255/304  
      2.0     40/49        55/65        85/96       142/158  
      3.0     37/45        48/55        68/75       106/115  
      4.0     37/44        45/52        60/67        90/96   
      6.0     38/45        44/51        55/61        75/80   

Sizes chosen
------------

.. code-block:: text

   latch input pair           W = 4.0 um, L = 0.26 um  W L = 1.08 um2 for 5.3 mV a pair, to the nearest 0.5 um; gm/ID 10.3/V at 19 uA/um (L = 0.13: 11.1/V); the kit's 2 nm length mismatch weighs half as much as at L = 0.13
   latch cross-coupled NMOS   W = 4.0 um, L = 0.26 um  same area as the input pair, from the same split of the offset
   wordline driver PMOS       W = 3.0 um               WL carries 15.9 fF (32 access gates at 1.57 fF/um and 8.3 fF of wire); the smallest PMOS with a rise under 80 ps into 20 fF at slow
   enable buffer NMOS         W = 2.0 um               enb carries 38.9 fF (16 select gates and 6 fF of wire); the smallest NMOS with a fall under 100 ps into 40 fF at slow
