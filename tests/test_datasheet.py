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


def test_min_typ_max_over_all_five_corners():
    assert ds.CORNERS == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"] and ds.TYPICAL == "tt"
    # the extremes at the two new corners, in both orders
    assert ds.min_typ_max(rows(tt=2.0, ss_hot=2.5, ff_cold=1.5, ss_cold=4.0, ff_hot=-1.0)) == ("-1", "2", "4")
    assert ds.min_typ_max(rows(tt=2.0, ss_hot=2.5, ff_cold=1.5, ss_cold=-1.0, ff_hot=4.0)) == ("-1", "2", "4")
    # a corner that is not a locked one is not a corner (left to Other)
    assert ds.min_typ_max(rows(tt=2.0, ff_mid=9.0)) == ("tt only", "2", "tt only")


LIMITS = {"corner": [{"name": c} for c in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")]}


def test_not_run_names_the_rows_corners_without_a_figure():
    row = {"name": "r"}
    assert ds.not_run(row, LIMITS, rows(tt=1, ss_hot=1, ff_cold=1)) == ["ss_cold", "ff_hot"]
    assert ds.not_run(row, LIMITS, rows(tt=1, ss_hot=1, ff_cold=1, ss_cold=1, ff_hot=1)) == []
    # a row that names its corners is not run at the others by design
    assert ds.not_run(dict(row, corners=["tt"]), LIMITS, rows(tt=1)) == []
    assert ds.not_run(dict(row, corners=["tt", "ff_hot"]), LIMITS, rows(tt=1)) == ["ff_hot"]
    # a sample set at a corner is a run there
    sample = {"tt, 3sigma of 20 samples": [(0.1, "schematic")]}
    assert ds.not_run(dict(row, corners=["tt", "ss_hot"]), LIMITS, sample) == ["ss_hot"]


def test_results_cells_say_not_run():
    import results
    row = {"name": "r"}
    got = rows(tt=1.25)
    assert results.corner_cell(row, LIMITS, got, "tt") == "1.25"
    assert results.corner_cell(row, LIMITS, got, "ss_cold") == "not run"
    assert results.corner_cell(dict(row, corners=["tt"]), LIMITS, got, "ss_cold") == "-"
    # a configuration with three corners: the two others are not its corners
    three = {"corner": [{"name": c} for c in ("tt", "ss_hot", "ff_cold")]}
    assert results.corner_cell(row, three, got, "ff_hot") == "-"
    assert results.corner_cell(row, three, got, "ss_hot") == "not run"
    sample = {"ss_hot, 3sigma of 20 samples": [(0.5, "schematic")]}
    assert results.corner_cell(row, LIMITS, sample, "ss_hot") == "see Other"
    assert results.corner_cell(row, LIMITS, sample, "ss_cold") == "not run"


def test_results_corners_from_the_limits_file(tmp_path):
    import results
    assert results.CORNERS == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"] and results.TYPICAL == "tt"
    f = tmp_path / "l.toml"
    f.write_text('[[corner]]\nname = "b"\nprocess = "ss"\n[[corner]]\nname = "a"\nprocess = "tt"\n')
    corners = results.locked_corners(f)
    assert [c["name"] for c in corners] == ["b", "a"] and results.typical(corners) == "a"
    for bad in ("", '[[corner]]\nprocess = "tt"\n', '[[corner]]\nname = "a"\n[[corner]]\nname = "a"\n',
                "[[corner\n"):
        f.write_text(bad)
        with pytest.raises(SystemExit):
            results.locked_corners(f)
    with pytest.raises(SystemExit):
        results.locked_corners(tmp_path / "none.toml")
    with pytest.raises(SystemExit):
        results.typical([{"name": "a", "process": "ss"}])


def jitter_run(pending=False, corners=("tt", "ss_hot", "ff_cold")):
    spec = [{"name": "random_jitter", "corners": list(corners)}]
    return {"limits": dict(LIMITS, spec=spec),
            "pending": {"odtap:spec:random_jitter": "why"} if pending else {}}


def test_jitter_figures_by_corner():
    have = {"tt": 2.0, "ss_hot": 3.0, "ff_cold": 1.0}

    def read(bench, corner):
        if corner not in have:
            raise ds.DatasheetError(f"no run at {corner}")
        return {"rj_ps": have[corner]}
    jit = ds.jitter_figures(jitter_run(), read)
    assert [jit[c] if isinstance(jit[c], str) else jit[c]["rj_ps"] for c in ds.CORNERS] == \
        [2.0, 3.0, 1.0, "not run", "not run"]
    # a corner of the row without figures fails, unless the row is pending
    del have["ss_hot"]
    with pytest.raises(ds.DatasheetError, match="ss_hot"):
        ds.jitter_figures(jitter_run(), read)
    assert ds.jitter_figures(jitter_run(pending=True), read)["ss_hot"] == "no figure (pending)"
    # a row at every corner needs them all
    have["ss_hot"] = 3.0
    with pytest.raises(ds.DatasheetError, match="ss_cold"):
        ds.jitter_figures(jitter_run(corners=ds.CORNERS), read)


def test_min_typ_max_leaves_sample_sets_and_blanks():
    got = rows(tt=5.0)
    got["tt, 3sigma of 20 samples"] = [(0.1, "schematic"), (9.0, "schematic")]
    # one corner alone: no min or max to give, the cells say so
    assert ds.min_typ_max(got) == ("tt only", "5", "tt only")
    assert ds.min_typ_max({}) == ("", "", "")
    assert ds.min_typ_max(rows(ss_hot=-2.5)) == ("ss_hot only", "", "ss_hot only")
    # two corners: min and max over them, in both orders
    assert ds.min_typ_max(rows(tt=2.0, ss_hot=-2.5)) == ("-2.5", "2", "2")
    assert ds.min_typ_max(rows(tt=-2.5, ss_hot=2.0)) == ("-2.5", "-2.5", "2")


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


def test_results_rows_of_a_run(tmp_path):
    """results.config_rows on a made-up run of signoff/odtap.toml: a figure at each corner that it
    was given, "not run" at the row's others, "-" where the row names fewer corners."""
    import results
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,netlist\n"
        "lock_all,tt,1,schematic\nlock_all,ff_hot,1,schematic\n"
        "lock_typical,tt,1,schematic\n"
        "tap_spacing,\"tt, 3sigma of 20 samples\",0.5,schematic\n")
    (tmp_path / "report.json").write_text('{"verdict": "FAIL"}')
    (tmp_path / "spec" / "table.md").write_text("| a |\n|---|\n")
    lines, verdict = results.config_rows("odtap", tmp_path, "")
    assert verdict == "FAIL"
    cells = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[4:9]] for ln in lines}
    assert cells["lock_all"] == ["1", "not run", "not run", "not run", "1"]
    assert cells["lock_typical"] == ["1", "-", "-", "-", "-"]
    # a sample set at tt stands in Other; its row's other corner, ss_hot, was not run
    assert cells["tap_spacing"] == ["see Other", "not run", "-", "-", "-"]
    assert "tt, 3sigma of 20 samples: 0.5" in next(ln for ln in lines if ln.startswith("| tap_spacing "))


