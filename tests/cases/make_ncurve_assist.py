"""Types out ncurve_assist.txt, an assisted N-curve in the form that benches/ncurve.sp writes
(one point a transient: q, qb, the current of the q source, VDDR), with a known answer.

q steps from 0 to 1 V by 20 mV and qb = 1 - q, so the trip point is at q = 0.5 V. The current into q
falls from 40 uA at q = 0 to 5 uA at the trip and rises to 20 uA at q = 1 V, so I_W is 5 uA.
VDDR is 0.60 V + 0.04 q, so VDDR at the trip is 0.62 V.

    python3 tests/cases/make_ncurve_assist.py
"""

from pathlib import Path

import numpy as np

q = np.linspace(0.0, 1.0, 51)
into_q = np.where(q <= 0.5, 40e-6 - 70e-6 * q, 5e-6 + 30e-6 * (q - 0.5))
rows = np.column_stack([q, 1.0 - q, -into_q, 0.60 + 0.04 * q])
lines = [" q                 qb                iq                vddr"]
lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
Path(__file__).with_name("ncurve_assist.txt").write_text("\n".join(lines) + "\n")
