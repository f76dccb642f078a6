"""Makes tests/cases/logic_blocks_<corner>.json: synthetic Blocks for the logic bench.

These are not measurements. The logic bench (benches/logic_bench.py) runs the RTL against the
model at each corner's parameters; the parameters measured by the model bench are the committed
tests/cases/blocks_<corner>.json. While those do not exist, the bench uses these synthetic sets
(it prints which it used). They are written through odtap.model.Blocks.to_json, so they are in
the model's own format.

The synthetic line: band b's delay falls linearly with VCTRL from 1.5 x D_top(b) at the bottom of
the window (0.50 V) to D_top(b) at the top of VCTRL (v_reset = VDD), continued linearly down to
0.30 V, with D_top(b) = (0.45 + 0.45 b) T_min, T_min = 5 ns (200 MHz), times a corner factor.
The pump: source and sink currents constant over VCTRL, (4 + code) x 2.5 uA (20 uA at code 4)
times a corner factor; COMP = 1 gives equal currents, COMP = 0 (the fallback) a sink 2 % above the
source. Loop capacitance 1.62 pF, detector reset time 150 ps.

Run: python3 tests/cases/make_logic_cases.py (or make logic-cases).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odtap.model import Blocks  # noqa: E402

T_MIN = 5e-9
C_LOOP = 1.62e-12
T_RST = 150e-12
V_BOTTOM = 0.50       # V, where the line is 1.5 x its shortest delay
FALLBACK_MISMATCH = 0.02
# corner: (VDD, line delay factor, pump current factor)
CORNERS = {
    "tt": (1.80, 1.00, 1.00),
    "ss_hot": (1.71, 1.06, 0.90),
    "ff_cold": (1.89, 0.97, 1.10),
}


def synthetic_blocks(corner: str) -> Blocks:
    vdd, kd, ki = CORNERS[corner]
    vgrid = np.round(np.arange(0.30, vdd + 1e-9, 0.05), 4)
    if vgrid[-1] < vdd - 1e-9:
        vgrid = np.append(vgrid, vdd)
    delay = {}
    for b in range(4):
        d_top = (0.45 + 0.45 * b) * T_MIN * kd
        slope = 0.5 * d_top / (vdd - V_BOTTOM)          # s/V, the line's gain magnitude
        delay[b] = d_top + slope * (vdd - vgrid)
    iup, idn = {}, {}
    for comp in (0, 1):
        for code in range(8):
            i = (4 + code) * 2.5e-6 * ki * np.ones_like(vgrid)
            iup[(comp, code)] = i
            idn[(comp, code)] = i * (1.0 if comp else 1.0 + FALLBACK_MISMATCH)
    return Blocks(corner=corner, vdd=vdd, vgrid=vgrid, delay=delay, iup=iup, idn=idn,
                  t_rst=T_RST, c_loop=C_LOOP, v_reset=vdd,
                  meta={"generated_by": "tests/cases/make_logic_cases.py",
                        "source": "synthetic (not measured): linear line per band, constant "
                                  "pump currents; see the generator's docstring"})


def main() -> None:
    out = Path(__file__).resolve().parent
    for corner in CORNERS:
        path = out / f"logic_blocks_{corner}.json"
        synthetic_blocks(corner).to_json(path)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
