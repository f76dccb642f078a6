#!/usr/bin/env python3
"""The loop bench: benches/loop.sp, the closed transistor loop, at the corner's presets, with the
model's agreement judged on a reference phase step in the same run.

    python3 benches/loop_bench.py          (signoff bench "loop", one corner a run)

signoff runs this once a corner from the project's root with SIGNOFF_CORNER, SIGNOFF_PROCESS,
SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, and every --at
NAME=VALUE as SIGNOFF_<NAME>. It
1. takes the loop's preset (band, trimcode, vinit, ncyc, post) from odtap/presets.py by the
   corner's conditions (SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD), never by its name: a
   condition with no preset fails the bench with a message that says so;
2. maps every other SIGNOFF_<NAME> (a --at setting: `--at comp=0` in make loop-fallback-C,
   `--at compsw1=A --at compsw2=B --at ncyc=N` in make loop-comp-switch) onto loop.sp's .param
   line of that name, over the preset; a name that is neither signoff's own (SIGNOFF_OWN) nor one
   of loop.sp's settings (odtap.loopdeck.defaults) fails the bench. ncyc is the run's cycles
   before the reference step; the step (step_ps = STEP_PS, from reference cycle step_cycle = ncyc
   on) and the preset's post cycles after it are added unless --at step_ps=0 leaves the step out
   (the Makefile's other recorded loop runs do); step_cycle is the bench's own;
3. writes $SIGNOFF_DIR/run.sp: loop.sp with those .param lines set (`.param NAME=VALUE`, ncyc the
   whole run's cycles), its odtap_core include replaced by odtap_core's own subcircuit, including
   $SIGNOFF_HEADER and $SIGNOFF_NETLIST (odtap.loopdeck.loop_deck), and loop_bench.json (the
   conditions, the preset and the settings, the commit);
4. starts `ngspice -b run.sp` in $SIGNOFF_DIR (its output in run.log) and, while it runs and when
   the step is in the run, measures the blocks that the model's step needs at the corner, in
   folders of their own under $SIGNOFF_DIR (odtap.agreement.measure_step_blocks: the block decks
   and the five step-kernel decks at the step's operating point, the preset's band and trim; at
   most MODEL_BENCH_JOBS of them at once, 2 by default, and a further one only while the machine
   runs fewer ngspice processes than it has cores, as odtap.blocks.run_decks does);
5. once the loop deck has ended, prints its own figures from its log (tap_code), runs
   benches/loop_post.py in the project's root with the same environment (its output in post.log;
   it judges the cycles before the step) and prints its figures;
6. with the step: odtap.agreement.compare, the transistor loop's response against the model's from
   its own lock point on this run's blocks, prints step_error_pct (the row model_agreement) and
   the reader's figures, and writes step.json.
The bench exits non-zero when ngspice exits non-zero, its log holds an error, an output (loop.txt,
loopdiag.txt, loop.param) is missing, loop.param's supply, cycles or step are not the run's, the
post script fails, a block deck fails or the step's comparison can't be made (the loop is not
settled before the step, or the run follows it for fewer than 3 of the model's time constants).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from odtap import agreement as ag  # noqa: E402
from odtap import loopdeck as ld  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap import model as md  # noqa: E402
from odtap import presets as ps  # noqa: E402
from odtap.blocks import BenchError, env, git_commit  # noqa: E402

# what signoff itself sets for a command bench (its help page, "Scripts": the corner, its
# conditions, the kit's passive and bipolar corners, the seed, the run's folder and files); every
# other SIGNOFF_<NAME> is a --at setting
SIGNOFF_OWN = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT", "SEED", "DIR", "HEADER",
               "NETLIST")
OUTPUTS = ("loop.txt", "loopdiag.txt", "loop.param")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
STEP_PS = ag.STEP * 1e12          # the reference step, ps


def at_settings(environ, settable) -> dict[str, str]:
    """The run's --at settings, {loop.sp .param name: value text}, from SIGNOFF_<NAME> (the name in
    lower case). A name that is not signoff's own and not a setting of loop.sp raises BenchError."""
    out, unknown = {}, []
    for key, val in sorted(environ.items()):
        if not key.startswith("SIGNOFF_") or key[len("SIGNOFF_"):] in SIGNOFF_OWN:
            continue
        name = key[len("SIGNOFF_"):].lower()
        if name in settable:
            out[name] = val
        else:
            unknown.append(key)
    if unknown:
        raise BenchError(f"{', '.join(unknown)}: not a setting of benches/loop.sp (its settings: "
                         f"{', '.join(sorted(settable))})")
    return out


