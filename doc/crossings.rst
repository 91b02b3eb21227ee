.. written by benches/gen_crossings.py from a run of the command below, do not edit

Range crossings
===============

Each block's shortest bench was run once, on the schematic and without mismatch, at the 16
crossings of the specification's ranges: process ss, ff, sf and fs, each at 1.0 V and 1.32 V,
each at -40 C and 85 C. The sequencer's kit cells are run in the macro's first accesses, which
are those of the read bench (two writes and two reads). Budgets that the architecture names
at slow are held at every crossing. The table was made by::

   signoff sim build/crossings/crossings.toml butterfly ncurve biashold blocks offset read --samples 0 --out build/crossings/run

All 272 figures pass.

=========  =================  =================================================================  ==============================  ========  ======
Block      Crossing           Figure                                                             Bar                             Value     Result
=========  =================  =================================================================  ==============================  ========  ======
bitcell    ss, 1.00 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      237.4     pass
bitcell    ss, 1.00 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      220.5     pass
bitcell    ss, 1.32 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      303.2     pass
bitcell    ss, 1.32 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      271.1     pass
bitcell    ff, 1.00 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      220       pass
bitcell    ff, 1.00 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      187.5     pass
bitcell    ff, 1.32 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      260.2     pass
bitcell    ff, 1.32 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      216.1     pass
bitcell    sf, 1.00 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      253.9     pass
bitcell    sf, 1.00 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      229.8     pass
bitcell    sf, 1.32 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      306.7     pass
bitcell    sf, 1.32 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      272.3     pass
bitcell    fs, 1.00 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      207.8     pass
bitcell    fs, 1.00 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      178.7     pass
bitcell    fs, 1.32 V, -40 C  read SNM of the nominal cell (mV)                                  at least 0                      257.9     pass
bitcell    fs, 1.32 V, 85 C   read SNM of the nominal cell (mV)                                  at least 0                      214.8     pass
bitcell    ss, 1.00 V, -40 C  write-trip current with assist (uA)                                at least 0                      29.94     pass
bitcell    ss, 1.00 V, 85 C   write-trip current with assist (uA)                                at least 0                      30.42     pass
bitcell    ss, 1.32 V, -40 C  write-trip current with assist (uA)                                at least 0                      81.68     pass
bitcell    ss, 1.32 V, 85 C   write-trip current with assist (uA)                                at least 0                      73.32     pass
bitcell    ff, 1.00 V, -40 C  write-trip current with assist (uA)                                at least 0                      56.98     pass
bitcell    ff, 1.00 V, 85 C   write-trip current with assist (uA)                                at least 0                      55.36     pass
bitcell    ff, 1.32 V, -40 C  write-trip current with assist (uA)                                at least 0                      129.5     pass
bitcell    ff, 1.32 V, 85 C   write-trip current with assist (uA)                                at least 0                      113.9     pass
bitcell    sf, 1.00 V, -40 C  write-trip current with assist (uA)                                at least 0                      35.38     pass
bitcell    sf, 1.00 V, 85 C   write-trip current with assist (uA)                                at least 0                      35.72     pass
bitcell    sf, 1.32 V, -40 C  write-trip current with assist (uA)                                at least 0                      91.98     pass
bitcell    sf, 1.32 V, 85 C   write-trip current with assist (uA)                                at least 0                      82.45     pass
bitcell    fs, 1.00 V, -40 C  write-trip current with assist (uA)                                at least 0                      48.85     pass
bitcell    fs, 1.00 V, 85 C   write-trip current with assist (uA)                                at least 0                      48.22     pass
bitcell    fs, 1.32 V, -40 C  write-trip current with assist (uA)                                at least 0                      115.9     pass
bitcell    fs, 1.32 V, 85 C   write-trip current with assist (uA)                                at least 0                      102.8     pass
rowsupply  ss, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.5336    pass
rowsupply  ss, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.473     pass
rowsupply  ss, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.576     pass
rowsupply  ss, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.5279    pass
rowsupply  ff, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.454     pass
rowsupply  ff, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.4062    pass
rowsupply  ff, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.5404    pass
rowsupply  ff, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.4897    pass
rowsupply  sf, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.5174    pass
rowsupply  sf, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.4615    pass
rowsupply  sf, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.5838    pass
rowsupply  sf, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.5348    pass
rowsupply  fs, 1.00 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.4525    pass
rowsupply  fs, 1.00 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.7    0.4       pass
rowsupply  fs, 1.32 V, -40 C  VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.5279    pass
rowsupply  fs, 1.32 V, 85 C   VDDR 2.5 ns into a write (V)                                       at least 0.3 and at most 0.924  0.4767    pass
rowsupply  ss, 1.00 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ss, 1.00 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ss, 1.32 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ss, 1.32 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ff, 1.00 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ff, 1.00 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ff, 1.32 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ff, 1.32 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  sf, 1.00 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  sf, 1.00 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  sf, 1.32 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  sf, 1.32 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  fs, 1.00 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  fs, 1.00 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  fs, 1.32 V, -40 C  cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  fs, 1.32 V, 85 C   cells of a row that keep their data at the retention bias (cells)  at least 16                     16        pass
rowsupply  ss, 1.00 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      333.4     pass
rowsupply  ss, 1.00 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      346.9     pass
rowsupply  ss, 1.32 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      460.7     pass
rowsupply  ss, 1.32 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      463.9     pass
rowsupply  ff, 1.00 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      365.8     pass
rowsupply  ff, 1.00 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      318.2     pass
rowsupply  ff, 1.32 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      456.7     pass
rowsupply  ff, 1.32 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      412.4     pass
rowsupply  sf, 1.00 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      377.9     pass
rowsupply  sf, 1.00 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      356.3     pass
rowsupply  sf, 1.32 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      485.9     pass
rowsupply  sf, 1.32 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      460.5     pass
rowsupply  fs, 1.00 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      290.5     pass
rowsupply  fs, 1.00 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      268.9     pass
rowsupply  fs, 1.32 V, -40 C  hold SNM at the retention bias (mV)                                at least 0                      422.4     pass
rowsupply  fs, 1.32 V, 85 C   hold SNM at the retention bias (mV)                                at least 0                      391.2     pass
rowsupply  ss, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      13.8      pass
rowsupply  ss, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      14.73     pass
rowsupply  ss, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      3.304     pass
rowsupply  ss, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      4.849     pass
rowsupply  ff, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      6.97      pass
rowsupply  ff, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      7.071     pass
rowsupply  ff, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      1.117     pass
rowsupply  ff, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      1.882     pass
rowsupply  sf, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      11.33     pass
rowsupply  sf, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      11.05     pass
rowsupply  sf, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      2.219     pass
rowsupply  sf, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      3.265     pass
rowsupply  fs, 1.00 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      10.45     pass
rowsupply  fs, 1.00 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      10.11     pass
rowsupply  fs, 1.32 V, -40 C  VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      1.591     pass
rowsupply  fs, 1.32 V, 85 C   VDDR change over the last 0.5 ns of a 3 ns write (mV)              at most 50                      2.719     pass
rowsupply  ss, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       1.341     pass
rowsupply  ss, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       1.445     pass
rowsupply  ss, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.7674    pass
rowsupply  ss, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.9049    pass
rowsupply  ff, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.8622    pass
rowsupply  ff, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.9202    pass
rowsupply  ff, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.5453    pass
rowsupply  ff, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.6276    pass
rowsupply  sf, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.9777    pass
rowsupply  sf, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       1.039     pass
rowsupply  sf, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.6031    pass
rowsupply  sf, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.6961    pass
rowsupply  fs, 1.00 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       1.2       pass
rowsupply  fs, 1.00 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       1.299     pass
rowsupply  fs, 1.32 V, -40 C  WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.7123    pass
rowsupply  fs, 1.32 V, 85 C   WAEN falling to VDDR at 0.95 VDD (ns)                              at most 2                       0.8377    pass
rowdec     ss, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.4042    pass
rowdec     ss, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.3837    pass
rowdec     ss, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1886    pass
rowdec     ss, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.2053    pass
rowdec     ff, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.2414    pass
rowdec     ff, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.2319    pass
rowdec     ff, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1321    pass
rowdec     ff, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1412    pass
rowdec     sf, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.3058    pass
rowdec     sf, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.2898    pass
rowdec     sf, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1553    pass
rowdec     sf, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1664    pass
rowdec     fs, 1.00 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.3217    pass
rowdec     fs, 1.00 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.307     pass
rowdec     fs, 1.32 V, -40 C  WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1625    pass
rowdec     fs, 1.32 V, 85 C   WLEN to WL at 50 % (ns)                                            at most 0.45                    0.1752    pass
colio      ss, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.5717    pass
colio      ss, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.5754    pass
colio      ss, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2823    pass
colio      ss, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.3213    pass
colio      ff, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.3754    pass
colio      ff, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.3873    pass
colio      ff, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2188    pass
colio      ff, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2481    pass
colio      sf, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.476     pass
colio      sf, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.48      pass
colio      sf, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2518    pass
colio      sf, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2842    pass
colio      fs, 1.00 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.4529    pass
colio      fs, 1.00 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.4613    pass
colio      fs, 1.32 V, -40 C  WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.2454    pass
colio      fs, 1.32 V, 85 C   WEN to BL at 0.1 VDD (ns)                                          at most 1                       0.278     pass
colio      ss, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     1.202     pass
colio      ss, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     1.358     pass
colio      ss, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.6845    pass
colio      ss, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.8334    pass
colio      ff, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.8375    pass
colio      ff, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.9312    pass
colio      ff, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.524     pass
colio      ff, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.6207    pass
colio      sf, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.9235    pass
colio      sf, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     1.033     pass
colio      sf, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.5726    pass
colio      sf, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.6823    pass
colio      fs, 1.00 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     1.113     pass
colio      fs, 1.00 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     1.246     pass
colio      fs, 1.32 V, -40 C  PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.639     pass
colio      fs, 1.32 V, 85 C   PRE_N to a written BL at 0.95 VDD (ns)                             at most 2.5                     0.7729    pass
sa         ss, 1.00 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.03906   pass
sa         ss, 1.00 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       0.03906   pass
sa         ss, 1.32 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1953    pass
sa         ss, 1.32 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.1172   pass
sa         ff, 1.00 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1172    pass
sa         ff, 1.00 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.2734   pass
sa         ff, 1.32 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       -0.03906  pass
sa         ff, 1.32 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.7422   pass
sa         sf, 1.00 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1172    pass
sa         sf, 1.00 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.03906  pass
sa         sf, 1.32 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1172    pass
sa         sf, 1.32 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.3516   pass
sa         fs, 1.00 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1172    pass
sa         fs, 1.00 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.03906  pass
sa         fs, 1.32 V, -40 C  latch offset, nominal (mV)                                         at least -5 and at most 5       0.1172    pass
sa         fs, 1.32 V, 85 C   latch offset, nominal (mV)                                         at least -5 and at most 5       -0.4297   pass
sa         ss, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.3979    pass
sa         ss, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.3543    pass
sa         ss, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.17      pass
sa         ss, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1857    pass
sa         ff, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2176    pass
sa         ff, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2098    pass
sa         ff, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1172    pass
sa         ff, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1281    pass
sa         sf, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2903    pass
sa         sf, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2677    pass
sa         sf, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1398    pass
sa         sf, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1519    pass
sa         fs, 1.00 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2916    pass
sa         fs, 1.00 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.2739    pass
sa         fs, 1.32 V, -40 C  SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1431    pass
sa         fs, 1.32 V, 85 C   SAE to Q rising at 50 % (ns)                                       at most 0.5                     0.1567    pass
sa         ss, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.3209    pass
sa         ss, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.2783    pass
sa         ss, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1322    pass
sa         ss, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1443    pass
sa         ff, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1719    pass
sa         ff, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1662    pass
sa         ff, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.09144   pass
sa         ff, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.101     pass
sa         sf, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.2363    pass
sa         sf, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.2166    pass
sa         sf, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1112    pass
sa         sf, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1217    pass
sa         fs, 1.00 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.2249    pass
sa         fs, 1.00 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.209     pass
sa         fs, 1.32 V, -40 C  SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1083    pass
sa         fs, 1.32 V, 85 C   SAE to Q falling at 50 % (ns)                                      at most 0.5                     0.1189    pass
sequencer  ss, 1.00 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       3.428     pass
sequencer  ss, 1.00 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       3.207     pass
sequencer  ss, 1.32 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       1.526     pass
sequencer  ss, 1.32 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       1.66      pass
sequencer  ff, 1.00 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       1.965     pass
sequencer  ff, 1.00 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       1.88      pass
sequencer  ff, 1.32 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       1.062     pass
sequencer  ff, 1.32 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       1.143     pass
sequencer  sf, 1.00 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       2.57      pass
sequencer  sf, 1.00 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       2.407     pass
sequencer  sf, 1.32 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       1.268     pass
sequencer  sf, 1.32 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       1.354     pass
sequencer  fs, 1.00 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       2.638     pass
sequencer  fs, 1.00 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       2.498     pass
sequencer  fs, 1.32 V, -40 C  first accesses of the macro: read access (ns)                      at most 4                       1.31      pass
sequencer  fs, 1.32 V, 85 C   first accesses of the macro: read access (ns)                      at most 4                       1.407     pass
sequencer  ss, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      602.2     pass
sequencer  ss, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      553.7     pass
sequencer  ss, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      267.9     pass
sequencer  ss, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      289       pass
sequencer  ff, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      359.7     pass
sequencer  ff, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      337       pass
sequencer  ff, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      189.4     pass
sequencer  ff, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      197.7     pass
sequencer  sf, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      460.7     pass
sequencer  sf, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      420.8     pass
sequencer  sf, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      224.8     pass
sequencer  sf, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      234.2     pass
sequencer  fs, 1.00 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      475.4     pass
sequencer  fs, 1.00 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      437.8     pass
sequencer  fs, 1.32 V, -40 C  WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      234.1     pass
sequencer  fs, 1.32 V, 85 C   WL off (10 %) to SAE on (10 %) (ps)                                at least 0                      247       pass
sequencer  ss, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      227.9     pass
sequencer  ss, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      202.1     pass
sequencer  ss, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      101       pass
sequencer  ss, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      100.8     pass
sequencer  ff, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      116.7     pass
sequencer  ff, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      102       pass
sequencer  ff, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      60.08     pass
sequencer  ff, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      54.3      pass
sequencer  sf, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      149.6     pass
sequencer  sf, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      142.4     pass
sequencer  sf, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      74        pass
sequencer  sf, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      71.83     pass
sequencer  fs, 1.00 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      178.5     pass
sequencer  fs, 1.00 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      155.8     pass
sequencer  fs, 1.32 V, -40 C  PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      83.17     pass
sequencer  fs, 1.32 V, 85 C   PRE_N off (0.85 VDD) to WL on (0.15 VDD) (ps)                      at least 0                      77.11     pass
sequencer  ss, 1.00 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1065      pass
sequencer  ss, 1.00 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1050      pass
sequencer  ss, 1.32 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1415      pass
sequencer  ss, 1.32 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1384      pass
sequencer  ff, 1.00 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1069      pass
sequencer  ff, 1.00 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1040      pass
sequencer  ff, 1.32 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1387      pass
sequencer  ff, 1.32 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1338      pass
sequencer  sf, 1.00 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1067      pass
sequencer  sf, 1.00 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1052      pass
sequencer  sf, 1.32 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1410      pass
sequencer  sf, 1.32 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1394      pass
sequencer  fs, 1.00 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1067      pass
sequencer  fs, 1.00 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1037      pass
sequencer  fs, 1.32 V, -40 C  bitline split at SAE (mV)                                          at least 56                     1391      pass
sequencer  fs, 1.32 V, 85 C   bitline split at SAE (mV)                                          at least 56                     1376      pass
=========  =================  =================================================================  ==============================  ========  ======
