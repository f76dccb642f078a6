#!/usr/bin/env python3
"""Generates tests/cases/blocks_<corner>.json, one for every locked corner (signoff/odtap.limits.toml,
in its order), from a named model-bench run.

    python3 tests/cases/make_model_cases.py RUN      (make model-cases; RUN defaults to
                                                      build/model-cases)

RUN holds one folder per corner, RUN/<corner>, each the --out folder of one run of the model bench
(`signoff sim signoff/odtap.toml model --corner <corner> --out RUN/<corner>`), in which the bench
wrote spec/model/<corner>/blocks.json, or of the loop bench (spec/loop/<corner>/, its step's blocks), which
measures the same blocks. Each output is that
record unchanged in its figures, with a first field `generated_by` naming this script, the run
folder and the commit the bench ran at. The logic's cocotb bench reads these files as each
corner's parameters (odtap.model.Blocks.from_json) and drives them at any trim code and COMP
(its register cases write codes outside the reset table, and its fallback case sets COMP = 0),
so each record must hold the pump tables of all eight codes at both COMPs, and the window
detector's thresholds (Blocks.vwin, from which the logic bench drives the logic's vwin inputs): the runs take
MODEL_BENCH_ALL_CODES=1 (make model-cases sets it; without it the bench measures only the
reset table's codes). A corner missing from the run, a record that does not load, or one that
lacks a (COMP, code) pair is an error (nothing is written then).
"""
from __future__ import annotations

import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odtap.model import CODES, Blocks, ModelError  # noqa: E402

CORNERS = tuple(c["name"] for c in tomllib.loads((ROOT / "signoff" / "odtap.limits.toml").read_text())["corner"])
DEFAULT_RUN = ROOT / "build" / "model-cases"


def missing_pairs(b: Blocks) -> list[tuple[int, int]]:
    """The (COMP, code) pairs whose pump tables the record lacks (the logic bench needs all)."""
    return sorted({(c, k) for c in (0, 1) for k in CODES} - set(b.iup))


def main(argv: list[str]) -> int:
    run = Path(argv[1]) if len(argv) > 1 else DEFAULT_RUN
    run = run if run.is_absolute() else (Path.cwd() / run)
    docs = {}
    for c in CORNERS:
        # the model bench's run, or the loop bench's step (the same functions measure the same
        # blocks in both modes)
        found = [(bench, run / c / "spec" / bench / c / "blocks.json") for bench in ("model", "loop")]
        found = [(bench, f) for bench, f in found if f.is_file()]
        bench, src = found[0] if found else ("model", run / c / "spec" / "model" / c / "blocks.json")
        try:
            b = Blocks.from_json(src)
        except ModelError as exc:
            print(f"make_model_cases: {exc}", file=sys.stderr)
            return 1
        if b.corner != c:
            print(f"make_model_cases: {src} is corner {b.corner}, not {c}", file=sys.stderr)
            return 1
        if b.vwin is None:
            print(f"make_model_cases: {src} has no window detector thresholds (vwin): the logic "
                  "bench drives the logic's vwin inputs from them", file=sys.stderr)
            return 1
        missing = missing_pairs(b)
        if missing:
            print(f"make_model_cases: {src} lacks the pump tables of (COMP, code) {missing[:6]}: "
                  "run the bench with MODEL_BENCH_ALL_CODES=1 (make model-cases)", file=sys.stderr)
            return 1
        doc = json.loads(src.read_text())
        try:
            folder = src.resolve().parent.relative_to(ROOT)
        except ValueError:
            folder = src.resolve().parent
        doc["meta"]["run"] = str(folder)                        # the run folder, from the project's root
        doc = {"generated_by": (f"tests/cases/make_model_cases.py (make model-cases), from the {bench} "
                                f"bench run in {folder} at commit {b.meta.get('commit', 'unknown')}; "
                                f"do not edit"), **doc}
        docs[c] = doc
    for c, doc in docs.items():
        out = ROOT / "tests" / "cases" / f"blocks_{c}.json"
        out.write_text(json.dumps(doc, indent=1) + "\n")
        Blocks.from_json(out)
        print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
