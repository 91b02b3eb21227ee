.. written by benches/gen_crossings.py from a run of the command below, do not edit

Range crossings
===============

Each block's shortest bench was run once, on the schematic and without mismatch, at the 16
crossings of the specification's ranges: process ss, ff, sf and fs, each at 1.0 V and 1.32 V,
each at -40 C and 85 C. The sequencer's kit cells are run in the macro's first accesses, which
are those of the read bench (two writes and two reads). Budgets that the architecture names
at slow are held at every crossing. The table was made by::

   signoff sim build/crossings/crossings.toml butterfly ncurve blocks offset read --samples 0 --out build/crossings/run

All 240 figures pass.

=========  =================  =====================================================  ==============================  ========  ======
Block      Crossing           Figure                                                 Bar                             Value     Result
=========  =================  =====================================================  ==============================  ========  ======
bitcell    ss, 1.00 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      230.3     pass
bitcell    ss, 1.00 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      197.9     pass
bitcell    ss, 1.32 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      269.7     pass
bitcell    ss, 1.32 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      225.9     pass
bitcell    ff, 1.00 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      176       pass
bitcell    ff, 1.00 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      130.3     pass
bitcell    ff, 1.32 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      196.8     pass
bitcell    ff, 1.32 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      139.1     pass
bitcell    sf, 1.00 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      228.8     pass
bitcell    sf, 1.00 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      191.2     pass
bitcell    sf, 1.32 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      259.3     pass
bitcell    sf, 1.32 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      213.1     pass
bitcell    fs, 1.00 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      180.2     pass
bitcell    fs, 1.00 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      137.8     pass
bitcell    fs, 1.32 V, -40 C  read SNM of the nominal cell (mV)                      at least 0                      210.1     pass
bitcell    fs, 1.32 V, 85 C   read SNM of the nominal cell (mV)                      at least 0                      154.5     pass
bitcell    ss, 1.00 V, -40 C  write-trip current with assist (uA)                    at least 0                      31.89     pass
bitcell    ss, 1.00 V, 85 C   write-trip current with assist (uA)                    at least 0                      31.09     pass
bitcell    ss, 1.32 V, -40 C  write-trip current with assist (uA)                    at least 0                      76.79     pass
bitcell    ss, 1.32 V, 85 C   write-trip current with assist (uA)                    at least 0                      69.28     pass
bitcell    ff, 1.00 V, -40 C  write-trip current with assist (uA)                    at least 0                      60.4      pass
bitcell    ff, 1.00 V, 85 C   write-trip current with assist (uA)                    at least 0                      57.36     pass
bitcell    ff, 1.32 V, -40 C  write-trip current with assist (uA)                    at least 0                      122.4     pass
bitcell    ff, 1.32 V, 85 C   write-trip current with assist (uA)                    at least 0                      108.1     pass
bitcell    sf, 1.00 V, -40 C  write-trip current with assist (uA)                    at least 0                      37.92     pass
bitcell    sf, 1.00 V, 85 C   write-trip current with assist (uA)                    at least 0                      36.64     pass
bitcell    sf, 1.32 V, -40 C  write-trip current with assist (uA)                    at least 0                      86.54     pass
bitcell    sf, 1.32 V, 85 C   write-trip current with assist (uA)                    at least 0                      77.77     pass
bitcell    fs, 1.00 V, -40 C  write-trip current with assist (uA)                    at least 0                      51.73     pass
bitcell    fs, 1.00 V, 85 C   write-trip current with assist (uA)                    at least 0                      49.77     pass
bitcell    fs, 1.32 V, -40 C  write-trip current with assist (uA)                    at least 0                      109.2     pass
bitcell    fs, 1.32 V, 85 C   write-trip current with assist (uA)                    at least 0                      97.05     pass
rowsupply  ss, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.6401    pass
rowsupply  ss, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.5922    pass
rowsupply  ss, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.646     pass
rowsupply  ss, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.6072    pass
rowsupply  ff, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.5164    pass
rowsupply  ff, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.4704    pass
rowsupply  ff, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.5545    pass
rowsupply  ff, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.5127    pass
rowsupply  sf, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.6104    pass
rowsupply  sf, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.5601    pass
rowsupply  sf, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.6232    pass
rowsupply  sf, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.5848    pass
rowsupply  fs, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.5444    pass
rowsupply  fs, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.7    0.4942    pass
rowsupply  fs, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.5647    pass
rowsupply  fs, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                           at least 0.3 and at most 0.924  0.5239    pass
rowsupply  ss, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      22.19     pass
rowsupply  ss, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      26.32     pass
rowsupply  ss, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      21.68     pass
rowsupply  ss, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      26.94     pass
rowsupply  ff, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      21.37     pass
rowsupply  ff, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      25.55     pass
rowsupply  ff, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      21.42     pass
rowsupply  ff, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      26.25     pass
rowsupply  sf, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      21.39     pass
rowsupply  sf, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      25.43     pass
rowsupply  sf, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      21.17     pass
rowsupply  sf, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      26.21     pass
rowsupply  fs, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      22.92     pass
rowsupply  fs, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      26.9      pass
rowsupply  fs, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      23.08     pass
rowsupply  fs, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)  at most 50                      27.6      pass
rowsupply  ss, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       1.205     pass
rowsupply  ss, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       1.297     pass
rowsupply  ss, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.7383    pass
rowsupply  ss, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.8692    pass
rowsupply  ff, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.8159    pass
rowsupply  ff, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.8807    pass
rowsupply  ff, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.5494    pass
rowsupply  ff, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.6336    pass
rowsupply  sf, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.8881    pass
rowsupply  sf, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.9544    pass
rowsupply  sf, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.5907    pass
rowsupply  sf, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.6839    pass
rowsupply  fs, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       1.125     pass
rowsupply  fs, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       1.217     pass
rowsupply  fs, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.7046    pass
rowsupply  fs, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                  at most 2                       0.827     pass
rowdec     ss, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.394     pass
rowdec     ss, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.3746    pass
rowdec     ss, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.1861    pass
rowdec     ss, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.203     pass
rowdec     ff, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.2327    pass
rowdec     ff, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.2236    pass
rowdec     ff, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.1277    pass
rowdec     ff, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.1369    pass
rowdec     sf, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.2983    pass
rowdec     sf, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.2829    pass
rowdec     sf, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.1531    pass
rowdec     sf, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.1644    pass
rowdec     fs, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.3103    pass
rowdec     fs, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.2964    pass
rowdec     fs, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                at most 0.45                    0.1575    pass
rowdec     fs, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                at most 0.45                    0.1702    pass
colio      ss, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.5693    pass
colio      ss, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.5723    pass
colio      ss, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2803    pass
colio      ss, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.3183    pass
colio      ff, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.3723    pass
colio      ff, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.3809    pass
colio      ff, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.215     pass
colio      ff, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2415    pass
colio      sf, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.4739    pass
colio      sf, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.4769    pass
colio      sf, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2498    pass
colio      sf, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2809    pass
colio      fs, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.4504    pass
colio      fs, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.4562    pass
colio      fs, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2424    pass
colio      fs, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                              at most 1                       0.2727    pass
colio      ss, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     1.178     pass
colio      ss, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     1.33      pass
colio      ss, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.6742    pass
colio      ss, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.8212    pass
colio      ff, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.8226    pass
colio      ff, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.9163    pass
colio      ff, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.5184    pass
colio      ff, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.6162    pass
colio      sf, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.905     pass
colio      sf, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     1.013     pass
colio      sf, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.5641    pass
colio      sf, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.6726    pass
colio      fs, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     1.094     pass
colio      fs, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     1.226     pass
colio      fs, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.6319    pass
colio      fs, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                 at most 2.5                     0.7686    pass
sa         ss, 1.00 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.03906   pass
sa         ss, 1.00 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       0.03906   pass
sa         ss, 1.32 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1953    pass
sa         ss, 1.32 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.1172   pass
sa         ff, 1.00 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1172    pass
sa         ff, 1.00 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.2734   pass
sa         ff, 1.32 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       -0.03906  pass
sa         ff, 1.32 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.6641   pass
sa         sf, 1.00 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1172    pass
sa         sf, 1.00 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.03906  pass
sa         sf, 1.32 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1172    pass
sa         sf, 1.32 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.3516   pass
sa         fs, 1.00 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1172    pass
sa         fs, 1.00 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.03906  pass
sa         fs, 1.32 V, -40 C  latch offset, nominal (mV)                             at least -5 and at most 5       0.1172    pass
sa         fs, 1.32 V, 85 C   latch offset, nominal (mV)                             at least -5 and at most 5       -0.4297   pass
sa         ss, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.3979    pass
sa         ss, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.3543    pass
sa         ss, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.17      pass
sa         ss, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1857    pass
sa         ff, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2176    pass
sa         ff, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2098    pass
sa         ff, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1172    pass
sa         ff, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1281    pass
sa         sf, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2903    pass
sa         sf, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2677    pass
sa         sf, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1398    pass
sa         sf, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1519    pass
sa         fs, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2916    pass
sa         fs, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.2739    pass
sa         fs, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1431    pass
sa         fs, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                           at most 0.5                     0.1567    pass
sa         ss, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.3209    pass
sa         ss, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.2783    pass
sa         ss, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1322    pass
sa         ss, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1443    pass
sa         ff, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1719    pass
sa         ff, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1662    pass
sa         ff, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.09144   pass
sa         ff, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.101     pass
sa         sf, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.2363    pass
sa         sf, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.2166    pass
sa         sf, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1112    pass
sa         sf, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1217    pass
sa         fs, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.2249    pass
sa         fs, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.209     pass
sa         fs, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1083    pass
sa         fs, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                          at most 0.5                     0.1189    pass
sequencer  ss, 1.00 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       3.821     pass
sequencer  ss, 1.00 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.675     pass
sequencer  ss, 1.32 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       3.062     pass
sequencer  ss, 1.32 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.107     pass
sequencer  ff, 1.00 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       3.241     pass
sequencer  ff, 1.00 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.191     pass
sequencer  ff, 1.32 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       2.887     pass
sequencer  ff, 1.32 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       2.92      pass
sequencer  sf, 1.00 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       3.44      pass
sequencer  sf, 1.00 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.387     pass
sequencer  sf, 1.32 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       2.96      pass
sequencer  sf, 1.32 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       2.995     pass
sequencer  fs, 1.00 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       3.508     pass
sequencer  fs, 1.00 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.441     pass
sequencer  fs, 1.32 V, -40 C  first accesses of the macro: read access (ns)          at most 4                       2.987     pass
sequencer  fs, 1.32 V, 85 C   first accesses of the macro: read access (ns)          at most 4                       3.015     pass
sequencer  ss, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      257.3     pass
sequencer  ss, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      342.4     pass
sequencer  ss, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      804.5     pass
sequencer  ss, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      759.8     pass
sequencer  ff, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      653       pass
sequencer  ff, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      675.9     pass
sequencer  ff, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      938.8     pass
sequencer  ff, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      901.7     pass
sequencer  sf, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      484.5     pass
sequencer  sf, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      530       pass
sequencer  sf, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      866.3     pass
sequencer  sf, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      844.1     pass
sequencer  fs, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      515.2     pass
sequencer  fs, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      562.7     pass
sequencer  fs, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      878.2     pass
sequencer  fs, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                    at least 0                      847.8     pass
sequencer  ss, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      180       pass
sequencer  ss, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      148.8     pass
sequencer  ss, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      82.53     pass
sequencer  ss, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      84.98     pass
sequencer  ff, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      85.47     pass
sequencer  ff, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      66.92     pass
sequencer  ff, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      38.53     pass
sequencer  ff, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      39.4      pass
sequencer  sf, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      115.2     pass
sequencer  sf, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      96.88     pass
sequencer  sf, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      53.94     pass
sequencer  sf, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      56.02     pass
sequencer  fs, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      127.6     pass
sequencer  fs, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      106.8     pass
sequencer  fs, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      64.64     pass
sequencer  fs, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)          at least 0                      52.92     pass
sequencer  ss, 1.00 V, -40 C  bitline split at SAE (mV)                              at least 56                     1072      pass
sequencer  ss, 1.00 V, 85 C   bitline split at SAE (mV)                              at least 56                     1060      pass
sequencer  ss, 1.32 V, -40 C  bitline split at SAE (mV)                              at least 56                     1425      pass
sequencer  ss, 1.32 V, 85 C   bitline split at SAE (mV)                              at least 56                     1408      pass
sequencer  ff, 1.00 V, -40 C  bitline split at SAE (mV)                              at least 56                     1077      pass
sequencer  ff, 1.00 V, 85 C   bitline split at SAE (mV)                              at least 56                     1053      pass
sequencer  ff, 1.32 V, -40 C  bitline split at SAE (mV)                              at least 56                     1399      pass
sequencer  ff, 1.32 V, 85 C   bitline split at SAE (mV)                              at least 56                     1361      pass
sequencer  sf, 1.00 V, -40 C  bitline split at SAE (mV)                              at least 56                     1076      pass
sequencer  sf, 1.00 V, 85 C   bitline split at SAE (mV)                              at least 56                     1067      pass
sequencer  sf, 1.32 V, -40 C  bitline split at SAE (mV)                              at least 56                     1426      pass
sequencer  sf, 1.32 V, 85 C   bitline split at SAE (mV)                              at least 56                     1392      pass
sequencer  fs, 1.00 V, -40 C  bitline split at SAE (mV)                              at least 56                     1075      pass
sequencer  fs, 1.00 V, 85 C   bitline split at SAE (mV)                              at least 56                     1048      pass
sequencer  fs, 1.32 V, -40 C  bitline split at SAE (mV)                              at least 56                     1409      pass
sequencer  fs, 1.32 V, 85 C   bitline split at SAE (mV)                              at least 56                     1370      pass
=========  =================  =====================================================  ==============================  ========  ======
