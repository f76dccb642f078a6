"""Tests of the line bench's two decks (odtap/line.py) and its command (benches/line_bench.py):
the cut of benches/line.sp's netlist and .control section (the line apart from the window
detector's circuit, sharing no node but ground; what serves the one deck alone left out of both),
and the figures from two folders equal to the one deck's from one (a missing file, a garbled
figure line or a deck that printed no line_runs_done fails)."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from odtap import blocks as bl
from odtap import line
from odtap.blocks import BenchError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lp = load("line_post", ROOT / "benches" / "line_post.py")
lb = load("line_bench", ROOT / "benches" / "line_bench.py")
E = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": 1.8}


def elements(text):
    return [ln for ln in text.splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]


# ---- the two decks
def test_decks_of_line_sp_split_the_line_from_the_detector():
    texts, outs = line.decks(E)
    ln, vw = texts["line"], texts["vwin"]
    for t in (ln, vw):
        assert t.startswith("odtap line bench:") and ".include header.spice\n.include cells.spice\n" in t
        assert t.count(".control") == 1 and t.rstrip().endswith(".endc\n.end")
        assert ".option method=trap klu" in t and ".option noopiter" in t
        assert "alter @vr" not in t                       # holds REF low in the one deck alone
    # the line: its harness, the DC sweep, the four band ramps and the static run; no detector
    assert "XDUT vddl 0 vc b0 b1 ref" in ln and "dc vc 0.25 1.35 0.01" in ln
    assert len(re.findall(r"^tran 5p 85n 0 6\.25p$", ln, re.M)) == 4 and "tran 5p 50n 0 25p" in ln
    assert not [x for x in elements(ln) if re.search(r"odtap_vwin|odtap_cloop|^VCM |^VRAMP ", x)]
    assert "tran 1u" not in ln and 'echo "line_runs_done = 4"' in ln
    # the detector and the probe: their run alone, no element of the line
    assert "XW vddw 0 vcp ib lo hi odtap_vwin" in vw and "XCM cmt 0 odtap_cloop" in vw
    assert re.findall(r"^tran .*$", vw, re.M) == ["tran 1u 1435u 0 1u"]
    assert not [x for x in elements(vw) if re.search(r"odtap_vcdl|tapload|^VC |^VR |^VDDL ", x)]
    assert outs == {"line": line.LINE_FILES, "vwin": line.VWIN_FILES}
    # the line's part is the model bench's line netlist
    assert bl.line_netlist() in ln


def test_the_two_parts_share_only_ground():
    net = line.split_nets()
    a, b = line.element_nodes(net["line"]), line.element_nodes(net["vwin"])
    assert {"vc", "vddl", "p8", "iref"} <= a and {"vcw", "vcp", "lo", "hi", "cmt", "ib"} <= b
    assert a & b == {"0"}


def test_element_nodes_known_answer():
    text = """* a comment
