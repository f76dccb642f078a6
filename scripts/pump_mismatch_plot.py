"""docs/pump_mismatch.png: the pump's static phase error against VCTRL, compensated (COMP = 1) and
fallback (COMP = 0), at each corner, from the pump bench's run folders.

    python3 scripts/pump_mismatch_plot.py build/pump-mismatch/tt build/pump-mismatch/ss_hot ...
    make pump-mismatch-plot       (runs the pump bench at every corner first)

Each argument is the --out folder of one `signoff sim signoff/odtap.toml pump --corner C
--samples 0 --out FOLDER` run; the bench's run folder is FOLDER/spec/pump/C. The plot has a panel
for each corner of the locked limits file (signoff/odtap.limits.toml), in its order; a corner that
no argument ran is drawn as an empty panel that says "not run". From each run folder:
  pump_table.csv     the code 4 sweep over the pump's window 0.50..1.20 V (benches/pump_post.py):
                     vctrl_v, iup_ua and idn_ua (COMP = 1), idn_fallback_ua (COMP = 0's sink)
  static/st_c0_k4_up.txt   COMP = 0's source current on the same points (pump_table.csv holds the
                     sink only; pump_post.static_table reads the sweep as the bench does)
  the printed figures t_rst_ps, spe_comp_ps and spe_fallback_ps (the bench's command.log)
  pump_bench.json    the commit the bench ran at
and spe(V) = t_rst * (I_dn - I_up) / I_up at every point, as benches/pump_post.py computes
spe_comp_ps and spe_fallback_ps at VCTRL_LOCK; the curves at VCTRL_LOCK must give the printed
figures (within 0.5 % or 0.002 ps), or the script stops. The held VCTRL window (the window
detector's falling thresholds lo_fall..hi_fall, shaded) is the model bench's measurement recorded in
tests/cases/blocks_<corner>.json (make model-cases). The model is not drawn: the model bench
prints its static phase error at the 200 MHz lock point only (model.spe_comp_ps,
model.spe_fallback_ps) and writes no figure per VCTRL.
The plot names the command, the run's commit and the netlists (schematic blocks, the line from its
extracted layout). Before writing, the script refuses, with the reason, when the tracked files have
uncommitted changes or a run's commit differs from HEAD in the pump bench's sources
(scripts/runinfo.py same_sources). A missing folder, file, column or figure is an error.
"""
from __future__ import annotations

import argparse
import csv
import importlib.util
import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402
import runinfo  # noqa: E402
from odtap import measure as ms  # noqa: E402

CORNERS = tuple(results.CORNERS)
OUT = ROOT / "docs" / "pump_mismatch.png"
# what the pump bench simulates and measures: a change in any of these makes a run stale
PUMP_SOURCES = ("benches/pump.sp", "benches/pump_bench.py", "benches/pump_post.py", "odtap",
                "circuits", "layout", "signoff/odtap.toml", "signoff/odtap.limits.toml")
FIGURES = ("t_rst_ps", "spe_comp_ps", "spe_fallback_ps")
COLUMNS = ("vctrl_v", "iup_ua", "idn_ua", "idn_fallback_ua")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class PlotError(Exception):
    """A run folder that can't give the curves."""


def pump_post():
    """benches/pump_post.py as a module (static_table, VCTRL_LOCK)."""
    spec = importlib.util.spec_from_file_location("pump_post", ROOT / "benches" / "pump_post.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def printed_figures(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """The "name = number" lines for `names` in a bench's output; each must appear with one
    finite value (repeated lines must agree)."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        mt = FIGURE_LINE.match(line.strip())
        if not mt or mt.group(1) not in names:
            continue
        try:
            val = float(mt.group(2))
        except ValueError:
            raise PlotError(f"{mt.group(1)} = {mt.group(2)!r} is not a number") from None
        if not np.isfinite(val):
            raise PlotError(f"{mt.group(1)} = {mt.group(2)} is not finite")
        if mt.group(1) in found and found[mt.group(1)] != val:
            raise PlotError(f"{mt.group(1)} is printed twice with different values")
        found[mt.group(1)] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"no printed {', '.join(missing)}")
    return found