def settings(preset: ps.Preset, at: dict) -> dict:
    """loop.sp's .param values for this run: the preset's, then the --at settings over them, then
    the step: with step_ps not 0, step_cycle = ncyc (the cycles before the step) and ncyc = ncyc +
    the preset's post cycles (the whole run). A --at step_cycle raises (the bench sets it)."""
    if "step_cycle" in at:
        raise BenchError("step_cycle is the bench's own (the cycle after the judged ones); "
                         "--at ncyc sets the cycles before the step, --at step_ps=0 leaves it out")
    values = dict(band=preset.band, trimcode=preset.trim, vinit=preset.vinit, ncyc=preset.ncyc,
                  step_ps=STEP_PS)
    values.update(at)
    if float(values["step_ps"]) != 0:
        pre = int(ld.format_value("ncyc", values["ncyc"]))     # an integer count, or LoopDeckError
        values.update(step_cycle=pre, ncyc=pre + preset.post)
    return values


def figures(text: str) -> list[str]:
    """The "name = number" lines of a log, as printed."""
    out = []
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m and ld.spice_number(m.group(2)) is not None:
            out.append(f"{m.group(1)} = {m.group(2)}")
    return out


def start_ngspice(folder: Path) -> subprocess.Popen:
    """ngspice on run.sp in `folder`, started (its output in run.log)."""
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def run_ngspice(folder: Path, proc: subprocess.Popen | None = None) -> str:
    """ngspice on run.sp in `folder` (its output in run.log), or the run `proc` already started
    there, waited for; raises BenchError on a failed run."""
    proc = start_ngspice(folder) if proc is None else proc
    _, status, use = os.wait4(proc.pid, 0)         # the child's own CPU time, which load does not inflate
    proc.returncode = rc = os.waitstatus_to_exitcode(status)
    print(f"loop_bench: the loop deck: exit {rc}, {use.ru_utime + use.ru_stime:.0f} s of CPU",
          file=sys.stderr)
    text = (folder / "run.log").read_text(errors="replace")
    bad = ld.log_errors(text)
    missing = [o for o in OUTPUTS if not (folder / o).is_file()]
    if rc != 0 or bad or missing:
        raise BenchError(f"the loop deck failed: ngspice exited {rc}; errors {bad[:3]}; missing "
                         f"{missing} ({folder / 'run.log'})")
    return text


def check_run(folder: Path, vdd: float, ncyc: int, step_cycle: int | None = None) -> None:
    """The run's own record (loop.param: tref, cycles, vdd, step_cycle, step_ps) must give the
    supply that signoff set, the cycles that the bench set and its step (step_cycle None: no
    step)."""
    try:
        par = ms.read_keyvals(folder / "loop.param", ("tref", "cycles", "vdd", "step_cycle", "step_ps"))
    except ms.MeasureError as exc:
        raise BenchError(str(exc)) from None
    if abs(par["vdd"] - vdd) > 1e-9 or par["cycles"] != ncyc:
        raise BenchError(f"{folder / 'loop.param'}: the run had vdd = {par['vdd']:g} V and {par['cycles']:g} "
                         f"cycles, not {vdd:g} V and {ncyc}")
    if step_cycle is None:
        if par["step_ps"] != 0 and par["step_cycle"] < par["cycles"]:
            raise BenchError(f"{folder / 'loop.param'}: a step at cycle {par['step_cycle']:g} in a run "
                             "without one")
    elif par["step_cycle"] != step_cycle or abs(par["step_ps"] - STEP_PS) > 1e-9:
        raise BenchError(f"{folder / 'loop.param'}: the step at cycle {par['step_cycle']:g} of "
                         f"{par['step_ps']:g} ps, not at {step_cycle} of {STEP_PS:g} ps")


