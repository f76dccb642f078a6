"""Makes the inputs of tests/test_fallback_table.py and tests/test_pump_mismatch_plot.py from runs.

    python3 tests/cases/make_fallback_cases.py [LOOP_ROOT] [PUMP_OUT]
        LOOP_ROOT  the runs of make loop-fallback (default build/loop-fallback)
        PUMP_OUT   one --out folder of make pump-mismatch-plot (default build/pump-mismatch/ff_cold)

fallback_loop/: for each corner the run's fallback_run.json, the lines of run.log and post.log that
print a figure that scripts/fallback_table.py reads (as the run printed them), and the lines of
run.sp that set vdd and comp, under the same paths; and known_answer.json with the main figures as
signoff read them (its summary line in LOOP_ROOT/CORNER.log), not as scripts/fallback_table.py
parses them. The waveforms are not copied (tests/test_fallback_table.py
gives its own phase errors).
pump_mismatch/: the pump run's pump_table.csv, static/st_c0_k4_up.txt, pump_bench.json and the
figure lines of command.log, under the same paths.
A missing file stops it.
"""
import json
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import fallback_table as ft  # noqa: E402

HERE = Path(__file__).resolve().parent
FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+\s*$")


def signoff_summary(log: Path, corner: str) -> dict[str, float]:
    """The main figures as signoff itself read them from the run: its summary line
    "loop CORNER comp=0.0 ...: name=value, ..." in the run's log beside its folder (CORNER.log)."""
    for line in log.read_text().splitlines():
        if line.startswith(f"loop {corner} comp=0.0"):
            pairs = dict(kv.split("=", 1) for kv in line.split(": ", 1)[1].split(", ") if "=" in kv)
            return {n: float(pairs[n]) for n in ft.MAIN}
    raise SystemExit(f"{log}: no summary line of the loop at {corner}")


def loop_cases(runs: Path) -> None:
    out = HERE / "fallback_loop"
    if out.exists():
        shutil.rmtree(out)
    known = {}
    names = ft.MAIN + ft.OTHER
    for c in ft.CORNERS:
        src = runs / c
        rel = ft.run_dir(src, c).relative_to(src)
        dst = out / c / rel
        dst.mkdir(parents=True)
        shutil.copy(src / "fallback_run.json", out / c / "fallback_run.json")
        texts = []
        for name in ("run.log", "post.log"):
            log = (src / rel / name).read_text(errors="replace")
            texts.append(log)
            keep = [ln for ln in log.splitlines()
                    if (m := ft.FIGURE_LINE.match(ln.strip())) and m.group(1) in names]
            (dst / name).write_text("\n".join(keep) + "\n")
        deck = (src / rel / "run.sp").read_text()
        sets = sorted(set(re.findall(r"^\.param (?:vdd|comp|ncyc)=\S+\s*$", deck, re.M)))
        (dst / "run.sp").write_text("* the lines of the run's deck that set vdd, comp and ncyc\n"
                                    + "\n".join(sets) + "\n")
        known[c] = signoff_summary(runs / f"{c}.log", c)
    (out / "known_answer.json").write_text(json.dumps(known, indent=1) + "\n")
    print(f"make_fallback_cases: wrote {out} from {runs}")


def pump_case(pump_out: Path) -> None:
    runs = [d for d in (pump_out / "spec" / "pump").iterdir() if d.is_dir()]
    if len(runs) != 1:
        raise SystemExit(f"{pump_out}: one run folder spec/pump/<corner> is needed")
    src = runs[0]
    out = HERE / "pump_mismatch"
    if out.exists():
        shutil.rmtree(out)
    dst = out / "spec" / "pump" / src.name
    (dst / "static").mkdir(parents=True)
    for name in ("pump_table.csv", "pump_bench.json", "static/st_c0_k4_up.txt"):
        shutil.copy(src / name, dst / name)
    keep = [ln for ln in (src / "command.log").read_text().splitlines() if FIGURE.match(ln)]
    (dst / "command.log").write_text("\n".join(keep) + "\n")
    print(f"make_fallback_cases: wrote {out} from {src}")


def main() -> int:
    loop_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "loop-fallback")
    pump_case(Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "pump-mismatch" / "ff_cold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
