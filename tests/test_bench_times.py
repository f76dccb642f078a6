"""scripts/bench_times.py: each bench's run-minutes and its start and end from the run folders'
file times, on a folder of known times (made in both orders), and a missing or empty folder,
which must fail."""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bt)

T0 = 1_800_000_000.0
# (group, run, [(file, minutes after T0)]): loop two runs of 40 and 30 minutes, model one of 10
# (a command bench's command.log.cmd, a deck bench's run.log.cmd; a bench's own deck folder below a
# run, with a run.log only, counts with its run)
RUNS = [("odtap/spec/loop", "tt", [("command.log.cmd", 0), ("loop.txt", 40)]),
        ("odtap/spec/loop", "ff_cold", [("command.log.cmd", 5), ("sub/run.log", 20), ("loop.txt", 35)]),
        ("odtap/spec/mismatch", "tt", [("run.log.cmd", 50), ("run.log", 60)]),
        # a fault's folder (its patch applied at 45) holds its rerun's run folder, which counts for
        # itself (50 to 58), not in the fault's own time
        ("odtap/faults", "f1", [("patch.log.cmd", 45), ("run/spec/model/tt/command.log.cmd", 50),
                                ("run/spec/model/tt/blocks.json", 58), ("run/copy.txt", 46)])]


def make(root: Path, order) -> None:
    for group, run, files in order:
        for name, minute in files:
            p = root / group / run / name
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("x\n")
            os.utime(p, (T0 + 60 * minute, T0 + 60 * minute))


@pytest.mark.parametrize("order", [RUNS, RUNS[::-1]])
def test_known_times_in_either_order(tmp_path, order, capsys):
    make(tmp_path, order)
    g = bt.runs(tmp_path)
    assert sorted(g) == ["odtap/faults", "odtap/faults/f1/run/spec/model", "odtap/spec/loop",
                         "odtap/spec/mismatch"]
    rows = bt.table(g)
    assert rows[1].split() == ["odtap/spec/loop", "2", "70.0", "0.0", "40.0"]
    assert rows[2].split() == ["odtap/spec/mismatch", "1", "10.0", "50.0", "60.0"]
    assert rows[3].split() == ["odtap/faults/f1/run/spec/model", "1", "8.0", "50.0", "58.0"]
    assert rows[4].split() == ["odtap/faults", "1", "1.0", "45.0", "46.0"]
    assert rows[5].split() == ["all", "5", "89.0", "0.0", "60.0"]
    assert bt.main(["bench_times.py", str(tmp_path)]) == 0
    assert "odtap/spec/loop" in capsys.readouterr().out


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    assert bt.main(["bench_times.py", str(tmp_path / "nothing")]) == 1
    (tmp_path / "empty" / "odtap" / "spec").mkdir(parents=True)
    assert bt.main(["bench_times.py", str(tmp_path / "empty")]) == 1
    err = capsys.readouterr().err
    assert "no such folder" in err and "no run folder" in err