PORTS = """// Ports ("odtap: blocks and ports")
//   ref        REF, the reference
//   band[1:0]  the band, to B1:B0
//              (continued)
//   pfd_en     PFDEN, retimed in the detector
//
// Next section
//   other  not a port entry
"""


def test_port_meanings_one_each():
    words = ds.port_meanings(PORTS)
    assert words == {"ref": "REF, the reference", "band": "the band, to B1:B0 (continued)",
                     "pfd_en": "PFDEN, retimed in the detector"}


def test_port_meanings_refuses_a_grouped_entry_and_a_repeat():
    with pytest.raises(ds.DatasheetError, match="its own"):
        ds.port_meanings(PORTS.replace("//   pfd_en     PFDEN", "//   pfd_en, vctrl_rst  PFDEN"))
    with pytest.raises(ds.DatasheetError, match="twice"):
        ds.port_meanings(PORTS.replace("//   pfd_en     PFDEN", "//   ref        PFDEN"))
    with pytest.raises(ds.DatasheetError, match="no section"):
        ds.port_meanings(PORTS.replace("// Ports", "// Pins"))


def test_header_section_stops_at_the_next_section():
    lines = ds.header_section(PORTS, "Next section")
    assert lines == ["   other  not a port entry"]


POWER = """<!-- generated -->

# Power

Runs at 210c7b4, schematic.

| Block | tt (mW) | ss_hot (mW) | ff_cold (mW) | share at tt |
|---|---|---|---|---|
| odtap_vcdl | 1.491 | 1.179 | 1.985 | 43.8 % |
| all (power_total_mw) | 3.408 | 2.973 | 4.098 | 100 % |
"""


