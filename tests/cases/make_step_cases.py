#!/usr/bin/env python3
"""Generates tests/cases/step_models_tt.json: step responses of right and wrong models, for the
model agreement's figure (odtap.model.step_error_pct) to be scored on.

    python3 tests/cases/make_step_cases.py          (make cases)

Every response is the real model (odtap.model.step_response) run on the measured Blocks of
tests/cases/blocks_tt.json (the model bench's record at tt) at one operating point at tt: band 01
with its trim from the logic's reset table (odtap.model.band_trims()), a 200 MHz reference (the
band that the logic locked there on the cases before those of 3e78275, and so the agreement
bench's step; on these cases the logic's search locks band 10 at 200 MHz at tt), a 300 ps reference delay step from the band's lock point, followed for the
bench's own count of cycles (3.5 time constants, at least 24). Index 0 is the step's own cycle.

  right            the model as it is: the truth that the others are scored against
  right_gain_2pct  the model with both pump currents 2 % high (a right model within a
                   measurement's accuracy)
  half_amplitude   the right model's response times 0.5 from the first cycle after the step on
                   (the step's own cycle is the step that the detector sees, the same in any model)
  two_cycles_late  the right model's response answering two cycles late: the step's cycle, then
                   two cycles of no response, then the right response from its first cycle on
  gain_25pct_low   the model with both pump currents 25 % low (the loop gain g 25 % low)

For each, the file records the time constant (odtap.model.tau_1e from the peak after the step
cycle) and the state that the case claims (peak, first cycle after the step, loop gain), which
tests/test_model.py asserts. The figures come from the model only.
"""
from __future__ import annotations

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odtap import model as md  # noqa: E402

HERE = Path(__file__).resolve().parent
BLOCKS = HERE / "blocks_tt.json"
OUT = HERE / "step_models_tt.json"
BAND = 1                  # band 01 (see above: on these cases the logic locks band 10 at tt)
T_REF = 5e-9
STEP = 300e-12
POST_TAUS = 3.5           # the agreement bench's count: 3.5 model time constants, 24..80 cycles


def scaled_pump(blocks: md.Blocks, factor: float) -> md.Blocks:
    """The same Blocks with every pump table (source and sink) times `factor`."""
    return dataclasses.replace(
        blocks, iup={k: v * factor for k, v in blocks.iup.items()},
        idn={k: v * factor for k, v in blocks.idn.items()}, meta=dict(blocks.meta))


def build() -> dict:
    blocks = md.Blocks.from_json(BLOCKS)
    trim = md.band_trims()[BAND]
    v0, _ = md.lock_point(blocks, BAND, T_REF, 1, trim)
    g = md.loop_gain(blocks, BAND, v0, 1, trim)
    n = int(np.clip(math.ceil(POST_TAUS / -math.log(1 - g)), 24, 80))
    right = md.step_response(blocks, BAND, trim, T_REF, STEP, n)
    late = np.concatenate((right[:1], np.zeros(2), right[1:-2]))
    half = np.concatenate((right[:1], 0.5 * right[1:]))
    cases = {"right": (right, blocks), "half_amplitude": (half, blocks),
             "two_cycles_late": (late, blocks)}
    for name, f in (("right_gain_2pct", 1.02), ("gain_25pct_low", 0.75)):
        b = scaled_pump(blocks, f)
        cases[name] = (md.step_response(b, BAND, trim, T_REF, STEP, n), b)
    doc = {"generated_by": "tests/cases/make_step_cases.py (make cases), from tests/cases/blocks_tt.json "
                           f"(its run {blocks.meta.get('run')}, commit {blocks.meta.get('commit')}); "
                           "the model only; do not edit",
           "band": BAND, "trim": trim, "t_ref": T_REF, "step": STEP, "vctrl": v0, "cycles": n,
           "cases": {}}
    for name, (r, b) in cases.items():
        lp = md.lock_point(b, BAND, T_REF, 1, trim)
        doc["cases"][name] = dict(
            response=r.tolist(), tau=md.tau_1e(r[1:], T_REF), peak=float(np.max(np.abs(r[1:]))),
            first=float(r[1]), loop_gain=md.loop_gain(b, BAND, lp[0], 1, trim))
    return doc


def main() -> int:
    doc = build()
    OUT.write_text(json.dumps(doc, indent=1) + "\n")
    right = doc["cases"]["right"]
    for name, c in doc["cases"].items():
        score = md.step_error_pct(right["tau"], c["tau"], right["response"], c["response"])
        old = md.step_error_step_share_pct(right["tau"], c["tau"], right["response"], c["response"],
                                           doc["step"])
        print(f"{name:16s} first {c['first'] * 1e12:6.2f} ps  peak {c['peak'] * 1e12:6.2f} ps  "
              f"tau {c['tau'] * 1e9:5.1f} ns  g {c['loop_gain']:.4f}  "
              f"step_error {score:5.1f} %  (as a share of the step: {old:4.1f} %)")
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
