"""Makes the datasheet's plots from the runs that `make plots` (or `make check`) has just made.

Generated files: docs/lock_tt.png (the loop bench at tt: VCTRL and phase error against time) and
docs/tuning_tt.png (the line bench at tt: output frequency 4/D against VCTRL, four bands, from
the run's line_table.csv). Each plot names the run that made it (the newest of `signoff sim` and
`signoff run`: its command, bench, corner and netlists, schematic or extracted), the clean commit
and the date. A missing run folder or file is an error. Before writing anything the script refuses,
with the reason, when the tracked files have uncommitted changes or a run is older than HEAD's
commit (scripts/runinfo.py); the commit named is HEAD's short hash.
"""
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import measure as m  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import runinfo  # noqa: E402

SIM = ROOT / "build" / "signoff"


def run_dir(bench: str, corner: str, data: str) -> tuple[Path, str]:
    """The newest run folder of a bench at a corner, from `signoff sim` (make plots) or
    `signoff run` (make check), and the words that name that run; data is the file it must hold."""
    found = []
    for cfg, cmd in ((SIM / f"odtap.sim.{bench}",
                      f"signoff sim signoff/odtap.toml {bench} --corner {corner}"),
                     (SIM / "odtap", "signoff run signoff/odtap.toml")):
        d = cfg / "spec" / bench / corner
        if (d / data).is_file():
            found.append(((d / data).stat().st_mtime, str(d), str(cfg), cmd))
    if not found:
        raise SystemExit(f"plots: no run of {bench} at {corner} with {data}: run `make plots`")
    when, d, cfg, cmd = max(found)
    try:
        rev = runinfo.design_head(ROOT, [Path(d) / data])
        kind = runinfo.netlist_kind(Path(cfg))
    except runinfo.RunError as exc:
        raise SystemExit(f"plots: refused, {bench} at {corner}: {exc}") from exc
    day = datetime.datetime.fromtimestamp(when, datetime.UTC).strftime("%Y-%m-%d %H:%M UTC")
    return Path(d), f"run: {cmd} (bench {bench}, corner {corner}, {kind}), at {rev}, {day}"


def finish(fig, out: Path, label: str) -> None:
    """Names the run under the plot and writes it."""
    fig.text(0.01, 0.005, label, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=110)
    plt.close(fig)


def lock_plot(out: Path, run: tuple[Path, str]) -> None:
    d, label = run
    w = m.read_wrdata(d / "loop.txt")
    t = m.column(w, "time")
    par = m.read_keyvals(d / "loop.param", ("tref",))
    tref = par["tref"]
    p0 = m.crossings(t, m.column(w, "v(p0)"), 0.9, "rise", hysteresis=0.18)
    p8 = m.crossings(t, m.column(w, "v(p8)"), 0.9, "rise", hysteresis=0.18)
    when, errs = m.phase_errors(p0, p8, tref)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    if par.get("step_ps", 0) and par.get("step_cycle", 1e9) < par.get("cycles", 0):
        # the loop bench's reference step after the judged cycles (REF's edge of cycle step_cycle)
        t_step = 1e-9 + par["step_cycle"] * tref
        for a in (a1, a2):
            a.axvline(t_step * 1e9, color="0.5", ls=":", lw=0.8)
        a2.annotate(f"reference step {par['step_ps']:.0f} ps", (t_step * 1e9, 0), fontsize=7,
                    xytext=(-4, 4), textcoords="offset points", ha="right", color="0.4")
    a1.plot(t * 1e9, m.column(w, "v(vctrl)"), lw=0.8)
    a1.set_ylabel("VCTRL (V)")
    a1.grid(alpha=0.3)
    a2.plot(when * 1e9, errs * 1e12, ".-", ms=3, lw=0.8)
    a2.set_ylabel("t(P8) - t(P0) (ps)")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    fig.suptitle("odtap lock transient, tt, 200 MHz reference", fontsize=10)
    finish(fig, out, label)


def tuning_plot(out: Path, run: tuple[Path, str]) -> None:
    d, label = run
    table = d / "line_table.csv"
    rows = [ln.split(",") for ln in table.read_text().splitlines()[1:] if ln.strip()]
    data = np.array([[float(x) for x in r] for r in rows])
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for b in sorted(set(data[:, 0].astype(int))):
        sel = data[:, 0].astype(int) == b
        ax.plot(data[sel, 1], data[sel, 3], "o-", ms=3, label=f"B1:B0 = {b:02b}")
    ax.axhspan(600, 800, color="0.9", zorder=0, label="600-800 MHz")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("output frequency 4/D (MHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("odtap tuning curves, tt (line bench, taps loaded as in the loop)", fontsize=10)
    finish(fig, out, label)


def main() -> None:
    # both runs are checked before either plot is written (a written plot dirties the tree)
    lock = run_dir("loop", "tt", "loop.txt")
    tuning = run_dir("line", "tt", "line_table.csv")
    docs = ROOT / "docs"
    docs.mkdir(exist_ok=True)
    lock_plot(docs / "lock_tt.png", lock)
    tuning_plot(docs / "tuning_tt.png", tuning)
    print("plots: wrote docs/lock_tt.png docs/tuning_tt.png")


if __name__ == "__main__":
    main()
