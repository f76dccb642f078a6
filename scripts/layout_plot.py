"""Draws docs/layout_vcdl.png, a picture of the drawn delay line, from build/layout/odtap_vcdl.gds.

    make layout && python3 scripts/layout_plot.py [--out PNG] [--allow-dirty]

The GDS is the one `make layout` writes (Magic runs layout/odtap_vcdl.tcl). KLayout's LayoutView
renders the whole top cell odtap_vcdl, all levels of hierarchy, 1600 px wide, in the layer colours
of the kit's sky130A.lyp (found under $PDK_ROOT/sky130A/libs.tech/klayout), or in KLayout's default
colours where the kit has none. Above the picture the cells of the row (odtap_dcell, numbered from
the left) and the bias block are named; under it the caption names the command, the GDS and the
commit:
    odtap_vcdl layout: `python3 scripts/layout_plot.py` from build/layout/odtap_vcdl.gds
    (make layout, layout/odtap_vcdl.tcl) at <HEAD's short hash>

Before anything is written the script refuses, with the reason and a non-zero exit, when:
  - the GDS is missing or empty, or its top cell is not odtap_vcdl;
  - the GDS is older than layout/odtap_vcdl.tcl (run `make layout` again);
  - tracked files under layout/ or circuits/ have uncommitted changes (the caption names HEAD, so
    the drawn sources must be HEAD's; untracked files do not count, as in scripts/runinfo.py).
--allow-dirty lets a dirty tree through for a look, with --out away from docs/layout_vcdl.png only,
and the caption then says in red that the picture is from a dirty tree and which files differ.

Rendering needs the klayout module (on this machine both python3 and $PYTHON_EXE have it); when
the running Python has none, the rendering alone is run under $PYTHON_EXE, and without either the
script stops and says so. The caption and labels are drawn with matplotlib (requirements.txt).
"""
from __future__ import annotations

import argparse
import glob
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import runinfo  # noqa: E402

TOP = "odtap_vcdl"
CELL = "odtap_dcell"
GDS = "build/layout/odtap_vcdl.gds"
TCL = "layout/odtap_vcdl.tcl"
SOURCES = ("layout", "circuits")  # what makes the layout: must be HEAD's
OUT = "docs/layout_vcdl.png"
WIDTH = 1600  # px, the rendered layout
COMMAND = "python3 scripts/layout_plot.py"


