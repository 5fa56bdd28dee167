# punbuf layout, run as: klayout -zz -r layout/punbuf.py [-rd block=pb_bias] [-rd png=FILE]
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from bias import draw_bias
from comp import draw_comp
from input import draw_input
from out import draw_out
from parts import Drawing, finish
from top import draw_top

BLOCKS = {"pb_bias": draw_bias, "pb_out": draw_out, "pb_input": draw_input, "pb_comp": draw_comp}


def build(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if name == "punbuf":
        ports = draw_top(top, BLOCKS)
    else:
        ports = BLOCKS[name](top, (0.0, 0.0))
    finish(top)
    labels = Drawing(top)
    for net, (layer, point) in sorted(ports.items()):
        labels.label(net, layer, point.x, point.y)
    return layout, top


def save_png(gds, png, width=1200, height=800):
    """Render a GDS with the kit's layer colours, without a window."""
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    name = globals().get("block") or "punbuf"
    layout, top = build(name)
    cells = [cell.name for cell in layout.each_cell()]
    if cells != [name]:
        raise RuntimeError(f"{name}: expected one flat cell, found {cells}")
    out = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print(f"wrote {out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    png = globals().get("png")
    if png:
        save_png(out, png)
        print(f"wrote {png}")


main()
