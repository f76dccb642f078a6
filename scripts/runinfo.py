"""The clean commit that a plot or a table names, or a refusal with the reason.

A generated plot or table names the commit whose sources made its figures. The rule:
  - the tracked files have no uncommitted changes (`git status --porcelain --untracked-files=no`
    prints nothing), and the commit named is HEAD's short hash;
  - every file of the run that the plot or table reads is newer than HEAD's commit (commit first,
    then run): a run from before HEAD was made from other sources and must be run again.
Both are checked before anything is written, since writing a tracked plot or table makes the tree
dirty. RunError carries the reason.
"""
from __future__ import annotations

import subprocess
from pathlib import Path


class RunError(Exception):
    """A run that can't be tied to a clean commit."""


def git(root: Path, *args: str) -> str:
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except OSError as exc:
        raise RunError(f"git can't be run: {exc}") from exc
    if done.returncode != 0:
        raise RunError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


def require_clean(root: Path, then: str) -> None:
    """Raise RunError when tracked files have uncommitted changes (`then` says what to do)."""
    changed = git(root, "status", "--porcelain", "--untracked-files=no").splitlines()
    if changed:
        files = ", ".join(ln[3:] for ln in changed[:5])
        raise RunError(f"the work tree has uncommitted changes ({files}): {then}")


def clean_head(root: Path, runs: list[Path]) -> str:
    """HEAD's short hash, when the tree is clean and every file in runs is newer than HEAD."""
    require_clean(root, "commit, run again, then write the plots and tables")
    short, when = git(root, "log", "-1", "--format=%h %ct", "HEAD").split()
    for f in runs:
        if not f.is_file():
            raise RunError(f"{f} is missing")
        if f.stat().st_mtime < int(when):
            raise RunError(f"{f} is older than HEAD ({short}): it was made from earlier sources, "
                           "run it again")
    return short


def netlist_kind(config_dir: Path) -> str:
    """'schematic', or the other kinds, of the project's odtap_* netlists that a signoff run used.

    signoff names a schematic netlist CELL.schematic.spice; a drawn cell's netlist is CELL.spice,
    whose first line says that Magic extracted it, and counts as 'extracted'."""
    kinds = set()
    for p in (config_dir / "netlists").glob("odtap_*.spice"):
        parts = p.name.split(".")
        if len(parts) == 3:
            kinds.add(parts[1])
        elif "extracted" in p.read_text(errors="replace").split("\n", 1)[0]:
            kinds.add("extracted")
        else:
            raise RunError(f"{p}: its name has no kind and its first line does not say it was extracted")
    if not kinds:
        raise RunError(f"{config_dir / 'netlists'} holds no odtap_* netlist")
    return " and ".join(sorted(kinds))


def same_sources(root: Path, commit: str, paths: tuple[str, ...]) -> str:
    """HEAD's short hash, when a run made at `commit` is still HEAD's run: the tracked files have
    no uncommitted changes, `commit` is a clean commit of this repository (no "+changes"), and
    every path in `paths` (the sources that the run simulated: decks, circuits, post scripts)
    is the same in `commit`'s tree as in HEAD's. Commits after the run that touch only other files
    (this script, docs, notes) keep the run valid. Raises RunError with the reason."""
    require_clean(root, "commit first")
    if not commit or "+" in commit:
        raise RunError(f"the run was made at {commit or 'an unknown commit'}, not at a clean commit")
    try:
        full = git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").strip()
    except RunError as exc:
        raise RunError(f"the run's commit {commit} is not in this repository") from exc
    diff = git(root, "diff", "--name-only", full, "HEAD", "--", *paths).split()
    if diff:
        raise RunError(f"the run's commit {full[:7]} differs from HEAD in {', '.join(diff[:5])}: "
                       "its sources are not HEAD's, run it again")
    return git(root, "rev-parse", "--short", "HEAD").strip()


# What a results table or the datasheet may be rewritten for after the run that it reads: the
# generators themselves, their tests, the documents they write into, and CI's report of each
# bench's run-minutes (scripts/bench_times.py, which reads file times after the run); a change to
# any of them changes no figure of a run. Every other tracked file is the design or what runs it.
NOT_DESIGN = ("README.md", "docs", "notes", "scripts/results.py", "scripts/datasheet.py",
              "scripts/plots.py", "scripts/model_plots.py", "scripts/phase_noise_plot.py",
              "scripts/layout_plot.py", "scripts/layout_ctrl_plot.py", "scripts/pump_mismatch_plot.py",
              "scripts/runinfo.py", "scripts/fallback_table.py", "scripts/comp_switch.py",
              "tests/test_datasheet.py", "tests/test_runinfo.py", "tests/test_layout_plot.py",
              "tests/test_layout_ctrl_plot.py", "tests/test_fallback_table.py", "tests/test_comp_switch.py",
              "scripts/bench_times.py", "tests/test_bench_times.py")


def design_head(root: Path, runs: list[Path]) -> str:
    """The short hash of the last commit that changed the design (any tracked file but NOT_DESIGN),
    when the tree is clean and every file in runs is newer than that commit: the run was made from
    the design as HEAD has it, though HEAD may be a later commit of the generators or the docs."""
    require_clean(root, "commit, run again, then write the plots and tables")
    out = git(root, "log", "-1", "--format=%h %ct", "HEAD", "--", ".",
              *[f":(exclude){p}" for p in NOT_DESIGN]).split()
    if len(out) != 2:
        raise RunError("git log finds no commit of the design")
    short, when = out
    for f in runs:
        if not f.is_file():
            raise RunError(f"{f} is missing")
        if f.stat().st_mtime < int(when):
            raise RunError(f"{f} is older than the design's last commit ({short}): it was made "
                           "from earlier sources, run it again")
    return short
