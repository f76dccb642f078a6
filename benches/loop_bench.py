#!/usr/bin/env python3
"""The loop bench: benches/loop.sp, the closed transistor loop, at the corner's presets.

    python3 benches/loop_bench.py          (signoff bench "loop", one corner a run)

signoff runs this once a corner from the project's root with SIGNOFF_CORNER, SIGNOFF_PROCESS,
SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, and every --at
NAME=VALUE as SIGNOFF_<NAME>. It
1. takes the loop's preset (band, trimcode, vinit, ncyc) from odtap/presets.py by the corner's
   conditions (SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD), never by its name: a condition with no
   preset fails the bench with a message that says so;
2. maps every other SIGNOFF_<NAME> (a --at setting: `--at comp=0` in make loop-fallback-C,
   `--at compsw1=A --at compsw2=B --at ncyc=N` in make loop-comp-switch) onto loop.sp's .param
   line of that name, over the preset; a name that is neither signoff's own (SIGNOFF_OWN) nor one
   of loop.sp's settings (odtap.loopdeck.defaults) fails the bench;
3. writes $SIGNOFF_DIR/run.sp: loop.sp with those .param lines set (`.param NAME=VALUE`), its
   odtap_core include replaced by odtap_core's own subcircuit, including $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST (odtap.loopdeck.loop_deck, which the agreement bench's deck shares), and
   loop_bench.json (the conditions, the preset and the settings, the commit);
4. runs `ngspice -b run.sp` in $SIGNOFF_DIR (its output in run.log) and prints the deck's own
   figures from it (tap_code);
5. runs benches/loop_post.py in the project's root with the same environment (its output in
   post.log) and prints its figures.
The lines printed are those that the deck and the post script printed when loop.sp was signoff's
deck bench. The bench exits non-zero when ngspice exits non-zero, its log holds an error, an output
(loop.txt, loopdiag.txt, loop.param) is missing, loop.param's supply or cycles are not the run's, or
the post script fails.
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
from odtap import loopdeck as ld  # noqa: E402
from odtap import measure as ms  # noqa: E402
from odtap import presets as ps  # noqa: E402
from odtap.blocks import BenchError, env, git_commit  # noqa: E402

# what signoff itself sets for a command bench (its help page, "Scripts": the corner, its
# conditions, the kit's passive and bipolar corners, the seed, the run's folder and files); every
# other SIGNOFF_<NAME> is a --at setting
SIGNOFF_OWN = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT", "SEED", "DIR", "HEADER",
               "NETLIST")
OUTPUTS = ("loop.txt", "loopdiag.txt", "loop.param")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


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
    """loop.sp's .param values for this run: the preset's, then the --at settings over them."""
    values = dict(band=preset.band, trimcode=preset.trim, vinit=preset.vinit, ncyc=preset.ncyc)
    values.update(at)
    return values


def figures(text: str) -> list[str]:
    """The "name = number" lines of a log, as printed."""
    out = []
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m and ld.spice_number(m.group(2)) is not None:
            out.append(f"{m.group(1)} = {m.group(2)}")
    return out


def run_ngspice(folder: Path) -> str:
    """ngspice on run.sp in `folder` (its output in run.log); raises BenchError on a failed run."""
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = ld.log_errors(text)
    missing = [o for o in OUTPUTS if not (folder / o).is_file()]
    if rc != 0 or bad or missing:
        raise BenchError(f"the loop deck failed: ngspice exited {rc}; errors {bad[:3]}; missing "
                         f"{missing} ({folder / 'run.log'})")
    return text


def check_run(folder: Path, vdd: float, ncyc: int) -> None:
    """The run's own record (loop.param: tref, cycles, vdd) must give the supply that signoff set
    and the cycles that the bench set."""
    try:
        par = ms.read_keyvals(folder / "loop.param", ("tref", "cycles", "vdd"))
    except ms.MeasureError as exc:
        raise BenchError(str(exc)) from None
    if abs(par["vdd"] - vdd) > 1e-9 or par["cycles"] != ncyc:
        raise BenchError(f"{folder / 'loop.param'}: the run had vdd = {par['vdd']:g} V and {par['cycles']:g} "
                         f"cycles, not {vdd:g} V and {ncyc}")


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
        deck, _ = ld.loop_deck(e, values, text=text)
    except (ps.PresetError, ld.LoopDeckError) as exc:
        raise BenchError(str(exc)) from None
    folder = e["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "loop_bench.json").write_text(json.dumps(dict(
        corner=e["SIGNOFF_CORNER"], process=cond[0], temp=cond[1], vdd=cond[2], commit=commit,
        preset=dict(band=pre.band, trim=pre.trim, vinit=pre.vinit, ncyc=pre.ncyc,
                    provisional=pre.provisional, chosen=pre.chosen),
        at=at, params={k: ld.format_value(k, v) for k, v in values.items()}), indent=1) + "\n")
    note = " (PROVISIONAL: no run chose it yet)" if pre.provisional else ""
    print(f"loop_bench: at {pre.conditions()}: preset band {pre.band}, trim {pre.trim}, vinit "
          f"{pre.vinit} V, {pre.ncyc} cycles{note}; --at settings {at or 'none'}; run "
          f"{', '.join(f'{k}={ld.format_value(k, v)}' for k, v in values.items())}", file=sys.stderr)
    log = run_ngspice(folder)
    check_run(folder, e["vdd"], int(ld.format_value("ncyc", values["ncyc"])))
    for ln in figures(log):
        print(ln)
    for ln in figures(run_post(folder)):
        print(ln)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"loop_bench: {exc}", file=sys.stderr)
        sys.exit(1)
