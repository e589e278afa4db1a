import os
from pathlib import Path

from gila.errors import GilaError

SIZE = 640  # pixels on the longer side
GDS = "build/gds/{cell}.gds"


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GilaError("PDK_ROOT is not set; the picture takes its layer colours from the kit")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech/klayout/tech/sky130A.lyp")
    if not path.is_file():
        raise GilaError(f"{path}: no KLayout layer properties")
    return path


def draw(gds, out):
    """A PNG of the GDS as KLayout shows it with the kit's layer colours."""
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise GilaError(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    box = view.cellview(view.active_cellview_index).cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise GilaError(f"{gds} holds nothing to draw")
    scale = SIZE / max(box.width(), box.height())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), round(box.width() * scale), round(box.height() * scale), 0, 0, 0, box, False)

def add_arguments(parser):
    parser.add_argument("cells", nargs="+", help="cells whose built GDS is drawn")
    parser.add_argument("--out", default="doc", help="folder for CELL.png")


def run(args):
    for cell in args.cells:
        out = Path(args.out, f"{cell}.png")
        draw(GDS.format(cell=cell), out)
        print(f"{cell}: {out}")