def run_post(folder: Path) -> str:
    """benches/loop_post.py on the run's waveforms (its output in post.log); raises on failure."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"benches/loop_post.py exited {done.returncode}: "
                         f"{done.stderr.strip().splitlines()[-1:] or ''} ({folder / 'post.log'})")
    return done.stdout


def main() -> int:
    e = env()
    commit = git_commit()
    try:
        cond = ps.conditions_from_env()
        pre = ps.preset(*cond)
        text = ld.LOOP_SP.read_text()
        at = at_settings(os.environ, ld.defaults(text))
        values = settings(pre, at)
        deck, params = ld.loop_deck(e, values, text=text)
    except (ps.PresetError, ld.LoopDeckError) as exc:
        raise BenchError(str(exc)) from None
    ncyc = int(ld.format_value("ncyc", values["ncyc"]))
    step_cycle = int(values["step_cycle"]) if "step_cycle" in values else None
    if step_cycle is not None and int(float(values.get("comp", 1))) != 1:
        raise BenchError("the step's model is the compensated pump's (COMP = 1): with --at comp=0 "
                         "give --at step_ps=0")
    T = params["tref"]
    folder = e["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "loop_bench.json").write_text(json.dumps(dict(
        corner=e["SIGNOFF_CORNER"], process=cond[0], temp=cond[1], vdd=cond[2], commit=commit,
        preset=dict(band=pre.band, trim=pre.trim, vinit=pre.vinit, ncyc=pre.ncyc, post=pre.post,
                    provisional=pre.provisional, chosen=pre.chosen),
        at=at, params={k: ld.format_value(k, v) for k, v in values.items()}), indent=1) + "\n")
    note = " (PROVISIONAL: no run chose it yet)" if pre.provisional else ""
    print(f"loop_bench: at {pre.conditions()}: preset band {pre.band}, trim {pre.trim}, vinit "
          f"{pre.vinit} V, {pre.ncyc} cycles, {pre.post} after the step{note}; --at settings "
          f"{at or 'none'}; run {', '.join(f'{k}={ld.format_value(k, v)}' for k, v in values.items())}",
          file=sys.stderr)
    proc = start_ngspice(folder)
    try:
        if step_cycle is not None:
            band, trim = int(values["band"]), int(values["trimcode"])
            blocks, info = ag.measure_step_blocks(e, band, trim, T)
        log = run_ngspice(folder, proc)
    finally:
        if proc.poll() is None:          # a block deck failed: the loop deck is stopped too
            proc.kill()
            proc.wait()
    check_run(folder, e["vdd"], ncyc, step_cycle)
    for ln in figures(log):
        print(ln)
    for ln in figures(run_post(folder)):
        print(ln)
    if step_cycle is not None:
        out, data = ag.compare(e, blocks, band, trim, T, step_cycle, ncyc, folder / "loop.txt")
        (folder / "step.json").write_text(json.dumps(data) + "\n")
        for k, v in {**info, **out}.items():
            if isinstance(v, float):
                print(f"{k} = {v:.6g}")
            elif isinstance(v, int):
                print(f"{k} = {v}")
        cpu = sum(c for _, c in e.get("deck_seconds", {}).values())
        print(f"loop_bench: the step's block decks: {cpu:.0f} s of CPU in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ms.MeasureError, md.ModelError) as exc:    # BenchError among them
        print(f"loop_bench: {exc}", file=sys.stderr)
        sys.exit(1)