def test_power_bench_totals_known_answer_and_refusals(tmp_path, monkeypatch):
    docs = tmp_path / "docs"
    docs.mkdir()
    monkeypatch.setattr(ds, "ROOT", tmp_path)
    (docs / "power_blocks.md").write_text(POWER)
    text = ds.power_bench_totals()
    assert "3.408 / 2.973 / 4.098 mW at tt / ss_hot / ff_cold" in text
    (docs / "power_blocks.md").write_text(POWER.replace("| all (power_total_mw) | 3.408", "| all (power_total_mw) | n/a"))
    with pytest.raises(ds.DatasheetError, match="no number"):
        ds.power_bench_totals()
    (docs / "power_blocks.md").write_text(POWER.replace("all (power_total_mw)", "all"))
    with pytest.raises(ds.DatasheetError, match="power_total_mw"):
        ds.power_bench_totals()
    (docs / "power_blocks.md").write_text(POWER.replace("ss_hot (mW)", "ss (mW)"))
    with pytest.raises(ds.DatasheetError, match="column"):
        ds.power_bench_totals()


POWER_FIVE = """<!-- generated -->

Runs at 210c7b4, schematic.

| Block | tt (mW) | ss_hot (mW) | ff_cold (mW) | ss_cold (mW) | ff_hot (mW) | share at tt |
|---|---|---|---|---|---|---|
| odtap_vcdl | 1.491 | 1.179 | 1.985 | 1.2 | 2.1 | 43.8 % |
| all (power_total_mw) | 3.408 | 2.973 | 4.098 | 2.5 | 4.6 | 100 % |
"""


def test_power_bench_totals_reads_the_tables_own_columns(tmp_path, monkeypatch):
    docs = tmp_path / "docs"
    docs.mkdir()
    monkeypatch.setattr(ds, "ROOT", tmp_path)
    (docs / "power_blocks.md").write_text(POWER_FIVE)
    assert ("3.408 / 2.973 / 4.098 / 2.5 / 4.6 mW at tt / ss_hot / ff_cold / ss_cold / ff_hot"
            in ds.power_bench_totals())
    # the table's own order, not the limits file's
    swapped = POWER_FIVE.replace("| ss_cold (mW) | ff_hot (mW) |", "| ff_hot (mW) | ss_cold (mW) |")
    (docs / "power_blocks.md").write_text(swapped)
    assert "2.5 / 4.6 mW at tt / ss_hot / ff_cold / ff_hot / ss_cold" in ds.power_bench_totals()
    # a column for no locked corner, a head without corners, a row short of cells: refused
    (docs / "power_blocks.md").write_text(POWER_FIVE.replace("ff_hot (mW)", "ff_mid (mW)"))
    with pytest.raises(ds.DatasheetError, match="ff_mid"):
        ds.power_bench_totals()
    (docs / "power_blocks.md").write_text(POWER.replace(" (mW)", ""))
    with pytest.raises(ds.DatasheetError, match="column"):
        ds.power_bench_totals()
    (docs / "power_blocks.md").write_text(POWER_FIVE.replace("| 2.5 | 4.6 | 100 % |", "| 2.5 | 100 % |"))
    with pytest.raises(ds.DatasheetError, match="cells"):
        ds.power_bench_totals()


def test_power_row_one_corner_with_the_power_bench_beside():
    """The power row, measured at tt alone: min and max say "tt only" (never tt's figure again),
    typ is tt's, and the power bench's figures stand in Other."""
    limits = {"corner": [{"name": c} for c in ds.CORNERS],
              "spec": [{"name": "power", "figure": "loop.power_mw", "max": 8, "unit": "mW",
                        "corners": ["tt"], "about": "Supply power"}]}
    run = {"limits": limits, "values": {"power": {"tt": [(4.42, "schematic")]}}, "pending": {},
           "status_of": {"Supply power": "met"}}
    beside = "power bench (docs/power_blocks.md, not a signoff row): 3.4 / 3.0 mW at tt / ss_hot"
    line, = ds.electrical("odtap", run, "", {"power": beside})
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[4:7] == ["tt only", "4.42", "tt only"]
    assert cells[7] == beside


def test_port_meanings_of_the_rtl_one_each_and_loss_of_reference():
    """The RTL's own header: every port of the module has its own entry in Ports, no two ports
    share one meaning, and the header has a Loss of reference section that says what happens."""
    rtl = (ROOT / "rtl" / "odtap_ctrl.sv").read_text()
    words = ds.port_meanings(rtl)
    ports = [n for n, _, _, _ in ds.rtl_ports(rtl)]
    assert sorted(words) == sorted(ports)
    assert len(set(words.values())) == len(words)
    loss = " ".join(ds.header_section(rtl, "Loss of reference"))
    for said in ("ref_lost", "locked falls", "WD_CYC"):
        assert said in loss