def read_table(path: Path) -> dict[str, np.ndarray]:
    """pump_table.csv's columns COLUMNS (at least 10 rows, VCTRL rising, every current positive)."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or any(c not in rows[0] for c in COLUMNS):
        raise PlotError(f"{path}: the columns {', '.join(COLUMNS)} are needed")
    try:
        cols = {c: np.array([float(r[c]) for r in rows]) for c in COLUMNS}
    except (TypeError, ValueError) as exc:
        raise PlotError(f"{path}: a value is not a number ({exc})") from None
    v = cols["vctrl_v"]
    if v.size < 10 or np.any(np.diff(v) <= 0) or not all(np.all(np.isfinite(x)) for x in cols.values()):
        raise PlotError(f"{path}: fewer than 10 rows, VCTRL not rising, or a value not finite")
    if any(np.any(cols[c] <= 0) for c in COLUMNS[1:]):
        raise PlotError(f"{path}: a current is not positive")
    return cols


def run_folder(out: Path) -> tuple[str, Path]:
    """(corner, the bench's run folder OUT/spec/pump/CORNER): exactly one corner folder."""
    found = [d for d in sorted((out / "spec" / "pump").glob("*")) if d.is_dir()] \
        if (out / "spec" / "pump").is_dir() else []
    if len(found) != 1 or found[0].name not in CORNERS:
        raise PlotError(f"{out}: one run folder spec/pump/<corner> is needed, found "
                        f"{[d.name for d in found] or 'none'}")
    return found[0].name, found[0]


def run_log(d: Path) -> str:
    """The bench's printed lines: command.log (the command bench's output)."""
    log = d / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    return log.read_text(errors="replace")


def curves(out: Path) -> dict:
    """One corner's curves and figures from a pump run's --out folder."""
    pp = pump_post()
    corner, d = run_folder(out)
    figs = printed_figures(run_log(d), FIGURES)
    tab = read_table(d / "pump_table.csv")
    v = tab["vctrl_v"]
    try:
        v0, iup0, _, _ = pp.static_table(d / "static", 0, 4, "up")
    except ms.MeasureError as exc:
        raise PlotError(f"{d}: COMP = 0's source sweep: {exc}") from None
    if v0.size != v.size or np.any(np.abs(v0 - v) > 1.5e-3):
        raise PlotError(f"{d}: the COMP = 0 source sweep and pump_table.csv are not on the same VCTRL points")
    t_rst = figs["t_rst_ps"]
    spe1 = t_rst * (tab["idn_ua"] - tab["iup_ua"]) / tab["iup_ua"]
    iup0_ua = iup0 * 1e6
    spe0 = t_rst * (tab["idn_fallback_ua"] - iup0_ua) / iup0_ua
    # the curves must give the bench's own figures at its lock point
    for name, spe in (("spe_comp_ps", spe1), ("spe_fallback_ps", spe0)):
        got = float(np.interp(pp.VCTRL_LOCK, v, spe))
        want = figs[name]
        if abs(got - want) > max(0.005 * abs(want), 0.002):
            raise PlotError(f"{d}: the curve gives {name} {got:.4f} ps at {pp.VCTRL_LOCK} V, the bench "
                            f"printed {want:.4f} ps")
    bench = d / "pump_bench.json"
    if not bench.is_file():
        raise PlotError(f"{bench} is missing")
    rec = json.loads(bench.read_text())
    if rec.get("sample"):
        raise PlotError(f"{d}: a mismatch sample, not the nominal run")
    if rec.get("corner") != corner:
        raise PlotError(f"{bench}: corner {rec.get('corner')!r}, folder {corner}")
    return dict(corner=corner, out=out, v=v, spe_comp=spe1, spe_fallback=spe0, figs=figs,
                commit=str(rec.get("commit", "")), lock=pp.VCTRL_LOCK)


def held_window(corner: str) -> tuple[float, float]:
    """lo_fall, hi_fall of the window detector from tests/cases/blocks_<corner>.json."""
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    if not path.is_file():
        raise PlotError(f"{path} is missing: make it with `make model-cases`")
    vw = json.loads(path.read_text()).get("vwin") or {}
    lo, hi = vw.get("lo_fall"), vw.get("hi_fall")
    if not isinstance(lo, float) or not isinstance(hi, float) or not 0 < lo < hi:
        raise PlotError(f"{path}: no window detector thresholds lo_fall < hi_fall")
    return lo, hi


def panels(runs: list[dict]) -> list[tuple[str, dict | None]]:
    """(corner, its run or None when not run) for every corner of CORNERS, in its order."""
    by = {r["corner"]: r for r in runs}
    return [(c, by.get(c)) for c in CORNERS]


def plot(runs: list[dict], head: str, kinds: str, out: Path) -> None:
    cells = panels(runs)
    fig, axes = plt.subplots(1, len(cells), figsize=(3.1 * len(cells), 3.3), squeeze=False)
    for ax, (corner, r) in zip(axes[0], cells):
        if r is None:
            ax.set_title(corner, fontsize=9)
            ax.text(0.5, 0.5, "not run", ha="center", va="center", transform=ax.transAxes, fontsize=9)
            ax.set_xticks([])
            ax.set_yticks([])
            continue
        lo, hi = held_window(r["corner"])
        ax.axvspan(lo, hi, color="0.88", lw=0, label=f"held window {lo:.3f}..{hi:.3f} V")
        ax.axhline(0, color="0.5", lw=0.6)
        ax.plot(r["v"], r["spe_fallback"], color="tab:red", lw=1.3, label="fallback, COMP = 0")
        ax.plot(r["v"], r["spe_comp"], color="tab:blue", lw=1.3, label="compensated, COMP = 1")
        ax.plot([r["lock"]] * 2, [r["figs"]["spe_fallback_ps"], r["figs"]["spe_comp_ps"]], "ko", ms=3,
                label=f"printed at {r['lock']:.2f} V: {r['figs']['spe_fallback_ps']:.2f} / "
                      f"{r['figs']['spe_comp_ps']:.3f} ps")
        ax.set_title(r["corner"], fontsize=9)
        ax.set_xlabel("VCTRL (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, loc="upper left")
    axes[0][0].set_ylabel("static phase error t_rst (Idn - Iup) / Iup (ps)", fontsize=7)
    fig.suptitle("Pump static phase error against VCTRL, code 4 (pump bench, "
                 "benches/pump_post.py's definition)", fontsize=8)
    caption = (head + f" Netlists: {kinds}. Shaded: the window detector's falling thresholds (model "
               "bench, tests/cases/blocks_<corner>.json). The model writes no figure per VCTRL and "
               "is not drawn.")
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 190)), fontsize=5.5)
    fig.tight_layout(rect=(0, 0.10, 1, 0.95))
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folders", nargs="+", type=Path, help="--out folders of pump bench runs")
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args(argv)
    try:
        runs = [curves(f) for f in args.folders]
        corners = [r["corner"] for r in runs]
        if len(set(corners)) != len(corners):
            raise PlotError(f"a corner is given twice: {corners}")
        runs.sort(key=lambda r: CORNERS.index(r["corner"]))
        missing = [c for c, r in panels(runs) if r is None]
        commits = {r["commit"] for r in runs}
        if len(commits) != 1:
            raise PlotError(f"the runs were made at different commits: {sorted(commits)}")
        commit = commits.pop()
        head = runinfo.same_sources(ROOT, commit, PUMP_SOURCES)
        kinds = sorted({runinfo.netlist_kind(r["out"]) for r in runs})
        for r in runs:
            lo, hi = held_window(r["corner"])
            print(f"{r['corner']}: spe_comp_ps {r['figs']['spe_comp_ps']:.4f}, spe_fallback_ps "
                  f"{r['figs']['spe_fallback_ps']:.4f} at {r['lock']} V; over the held window "
                  f"{lo:.4f}..{hi:.4f} V: compensated {np.interp([lo, hi], r['v'], r['spe_comp'])} ps, "
                  f"fallback {np.interp([lo, hi], r['v'], r['spe_fallback'])} ps ({r['out']})")
    except (PlotError, runinfo.RunError, ms.MeasureError) as exc:
        print(f"pump_mismatch_plot: refused: {exc}", file=sys.stderr)
        return 1
    head_line = (f"Runs: MODEL_BENCH_JOBS=1 signoff sim signoff/odtap.toml pump --corner C --samples 0 "
                 f"--out build/pump-mismatch/C for C = {', '.join(r['corner'] for r in runs)}, at {commit} "
                 f"(HEAD {head}: the same pump sources); not run at {', '.join(missing) or 'no corner'}; "
                 "plotted by scripts/pump_mismatch_plot.py.")
    plot(runs, head_line, " and ".join(kinds), args.out)
    print(f"pump_mismatch_plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
