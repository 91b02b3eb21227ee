Cell sizing
===========

The cell is sized for read stability, and the row-supply assist carries its write. A strong
pull-up and a wide pull-down raise the read SNM, and the strong pull-up also fights the write at
sf_cold, where the NMOS is weak and the PMOS strong. There the plain write-trip current falls,
and the assist, which lowers the written row's pull-up supply, restores it. The strong pull-up
leaks more, and the retention bias (every row a leg's drop below VDD while the macro is idle)
buys that back.

Each sizing tried is in the table below. Every figure is from the cell's schematic in ``signoff
sim`` runs of the working tree of this change, with the benches as landed with it (butterfly,
ncurve, hold). Nominal runs have no mismatch; the mean over sigma columns are from 200 samples
with the sign-off's own draws. I_W is the write-trip current of the ncurve bench, plain (VDDR at
VDD) and with assist (VDDR held at the level its own row supply reaches 2.5 ns into a write).
The hold column is the hold bench at fast, 1.32 V, 85 C on the core's schematic, with the
junction areas of the earlier drawing, with the retention bias unless it says otherwise. Those
runs started the cells from ``.nodeset`` lines and had a 3 um array header; the landed bench
starts them from ``.ic`` lines at the bias and the array header is 6 um (design notes), which
moved B's figure on the extracted core by 0.01 nA.

Sizes are W/L in um: pull-down (PD), access (AX), pull-up (PU).

.. list-table::
   :header-rows: 1
   :widths: 5 9 9 9 14 14 14 9 14

   * - Cell
     - PD
     - AX
     - PU
     - Read SNM at fast, 1.0 V: nominal mV, mean over sigma
     - I_W at slow: plain, assist (uA), mean over sigma with assist
     - I_W at sf_cold: plain, assist (uA), mean over sigma with assist
     - Assist adds at sf_cold
     - Hold at fast, nA a bit
   * - O
     - 0.30/0.13
     - 0.15/0.13
     - 0.15/0.30
     - 130.3, 9.83 (CI)
     - 31.79, 31.38, 9.04
     - 37.38, 37.31, not run
     - -0.2 %
     - 1.366 without bias, 1.098
   * - A
     - 0.40/0.13
     - 0.15/0.13
     - 0.15/0.13
     - 176.9, 15.44
     - 31.08, 31.29, 9.04
     - 32.85, 37.22, 9.94
     - 13.3 %
     - 1.378
   * - B
     - 0.40/0.13
     - 0.20/0.13
     - 0.15/0.13
     - 187.5, 18.42
     - 29.71, 29.94, 9.70
     - 30.84, 35.38, 10.48
     - 14.7 %
     - 1.978 without bias, 1.342
   * - C
     - 0.30/0.13
     - 0.15/0.13
     - 0.15/0.13
     - 163.4, 12.74
     - 31.62, 31.38, 9.04
     - 33.83, 37.31, 9.93
     - 10.3 %
     - 1.239
   * - D
     - 0.50/0.13
     - 0.20/0.13
     - 0.15/0.13
     - 197.7, 21.26
     - 29.03, 29.87, 9.70
     - 29.94, 35.30, 10.49
     - 17.9 %
     - 1.497
   * - E
     - 0.40/0.13
     - 0.15/0.13
     - 0.20/0.13
     - 172.8, not run
     - 31.56, 31.29, not run
     - 34.39, 37.22, not run
     - 8.2 %
     - 1.503

O is the cell landed before, sized for hold leakage. Its read SNM over 200 samples (9.83 mean
over sigma) is from CI on commit 43b70fb; every other figure is from this change's runs.

The targets were read SNM mean over sigma of at least 12 at fast, 1.0 V, I_W with assist mean
over sigma of at least 9 at slow and at sf_cold, the assist adding at least 10 % to the nominal
I_W at sf_cold, and hold within the specification's 1.5 nA a bit. We chose B:

* The pull-up at L = 0.13 um is what makes the assist work. With L = 0.30 um (O) the pull-up takes
  no part at the trip point and the assist adds nothing anywhere. A wider pull-up (E) adds less at
  sf_cold than the minimum one and leaks more.
* At slow the assist adds under 1 % whatever the pull-up, because the cold weak-corner PMOS barely
  conducts at the trip point. The spread of I_W there comes from the access device's mismatch,
  and widening the access device from 0.15 to 0.20 um (A to B) takes mean over sigma from 9.04 to
  9.70. The wider access device also raises the read SNM, because the pull-down grows with it.
* C meets the targets with the least leakage, but by 0.3 % of the assist's share and 0.04 of the
  write figure at slow. D gains read SNM that is not needed, and its hold figure is at the limit.
* B's hold figure without the bias is 1.978 nA a bit. With the bias it is 1.342 nA a bit on the
  schematic, and 1.329 nA on the extracted core with the landed bench, where the redrawn cell is
  3.39 um along WL (0.2 um wider, for the pull-down) by 1.91 um.

CI on a clean clone of commit 1d4e62c, which landed B, gave the same figures for it: read SNM mean
over sigma 18.4, I_W mean over sigma 9.70 at slow and 10.48 at sf_cold, the assist adding 14.7 % at
sf_cold, and hold 1.329 nA a bit on the extracted core.

The retention bias of cell B over 200 samples (biashold bench, a row at idle with the array
header off): at fs_hot the rows rest at 0.699 to 0.761 V, every cell of every sample keeps its
data, and the hold SNM there is 229 to 285 mV (mean over sigma 26).
