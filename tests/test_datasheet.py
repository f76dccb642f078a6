"""scripts/datasheet.py: the spread over corners, the header and register-map readers, and the
refusal of missing or garbled inputs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402


def rows(**at):
    return {c: [(v, "schematic")] for c, v in at.items()}


def test_min_typ_max_both_orders():
    # the typical corner the greatest, then the least: min and max must follow the values
    assert ds.min_typ_max(rows(tt=3.0, ss_hot=1.0, ff_cold=2.0)) == ("1", "3", "3")
    assert ds.min_typ_max(rows(tt=1.0, ss_hot=3.0, ff_cold=2.0)) == ("1", "1", "3")


def test_min_typ_max_leaves_sample_sets_and_blanks():
    got = rows(tt=5.0)
    got["tt, 3sigma of 20 samples"] = [(0.1, "schematic"), (9.0, "schematic")]
    assert ds.min_typ_max(got) == ("5", "5", "5")
    assert ds.min_typ_max({}) == ("", "", "")
    assert ds.min_typ_max(rows(ss_hot=-2.5)) == ("-2.5", "", "-2.5")


CORE = """* top
*
* Pins
*   VDD     in     supply
*   B0 B1   in     band code
*   WHI     out    high over the top
*                  (appended)
*
.subckt x
"""


def test_core_pins_reads_and_joins():
    assert ds.core_pins(CORE) == [("VDD", "in", "supply"), ("B0 B1", "in", "band code"),
                                  ("WHI", "out", "high over the top (appended)")]


def test_core_pins_refuses_garbled_and_missing():
    with pytest.raises(ds.DatasheetError):
        ds.core_pins(CORE.replace("*   VDD     in     supply", "*   VDD supplies it"))
    with pytest.raises(ds.DatasheetError):
        ds.core_pins(CORE.replace("* Pins", "* Ports"))


RTL = """// Register map (reg_addr, reset value, fields)
//   0x0 CTRL    rw  0x08  [0] override
//                         continued
//   0x1 TRIM0   rw  TRIM_RESET_B0  [2:0] code
//   0x9..0xF    r   0x00  unused
//
module odtap_ctrl (
    input  logic       \\ref ,           // REF
    output logic [1:0] band
);
  localparam logic [2:0] TRIM_RESET_B0 = 3'd7;  // trim table: band 00
"""


def test_register_map_resolves_reset_values():
    regs = ds.register_map(RTL)
    assert regs[0] == ("0x0", "CTRL", "rw", "0x08", "[0] override continued")
    assert regs[1][3] == "7"
    assert regs[2][:2] == ("0x9..0xF", "(unused)")


def test_rtl_ports_and_refusal():
    assert ds.rtl_ports(RTL) == [("ref", "input", "", "REF"), ("band", "output", "[1:0]", "")]
    with pytest.raises(ds.DatasheetError):
        ds.rtl_ports(RTL.replace("output logic [1:0] band", "output wire band"))
    with pytest.raises(ds.DatasheetError):
        ds.register_map(RTL.replace("// Register map", "// Registers"))


def test_bench_figures_missing_and_empty(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.bench_figures("jitter", "tt", tmp_path)
    log = tmp_path / "spec" / "jitter" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("no figures here\n")
    with pytest.raises(ds.DatasheetError):
        ds.bench_figures("jitter", "tt", tmp_path)
    log.write_text("rj_ps = 2.5\nrj_line_ps = -1e-1\nnot = a number x\n")
    assert ds.bench_figures("jitter", "tt", tmp_path) == {"rj_ps": 2.5, "rj_line_ps": -0.1}
    log.unlink()
    log.with_name("command.log").write_text("rj_ps = 1.5\n")        # a command bench's output
    assert ds.bench_figures("jitter", "tt", tmp_path) == {"rj_ps": 1.5}


def test_generated_record(tmp_path, monkeypatch):
    monkeypatch.setattr(ds, "ROOT", tmp_path)
    (tmp_path / "docs").mkdir()
    f = tmp_path / "docs" / "rec.md"
    with pytest.raises(ds.DatasheetError):
        ds.generated_record("rec.md")
    f.write_text("<!-- generated -->\n# Title\n\nRuns: make x at abc1234\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\nafter\n| z |\n")
    assert ds.generated_record("rec.md") == ("Runs: make x at abc1234", ["| a | b |", "|---|---|", "| 1 | 2 |"])
    f.write_text("# Title\n\nno commit named\n\n| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(ds.DatasheetError):
        ds.generated_record("rec.md")
    f.write_text("Runs: at abc1234\n\n| a | b |\n|---|---|\n")
    with pytest.raises(ds.DatasheetError):
        ds.generated_record("rec.md")
