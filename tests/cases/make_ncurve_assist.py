"""Types out ncurve_assist.txt, an assisted N-curve in the form that benches/ncurve.sp writes
(a DC sweep: the sweep, q, qb, the current of the q source, VDDR), with a known answer.

q steps from 0 to 1 V by 2 mV and qb = 1 - q, so the trip point is at q = 0.5 V. The current into q
falls from 40 uA at q = 0 to 5 uA at the trip and rises to 20 uA at q = 1 V, so I_W is 5 uA.
VDDR is held at 0.6328 V, the level that ncurve_tran.txt reaches 2.5 ns after WA rises
(0.6 V + 0.4 V times 0.0821 there).

    python3 tests/cases/make_ncurve_assist.py
"""

from pathlib import Path

import numpy as np

q = np.linspace(0.0, 1.0, 501)
into_q = np.where(q <= 0.5, 40e-6 - 70e-6 * q, 5e-6 + 30e-6 * (q - 0.5))
rows = np.column_stack([q, q, 1.0 - q, -into_q, np.full_like(q, 0.6328)])
lines = ["v-sweep           v(xcut_q)         v(xcut_qb)        i(vq)             v(vddr)"]
lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
Path(__file__).with_name("ncurve_assist.txt").write_text("\n".join(lines) + "\n")