def check(root: Path, allow_dirty: bool = False) -> tuple[str, list[str]]:
    """HEAD's short hash and the changed files under layout/ and circuits/ (which only allow_dirty
    lets through); RunError when the GDS is missing, empty or older than the Tcl script."""
    gds, tcl = root / GDS, root / TCL
    if not gds.is_file():
        raise runinfo.RunError(f"{GDS} is missing: run `make layout`")
    if gds.stat().st_size == 0:
        raise runinfo.RunError(f"{GDS} is empty: run `make layout`")
    if not tcl.is_file():
        raise runinfo.RunError(f"{TCL} is missing")
    if gds.stat().st_mtime < tcl.stat().st_mtime:
        raise runinfo.RunError(f"{GDS} is older than {TCL}: run `make layout` again")
    status = runinfo.git(root, "status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    changed = [ln[3:] for ln in status.splitlines() if ln.strip()]
    if changed and not allow_dirty:
        raise runinfo.RunError(f"the files that make the layout have uncommitted changes "
                               f"({', '.join(changed[:5])}): commit, run `make layout`, then "
                               "draw the picture")
    short = runinfo.git(root, "log", "-1", "--format=%h", "HEAD").strip()
    return short, changed


def layer_props() -> str | None:
    """The kit's KLayout layer properties (sky130A.lyp first), or None."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    found = sorted(glob.glob(os.path.join(pdk, "sky130A", "libs.tech", "klayout", "**", "*.lyp"),
                             recursive=True))
    found.sort(key=lambda p: os.path.basename(p) != "sky130A.lyp")
    return found[0] if found else None


def render(gds: Path, png: Path, width: int = WIDTH) -> dict:
    """Renders the top cell of gds into png with KLayout; returns what the caption needs: the
    drawn box (um), the image size, the x spans of the row's cells (left to right) and of the bias
    block, and the layer properties used."""
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "true")):
        view.set_config(key, value)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as exc:
        raise runinfo.RunError(f"{gds} can't be read: {exc}") from exc
    lyp = layer_props()
    if lyp:
        view.load_layer_props(lyp)
    view.max_hier()
    cv = view.cellview(index)
    tops = [c.name for c in cv.layout().top_cells()]
    if tops != [TOP]:
        raise runinfo.RunError(f"{gds}: top cells {tops}, not the one cell {TOP}")
    top = cv.layout().top_cell()
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise runinfo.RunError(f"{gds}: {TOP} is empty")
    margin = 0.01 * box.width()
    box = box.enlarged(margin, margin)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
    cells = sorted((i.dbbox().left, i.dbbox().right) for i in top.each_inst()
                   if i.cell.name == CELL)
    # the bias block: the other instances right of the last cell (the end dummy column abuts
    # the last cell and overlaps its ring, so it starts left of the cell's right edge)
    bias = []
    if cells:
        bias = [(i.dbbox().left, i.dbbox().right) for i in top.each_inst()
                if i.cell.name != CELL and i.dbbox().left >= cells[-1][1]]
    return {"box": [box.left, box.bottom, box.right, box.top], "width": width, "height": height,
            "cells": cells,
            "bias": [min(b[0] for b in bias), max(b[1] for b in bias)] if bias else None,
            "lyp": lyp}


def render_with_klayout(script: str, render_here, gds: Path, png: Path) -> dict:
    """render_here(gds, png) in this Python, or, when it has no klayout module, `script --render
    GDS PNG` under $PYTHON_EXE (which prints render's dict as its last line). The layout plots of
    the line and of the logic both render through it."""
    try:
        import klayout.lay  # noqa: F401
    except ImportError:
        exe = os.environ.get("PYTHON_EXE")
        if not exe:
            raise runinfo.RunError(f"{sys.executable} has no klayout module and PYTHON_EXE is not "
                                   "set: run this script with a Python that has klayout") from None
        done = subprocess.run([exe, str(Path(script).resolve()), "--render", str(gds), str(png)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise runinfo.RunError(f"rendering under {exe} failed: "
                                   f"{(done.stderr or done.stdout).strip()}") from None
        return json.loads(done.stdout.strip().splitlines()[-1])
    return render_here(gds, png)


def render_anywhere(gds: Path, png: Path) -> dict:
    """render() here, or under $PYTHON_EXE when this Python has no klayout module."""
    return render_with_klayout(__file__, render, gds, png)


def compose(raw: Path, info: dict, caption: str, dirty: list[str], out: Path) -> None:
    """The rendered layout, the region names above it and the caption under it, into out."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = plt.imread(str(raw))
    w, h = info["width"], info["height"]
    above, below = 30, (56 if dirty else 34)
    total = h + above + below
    fig = plt.figure(figsize=(w / 100, total / 100), dpi=100)
    fig.figimage(img, xo=0, yo=below, origin="upper")
    x0, _, x1, _ = info["box"]

    def fx(x_um: float) -> float:
        return (x_um - x0) / (x1 - x0)

    ytext = (below + h + 6) / total
    n = len(info["cells"])
    for k, (a, b) in enumerate(info["cells"]):
        name = f"cell {k}" + (" (input)" if k == 0 else " (dummy)" if k == n - 1 and n > 1 else "")
        fig.text(fx((a + b) / 2), ytext, name, ha="center", va="bottom", fontsize=10)
    if info["bias"]:
        a, b = info["bias"]
        fig.text(fx((a + b) / 2), ytext, "bias", ha="center", va="bottom", fontsize=10)
    colours = Path(info["lyp"]).name if info["lyp"] else "KLayout's default colours"
    fig.text(0.005, (below - 8) / total, caption, ha="left", va="top", fontsize=11)
    if dirty:
        fig.text(0.005, (below - 30) / total,
                 f"FROM A DIRTY TREE (--allow-dirty): uncommitted changes in "
                 f"{', '.join(dirty[:6])}", ha="left", va="top", fontsize=11, color="red",
                 weight="bold")
    fig.text(0.995, (below - 8) / total, f"layer colours: {colours}", ha="right", va="top",
             fontsize=8, color="0.35")
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description="Draws docs/layout_vcdl.png from " + GDS)
    p.add_argument("--out", type=Path, default=None, help=f"the PNG to write (default {OUT})")
    p.add_argument("--allow-dirty", action="store_true",
                   help="draw from a dirty tree, with a note in the caption (not into " + OUT + ")")
    p.add_argument("--render", nargs=2, metavar=("GDS", "PNG"), help=argparse.SUPPRESS)
    args = p.parse_args(argv)
    try:
        if args.render:  # the rendering alone, for a Python that has klayout
            print(json.dumps(render(Path(args.render[0]), Path(args.render[1]))))
            return 0
        out = (args.out or ROOT / OUT).resolve()
        if args.allow_dirty and out == (ROOT / OUT).resolve():
            raise runinfo.RunError(f"--allow-dirty writes only elsewhere than {OUT} (give --out)")
        short, dirty = check(ROOT, args.allow_dirty)
        caption = (f"{TOP} layout: `{COMMAND}` from {GDS} (make layout, {TCL}) at {short}")
        with tempfile.TemporaryDirectory() as tmp:
            raw = Path(tmp) / "layout.png"
            info = render_anywhere(ROOT / GDS, raw)
            compose(raw, info, caption, dirty, out)
    except runinfo.RunError as exc:
        print(f"layout_plot: refused: {exc}", file=sys.stderr)
        return 1
    note = " FROM A DIRTY TREE" if dirty else ""
    print(f"layout_plot: wrote {out} ({out.stat().st_size} bytes, {info['width']} px wide) "
          f"at {short}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
