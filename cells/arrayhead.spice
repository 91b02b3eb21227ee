* arrayhead: the array rail VDDH, the source of every row supply's header. On while an access runs;
* off while the macro is idle (BIAS high), when the row supplies' legs hold every row at the
* retention bias a diode drop below VDD.
.subckt arrayhead BIAS VDDH VDD
* W = 6 um: wakes the 16 rows from below their bias to 0.99 VDD a phase after BIAS falls at slow,
* where 3 um reached only 0.957 VDD (rowhold, extracted core). Off at idle, its leakage feeds the
* rail beside the legs and costs 0.002 nA a bit of hold at fast. Junctions estimated for one finger
* with contacted diffusions 0.30 um long, until the periphery is drawn.
xhead VDDH BIAS VDD VDD sg13_lv_pmos w=6.0u l=0.13u ad=1.8p pd=12.6u as=1.8p ps=12.6u
.ends arrayhead
