"""scripts/power_table.py: reading the power bench's records, and refusing bad ones."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import power_table as pt  # noqa: E402


def write(folder, corner, **over):
    figs = {f"power_{b}_mw": 0.1 for b in pt.BLOCK_WORDS}
    figs.update(power_line_mw=1.5, power_obuf_mw=0.9, power_total_mw=3.2, lock_dev_ps=2.0,
                vctrl_drift_mv=-0.1)
    figs.update(over)
    p = folder / corner / "spec" / "power" / corner / "power.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(dict(corner=corner, commit="abc1234", figures=figs)))
    return p


LINE = {"tt": 1.5, "ss_hot": 1.2, "ff_cold": 1.9, "ss_cold": 1.1, "ff_hot": 2.1}


def test_record_and_table(tmp_path):
    assert pt.CORNERS == ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot") and pt.TYPICAL == "tt"
    for c in pt.CORNERS:
        write(tmp_path, c, power_line_mw=LINE[c])
    recs = pt.records(tmp_path)
    text = pt.table(recs, "abc1234")
    assert "| Block | tt (mW) | ss_hot (mW) | ff_cold (mW) | ss_cold (mW) | ff_hot (mW) | share at tt |" in text
    rows = [ln for ln in text.splitlines() if ln.startswith("| odtap_")]
    assert rows[0].startswith("| odtap_vcdl") and "| 1.5 | 1.2 | 1.9 | 1.1 | 2.1 |" in rows[0]
    assert rows[1].startswith("| odtap_obuf")            # largest first at tt
    assert "46.9 %" in rows[0]                           # 1.5 of 3.2


def test_a_corner_not_run_shows_as_not_run(tmp_path):
    for c in ("tt", "ss_hot", "ff_cold"):
        write(tmp_path, c, power_line_mw=LINE[c])
    recs = pt.records(tmp_path)
    assert recs["ss_cold"] is None and recs["ff_hot"] is None
    text = pt.table(recs, "abc1234")
    row = next(ln for ln in text.splitlines() if ln.startswith("| odtap_vcdl"))
    assert "| 1.5 | 1.2 | 1.9 | not run | not run |" in row
    assert "(lock_dev_ps, ps) 2, 2, 2, not run, not run and" in text
    assert "-0.1, -0.1, -0.1, not run, not run at tt, ss_hot, ff_cold, ss_cold, ff_hot." in text
    # a folder without its record is a failed run, not a corner not run
    (tmp_path / "ff_hot").mkdir()
    with pytest.raises(pt.TableError, match="ff_hot"):
        pt.records(tmp_path)
    # the typical corner must be there
    (tmp_path / "ff_hot").rmdir()
    import shutil
    shutil.rmtree(tmp_path / "tt")
    with pytest.raises(pt.TableError, match="typical"):
        pt.records(tmp_path)


def test_record_refuses(tmp_path):
    with pytest.raises(pt.TableError):
        pt.record(tmp_path, "tt")
    p = write(tmp_path, "tt", power_pump_mw=float("nan"))
    with pytest.raises(pt.TableError):
        pt.record(tmp_path, "tt")
    p.write_text("{garbled")
    with pytest.raises(pt.TableError):
        pt.record(tmp_path, "tt")
    write(tmp_path, "tt")
    q = write(tmp_path, "ss_hot")
    q.write_text(q.read_text().replace('"corner": "ss_hot"', '"corner": "tt"'))
    with pytest.raises(pt.TableError):
        pt.record(tmp_path, "ss_hot")
    rec = json.loads(write(tmp_path, "tt").read_text())
    del rec["figures"]["power_vwin_mw"]
    (tmp_path / "tt" / "spec" / "power" / "tt" / "power.json").write_text(json.dumps(rec))
    with pytest.raises(pt.TableError):
        pt.record(tmp_path, "tt")
