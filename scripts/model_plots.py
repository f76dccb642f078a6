"""Plots of the sampled model (make model-plots), from the newest model and loop runs at tt.

docs/step_tt.png       the loop bench at tt: the phase-error response of the transistor loop
                       (odtap_core, benches/loop.sp) and of the model (with the step kernels, with
                       the earlier bias lag instead, and the first-order loop; a record from before
                       the kernels: with and without the lag) to the same reference phase step,
                       each minus its run without
                       the step ($SIGNOFF_DIR/step.json); `model_plots.py --step-run OUT` draws it
                       alone from the run made with `--out OUT`
docs/lock_model_tt.png the model bench at tt: the model's lock from reset: the logic against the
                       model in cocotb when that run exists (cosim_200/lock.json), otherwise the
                       model-only start-up with the small Python sequencer of odtap/model.py
                       (model.json), which the plot then says
Each plot names the run folder, the command and the commit that the bench ran at. A missing run
or file is an error.
"""
import datetime
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from plots import finish, run_dir  # noqa: E402


def load(path: Path) -> dict:
    if not path.is_file():
        raise SystemExit(f"model_plots: {path} does not exist: run `make model-plots`")
    return json.loads(path.read_text())


def step_plot(out: Path, run: Path | None = None) -> None:
    if run is None:
        d, label = run_dir("loop", "tt", "step.json")
    else:
        d = run / "spec" / "loop" / "tt"
        label = f"signoff sim signoff/odtap.toml loop --corner tt --out {run}"
    s = load(d / "step.json")
    f = s["figures"]
    n = np.arange(len(s["r_tr"]))[1:]        # from the first cycle after the step on
    fig, ax = plt.subplots(figsize=(7, 4.0))
    ax.plot(n, np.array(s["r_tr"][1:]) * 1e12, "o-", ms=3, label="transistor loop (odtap_core)")
    if "r_model_lag" in s:
        # the bench with the step kernels: the row's model, the earlier one with the bias lag and
        # the first-order loop
        ax.plot(n, np.array(s["r_model"][1:]) * 1e12, "s--", ms=3,
                label=f"sampled model with the step kernels: step_error {f['step_error_pct']:.1f} %")
        ax.plot(n, np.array(s["r_model_lag"][1:]) * 1e12, "v-.", ms=3,
                label=f"sampled model with the bias lag {f['bias_tau_ns']:.2f} ns instead: "
                      f"step_error {f['step_error_lag_pct']:.1f} %")
        ax.plot(n, np.array(s["r_model_nolag"][1:]) * 1e12, "^:", ms=3,
                label=f"first-order model: step_error {f['step_error_nolag_pct']:.1f} %")
        title = (f"Reference phase step of {s['step'] * 1e12:.0f} ps at tt, band {s['band']}, trim "
                 f"{s['trim']}: tau {f['tau_tr_ns']:.1f} ns (transistors), {f['tau_model_ns']:.1f} ns "
                 f"(model), first cycle {f['tr_first_ps']:.1f} / {f['model_first_ps']:.1f} ps")
    elif "r_model_nolag" in s:
        ax.plot(n, np.array(s["r_model"][1:]) * 1e12, "s--", ms=3,
                label=f"sampled model, bias lag {f['bias_tau_ns']:.2f} ns: "
                      f"step_error {f['step_error_pct']:.1f} %")
        ax.plot(n, np.array(s["r_model_nolag"][1:]) * 1e12, "^:", ms=3,
                label=f"sampled model without the lag: step_error {f['step_error_nolag_pct']:.1f} %")
        title = (f"Reference phase step of {s['step'] * 1e12:.0f} ps at tt, band {s['band']}, trim "
                 f"{s['trim']}: tau {f['tau_tr_ns']:.1f} ns (transistors), {f['tau_model_ns']:.1f} ns "
                 f"(model), {f['tau_model_nolag_ns']:.1f} ns (no lag)")
    else:
        ax.plot(n, np.array(s["r_model"][1:]) * 1e12, "s--", ms=3, label="sampled model")
        title = (f"Reference phase step of {s['step'] * 1e12:.0f} ps at tt, band {s['band']}, trim "
                 f"{s['trim']}: tau {f['tau_tr_ns']:.1f} ns (transistors), {f['tau_model_ns']:.1f} ns "
                 f"(model), step_error {f['step_error_pct']:.1f} %")
    ax.set_xlabel(f"reference cycle after the step (step at cycle {s['step_cycle']}; cycle 0 sees "
                  f"the step itself, {s['r_tr'][0] * 1e12:.0f} ps)")
    ax.set_ylabel("phase error response, ps")
    ax.set_title(title, fontsize=8)
    top = 1.15 * max(np.max(s["r_tr"][1:]), np.max(s["r_model"][1:])) * 1e12
    ax.set_ylim(min(-2, 1.1 * min(np.min(s["r_tr"][1:]), 0) * 1e12), top)
    ax.set_xlim(0, n[-1] + 1)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    finish(fig, out, f"{label}; the bench's record: commit {s['commit']}; schematic (transistor "
                     f"loop) and model")


