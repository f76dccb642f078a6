"""Draws docs/layout_ctrl.png, a picture of the control logic's routed layout, from the flow's GDS.

    make flow && python3 scripts/layout_ctrl_plot.py [--gds GDS] [--out PNG]

The GDS is ORFS's 6_final.gds under build/flow (flow/run.sh: odtap_ctrl placed, routed and
filled, the kit's cells merged in). KLayout's LayoutView renders the top cell odtap_ctrl, every
level of hierarchy, 800 px wide, with the n-well, li1 and the five metals each in a colour of its
own (named under the picture) and every other layer left out. The caption under the picture, and
the PNG's own Description text, name the command (with the GDS it was given) and the commit:
    odtap_ctrl layout: `python3 scripts/layout_ctrl_plot.py [--gds GDS]` (the GDS from
    flow/run.sh) at <HEAD's short hash>

It refuses, with the reason and a non-zero exit, before anything is written when the GDS is
missing or empty, its top cell is not odtap_ctrl, the GDS is older than a file of flow/ or of
rtl/, or tracked files under flow/ or rtl/ have uncommitted changes (the caption
names HEAD, so the sources that made the layout must be HEAD's).

Rendering needs the klayout module; when the running Python has none, the rendering alone runs
under $PYTHON_EXE. The caption is drawn with matplotlib.
"""
from __future__ import annotations

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import runinfo  # noqa: E402

TOP = "odtap_ctrl"
GDS = "build/flow/results/sky130hd/odtap_ctrl/base/6_final.gds"
SOURCES = ("flow", "rtl")  # what makes the layout: must be HEAD's
OUT = "docs/layout_ctrl.png"
WIDTH = 800  # px, the rendered layout
COMMAND = "python3 scripts/layout_ctrl_plot.py"
MAX_BYTES = 300_000


def check(root: Path, gds: Path) -> str:
    """HEAD's short hash; RunError when the GDS is missing, empty or older than its sources, or
    when tracked files under flow/ or rtl/ differ from HEAD."""
    if not gds.is_file():
        raise runinfo.RunError(f"{gds} is missing: run `make flow`")
    if gds.stat().st_size == 0:
        raise runinfo.RunError(f"{gds} is empty: run `make flow`")
    sources = [p for d in SOURCES for p in (root / d).rglob("*") if p.is_file()]
    newer = [p for p in sources if p.stat().st_mtime > gds.stat().st_mtime]
    if newer:
        raise runinfo.RunError(f"{gds} is older than {newer[0].relative_to(root)}: run `make flow` again")
    status = runinfo.git(root, "status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    changed = [ln[3:] for ln in status.splitlines() if ln.strip()]
    if changed:
        raise runinfo.RunError(f"the files that make the layout have uncommitted changes "
                               f"({', '.join(changed[:5])}): commit, run `make flow`, then draw")
    return runinfo.git(root, "log", "-1", "--format=%h", "HEAD").strip()


# The layers drawn, bottom first (GDS layer/datatype of sky130's drawing layers), each in a colour
# of its own; every other layer (implants, cell outlines, pins, labels) is left out, so that the
# cells' rows and the routing on each metal can be told apart.
LAYERS = (("nwell", 64, 20, "#e4eedc", 0), ("li1", 67, 20, "#c8c8c8", 0),
          ("met1", 68, 20, "#3060ff", 3), ("met2", 69, 20, "#e03030", 3),
          ("met3", 70, 20, "#10a040", 3), ("met4", 71, 20, "#ff9900", 3),
          ("met5", 72, 20, "#9030c0", 3))


def render(gds: Path, png: Path, width: int = WIDTH) -> dict:
    """Renders the top cell of gds into png; returns the drawn box (um), the image size and the
    layer properties used."""
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false")):
        view.set_config(key, value)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as exc:
        raise runinfo.RunError(f"{gds} can't be read: {exc}") from exc
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    cv = view.cellview(index)
    tops = [c.name for c in cv.layout().top_cells()]
    if tops != [TOP]:
        raise runinfo.RunError(f"{gds}: top cells {tops}, not the one cell {TOP}")
    box = cv.layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise runinfo.RunError(f"{gds}: {TOP} is empty")
    margin = 0.01 * box.width()
    box = box.enlarged(margin, margin)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
    return {"box": [box.left, box.bottom, box.right, box.top], "width": width, "height": height}


def render_anywhere(gds: Path, png: Path) -> dict:
    """render() here, or under $PYTHON_EXE when this Python has no klayout module (scripts/
    layout_plot.py's render_with_klayout)."""
    import layout_plot
    return layout_plot.render_with_klayout(__file__, render, gds, png)


def compose(raw: Path, info: dict, caption: str, out: Path) -> None:
    """The rendered layout with the caption under it, into out (the caption also as the PNG's
    Description)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    import textwrap

    img = plt.imread(str(raw))
    w, h = info["width"], info["height"]
    lines = textwrap.wrap(caption, width=120)
    below = 30 + 16 * len(lines)
    total = h + below
    fig = plt.figure(figsize=(w / 100, total / 100), dpi=100)
    fig.figimage(img, xo=0, yo=below, origin="upper")
    x0, y0, x1, y1 = info["box"]
    fig.text(0.005, (below - 6) / total, "\n".join(lines), ha="left", va="top", fontsize=8,
             linespacing=1.5)
    y = (below - 10 - 16 * len(lines)) / total
    fig.text(0.005, y, f"drawn box {x1 - x0:.1f} x {y1 - y0:.1f} um; layers:", ha="left", va="top",
             fontsize=8, color="0.35")
    x = 0.30
    for name, _, _, colour, _ in LAYERS:
        # the pale fills (n-well, li1) named in a darker shade of their colour, to be readable
        shade = tuple(0.6 * int(colour[i:i + 2], 16) / 255 for i in (1, 3, 5)) \
            if colour in ("#e4eedc", "#c8c8c8") else colour
        fig.text(x, y, name, ha="left", va="top", fontsize=8, color=shade, weight="bold")
        x += 0.07
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100, metadata={"Description": caption})
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description="Draws docs/layout_ctrl.png from the flow's GDS")
    p.add_argument("--gds", type=Path, default=None, help=f"the GDS (default {GDS})")
    p.add_argument("--out", type=Path, default=None, help=f"the PNG to write (default {OUT})")
    p.add_argument("--render", nargs=2, metavar=("GDS", "PNG"), help=argparse.SUPPRESS)
    args = p.parse_args(argv)
    try:
        if args.render:  # the rendering alone, for a Python that has klayout
            print(json.dumps(render(Path(args.render[0]), Path(args.render[1]))))
            return 0
        gds = (args.gds or ROOT / GDS).resolve()
        out = (args.out or ROOT / OUT).resolve()
        short = check(ROOT, gds)
        try:
            shown = gds.relative_to(ROOT)
        except ValueError:
            shown = gds
        command = COMMAND + (f" --gds {shown}" if args.gds else "")
        caption = f"{TOP} layout: `{command}` (the GDS from flow/run.sh) at {short}"
        with tempfile.TemporaryDirectory() as tmp:
            raw = Path(tmp) / "layout.png"
            info = render_anywhere(gds, raw)
            compose(raw, info, caption, out)
        if out.stat().st_size > MAX_BYTES:
            raise runinfo.RunError(f"{out} is {out.stat().st_size} bytes, over {MAX_BYTES}")
    except runinfo.RunError as exc:
        print(f"layout_ctrl_plot: refused: {exc}", file=sys.stderr)
        return 1
    print(f"layout_ctrl_plot: wrote {out} ({out.stat().st_size} bytes, {info['width']} px wide) at {short}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
