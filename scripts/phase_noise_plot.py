#!/usr/bin/env python3
"""docs/phase_noise_tt.png: CLKOUT's phase noise by source from one run of the jitter bench.

    python3 scripts/phase_noise_plot.py RUN [OUT.png]       (make jitter-plot)

RUN is a run folder of `signoff sim signoff/odtap.toml jitter --corner tt --out RUN` (or the
bench's own folder in it). The script reads the bench's psd.csv (the CLKOUT timing PSD by source,
s^2/Hz, of CLKOUT's phase in a cycle: the mean of its four rising edges) and jitter.json (the
figures, the corner, the commit, the reference) and plots L(f) at four times the reference (800
MHz; odtap/jitter.py's equation (5)) for the total and each source, with the run folder, the
commit and rj in the title. A missing or garbled file, or a record without rj, stops it with an
error.
"""
from __future__ import annotations

import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import jitter as jt  # noqa: E402

LABELS = dict(total="total", line="line cells", bias="bias lines (VBN, VBP)", pump="charge pump",
              comb="combiner and output buffer")


def bench_folder(run: Path) -> Path:
    if (run / "psd.csv").is_file():
        return run
    # the typical corner's folder of a signoff run (the plot is of tt; another corner's psd.csv
    # beside it is not taken)
    hit = run / "spec" / "jitter" / "tt" / "psd.csv"
    if not hit.is_file():
        raise SystemExit(f"phase_noise_plot: no spec/jitter/tt/psd.csv under {run}")
    return hit.parent


def read(folder: Path) -> tuple[dict[str, np.ndarray], dict]:
    with open(folder / "psd.csv") as fh:
        rows = list(csv.reader(fh))
    head = rows[0]
    need = ["f_hz", "total"] + list(jt.GROUPS)
    if head != need or len(rows) < 50:
        raise SystemExit(f"phase_noise_plot: {folder / 'psd.csv'}: header {head} or {len(rows)} rows")
    try:
        a = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as exc:
        raise SystemExit(f"phase_noise_plot: {folder / 'psd.csv'}: {exc}")
    try:
        rec = json.loads((folder / "jitter.json").read_text())
    except (OSError, ValueError) as exc:
        raise SystemExit(f"phase_noise_plot: {folder / 'jitter.json'}: {exc}")
    return {k: a[:, i] for i, k in enumerate(head)}, rec


def rj_of(rec: dict) -> tuple[str, float]:
    """(its name, rj in ps) from the record's figures: rj_ps, or rj_<F>mhz_ps of a run at
    another reference."""
    figs = rec.get("figures", {})
    for k, v in figs.items():
        if k == "rj_ps" or (k.startswith("rj_") and k.endswith("mhz_ps")):
            return k, float(v)
    raise SystemExit("phase_noise_plot: jitter.json holds no rj figure")


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        raise SystemExit(__doc__)
    run = Path(argv[1])
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "docs" / "phase_noise_tt.png"
    folder = bench_folder(run)
    d, rec = read(folder)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = d["f_hz"]
    f_out = 4 * float(rec.get("f_ref_hz", 200e6))
    _, rj = rj_of(rec)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for k in ["total"] + list(jt.GROUPS):
        y = np.maximum(d[k], 1e-60)
        ax.semilogx(f, jt.phase_noise_dbc(y, f_out), lw=2.2 if k == "total" else 1.3,
                    color="k" if k == "total" else None, label=LABELS[k])
    run_name = rec["run"]
    try:
        run_name = str(Path(run_name).resolve().relative_to(ROOT))
    except ValueError:
        pass
    ax.set_xlim(jt.F_LO, f[-1])
    lo = np.min(jt.phase_noise_dbc(np.maximum(d["total"], 1e-60), f_out))
    ax.set_ylim(max(lo - 40, -180), None)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel(f"L(f) at {f_out / 1e6:.0f} MHz (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"CLKOUT phase noise estimate, {rec['corner']}: rj = {rj:.2f} ps rms "
                 f"(10 kHz-{f[-1] / 1e6:.0f} MHz), an estimate\n{run_name} at {rec['commit']} (line extracted, other blocks "
                 f"schematic)", fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"phase_noise_plot: wrote {out} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