def when(d: Path) -> str:
    return f"{datetime.datetime.fromtimestamp(d.stat().st_mtime, datetime.UTC):%Y-%m-%d %H:%M} UTC"


def model_run_tt() -> tuple[Path, str]:
    """The newest model run at tt and its command: signoff sim's own folder, make model-cases'
    one, or the last whole sign-off run's (make check)."""
    found = []
    d = ROOT / "build" / "signoff" / "odtap" / "spec" / "model" / "tt"
    if d.is_dir():
        found.append((d.stat().st_mtime, d, "signoff run signoff/odtap.toml (model bench at tt)"))
    d = ROOT / "build" / "signoff" / "odtap.sim.model" / "spec" / "model" / "tt"
    if d.is_dir():
        found.append((d.stat().st_mtime, d, "signoff sim signoff/odtap.toml model --corner tt"))
    d = ROOT / "build" / "model-cases" / "tt" / "spec" / "model" / "tt"
    if d.is_dir():
        found.append((d.stat().st_mtime, d, "signoff sim signoff/odtap.toml model --corner tt "
                                            "--out build/model-cases/tt"))
    if not found:
        raise SystemExit("model_plots: no run of the model bench at tt: run `make model-plots`")
    _, d, cmd = max(found)
    return d, cmd


def lock_plot(out: Path) -> None:
    d, cmd = model_run_tt()
    cos = d / "cosim_200" / "lock.json"
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(7, 6.4), sharex=True)
    if cos.is_file():
        r = load(cos)
        tr = np.array(r["trace"])
        t = (tr[:, 0] + 1) * 2 * r["t_ref"] * 1e6
        e, v, band, code = tr[:, 6], tr[:, 7], tr[:, 1], tr[:, 5]
        m = load(d / "model.json")
        what = f"the logic in Icarus (cocotb) against the model, lock at {r['lock_time_s'] * 1e6:.2f} us"
        rtl = m.get("rtl", "rtl/odtap_ctrl.sv")
        blob = rtl.split("blob ")[-1].rstrip(")") if "blob " in rtl else None
        commit = f"{m['commit']}, logic " + (f"rtl/odtap_ctrl.sv blob {blob} (not in the commit)"
                                             if blob else "as committed")
    else:
        m = load(d / "model.json")
        s = m["startup"]
        t = (np.arange(len(s["e"])) - s["reset_cycles"]) * s["t_ref"] * 1e6
        e, v = np.array(s["e"]), np.array(s["v"])
        band, code = np.full(t.size, s["band"]), np.array(s["samples"])
        what = (f"model-only start-up, the Python sequencer of odtap/model.py (not the logic): "
                f"band {s['band']}, trim {s['trim']}")
        commit = m["commit"]
    a1.plot(t, v)
    a1.set_ylabel("VCTRL, V")
    a1.set_title(f"Lock from reset at tt, 200 MHz: {what}", fontsize=8)
    a2.plot(t, e * 1e12)
    a2.set_ylabel("phase error, ps")
    a3.step(t, band, where="post", label="band B1:B0")
    a3.step(t, code, where="post", label="tap code Q3:Q0 (12 = one period)")
    a3.set_ylabel("code")
    a3.legend(fontsize=7)
    a3.set_xlabel("time from reset release, us")
    for a in (a1, a2, a3):
        a.grid(alpha=0.3)
    finish(fig, out, f"{cmd} at {commit}, {when(d)}")


def main(argv: list[str]) -> None:
    """No argument: both plots from the newest runs. --step-run OUT: docs/step_tt.png alone, from
    the loop run at tt made with `--out OUT`."""
    (ROOT / "docs").mkdir(exist_ok=True)
    if argv[1:2] == ["--step-run"] and len(argv) == 3:
        step_plot(ROOT / "docs" / "step_tt.png", Path(argv[2]))
        return
    if len(argv) > 1:
        raise SystemExit("usage: model_plots.py [--step-run OUT]")
    step_plot(ROOT / "docs" / "step_tt.png")
    lock_plot(ROOT / "docs" / "lock_model_tt.png")


if __name__ == "__main__":
    main(sys.argv)