.subckt inv A Y VDD
XP Y A VDD VDD pfet w=1
.ends inv
V1 a 0 pwl(0 1
+ 1n 2)
C1 a b 1f  ; a wire
XI a y vdd inv m=2
.option noopiter
"""
    assert line.element_nodes(text) == {"a", "0", "b", "y", "vdd"}
    with pytest.raises(BenchError):
        line.element_nodes("M1 d g s b nfet\n")        # a kind the split does not read


NET = """.option method=trap klu
VDDL vddl 0 1.8
VC vc 0 0.5
XDUT vddl 0 vc line
* ---- window detector and capacitor probe
.option noopiter
* ---- the detector's circuit and the probe
VSUP vdd 0 1.8
XW vdd 0 vcw lo hi vwin
"""


@pytest.mark.parametrize("bad, match", [
    (NET.replace("XW vdd 0 vcw lo hi vwin", "XW vdd 0 vc lo hi vwin"), "share nodes"),   # VCTRL shared
    (NET.replace("* ---- the detector's circuit and the probe\n", ""), "one expected"),    # banner missing
    (NET.replace("* ---- window detector and capacitor probe\n", ""), "one expected"),
    (NET + "* ---- the detector's circuit and the probe\n", "one expected"),              # doubled
    (NET.replace(".option noopiter", "R1 vddl 0 1k"), "hold an element"),
    (NET.replace("XDUT vddl 0 vc line", "XDUT vddl 0 vc line\nXC x 0 odtap_cloop"), "odtap_cloop"),
])
def test_split_nets_refuses_a_garbled_netlist(bad, match):
    got = line.split_nets(NET)
    assert got["line"].splitlines()[-1] == ".option noopiter" and "XW " not in got["line"]
    assert got["vwin"].splitlines()[:2] == [".option method=trap klu", "* ---- window detector and capacitor probe"]
    with pytest.raises(BenchError, match=match):
        line.split_nets(bad)


CTL = """.control
set wr_vecnames
* ---- the line's runs
tran 1p 1n
* ---- the window detector's run
* -- one deck only: REF low
alter @vr[pulse] = [ 0 ]
* -- end
tran 1u 1m
.endc
"""
MARKS = [("line", line.LINE_MARK), ("vwin", line.VWIN_MARK)]


@pytest.mark.parametrize("bad", [
    CTL.replace("* ---- the line's runs\n", ""),                                   # a marker missing
    CTL.replace("* ---- the window detector's run\n", "* ---- the window detector's run\n" * 2),
    CTL.replace("* ---- the line's runs\ntran 1p 1n\n", "") + "",                  # the line's part gone
    CTL.replace("tran 1p 1n\n* ---- the window detector's run\n",
                "* ---- the window detector's run\ntran 1p 1n\n* ---- the line's runs\n"),   # out of order
    CTL.replace("tran 1u 1m\n", "* nothing\n"),                                     # an empty part
    CTL.replace("* -- end\n", ""),                                                  # a block not closed
])
def test_control_parts_refuses_a_garbled_section(bad):
    got = bl.control_parts(CTL, MARKS, "x.sp")
    assert got["common"] == "set wr_vecnames" and "alter" not in got["vwin"] and "tran 1u 1m" in got["vwin"]
    with pytest.raises(BenchError):
        bl.control_parts(bad, MARKS, "x.sp")


def test_alters_held():
    net = "VC vc 0 0.5\n.param bit0=0 bit1=0\n"
    bl.alters_held("alter @vc[pwl] = [ 0 0.5 ]\nalterparam bit1=1\nalterparam vdd=1.7\n", net, "line")
    with pytest.raises(BenchError, match="VR"):
        bl.alters_held("alter @VR[pulse] = [ 0 ]\n", net, "vwin")
    with pytest.raises(BenchError, match="bit2"):
        bl.alters_held("alterparam bit2=1\n", net, "line")


# ---- the figures from two folders
VDD = 1.8
SCALE = (1.0, 1.2, 1.4, 1.6)                 # band b's hops SCALE[b] times band 0's: band 11 the slowest


def hop_at(v, b):
    return SCALE[b] * (200e-12 + 500e-12 * (1.3 - v))


def ramp_file(path, b, t_stop=85e-9):
    """Band b's file as line.sp writes it: VCTRL ramped from 1.30 V at 15 mV/ns from 8 ns, the
    bias following without lag, REF at 200 MHz, every hop hop_at(VCTRL at its start, b)."""
    t = np.arange(0, t_stop, 10e-12)
    vc = np.interp(t, [0, 8e-9, 80e-9, t_stop], [1.30, 1.30, 0.22, 0.22])
    write_taps(path, t, vc, lambda tm: hop_at(np.interp(tm, t, vc), b), 17)


def write_taps(path, t, vc, hop, n):
    waves = {x: np.zeros(t.size) for x in lp.NODES}
    for k in range(n):
        a = 3e-9 + 5e-9 * k
        for j, x in enumerate(lp.NODES):
            if j > 0:
                a = a + hop(a)
            waves[x][(t >= a) & (t < a + 2.5e-9)] = VDD
    cols = {"time": t, "v(vddl)": np.full(t.size, VDD), "v(vc)": vc,
            **{f"v({x})": waves[x] for x in lp.NODES},
            "v(xdut.vbp)": VDD - 0.4 - 0.3 * vc, "v(xdut.vbn)": 0.2 + 0.4 * vc,
            "i(vddl)": np.full(t.size, -1e-4)}
    names = list(cols)
    rows = "\n".join(" ".join(f"{cols[c][i]:.9e}" for c in names) for i in range(t.size))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def one_deck_folder(f):
    """Every file that line.sp writes, into one folder."""
    v = np.round(np.arange(0.25, 1.355, 0.01), 4)
    rows = "\n".join(f" {a:.10e} {VDD - 0.4 - 0.3 * a:.10e} {0.2 + 0.4 * a:.10e} {100e-6 * a:.10e} "
                     f"{30e-6 * a:.10e}" for a in v)
    (f / "line_dc.txt").write_text(" v-sweep v(xdut.vbp) v(xdut.vbn) i_bias i_ref\n" + rows + "\n")
    for b in range(4):
        ramp_file(f / f"line_b{b}.txt", b)
    t = np.arange(0, 50e-9, 10e-12)
    write_taps(f / "line_static.txt", t, np.full(t.size, 0.50), lambda tm: hop_at(0.50, 3), 9)
    # the detector's ramp (LO falls at 0.572 V up and rises at 0.562 V down, HI rises at 1.151 V
    # and falls at 1.140 V) and the probe: 2 pF from 0.50 to 1.20 V
    t = np.linspace(0, 1235e-6, 12351)
    kt = [0, 5e-6, 15e-6, 355e-6, 377e-6, 697e-6, 711e-6, 721e-6, 735e-6, 1055e-6, 1077e-6, 1417e-6, 1427e-6, 1435e-6]
    kv = [0.30, 0.30, 0.45, 0.62, 1.06, 1.22, 1.50, 1.50, 1.22, 1.06, 0.62, 0.45, 0.30, 0.30]
    vc = np.interp(t, kt, kv)
    up = t < 716e-6
    lo = np.where(up, vc < 0.572, vc < 0.562) * VDD
    hi = np.where(up, vc > 1.151, vc > 1.140) * VDD
    cm = np.interp(t, [0, 10e-6, 1210e-6, 1235e-6], [0.50, 0.50, 1.20, 1.20])
    icm = -2e-12 * np.gradient(cm, t)
    rows = "\n".join(f" {t[i]:.10e} {vc[i]:.10e} {lo[i]:.10e} {hi[i]:.10e} {cm[i]:.10e} {icm[i]:.10e}"
                     for i in range(t.size))
    (f / "vwin_ramp.txt").write_text(" time v(vcw) v(lo) v(hi) v(cmt) i(vcm)\n" + rows + "\n")


def split_folders(src, dst):
    """The one deck's files in the command bench's two deck folders, with their logs."""
    out = {}
    for name, files in (("line", line.LINE_FILES), ("vwin", line.VWIN_FILES)):
        f = dst / name
        f.mkdir(parents=True)
        for x in files:
            (f / x).write_bytes((src / x).read_bytes())
        out[name] = f
    (out["line"] / "run.log").write_text("Circuit: odtap line bench\nline_runs_done = 4\nNo. of Data Rows : 9\n")
    (out["vwin"] / "run.log").write_text("Circuit: odtap line bench\n")
    return out


@pytest.fixture(scope="module")
def one_deck(tmp_path_factory):
    f = tmp_path_factory.mktemp("one")
    one_deck_folder(f)
    return f


def bench_env(tmp_path, monkeypatch, folders):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for k, v in dict(SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice",
                     SIGNOFF_NETLIST=tmp_path / "cells.spice", SIGNOFF_VDD="1.8",
                     SIGNOFF_CORNER="tt").items():
        monkeypatch.setenv(k, str(v))
    monkeypatch.setattr(lb.line, "run", lambda e: folders)


def test_the_bench_prints_the_one_decks_lines(one_deck, tmp_path, monkeypatch, capsys):
    assert lp.figures(one_deck, one_deck, one_deck) == 0
    want = capsys.readouterr().out
    fig = dict(x.split(" = ") for x in want.splitlines())
    # known answers: the probe's 2 pF, LO's falling threshold, and the slowest band's D at the
    # held window's bottom (eight hops of hop_at there; each hop is tagged at its middle, where
    # VCTRL lies a few mV lower than at its start)
    assert float(fig["c_cloop_pf"]) == pytest.approx(2.0, abs=1e-3)
    assert float(fig["held_lo_v"]) == pytest.approx(0.562, abs=2e-4)
    assert float(fig["f_low_mhz"]) == pytest.approx(4 / (8 * hop_at(0.562, 3)) / 1e6, rel=0.02)
    folders = split_folders(one_deck, tmp_path / "run")
    bench_env(tmp_path, monkeypatch, folders)
    assert lb.main() == 0
    got = capsys.readouterr().out
    assert got == "line_runs_done = 4\n" + want
    assert (tmp_path / "line_table.csv").read_text() == (one_deck / "line_table.csv").read_text()
    assert (tmp_path / "line_bench.json").is_file()


def test_the_bench_fails_on_a_missing_file_or_a_garbled_log(one_deck, tmp_path, monkeypatch):
    folders = split_folders(one_deck, tmp_path / "run")
    bench_env(tmp_path, monkeypatch, folders)
    (folders["vwin"] / "vwin_ramp.txt").unlink()                  # the detector's run wrote nothing
    assert lb.main() == 1
    (folders["line"] / "run.log").write_text("line_runs_done = four\n")
    with pytest.raises(BenchError, match="no number"):
        lb.main()
    (folders["line"] / "run.log").write_text("line_runs_done = 3\n")
    with pytest.raises(BenchError, match="line_runs_done"):
        lb.main()
    (folders["line"] / "run.log").unlink()
    with pytest.raises(BenchError, match="no log"):
        lb.main()
