"""Tests of scripts/phase_noise_plot.py on a made-up run folder: a plot from a good psd.csv and
jitter.json, the carrier at four times the record's reference, and refusals of missing or garbled
input."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import phase_noise_plot as pn  # noqa: E402
from odtap import jitter as jt  # noqa: E402


def made_up_run(folder: Path, f_ref: float = 200e6, rj_name: str = "rj_ps") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    f = jt.grid(101, f_hi=jt.band_top(f_ref))
    rows = [["f_hz", "total"] + list(jt.GROUPS)]
    for x in f:
        parts = [1e-30 * 1e6 / x, 1e-31, 1e-32, 1e-33]
        rows.append([f"{x:.6e}", f"{sum(parts):.6e}"] + [f"{p:.6e}" for p in parts])
    (folder / "psd.csv").write_text("\n".join(",".join(r) for r in rows) + "\n")
    rec = dict(corner="tt", run=str(folder), commit="0000000", f_ref_hz=f_ref,
               figures={rj_name: 1.234, "rj_line_ps": 1.0})
    (folder / "jitter.json").write_text(json.dumps(rec))
    return folder


def test_a_plot_from_a_good_run(tmp_path):
    run = made_up_run(tmp_path / "run")
    out = tmp_path / "pn.png"
    assert pn.main(["phase_noise_plot.py", str(run), str(out)]) == 0
    assert out.is_file() and out.stat().st_size > 1000
    d, rec = pn.read(run)
    assert d["f_hz"][-1] == pytest.approx(100e6, rel=1e-6, abs=0)
    assert pn.rj_of(rec) == ("rj_ps", 1.234)


def test_a_run_at_150_mhz_names_its_figure(tmp_path):
    run = made_up_run(tmp_path / "run150", 150e6, "rj_150mhz_ps")
    d, rec = pn.read(run)
    assert pn.rj_of(rec) == ("rj_150mhz_ps", 1.234)
    assert d["f_hz"][-1] == pytest.approx(75e6, rel=1e-6, abs=0)
    assert pn.main(["phase_noise_plot.py", str(run), str(tmp_path / "p150.png")]) == 0


def test_the_signoff_folder_of_tt_is_taken(tmp_path):
    made_up_run(tmp_path / "sig" / "spec" / "jitter" / "tt")
    made_up_run(tmp_path / "sig" / "spec" / "jitter" / "ss_hot")
    assert pn.bench_folder(tmp_path / "sig") == tmp_path / "sig" / "spec" / "jitter" / "tt"
    with pytest.raises(SystemExit):
        pn.bench_folder(tmp_path / "nothing")


def test_garbled_or_missing_input_stops_it(tmp_path):
    run = made_up_run(tmp_path / "bad")
    text = (run / "psd.csv").read_text().splitlines()
    (run / "psd.csv").write_text("\n".join(text[:5] + ["1e5,x,1,1,1,1"] + text[5:]) + "\n")
    with pytest.raises(SystemExit):
        pn.read(run)
    run2 = made_up_run(tmp_path / "nojson")
    (run2 / "jitter.json").unlink()
    with pytest.raises(SystemExit):
        pn.read(run2)
    run3 = made_up_run(tmp_path / "norj", rj_name="other_ps")
    with pytest.raises(SystemExit):
        pn.rj_of(pn.read(run3)[1])
    assert np.isfinite(pn.read(made_up_run(tmp_path / "ok"))[0]["total"]).all()
